import argparse
import csv
import math
import sys

CORNER = "tt"

# row of the extraction, row of the model, unit, limit, kind of limit
LIMITS = [
    ("s11", "s11", "dB", 1.0, "dB"),
    ("gain", "gain", "dB", 1.0, "dB"),
    ("nf", "nf", "dB", 1.0, "dB"),
    ("idd", "model_idd", "mA", 5.0, "%"),
    ("idd_pd", "model_idd_pd", "uA", 5.0, "%"),
]


class Refused(Exception):
    pass


def read(path, netlist, names):
    """The rows of `names` at tt of one values.csv, each once, measured on `netlist`."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise Refused(f"{path}: cannot read: {error.strerror}")
    if not rows or rows[0] != ["row", "where", "value", "unit", "netlist"]:
        raise Refused(f"{path}: the first line is not row,where,value,unit,netlist")
    found = {}
    for number, fields in enumerate(rows[1:], start=2):
        if not fields:
            continue
        if len(fields) != 5:
            raise Refused(f"{path}, line {number}: not five fields")
        row, where, value, unit, measured = fields
        if where != CORNER or row not in names:
            continue
        try:
            figure = float(value)
        except ValueError:
            figure = math.nan
        if not math.isfinite(figure):
            raise Refused(f"{path}, line {number}: the value of {row} is not a number: {value}")
        if measured != netlist:
            raise Refused(f"{path}, line {number}: {row} was measured on the {measured} netlist, not the {netlist} one")
        if row in found:
            raise Refused(f"{path}, line {number}: {row} at {CORNER} appears twice")
        found[row] = (figure, unit)
    return found


def compare(extracted, model):
    """Table lines and failures, one row of LIMITS each."""
    lines = [f"{'row':<6} {'extracted':>10} {'model':>10} {'difference':>12} {'limit':>8}"]
    failures = []
    for row, model_row, unit, limit, kind in LIMITS:
        for name, figures, key in (("extracted", extracted, row), ("model", model, model_row)):
            if key not in figures:
                raise Refused(f"the {name} run holds no {key} at {CORNER}")
            if figures[key][1] != unit:
                raise Refused(f"the unit of {key} in the {name} run is {figures[key][1]}, not {unit}")
        reference, value = extracted[row][0], model[model_row][0]
        if kind == "%":
            if reference == 0:
                raise Refused(f"the extracted {row} is zero")
            difference = 100 * (value - reference) / abs(reference)
        else:
            difference = value - reference
        verdict = "pass" if abs(difference) <= limit else "FAIL"
        lines.append(f"{row:<6} {reference:>10.4f} {value:>10.4f} {difference:>+9.3f} {kind:<2} {limit:>5.1f} {kind:<2} {verdict}")
        if verdict == "FAIL":
            failures.append(f"{row} differs by {difference:+.3f} {kind} (limit {limit} {kind})")
    return lines, failures


def main():
    parser = argparse.ArgumentParser(description="the behavioural model of lna against the extracted netlist at tt")
    parser.add_argument("--extracted", required=True, help="spec/values.csv of the sign-off run")
    parser.add_argument("--model", required=True, nargs="+", help="spec/values.csv of each model run")
    arguments = parser.parse_args()
    try:
        extracted = read(arguments.extracted, "layout", {limit[0] for limit in LIMITS})
        model = {}
        for path in arguments.model:
            for row, figure in read(path, "schematic", {limit[1] for limit in LIMITS}).items():
                if row in model:
                    raise Refused(f"{path}: {row} at {CORNER} is in two model runs")
                model[row] = figure
        lines, failures = compare(extracted, model)
    except Refused as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    if failures:
        print("compare: the model drifts past a limit: " + "; ".join(failures), file=sys.stderr)
        return 1
    print("compare: the model holds every limit at tt")
    return 0


if __name__ == "__main__":
    sys.exit(main())
