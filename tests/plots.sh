#!/usr/bin/env bash
set -uo pipefail
cd "$(dirname "$0")/.."
python=${PLOT_PYTHON:-python3}
script=benches/plots.py
cases=tests/cases/plots
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
passed=0
failed=0

check() {
  if "$@"; then passed=$((passed + 1)); else failed=$((failed + 1)); echo "plots: FAILED: $*"; fi
}

refused() {
  if "$python" $script "$@" >/dev/null 2>&1; then
    failed=$((failed + 1)); echo "plots: FAILED: accepted: $*"
  else
    passed=$((passed + 1))
  fi
}

"$python" -c 'import matplotlib' || { echo "plots: $python does not import matplotlib"; exit 1; }

# AXES AND UNITS
mkdir -p "$work/good"
cp $cases/sp_tt.csv $cases/nf_tt.csv $cases/ripple_tt.csv $cases/stability_tt.s2p "$work/good/"
check "$python" - "$work/good" <<'PY'
import sys
sys.path.insert(0, "benches")
import plots

stated = {
    "s11_gain": ("frequency (GHz)", ["S11 (dB)", "gain (dB)"], (1.2, 2.0), "linear"),
    "nf": ("frequency (GHz)", ["NF (dB)"], (1.2, 2.0), "linear"),
    "ripple": ("frequency (MHz)", ["differential rejection (dB)", "common-mode output over supply (dB)"], (1.0, 1000.0), "log"),
    "stability": ("frequency (GHz)", ["Rollett K", "mu"], (0.01, 10.0), "log"),
}
corners, curves = plots.load(sys.argv[1])
figures = plots.draw(sys.argv[1], corners, curves)
wrong = []
if sorted(figures) != sorted(stated):
    wrong.append(f"figures {sorted(figures)}")
for name, (xlabel, ylabels, limits, scale) in stated.items():
    axes = figures[name].get_axes()
    if [axis.get_ylabel() for axis in axes] != ylabels:
        wrong.append(f"{name}: y labels {[axis.get_ylabel() for axis in axes]}")
    if axes[-1].get_xlabel() != xlabel:
        wrong.append(f"{name}: x label {axes[-1].get_xlabel()}")
    for axis in axes:
        if tuple(round(value, 6) for value in axis.get_xlim()) != limits or axis.get_xscale() != scale:
            wrong.append(f"{name}: x axis {axis.get_xlim()} {axis.get_xscale()}")
        if [line.get_label() for line in axis.get_lines()][:1] != ["tt"]:
            wrong.append(f"{name}: curves {[line.get_label() for line in axis.get_lines()]}")
sys.exit("; ".join(wrong) if wrong else 0)
PY
for name in s11_gain nf ripple stability; do
  check test -s "$work/good/$name.png"
done

# COLLECTING FROM THE RUN FOLDERS
sim=$work/sim
mkdir -p $sim/stability/spec/stability/tt $sim/noise_sweep/spec/noise_sweep/tt $sim/ripple_sweep/spec/ripple_sweep/tt
cp $cases/stability_tt.s2p $sim/stability/spec/stability/tt/stability.s2p
cp $cases/sp_tt.csv $sim/stability/spec/stability/tt/sp_sweep.csv
cp $cases/noise_sweep.data $sim/noise_sweep/spec/noise_sweep/tt/
cp $cases/ripple_sweep.data $sim/ripple_sweep/spec/ripple_sweep/tt/
check "$python" $script collect $sim "$work/collected"
check grep -qx "1.575,1.4" "$work/collected/nf_tt.csv"
check grep -qx "100,107,-0.9" "$work/collected/ripple_tt.csv"
check cmp -s $cases/stability_tt.s2p "$work/collected/stability_tt.s2p"

# MISSING AND GARBLED INPUT
spoil() {
  rm -rf "$work/$1" && cp -r "$work/good" "$work/$1"
}
spoil no_nf && rm "$work/no_nf/nf_tt.csv"
refused draw "$work/no_nf"
spoil no_stability && rm "$work/no_stability/stability_tt.s2p"
refused draw "$work/no_stability"
spoil garbled && sed -i 's/1.4$/1.4x/' "$work/garbled/nf_tt.csv"
refused draw "$work/garbled"
spoil header && sed -i '1s/nf_db/nf/' "$work/header/nf_tt.csv"
refused draw "$work/header"
spoil narrow && sed -i '/^2.0,/d' "$work/narrow/sp_tt.csv"
refused draw "$work/narrow"
spoil short_row && sed -i 's/^100,107,-0.9$/100,107/' "$work/short_row/ripple_tt.csv"
refused draw "$work/short_row"
refused draw "$work/none"
mkdir -p "$work/empty"
refused draw "$work/empty"

cp -r $sim "$work/sim_no_ripple" && rm "$work/sim_no_ripple/ripple_sweep/spec/ripple_sweep/tt/ripple_sweep.data"
refused collect "$work/sim_no_ripple" "$work/out_a"
cp -r $sim "$work/sim_garbled" && sed -i '3s/1.4e+00/1.4e+O0/' "$work/sim_garbled/noise_sweep/spec/noise_sweep/tt/noise_sweep.data"
refused collect "$work/sim_garbled" "$work/out_b"
cp -r $sim "$work/sim_extra" && mkdir -p "$work/sim_extra/noise_sweep/spec/noise_sweep/fast_hot" \
  && cp $cases/noise_sweep.data "$work/sim_extra/noise_sweep/spec/noise_sweep/fast_hot/"
refused collect "$work/sim_extra" "$work/out_c"
refused collect "$work/none" "$work/out_d"

echo "plots: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
