"""Samples for the transistor cross-check, and its table: python3 -m luzsh_model.cross_table pick|table."""

import re
import sys
from pathlib import Path

WORST = 5


class TableError(Exception):
    pass


def figures(run, bench, name, every=False):
    """A figure of the mismatch samples at tt of a signoff sim out folder, by sample number.

    With every set, a sample that printed no such figure is an error rather than left out.
    """
    found = {}
    for log in Path(run).glob(f"spec/{bench}/tt_sample_*/command.log"):
        number = int(log.parent.name.rsplit("_", 1)[1])
        figure = re.search(rf"^{name} = ([-+0-9.eE]+)$", log.read_text(), re.MULTILINE)
        if figure:
            found[number] = float(figure.group(1))
        elif every:
            raise TableError(f"{log}: no {name} figure")
    return found


def main(argv):
    if len(argv) < 3 or argv[1] not in ("pick", "table"):
        print("usage: python3 -m luzsh_model.cross_table pick MODEL_RUN | table MODEL_RUN CROSS_RUN", file=sys.stderr)
        return 2
    try:
        model = figures(argv[2], "model", "iip2_dbm", every=True)
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if len(model) < WORST:
        print(f"error: {argv[2]} holds {len(model)} model samples", file=sys.stderr)
        return 1
    worst = sorted(model, key=model.get)[:WORST]
    if argv[1] == "pick":
        print(" ".join(str(number) for number in worst))
        return 0

    transistors = figures(argv[3], "cross", "iip2_dbm")
    single = figures(argv[3], "cross", "single_run_iip2_dbm")
    missing = [number for number in worst if number not in transistors]
    print("sample  model IIP2 (dBm)  transistors, half-sum (dBm)  transistors, one polarity (dBm)"
          "  model minus transistors (dB)")
    for number in worst:
        if number in transistors:
            print(f"{number:6d}  {model[number]:16.1f}  {transistors[number]:27.1f}  {single[number]:31.1f}"
                  f"  {model[number] - transistors[number]:+28.1f}")
        else:
            print(f"{number:6d}  {model[number]:16.1f}  {'no figure':>27}")
    if missing:
        print(f"error: no transistor figure for samples {' '.join(map(str, missing))}", file=sys.stderr)
        return 1
    mean = sum(model[number] - transistors[number] for number in worst) / len(worst)
    print(f"mean of model minus transistors: {mean:+.1f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
