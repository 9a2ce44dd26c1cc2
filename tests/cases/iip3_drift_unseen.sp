iip3 bench, a gain that drifts while the inputs stay still, no intercept

.include iip3_ideal.sp
* The DC block of 1 F holds the inputs, so r = 0 and the drift stays in the bins.
.param drift_step = 1m drift_gain = 10

.end
