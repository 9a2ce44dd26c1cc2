#!/usr/bin/env python3
import argparse
import cmath
import math
import os
import pathlib
import re
import subprocess
import sys

FAILED = re.compile(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
                    r"undefined parameter|unable to open|cannot compute substitute")


class BenchError(Exception):
    pass


# NETLIST
def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def instance_pins(line):
    """(nodes, model) of a subcircuit instance, or None for any other line."""
    words = line.split()
    if not words or words[0][0] not in "xX":
        return None
    plain = [index for index, word in enumerate(words) if "=" not in word]
    if len(plain) < 3:
        raise BenchError(f"instance without nodes or model: {line}")
    model = plain[-1]
    return words[1:model], words[model]


def cell_body(lines, cell):
    starts = [index for index, line in enumerate(lines)
              if line.split()[:2] and line.split()[0].lower() == ".subckt" and line.split()[1].lower() == cell.lower()]
    if len(starts) != 1:
        raise BenchError(f"the netlist defines the cell {cell} {len(starts)} times")
    start = starts[0]
    for end in range(start + 1, len(lines)):
        if lines[end].split()[:1] and lines[end].split()[0].lower() == ".ends":
            return start, end
    raise BenchError(f"the cell {cell} has no .ends")


def nets_of(line):
    words = line.split()
    if not words or words[0][0] in "*.":
        return []
    found = instance_pins(line)
    if found:
        return found[0]
    return words[1:3]


def split_net(lines, cell, loop):
    """Move the named terminals of the loop's net to a net of their own, and make both pieces ports."""
    start, end = cell_body(lines, cell)
    net, forward = loop["net"].lower(), f"{loop['name']}_forward"
    changed, elsewhere = [], 0
    for index in range(start + 1, end):
        found = instance_pins(lines[index])
        if found and found[1].lower() == loop["model"].lower() and len(found[0]) >= loop["pin"] \
                and found[0][loop["pin"] - 1].lower() == net:
            words = lines[index].split()
            words[loop["pin"]] = forward
            lines[index] = " ".join(words)
            changed.append(words[0])
            continue
        nets = [name.lower() for name in nets_of(lines[index])]
        if forward.lower() in nets:
            raise BenchError(f"the cell {cell} already has a net {forward}")
        elsewhere += nets.count(net)
    if len(changed) != loop["count"]:
        raise BenchError(f"{loop['name']}: {len(changed)} {loop['model']} of the cell {cell} have pin {loop['pin']} "
                         f"on {loop['net']}, expected {loop['count']} ({' '.join(changed) or 'none'})")
    if elsewhere == 0:
        raise BenchError(f"{loop['name']}: nothing but the split terminals is on {loop['net']}")
    lines[start] += f" {loop['net']} {forward}"
    return changed


def expose_net(lines, cell, loop):
    """Make the loop's net, and the net that its step is watched on, ports without splitting them."""
    start, end = cell_body(lines, cell)
    for net in dict.fromkeys([loop["net"], loop["watch"]]):
        if not any(net.lower() in map(str.lower, nets_of(lines[index])) for index in range(start + 1, end)):
            raise BenchError(f"{loop['name']}: the cell {cell} has no net {net}")
        lines[start] += f" {net}"


def harness(path, cell, extra):
    lines = logical_lines(path.read_text())
    instances = [index for index, line in enumerate(lines)
                 if line.split()[:1] and line.split()[0].lower() == "xdut" and line.split()[-1].lower() == cell.lower()]
    if len(instances) != 1:
        raise BenchError(f"{path}: {len(instances)} lines Xdut ... {cell}, expected one")
    words = lines[instances[0]].split()
    lines[instances[0]] = " ".join(words[:-1] + extra + words[-1:])
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    return lines[0], body


# MEASUREMENT
def unwrap(degrees):
    out = [degrees[0]]
    for value in degrees[1:]:
        step = (value - out[-1] + 180.0) % 360.0 - 180.0
        if abs(step) > 90.0:
            raise BenchError(f"the phase moves by {step:.1f} degrees between two points: the sweep is too coarse")
        out.append(out[-1] + step)
    return out


