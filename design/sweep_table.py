"""Tables of the LO-power sweeps, the crossings and the RF input impedance, read from what signoff sim printed."""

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


def window_edges(points):
    """Edges of the range where every slack is at least zero, with straight lines between the points.

    points holds (dBm, [slack, ...]) in rising power. Returns (low edge, high edge) or None,
    with an edge of None where the range reaches the end of the sweep.
    """
    low, high = points[0][0], points[-1][0]
    grid = [low + index * 0.01 for index in range(round((high - low) / 0.01) + 1)]
    inside = []
    for power in grid:
        for (left, left_slacks), (right, right_slacks) in zip(points, points[1:]):
            if left <= power <= right:
                share = (power - left) / (right - left)
                slacks = [a + share * (b - a) for a, b in zip(left_slacks, right_slacks)]
                inside.append(all(slack >= 0 for slack in slacks))
                break
    if not any(inside):
        return None
    first = inside.index(True)
    last = len(inside) - 1 - inside[::-1].index(True)
    return (grid[first] if first > 0 else None, grid[last] if last < len(grid) - 1 else None)


def iq_lo_power(arguments, table):
    # the single channel's gate amplitude at the edges of its stack window
    edges = [table.least("rf_input", arguments.edge_corner, (("lo_amp", amplitude),), ["gate_mv"])
             for amplitude in arguments.edge_amplitudes]
    for amplitude, gate in zip(arguments.edge_amplitudes, edges):
        print(f"single channel at {arguments.edge_corner}, {available_dbm(amplitude):+.1f} dBm ({amplitude:.3f} V): "
              f"gate {text(gate, 0)} mV")
    print()

    header = ["Corner", "LO dBm", "LO V", "Gain I dB", "Gain Q dB", "IRR dB", "I/Q phase deg", "Gate I mV", "Gate Q mV"]
    rows = []
    slacks = {amplitude: [] for amplitude in arguments.amplitudes}
    for corner in arguments.corners:
        for amplitude in arguments.amplitudes:
            point = (("lo_amp", amplitude),)
            figures = {name: table.least("iq_conv", corner, point, [name])
                       for name in ["gain_i_db", "gain_q_db", "irr_db", "iq_phase_error_deg", "gate_i_mv", "gate_q_mv"]}
            rows.append([corner, f"{round(available_dbm(amplitude), 1) + 0.0:+.1f}", f"{amplitude:.3f}",
                         text(figures["gain_i_db"], 2), text(figures["gain_q_db"], 2), text(figures["irr_db"], 1),
                         text(figures["iq_phase_error_deg"], 2), text(figures["gate_i_mv"], 0),
                         text(figures["gate_q_mv"], 0)])
            if None in figures.values() or None in edges:
                continue

            # weaker channel's gain at every corner, gates at the edge corner only
            slacks[amplitude].append(min(figures["gain_i_db"], figures["gain_q_db"]))
            if corner == arguments.edge_corner:
                gates = [figures["gate_i_mv"], figures["gate_q_mv"]]
                slacks[amplitude] += [min(gates) - min(edges), max(edges) - max(gates)]
    print(simple_table(header, rows))

    expected = len(arguments.corners) + 2
    points = [(available_dbm(amplitude), slacks[amplitude]) for amplitude in sorted(arguments.amplitudes)
              if len(slacks[amplitude]) == expected]
    inside = [f"{power:+.1f}" for power, values in points if all(value >= 0 for value in values)]
    print(f"\nwindow (weaker gain at {', '.join(arguments.corners)}, gates at {arguments.edge_corner}): "
          f"{', '.join(inside) + ' dBm' if inside else 'no point swept'}")
    if len(points) < 2:
        return
    edge = window_edges(points)
    if edge is None:
        print("no window between the points")
        return
    low, high = edge
    print(f"edges, straight lines between the points: "
          f"{'below the sweep' if low is None else f'{low:+.2f} dBm'} to "
          f"{'above the sweep' if high is None else f'{high:+.2f} dBm'}")
    if low is not None and high is not None:
        centre = (low + high) / 2
        print(f"centre {centre:+.2f} dBm, lo_amp {math.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (centre / 10)):.3f} V")


def rf_impedance(arguments, table):
    header = ["Bench", "Corner", "R ohm", "X ohm", "R par ohm", "C par fF", "Gate mV"]
    rows = []
    for bench, gates in [("rf_input", ["gate_mv"]), ("iq_rf_input", ["gate_i_mv", "gate_q_mv"])]:
        for corner in arguments.corners:
            figures = [table.least(bench, corner, (), [name]) for name in ["z_re_ohm", "z_im_ohm", "r_par_ohm", "c_par_ff"]]
            gate = table.least(bench, corner, (), gates)
            rows.append([bench, corner] + [text(value, 1) for value in figures] + [text(gate, 0)])
    print(simple_table(header, rows))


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

    pair = tables.add_parser("iq-lo-power")
    pair.add_argument("--corners", type=names, required=True)
    pair.add_argument("--amplitudes", type=numbers, required=True)
    pair.add_argument("--edge-corner", required=True)
    pair.add_argument("--edge-amplitudes", type=numbers, required=True)
    pair.add_argument("logs", nargs="+")

    impedance = tables.add_parser("rf-impedance")
    impedance.add_argument("--corners", type=names, required=True)
    impedance.add_argument("logs", nargs="+")

    arguments = parser.parse_args(argv[1:])
    table = Table(read_runs(arguments.logs))
    if not table.runs:
        print("no run printed a figure", file=sys.stderr)
        return 1

    modes = {"lo-power": lo_power, "crossings": crossings, "iq-lo-power": iq_lo_power, "rf-impedance": rf_impedance}
    modes[arguments.table](arguments, table)

    # A run that printed nothing is a failed run, not a point outside the window.
    if table.missing:
        print("\nno figure from:", file=sys.stderr)
        for item in table.missing:
            print(f"  {item}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
