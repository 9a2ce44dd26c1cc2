iip3 bench, an amplifier with no output, no intercept

.include iip3_ideal.sp
.param linear = 0 cubic = 0

.end
