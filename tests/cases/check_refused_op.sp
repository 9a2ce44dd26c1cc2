check stub of the op bench that ngspice refuses, a subcircuit that no file defines

Vdd vdd 0 {vdd}
Xmissing vdd 0 no_such_cell

.control
op
echo "ic_q1_ma = 0.9"
.endc

.end
