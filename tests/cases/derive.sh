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
