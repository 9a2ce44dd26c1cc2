# Written by tests/cases/derive.sh from specs/gnss_l1.toml: a VCAS so low that Q2 passes 1.5 V of VCE
# Values carry their unit ("300fF", "1nH"); a bare number is in SI units.
# Prefixes are SI: M is mega, m is milli.

[band]
center = "1.575GHz"

[source]
resistance = "50ohm"             # single ended, ahead of the balun

[match]
input_resistance = "25ohm"       # each half, at the input port

[pad]
capacitance = "300fF"            # pad and package, each input, unless size --cp says otherwise
q = 50

[dc_block]
capacitance = "10pF"             # series capacitor in each input, on the board
q = 100

[base_inductor]
q = 30

[bondwire]
inductance_per_mm = "1nH"
q = 40
input_length = "1mm"
emitter_min_length = "0.3mm"      # the shortest down-bond the package allows

[mixer_load]
coupling = "4pF"
resistance = "1kohm"
shunt = "100fF"

[supply]
voltage = "2.5V"
lead_inductance = "1nH"
lead_resistance = "0.2ohm"
board_capacitance = "1nF"

[substrate]
resistance = "1kohm"             # the tone drives VSS through this, with the capacitance in parallel
capacitance = "20fF"
ground_inductance = "1nH"        # VSS bondwire to board ground
ground_resistance = "0.2ohm"

[layout]                         # wiring of the core at its pins, from the extracted netlist of its layout
input_wiring = "14fF"
emitter_wiring = "18fF"

[search]                         # operating points of the input device at tt
emitter_counts = [6, 8, 10]
instance_counts = [1, 2, 3]
currents = ["0.9mA", "1.1mA", "1.3mA", "1.45mA", "1.55mA"]   # one half
collector_voltage = "1.2V"       # VCE of Q1

[budget]
bias_current = "0.5mA"           # the bias block, at the worst corner
current_margin = 0.06            # share of the supply limit kept free for mismatch
gain_margin_db = 1.5             # over the gain limit, at the worst corner or crossing
s11_margin_db = 3                # under the S11 limit, at every corner of the lumped network

# the passives against the transistors, at the supply that hurts each most
[[crossing]]
name = "fast_hot_hbt_wcs"
base = "fast_hot"
hbt = "wcs"
vdd = "2.375V"

[[crossing]]
name = "slow_cold_hbt_bcs"
base = "slow_cold"
hbt = "bcs"
vdd = "2.625V"

[cascode]                        # Q2, each half
nx = 4

[load]                           # RL, rppd, each half
w = "10u"

[base_feed]                      # Rb, rppd segments in series, each half
segments = 4
w = "0.5u"
l = "23u"

[decoupling]                     # cap_cmim on VCAS and on VBIAS
w = "45u"
l = "45u"

[bench_bias]                     # stands in for lna_bias in the benches
replica_nx = 2
vcas_fraction = 0.6
divider_resistance = "50kohm"
