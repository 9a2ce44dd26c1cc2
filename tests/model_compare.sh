#!/usr/bin/env bash
set -uo pipefail
cd "$(dirname "$0")/.."
cases=tests/cases/model_compare
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
passed=0
failed=0

# the model's file with one row replaced
variant() {
  sed "s/^$1,tt,[^,]*,/$1,tt,$2,/" "$cases/model.csv" >"$work/model.csv"
}

run() {
  python3 models/compare.py --extracted "$1" --model "$2" >"$work/log" 2>&1
}

expect() {
  local name=$1 wanted=$2 status
  shift 2
  run "$@"
  status=$?
  if { [ "$wanted" = pass ] && [ "$status" -eq 0 ]; } || { [ "$wanted" = fail ] && [ "$status" -ne 0 ]; }; then
    passed=$((passed + 1))
  else
    failed=$((failed + 1)); echo "model_compare: FAILED: $name should $wanted"; cat "$work/log"
  fi
}

# LIMITS
expect equal pass "$cases/extracted.csv" "$cases/model.csv"
for case in "s11 -25.99 fail" "s11 -26.01 pass" "s11 -28.01 fail" "s11 -27.99 pass" \
  "gain 18.81 fail" "gain 18.79 pass" "gain 16.79 fail" "gain 16.81 pass" \
  "nf 2.36 fail" "nf 2.34 pass" "nf 0.34 fail" "nf 0.36 pass" \
  "model_idd 3.2355 fail" "model_idd 3.2325 pass" "model_idd 2.9245 fail" "model_idd 2.9275 pass" \
  "model_idd_pd 214.3 fail" "model_idd_pd 214.1 pass" "model_idd_pd 193.7 fail" "model_idd_pd 193.9 pass"; do
  read -r row value wanted <<<"$case"
  variant "$row" "$value"
  expect "$row at $value" "$wanted" "$cases/extracted.csv" "$work/model.csv"
done

# INPUTS
for row in s11 gain nf model_idd model_idd_pd; do
  grep -v "^$row,tt," "$cases/model.csv" >"$work/model.csv"
  expect "model without $row" fail "$cases/extracted.csv" "$work/model.csv"
done
for row in s11 gain nf idd idd_pd; do
  grep -v "^$row,tt," "$cases/extracted.csv" >"$work/extracted.csv"
  expect "extraction without $row" fail "$work/extracted.csv" "$cases/model.csv"
done
for value in nan 1.2.3 "" 3.08mA; do
  variant model_idd "$value"
  expect "model_idd of '$value'" fail "$cases/extracted.csv" "$work/model.csv"
done
sed 's/^gain,tt,17.8,/gain,tt,x17.8,/' "$cases/extracted.csv" >"$work/extracted.csv"
expect "garbled extracted gain" fail "$work/extracted.csv" "$cases/model.csv"
sed 's/^model_idd,tt,3.08,mA,/model_idd,tt,3.08,uA,/' "$cases/model.csv" >"$work/model.csv"
expect "model_idd in uA" fail "$cases/extracted.csv" "$work/model.csv"
sed 's/,layout$/,schematic/' "$cases/extracted.csv" >"$work/extracted.csv"
expect "extraction on the schematic" fail "$work/extracted.csv" "$cases/model.csv"
{ cat "$cases/model.csv"; echo "nf,tt,1.35,dB,schematic"; } >"$work/model.csv"
expect "nf twice" fail "$cases/extracted.csv" "$work/model.csv"
expect "missing extraction" fail "$work/none.csv" "$cases/model.csv"
expect "missing model run" fail "$cases/extracted.csv" "$work/none.csv"
tail -n +2 "$cases/model.csv" >"$work/model.csv"
expect "no header" fail "$cases/extracted.csv" "$work/model.csv"

echo "model_compare: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
