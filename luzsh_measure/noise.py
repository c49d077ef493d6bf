"""DSB noise figure of the noise bench over its held LO phases, from the files that its deck writes in $SIGNOFF_DIR.

With the argument iq it reads the pair's bench, iq_noise, for the figure of its I channel.
"""

import cmath
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from .waveform import MeasureError, column, read_wrdata, tone, window

BOLTZMANN = 1.380649e-23
T0_KELVIN = 290.0
SOURCE_OHM = 100.0

RF_HZ = 5.61e9
IF_HZ = 10e6
LO_HZ = 2.8e9
START, STOP = 50e-9, 150e-9

PHASES = 8
PHASE_STEP_DEG = 11.25
SPLIT_LIMIT = 0.1
# The running source node slews, so its Vds ripple is shallower and later than the held states'.
# The worst corner, ss_cold, was 28.7 mV off on the schematic and 31.8 mV with the core extracted,
# with the split-fitted delay, and the deck gives the figures.
VDS_LIMIT_MV = 35.0
# one delay for all phases, searched within an eighth of the LO period so that no phase can be
# matched to the next quarter period, where the other pair wins
DELAY_RANGE_DEG = 45.0
DELAY_STEP_DEG = 0.25
# the transient is folded over half an LO period, after which every gate is back in its own pair
FOLD_DEG = 180.0
FOLD_BINS = 360

TOP = "xdut"
SOURCE_RESISTORS = ("rrfp", "rrfn")
IF_LOAD_RESISTORS = ("rif",)
LO_SOURCE_RESISTORS = ("rlo0", "rlo90", "rlo180", "rlo270")
LOAD_BLOCK = "xload"
GATE_NETS = ("xdut.g0", "xdut.g90", "xdut.g180", "xdut.g270")
QUADS = (("p", "i_pa", "i_pb", "vds_p"), ("n", "i_na", "i_nb", "vds_n"))
HELD_VALUES = ("phase_deg", "i_pa", "i_pb", "i_na", "i_nb", "vds_p", "vds_n")


@dataclass(frozen=True)
class Channel:
    """Where one channel's parts are in its bench: netlist names, and columns of running.dat and the held files."""
    gate_nets: tuple
    gates: tuple
    quads: tuple
    load_block: str
    if_loads: tuple
    # bench resistors outside the top, counted with the front end
    bench_front: tuple
    # LO phase of the channel's first gate in a held state, less the held phase
    offset_deg: float = 0.0
    name: str = ""


SINGLE = Channel(GATE_NETS, ("g0", "g90", "g180", "g270"), QUADS, LOAD_BLOCK, IF_LOAD_RESISTORS, LO_SOURCE_RESISTORS)

# the pair's bench, iq_noise: the I channel is measured and the Q channel, held 45 deg on, only compared
PAIR_I = Channel(("gi0", "gi90", "gi180", "gi270"), SINGLE.gates, QUADS, "xloadi", ("rifi",),
                 LO_SOURCE_RESISTORS + ("rifq",), name="I")
PAIR_Q = Channel(("gq45", "gq135", "gq225", "gq315"), ("q45", "q135", "q225", "q315"),
                 (("p", "i_qpa", "i_qpb", "vds_qp"), ("n", "i_qna", "i_qnb", "vds_qn")), "xloadq", ("rifq",),
                 LO_SOURCE_RESISTORS + ("rifi",), offset_deg=45.0, name="Q")
# The pair's deck sets each gate net by a current through its gate resistor, so it reports how far
# each net ended from its hold.
HOLD_MISSES = tuple(f"miss_{gate}_mv" for gate in ("i0", "i90", "i180", "i270", "q45", "q135", "q225", "q315"))
HOLD_LIMIT_MV = 0.1
PAIR_HELD_VALUES = HELD_VALUES + ("i_qpa", "i_qpb", "i_qna", "i_qnb", "vds_qp", "vds_qn") + HOLD_MISSES


class NoiseError(MeasureError):
    pass


# noise runs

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


def read_noise(path, frequency):
    names, rows = read_raw(path)
    if len(rows) != 1 or names[0] != "frequency" or abs(rows[0][0] - frequency) > 1e-6 * frequency:
        raise NoiseError(f"{path} is not one point at {frequency:g} Hz")
    return contributions(names, rows[0])


# which device is where

