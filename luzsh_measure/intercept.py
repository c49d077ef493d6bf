"""Second- and third-order input intercept points from two-tone output spectra at several input powers."""

import math
from dataclasses import dataclass
from pathlib import Path

from .waveform import MeasureError

SOURCE_OHM = 100.0
TOLERANCE_HZ = 1e3
# A true product may tilt its line by 0.15 dB/dB (1.5 dB over a 10 dB sweep) from numerical noise and
# the onset of compression, while a leak, a fixed spur or a floor in the bin is off by a whole unit.
SLOPE_TOLERANCE = 0.15


class InterceptError(MeasureError):
    pass


@dataclass(frozen=True)
class Point:
    """Available input power of each tone in dBm, and the output amplitudes in volts by frequency in Hz."""
    p_in_dbm: float
    spectrum: dict


# source power

def available_dbm(amplitude_v, source_ohm=SOURCE_OHM):
    """Available power in dBm of a differential source with open-circuit amplitude amplitude_v."""
    if not (math.isfinite(amplitude_v) and amplitude_v > 0):
        raise InterceptError(f"an open-circuit amplitude of {amplitude_v} V has no power in dBm")
    return 10 * math.log10(amplitude_v ** 2 / (8 * source_ohm) / 1e-3)


def open_circuit_amplitude(p_dbm, source_ohm=SOURCE_OHM):
    """Open-circuit amplitude in volts of a differential source with available power p_dbm."""
    if not math.isfinite(p_dbm):
        raise InterceptError(f"an available power of {p_dbm} dBm")
    return math.sqrt(8 * source_ohm * 1e-3 * 10 ** (p_dbm / 10))


# spectrum bins

def pick(spectrum, frequency, tolerance_hz):
    """Amplitude of the one bin within tolerance_hz of frequency."""
    near = sorted(key for key in spectrum if abs(key - frequency) <= tolerance_hz)
    if not near:
        listed = ", ".join(f"{key / 1e6:g}" for key in sorted(spectrum)) or "none"
        raise InterceptError(f"no bin within {tolerance_hz:g} Hz of {frequency / 1e6:g} MHz (bins at {listed} MHz)")
    if len(near) > 1:
        found = ", ".join(f"{key:.9g}" for key in near)
        raise InterceptError(f"{len(near)} bins within {tolerance_hz:g} Hz of {frequency / 1e6:g} MHz ({found} Hz)")
    value = spectrum[near[0]]
    amplitude = abs(value) if isinstance(value, complex) else float(value)
    if not (math.isfinite(amplitude) and amplitude > 0):
        raise InterceptError(f"the bin at {near[0] / 1e6:g} MHz holds {value}, not a positive amplitude")
    return amplitude


def products(if1, if2, tolerance_hz=TOLERANCE_HZ):
    """Output frequencies of the two tones and of their second- and third-order products, by name."""
    for name, frequency in (("IF1", if1), ("IF2", if2)):
        if not (math.isfinite(frequency) and frequency > 0):
            raise InterceptError(f"{name} is {frequency} Hz")
    named = {"IF1": if1, "IF2": if2, "IM2": abs(if2 - if1),
             "IM3 at 2 IF1 - IF2": abs(2 * if1 - if2), "IM3 at 2 IF2 - IF1": abs(2 * if2 - if1)}
    tones = f"IF1 {if1 / 1e6:g} MHz and IF2 {if2 / 1e6:g} MHz"

    # Products closer than two tolerances could be picked from one bin, so they are refused.
    names = list(named)
    for index, name in enumerate(names):
        if named[name] <= 2 * tolerance_hz:
            raise InterceptError(f"{name} falls at DC with {tones}")
        for other in names[:index]:
            if abs(named[name] - named[other]) <= 2 * tolerance_hz:
                raise InterceptError(f"{name} falls on {other} at {named[name] / 1e6:g} MHz with {tones}")
    return named


# lines and intercepts

def level(point, frequency, name, tolerance_hz):
    try:
        return 20 * math.log10(pick(point.spectrum, frequency, tolerance_hz))
    except InterceptError as error:
        raise InterceptError(f"{name} at {point.p_in_dbm:g} dBm: {error}") from None


