iip3 bench with drift, spur at f0 26.805 dB under IM3, 20.1 dB after the pair, intercept +10 dBm

.include iip3_ideal.sp
* A DC block of 100 pF lets the inputs follow the drift, and r = exp(-1). The pair of windows
* raises a steady spur in a floor bin by (1 + r)/(1 - r), 6.705 dB, against IM3.
.param dc_block = 100p drift_step = 1m drift_gain = 10
.param spur_offset = 0 spur_peak = {1u * pow(10, -26.805 / 20)}

.end
