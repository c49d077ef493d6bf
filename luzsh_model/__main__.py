"""Command benches of the model: python3 -m luzsh_model model|agree|cross."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from luzsh_measure.__main__ import conv as conv_figures
from luzsh_measure.intercept import Point, available_dbm, iip2, iip3, open_circuit_amplitude
from luzsh_measure.waveform import MeasureError, column, read_wrdata, tone

from . import blocks
from .parameters import model_terms, pin_transfer
from .verilated import ModelError, run_model

ROOT = Path(__file__).resolve().parent.parent

# conv's tone: -30 dBm at 5.61 GHz, read at 10 MHz over 50 to 150 ns
GAIN_TONE_V = 2 * 14.142e-3
GAIN_WINDOW = (50e-9, 150e-9)

# two tones 1 MHz apart, so IM2 falls where the tail's DC rejection holds
TONES_HZ = (5.610e9, 5.611e9)
IF_HZ = (10e6, 11e6)
PRODUCTS_HZ = (1e6, 9e6, 12e6)
TWO_TONE_DBM = (-40.0, -35.0, -30.0)
TWO_TONE_WINDOW = (20e-9, 1020e-9)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise blocks.BlockError(f"{name} is not set; the bench runs under signoff")
    return value


def gain_run(terms, pins):
    """Conversion gain from the pins and the IF offset, one tone as in conv."""
    run = dict(terms, ntones=1, f1=5.61e9, a1=GAIN_TONE_V, p1=0.0, f2=0.0, a2=0.0, p2=0.0,
               t_start=GAIN_WINDOW[0], t_stop=GAIN_WINDOW[1])
    tones = run_model(run, [0.0, 10e6])
    gain = 20 * math.log10(abs(tones[10e6]) / (pins * GAIN_TONE_V))
    return gain, 1e3 * tones[0.0].real if isinstance(tones[0.0], complex) else 1e3 * tones[0.0]


def two_tone_points(terms, powers=TWO_TONE_DBM):
    points = []
    for power in powers:
        amplitude = open_circuit_amplitude(power)
        run = dict(terms, ntones=2, f1=TONES_HZ[0], a1=amplitude, p1=0.0, f2=TONES_HZ[1], a2=amplitude, p2=0.0,
                   t_start=TWO_TONE_WINDOW[0], t_stop=TWO_TONE_WINDOW[1])
        tones = run_model(run, list(IF_HZ) + list(PRODUCTS_HZ))
        points.append(Point(power, {frequency: abs(value) for frequency, value in tones.items()}))
    return points


def intercepts(terms):
    points = two_tone_points(terms)
    return iip2(points, *IF_HZ), iip3(points, *IF_HZ)


def model_figures(folder):
    blocks.simulate(folder, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"))
    extracted = blocks.extract(folder)
    terms = model_terms(extracted)
    pins = pin_transfer(extracted)
    record = {"cycle": extracted["cycle"], "tail_i": extracted["operating"]["tail_i"],
              "quads": {quad: {key: float(value) for key, value in values.items()}
                        for quad, values in extracted["quads"].items()}}
    (folder / "terms.json").write_text(json.dumps({"terms": terms, "pins": pins, "record": record}, indent=1) + "\n")
    gain, offset = gain_run(terms, pins)
    return terms, pins, gain, offset


def model(folder):
    terms, pins, gain, offset = model_figures(folder)
    second, third = intercepts(terms)
    return {"gain_db": gain, "iip2_dbm": second, "iip3_dbm": third, "offset_mv": offset}


def wrapped_deck(folder, name):
    """A deck of benches/ with signoff's header and cells, and its includes made absolute."""
    source = ROOT / "benches" / name
    lines = source.read_text().splitlines()
    body = []
    for line in lines[1:]:
        found = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if found:
            line = f".include {(source.parent / found.group(1)).resolve()}"
        body.append(line)
    deck = folder / name
    deck.write_text(f"{lines[0]}\n.include {environment('SIGNOFF_HEADER')}\n"
                    f".include {environment('SIGNOFF_NETLIST')}\n" + "\n".join(body) + "\n")
    return deck


