"""Tables of the LO-power, band and mismatch sweeps, the crossings and the RF input impedance, read from what signoff sim printed."""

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

# the receiver's lo_amp for 0 dBm available from 100 ohm differential
RX_ZERO_DBM_V = 0.368

RX_FIGURES = ["gain_i_db", "gain_q_db", "irr_db", "iq_phase_error_deg", "gate_i_mv", "gate_q_mv"]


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


def read_samples(folder, bench, corner):
    """Figures of every mismatch sample at one corner in a signoff sim output folder, from each run's post.log.

    signoff sim prints only the spread over the samples, so the table reads the runs themselves.
    """
    runs = {}
    for log in sorted(Path(folder).glob(f"spec/{bench}/{corner}_*sample_*/post.log")):
        match = re.fullmatch(rf"{corner}(?:_[-+.\w]+?)?_sample_(\d+)", log.parent.name)
        if not match:
            continue
        values = {}
        for line in log.read_text().splitlines():
            figure = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
            if figure:
                values[figure.group(1)] = float(figure.group(2))
        if values:
            runs[(bench, corner, (("sample", float(match.group(1))),))] = values
    return runs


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
    # the last step is clipped so that the grid ends on the last point
    grid = [min(low + index * 0.01, high) for index in range(math.ceil((high - low) / 0.01 - 1e-9) + 1)]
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


def receiver_dbm(amplitude):
    return 20 * math.log10(amplitude / RX_ZERO_DBM_V)


def receiver_row(table, corner, point):
    figures = {name: table.least("rx_conv", corner, point, [name]) for name in RX_FIGURES}
    cells = [text(figures["gain_i_db"], 2), text(figures["gain_q_db"], 2), text(figures["irr_db"], 1),
             text(figures["iq_phase_error_deg"], 2), text(figures["gate_i_mv"], 0), text(figures["gate_q_mv"], 0)]
    return figures, cells


def rx_lo_power(arguments, table):
    header = ["Corner", "LO dBm", "lo_amp V", "Gain I dB", "Gain Q dB", "IRR dB", "I/Q phase deg", "Gate I mV", "Gate Q mV"]
    rows = []
    points = {corner: [] for corner in arguments.corners}
    for corner in arguments.corners:
        for amplitude in arguments.amplitudes:
            point = tuple(sorted([("lo_amp", amplitude), ("tstep", arguments.step)]))
            figures, cells = receiver_row(table, corner, point)
            rows.append([corner, f"{round(receiver_dbm(amplitude), 1) + 0.0:+.1f}", f"{amplitude:.3f}"] + cells)
            if figures["gain_i_db"] is not None and figures["gain_q_db"] is not None:
                points[corner].append((receiver_dbm(amplitude), [min(figures["gain_i_db"], figures["gain_q_db"])]))
    print(simple_table(header, rows))

    # weaker channel at 0 dB or more, per corner
    print()
    for corner in arguments.corners:
        swept = sorted(points[corner])
        inside = [f"{power:+.1f}" for power, slacks in swept if slacks[0] >= 0]
        line = f"window at {corner}: {', '.join(inside) + ' dBm' if inside else 'no point swept'}"
        edge = window_edges(swept) if len(swept) >= 2 else None
        if edge is not None:
            low, high = edge
            line += (f", edges {'below the sweep' if low is None else f'{low:+.2f} dBm'} to "
                     f"{'above the sweep' if high is None else f'{high:+.2f} dBm'}")
        print(line)


def rx_band(arguments, table):
    header = ["Corner", "LO GHz", "RF GHz", "Gain I dB", "Gain Q dB", "IRR dB", "I/Q phase deg", "Gate I mV", "Gate Q mV"]
    rows = []
    for corner in arguments.corners:
        for frequency in arguments.frequencies:
            point = tuple(sorted([("lo_freq", frequency), ("tstep", arguments.step)]))
            _, cells = receiver_row(table, corner, point)
            rows.append([corner, f"{frequency / 1e9:.2f}", f"{(2 * frequency + 10e6) / 1e9:.2f}"] + cells)
    print(simple_table(header, rows))


def rx_mismatch(arguments, table):
    header = ["Sample", "Gain I dB", "Gain Q dB", "Gain error dB", "Phase error deg", "IRR dB"]
    rows = []
    rejections = {}
    for sample in range(1, arguments.samples + 1):
        point = (("sample", float(sample)),)
        figures = {name: table.least("rx_conv", arguments.corner, point, [name])
                   for name in ["gain_i_db", "gain_q_db", "iq_gain_error_db", "iq_phase_error_deg", "irr_db"]}
        rows.append([str(sample), text(figures["gain_i_db"], 2), text(figures["gain_q_db"], 2),
                     text(figures["iq_gain_error_db"], 3), text(figures["iq_phase_error_deg"], 3),
                     text(figures["irr_db"], 1)])
        if figures["irr_db"] is not None:
            rejections[sample] = figures["irr_db"]
    print(simple_table(header, rows))
    if len(rejections) < 2:
        return

    worst = min(rejections, key=rejections.get)
    values = list(rejections.values())
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    print(f"\nIRR over {len(values)} samples at {arguments.corner}: worst {text(rejections[worst], 1)} dB (sample {worst}), "
          f"mean {text(mean, 1)} dB, sigma {text(sigma, 2)} dB")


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

    receiver = tables.add_parser("rx-lo-power")
    receiver.add_argument("--corners", type=names, required=True)
    receiver.add_argument("--amplitudes", type=numbers, required=True)
    receiver.add_argument("--step", type=float, required=True)
    receiver.add_argument("logs", nargs="+")

    band = tables.add_parser("rx-band")
    band.add_argument("--corners", type=names, required=True)
    band.add_argument("--frequencies", type=numbers, required=True)
    band.add_argument("--step", type=float, required=True)
    band.add_argument("logs", nargs="+")

    mismatch = tables.add_parser("rx-mismatch")
    mismatch.add_argument("--samples", type=int, required=True)
    mismatch.add_argument("--corner", required=True)
    mismatch.add_argument("folder")

    arguments = parser.parse_args(argv[1:])
    if arguments.table == "rx-mismatch":
        table = Table(read_samples(arguments.folder, "rx_conv", arguments.corner))
    else:
        table = Table(read_runs(arguments.logs))
    if not table.runs:
        print("no run printed a figure", file=sys.stderr)
        return 1

    modes = {"lo-power": lo_power, "crossings": crossings, "iq-lo-power": iq_lo_power, "rf-impedance": rf_impedance,
             "rx-lo-power": rx_lo_power, "rx-band": rx_band, "rx-mismatch": rx_mismatch}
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
