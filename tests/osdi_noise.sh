#!/usr/bin/env bash
set -uo pipefail
cd "$(dirname "$0")/.."
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cp tests/cases/osdi_noise/noise.sp "$work/"

# The noise of an OSDI device must reach .noise, or the NF of the model means nothing.
openvaf tests/cases/osdi_noise/resistor.va -o "$work/resistor.osdi" >"$work/openvaf.log" 2>&1 || {
  cat "$work/openvaf.log"; echo "osdi_noise: FAILED: openvaf did not compile the resistor"; exit 1
}
(cd "$work" && ngspice -b noise.sp) >"$work/ngspice.log" 2>&1
ratio=$(sed -n 's/^ratio = \([-+0-9.eE]*\)$/\1/p' "$work/ngspice.log" | tail -n 1)
if [ -n "$ratio" ] && python3 -c "import sys; sys.exit(abs($ratio - 1) > 1e-4)"; then
  echo "osdi_noise: the OSDI noise is $ratio of the expected"
else
  tail -20 "$work/ngspice.log"
  echo "osdi_noise: FAILED: the OSDI noise is '${ratio}' of the expected"
  exit 1
fi