def run_deck(folder, deck, minutes):
    log_name = deck.with_suffix(".log").name
    with open(folder / log_name, "w") as log:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, timeout=60 * minutes).returncode
    if status != 0:
        raise blocks.BlockError(f"{deck.name} failed with status {status}; see {log_name}")


def agree(folder):
    _, _, gain, _ = model_figures(folder)
    run_deck(folder, wrapped_deck(folder, "conv.sp"), 30)
    transistors = conv_figures(folder)["gain_db"]
    return {"gain_error_db": abs(gain - transistors), "model_gain_db": gain, "conv_gain_db": transistors}


# transistor cross-check, outside CI: the samples listed in its seeds file
CROSS_SEEDS = ROOT / "build" / "iip2_cross" / "seeds.txt"
CROSS_TONE_V = 2 * 25.15e-3
CROSS_WINDOW = (50e-9, 1050e-9)


def cross(folder):
    try:
        seeds = {int(word) for word in CROSS_SEEDS.read_text().split()}
    except (OSError, ValueError) as error:
        raise blocks.BlockError(f"cannot read the samples to cross-check from {CROSS_SEEDS}: {error}") from None
    seed = os.environ.get("SIGNOFF_SEED", "")
    if not seed or int(seed) not in seeds:
        # a sample not chosen gets the mixer's operating point only
        deck = folder / "operating.sp"
        deck.write_text("Luzsh mixer operating point\n"
                        f".include {environment('SIGNOFF_HEADER')}\n"
                        f".include {environment('SIGNOFF_NETLIST')}\n"
                        + "".join(f".include {ROOT / 'spice' / name}\n"
                                  for name in ("luzsh_mixer.spice", "luzsh_bias.spice", "luzsh_load.spice",
                                               "luzsh_rf_in.spice", "luzsh_lo_in.spice"))
                        + "vdd vdd 0 {vdd}\n"
                        "xdut vdd 0 0 0 0 0 0 0 ifp ifn luzsh_mixer\n"
                        ".op\n.end\n")
        run_deck(folder, deck, 10)
        return {"cross_run": 0}
    run_deck(folder, wrapped_deck(folder, "iip2_cross.sp"), 90)
    plus = read_wrdata(folder / "plus.dat")
    minus = read_wrdata(folder / "minus.dat")
    time = column(plus, "time")
    if column(minus, "time") != time:
        raise MeasureError("the two polarities were not sampled alike")
    even = [(a + b) / 2 for a, b in zip(column(plus, "vif"), column(minus, "vif"))]
    odd = [(a - b) / 2 for a, b in zip(column(plus, "vif"), column(minus, "vif"))]
    fundamentals = [abs(tone(time, odd, frequency, *CROSS_WINDOW)) for frequency in IF_HZ]
    product = abs(tone(time, even, PRODUCTS_HZ[0], *CROSS_WINDOW))
    single = abs(tone(time, column(plus, "vif"), PRODUCTS_HZ[0], *CROSS_WINDOW))
    if min(fundamentals) <= 0 or product <= 0 or single <= 0:
        raise MeasureError("a two-tone bin is empty")
    power = available_dbm(CROSS_TONE_V)
    fundamental_db = sum(20 * math.log10(value) for value in fundamentals) / 2
    return {"cross_run": 1, "iip2_dbm": power + fundamental_db - 20 * math.log10(product),
            "single_run_iip2_dbm": power + fundamental_db - 20 * math.log10(single),
            "fundamental_mv": 1e3 * 10 ** (fundamental_db / 20), "im2_uv": 1e6 * product}


def main(argv):
    benches = {"model": model, "agree": agree, "cross": cross}
    if len(argv) != 2 or argv[1] not in benches:
        print(f"usage: python3 -m luzsh_model {'|'.join(benches)}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = benches[argv[1]](folder)
    except (blocks.BlockError, ModelError, MeasureError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"error: {name} is {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
