#!/usr/bin/env python3
import cmath
import math
import os
import pathlib
import re
import sys

COLUMNS = ["frequency", "v1a", "v1a", "i1a", "i1a", "v2a", "v2a", "i2a", "i2a",
           "v1b", "v1b", "i1b", "i1b", "v2b", "v2b", "i2b", "i2b"]
PARAM = re.compile(r"^\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)([a-zA-Z]*)\s*$")
SCALE = {"": 1.0, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
UNITS = {"hz": 1.0, "khz": 1e3, "mhz": 1e6, "ghz": 1e9}
SMALLEST_SWEEP = 10


class Refused(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise Refused(f"{where}: not a number: {text}")
    if not math.isfinite(value):
        raise Refused(f"{where}: not a finite number: {text}")
    return value


def bench_params(path):
    found = {}
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise Refused(f"{path}: cannot read: {error.strerror}")
    for line in lines:
        match = PARAM.match(line.strip())
        if match and match.group(1) in ("source_resistance", "balun_ratio"):
            suffix = match.group(3).lower()
            if suffix not in SCALE:
                raise Refused(f"{path}: unknown suffix in {line.strip()}")
            found[match.group(1)] = number(match.group(2), path) * SCALE[suffix]
    for name in ("source_resistance", "balun_ratio"):
        if found.get(name, 0) <= 0:
            raise Refused(f"{path}: no positive {name}")
    return found["source_resistance"], found["balun_ratio"]


# TABLES
def read_table(path, header, separator=None, least=1):
    """Rows of numbers under an exact header line, with the frequency first and rising."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise Refused(f"{path}: cannot read: {error.strerror}")
    if not lines or [field.strip() for field in lines[0].split(separator)] != header:
        raise Refused(f"{path}: the header is not {(separator or ' ').join(header)}")
    rows = []
    for count, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split(separator)
        if len(fields) != len(header):
            raise Refused(f"{path}, line {count}: {len(fields)} fields, not {len(header)}")
        rows.append([number(field.strip(), f"{path}, line {count}") for field in fields])
    check_frequencies([row[0] for row in rows], path, least)
    return rows


# PORT DATA OF THE DECK
def read_runs(path, least=1):
    """Rows of frequency and the complex port voltages and currents of the two runs."""
    rows = read_table(path, COLUMNS, least=least)
    return [(values[0], [complex(values[index], values[index + 1]) for index in range(1, len(values), 2)]) for values in rows]


def check_frequencies(frequencies, where, least):
    if len(frequencies) < least:
        raise Refused(f"{where}: {len(frequencies)} points, at least {least} needed")
    if frequencies[0] <= 0 or any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise Refused(f"{where}: the frequencies are not positive and rising")


def impedance(pairs):
    """Z of the two-port from two runs, V = Z I with the runs as columns."""
    v1a, i1a, v2a, i2a, v1b, i1b, v2b, i2b = pairs
    determinant = i1a * i2b - i1b * i2a
    if abs(determinant) < 1e-12 * (abs(i1a * i2b) + abs(i1b * i2a)) or determinant == 0:
        raise Refused("the two runs do not drive the ports independently")
    return [[(v1a * i2b - v1b * i2a) / determinant, (v1b * i1a - v1a * i1b) / determinant],
            [(v2a * i2b - v2b * i2a) / determinant, (v2b * i1a - v2a * i1b) / determinant]]


def scattering(z, reference1, reference2):
    """S of Z, each port normalised to its own real reference."""
    z11 = z[0][0] / reference1
    z22 = z[1][1] / reference2
    z12 = z[0][1] / math.sqrt(reference1 * reference2)
    z21 = z[1][0] / math.sqrt(reference1 * reference2)
    denominator = (z11 + 1) * (z22 + 1) - z12 * z21
    if denominator == 0:
        raise Refused("S is not defined for this two-port")
    return [[((z11 - 1) * (z22 + 1) - z12 * z21) / denominator, 2 * z12 / denominator],
            [2 * z21 / denominator, ((z11 + 1) * (z22 - 1) - z12 * z21) / denominator]]


# FIGURES OF THE SMALL-SIGNAL BENCH
# With port 2 left to the mixer load alone, as in the sp bench, the input sees Z11, and the
# differential output over the open-circuit voltage of the balun secondary is Z21 / (n (Rs + Z11)).
def sp_figures(z, source_resistance, balun_ratio):
    s11 = (z[0][0] - source_resistance) / (z[0][0] + source_resistance)
    gain = z[1][0] / (balun_ratio * (source_resistance + z[0][0]))
    return 20 * math.log10(abs(s11)), 20 * math.log10(abs(gain))


# STABILITY
def stability(s):
    """Rollett K, |delta| and the source-side mu of one S matrix."""
    s11, s12, s21, s22 = s[0][0], s[0][1], s[1][0], s[1][1]
    delta = s11 * s22 - s12 * s21
    loop = abs(s12 * s21)
    if loop == 0:
        raise Refused("S12 S21 is zero, so K is not defined")
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * loop)
    mu = (1 - abs(s11) ** 2) / (abs(s22 - delta * s11.conjugate()) + loop)
    return k, abs(delta), mu


def figures(frequencies, matrices):
    """The least K with |delta| there, the largest |delta|, the least mu, each at its first frequency."""
    if not frequencies or len(frequencies) != len(matrices):
        raise Refused("no two-port data")
    points = [(frequency,) + stability(s) for frequency, s in zip(frequencies, matrices)]
    least_k = min(points, key=lambda point: point[1])
    least_mu = min(points, key=lambda point: point[3])
    unconditional = all(k > 1 and delta < 1 for _, k, delta, _ in points)
    return {
        "k_min": least_k[1],
        "k_min_ghz": least_k[0] / 1e9,
        "delta_at_k_min": least_k[2],
        "delta_max": max(point[2] for point in points),
        "mu_min": least_mu[3],
        "mu_min_ghz": least_mu[0] / 1e9,
        "unconditional": 1 if unconditional else 0,
    }


# TOUCHSTONE
def write_touchstone(path, frequencies, matrices, reference, title):
    lines = [f"! {title}", f"# GHz S RI R {reference:g}"]
    for frequency, s in zip(frequencies, matrices):
        values = [s[0][0], s[1][0], s[0][1], s[1][1]]
        lines.append(" ".join([f"{frequency / 1e9:.9e}"] + [f"{part:.9e}" for value in values for part in (value.real, value.imag)]))
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def read_touchstone(path):
    """Frequencies in Hz and S matrices of a two-port file in RI, MA or DB form."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise Refused(f"{path}: cannot read: {error.strerror}")
    option = None
    frequencies, matrices = [], []
    for count, line in enumerate(lines, start=1):
        text = line.split("!", 1)[0].strip()
        if not text:
            continue
        where = f"{path}, line {count}"
        if text.startswith("#"):
            if option is not None:
                raise Refused(f"{where}: a second option line")
            option = parse_option(text, where)
            continue
        if option is None:
            raise Refused(f"{where}: data before the option line")
        fields = text.split()
        if len(fields) != 9:
            raise Refused(f"{where}: {len(fields)} fields, not 9")
        values = [number(field, where) for field in fields]
        pairs = [to_complex(values[index], values[index + 1], option[1]) for index in range(1, 9, 2)]
        frequencies.append(values[0] * option[0])
        matrices.append([[pairs[0], pairs[2]], [pairs[1], pairs[3]]])
    if option is None:
        raise Refused(f"{path}: no option line")
    check_frequencies(frequencies, path, 1)
    return frequencies, matrices, option[2]


def parse_option(text, where):
    words = text[1:].lower().split()
    if len(words) != 5 or words[0] not in UNITS or words[1] != "s" or words[2] not in ("ri", "ma", "db") or words[3] != "r":
        raise Refused(f"{where}: the option line is not '# <unit> S <RI|MA|DB> R <ohm>'")
    return UNITS[words[0]], words[2], number(words[4], where)


def to_complex(first, second, form):
    if form == "ri":
        return complex(first, second)
    magnitude = first if form == "ma" else 10 ** (first / 20)
    return cmath.rect(magnitude, math.radians(second))


def report(values):
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


# ENTRY POINTS
# After the deck, the run folder holds the sweep and the point at f0. Port 2 is referred to
# Rs n^2 across OUTP and OUTN, which is Rs behind an ideal output balun of the input balun's ratio,
# so the Touchstone file carries one reference.
def after_run(bench_param, folder):
    source_resistance, balun_ratio = bench_params(bench_param)
    output_reference = source_resistance * balun_ratio ** 2
    sweep = read_runs(folder / "stability.data", SMALLEST_SWEEP)
    point = read_runs(folder / "stability_f0.data", 1)
    if len(point) != 1:
        raise Refused(f"{folder / 'stability_f0.data'}: {len(point)} points, not one")

    frequencies = [frequency for frequency, _ in sweep]
    impedances = [impedance(pairs) for _, pairs in sweep]
    matrices = [scattering(z, source_resistance, output_reference) for z in impedances]
    write_touchstone(folder / "stability.s2p", frequencies, matrices, source_resistance,
                     "written by benches/stability.py: lna from the balun primary to the output balun, mixer load kept")
    rows = ["frequency_ghz,s11_db,gain_db"]
    for frequency, z in zip(frequencies, impedances):
        s11_db, gain_db = sp_figures(z, source_resistance, balun_ratio)
        rows.append(f"{frequency / 1e9:.6f},{s11_db:.4f},{gain_db:.4f}")
    (folder / "sp_sweep.csv").write_text("\n".join(rows) + "\n")

    z0 = impedance(point[0][1])
    s0 = scattering(z0, source_resistance, output_reference)
    s11_f0_db, gain_f0_db = sp_figures(z0, source_resistance, balun_ratio)
    values = figures(frequencies, matrices)
    values.update({
        "s11_f0_db": s11_f0_db,
        "gain_f0_db": gain_f0_db,
        "s11_matched_f0_db": 20 * math.log10(abs(s0[0][0])),
        "s21_matched_f0_db": 20 * math.log10(abs(s0[1][0])),
        "s12_matched_f0_db": 20 * math.log10(abs(s0[0][1])),
    })
    report(values)


def main(arguments):
    if len(arguments) == 2 and arguments[0] == "--touchstone":
        frequencies, matrices, _ = read_touchstone(arguments[1])
        report(figures(frequencies, matrices))
    elif len(arguments) in (1, 2) and not arguments[0].startswith("-"):
        folder = arguments[1] if len(arguments) == 2 else os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise Refused("no run folder: give one or set SIGNOFF_DIR")
        after_run(arguments[0], pathlib.Path(folder))
    else:
        raise Refused("usage: stability.py BENCH_PARAM [RUN_FOLDER] | stability.py --touchstone FILE")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except Refused as error:
        sys.exit(f"stability.py: {error}")