def measure(frequency, gain):
    """Low-frequency loop gain (dB), crossover (Hz) and phase margin (degrees) of a loop gain T."""
    if len(frequency) != len(gain) or len(frequency) < 3:
        raise BenchError(f"{len(frequency)} frequencies against {len(gain)} points of loop gain, at least 3 needed")
    for f, value in zip(frequency, gain):
        if not (math.isfinite(f) and f > 0 and math.isfinite(value.real) and math.isfinite(value.imag) and value != 0):
            raise BenchError(f"no usable loop gain at {f} Hz: {value}")
    if any(b <= a for a, b in zip(frequency, frequency[1:])):
        raise BenchError("the frequencies do not rise")
    db = [20 * math.log10(abs(value)) for value in gain]
    phase = unwrap([math.degrees(cmath.phase(value)) for value in gain])
    if db[0] <= 0:
        raise BenchError(f"the loop gain is {db[0]:.2f} dB at {frequency[0]:.4g} Hz, so the loop never crosses over")
    if abs(phase[0]) >= 90:
        raise BenchError(f"the phase is {phase[0]:.1f} degrees at {frequency[0]:.4g} Hz: no negative feedback")
    crossings = [index for index in range(len(db) - 1) if (db[index] > 0) != (db[index + 1] > 0)]
    if not crossings:
        raise BenchError(f"the loop gain is still {db[-1]:.2f} dB at {frequency[-1]:.4g} Hz, the end of the sweep")
    if len(crossings) > 1:
        where = ", ".join(f"{frequency[index]:.4g} Hz" for index in crossings)
        raise BenchError(f"the loop gain crosses 0 dB {len(crossings)} times (near {where})")
    index = crossings[0]
    share = db[index] / (db[index] - db[index + 1])
    crossover = frequency[index] * (frequency[index + 1] / frequency[index]) ** share
    margin = 180.0 + phase[index] + share * (phase[index + 1] - phase[index])
    return db[0], crossover, margin


def tian(voltage_run, current_run):
    """The loop gain from the two injections. Each run holds (V(return), V(forward), I(Vprobe)) at each frequency.

    Vprobe sets V(forward) - V(return), and Iprobe drives current into the return side, so the
    return side takes 1 + I(Vprobe) in the current run and the forward side -I(Vprobe)."""
    gain = []
    for (returned, sent, _), (_, _, current) in zip(voltage_run, current_run):
        if sent == 0 or current == 0:
            raise BenchError("a run has no signal at the break")
        by_voltage = -returned / sent
        by_current = (1 + current) / -current
        gain.append((by_voltage * by_current - 1) / (by_voltage + by_current + 2))
    return gain


def rows_of(path):
    """(line number, numbers) of each line of an ngspice wrdata file."""
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.strip():
            try:
                yield number, [float(word) for word in line.split()]
            except ValueError:
                raise BenchError(f"{path}:{number}: garbled line: {line.strip()}") from None


def read_ac(path, columns):
    frequency, points = [], []
    for number, values in rows_of(path):
        if len(values) != 3 * columns or any(values[3 * column] != values[0] for column in range(columns)):
            raise BenchError(f"{path}:{number}: expected {columns} columns of frequency, real and imaginary part")
        frequency.append(values[0])
        points.append(tuple(complex(values[3 * column + 1], values[3 * column + 2]) for column in range(columns)))
    return frequency, points


def measure_runs(folder, name):
    frequency, voltage_run = read_ac(folder / f"{name}_voltage.dat", 3)
    again, current_run = read_ac(folder / f"{name}_current.dat", 3)
    if again != frequency:
        raise BenchError(f"{name}: the two injections were not swept alike")
    return measure(frequency, tian(voltage_run, current_run))


def read_tran(path):
    time, voltage = [], []
    for number, values in rows_of(path):
        if len(values) != 2 or not all(map(math.isfinite, values)):
            raise BenchError(f"{path}:{number}: expected time and voltage")
        time.append(values[0])
        voltage.append(values[1])
    return time, voltage


