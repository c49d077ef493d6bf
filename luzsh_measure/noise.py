"""DSB noise figure of the noise bench, from the raw files and the gain that its deck writes in $SIGNOFF_DIR."""

import math
import os
import sys
from pathlib import Path

from .report import print_figures
from .waveform import MeasureError

BOLTZMANN = 1.380649e-23
T0_KELVIN = 290.0
SOURCE_OHM = 100.0

HELD_TOP = "xheld"
SOURCE_RESISTORS = ("rhsp", "rhsn")
IF_LOAD_RESISTORS = ("rhif",)
# blocks of the held top that are taken at the IF; the rest of it is ahead of the switches
IF_BLOCKS = ("xqp", "xqn", "xload")


class NoiseError(MeasureError):
    pass


def read_raw(path):
    """Names and rows of an ngspice ASCII raw file with real values."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error}") from None
    header = {}
    for number, line in enumerate(lines):
        if line.startswith("Variables:"):
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    else:
        raise NoiseError(f"{path} is not an ngspice raw file")
    if header.get("Flags") != "real":
        raise NoiseError(f"{path} is not a real-valued ASCII raw file")
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
    except (KeyError, ValueError):
        raise NoiseError(f"{path} gives no count of variables and points") from None
    names = []
    for line in lines[number + 1:number + 1 + count]:
        fields = line.strip("\n").split("\t")
        if len(fields) != 4 or fields[1] != str(len(names)):
            raise NoiseError(f"{path}: variable line '{line.strip()}' is out of order")
        names.append(fields[2])
    if len(names) != count or lines[number + 1 + count].strip() != "Values:":
        raise NoiseError(f"{path} lists fewer variables than {count}")
    words = " ".join(lines[number + 2 + count:]).split()
    if len(words) != points * (count + 1):
        raise NoiseError(f"{path} holds {len(words)} numbers, not {points} points of {count}")
    rows = []
    for point in range(points):
        chunk = words[point * (count + 1):(point + 1) * (count + 1)]
        if chunk[0] != str(point):
            raise NoiseError(f"{path}: point {point} is numbered {chunk[0]}")
        try:
            values = [float(word) for word in chunk[1:]]
        except ValueError:
            raise NoiseError(f"{path}: point {point} holds a value that is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise NoiseError(f"{path}: point {point} holds a value that is not finite")
        rows.append(values)
    return names, rows


def contributions(names, row):
    """Each device's output noise in V^2/Hz, at one frequency, from a noise1 plot.

    ngspice lists a device's total as onoise_<device> and its parts as onoise_<device>_<part>,
    all as densities in V/sqrt(Hz).
    """
    values = dict(zip(names, row))
    if "onoise_spectrum" not in values:
        raise NoiseError("no onoise_spectrum: not the spectral plot of a noise run")
    listed = [name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"]
    totals = [name for name in listed if not any(name.startswith(other + "_") for other in listed if other != name)]
    if len(set(totals)) != len(totals):
        raise NoiseError("a device is listed twice")
    devices = {name[len("onoise_"):]: values[name] ** 2 for name in totals}
    # Reading the names wrongly would drop or double a device, which this sum shows.
    whole = values["onoise_spectrum"] ** 2
    if whole <= 0 or abs(sum(devices.values()) - whole) > 1e-6 * whole:
        raise NoiseError(f"the devices add up to {sum(devices.values()):.6g} V^2/Hz, not the total {whole:.6g}")
    return devices


def instance_path(device):
    """('xheld', 'xqp', 'xm0') for the device n.xheld.xqp.xm0.nsg13_lv_nmos; ('rhsp',) for rhsp."""
    parts = device.lower().split(".")
    return tuple(parts[1:-1]) if len(parts) > 1 else tuple(parts)


def split_devices(devices):
    """The source's, the front end's (ahead of the switches) and the IF side's noise, in V^2/Hz."""
    source = front = back = outside = 0.0
    for device, power in devices.items():
        path = instance_path(device)
        if path[0] in SOURCE_RESISTORS:
            source += power
        elif path[0] in IF_LOAD_RESISTORS or path[0] == HELD_TOP and len(path) > 1 and path[1] in IF_BLOCKS:
            back += power
        elif path[0] == HELD_TOP:
            front += power
        else:
            outside += power
    total = source + front + back + outside
    if outside > 1e-6 * total:
        raise NoiseError(f"{outside / total:.3g} of the noise comes from outside the held top and its bench parts")
    return source, front, back


def read_gain(path):
    """Gc, the IF amplitude over the source's open-circuit amplitude, from a 'gc = number' line."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error}") from None
    found = [line.split("=", 1)[1].strip() for line in text.split("\n") if line.split("=", 1)[0].strip() == "gc"]
    if len(found) != 1:
        raise NoiseError(f"{path} holds {len(found)} lines 'gc = number', not one")
    try:
        gain = float(found[0])
    except ValueError:
        raise NoiseError(f"{path}: gc = {found[0]} is not a number") from None
    if not math.isfinite(gain) or gain <= 0:
        raise NoiseError(f"{path}: gc = {gain:g}, so the mixer converts nothing")
    return gain


def noise_factor(rf_devices, if_devices, gain):
    """(F, F_RF, IF term) of the DSB noise factor.

    F_RF counts the source and every device ahead of the switches at the RF; the ratio holds in
    both sidebands alike. The IF side is referred to the source's noise through both sidebands.
    """
    source, front, _ = split_devices(rf_devices)
    if source <= 0:
        raise NoiseError("the source resistors make no noise at the RF")
    _, _, intermediate = split_devices(if_devices)
    if intermediate <= 0:
        raise NoiseError("the switches and loads make no noise at the IF")
    rf_factor = (source + front) / source
    if_term = intermediate / (2 * gain ** 2 * 4 * BOLTZMANN * T0_KELVIN * SOURCE_OHM)
    return rf_factor + if_term, rf_factor, if_term


def figures(folder):
    rf_names, rf_rows = read_raw(folder / "noise_rf.raw")
    if_names, if_rows = read_raw(folder / "noise_if.raw")
    if len(rf_rows) != 1 or len(if_rows) != 1:
        raise NoiseError("each noise run is at one frequency")
    factor, rf_factor, if_term = noise_factor(contributions(rf_names, rf_rows[0]), contributions(if_names, if_rows[0]),
                                              read_gain(folder / "noise_gain.txt"))
    return {"f_rf": rf_factor, "f_if_term": if_term, "nf_dsb_db": 10 * math.log10(factor)}


def main():
    return print_figures(figures, Path(os.environ.get("SIGNOFF_DIR", ".")))

if __name__ == "__main__":
    sys.exit(main())
