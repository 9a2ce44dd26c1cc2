#!/usr/bin/env bash
set -u
out=${OUT:-build/test/rules}
cases=${CASES:-build/test/rules/cases}
misses=tests/cases/rules/known_misses
mkdir -p "$out"
passed=0
failed=0
missed=0

# A case that disagrees with its expectation stays in; named at the start of a line of known_misses,
# with the reason after it, it is reported and does not fail the run.

# Most cases run under the plain Python, because KLayout itself takes 2 s to start. Those of app_*
# run in KLayout's batch mode as make rules does, to show that its exit codes come through.
run() {
  case $1 in
    app_*) klayout -zz -r klayout/rules.py -rd gds="$2" -rd cell="$3" ;;
    *) "${PYTHON_EXE:-python3}" klayout/rules.py "$2" "$3" ;;
  esac
}

# expect CASE VERDICT CHECK WORDS [GDS [CELL]]
# VERDICT is pass, fail (a rule failed, exit 1) or error (the input could not be checked, exit 2). The
# log must hold a line of CHECK with WORDS that ends in the line's own verdict; for an error, CHECK is -
# and WORDS may stand anywhere in the log.
expect() {
  local name=$1 verdict=$2 check=$3 words=$4 gds=${5:-$cases/$1.gds} cell=${6:-$1}
  local log=$out/$name.log seen mark
  run "$name" "$gds" "$cell" >"$log" 2>&1
  local status=$?
  case $status in
    0) seen=pass ;;
    1) seen=fail ;;
    2) seen=error ;;
    *) seen="exit $status" ;;
  esac
  [ "$verdict" = pass ] && mark=pass || mark=FAIL
  if [ "$seen" = "$verdict" ] && if [ "$check" = - ]; then grep -qF -- "$words" "$log"; else
      awk -v check="$check" -v words="$words" -v mark="$mark" \
        '$2 == check && index($0, words) && $NF == mark { found = 1 } END { exit !found }' "$log"; fi; then
    passed=$((passed + 1))
  elif grep -q "^$name " "$misses" 2>/dev/null; then
    echo "known miss: $name: expected $verdict, $check '$words'; seen $seen"
    missed=$((missed + 1))
  else
    echo "FAIL: $name: expected $verdict, $check '$words'; seen $seen"
    cat "$log"
    failed=$((failed + 1))
  fi
}

# GUARD RING
expect ring_closed pass ring.Cont "largest gap 0.180 um"
expect ring_missing fail ring.Activ "the ring is missing"
expect ring_cut_activ fail ring.Activ "the ring is open"
expect ring_cut_psd fail ring.pSD "open or missing on pSD, first at (10.500, 1.500)"
expect ring_cut_metal1 fail ring.Metal1 "open or missing on Metal1, first at (10.500, 1.500)"
expect ring_cut_cont fail ring.Cont "largest gap 1.200 um on the bottom side at (9.820, 1.500)"
expect ring_cont_gap_0p515 pass ring.Cont "largest gap 0.515 um on the bottom side"
expect ring_cont_gap_0p520 fail ring.Cont "largest gap 0.520 um on the bottom side"
expect ring_gaps_bottom pass ring.Cont "largest gap 0.500 um on the bottom side"
expect ring_gaps_left pass ring.Cont "largest gap 0.500 um on the left side"
expect ring_two_rows pass ring.Cont "largest gap 0.180 um"
expect ring_no_vss fail ring.VSS "no VSS label"
expect ring_vss_apart fail ring.VSS "does not reach the VSS label"
expect device_outside fail ring.Activ "1 of 2 devices outside every ring"
expect device_at_hole_edge pass ring.Activ "1 ring(s), 1 hole(s), 2 devices inside"
expect device_over_hole_edge fail ring.Activ "1 of 2 devices outside every ring"

# LU.b
expect lu_19p9 pass LU.b "largest distance from N+ Activ to a substrate tie 19.900 um"
expect lu_20p1 fail LU.b "largest distance from N+ Activ to a substrate tie 20.100 um"
expect lu_whole_20p1 fail LU.b "largest distance from N+ Activ to a substrate tie 20.400 um"
expect lu_far_right pass LU.b "tie 19.900 um at (70.899, 29.000)"
expect lu_far_left pass LU.b "tie 19.900 um at (30.100, 29.000)"
expect lu_tie_without_cont fail LU.b "tie 27.290 um"
expect lu_in_nwell pass LU.b "no N+ Activ outside NWell, none found"

# SPACE BESIDE WIDE LINES
expect m1e_0p219 fail M1.e "smallest space 0.219 um"
expect m1e_0p221 pass M1.e "smallest space 0.221 um"
expect m2e_0p239 fail M2.e "smallest space 0.239 um"
expect m2e_0p241 pass M2.e "smallest space 0.241 um"
expect m1f_0p599 fail M1.f "smallest space 0.599 um"
expect m1f_0p601 pass M1.f "smallest space 0.601 um"
expect m3f_0p599 fail M3.f "smallest space 0.599 um"
expect m3f_0p601 pass M3.f "smallest space 0.601 um"
expect tm2_4p999 fail TM2.bR "smallest space 4.999 um"
expect tm2_5p001 pass TM2.bR "smallest space 5.001 um"
expect m1e_near_first pass M1.e "smallest space 0.230 um"
expect m1e_near_second pass M1.e "smallest space 0.230 um"
expect m1e_run_1p000 pass M1.e "none found"
expect m1e_run_1p005 fail M1.e "smallest space 0.200 um"
expect m1e_width_0p300 pass M1.e "none found"
expect m1e_width_0p305 fail M1.e "smallest space 0.200 um"
expect tm2_none pass TM2.bR "no TopMetal2 wider than 5 um, none found" "$cases/ring_closed.gds" ring_closed

# UNREADABLE INPUT
expect missing_file error - "not found" "$cases/no_such_case.gds" no_such_case
expect missing_cell error - "has no cell nokit_top" "$cases/ring_closed.gds" nokit_top
expect garbled error - "cannot read" "$cases/garbled.gds" garbled
expect truncated error - "cannot read" "$cases/truncated.gds" ring_closed
expect empty_cell error - "no shapes on Activ"
expect ring_no_device error - "no device instances"

# BATCH MODE
expect app_ring_closed pass ring.VSS "reaches the VSS label" "$cases/ring_closed.gds" ring_closed
expect app_lu_20p1 fail LU.b "20.100 um" "$cases/lu_20p1.gds" lu_20p1
expect app_garbled error - "cannot read" "$cases/garbled.gds" garbled
expect app_missing_cell error - "has no cell nokit_top" "$cases/ring_closed.gds" nokit_top

echo "rules: $passed passed, $failed failed, $missed known misses"
[ "$failed" -eq 0 ]
