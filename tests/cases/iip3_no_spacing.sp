iip3 bench, a tone spacing of zero, no intercept

.include iip3_ideal.sp
.param tone_spacing = 0

.end
