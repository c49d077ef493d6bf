"""Tables of the LO-power sweep and the crossings, read from what signoff sim printed."""

import argparse
import math
import re
import sys
from pathlib import Path

# one run as signoff sim prints it: "conv tt lo_amp=0.502: if_mv=16.9, gain_db=1.3"
RUN = re.compile(r"^(\w+) (\w+)((?: \w+=\S+)*): (\w+=\S+(?:, \w+=\S+)*)$")

TAIL = ["tail_margin_mv"]
TRANSCONDUCTOR = ["gm_p_margin_mv", "gm_n_margin_mv"]
SWITCH = ["switch_p0_margin_mv", "switch_p90_margin_mv", "switch_n0_margin_mv"]

# least Vds - Vdsat at ss_hot, mV
LEAST_MARGIN = {"tail": 40.0, "transconductor": 30.0, "switch": 30.0}

SOURCE_OHM = 50.0


def read_runs(paths):
    runs = {}
    for path in paths:
        for line in Path(path).read_text().splitlines():
            match = RUN.match(line.strip())
            if not match:
                continue
            bench, corner, point, figures = match.groups()
            point = tuple(sorted((name, float(value))
                                 for name, value in (item.split("=", 1) for item in point.split())))
            values = {}
            for item in figures.split(", "):
                name, value = item.split("=", 1)
                values[name] = float(value)
            runs[(bench, corner, point)] = values
    return runs


class Table:
    """Looks figures up and keeps a list of those that no run printed."""

    def __init__(self, runs):
        self.runs = runs
        self.missing = []

    def least(self, bench, corner, point, names):
        values = self.runs.get((bench, corner, point), {})
        found = [values[name] for name in names if name in values]
        if len(found) < len(names):
            run = " ".join([bench, corner] + [f"{name}={value:g}" for name, value in point])
            if run not in self.missing:
                self.missing.append(run)
            return None
        return min(found)


def text(value, digits):
    # adding 0.0 turns a rounded -0.0 into 0.0
    return "none" if value is None else f"{round(value, digits) + 0.0:.{digits}f}"


def simple_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    lines.append(rule)
    return "\n".join(lines)


def available_dbm(amplitude):
    return 10 * math.log10(amplitude ** 2 / (8 * SOURCE_OHM) / 1e-3)


def lo_power(arguments, table):
    header = ["Corner", "LO dBm", "LO V", "Gain dB", "Tail mV", "Gm mV", "Switch mV"]
    rows = []
    inside = {}
    for corner in arguments.corners:
        for amplitude in arguments.amplitudes:
            point = (("lo_amp", amplitude),)
            gain = table.least("conv", corner, point, ["gain_db"])
            margins = {"tail": table.least("headroom", corner, point, TAIL),
                       "transconductor": table.least("headroom", corner, point, TRANSCONDUCTOR),
                       "switch": table.least("headroom", corner, point, SWITCH)}
            rows.append([corner, f"{round(available_dbm(amplitude), 1) + 0.0:+.1f}", f"{amplitude:.3f}", text(gain, 2),
                         text(margins["tail"], 0), text(margins["transconductor"], 0), text(margins["switch"], 0)])

            # gain at every corner, margins at the window corner only
            fits = gain is not None and gain >= 0
            if corner == arguments.window_corner:
                fits = fits and all(margins[part] is not None and margins[part] >= LEAST_MARGIN[part]
                                    for part in LEAST_MARGIN)
            inside[amplitude] = inside.get(amplitude, True) and fits
    print(simple_table(header, rows))

    powers = [f"{round(available_dbm(amplitude), 1) + 0.0:+.1f}" for amplitude in arguments.amplitudes if inside[amplitude]]
    print(f"\nwindow ({arguments.window_corner} margins, gain at {', '.join(arguments.corners)}): "
          f"{', '.join(powers) + ' dBm' if powers else 'no point swept'}")


def crossings(arguments, table):
    figures = [("Conversion gain, dB", "conv", (), ["gain_db"], 2),
               ("IF offset, mV", "idle", (), ["offset_mv"], 2),
               ("5.6 GHz leakage, dBm", "idle", (), ["leak_dbm"], 1),
               ("Supply current, mA", "idle", (), ["idd_ma"], 2)]
    for ramp in arguments.ramps:
        length = f"{ramp * 1e3:g} ms" if ramp >= 1e-3 else f"{ramp * 1e6:g} us"
        figures.append((f"Start-up after {length} ramp, us", "startup", (("tramp", ramp),), ["settle_us"], 2))
    figures += [("Tail Vds - Vdsat, mV", "headroom", (), TAIL, 0),
                ("Transconductor Vds - Vdsat, mV", "headroom", (), TRANSCONDUCTOR, 0),
                ("Switch Vds - Vdsat, mV", "headroom", (), SWITCH, 0)]

    rows = []
    for label, bench, point, names, digits in figures:
        rows.append([label] + [text(table.least(bench, corner, point, names), digits) for corner in arguments.corners])
    print(simple_table(["Figure"] + arguments.corners, rows))


def numbers(value):
    return [float(item) for item in value.split(",")]


def names(value):
    return value.split(",")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    tables = parser.add_subparsers(dest="table", required=True)

    sweep = tables.add_parser("lo-power")
    sweep.add_argument("--corners", type=names, required=True)
    sweep.add_argument("--amplitudes", type=numbers, required=True)
    sweep.add_argument("--window-corner", required=True)
    sweep.add_argument("logs", nargs="+")

    crossing = tables.add_parser("crossings")
    crossing.add_argument("--corners", type=names, required=True)
    crossing.add_argument("--ramps", type=numbers, required=True)
    crossing.add_argument("logs", nargs="+")

    arguments = parser.parse_args(argv[1:])
    table = Table(read_runs(arguments.logs))
    if not table.runs:
        print("no run printed a figure", file=sys.stderr)
        return 1

    if arguments.table == "lo-power":
        lo_power(arguments, table)
    else:
        crossings(arguments, table)

    # A run that printed nothing is a failed run, not a point outside the window.
    if table.missing:
        print("\nno figure from:", file=sys.stderr)
        for item in table.missing:
            print(f"  {item}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
