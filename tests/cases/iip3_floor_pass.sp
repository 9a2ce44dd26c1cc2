iip3 bench, spur at f0 20.1 dB under IM3, intercept +10 dBm

.include iip3_ideal.sp
* IM3 is 1 uV peak at -30 dBm.
.param spur_offset = 0 spur_peak = {1u * pow(10, -20.1 / 20)}

.end
