* Two-pole loop with finite impedance on both sides of the break at BREAK
.subckt forward_stage in out
Rin in 0 {input_resistance}
G1 out 0 in 0 {transconductance}
R1 out 0 {first_resistance}
C1 out 0 {first_capacitance}
.ends forward_stage

.subckt toy_loop vss
Xforward break first forward_stage
E2 second_drive vss first vss 1
R2 second_drive second {second_resistance}
C2 second vss {second_capacitance}
Eout output_drive vss second vss {output_gain}
Rout output_drive break {output_resistance}
.ends toy_loop
