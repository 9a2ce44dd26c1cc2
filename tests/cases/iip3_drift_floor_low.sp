iip3 bench with drift, spur at f0 - 5 MHz 26.605 dB under IM3, 19.9 dB after the pair, no intercept

.include iip3_ideal.sp
* A DC block of 100 pF lets the inputs follow the drift, and r = exp(-1). The pair of windows
* raises a steady spur in a floor bin by (1 + r)/(1 - r), 6.705 dB, against IM3.
.param dc_block = 100p drift_step = 1m drift_gain = 10
.param spur_offset = -2 spur_peak = {1u * pow(10, -26.605 / 20)}

.end
