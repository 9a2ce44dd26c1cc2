# Written by tests/cases/derive.sh from design/gnss_l1.toml: the sizes with the Cp of a 400 fF package

[input_device]                   # Q1, each half
instances = 3
nx = 10

[cascode]                        # Q2, each half
nx = 4

[load]                           # RL, rppd, each half
w = "10u"
l = "4.07u"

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

[network]
pad_capacitance = "400fF"        # the Cp that these sizes were solved for
base_inductor = "21.51nH"
emitter_bondwire_length = "1.796mm"
balun_ratio = 1.4142

[bench_bias]                     # replica of the sizing's operating-point deck
collector_current = "1.45mA"     # Q1, each half
replica_nx = 2
replica_feed_length = "1396.27u"   # rppd of the base feed's width, the feed's resistance times the emitter ratio

[bias]                           # lna_bias; size copies it from the spec and solves ptat_length
cascode_upper = { w = "1u", l = "55u" }     # rppd, VDD to VCAS
cascode_lower = { w = "1u", l = "40u" }     # rppd, VCAS to the two diodes
rail_feed = { w = "1u", l = "70u" }         # rppd, VDD to the VBE multiplier
rail_segment = { w = "0.5u", l = "23u" }    # rppd segment of the multiplier's divider
rail_upper = 6                   # segments from the follower's base to the multiplier's base
rail_lower = 10                   # segments from the multiplier's base to the trim tap
rail_trim = 3                    # segments from the trim tap to the foot
trim_sinks = 2                   # npn13G2 from the trim tap, each a copy of a small-pair device
rail_collector = { w = "1u", l = "14u" }    # rppd in the follower's collector
rail_load = { w = "1u", l = "75u" }         # standing load of VL
rail_cap = "20u"                  # cap_cmim side, VL to VSS
rail_base_cap = "20u"             # cap_cmim side, the follower's base to VSS
collector_cap = "20u"             # cap_cmim side, the follower's collector to VSS
pair_small = 3                   # npn13G2 Nx = 1, diode side of the PTAT pair
pair_large = 24                  # npn13G2 Nx = 1, over the PTAT resistor
ptat_width = "1u"
ptat_length = "17.055u"            # solved for the reference current
mirror = { w = "20u", l = "1u" }       # sg13_lv_pmos finger of the PTAT mirror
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
replica_bypass = "25u"            # cap_cmim side, across the replica's base feed
replica_segments = 60            # base feed segments of the replica, the emitter ratio times a half's
