# Written by tests/cases/derive.sh from signoff/lna.limits.toml: an NF limit of 0.1 dB
kind = "analog"
kit = "ihp-sg13g2"

# CORNERS
[[corner]]
name = "tt"
process = "tt"
vdd = 2.5
temp = 27
params = {ripple_min_db = 35}

[[corner]]
name = "slow_cold"
process = "ss"
res = "wcs"
cap = "wcs"
hbt = "wcs"
vdd = 2.375
temp = -40
params = {ripple_min_db = 35}

[[corner]]
name = "fast_hot"
process = "ff"
res = "bcs"
cap = "bcs"
hbt = "bcs"
vdd = 2.625
temp = 85
params = {ripple_min_db = 35}

# OPERATING POINT
[[spec]]
name = "vce_max"
figure = "op.vce_max_v"
max = 1.5
unit = "V"
about = "largest collector-emitter voltage of any npn13G2, active mode"

[[spec]]
name = "idd"
figure = "op.idd_ma"
max = 5.0
unit = "mA"
about = "supply current, active mode"

[[spec]]
name = "lv_vmax"
figure = "op.lv_vmax_v"
max = 1.32
unit = "V"
about = "largest voltage between any two terminals of any sg13_lv device, active mode"

[[spec]]
name = "vce_max_pd"
figure = "op_pd.vce_max_v"
max = 1.5
unit = "V"
about = "largest collector-emitter voltage of any npn13G2, power-down"

[[spec]]
name = "lv_vmax_pd"
figure = "op_pd.lv_vmax_v"
max = 1.32
unit = "V"
about = "largest voltage between any two terminals of any sg13_lv device, power-down"

[[spec]]
name = "startup"
figure = "startup.settle_us"
max = 10.0
unit = "us"
about = "time from the release of PD until the supply current is within 5 % of its final value"

[[spec]]
name = "vce_peak"
figure = "startup.vce_peak_v"
max = 1.5
unit = "V"
about = "largest collector-emitter voltage of any npn13G2 at any time of the start-up bench: power-up with PD low, power-up with PD held high, PD asserted and PD released"

[[spec]]
name = "lv_vpeak"
figure = "startup.lv_vpeak_v"
max = 1.32
unit = "V"
about = "largest voltage between any two terminals of any sg13_lv device at any time of the start-up bench, in the same four events"

# SMALL SIGNAL AT 1.575 GHZ
[[spec]]
name = "s11"
figure = "sp.s11_db"
max = -10.0
unit = "dB"
about = "input reflection at 1.575 GHz, referred to the 50 ohm source through an ideal balun"

[[spec]]
name = "gain"
figure = "sp.gain_db"
min = 15.0
unit = "dB"
about = "voltage gain Gm RL at 1.575 GHz, differential output over the open-circuit voltage of the differential source at the input port"

[[spec]]
name = "nf"
figure = "noise.nf_db"
max = 0.1
unit = "dB"
about = "noise figure at 1.575 GHz, referred to the 50 ohm source through an ideal balun"

# SUPPLY RIPPLE
[[spec]]
name = "ripple_yield"
figure = "ripple.ripple_ok"
samples = 40
statistic = "mean"
min = 0.95
corners = ["tt", "slow_cold", "fast_hot"]
reason = "supply ripple must be rejected at every corner, and the load resistors' spread moves the output divider that turns a load imbalance into differential ripple"
about = "share of samples whose ripple rejection at 100 MHz is at least ripple_min_db"

# STRETCH
[[spec]]
name = "idd_pd"
figure = "op_pd.idd_ua"
stretch = true
unit = "uA"
about = "supply current, power-down"

[[spec]]
name = "spur"
figure = "spur.spur_dbv"
stretch = true
unit = "dBV"
about = "differential output spur from a 50 mV, 100 MHz tone on the stated substrate and ground network"

[[spec]]
name = "iip3"
figure = "iip3.iip3_dbm"
stretch = true
unit = "dBm"
about = "input third-order intercept, two tones near 1.575 GHz"