def overshoot(time, voltage, start, stop):
    """Overshoot of the response to a step at start, settled at stop, and the swing back under the
    settled value after the peak, both in % of the settled change."""
    before = [v for t, v in zip(time, voltage) if t < start]
    window = [v for t, v in zip(time, voltage) if start <= t <= stop]
    if len(before) < 2 or len(window) < 10:
        raise BenchError(f"too few points before {start:.4g} s or between it and {stop:.4g} s")
    settled = window[-1] - before[-1]
    if settled == 0:
        raise BenchError("the step moves nothing")
    response = [(v - before[-1]) / settled for v in window]
    top = max(range(len(response)), key=response.__getitem__)
    return 100.0 * (response[top] - 1.0), 100.0 * (1.0 - min(response[top:]))


def margin_of_overshoot(percent):
    """Phase margin of the second-order loop whose closed-loop step overshoots by this much."""
    if percent <= 0:
        return None
    log = math.log(percent / 100.0)
    zeta = -log / math.sqrt(math.pi ** 2 + log ** 2)
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))


# DECK
def write_deck(arguments, loops, folder):
    lines = logical_lines(pathlib.Path(arguments.netlist).read_text())
    for loop in loops:
        if arguments.step:
            expose_net(lines, arguments.cell, loop)
        else:
            split_net(lines, arguments.cell, loop)
    (folder / "loop_cells.spice").write_text("\n".join(lines) + "\n")

    if arguments.step:
        extra = [f"{loop['name']}_return" + (f" {loop['name']}_watch" if loop["watch"] != loop["net"] else "")
                 for loop in loops]
    else:
        extra = [f"{loop['name']}_return {loop['name']}_forward" for loop in loops]
    title, body = harness(pathlib.Path(arguments.harness), arguments.cell, " ".join(extra).split())
    deck = [title]
    if arguments.header:
        deck.append(f".include {arguments.header}")
    deck.append(f".include {folder / 'loop_cells.spice'}")
    deck += body

    if arguments.step:
        deck += step_control(arguments, loops)
    else:
        deck += ac_control(arguments, loops)
    deck.append(".end")
    path = folder / "loop_gain.sp"
    path.write_text("\n".join(deck) + "\n")
    return path


def ac_control(arguments, loops):
    deck = ["* LOOP PROBES"]
    for loop in loops:
        name = loop["name"]
        deck.append(f"Vprobe_{name} {name}_forward {name}_return dc 0 ac 0")
        deck.append(f"Iprobe_{name} 0 {name}_return dc 0 ac 0")
    deck.append(".control")
    for loop in loops:
        name = loop["name"]
        vectors = f"v({name}_return) v({name}_forward) i(Vprobe_{name})"
        deck += [f"alter Vprobe_{name} acmag = 1", f"ac {arguments.sweep}", f"wrdata {name}_voltage.dat {vectors}",
                 f"alter Vprobe_{name} acmag = 0", f"alter Iprobe_{name} acmag = 1", f"ac {arguments.sweep}",
                 f"wrdata {name}_current.dat {vectors}", f"alter Iprobe_{name} acmag = 0"]
    deck.append(".endc")
    return deck


# Each loop gets its own window, with its step at the start of it.
def step_control(arguments, loops):
    deck = ["* CURRENT STEPS"]
    for number, loop in enumerate(loops):
        start = (number + 0.1) * arguments.window
        deck.append(f"Istep_{loop['name']} 0 {loop['name']}_return dc 0 "
                    f"pwl(0 0 {start:.6g} 0 {start + arguments.rise:.6g} {loop['amplitude']})")
    stop = len(loops) * arguments.window
    deck += [".control", f"tran {arguments.time_step} {stop:.6g} 0 {arguments.time_step}"]
    deck += [f"wrdata {loop['name']}_step.dat v({loop['name']}_{'return' if loop['watch'] == loop['net'] else 'watch'})"
             for loop in loops]
    deck.append(".endc")
    return deck


