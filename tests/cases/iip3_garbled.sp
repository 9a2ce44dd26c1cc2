iip3 bench, a level that is not a number, no intercept

.include iip3_ideal.sp
.param tone_dbm = {sqrt(-1)}

.end
