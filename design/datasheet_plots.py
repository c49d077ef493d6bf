"""Datasheet plots of gain, mismatch and model IIP2 of the channel, and of the pair's gain and image
rejection, drawn from the values.csv files that signoff leaves."""

import argparse
import csv
import math
import re
import statistics
import sys
from collections import namedtuple
from pathlib import Path

HEADER = ["row", "where", "value", "unit", "netlist"]
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
CORNER_AXIS = {"xticks": range(len(CORNERS)), "xticklabels": CORNERS, "xlim": (-0.5, len(CORNERS) - 0.5)}

# as signoff writes it: "ss_hot lo_amp=0.317", "tt sample 3" or "tt, 3sigma of 30 samples"
WHERE = re.compile(r"(\w+)((?: [\w.]+=\S+)*)(?: sample (\d+))?(?:, (.+))?$")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")

# configured means the extracted core for a transistor row and the model for iip2_worst
NETLISTS = {"schematic": "schematic", "extracted": "extracted", "layout": "extracted", "configured": None}

# signoff writes schematic for a run with any cell left as its schematic, so the
# header of each run's cells.spice tells whether the core inside was extracted
EXTRACTED_CORE = "* luzsh_core, extracted by the project"

Figure = namedtuple("Figure", "corner sample changes value netlist statistic")


class ValuesError(Exception):
    pass


def read_values(paths, rows):
    """{row: [Figure]} for the given rows from one or more files, which together must hold them all."""
    paths = [paths] if isinstance(paths, (str, Path)) else list(paths)
    found = {row: [] for row in rows}
    for path in paths:
        read_file(path, found)
    if missing := [row for row in rows if not found[row]]:
        raise ValuesError(f"{', '.join(map(str, paths))}: there is no row {', '.join(missing)}")
    return found


def core_netlist(path):
    """extracted when every run beside a values.csv simulated luzsh_core from its extraction, else schematic."""
    headers = []
    for cells in sorted(Path(path).parent.glob("*/*/cells.spice")):
        lines = cells.read_text().splitlines()
        headers.append(EXTRACTED_CORE in lines[:next((n for n, line in enumerate(lines) if not line.startswith("*")),
                                                      len(lines))])
    if any(headers) and not all(headers):
        raise ValuesError(f"{path}: some runs beside it have the extracted core and some its schematic")
    return "extracted" if any(headers) else "schematic"


def read_file(path, found):
    """Adds the figures of the rows in found from one file. Other rows are skipped."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ValuesError(f"{path}: {error.strerror}") from None
    core = core_netlist(path)
    if not lines or next(csv.reader(lines[:1])) != HEADER:
        raise ValuesError(f"{path}:1: the header is not {','.join(HEADER)}")

    for number, fields in enumerate(csv.reader(lines[1:]), 2):
        if len(fields) != len(HEADER):
            raise ValuesError(f"{path}:{number}: garbled line, {len(fields)} fields where {len(HEADER)} belong")
        row, where, text, _, netlist = fields
        if row not in found:
            continue
        match = WHERE.match(where)
        if not match or netlist not in NETLISTS:
            raise ValuesError(f"{path}:{number}: garbled line, where {where!r} and netlist {netlist!r}")
        if not NUMBER.fullmatch(text) or math.isinf(float(text)):
            raise ValuesError(f"{path}:{number}: {row} at {where} is {text!r}, which is not a number")
        corner, changes, sample, statistic = match.groups()
        changes = dict(word.split("=", 1) for word in changes.split())
        netlist = core if netlist == "schematic" else netlist
        found[row].append(Figure(corner, int(sample) if sample else None, changes, float(text), netlist, statistic))


def read_offsets(run):
    """The offset of every sample at tt from the idle runs' post.log, since values.csv lists only its 3 sigma."""
    figures = []
    for log in sorted(Path(run).glob("spec/idle/tt_sample_*/post.log")):
        found = re.search(r"^offset_mv = (\S+)$", log.read_text(), re.MULTILINE)
        if not found or not NUMBER.fullmatch(found.group(1)):
            raise ValuesError(f"{log}: no offset_mv figure")
        sample = int(log.parent.name.rsplit("_", 1)[1])
        figures.append(Figure("tt", sample, {}, float(found.group(1)), "configured", None))
    if len(figures) < 2:
        raise ValuesError(f"{run}: {len(figures)} idle samples at tt, and the offset's sigma needs two")
    return sorted(figures, key=lambda figure: figure.sample)