def run_ngspice(deck, folder):
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    log = folder / "loop_gain.log"
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                              env=environment)
    text = log.read_text(errors="replace")
    # A singular matrix that gmin stepping then resolves is only a warning, as in the op bench.
    if done.returncode != 0 or FAILED.search(text):
        raise BenchError(f"ngspice failed (exit {done.returncode}); see {log}")


def parse_loop(words, step):
    if step:
        if len(words) not in (3, 4):
            raise BenchError(f"a step takes NAME NET AMPS [WATCHED NET], not {' '.join(words)}")
        name, net, amplitude = words[:3]
        return {"name": name, "net": net, "amplitude": amplitude, "watch": words[3] if len(words) == 4 else net}
    if len(words) != 5:
        raise BenchError(f"a loop takes NAME NET MODEL PIN COUNT, not {' '.join(words)}")
    name, net, model, pin, count = words
    try:
        return {"name": name, "net": net, "model": model, "pin": int(pin), "count": int(count)}
    except ValueError:
        raise BenchError(f"loop {name}: pin and count are whole numbers, not {pin} and {count}") from None


def main():
    parser = argparse.ArgumentParser(description="loop gain by Tian's double injection, or the step response of a loop node")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--harness")
    parser.add_argument("--cell")
    parser.add_argument("--loop", nargs="+", action="append", default=[],
                        metavar="WORD", help="NAME NET MODEL PIN COUNT, or NAME NET AMPS with --step")
    parser.add_argument("--sweep", default="dec 50 10 20g")
    parser.add_argument("--step", action="store_true")
    parser.add_argument("--window", type=float, default=2e-6)
    parser.add_argument("--rise", type=float, default=1e-9)
    parser.add_argument("--time-step", default="0.1n")
    parser.add_argument("--measure", metavar="FOLDER", help="measure the data files of an earlier run only")
    parser.add_argument("--gain-file", metavar="FILE", help="measure a loop gain given as frequency, real and imaginary part")
    arguments = parser.parse_args()
    try:
        if arguments.gain_file:
            frequency, points = read_ac(pathlib.Path(arguments.gain_file), 1)
            gain_db, crossover, margin = measure(frequency, [point[0] for point in points])
            print(f"gain_db = {gain_db:.4f}")
            print(f"crossover_mhz = {crossover / 1e6:.5g}")
            print(f"pm_deg = {margin:.3f}")
            return
        if not arguments.loop:
            raise BenchError("no --loop")
        loops = [parse_loop(words, arguments.step) for words in arguments.loop]
        if arguments.measure:
            folder = pathlib.Path(arguments.measure)
        else:
            if not (arguments.netlist and arguments.work and arguments.harness and arguments.cell):
                raise BenchError("a run needs --netlist, --work (or the sign-off's variables), --harness and --cell")
            if not pathlib.Path(arguments.netlist).is_file():
                raise BenchError(f"{arguments.netlist} is missing")
            folder = pathlib.Path(arguments.work).resolve()
            folder.mkdir(parents=True, exist_ok=True)
            for stale in [folder / f"{loop['name']}_{kind}.dat" for loop in loops for kind in ("voltage", "current", "step")]:
                stale.unlink(missing_ok=True)
            run_ngspice(write_deck(arguments, loops, folder), folder)
        for loop in loops:
            name = loop["name"]
            if arguments.step:
                time, voltage = read_tran(folder / f"{name}_step.dat")
                number = loops.index(loop)
                percent, ring = overshoot(time, voltage, (number + 0.1) * arguments.window, (number + 1) * arguments.window)
                print(f"{name}_overshoot_pct = {percent:.4g}")
                print(f"{name}_ring_pct = {ring:.4g}")
                margin = margin_of_overshoot(percent)
                if margin is not None:
                    print(f"{name}_step_pm_deg = {margin:.4g}")
            else:
                gain_db, crossover, margin = measure_runs(folder, name)
                print(f"{name}_gain_db = {gain_db:.4f}")
                print(f"{name}_crossover_mhz = {crossover / 1e6:.5g}")
                print(f"{name}_pm_deg = {margin:.3f}")
    except BenchError as error:
        sys.exit(f"loop_gain.py: {error}")


if __name__ == "__main__":
    main()
