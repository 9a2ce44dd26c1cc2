#!/usr/bin/env python3
import math
import pathlib
import re
import sys

FREQUENCY = 100e6  # the ripple bench's ripple_frequency
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
PARAM = re.compile(r"^\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)([a-zA-Z]*)\s*$")
SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NEEDED = ["ripple_db", "ic_p_ma", "ic_n_ma", "ic_imbalance_pct", "rl_imbalance_pct", "rl_p_ohm", "rl_n_ohm",
          "differential_re_uv", "differential_im_uv", "common_re_mv", "common_im_mv",
          "die_supply_re_mv", "die_supply_im_mv"]
SHOWN = NEEDED[:5]


def fail(message):
    sys.exit(f"ripple_spread.py: {message}")


def figures(log):
    found = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            fail(f"{log}: garbled figure: {line.strip()}")
    missing = [name for name in NEEDED if name not in found]
    if missing:
        fail(f"{log}: no {', '.join(missing)}")
    return found


def params(file):
    found = {}
    for line in file.read_text().splitlines():
        match = PARAM.match(line.strip())
        if match:
            suffix = match.group(3).lower()
            if suffix not in SCALE:
                fail(f"{file}: unknown suffix in {line.strip()}")
            found[match.group(1)] = float(match.group(2)) * SCALE[suffix]
    for name in ["mixer_shunt", "mixer_coupling", "mixer_resistance"]:
        if name not in found:
            fail(f"{file}: no {name}")
    return found


# Each output is Zl (v_vdd - i_c RL) / (RL + Zl), with Zl the mixer load and i_c the ripple of the
# collector current of Q2, which the common mode gives and which each half carries in proportion
# to its DC current. The divider share keeps the sample's RL imbalance alone, the model share both
# the RL and the current imbalance, each over the simulated differential ripple.
def main(folder, bench_param):
    runs = sorted(pathlib.Path(folder).glob("*_sample_*/run.log"), key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))
    if not runs:
        fail(f"{folder}: no sample runs")
    elements = params(pathlib.Path(bench_param))
    omega = 2 * math.pi * FREQUENCY
    mixer = elements["mixer_resistance"] + 1 / (1j * omega * elements["mixer_coupling"])
    shunt = 1 / (1j * omega * elements["mixer_shunt"])
    load = mixer * shunt / (mixer + shunt)
    rows = []
    for run in runs:
        found = figures(run)
        supply = complex(found["die_supply_re_mv"], found["die_supply_im_mv"]) * 1e-3
        common = complex(found["common_re_mv"], found["common_im_mv"]) * 1e-3
        resistance = found["rl_n_ohm"]
        delta = resistance * found["rl_imbalance_pct"] / 100
        divider = -load * supply / (resistance + load) ** 2 * delta
        loads = (found["rl_p_ohm"], found["rl_n_ohm"])
        currents = (found["ic_p_ma"], found["ic_n_ma"])
        mean_load = sum(loads) / 2
        ripple = supply / mean_load - common * (mean_load + load) / (mean_load * load)
        halves = [load * (supply - ripple * current / (sum(currents) / 2) * rl) / (rl + load) for rl, current in zip(loads, currents)]
        model = halves[0] - halves[1]
        simulated = complex(found["differential_re_uv"], found["differential_im_uv"]) * 1e-6
        rows.append((run.parent.name, found, abs(divider) / abs(simulated), abs(model) / abs(simulated)))

    print("| sample | ripple_db | ic_p_ma | ic_n_ma | ic imbalance % | RL imbalance % | divider share | model share |")
    print("|---|---|---|---|---|---|---|---|")
    for name, found, divider, model in rows:
        print(f"| {name} | " + " | ".join(f"{found[key]:.4g}" for key in SHOWN) + f" | {divider:.3f} | {model:.3f} |")
    for key in SHOWN:
        values = [found[key] for _, found, _, _ in rows]
        mean = sum(values) / len(values)
        sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1)) if len(values) > 1 else 0.0
        lowest = min(range(len(values)), key=lambda index: values[index])
        highest = max(range(len(values)), key=lambda index: values[index])
        print(f"{key}: {values[lowest]:.4g} ({rows[lowest][0]}) to {values[highest]:.4g} ({rows[highest][0]}), "
              f"mean {mean:.4g}, sigma {sigma:.3g}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        fail("usage: ripple_spread.py FOLDER BENCH_PARAM   (the ripple folder of a signoff run, build/bench.param)")
    main(sys.argv[1], sys.argv[2])
