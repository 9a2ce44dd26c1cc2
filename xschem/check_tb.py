#!/usr/bin/env python3
import math
import pathlib
import re
import sys

# REFERENCE FIGURES AT TT
# From the op and sp benches on the schematic (signoff sim ... --schematic --corner tt), with the
# phase from two control lines added to the sp bench's deck. Relative tolerance for the current,
# absolute for the others.
FIGURES = {
    "idd_ma": (3.0838, 0.05, "relative", "%"),
    "s11_db": (-25.4985, 1.0, "absolute", "dB"),
    "gain_db": (17.9665, 0.5, "absolute", "dB"),
    "gain_phase_deg": (53.6924, 20.0, "degrees", "deg"),
    "frequency_ghz": (1.575, 1e-6, "relative", "%"),
}

# lines that xschem prints on a clean run with the kit's xschemrc, the second in a fresh HOME
XSCHEM_LINES = re.compile(r"^(Using run time directory .*|Created .* dir with template xschemrc|Sourcing .* init file|MODELS_NGSPICE: .*|MODELS_XYCE: .*|)$")
NGSPICE_ERROR = re.compile(r"\berror\b|\bfatal\b|\babort", re.IGNORECASE)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
LIBRARIES = {"cornermoslv.lib": "mos_tt", "cornermoshv.lib": "mos_tt", "cornerres.lib": "res_typ",
             "cornercap.lib": "cap_typ", "cornerhbt.lib": "hbt_typ", "cornerdio.lib": "dio_tt"}
GROUND = {"0", "gnd"}


class Refused(Exception):
    pass


# NETLIST AGAINST THE SP BENCH

def elements(text):
    """Element lines outside the control blocks by lower-case name: (nodes, value), with ground
    as 0 and no m=1."""
    found = {}
    control = False
    for line in text.splitlines()[1:]:
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head in (".control", ".endc"):
            control = head == ".control"
            continue
        if control or head.startswith(".") or head.startswith("+"):
            continue
        kind = head[0]
        count = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "f": 2, "h": 2, "e": 4, "g": 4}.get(kind)
        if kind == "x":
            count = len(words) - 2
        if count is None or len(words) < count + 2:
            raise Refused(f"unparsed element line: {line.strip()}")
        nodes = ["0" if word.lower() in GROUND else word.lower() for word in words[1:count + 1]]
        value = [word.lower() for word in words[count + 1:] if word.lower() != "m=1"]
        if head in found:
            raise Refused(f"element {words[0]} is there twice")
        found[head] = (nodes, " ".join(value))
    return found


def check_netlist(netlist, bench):
    text = netlist.read_text() if netlist.is_file() else ""
    if not text.strip():
        raise Refused(f"{netlist} is missing or empty")
    if text.split()[-1].lower() != ".end":
        raise Refused(f"{netlist} does not end with .end")
    if "IS MISSING" in text:
        raise Refused(f"{netlist} lacks a symbol: {next(l for l in text.splitlines() if 'IS MISSING' in l).strip()}")

    # models and views
    libraries = {}
    includes = []
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() in (".lib", ".include"):
            path = pathlib.Path(words[1].strip('"'))
            if not path.is_file():
                raise Refused(f"{netlist} includes {path}, which is missing")
            if words[0].lower() == ".lib":
                libraries[path.name.lower()] = words[2].lower() if len(words) > 2 else ""
            else:
                includes.append(path.name)
    for library, section in LIBRARIES.items():
        if libraries.get(library) != section:
            raise Refused(f"{netlist} does not take {section} from {library} ({libraries.get(library, 'missing')})")
    for view in ("bench.param", "lna.spice"):
        if view not in includes:
            raise Refused(f"{netlist} does not include {view}")

    # every element of the bench, with its nodes and value
    wanted = elements(bench.read_text())
    built = elements(text)
    for name, (nodes, value) in wanted.items():
        if name not in built:
            raise Refused(f"{netlist} has no {name} of {bench}")
        if built[name] != (nodes, value):
            raise Refused(f"{name} is {' '.join(built[name][0])} {built[name][1]} in {netlist}, "
                          f"{' '.join(nodes)} {value} in {bench}")
    extra = sorted(set(built) - set(wanted))
    if extra:
        raise Refused(f"{netlist} has elements that {bench} has not: {' '.join(extra)}")
    return len(wanted)


# XSCHEM AND NGSPICE LOGS

def check_xschem_log(log):
    if not log.is_file():
        raise Refused(f"{log} is missing")
    for line in log.read_text().splitlines():
        if not XSCHEM_LINES.match(line.strip()):
            raise Refused(f"xschem: {line.strip()}")


def figures(log):
    if not log.is_file():
        raise Refused(f"{log} is missing")
    found = {}
    for line in log.read_text().splitlines():
        if NGSPICE_ERROR.search(line):
            raise Refused(f"ngspice: {line.strip()}")
        match = FIGURE.match(line)
        if match and match.group(1) in FIGURES:
            try:
                value = float(match.group(2))
            except ValueError:
                raise Refused(f"garbled figure: {line.strip()}")
            if not math.isfinite(value):
                raise Refused(f"garbled figure: {line.strip()}")
            found[match.group(1)] = value
    return found


def off(name, value):
    reference, tolerance, kind, _ = FIGURES[name]
    if kind == "relative":
        return abs(value / reference - 1) > tolerance
    if kind == "degrees":
        return abs((value - reference + 180) % 360 - 180) > tolerance
    return abs(value - reference) > tolerance


def check_figures(log):
    found = figures(log)
    failed = []
    for name, (reference, tolerance, kind, unit) in FIGURES.items():
        if name not in found:
            raise Refused(f"{log} has no {name}")
        verdict = "FAILED" if off(name, found[name]) else "ok"
        shown = tolerance * 100 if kind == "relative" else tolerance
        print(f"{name} = {found[name]:g} against {reference:g} within {shown:g} {unit}: {verdict}")
        if verdict == "FAILED":
            failed.append(name)
    if failed:
        raise Refused(f"off the benches: {' '.join(failed)}")


def main(arguments):
    try:
        if len(arguments) == 3 and arguments[0] == "netlist":
            count = check_netlist(pathlib.Path(arguments[1]), pathlib.Path(arguments[2]))
            print(f"check_tb.py: {arguments[1]} has the {count} elements of {arguments[2]}")
        elif len(arguments) == 2 and arguments[0] == "xschem":
            check_xschem_log(pathlib.Path(arguments[1]))
        elif len(arguments) == 2 and arguments[0] == "figures":
            check_figures(pathlib.Path(arguments[1]))
        else:
            raise Refused("usage: check_tb.py netlist NETLIST BENCH | xschem LOG | figures LOG")
    except Refused as refused:
        sys.exit(f"check_tb.py: {refused}")


if __name__ == "__main__":
    main(sys.argv[1:])
