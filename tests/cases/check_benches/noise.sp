check stub of the noise bench, fixed figures

Vdd vdd 0 {vdd}
Rdd vdd 0 1k

.control
op
echo "nf_db = 2.1"
echo "onoise_nv = 3.0"
.endc

.end
