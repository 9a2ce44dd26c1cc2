#!/usr/bin/env bash
set -uo pipefail
cd "$(dirname "$0")/.."
script=benches/ripple_spread.py
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
passed=0
failed=0

check() {
  if "$@"; then passed=$((passed + 1)); else failed=$((failed + 1)); echo "ripple_spread: FAILED: ${FUNCNAME[1]:-case}: $*"; fi
}

sample() {
  mkdir -p "$1"
  cat > "$1/run.log" <<LOG
ripple_db = $2
ic_p_ma = $3
ic_n_ma = $3
ic_imbalance_pct = 0
rl_imbalance_pct = -0.99123
rl_p_ohm = 76.517
rl_n_ohm = 77.283
common_re_mv = 936.71
common_im_mv = -28.925
differential_re_uv = 599.24
differential_im_uv = 239.12
die_supply_re_mv = 1000.1
die_supply_im_mv = -1.411
LOG
}

printf '.param mixer_shunt = 100f\n.param mixer_coupling = 4p\n.param mixer_resistance = 1k\n' > "$work/bench.param"

# UNEQUAL VALUES IN BOTH ORDERS
sample "$work/a/tt_sample_1" 60.5 0.80
sample "$work/a/tt_sample_2" 70.5 0.95
sample "$work/b/tt_sample_1" 70.5 0.95
sample "$work/b/tt_sample_2" 60.5 0.80
out_a=$(python3 $script "$work/a" "$work/bench.param")
out_b=$(python3 $script "$work/b" "$work/bench.param")
check grep -q "ripple_db: 60.5 (tt_sample_1) to 70.5 (tt_sample_2)" <<<"$out_a"
check grep -q "ripple_db: 60.5 (tt_sample_2) to 70.5 (tt_sample_1)" <<<"$out_b"
check grep -q "ic_p_ma: 0.8 (tt_sample_1) to 0.95 (tt_sample_2)" <<<"$out_a"

# The 1 % imbalance of the ripple notes: the divider alone gives 596.1 + j237.9 uV against the
# simulated 599.24 + j239.12 uV, and the model with the ripple current comes within 0.1 %.
check grep -q "| 0.995 | 1.000 |" <<<"$out_a"

# MISSING AND GARBLED INPUT
check bash -c "! python3 $script $work/none $work/bench.param 2>/dev/null"
sample "$work/c/tt_sample_1" 6O.5 0.80
check bash -c "! python3 $script $work/c $work/bench.param 2>/dev/null"
sample "$work/d/tt_sample_1" 60.5 0.80
sed -i '/ic_n_ma/d' "$work/d/tt_sample_1/run.log"
check bash -c "! python3 $script $work/d $work/bench.param 2>/dev/null"
grep -v mixer_shunt "$work/bench.param" > "$work/short.param"
check bash -c "! python3 $script $work/a $work/short.param 2>/dev/null"
check bash -c "! python3 $script $work/a 2>/dev/null"

echo "ripple_spread: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