def pick(path, figures, row, corner, sampled):
    """One row at one corner, either its mismatch samples or its other runs, by sample."""
    chosen = [figure for figure in figures[row]
              if figure.corner == corner and not figure.statistic and (figure.sample is not None) == sampled]
    if not chosen:
        # a row with a statistic other than worst lists only the statistic
        listed = [figure.statistic for figure in figures[row] if figure.corner == corner and figure.statistic]
        note = f" (it lists only its {listed[0]})" if listed else ""
        raise ValuesError(f"{path}: row {row} has no {'samples' if sampled else 'values'} at {corner}{note}")
    return sorted(chosen, key=lambda figure: figure.sample or 0)


def source(figures, configured):
    return " and ".join(sorted({NETLISTS[figure.netlist] or configured for figure in figures}))


def read_signoff(path, idle_run=None):
    """The Figures of gain and leakage at each corner, and of offset and IIP2 at tt.

    With idle_run the offsets come from that run's sample folders.
    """
    figures = read_values(path, ["gain", "leakage_mismatch", "iip2_worst"] + ([] if idle_run else ["offset"]))
    found = {"gain": {corner: pick(path, figures, "gain", corner, False) for corner in CORNERS},
             "leakage": {corner: pick(path, figures, "leakage_mismatch", corner, True) for corner in CORNERS},
             "offset": read_offsets(idle_run) if idle_run else pick(path, figures, "offset", "tt", True),
             "iip2": pick(path, figures, "iip2_worst", "tt", True)}
    if len(found["offset"]) < 2:
        raise ValuesError(f"{path}: row offset has one sample at tt, and its sigma needs two")
    return found


def read_lo_sweep(path, row="gain"):
    """{corner: [(LO dBm available per phase, gain dB)]} and the netlist it was simulated on."""
    figures = read_values(path, [row])
    sweep = {corner: pick(path, figures, row, corner, False) for corner in ["tt", "ss_hot", "ff_hot"]}
    points = {}
    for corner, chosen in sweep.items():
        try:
            # V^2 / (8 x 50 ohm) is V^2 / 0.4 in mW
            points[corner] = sorted((10 * math.log10(float(one.changes["lo_amp"]) ** 2 / 0.4), one.value)
                                    for one in chosen)
        except (KeyError, ValueError):
            raise ValuesError(f"{path}: a gain at {corner} has no lo_amp above 0 V") from None
    return points, source(sum(sweep.values(), []), "extracted")


def read_pair(path):
    """The pair's image rejection at each corner and over its mismatch samples at tt."""
    figures = read_values(path, ["iq_image_rejection", "iq_image_rejection_mismatch"])
    return {"irr": {corner: pick(path, figures, "iq_image_rejection", corner, False) for corner in CORNERS},
            "irr_samples": pick(path, figures, "iq_image_rejection_mismatch", "tt", True)}


def read_rx_sweep(path):
    """{corner: [(LO dBm differential, gain dB, image rejection dB)]} from the receiver's LO power sweep."""
    figures = read_values(path, ["rx_gain", "rx_image_rejection"])
    points = {}
    for corner in ["tt", "ss_hot", "ff_hot"]:
        gains = pick(path, figures, "rx_gain", corner, False)
        rejections = {one.changes.get("lo_amp"): one.value for one in pick(path, figures, "rx_image_rejection", corner, False)}
        try:
            # 0.368 V a side is 0 dBm available from 100 ohm differential with the bench's 60 ps edges
            points[corner] = sorted((20 * math.log10(float(one.changes["lo_amp"]) / 0.368), one.value,
                                     rejections[one.changes["lo_amp"]]) for one in gains)
        except (KeyError, ValueError):
            raise ValuesError(f"{path}: a point at {corner} has no lo_amp above 0 V or no image rejection") from None
    return points, source(sum((pick(path, figures, "rx_gain", corner, False) for corner in points), []), "extracted")


def panels(count, **shared):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    pyplot.rcParams.update({"font.size": 8, "axes.titlesize": 9, "axes.grid": True, "grid.alpha": 0.3})
    return pyplot.subplots(1, count, figsize=(6.4, 4.0), dpi=100, layout="constrained", **shared)


