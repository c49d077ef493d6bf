"""The model's IIP2 with the LO imbalance of the receiver's generator: python3 -m luzsh_model.rx_lo TERMS SAMPLES."""

import argparse
import cmath
import json
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from luzsh_measure.rx import PHASE_WINDOW
from luzsh_measure.waveform import MeasureError, column, read_wrdata, tone

from .blocks import LO_HZ, PHASES, gate_errors
from .budget import figures
from .verilated import ModelError

# gate nets of each channel, in the order of the core's LO0, LO90, LO180 and LO270
CHANNELS = {"I": (0, 90, 180, 270), "Q": (45, 135, 225, 315)}
LO_TERMS = [f"delta_{kind}_lo_{phase}" for kind in ("a", "phase") for phase in PHASES]


class RxLoError(Exception):
    pass


def channel_terms(data, channel):
    """a_lo, the common phase and the eight LO terms of one channel's gate nets in an rx_phase.dat."""
    time = column(data, "time")
    gates = []
    for net in CHANNELS[channel]:
        phasor = tone(time, column(data, f"g{net}"), LO_HZ, *PHASE_WINDOW)
        gates.append((abs(phasor), cmath.phase(phasor)))
    return gate_errors(gates)


def phase_errors(folder):
    """phase_error_deg of each tt_sample_N under folder, by sample number."""
    found = {}
    for log in Path(folder).glob("tt_sample_*/post.log"):
        number = int(log.parent.name.rsplit("_", 1)[1])
        figure = re.search(r"^phase_error_deg = ([-+0-9.eE]+)$", log.read_text(), re.MULTILINE)
        if not figure:
            raise RxLoError(f"{log} holds no phase_error_deg")
        found[number] = float(figure.group(1))
    if not found:
        raise RxLoError(f"{folder} holds no tt_sample_N/post.log")
    return found


def cases(terms, data):
    zeroed = dict(terms, **{name: 0.0 for name in LO_TERMS})
    runs = {"no LO imbalance": zeroed, "block deck's LO": dict(terms)}
    generator = {}
    for channel in CHANNELS:
        generator[channel] = channel_terms(data, channel)
        runs[f"generator, {channel} nets"] = dict(zeroed, **{name: generator[channel][name] for name in LO_TERMS})
    return runs, generator


def report(number, error, generator, results):
    lines = [f"rx_phase sample {number}, phase_error_deg = {error:.4g}", "",
             "LO terms (relative amplitude, phase in rad, positive for a lead):"]
    for channel, terms in generator.items():
        lines.append(f"  {channel} nets g{', g'.join(str(net) for net in CHANNELS[channel])}: "
                     f"mean amplitude {1e3 * terms['a_lo']:.1f} mV")
        for name in LO_TERMS:
            lines.append(f"    {name} = {terms[name]:+.6f}")
    lines += ["", f"{'case':<24}{'IIP2 (dBm)':>12}{'IM2 (uV)':>12}{'offset (mV)':>13}"]
    for name, result in results.items():
        lines.append(f"{name:<24}{result['iip2']:>12.2f}{1e6 * abs(result['im2']):>12.4g}{result['offset']:>13.3f}")
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m luzsh_model.rx_lo")
    parser.add_argument("terms", help="terms.json of the model bench at tt without mismatch")
    parser.add_argument("samples", help="folder of the rx_phase samples, tt_sample_N/rx_phase.dat and post.log")
    parser.add_argument("--sample", type=int, help="this sample rather than the one with the largest phase error")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    arguments = parser.parse_args(argv[1:])
    try:
        errors = phase_errors(arguments.samples)
        number = arguments.sample if arguments.sample is not None else max(errors, key=errors.get)
        if number not in errors:
            raise RxLoError(f"no sample {number} in {arguments.samples}")
        terms = json.loads(Path(arguments.terms).read_text())["terms"]
        data = read_wrdata(Path(arguments.samples) / f"tt_sample_{number}" / "rx_phase.dat")
        runs, generator = cases(terms, data)
        with ThreadPoolExecutor(arguments.jobs) as pool:
            results = dict(zip(runs, pool.map(figures, runs.values())))
    except (RxLoError, ModelError, MeasureError, OSError, ValueError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(report(number, errors[number], generator, results))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