def read_listing(path):
    """Nodes and model of every element in an expanded ngspice listing ('listing e'), by element name."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error}") from None
    elements = {}
    for line in lines:
        number, colon, text = line.partition(" : ")
        if not colon or not number.strip().isdigit():
            continue
        words = text.split()
        if not words or words[0].startswith((".", "*")):
            continue
        elements[words[0].lower()] = [word.lower() for word in words[1:]]
    if not elements:
        raise NoiseError(f"{path} lists no elements")
    return elements


def switches(elements, gate_nets=GATE_NETS):
    """The MOS devices whose gate is a held LO gate net.

    This finds the switches by their connection alone, so it holds for the schematic and for a flat
    extracted core, whose devices are renumbered.
    """
    found = set()
    driven = {net: 0 for net in gate_nets}
    for name, words in elements.items():
        if not name.startswith("n.") or len(words) < 5 or "mos" not in words[4]:
            continue
        if words[1] in driven:
            found.add(name)
            driven[words[1]] += 1
    idle = [net for net, count in driven.items() if count < 2]
    if idle:
        raise NoiseError(f"no switch in each quad on the gate nets {', '.join(idle)}")
    return found


def instance_path(device):
    """('xdut', 'xcore', 'xqp', 'xm0') for the device n.xdut.xcore.xqp.xm0.nsg13_lv_nmos; ('rrfp',) for rrfp."""
    parts = device.lower().split(".")
    return tuple(parts[1:-1]) if len(parts) > 1 else tuple(parts)


def split_devices(devices, switch_names, channel=SINGLE):
    """The source's, the front end's and the IF side's noise, in V^2/Hz.

    The IF side is the switches, the load and the IF load. The front end is every other device of the
    top, with the LO sources' 50 ohm, whose noise reaches the IF only as gate noise common to both quads.
    """
    source = front = intermediate = 0.0
    for device, power in devices.items():
        path = instance_path(device)
        if path[0] in SOURCE_RESISTORS:
            source += power
        elif device in switch_names or path[0] in channel.if_loads or path[:2] == (TOP, channel.load_block):
            intermediate += power
        elif path[0] == TOP or path[0] in channel.bench_front:
            front += power
        else:
            raise NoiseError(f"{device} is neither a part of the top nor of the bench")
    return source, front, intermediate


def noise_factor(rf_devices, if_phases, switch_names, gain, channel=SINGLE):
    """(F, F_RF, IF term) of the DSB noise factor.

    F_RF counts every device at the RF, read at the held crest's drain pairs; the ratio holds in both
    sidebands alike. The IF side's noise at the IF is averaged over the held phases and referred to the
    source's noise through both sidebands.
    """
    source, front, intermediate = split_devices(rf_devices, switch_names, channel)
    if source <= 0:
        raise NoiseError("the source resistors make no noise at the RF")
    rf_factor = (source + front + intermediate) / source
    if not if_phases:
        raise NoiseError("no held phase at the IF")
    average = 0.0
    for number, devices in enumerate(if_phases):
        missing = switch_names - set(devices)
        if missing:
            raise NoiseError(f"phase {number}: the IF noise run lists no {sorted(missing)[0]}")
        _, _, intermediate = split_devices(devices, switch_names, channel)
        if intermediate <= 0:
            raise NoiseError(f"phase {number}: the switches and loads make no noise at the IF")
        average += intermediate / len(if_phases)
    if_term = average / (2 * gain ** 2 * 4 * BOLTZMANN * T0_KELVIN * SOURCE_OHM)
    return rf_factor + if_term, rf_factor, if_term


# running transient

def conversion_gain(columns):
    """Gc, the IF amplitude at 10 MHz over the source's open-circuit amplitude at 5.61 GHz."""
    time = column(columns, "time")
    source = abs(tone(time, column(columns, "vsource"), RF_HZ, START, STOP))
    if source == 0:
        raise NoiseError("the RF source is silent")
    gain = abs(tone(time, column(columns, "vif"), IF_HZ, START, STOP)) / source
    if gain == 0:
        raise NoiseError("the mixer converts nothing")
    return gain


