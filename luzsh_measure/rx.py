"""Figures of the receiver's benches, the quadrature pair driven by its eight-phase LO generator."""

import cmath
import math
import re

from .iq import IDLE_WINDOW, LO_HZ, SOURCE_OHM, pair_conv, pair_idle
from .waveform import MeasureError, column, dbm, mean, peak_to_peak, read_wrdata, tone

NETS = (0, 45, 90, 135, 180, 225, 270, 315)
PHASE_WINDOW = (10e-9, 30e-9)
QUIET_WINDOW = (1.016e-6, 1.026e-6)

# A fundamental under 1 uV counts as none, because a flat net's DFT is not exactly zero.
NO_LO_V = 1e-6


def wrapped(degrees):
    """The angle in (-180, 180]."""
    return 180 - (180 - degrees) % 360


def rx_conv(folder):
    return pair_conv(folder / "rx_conv.dat")


def rx_phase(folder):
    data = read_wrdata(folder / "rx_phase.dat")
    time = column(data, "time")
    fundamental, third = {}, {}
    for net in NETS:
        values = column(data, f"g{net}")
        fundamental[net] = tone(time, values, LO_HZ, *PHASE_WINDOW)
        third[net] = tone(time, values, 3 * LO_HZ, *PHASE_WINDOW)
        if abs(fundamental[net]) < NO_LO_V:
            raise MeasureError(f"no LO on g{net}")
    amplitudes = [abs(value) for value in fundamental.values()]
    figures = {"amp_min_mv": 1e3 * min(amplitudes), "amp_max_mv": 1e3 * max(amplitudes),
               "h3_pct": max(100 * abs(third[net]) / abs(fundamental[net]) for net in NETS)}

    # pair phasors, the second net turned by 180 degrees
    pairs = {}
    for net in NETS[:4]:
        pair = fundamental[net] / abs(fundamental[net]) - fundamental[net + 180] / abs(fundamental[net + 180])
        if abs(pair) < 1e-6:
            raise MeasureError(f"g{net} and g{net + 180} are in phase")
        pairs[net] = pair

    # errors against the 0/180 pair, positive for a pair that lags by more than its ideal
    errors = []
    for net in NETS[1:4]:
        error = wrapped(-math.degrees(cmath.phase(pairs[net] / pairs[0])) - net)
        figures[f"phase_{net}_deg"] = error
        errors.append(abs(error))
    figures["phase_error_deg"] = max(errors)
    return figures


def rx_idle(folder):
    data = read_wrdata(folder / "rx_idle.dat")
    figures = pair_idle(data)
    time = column(data, "time")
    leak_lo = tone(time, column(data, "vrf"), LO_HZ, *IDLE_WINDOW)
    generator = 1e3 * mean(time, column(data, "igen"), *IDLE_WINDOW)
    if generator <= 0:
        raise MeasureError(f"the generator draws {generator:g} mA")
    if generator > figures["idd_ma"]:
        raise MeasureError(f"the generator draws {generator:g} mA of the receiver's {figures['idd_ma']:g} mA")
    figures["leak_lo_dbm"] = dbm(abs(leak_lo) ** 2 / (2 * SOURCE_OHM))
    figures["idd_gen_ma"] = generator
    figures["idd_pair_ma"] = figures["idd_ma"] - generator
    return figures


def final_current(path):
    """The generator's current from the one 'igen = <number>' line among ngspice's output."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    found = [match.group(1) for match in (re.fullmatch(r"\s*igen\s*=\s*(\S*)\s*", line) for line in lines) if match]
    if len(found) != 1:
        raise MeasureError(f"{path} holds {len(found)} igen lines, not one")
    try:
        current = float(found[0])
    except ValueError:
        raise MeasureError(f"{path} gives igen as {found[0][:40]}") from None
    if not math.isfinite(current):
        raise MeasureError(f"{path} gives igen as {current}")
    return current


def rx_quiet(folder):
    final = final_current(folder / "rx_quiet_final.txt")
    data = read_wrdata(folder / "rx_quiet.dat")
    time = column(data, "time")
    quiet = max(peak_to_peak(time, column(data, f"p{net}"), *QUIET_WINDOW) for net in NETS)

    # No figure is given unless the generator's tail current is within 5 % of the operating
    # point's, because a quiet output means nothing while the generator is still starting.
    if final <= 0:
        raise MeasureError(f"the generator's bias has not started (it draws {final:g} A at full supply)")
    ratio = mean(time, column(data, "igen"), *QUIET_WINDOW) / final
    if not 0.95 <= ratio <= 1.05:
        raise MeasureError(f"the generator's bias has not started (its tail current is {ratio:.3f} of the final value)")
    return {"quiet_mv": 1e3 * quiet, "tail_ratio": ratio}
