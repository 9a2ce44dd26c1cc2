check stub of the noise bench that runs and prints no nf_db

Vdd vdd 0 {vdd}
Rdd vdd 0 1k

.control
op
echo "onoise_nv = 3.0"
.endc

.end
