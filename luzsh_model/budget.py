"""Error budget of IIP2 and IF offset over the model's imbalance terms: python3 -m luzsh_model.budget RUN."""

import argparse
import json
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from luzsh_measure.intercept import Point, iip2, open_circuit_amplitude
from luzsh_measure.waveform import MeasureError

from .__main__ import IF_HZ, PRODUCTS_HZ, TONES_HZ, TWO_TONE_DBM, TWO_TONE_WINDOW
from .blocks import PHASES
from .verilated import ModelError, run_model

IIP2_ROW_DBM = 35.0
OFFSET_ROW_MV = 15.0
OFFSET_WINDOW = (20e-9, 120e-9)

# the imbalance terms, grouped as the budget table lists them
GROUPS = [
    ("transconductance", ["delta_gm"]),
    ("bias current", ["delta_i"]),
    ("even order", ["delta_alpha2"]),
    ("odd order", ["delta_alpha3"]),
    ("input amplitude", ["delta_a_bb"]),
    ("input phase", ["delta_phi"]),
    ("source node", ["delta_hs", "delta_hs_phase"]),
    ("load", ["delta_r"]),
    ("load capacitance", ["delta_c"]),
    ("LO amplitude", [f"delta_a_lo_{phase}" for phase in PHASES]),
    ("LO phase", [f"delta_phase_lo_{phase}" for phase in PHASES]),
    ("switch offsets", [f"offset_{quad}_{phase}" for quad in "pn" for phase in PHASES]),
    ("switching law", [f"{name}_{quad}" for name in ("v_s", "i_spec", "t_d", "g_out") for quad in "pn"]),
    ("source-node conductance", ["g_node_p", "g_node_n"]),
]


class BudgetError(Exception):
    pass


def samples(run):
    """Terms and model IIP2 of each mismatch sample of a model run at tt."""
    found = {}
    for folder in sorted(Path(run).glob("spec/model/tt_sample_*")):
        number = int(folder.name.rsplit("_", 1)[1])
        try:
            terms = json.loads((folder / "terms.json").read_text())["terms"]
            log = (folder / "command.log").read_text()
        except (OSError, ValueError, KeyError) as error:
            raise BudgetError(f"sample {number}: {error}") from None
        figure = re.search(r"^iip2_dbm = (\S+)$", log, re.MULTILINE)
        if not figure:
            raise BudgetError(f"sample {number} printed no iip2_dbm")
        try:
            found[number] = (terms, float(figure.group(1)))
        except ValueError:
            raise BudgetError(f"sample {number} printed iip2_dbm = {figure.group(1)}") from None
    if len(found) < 10:
        raise BudgetError(f"{run} holds {len(found)} samples, fewer than 10")
    return found


def two_tone(terms, power):
    amplitude = open_circuit_amplitude(power)
    run = dict(terms, ntones=2, f1=TONES_HZ[0], a1=amplitude, p1=0.0, f2=TONES_HZ[1], a2=amplitude, p2=0.0,
               t_start=TWO_TONE_WINDOW[0], t_stop=TWO_TONE_WINDOW[1])
    return run_model(run, list(IF_HZ) + list(PRODUCTS_HZ))


def figures(terms):
    """IIP2 (dBm), the IM2 phasor at the highest power (V) and the IF offset (mV) of one set of terms."""
    spectra = {power: two_tone(terms, power) for power in TWO_TONE_DBM}
    points = [Point(power, {frequency: abs(value) for frequency, value in bins.items()})
              for power, bins in spectra.items()]
    idle = run_model(dict(terms, ntones=0, f1=0.0, a1=0.0, p1=0.0, f2=0.0, a2=0.0, p2=0.0,
                          t_start=OFFSET_WINDOW[0], t_stop=OFFSET_WINDOW[1]), [0.0])
    bins = spectra[TWO_TONE_DBM[-1]]
    return {"iip2": iip2(points, *IF_HZ), "im2": complex(bins[PRODUCTS_HZ[0]]),
            "fundamental": (abs(bins[IF_HZ[0]]) + abs(bins[IF_HZ[1]])) / 2, "offset": 1e3 * float(idle[0.0])}


def intercept(fundamental, im2):
    return TWO_TONE_DBM[-1] + 20 * math.log10(fundamental / abs(im2))