def input_powers(points):
    if len(points) < 2:
        raise InterceptError(f"{len(points)} point(s) given; an intercept needs two or more input powers")
    powers = [point.p_in_dbm for point in points]
    if not all(isinstance(power, (int, float)) and math.isfinite(power) for power in powers):
        raise InterceptError(f"an input power is not a finite number: {powers}")
    ordered = sorted(powers)
    for lower, higher in zip(ordered, ordered[1:]):
        if higher - lower < 1e-9:
            raise InterceptError(f"two points at {lower:g} dBm; every point needs its own input power")
    return powers


def offset(powers, levels, order, name, slope_tolerance):
    """Offset of the line of the given slope through the levels, after the fitted slope is checked."""
    center = sum(powers) / len(powers)
    middle = sum(levels) / len(levels)
    slope = (sum((power - center) * (value - middle) for power, value in zip(powers, levels))
             / sum((power - center) ** 2 for power in powers))
    if abs(slope - order) > slope_tolerance:
        raise InterceptError(f"the {name} line rises {slope:.2f} dB/dB, not {order} within {slope_tolerance:g}")
    return sum(value - order * power for power, value in zip(powers, levels)) / len(powers)


def intercept(points, product, order, if1, if2, slope_tolerance, tolerance_hz):
    if not (math.isfinite(slope_tolerance) and slope_tolerance > 0):
        raise InterceptError(f"a slope tolerance of {slope_tolerance}")
    points = list(points)
    powers = input_powers(points)
    named = products(if1, if2, tolerance_hz)

    fundamental = [(level(point, named["IF1"], "IF1", tolerance_hz) + level(point, named["IF2"], "IF2", tolerance_hz)) / 2
                   for point in points]
    distortion = [sum(level(point, named[name], name, tolerance_hz) for name in product) / len(product)
                  for point in points]

    linear = offset(powers, fundamental, 1, "fundamental", slope_tolerance)
    spurious = offset(powers, distortion, order, f"IM{order}", slope_tolerance)
    return (linear - spurious) / (order - 1)


def iip2(points, if1, if2, slope_tolerance=SLOPE_TOLERANCE, tolerance_hz=TOLERANCE_HZ):
    """Input power per tone in dBm at which the IM2 line meets the fundamental's."""
    return intercept(points, ("IM2",), 2, if1, if2, slope_tolerance, tolerance_hz)


def iip3(points, if1, if2, slope_tolerance=SLOPE_TOLERANCE, tolerance_hz=TOLERANCE_HZ):
    """Input power per tone in dBm at which the IM3 line, the mean of both products, meets the fundamental's."""
    return intercept(points, ("IM3 at 2 IF1 - IF2", "IM3 at 2 IF2 - IF1"), 3, if1, if2, slope_tolerance, tolerance_hz)


# spectrum files

def read_points(path):
    """Points from lines of 'p_in_dbm frequency_hz amplitude_v', in the order their powers first appear."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise InterceptError(f"cannot read {path}: {error}") from None

    spectra = {}
    for number, line in enumerate(lines, 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 3:
            raise InterceptError(f"{path} line {number} has {len(words)} fields, not 3 (p_in_dbm frequency_hz amplitude_v)")
        try:
            power, frequency, amplitude = (float(word) for word in words)
        except ValueError:
            raise InterceptError(f"{path} line {number} is not numbers: {line.strip()[:80]}") from None
        if not all(math.isfinite(value) for value in (power, frequency, amplitude)):
            raise InterceptError(f"{path} line {number} holds a value that is not finite")
        spectrum = spectra.setdefault(power, {})
        if frequency in spectrum:
            raise InterceptError(f"{path} line {number} gives {frequency:g} Hz at {power:g} dBm a second time")
        spectrum[frequency] = amplitude

    if not spectra:
        raise InterceptError(f"{path} holds no points")
    return [Point(power, spectrum) for power, spectrum in spectra.items()]
