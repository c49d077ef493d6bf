"""Single-bin DFT, window mean and peak-to-peak, and file reading for ngspice wrdata output."""

import cmath
import math


class MeasureError(Exception):
    pass


def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    try:
        with open(path) as stream:
            lines = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no waveform")
    names = lines[0]
    columns = {name: [] for name in names}
    if len(columns) != len(names):
        raise MeasureError(f"{path} names a column twice")
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            raise MeasureError(f"{path} line {number} has {len(words)} values, not {len(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path} line {number} is not numbers: {' '.join(words)[:80]}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path} line {number} holds a value that is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    return columns


def column(columns, name):
    if name not in columns:
        raise MeasureError(f"no column {name}; there are {', '.join(columns)}")
    return columns[name]


def window(time, start, stop):
    """Indices of the uniform samples in [start, stop)."""
    if len(time) < 2 or start >= stop:
        raise MeasureError("the window is empty")
    step = (time[-1] - time[0]) / (len(time) - 1)
    if step <= 0 or any(abs(later - earlier - step) > 1e-3 * step for earlier, later in zip(time, time[1:])):
        raise MeasureError("the samples are not evenly spaced; linearize before writing")
    if start < time[0] - step / 2 or stop > time[-1] + step / 2:
        raise MeasureError(f"the window {start:g} to {stop:g} s is not inside the run ({time[0]:g} to {time[-1]:g} s)")
    first = math.ceil((start - time[0]) / step - 1e-6)
    last = math.ceil((stop - time[0]) / step - 1e-6)
    if last - first < 16:
        raise MeasureError("fewer than 16 samples in the window")
    return range(first, last), step


def tone(time, values, frequency, start, stop):
    """Complex amplitude of the cosine at frequency over a window that holds whole periods."""
    indices, step = window(time, start, stop)
    length = len(indices) * step
    periods = frequency * length
    if abs(periods - round(periods)) > 1e-3 or round(periods) < 1:
        raise MeasureError(f"{frequency:g} Hz has {periods:.4f} periods in the window, not a whole number")
    total = sum(values[index] * cmath.exp(-2j * math.pi * frequency * time[index]) for index in indices)
    return 2 * total / len(indices)


def mean(time, values, start, stop):
    indices, _ = window(time, start, stop)
    return sum(values[index] for index in indices) / len(indices)


def peak_to_peak(time, values, start, stop):
    indices, _ = window(time, start, stop)
    inside = [values[index] for index in indices]
    return max(inside) - min(inside)


def dbm(watts, floor=1e-30):
    """Power in dBm. A power under the floor reads as the floor, so an exactly balanced circuit gives a number."""
    if watts < 0 or not math.isfinite(watts):
        raise MeasureError(f"a power of {watts} W")
    return 10 * math.log10(max(watts, floor) / 1e-3)
