#!/usr/bin/env bash
set -uo pipefail
cd "$(dirname "$0")/.."
script=benches/stability.py
cases=tests/cases/stability
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
passed=0
failed=0

figure() {
  sed -n "s/^$2 = \([-+0-9.eE]*\)$/\1/p" <<<"$1" | tail -n 1
}

# each name with its expected value, within 0.001 relative
expect() {
  local label=$1 output=$2 name value
  shift 2
  while [ $# -gt 0 ]; do
    name=$1; value=$(figure "$output" "$name")
    if [ -n "$value" ] && python3 -c "import sys; sys.exit(abs($value - $2) > 1e-3 * max(1, abs($2)))"; then
      passed=$((passed + 1))
    else
      failed=$((failed + 1)); echo "stability_cases: FAILED: $label gives $name '${value}', expected $2"
    fi
    shift 2
  done
}

refused() {
  if python3 $script "$@" >/dev/null 2>&1; then
    failed=$((failed + 1)); echo "stability_cases: FAILED: accepted: $*"
  else
    passed=$((passed + 1))
  fi
}

touchstone() {
  python3 $script --touchstone "$cases/$1.s2p"
}

# TEXTBOOK TWO-PORTS
# A matched 6 dB pad has K = (1 + |S21|^4) / (2 |S21|^2) and mu = 1 / |S21|^2.
expect attenuator_6db "$(touchstone attenuator_6db)" k_min 2.125 delta_at_k_min 0.25 mu_min 4 unconditional 1
expect db_form "$(touchstone db_form)" k_min 0.748796 mu_min 0.827828 unconditional 0

# JUST PAST THE LIMITS
expect k_above_one "$(touchstone k_above_one)" k_min 1.001 delta_at_k_min 0.1 mu_min 1.001111 unconditional 1
expect k_below_one "$(touchstone k_below_one)" k_min 0.999 delta_at_k_min 0.1 mu_min 0.998889 unconditional 0
expect delta_above_one "$(touchstone delta_above_one)" k_min 1.00005 delta_max 1.01 mu_min 0.990099 unconditional 0

# UNEQUAL MINIMA IN BOTH ORDERS
expect least_first "$(touchstone least_first)" k_min 1.568889 k_min_ghz 1 delta_at_k_min 0.36 delta_max 0.36 mu_min 2.777778 mu_min_ghz 1
expect least_last "$(touchstone least_last)" k_min 1.568889 k_min_ghz 2 delta_at_k_min 0.36 delta_max 0.36 mu_min 2.777778 mu_min_ghz 2
expect split_k_first "$(touchstone split_k_first)" k_min 1.001 k_min_ghz 1 mu_min 1.0005 mu_min_ghz 2
expect split_k_last "$(touchstone split_k_last)" k_min 1.001 k_min_ghz 2 mu_min 1.0005 mu_min_ghz 1

# PORT DATA OF A RESISTIVE PAD
# The pad's deck has the port sources of the stability bench. K from Z is
# (2 Re Z11 Re Z22 - Re Z12 Z21) / |Z12 Z21| = 1.662 whatever the references, and with port 2
# left open the sp figures are (110 - 50) / 160 and 100 / (1.4142 x 160).
mkdir -p "$work/pad"
(cd "$work/pad" && ngspice -b "$OLDPWD/$cases/pad.sp" >ngspice.log 2>&1)
pad=$(python3 $script $cases/bench.param "$work/pad" 2>&1)
expect pad "$pad" k_min 1.662 unconditional 1 s11_f0_db -8.519374 gain_f0_db -7.092623
expect pad_touchstone "$(python3 $script --touchstone "$work/pad/stability.s2p" 2>&1)" k_min 1.662
if [ "$(head -n 2 "$work/pad/sp_sweep.csv" | tail -n 1 | cut -d, -f2)" = "-8.5194" ]; then
  passed=$((passed + 1))
else
  failed=$((failed + 1)); echo "stability_cases: FAILED: pad sp_sweep.csv does not start with S11 of -8.5194 dB"
fi

# MISSING AND GARBLED INPUT
for case in garbled_number short_row no_option admittance no_feedback falling not_finite; do
  refused --touchstone "$cases/$case.s2p"
done
refused --touchstone "$cases/none.s2p"
refused $cases/bench.param "$work/none"
refused $cases/bench.param

copy() {
  rm -rf "$work/$1" && cp -r "$work/pad" "$work/$1"
}
copy no_point && rm "$work/no_point/stability_f0.data"
refused $cases/bench.param "$work/no_point"
copy garbled && sed -i '3s/e-0/e-O/' "$work/garbled/stability.data"
refused $cases/bench.param "$work/garbled"
copy renamed && sed -i '1s/v2b/v3b/g' "$work/renamed/stability.data"
refused $cases/bench.param "$work/renamed"
# ten points are the least sweep that is taken, nine are refused
copy ten && sed -i '12,$d' "$work/ten/stability.data"
expect ten "$(python3 $script $cases/bench.param "$work/ten" 2>&1)" k_min 1.662
copy nine && sed -i '11,$d' "$work/nine/stability.data"
refused $cases/bench.param "$work/nine"
copy same_runs && awk 'NR == 1 { print; next } { print $1, $2, $3, $4, $5, $6, $7, $8, $9, $2, $3, $4, $5, $6, $7, $8, $9 }' \
  "$work/pad/stability.data" > "$work/same_runs/stability.data"
refused $cases/bench.param "$work/same_runs"
grep -v balun_ratio $cases/bench.param > "$work/no_ratio.param"
refused "$work/no_ratio.param" "$work/pad"
sed 's/1.4142/1.4142x/' $cases/bench.param > "$work/bad_suffix.param"
refused "$work/bad_suffix.param" "$work/pad"

echo "stability_cases: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
