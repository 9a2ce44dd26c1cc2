iip3 bench, spur at f0 - 5 MHz 19.9 dB under IM3, no intercept

.include iip3_ideal.sp
* IM3 is 1 uV peak at -30 dBm.
.param spur_offset = -2 spur_peak = {1u * pow(10, -19.9 / 20)}

.end
