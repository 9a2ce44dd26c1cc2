#!/usr/bin/env bash
set -u
out=${OUT:-build/test}
export KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout
mkdir -p "$out/tmp"
# the kit's PCell library writes its modules into the temporary folder under fixed names
export TMPDIR=$(cd "$out/tmp" && pwd)
passed=0
failed=0

pcells() {
  rm -f "$out/$2.gds"
  klayout -zz -r klayout/pcells.py -rd devices="$1" -rd out="$out/$2.gds" >"$out/$2.log" 2>&1
}

accepts() {
  if pcells "tests/cases/$1.json" "$1" && [ -s "$out/$1.gds" ]; then
    passed=$((passed + 1))
  else
    echo "FAIL: pcells.py refused $1.json"; cat "$out/$1.log"; failed=$((failed + 1))
  fi
}

refuses() {
  if pcells "$2" "$1"; then
    echo "FAIL: pcells.py accepted $1"; failed=$((failed + 1))
  elif [ -e "$out/$1.gds" ]; then
    echo "FAIL: pcells.py left $out/$1.gds after refusing $1"; failed=$((failed + 1))
  elif ! grep -q -- "$3" "$out/$1.log"; then
    echo "FAIL: $1: message lacks '$3'"; cat "$out/$1.log"; failed=$((failed + 1))
  else
    passed=$((passed + 1))
  fi
}

# PLACEMENT
accepts devices_ok
accepts devices_pin_1nm
refuses devices_pin_2nm tests/cases/devices_pin_2nm.json "XQ1: no npn13G2 shape on 8/2"
refuses devices_bad_pin tests/cases/devices_bad_pin.json "XQ1: no npn13G2 shape on 8/2 at (19.085, 41.020; 22.785, 41.460)"
refuses devices_garbled tests/cases/devices_garbled.json "cannot read tests/cases/devices_garbled.json"
refuses devices_unknown tests/cases/devices_unknown_pcell.json "unknown pcell 'rppdx'"
refuses devices_missing tests/cases/no_such_list.json "not found"
refuses devices_no_pins tests/cases/devices_no_pins.json "XRL: no pins"

# MOS: w is the total width of the fingers, so a finger's width read as w moves every strip
accepts devices_mos
refuses devices_mos_finger_width tests/cases/devices_mos_finger_width.json "XMP1: no pmos shape on 8/0 at (10.070, 10.000; 10.230, 30.000)"

# MERGE
merge() {
  rm -f "$out/merged_$1.gds"
  klayout -zz -r klayout/merge.py -rd route="$2" -rd devices="$3" -rd out="$out/merged_$1.gds" >"$out/merged_$1.log" 2>&1
}
if [ -s build/gds/lna_route.gds ] && [ -s build/gds/lna_devices.gds ] \
    && merge core build/gds/lna_route.gds build/gds/lna_devices.gds && [ -s "$out/merged_core.gds" ]; then
  passed=$((passed + 1))
else
  echo "FAIL: merge.py did not merge the built top cell"; cat "$out/merged_core.log" 2>/dev/null; failed=$((failed + 1))
fi
if merge missing "$out/no_such_route.gds" build/gds/lna_devices.gds || [ -e "$out/merged_missing.gds" ]; then
  echo "FAIL: merge.py accepted a missing route file"; failed=$((failed + 1))
else
  passed=$((passed + 1))
fi

echo "klayout: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
