iip3 bench, f0 off the grid of the tones, no intercept

.include iip3_ideal.sp
.param f0 = 1.576g

.end
