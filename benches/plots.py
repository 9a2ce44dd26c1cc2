#!/usr/bin/env python3
import csv
import pathlib
import shutil
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import stability  # noqa: E402

Refused = stability.Refused

# name of the data file, its columns, and where the sweep leaves it
SWEEPS = {
    "sp": (["frequency_ghz", "s11_db", "gain_db"], "stability", "sp_sweep.csv"),
    "nf": (["frequency_ghz", "nf_db"], "noise_sweep", "noise_sweep.data"),
    "ripple": (["frequency_mhz", "ripple_db", "common_db"], "ripple_sweep", "ripple_sweep.data"),
}
SCALE_OF_HZ = {"frequency_ghz": 1e-9, "frequency_mhz": 1e-6}

# figure, x label, y labels, x range, x scale, limit lines of the rows
PLOTS = {
    "s11_gain": ("frequency (GHz)", ["S11 (dB)", "gain (dB)"], (1.2, 2.0), "linear", [-10.0, 15.0]),
    "nf": ("frequency (GHz)", ["NF (dB)"], (1.2, 2.0), "linear", [3.0]),
    "ripple": ("frequency (MHz)", ["differential rejection (dB)", "common-mode output over supply (dB)"], (1.0, 1000.0), "log", [35.0, None]),
    "stability": ("frequency (GHz)", ["Rollett K", "mu"], (0.01, 10.0), "log", [1.0, 1.0]),
}
CENTRE_GHZ = 1.575


# READING
def read_csv(path, columns):
    return stability.read_table(path, columns, ",", 2)


def read_wrdata(path, names):
    """Rows of an ngspice wrdata file with one scale column and real vectors."""
    return stability.read_table(path, ["frequency"] + names, None, 2)


# COLLECTING
# Every sweep must have run at the same corners as the stability bench.
def collect(simulations, out):
    simulations = pathlib.Path(simulations)
    out.mkdir(parents=True, exist_ok=True)
    corners = sorted(path.parent.name for path in simulations.glob("stability/spec/stability/*/stability.s2p"))
    if not corners:
        raise Refused(f"{simulations}: no stability runs")
    for name, (columns, bench, data) in SWEEPS.items():
        found = sorted(path.parent.name for path in simulations.glob(f"{bench}/spec/{bench}/*/{data}"))
        if found != corners:
            raise Refused(f"{bench}: runs at {', '.join(found) or 'no corner'}, not at {', '.join(corners)}")
        for corner in corners:
            source = simulations / bench / "spec" / bench / corner / data
            if data.endswith(".csv"):
                rows = read_csv(source, columns)
            else:
                rows = read_wrdata(source, columns[1:])
                rows = [[row[0] * SCALE_OF_HZ[columns[0]]] + row[1:] for row in rows]
            with open(out / f"{name}_{corner}.csv", "w", newline="") as handle:
                writer = csv.writer(handle, lineterminator="\n")
                writer.writerow(columns)
                writer.writerows([[f"{value:.6g}" for value in row] for row in rows])
    for corner in corners:
        source = simulations / "stability" / "spec" / "stability" / corner / "stability.s2p"
        stability.read_touchstone(source)
        shutil.copyfile(source, out / f"stability_{corner}.s2p")
    return corners


# DRAWING
def load(folder):
    folder = pathlib.Path(folder)
    corners = sorted(path.stem[len("sp_"):] for path in folder.glob("sp_*.csv"))
    if not corners:
        raise Refused(f"{folder}: no sp_<corner>.csv")
    curves = {name: {} for name in PLOTS}
    for corner in corners:
        sp = read_csv(folder / f"sp_{corner}.csv", SWEEPS["sp"][0])
        curves["s11_gain"][corner] = [(row[0], row[1]) for row in sp], [(row[0], row[2]) for row in sp]
        nf = read_csv(folder / f"nf_{corner}.csv", SWEEPS["nf"][0])
        curves["nf"][corner] = ([(row[0], row[1]) for row in nf],)
        ripple = read_csv(folder / f"ripple_{corner}.csv", SWEEPS["ripple"][0])
        curves["ripple"][corner] = [(row[0], row[1]) for row in ripple], [(row[0], row[2]) for row in ripple]
        frequencies, matrices, _ = stability.read_touchstone(folder / f"stability_{corner}.s2p")
        points = [(frequency / 1e9,) + stability.stability(s) for frequency, s in zip(frequencies, matrices)]
        curves["stability"][corner] = [(point[0], point[1]) for point in points], [(point[0], point[3]) for point in points]
    for name, (_, _, (low, high), _, _) in PLOTS.items():
        for corner, panels in curves[name].items():
            for panel in panels:
                if panel[0][0] > low * (1 + 1e-6) or panel[-1][0] < high * (1 - 1e-6):
                    raise Refused(f"{name} at {corner}: the data cover {panel[0][0]:g} to {panel[-1][0]:g}, not {low:g} to {high:g}")
    return corners, curves


def draw(folder, corners, curves):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figures = {}
    for name, (xlabel, ylabels, (low, high), xscale, limits) in PLOTS.items():
        figure, axes = pyplot.subplots(len(ylabels), 1, sharex=True, figsize=(7, 3 + 2.5 * len(ylabels)), squeeze=False)
        for index, (ylabel, limit) in enumerate(zip(ylabels, limits)):
            axis = axes[index][0]
            for corner in corners:
                points = [point for point in curves[name][corner][index] if low * (1 - 1e-6) <= point[0] <= high * (1 + 1e-6)]
                axis.plot([point[0] for point in points], [point[1] for point in points], label=corner)
            if limit is not None:
                axis.axhline(limit, color="black", linestyle="--", linewidth=0.8)
            if name in ("s11_gain", "nf"):
                axis.axvline(CENTRE_GHZ, color="grey", linestyle=":", linewidth=0.8)
            if name == "stability" and index == 0:
                axis.set_yscale("log")
            axis.set_ylabel(ylabel)
            axis.set_xscale(xscale)
            axis.set_xlim(low, high)
            axis.grid(True, which="both", linewidth=0.3)
        axes[-1][0].set_xlabel(xlabel)
        axes[0][0].legend(fontsize="small")
        figure.tight_layout()
        figure.savefig(pathlib.Path(folder) / f"{name}.png", dpi=120)
        figures[name] = figure
    return figures


def main(arguments):
    if len(arguments) == 3 and arguments[0] == "collect":
        corners = collect(arguments[1], pathlib.Path(arguments[2]))
        print(f"plots.py: data of {', '.join(corners)} written to {arguments[2]}")
    elif len(arguments) == 2 and arguments[0] == "draw":
        corners, curves = load(arguments[1])
        draw(arguments[1], corners, curves)
        print(f"plots.py: {', '.join(name + '.png' for name in PLOTS)} of {', '.join(corners)} written to {arguments[1]}")
    else:
        raise Refused("usage: plots.py collect SIMULATIONS OUT | plots.py draw FOLDER")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except Refused as error:
        sys.exit(f"plots.py: {error}")