def lo_phase(columns, names=SINGLE.gates):
    """Phase theta in radians of gate 0, fitted to all four gates as A cos(wt + theta - k 90 deg)."""
    time = column(columns, "time")
    gates = [tone(time, column(columns, name), LO_HZ, START, STOP) for name in names]
    fitted = sum(gate * cmath.exp(0.5j * math.pi * k) for k, gate in enumerate(gates)) / 4
    if abs(fitted) == 0:
        raise NoiseError("the LO gates do not move")
    for k, gate in enumerate(gates):
        error = abs(cmath.phase(gate * cmath.exp(0.5j * math.pi * k) / fitted))
        if abs(gate) < 0.5 * abs(fitted) or error > math.radians(20):
            raise NoiseError(f"gate {90 * k} is not the LO phase {90 * k} deg: {abs(gate):.3g} V at "
                             f"{math.degrees(error):.1f} deg from the fit")
    return cmath.phase(fitted)


def split(current_a, current_b):
    whole = current_a + current_b
    if whole == 0:
        raise NoiseError("a quad carries no current")
    return current_a / whole


def fold(columns, theta, quads=QUADS):
    """Mean split and Vds of each quad against the LO phase psi = -(wt + theta), over half an LO period."""
    time = column(columns, "time")
    indices, _ = window(time, START, STOP)
    signals = [(quad, column(columns, current_a), column(columns, current_b), vds, column(columns, vds))
               for quad, current_a, current_b, vds in quads]
    sums = {name: [0.0] * FOLD_BINS for quad, _, _, vds, _ in signals for name in ("split_" + quad, vds)}
    counts = [0] * FOLD_BINS
    for index in indices:
        psi = math.degrees(-(2 * math.pi * LO_HZ * time[index] + theta)) % FOLD_DEG
        slot = min(int(psi / FOLD_DEG * FOLD_BINS), FOLD_BINS - 1)
        counts[slot] += 1
        for quad, first, second, vds, drop in signals:
            sums["split_" + quad][slot] += split(first[index], second[index])
            sums[vds][slot] += drop[index]
    if min(counts) == 0:
        raise NoiseError("the transient is too coarse to cover every LO phase")
    return {name: [total / count for total, count in zip(totals, counts)] for name, totals in sums.items()}


def at_phase(curve, psi):
    """A folded curve at the LO phase psi in degrees, interpolated between bin centres."""
    place = (psi % FOLD_DEG) / FOLD_DEG * len(curve) - 0.5
    below = math.floor(place)
    share = place - below
    return curve[below % len(curve)] * (1 - share) + curve[(below + 1) % len(curve)] * share


# held phases against the running transient

