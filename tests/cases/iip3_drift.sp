iip3 bench, a gain that follows a common-mode drift of 200 ns, intercept +10 dBm

.include iip3_ideal.sp
* A DC block of 100 pF lets the inputs follow the drift (2.5 ns with the 25 ohm terminations)
* and moves the intercept by under 0.01 dB.
.param dc_block = 100p
* A drift of 1 mV moves the gain by 1 %, so r = exp(-1) = 0.368.
.param drift_step = 1m drift_gain = 10

.end
