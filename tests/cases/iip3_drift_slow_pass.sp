iip3 bench, a drift of 849 ns, r = 0.790, intercept +10 dBm

.include iip3_ideal.sp
* A DC block of 100 pF lets the inputs follow the drift (2.5 ns with the 25 ohm terminations)
* and moves the intercept by under 0.01 dB.
.param dc_block = 100p
.param drift_step = 1m drift_gain = 10 drift_time = 849n

.end
