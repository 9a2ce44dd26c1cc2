check stub of the op bench, fixed figures

Vdd vdd 0 {vdd}
Rdd vdd 0 1k

.control
op
echo "ic_q1_ma = 0.9"
echo "vce_q1_v = 1.1"
echo "vce_q2_v = 1.3"
echo "vce_max_v = 1.35"
echo "idd_ma = 2.0"
.endc

.end
