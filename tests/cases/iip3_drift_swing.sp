iip3 bench, a common mode that swings instead of settling, r = -1, no intercept

.include iip3_ideal.sp
* A DC block of 100 pF lets the inputs follow the drift (2.5 ns with the 25 ohm terminations)
* and moves the intercept by under 0.01 dB.
.param dc_block = 100p
.param drift_swing = 1m drift_gain = 10

.end
