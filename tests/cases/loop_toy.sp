two-pole toy loop

* LOOP
* T(s) = gm R1 A Rin/(Rin + Rout) / ((1 + s/w1)(1 + s/w2)), 40 dB at DC
.param input_resistance = 10k
.param output_resistance = 10k
.param transconductance = 1m
.param first_resistance = 10k
.param first_pole = 1meg
.param second_resistance = 1k
.param second_pole = 100meg
.param output_gain = 20
.param first_capacitance = {1/(2*3.141592653589793*first_resistance*first_pole)}
.param second_capacitance = {1/(2*3.141592653589793*second_resistance*second_pole)}

Xdut 0 toy_loop
.end
