# Values carry their unit ("300fF", "1nH"); a bare number is in SI units.
# Prefixes are SI: M is mega, m is milli.

[band]
center = "1.575GHz"

[source]
resistance = "50ohm"             # single ended, ahead of the balun

[match]
input_resistance = "25ohm"       # each half, at the input port

[pad]
capacitance = "30O0fF"            # pad and package, each input, unless size --cp says otherwise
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
