* iip3 bench on an ideal cubic amplifier, intercept +10 dBm
* The title is a comment, so that the other iip3 cases can include this deck.

* The input network is shorted and each input is terminated in 25 ohm, so a 1:1 balun is
* matched and the differential input is half the open-circuit voltage of the source. The
* output is x - 4/3 x^3 of that input, whose intercept is 1 V peak at the input, which is
* 2 V open-circuit and 10 mW available from 50 ohm. The drift cases move the common mode of
* the inputs and scale the gain with it, as the base bias of lna does.
.param vdd = 2.5
.include ../../build/bench.param
.param dc_block = 1 dc_block_loss = 1u
.param balun_ratio = 1
.param base_inductor = 1f base_inductor_loss = 1u
.param input_bondwire = 1f input_bondwire_loss = 1u
.param pad_capacitance = 1a pad_capacitance_loss = 1u
.param linear = 1 cubic = {-4/3}
.param spur_offset = 2 spur_peak = 0
.param drift_step = 0 drift_time = 200n drift_swing = 0 drift_gain = 0
.param spur_frequency = {f0 + spur_offset * 2.5meg}

.subckt lna INP INN EP EN OUTP OUTN VDD VSS PD
Rinp INP CM 25
Rinn INN CM 25
Bcm CM VSS v = {drift_step} * exp(-time / {drift_time}) + {drift_swing} * cos(2 * pi * time / 400n)
Rep EP VSS 1
Ren EN VSS 1
Rvdd VDD VSS 1k
Rpd PD VSS 1meg
Boutp OUTP VSS v = 1.2 + (1 + {drift_gain} * v(CM)) * ({linear} * v(INP, INN) + {cubic} * v(INP, INN) * v(INP, INN) * v(INP, INN)) / 2
+ + {spur_peak} * sin(2 * pi * {spur_frequency} * time)
Boutn OUTN VSS v = 1.2 - (1 + {drift_gain} * v(CM)) * ({linear} * v(INP, INN) + {cubic} * v(INP, INN) * v(INP, INN) * v(INP, INN)) / 2
.ends lna

.include ../../benches/iip3.sp
.param tone_dbm = -30

.end