def budget(run, workers):
    found = samples(run)
    names = list(next(iter(found.values()))[0])
    table = {name: numpy.array([found[number][0][name] for number in sorted(found)]) for name in names}
    base = {name: float(values.mean()) for name, values in table.items()}
    spread = {name: float(values.std(ddof=1)) for name, values in table.items()}
    terms = [term for _, group in GROUPS for term in group]
    missing = [term for term in terms if term not in base]
    if missing:
        raise BudgetError(f"the runs lack the terms {', '.join(missing)}")

    worst_number = min(found, key=lambda number: found[number][1])
    worst = found[worst_number][0]
    cases = {"base": base}
    for term in terms:
        cases[f"alone {term}"] = dict(base, **{term: base[term] + 3 * spread[term]})
    for name, group in GROUPS:
        cases[f"worst {name}"] = dict(base, **{term: worst[term] for term in group})
    cases["worst"] = dict(base, **{term: worst[term] for term in terms})
    with ThreadPoolExecutor(workers) as pool:
        results = dict(zip(cases, pool.map(figures, cases.values())))

    # every term at 3 sigma together, each with the sign that adds to the
    # largest term's IM2 (or to the offset's sign)
    base_result = results["base"]
    change = {term: results[f"alone {term}"]["im2"] - base_result["im2"] for term in terms}
    largest = change[max(terms, key=lambda term: abs(change[term]))]
    im2_signs = {term: 1 if (change[term] * largest.conjugate()).real >= 0 else -1 for term in terms}
    offset_change = {term: results[f"alone {term}"]["offset"] - base_result["offset"] for term in terms}
    offset_signs = {term: 1 if offset_change[term] >= 0 else -1 for term in terms}
    together = {
        "iip2": dict(base, **{term: base[term] + 3 * im2_signs[term] * spread[term] for term in terms}),
        "offset": dict(base, **{term: base[term] + 3 * offset_signs[term] * spread[term] for term in terms})}
    with ThreadPoolExecutor(workers) as pool:
        together = dict(zip(together, pool.map(figures, together.values())))

    rows = []
    for name, group in GROUPS:
        im2 = math.sqrt(sum(abs(results[f"alone {term}"]["im2"] - base_result["im2"]) ** 2 for term in group))
        offset = math.sqrt(sum((results[f"alone {term}"]["offset"] - base_result["offset"]) ** 2 for term in group))
        worst_im2 = abs(results[f"worst {name}"]["im2"] - base_result["im2"])
        alone = min(results[f"alone {term}"]["iip2"] for term in group)
        rows.append({"name": name, "terms": group, "im2": im2, "offset": offset, "worst_im2": worst_im2,
                     "iip2_alone": alone})
    total_im2 = math.sqrt(sum(row["im2"] ** 2 for row in rows))
    total_offset = math.sqrt(sum(row["offset"] ** 2 for row in rows))
    worst_total = math.sqrt(sum(row["worst_im2"] ** 2 for row in rows))
    return {"rows": rows, "base": base_result, "together": together, "worst": results["worst"],
            "worst_number": worst_number, "worst_bench": found[worst_number][1], "total_im2": total_im2,
            "total_offset": total_offset, "worst_total": worst_total, "samples": len(found)}


def report(result):
    base = result["base"]
    rows = result["rows"]
    lines = [f"Model error budget, tt, {result['samples']} mismatch samples (make budget)", "",
             "Each term moved alone from the samples' mean by +3 sigma. IM2 is the change of the 1 MHz",
             f"product at {TWO_TONE_DBM[-1]:g} dBm per tone, offset the change of the IF offset; a group",
             "adds its terms in quadrature. The worst-sample column moves the group to that sample's values.", ""]
    header = ("Term", "IIP2 alone (dBm)", "IM2 share", "Offset (mV)", "Offset share", "Worst sample IM2 share")
    body = []
    for row in rows:
        body.append((row["name"], f"{row['iip2_alone']:.1f}",
                     f"{100 * row['im2'] ** 2 / result['total_im2'] ** 2:.1f} %",
                     f"{row['offset']:.2f}", f"{100 * row['offset'] ** 2 / result['total_offset'] ** 2:.1f} %",
                     f"{100 * row['worst_im2'] ** 2 / result['worst_total'] ** 2:.1f} %"))
    widths = [max(len(text) for text in column) for column in zip(header, *body)]
    rule = "  ".join("=" * width for width in widths)
    lines += [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(line, widths)) for line in body]
    lines += [rule, ""]
    fundamental = base["fundamental"]
    root_sum = intercept(fundamental, math.sqrt(abs(base["im2"]) ** 2 + result["total_im2"] ** 2))
    dominant = max(rows, key=lambda row: row["im2"])
    dominant_offset = max(rows, key=lambda row: row["offset"])
    worst_dominant = max(rows, key=lambda row: row["worst_im2"])
    lines += [f"IIP2 with no imbalance: {base['iip2']:.1f} dBm",
              f"IIP2, every term at 3 sigma together, signs that add: {result['together']['iip2']['iip2']:.1f} dBm "
              f"(row at least {IIP2_ROW_DBM:g} dBm)",
              f"IIP2, the terms added in quadrature: {root_sum:.1f} dBm",
              f"dominant IIP2 term: {dominant['name']}",
              f"offset, the terms added in quadrature: {result['total_offset']:.2f} mV "
              f"(row within {OFFSET_ROW_MV:g} mV); dominant: {dominant_offset['name']}",
              f"offset, every term at 3 sigma together, signs that add: {result['together']['offset']['offset']:.2f} mV",
              f"worst sample: {result['worst_number']} at {result['worst_bench']:.1f} dBm in the model bench, "
              f"{result['worst']['iip2']:.1f} dBm rebuilt here; its dominant term: {worst_dominant['name']}"]
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m luzsh_model.budget")
    parser.add_argument("run", help="out folder of signoff sim ... model --corner tt --samples 30")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    arguments = parser.parse_args(argv[1:])
    try:
        print(report(budget(arguments.run, arguments.jobs)))
    except (BudgetError, ModelError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