def limit(axes, kind, value, unit):
    axes.axhline(value, color="tab:red", linestyle="--", linewidth=1)
    shift, align = (3, "bottom") if kind == "max" else (-3, "top")
    axes.annotate(f"{kind} {value:g} {unit}", (1, value), xycoords=("axes fraction", "data"), xytext=(-3, shift),
                  textcoords="offset points", ha="right", va=align, color="tab:red")


def draw_gain(signoff, sweep, sweep_source):
    chart, (corners, lo) = panels(2, sharey=True)
    for place, corner in enumerate(CORNERS):
        for gain in signoff["gain"][corner]:
            corners.plot(place, gain.value, "o", color="tab:blue")
            corners.annotate(f"{gain.value:.2f}", (place, gain.value), xytext=(6, 0), textcoords="offset points")
    limit(corners, "min", 0, "dB")
    corners.set(**CORNER_AXIS, ylabel="Conversion gain (dB)",
                title=f"Gain at each corner ({source(sum(signoff['gain'].values(), []), 'extracted')})")

    for corner, points in sweep.items():
        lo.plot(*zip(*points), "o-", label=corner)
    limit(lo, "min", 0, "dB")
    lo.set(xlabel="LO power available per phase (dBm)", title=f"Gain against LO power ({sweep_source})")
    lo.legend(loc="lower center")
    return chart


def draw_mismatch(signoff):
    chart, (leakage, offset) = panels(2)
    every = sum(signoff["leakage"].values(), [])
    for place, corner in enumerate(CORNERS):
        values = [one.value for one in signoff["leakage"][corner]]
        spread = [place + 0.3 * (index / max(len(values) - 1, 1) - 0.5) for index in range(len(values))]
        leakage.plot(spread, values, ".", color="tab:blue", alpha=0.7)
    limit(leakage, "max", -50, "dBm")
    leakage.set(**CORNER_AXIS, ylim=(None, max(-50, *(one.value for one in every)) + 5),
                ylabel="Leakage into the RF source (dBm)", title=f"Leakage over mismatch ({source(every, 'extracted')})")

    samples, values = zip(*((one.sample, one.value) for one in signoff["offset"]))
    mean, sigma = statistics.fmean(values), statistics.stdev(values)
    offset.axhspan(mean - 3 * sigma, mean + 3 * sigma, color="tab:blue", alpha=0.12,
                   label=f"mean {mean:.2f} mV, 3\u03c3 = {3 * sigma:.2f} mV")
    offset.axhline(mean, color="tab:blue", linewidth=0.8)
    offset.plot(samples, values, "o", color="tab:blue", markersize=3, label="sample at tt")
    limit(offset, "max", 15, "mV")
    limit(offset, "min", -15, "mV")
    bound = max(24, *(abs(value) + 3 for value in values))
    offset.set(ylim=(-bound, bound), xlabel="Mismatch sample", ylabel="IF offset (mV)",
               title=f"IF offset at tt ({source(signoff['offset'], 'extracted')})")
    offset.legend(loc="upper left")
    return chart


def draw_iip2(signoff):
    chart, axes = panels(1)
    samples, values = zip(*((one.sample, one.value) for one in signoff["iip2"]))
    worst = values.index(min(values))
    axes.plot(samples, values, "o", color="tab:blue", markersize=4, label="sample at tt")
    axes.plot(samples[worst], values[worst], "o", color="tab:red", markersize=8, fillstyle="none",
              label=f"worst, sample {samples[worst]}: {values[worst]:.1f} dBm")
    limit(axes, "min", 35, "dBm")
    axes.set(ylim=(min(35, *values) - 10, max(values) + 15), xlabel="Mismatch sample", ylabel="IIP2 (dBm)",
             title=f"IIP2 over the mismatch samples at tt ({source(signoff['iip2'], 'model')})")
    axes.legend(loc="upper right")
    return chart


