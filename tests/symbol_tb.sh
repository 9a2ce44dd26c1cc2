#!/usr/bin/env bash
set -uo pipefail
cd "$(dirname "$0")/.."
script=xschem/check_tb.py
netlist=${TESTBENCH:-build/xschem/lna_tb}/lna_tb.spice
[ -s "$netlist" ] || { echo "symbol_tb: $netlist is missing: run make symbol-test"; exit 1; }
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
passed=0
failed=0

expect() {
  local verdict=$1 name=$2
  shift 2
  if python3 "$script" "$@" > "$work/out" 2>&1; then result=pass; else result=fail; fi
  if [ "$result" = "$verdict" ]; then
    passed=$((passed + 1))
  else
    failed=$((failed + 1)); echo "symbol_tb: FAILED: $name gives $result, expected $verdict"; cat "$work/out"
  fi
}

# NETLISTS
netlist_fails() {
  sed "$2" "$netlist" > "$work/$1.spice"
  expect fail "netlist_$1" netlist "$work/$1.spice" benches/sp.sp
  grep -q -- "$3" "$work/out" || { failed=$((failed + 1)); echo "symbol_tb: FAILED: netlist_$1 fails for another reason"; cat "$work/out"; }
}

expect pass netlist_as_built netlist "$netlist" benches/sp.sp
: > "$work/empty.spice"
expect fail netlist_empty netlist "$work/empty.spice" benches/sp.sp
expect fail netlist_missing netlist "$work/none.spice" benches/sp.sp
netlist_fails cut_short '21,$d' 'does not end with .end'
netlist_fails garbled_line 's/^Rlead .*/Rlead vboard/' 'unparsed element line'
netlist_fails swapped_inputs 's/^Xdut inp inn /Xdut inn inp /' 'xdut is inn inp'
netlist_fails swapped_pd_vss 's/^\(Xdut .*\) GND pd lna$/\1 pd GND lna/' 'xdut is .* pd 0 lna'
netlist_fails missing_element '/^Rwep /d' 'has no rwep'
netlist_fails extra_element '$i Rextra inp GND 1k' 'has not: rextra'
netlist_fails other_value 's/^Llbp lbp rlbp {base_inductor}/Llbp lbp rlbp {2*base_inductor}/' 'llbp is'
netlist_fails other_corner 's/cornerHBT.lib hbt_typ/cornerHBT.lib hbt_wcs/' 'does not take hbt_typ'
netlist_fails missing_include 's|/bench.param|/nothing.param|' 'nothing.param, which is missing'
netlist_fails missing_symbol 's/^Xdut .*/*  Xdut -  lna  IS MISSING !!!!/' 'lacks a symbol'

# XSCHEM LOGS
printf 'Using run time directory XSCHEM_SHAREDIR = /usr/local/share/xschem\nSourcing /x/xschemrc init file\n\n' > "$work/clean.log"
expect pass xschem_clean xschem "$work/clean.log"
{ cat "$work/clean.log"; echo 'l_s_d(): Symbol not found: lna.sym'; } > "$work/no_symbol.log"
expect fail xschem_symbol_not_found xschem "$work/no_symbol.log"
expect fail xschem_log_missing xschem "$work/none.log"

# FIGURES
run_log() {
  local file=$work/$1.log
  shift
  : > "$file"
  local idd=3.0838 s11=-25.4985 gain=17.9665 phase=53.6924 frequency=1.575
  for setting in "$@"; do local "$setting"; done
  for pair in "idd_ma = $idd" "frequency_ghz = $frequency" "s11_db = $s11" "gain_db = $gain" "gain_phase_deg = $phase"; do
    case "$pair" in *" = drop") ;; *) echo "$pair" >> "$file" ;; esac
  done
  echo "$file"
}

expect pass figures_at_the_references figures "$(run_log good)"
expect fail figures_log_missing figures "$work/none.log"
expect fail figures_missing_gain figures "$(run_log no_gain gain=drop)"
expect fail figures_missing_current figures "$(run_log no_current idd=drop)"
expect fail figures_garbled_gain figures "$(run_log garbled gain=17.9x)"
expect fail figures_nan_gain figures "$(run_log nan gain=nan)"
{ echo "Error: no such vector v(open)"; cat "$(run_log error_base)"; } > "$work/error.log"
expect fail figures_ngspice_error figures "$work/error.log"

# just inside and just past each limit, on both sides
expect pass idd_inside_high figures "$(run_log a idd=3.2379)"
expect fail idd_past_high figures "$(run_log b idd=3.2381)"
expect pass idd_inside_low figures "$(run_log c idd=2.9297)"
expect fail idd_past_low figures "$(run_log d idd=2.9295)"
expect fail idd_doubled figures "$(run_log e idd=6.1676)"
expect pass s11_inside_high figures "$(run_log f s11=-24.4986)"
expect fail s11_past_high figures "$(run_log g s11=-24.4984)"
expect pass s11_inside_low figures "$(run_log h s11=-26.4984)"
expect fail s11_past_low figures "$(run_log i s11=-26.4986)"
expect pass gain_inside_high figures "$(run_log j gain=18.4664)"
expect fail gain_past_high figures "$(run_log k gain=18.4666)"
expect pass gain_inside_low figures "$(run_log l gain=17.4666)"
expect fail gain_past_low figures "$(run_log m gain=17.4664)"
expect fail gain_halved figures "$(run_log n gain=11.9459)"
expect pass phase_inside_high figures "$(run_log o phase=73.6923)"
expect fail phase_past_high figures "$(run_log p phase=73.6925)"
expect pass phase_inside_low figures "$(run_log q phase=33.6925)"
expect fail phase_past_low figures "$(run_log r phase=33.6923)"
expect fail phase_inverted figures "$(run_log s phase=-126.3076)"
expect pass phase_a_turn_away figures "$(run_log t phase=-306.3076)"
expect fail frequency_past figures "$(run_log u frequency=1.5750016)"

echo "symbol_tb: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
