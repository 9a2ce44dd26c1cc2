iip3 bench, a grid step that does not divide the window, no intercept

.include iip3_ideal.sp
.param steps_per_period = 40.001

.end
