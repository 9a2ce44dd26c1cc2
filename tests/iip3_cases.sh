#!/usr/bin/env bash
set -uo pipefail
cd "$(dirname "$0")/.."
[ -f build/bench.param ] || { echo "iip3_cases: build/bench.param is missing: run make emit first"; exit 1; }
passed=0
failed=0

figure() {
  sed -n "s/^$2 = \([-+0-9.eE]*\)$/\1/p" <<<"$1" | tail -n 1
}

# IDEAL CUBIC AMPLIFIER, INTERCEPT +10 DBM
expect_value() {
  local log value
  log=$(ngspice -b "tests/cases/iip3_$1.sp" 2>&1)
  value=$(figure "$log" iip3_dbm)
  if [ -n "$value" ] && python3 -c "import sys; sys.exit(abs($value - $2) > 0.05)"; then
    passed=$((passed + 1))
  else
    failed=$((failed + 1)); echo "iip3_cases: FAILED: $1 gives '${value}' dBm, expected $2"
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

# DRIFT RATIO AS PRINTED
expect_ratio() {
  local log value
  log=$(ngspice -b "tests/cases/iip3_$1.sp" 2>&1)
  value=$(figure "$log" drift_ratio)
  if [ -n "$value" ] && python3 -c "import sys; sys.exit(abs($value - $2) > 0.001)"; then
    passed=$((passed + 1))
  else
    failed=$((failed + 1)); echo "iip3_cases: FAILED: $1 gives r = '${value}', expected $2"
  fi
}

for case in ideal floor_pass drift drift_slow_pass drift_small drift_above; do
  expect_value "$case" 10.0
done
for case in floor_low floor_high window samples off_grid dead no_spacing garbled drift_slow drift_swing drift_unseen; do
  expect_none "$case"
done
expect_ratio drift_small 0
expect_ratio drift_above 0.368

echo "iip3_cases: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