def read_values(path, names):
    """The numbers of 'name = number' lines, each of the given names once."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error}") from None
    values = {}
    for line in text.split("\n"):
        name, equals, number = line.partition("=")
        if not equals:
            continue
        name = name.strip()
        if name in values:
            raise NoiseError(f"{path} gives {name} twice")
        try:
            values[name] = float(number)
        except ValueError:
            raise NoiseError(f"{path}: {name} = {number.strip()} is not a number") from None
        if not math.isfinite(values[name]):
            raise NoiseError(f"{path}: {name} is not finite")
    missing = [name for name in names if name not in values]
    if missing:
        raise NoiseError(f"{path} gives no {', '.join(missing)}")
    return values


def read_held(folder, names=HELD_VALUES):
    states = []
    for number in range(PHASES):
        values = read_values(folder / f"held_{number}.txt", names)
        if abs(values["phase_deg"] - number * PHASE_STEP_DEG) > 1e-6:
            raise NoiseError(f"held_{number}.txt is at {values['phase_deg']:g} deg, not {number * PHASE_STEP_DEG:g}")
        states.append(values)
    return states


def errors(states, curves, delay_deg, channel=SINGLE):
    """Split and Vds errors (held less running) of each phase and quad, for the transient delayed by delay_deg."""
    found = []
    for state in states:
        psi = state["phase_deg"] + channel.offset_deg - delay_deg
        for quad, current_a, current_b, vds in channel.quads:
            found.append({"phase_deg": state["phase_deg"], "quad": quad,
                          "split": split(state[current_a], state[current_b]) - at_phase(curves["split_" + quad], psi),
                          "vds_mv": 1e3 * (state[vds] - at_phase(curves[vds], psi))})
    return found


def worst(found, key):
    """The entry of largest |key|; the first of equals."""
    return max(found, key=lambda entry: abs(entry[key]))


def fit_delay(states, curves, channel=SINGLE):
    """The delay, in degrees of the LO, that minimises the worst split error; the least delay of equals."""
    steps = round(DELAY_RANGE_DEG / DELAY_STEP_DEG)
    candidates = sorted((step * DELAY_STEP_DEG for step in range(-steps, steps + 1)), key=abs)
    return min(candidates, key=lambda delay: abs(worst(errors(states, curves, delay, channel), "split")["split"]))


def comparison(states, columns, channel=SINGLE):
    """Figures of the held phases against the running transient, and the reasons for any failure."""
    curves = fold(columns, lo_phase(columns, channel.gates), channel.quads)
    delay = fit_delay(states, curves, channel)
    found = errors(states, curves, delay, channel)
    split_worst, vds_worst = worst(found, "split"), worst(found, "vds_mv")
    figures = {"delay_ps": 1e12 * delay / 360 / LO_HZ,
               "split_error_worst": abs(split_worst["split"]), "split_error_phase_deg": split_worst["phase_deg"],
               "vds_error_worst_mv": abs(vds_worst["vds_mv"]), "vds_error_phase_deg": vds_worst["phase_deg"]}
    failures = [f"phase {entry['phase_deg']:g} deg, quad {entry['quad'].upper()}: split off by {entry['split']:+.3f}"
                for entry in found if abs(entry["split"]) > SPLIT_LIMIT]
    failures += [f"phase {entry['phase_deg']:g} deg, half {entry['quad'].upper()}: Vds off by {entry['vds_mv']:+.1f} mV"
                 for entry in found if abs(entry["vds_mv"]) > VDS_LIMIT_MV]
    if channel.name:
        failures = [f"channel {channel.name}, {failure}" for failure in failures]
    return figures, failures


# the figure

def noise_figures(folder, columns, channel=SINGLE):
    elements = read_listing(folder / "netlist.txt")
    switch_names = switches(elements, channel.gate_nets)
    rf_devices = read_noise(folder / "noise_rf.raw", RF_HZ)
    if_phases = [read_noise(folder / f"noise_if_{number}.raw", 1e6) for number in range(PHASES)]
    gain = conversion_gain(columns)
    factor, rf_factor, if_term = noise_factor(rf_devices, if_phases, switch_names, gain, channel)
    return {"gc": gain, "f_rf": rf_factor, "f_if_term": if_term, "nf_dsb_db": 10 * math.log10(factor)}


def measure(folder):
    """(figures, failures). The noise figure is among the figures only when no held phase failed."""
    columns = read_wrdata(folder / "running.dat")
    figures, failures = comparison(read_held(folder), columns)
    if not failures:
        figures.update(noise_figures(folder, columns))
    return figures, failures


def measure_pair(folder):
    """(figures, failures) of the pair's I channel, with the Q channel's held states compared as well.

    The Q channel's figures carry the prefix q_, and a failed phase of either channel voids the noise figure.
    """
    columns = read_wrdata(folder / "running.dat")
    states = read_held(folder, PAIR_HELD_VALUES)
    miss = max(((abs(state[name]), state["phase_deg"], name) for state in states for name in HOLD_MISSES))
    figures, failures = comparison(states, columns, PAIR_I)
    figures.update(hold_error_worst_mv=miss[0], hold_error_phase_deg=miss[1])
    if miss[0] > HOLD_LIMIT_MV:
        failures.append(f"phase {miss[1]:g} deg: gate net {miss[2][5:-3]} is {miss[0]:.3g} mV from its hold")
    other, other_failures = comparison(states, columns, PAIR_Q)
    figures.update({"q_" + name: value for name, value in other.items()})
    lag = math.degrees(lo_phase(columns, PAIR_I.gates) - lo_phase(columns, PAIR_Q.gates))
    figures["q_gate_lag_deg"] = (lag + 180) % 360 - 180
    failures += other_failures
    if not failures:
        figures.update(noise_figures(folder, columns, PAIR_I))
    return figures, failures


def main(argv=()):
    benches = {(): measure, ("iq",): measure_pair}
    if tuple(argv) not in benches:
        print("usage: python3 -m luzsh_measure.noise [iq]", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures, failures = benches[tuple(argv)](folder)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for failure in failures:
        print(f"error: {failure}", file=sys.stderr)
    if failures:
        print("error: a held phase does not match the running transient, so there is no noise figure", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
