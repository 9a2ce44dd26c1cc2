iip3 bench, a drift that moves the inputs by 10.1 nV in the first beat, r = 0.368

.include iip3_ideal.sp
* A DC block of 100 pF lets the inputs follow the drift (2.5 ns with the 25 ohm terminations)
* and moves the intercept by under 0.01 dB.
.param dc_block = 100p
* The inputs follow 1.0127 times the drift, and the mean over the second beat lies 0.2424
* times that under the mean over the first.
.param drift_step = 41.15n

.end
