#!/usr/bin/env bash
set -uo pipefail
cd "$(dirname "$0")/.."
[ -f build/bench.param ] || { echo "iip3_cases: build/bench.param is missing: run make emit first"; exit 1; }
passed=0
failed=0

figure() {
  sed -n "s/^$2 = \([-+0-9.eE]*\)$/\1/p" <<<"$1" | tail -n 1
}

# A FIGURE WITHIN A TOLERANCE
expect_figure() {
  local log value
  log=$(ngspice -b "tests/cases/iip3_$1.sp" 2>&1)
  value=$(figure "$log" "$2")
  if [ -n "$value" ] && python3 -c "import sys; sys.exit(abs($value - $3) > $4)"; then
    passed=$((passed + 1))
  else
    failed=$((failed + 1)); echo "iip3_cases: FAILED: $1 gives $2 = '${value}', expected $3"
  fi
}

# A CASE THAT MUST GIVE NO FIGURE
expect_none() {
  local log value
  log=$(ngspice -b "tests/cases/iip3_$1.sp" 2>&1)
  value=$(figure "$log" iip3_dbm)
  if [ -z "$value" ]; then
    passed=$((passed + 1))
  else
    failed=$((failed + 1)); echo "iip3_cases: FAILED: $1 gives $value dBm, expected no figure"
  fi
}

# IDEAL CUBIC AMPLIFIER, INTERCEPT +10 DBM
for case in ideal floor_pass drift drift_slow_pass drift_small drift_above drift_floor_pass; do
  expect_figure "$case" iip3_dbm 10.0 0.05
done
for case in floor_low floor_high window samples off_grid dead no_spacing garbled drift_slow drift_swing drift_unseen drift_floor_low; do
  expect_none "$case"
done

# DRIFT RATIO AT THE 10 NV RULE
expect_figure drift_small drift_ratio 0 0.001
expect_figure drift_above drift_ratio 0.368 0.001

echo "iip3_cases: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
