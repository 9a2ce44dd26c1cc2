import re
import sys

import numpy as np

F0 = 1575e6
OFFSETS = (-1, 1, -3, 3, -2, 0, 2)


def write_deck(source, target, settings):
    stop = settings.pop("stop")
    text = open(source).read()
    for name, value in settings.items():
        text, count = re.subn(r"^\.param %s = .*$" % name, ".param %s = %s" % (name, value), text, flags=re.M)
        if count != 1:
            sys.exit("iip3_settle: no .param %s in %s" % (name, source))
    head, rest = text.split(".control", 1)
    tail = rest.split(".endc", 1)[1]

    # whole run from zero onto the grid, for the windows below
    control = (".control\ntran $&time_step %s 0 $&time_step\n"
               "linearize v(outp) v(outn) v(inp) v(inn)\n"
               "write study.raw v(outp) v(outn) v(inp) v(inn)\n.endc" % stop)
    open(target, "w").write(head + control + tail)


def read_raw(path):
    data = open(path, "rb").read()
    start = data.index(b"Binary:\n") + 8
    lines = data[:start].decode().splitlines()
    variables = int(next(l for l in lines if l.startswith("No. Variables")).split(":")[1])
    points = int(next(l for l in lines if l.startswith("No. Points")).split(":")[1])
    first = lines.index("Variables:") + 1
    names = [lines[first + k].split()[1] for k in range(variables)]
    values = np.frombuffer(data[start:start + 8 * variables * points], dtype="<f8").reshape(points, variables)
    return {name: values[:, k] for k, name in enumerate(names)}


def spectrum(time, out, grid, start, window):
    inside = (time >= start - 1e-15) & (time < start + window - 1e-15)
    bins = []
    for offset in OFFSETS:
        phase = 2 * np.pi * (F0 + offset * grid) * time[inside]
        bins.append(2 * np.mean(out[inside] * np.cos(phase)) - 2j * np.mean(out[inside] * np.sin(phase)))
    return np.array(bins)


def figures(bins):
    power = np.abs(bins) ** 2 / 2
    levels = 10 * np.log10(power)
    fund = (levels[0] + levels[1]) / 2
    im3 = (levels[2] + levels[3]) / 2
    return fund, im3, 10 * np.log10(power[4:].sum())


def windows(path, spacing, pin_dbm, stop, stride):
    waves = read_raw(path)
    time = waves["time"]
    out = waves["v(outp)"] - waves["v(outn)"]
    common = (waves["v(inp)"] + waves["v(inn)"]) / 2
    grid = spacing / 2
    window = 1 / grid
    beat = 1 / spacing
    sign = np.array([1, 1, 1, 1, -1, -1, -1])

    # one window at each start, and the pair of the bench from the same start
    for start in np.arange(0, stop - window - beat + 1e-12, stride):
        plain = spectrum(time, out, grid, start, window)
        later = spectrum(time, out, grid, start + beat, window)
        means = [common[(time >= start + k * beat - 1e-15) & (time < start + (k + 1) * beat - 1e-15)].mean()
                 for k in range(3)]
        ratio = (means[2] - means[1]) / (means[1] - means[0])
        fund, im3, floor = figures(plain)
        pair_fund, pair_im3, pair_floor = figures((later - sign * ratio * plain) / (1 - ratio))
        print("start %6.1f ns  one window: margin %6.2f iip3 %8.4f  pair: r %.3f margin %6.2f iip3 %8.4f" % (
            start * 1e9, im3 - floor, pin_dbm - (im3 - fund) / 2,
            ratio, pair_im3 - pair_floor, pin_dbm - (pair_im3 - pair_fund) / 2))


if __name__ == "__main__":
    if len(sys.argv) > 3 and sys.argv[1] == "deck":
        write_deck(sys.argv[2], sys.argv[3], dict(a.split("=", 1) for a in sys.argv[4:]))
    elif len(sys.argv) == 7 and sys.argv[1] == "windows":
        windows(sys.argv[2], *map(float, sys.argv[3:]))
    else:
        sys.exit("usage: iip3_settle.py deck RUN.sp OUT.sp name=value ... stop=T | "
                 "windows study.raw SPACING PIN_DBM STOP STRIDE")
