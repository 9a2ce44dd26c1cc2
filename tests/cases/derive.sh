#!/usr/bin/env bash
set -euo pipefail
spec=specs/gnss_l1.toml
header() { echo "# Written by tests/cases/derive.sh from $spec: $1"; }
{ header "a garbled pad capacitance"; sed 's/^capacitance = "300fF" /capacitance = "30O0fF"/' $spec; } > tests/cases/spec_garbled.toml
{ header "the Q of the base inductor left out"; grep -v '^q = 30$' $spec; } > tests/cases/spec_missing_key.toml
{ header "a bias budget that leaves too little for any candidate"; sed 's/^bias_current = "0.5mA" .*/bias_current = "4.6mA"/' $spec; } > tests/cases/spec_no_budget.toml
{ header "a bias budget that leaves 3.63 mA for both halves at the worst corner"; sed 's/^bias_current = "0.5mA" .*/bias_current = "0.77mA"/' $spec; } > tests/cases/spec_tight_budget.toml
{ header "a lower VCAS resistor so short that Q2 passes 1.5 V of VCE"; sed 's/^cascode_lower = { w = "1u", l = "40u" }/cascode_lower = { w = "1u", l = "10u" }/' $spec; } > tests/cases/spec_low_vcas.toml
{ echo "# Written by tests/cases/derive.sh from design/gnss_l1.toml: the sizes with the Cp of a 400 fF package"; sed 's/^pad_capacitance = "300fF" /pad_capacitance = "400fF" /' design/gnss_l1.toml | tail -n +2; } > tests/cases/design_cp400.toml
{ header "a pad capacitance without its unit"; sed 's/^capacitance = "300fF" /capacitance = "300"   /' $spec; } > tests/cases/spec_unitless_pad.toml
{ header "an input bondwire length as a bare TOML number"; sed 's/^input_length = "1mm"/input_length = 1e-3/' $spec; } > tests/cases/spec_bare_length.toml
{ header "an inductance in farads"; sed 's/^inductance_per_mm = "1nH"/inductance_per_mm = "300pF"/' $spec; } > tests/cases/spec_inductor_in_farads.toml
{ header "the supply voltage that the corners give"; sed 's/^lead_inductance = "1nH"/voltage = "2.5V"\nlead_inductance = "1nH"/' $spec; } > tests/cases/spec_supply_voltage.toml
{ header "a misspelt key of the pad"; sed 's/^q = 50$/q = 50\ncapacitnce = "300fF"/' $spec; } > tests/cases/spec_misspelt_key.toml
{ header "a pad capacitance below the range of a pad"; sed 's/^capacitance = "300fF" /capacitance = "9.9fF" /' $spec; } > tests/cases/spec_small_pad.toml
{ header "a section header that is never closed, at line 11"; sed 's/^\[pad\]/[pad/' $spec; } > tests/cases/spec_broken.toml
{ echo "# Written by tests/cases/derive.sh from design/gnss_l1.toml: a base inductor without its unit"; sed 's/^base_inductor = "21.51nH"/base_inductor = "21.51"/' design/gnss_l1.toml | tail -n +2; } > tests/cases/design_unitless_inductor.toml
{ echo "# Written by tests/cases/derive.sh from design/gnss_l1.toml: a base inductor in farads"; sed 's/^base_inductor = "21.51nH"/base_inductor = "21.51pF"/' design/gnss_l1.toml | tail -n +2; } > tests/cases/design_inductor_in_farads.toml
{ echo "# Written by tests/cases/derive.sh from signoff/lna.limits.toml: a string left open at line 7"; sed '6s/"tt"$/"tt/' signoff/lna.limits.toml; } > tests/cases/limits_broken.toml
limits=signoff/lna.limits.toml
from_limits() { echo "# Written by tests/cases/derive.sh from $limits: $1"; }
nf_row='/^name = "nf"$/,/^about/'
{ from_limits "an NF limit of 0.1 dB"; sed "${nf_row}s/^max = 3.0$/max = 0.1/" $limits; } > tests/cases/limits_nf_0p1.toml
{ from_limits "a gain limit of 20 dB"; sed '/^name = "gain"$/,/^about/s/^min = 15.0$/min = 20.0/' $limits; } > tests/cases/limits_gain_20db.toml
{ from_limits "an NF limit written as a string"; sed "${nf_row}s/^max = 3.0$/max = \"3.0 dB\"/" $limits; } > tests/cases/limits_garbled_nf.toml
{ from_limits "the NF row left out"; sed '/^\[\[spec\]\]$/{N;/\nname = "nf"$/{:a;N;/\n$/!ba;d}}' $limits; } > tests/cases/limits_no_nf.toml
{ from_limits "an NF limit in percent"; sed "${nf_row}s/^unit = \"dB\"$/unit = \"%\"/" $limits; } > tests/cases/limits_nf_in_percent.toml
