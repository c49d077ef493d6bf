"""Figures of the quadrature pair's benches: each channel's gain, the I/Q gain and
phase error and the image rejection from one tone, and the pair's idle figures."""

import cmath
import math
import os

from .waveform import MeasureError, column, dbm, mean, read_wrdata, tone

RF_HZ = 5.61e9
IF_HZ = 10e6
LEAK_HZ = 5.6e9
LO_HZ = 2.8e9
SOURCE_OHM = 100.0
WINDOW = (50e-9, 150e-9)
IDLE_WINDOW = (50e-9, 60e-9)


def quadrature(if_i, if_q, rf):
    """Figures of the pair from the complex IF amplitudes of both channels and the RF at the pins.

    With RF above twice the LO the Q channel's IF leads the I channel's by 90 degrees. The phase
    error is arg(Q/I) less the nearer of +90 and -90 degrees, so it is positive when Q leads by
    more than 90 degrees, and swapping the channels turns its sign. The image rejection is that
    of the combination built for Q leading, so a pair whose Q lags reads a negative rejection.
    """
    if abs(rf) == 0:
        raise MeasureError("no RF at the pins")
    if abs(if_i) == 0 or abs(if_q) == 0:
        raise MeasureError("a channel has no IF")
    gain_i = 20 * math.log10(abs(if_i) / abs(rf))
    gain_q = 20 * math.log10(abs(if_q) / abs(rf))
    lead = math.degrees(cmath.phase(if_q / if_i))
    phase_error = lead - 90 if lead >= 0 else lead + 90

    # image rejection of an ideal Hilbert combination of the two channels
    ratio = abs(if_q) / abs(if_i)
    cosine = math.cos(math.radians(lead - 90))
    wanted = 1 + 2 * ratio * cosine + ratio ** 2
    image = 1 - 2 * ratio * cosine + ratio ** 2
    if image <= 1e-15 or wanted <= 1e-15:
        raise MeasureError("the channels are matched exactly; the image rejection has no finite value")
    return {"gain_i_db": gain_i, "gain_q_db": gain_q, "gain_db": min(gain_i, gain_q),
            "iq_gain_error_db": gain_q - gain_i, "iq_phase_error_deg": phase_error,
            "irr_db": 10 * math.log10(wanted / image)}


def frequencies():
    """LO and RF in Hz, from signoff's SIGNOFF_LO_FREQ where a band sweep sets lo_freq.

    The RF stays 10 MHz above twice the LO, as rx_conv sets it. The window holds whole periods
    only for an LO on a 10 MHz grid, which tone() checks.
    """
    given = os.environ.get("SIGNOFF_LO_FREQ")
    if not given:
        return LO_HZ, RF_HZ
    try:
        lo = float(given)
    except ValueError:
        raise MeasureError(f"SIGNOFF_LO_FREQ is {given[:40]}, not a number in Hz") from None
    if not lo > 0:
        raise MeasureError(f"SIGNOFF_LO_FREQ is {given[:40]}")
    return lo, 2 * lo + IF_HZ


def pair_conv(path):
    """Conversion figures of a quadrature pair from a file with the columns vifi, vifq, vrf, vgi and vgq."""
    data = read_wrdata(path)
    time = column(data, "time")
    lo, rf_hz = frequencies()
    if_i = tone(time, column(data, "vifi"), IF_HZ, *WINDOW)
    if_q = tone(time, column(data, "vifq"), IF_HZ, *WINDOW)
    rf = tone(time, column(data, "vrf"), rf_hz, *WINDOW)
    figures = quadrature(if_i, if_q, rf)

    # LO amplitude on one I and one Q gate net, for the LO power sweep
    figures["gate_i_mv"] = 1e3 * abs(tone(time, column(data, "vgi"), lo, *WINDOW))
    figures["gate_q_mv"] = 1e3 * abs(tone(time, column(data, "vgq"), lo, *WINDOW))
    return figures


def iq_conv(folder):
    return pair_conv(folder / "iq_conv.dat")


def pair_idle(data):
    """Idle figures of a quadrature pair from the columns vrf, vifi, vifq and isupply."""
    time = column(data, "time")
    leak = tone(time, column(data, "vrf"), LEAK_HZ, *IDLE_WINDOW)
    supply = mean(time, column(data, "isupply"), *IDLE_WINDOW)
    if supply <= 0:
        raise MeasureError(f"the supply delivers {supply:g} A")
    return {"offset_i_mv": 1e3 * mean(time, column(data, "vifi"), *IDLE_WINDOW),
            "offset_q_mv": 1e3 * mean(time, column(data, "vifq"), *IDLE_WINDOW),
            "leak_dbm": dbm(abs(leak) ** 2 / (2 * SOURCE_OHM)),
            "idd_ma": 1e3 * supply}


def iq_idle(folder):
    return pair_idle(read_wrdata(folder / "iq_idle.dat"))
