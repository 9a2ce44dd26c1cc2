iip3 bench, a window of 300 ns, no intercept

.include iip3_ideal.sp
.param window = 300n

.end
