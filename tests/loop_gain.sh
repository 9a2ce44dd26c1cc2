#!/usr/bin/env bash
set -uo pipefail
cd "$(dirname "$0")/.."
script=benches/loop_gain.py
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
export OMP_NUM_THREADS=1
passed=0
failed=0

check() {
  if "$@"; then passed=$((passed + 1)); else failed=$((failed + 1)); echo "loop_gain: FAILED: $*"; fi
}

figure() {
  sed -n "s/^$2 = \([-+0-9.eE]*\)$/\1/p" <<<"$1" | tail -n 1
}

near() {
  [ -n "$1" ] && python3 -c "import sys; sys.exit(not abs($1 - $2) <= $3)"
}

refused() {
  ! python3 $script "$@" > "$work/refused.log" 2>&1 || return 1
  grep "^loop_gain.py: " "$work/refused.log" >> "$work/reasons.log"
}

# TWO-POLE TOY LOOP
# 40 dB at DC, poles at 1 MHz and 100 MHz. Rin and Rout halve the loop gain, so a single voltage
# injection would read 46 dB.
toy=(--netlist tests/cases/loop_toy.spice --harness tests/cases/loop_toy.sp --cell toy_loop)
read -r crossover margin < <(python3 -c "
import math
low, high, gain = 1e6, 1e8, 100
a, b, c = 1 / (low * high) ** 2, 1 / low ** 2 + 1 / high ** 2, 1 - gain ** 2
f = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
print(f / 1e6, 180 - math.degrees(math.atan(f / low) + math.atan(f / high)))")
out=$(python3 $script "${toy[@]}" --work "$work/toy" --loop toy break forward_stage 1 1 --sweep "dec 50 10 10g")
check near "$(figure "$out" toy_gain_db)" 40 0.01
check near "$(figure "$out" toy_crossover_mhz)" "$crossover" 0.05
check near "$(figure "$out" toy_pm_deg)" "$margin" 0.05

# the split moves the one terminal and adds the two ports, and changes no other line
check [ "$(diff tests/cases/loop_toy.spice "$work/toy/loop_cells.spice" | grep -c '^>')" -eq 2 ]
check grep -q "^Xforward toy_forward first forward_stage$" "$work/toy/loop_cells.spice"

# The closed loop of the toy is second order with zeta = 0.5025, so its step overshoots by
# 16.11 %, which gives 52.03 degrees by the second-order relation, and swings back under the
# settled value by the square of that, 2.59 %.
out=$(python3 $script "${toy[@]}" --step --work "$work/step" --loop toy break 1u output_drive \
  --window 200e-9 --time-step 0.01n --rise 1e-11)
check near "$(figure "$out" toy_overshoot_pct)" 16.11 0.1
check near "$(figure "$out" toy_step_pm_deg)" 52.03 0.1
check near "$(figure "$out" toy_ring_pct)" 2.59 0.05

# BREAK POINTS THAT ARE NOT THERE
check refused "${toy[@]}" --work "$work/a" --loop toy brake forward_stage 1 1
check refused "${toy[@]}" --work "$work/b" --loop toy break forward_stage 1 2
check refused "${toy[@]}" --work "$work/c" --loop toy break forward_stage 2 1
check refused "${toy[@]}" --work "$work/d" --loop toy break backward_stage 1 1
check refused "${toy[@]}" --work "$work/e" --loop toy break forward_stage one 1
check refused "${toy[@]}" --work "$work/f" --loop toy break forward_stage 1
check refused --netlist tests/cases/loop_toy.spice --harness tests/cases/loop_toy.sp --cell lna --work "$work/g" \
  --loop toy break forward_stage 1 1
check refused --netlist "$work/none.spice" --harness tests/cases/loop_toy.sp --cell toy_loop --work "$work/h" \
  --loop toy break forward_stage 1 1
grep -v "^Xdut" tests/cases/loop_toy.sp > "$work/no_dut.sp"
check refused --netlist tests/cases/loop_toy.spice --harness "$work/no_dut.sp" --cell toy_loop --work "$work/i" \
  --loop toy break forward_stage 1 1
# a net that only the split terminals hold
sed 's/^Rout output_drive break/Rout output_drive elsewhere/' tests/cases/loop_toy.spice > "$work/lonely.spice"
check refused --netlist "$work/lonely.spice" --harness tests/cases/loop_toy.sp --cell toy_loop --work "$work/j" \
  --loop toy break forward_stage 1 1
check refused "${toy[@]}" --step --work "$work/k" --loop toy brake 1u
check refused "${toy[@]}" --work "$work/l"

# A DECK THAT NGSPICE REFUSES
sed 's/{output_gain}/{output_gian}/' tests/cases/loop_toy.spice > "$work/typo.spice"
check refused --netlist "$work/typo.spice" --harness tests/cases/loop_toy.sp --cell toy_loop --work "$work/m" \
  --loop toy break forward_stage 1 1

# MEASUREMENT
# Each file is frequency, real and imaginary part of T. Two-pole loops with the second pole set for
# a phase margin of 44.9 and 45.1 degrees, 50 points a decade.
python3 - "$work" <<'PYTHON'
import cmath, math, sys
folder = sys.argv[1]
grid = [10 ** (1 + step / 50) for step in range(50 * 9 + 1)]

def write(name, points):
    with open(f"{folder}/{name}.dat", "w") as file:
        for f, value in points:
            file.write(f"{f:.8e} {value.real:.8e} {value.imag:.8e}\n")

def two_pole(gain, low, high):
    return [(f, gain / ((1 + 1j * f / low) * (1 + 1j * f / high))) for f in grid]

def margin_of(gain, low, high):
    lo, hi = 1.0, 1e12
    for _ in range(200):
        f = math.sqrt(lo * hi)
        lo, hi = (f, hi) if abs(gain / ((1 + 1j * f / low) * (1 + 1j * f / high))) > 1 else (lo, f)
    return 180 - math.degrees(math.atan(f / low) + math.atan(f / high))

def high_for(target):
    lo, hi = 1e5, 1e10
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        lo, hi = (lo, mid) if margin_of(1000, 1e3, mid) > target else (mid, hi)
    return mid

for name, target in (("under", 44.9), ("over", 45.1)):
    write(name, two_pole(1000, 1e3, high_for(target)))

def shaped(decibels):
    return [(f, 10 ** (decibels(f) / 20) * cmath.exp(-1j * math.pi / 2 * f / (f + 1e3))) for f in grid]

write("three_crossings", shaped(lambda f: 20 - 25 * (f > 1e4) + 10 * (f > 1e5) - 60 * (f > 1e6)))
write("no_crossing", shaped(lambda f: 20))
write("below_at_start", shaped(lambda f: -3))
write("positive_feedback", [(f, -value) for f, value in two_pole(1000, 1e3, 1e7)])
write("good", two_pole(1000, 1e3, 1e7))
PYTHON

out=$(python3 $script --gain-file "$work/under.dat")
check near "$(figure "$out" pm_deg)" 44.9 0.02
check python3 -c "import sys; sys.exit(not $(figure "$out" pm_deg) < 45)"
out=$(python3 $script --gain-file "$work/over.dat")
check near "$(figure "$out" pm_deg)" 45.1 0.02
check python3 -c "import sys; sys.exit(not $(figure "$out" pm_deg) > 45)"
check near "$(figure "$out" gain_db)" 60 0.01

for case in three_crossings no_crossing below_at_start positive_feedback; do
  check refused --gain-file "$work/$case.dat"
done
check bash -c "python3 $script --gain-file $work/three_crossings.dat 2>&1 | grep -q 'crosses 0 dB 3 times'"

# GARBLED AND MISSING DATA
check refused --gain-file "$work/none.dat"
sed '100s/.*/1.0e+03 0.5 garbled/' "$work/good.dat" > "$work/garbled.dat"
check refused --gain-file "$work/garbled.dat"
sed '100s/ [^ ]*$/ nan/' "$work/good.dat" > "$work/nan.dat"
check refused --gain-file "$work/nan.dat"
sed '100s/ [^ ]*$//' "$work/good.dat" > "$work/short_line.dat"
check refused --gain-file "$work/short_line.dat"
head -n 2 "$work/good.dat" > "$work/two_points.dat"
check refused --gain-file "$work/two_points.dat"
sed '101{h;d};102{G}' "$work/good.dat" > "$work/swapped.dat"
check refused --gain-file "$work/swapped.dat"
: > "$work/empty.dat"
check refused --gain-file "$work/empty.dat"
cp -r "$work/toy" "$work/toy_garbled"
sed -i '50s/.*/0 0 0 0 0 0 0 0 0/' "$work/toy_garbled/toy_current.dat"
check refused --measure "$work/toy_garbled" --loop toy break forward_stage 1 1
rm "$work/toy_garbled/toy_voltage.dat"
check refused --measure "$work/toy_garbled" --loop toy break forward_stage 1 1
cp -r "$work/step" "$work/step_garbled"
sed -i '300s/.*/3.0e-09 garbled/' "$work/step_garbled/toy_step.dat"
check refused --step --measure "$work/step_garbled" --loop toy break 1u output_drive --window 200e-9

[ -n "${LOOP_GAIN_REASONS:-}" ] && cat "$work/reasons.log"
echo "loop_gain: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