def draw_pair(pair, sweep, sweep_source):
    chart, (lo, rejection) = panels(2)
    for corner, points in sweep.items():
        lo.plot(*zip(*points), "o-", label=corner)
    limit(lo, "min", 0, "dB")
    lo.set(xlabel="LO power available per phase (dBm)", ylabel="Gain of the weaker channel (dB)",
           title=f"Pair's gain against LO power ({sweep_source})")
    lo.legend(loc="lower center")

    for place, corner in enumerate(CORNERS):
        for irr in pair["irr"][corner]:
            rejection.plot(place, irr.value, "o", color="tab:blue")
            rejection.annotate(f"{irr.value:.1f}", (place, irr.value), xytext=(6, 0), textcoords="offset points")
    values = [one.value for one in pair["irr_samples"]]
    spread = [0.3 * (index / max(len(values) - 1, 1) - 0.5) for index in range(len(values))]
    rejection.plot(spread, values, ".", color="tab:orange", label=f"{len(values)} mismatch samples at tt")
    limit(rejection, "min", 35, "dB")
    every = sum(pair["irr"].values(), []) + pair["irr_samples"]
    rejection.set(**CORNER_AXIS, ylim=(30, max(one.value for one in every) + 5), ylabel="Image rejection (dB)",
                  title=f"Pair's image rejection ({source(every, 'extracted')})")
    rejection.legend(loc="lower right")
    return chart


def draw_rx(sweep, sweep_source):
    chart, (gain, rejection) = panels(2, sharex=True)
    for corner, points in sweep.items():
        power, gains, rejections = zip(*points)
        gain.plot(power, gains, "o-", label=corner)
        rejection.plot(power, rejections, "o-", label=corner)
    limit(gain, "min", 0, "dB")
    limit(rejection, "min", 35, "dB")
    gain.set(xlabel="LO power at LOP/LON, differential (dBm)", ylabel="Gain of the weaker channel (dB)",
             title=f"Receiver's gain ({sweep_source})")
    rejection.set(xlabel="LO power at LOP/LON, differential (dBm)", ylabel="Image rejection (dB)",
                  title=f"Receiver's image rejection ({sweep_source})")
    gain.legend(loc="lower right")
    rejection.legend(loc="lower right")
    return chart


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", nargs="+", help="values.csv of the channel's sign-off run, or of its benches")
    parser.add_argument("--idle-run", help="out folder of the idle runs, for the offset of each sample")
    parser.add_argument("--lo-sweep", help="values.csv of the channel's LO power sweep")
    parser.add_argument("--pair-signoff", help="values.csv of the pair's sign-off run")
    parser.add_argument("--pair-lo-sweep", help="values.csv of the pair's LO power sweep")
    parser.add_argument("--rx-lo-sweep", help="values.csv of the receiver's LO power sweep")
    parser.add_argument("--out", required=True, type=Path, help="folder for the PNG files")
    arguments = parser.parse_args()
    channel = (arguments.signoff, arguments.lo_sweep)
    pair = (arguments.pair_signoff, arguments.pair_lo_sweep)
    if any(channel) != all(channel) or any(pair) != all(pair) or not (all(channel) or all(pair) or arguments.rx_lo_sweep):
        parser.error("give --signoff with --lo-sweep, --pair-signoff with --pair-lo-sweep, --rx-lo-sweep, or several")
    try:
        if not arguments.out.is_dir():
            raise ValuesError(f"{arguments.out}: no such folder")
        if all(channel):
            signoff = read_signoff(arguments.signoff, arguments.idle_run)
            sweep, sweep_source = read_lo_sweep(arguments.lo_sweep)
        if all(pair):
            pair_figures = read_pair(arguments.pair_signoff)
            pair_sweep, pair_source = read_lo_sweep(arguments.pair_lo_sweep, "iq_gain")
        if arguments.rx_lo_sweep:
            rx_sweep, rx_source = read_rx_sweep(arguments.rx_lo_sweep)
    except ValuesError as error:
        sys.exit(f"datasheet_plots: {error}")

    if all(channel):
        draw_gain(signoff, sweep, sweep_source).savefig(arguments.out / "datasheet_gain.png")
        draw_mismatch(signoff).savefig(arguments.out / "datasheet_mismatch.png")
        draw_iip2(signoff).savefig(arguments.out / "datasheet_iip2.png")
    if all(pair):
        draw_pair(pair_figures, pair_sweep, pair_source).savefig(arguments.out / "datasheet_pair.png")
    if arguments.rx_lo_sweep:
        draw_rx(rx_sweep, rx_source).savefig(arguments.out / "datasheet_rx.png")


if __name__ == "__main__":
    main()
