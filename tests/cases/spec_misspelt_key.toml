# Written by tests/cases/derive.sh from specs/gnss_l1.toml: a misspelt key of the pad
# Values carry their unit, their prefix or both ("300fF", "300f", "1nH"); a bare number is refused.
# Prefixes are SI: M is mega, m is milli.

[band]
center = "1.575GHz"

[source]
resistance = "50ohm"             # single ended, ahead of the balun

[pad]
capacitance = "300fF"            # pad and package, each input, unless size --cp says otherwise
q = 50
capacitnce = "300fF"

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

[supply]                         # the supply voltage of each corner comes from the limits file
lead_inductance = "1nH"
lead_resistance = "0.2ohm"
board_capacitance = "1nF"

[substrate]
resistance = "1kohm"             # the tone drives VSS through this, with the capacitance in parallel
capacitance = "20fF"
ground_inductance = "1nH"        # VSS bondwire to board ground
ground_resistance = "0.2ohm"

[layout]                         # wiring of the core at its pins against the length of the Q1 row of a half, a line through the extractions of 3 and 10 instances of Nx = 10
input_wiring = "3.56fF"
input_wiring_per_um = "0.1319fF"
emitter_wiring = "1.15fF"
emitter_wiring_per_um = "0.2216fF"
longest_row = "80u"              # Q1 row of a half, the floorplan of the first layout on a die shared with the microcontroller

[search]                         # operating points of the input device at tt
emitter_counts = [6, 8, 10]
instance_counts = [1, 2, 3, 4, 5, 6]
currents = ["0.7mA", "0.9mA", "1.1mA", "1.3mA", "1.45mA", "1.55mA", "1.65mA", "1.75mA", "1.85mA"]   # one half
input_resistances = ["25ohm", "30ohm", "35ohm", "40ohm", "45ohm", "50ohm", "55ohm", "60ohm", "65ohm", "70ohm", "80ohm"]   # one half, at the input port
collector_voltage = "1.2V"       # VCE of Q1
ptat_length = "27.5u"            # PTAT resistor at which the PTAT scale of the corners is taken

[budget]
bias_current = "0.5mA"           # the bias block, at the worst corner
current_margin = 0.12           # share of the supply limit kept free for mismatch: 40 samples at fast_hot reach 10.5 % over the nominal IDD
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

[bleed]                          # rppd segments in series from MID to VSS, each half
segments = 16
w = "0.5u"
l = "23u"

[decoupling]                     # cap_cmim on VCAS and on VBIAS
w = "45u"
l = "45u"

[bench_bias]                     # replica of the sizing's operating-point deck
replica_nx = 2

[bias]                           # lna_bias, every size but the PTAT resistor's length
cascode_upper = { w = "1u", l = "55u" }      # rppd, VDD to VCAS
cascode_lower = { w = "1u", l = "40u" }      # rppd, VCAS to the two diodes
rail_feed = { w = "1u", l = "70u" }          # rppd, VDD to the VBE multiplier
rail_segment = { w = "0.5u", l = "23u" }     # rppd segment of the multiplier's divider
rail_upper = 6                   # segments from the follower's base to the multiplier's base
rail_lower = 10                  # segments from the multiplier's base to the trim tap
rail_trim = 3                    # segments from the trim tap to the foot
trim_sinks = 2                   # npn13G2 from the trim tap, each a copy of a small-pair device
rail_collector = { w = "1u", l = "14u" }     # rppd in the follower's collector
rail_load = { w = "1u", l = "75u" }          # standing load of VL
rail_cap = "20u"                 # cap_cmim side, VL to VSS
rail_base_cap = "20u"            # cap_cmim side, the follower's base to VSS
collector_cap = "20u"            # cap_cmim side, the follower's collector to VSS
pair_small = 3                   # npn13G2 Nx = 1, diode side of the PTAT pair
pair_large = 24                  # npn13G2 Nx = 1, over the PTAT resistor
ptat_width = "1u"
mirror = { w = "20u", l = "1u" }             # sg13_lv_pmos finger of the PTAT mirror
mirror_reference = 2             # fingers of each branch of the PTAT core
mirror_replica = 16              # fingers of the mirror into the replica
start_sink = { w = "0.15u", l = "10u" }
start = { w = "0.15u", l = "1u" }
inverter_n = { w = "1u", l = "0.13u" }
inverter_p = { w = "2u", l = "0.13u" }
mirror_off = { w = "2u", l = "0.13u" }
start_hold = { w = "1u", l = "0.13u" }
pair_clamp = { w = "1u", l = "0.13u" }
keep_alive = { w = "0.15u", l = "6u" }
pd_load = { w = "0.3u", l = "1u" }         # load of VL in power-down
replica_bypass = "25u"           # cap_cmim side, across the replica's base feed
