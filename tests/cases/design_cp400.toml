# Test case: the sizes of the design file with the Cp of a 400 fF package.

[input_device]                   # Q1, each half
instances = 3
nx = 10

[cascode]                        # Q2, each half
nx = 4

[load]                           # RL, rppd, each half
w = "10u"
l = "2.125u"

[base_feed]                      # Rb, rppd segments in series, each half
segments = 4
w = "0.5u"
l = "23u"

[decoupling]                     # cap_cmim on VCAS and on VBIAS
w = "45u"
l = "45u"

[network]
pad_capacitance = "400fF"        # the Cp that these sizes were solved for
base_inductor = "19.59nH"
emitter_bondwire_length = "0.695mm"
balun_ratio = 1

[bench_bias]                     # stands in for lna_bias in the benches
collector_current = "1.1mA"     # Q1, each half
replica_nx = 2
replica_feed_length = "1396.27u"   # rppd of the base feed's width, the feed's resistance times the emitter ratio
replica_feed_resistance = "709.184kohm"   # its resistance at tt, from ngspice
vcas_fraction = 0.8
divider_resistance = "50kohm"
