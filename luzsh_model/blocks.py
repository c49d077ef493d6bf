"""Model parameters from the block simulations of one corner and sample."""

import math
import os
import subprocess
from pathlib import Path

import numpy

LO_HZ = 2.8e9
RF_HZ = 5.61e9
LOAD_HZ = 10e6
PHASES = (0, 90, 180, 270)
DECK = Path(__file__).resolve().parent.parent / "benches" / "model_blocks.spice"

# transconductor fit: half-range of the differential drive and polynomial order
SWEEP_FIT_V = 0.03
SWEEP_ORDER = 6

# switching-law fit: the window's last whole LO periods (one period of the
# RF tone's 56 MHz product), the subsampling, and its acceptance
SWITCH_PERIODS = 50
SWITCH_SUBSAMPLE = 8
SWITCH_RMS_LIMIT = 0.03
# the law's search range, well beyond any corner
V_S_RANGE = (0.02, 0.5)
I_SPEC_RANGE = (1e-7, 1.0)
TONE_HZ = 5.656e9
TONE_V = 2 * 14.142e-3


class BlockError(Exception):
    pass


def write_deck(folder, header, netlist):
    deck = Path(folder) / "blocks.sp"
    deck.write_text("Luzsh model block simulations\n"
                    f".include {header}\n"
                    f".include {netlist}\n"
                    f".include {DECK}\n"
                    ".end\n")
    return deck


def simulate(folder, header, netlist, minutes=10):
    folder = Path(folder)
    (folder / "blocks.ok").unlink(missing_ok=True)
    deck = write_deck(folder, header, netlist)
    with open(folder / "blocks.log", "w") as log:
        try:
            status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, timeout=60 * minutes).returncode
        except subprocess.TimeoutExpired:
            raise BlockError(f"the block simulations took more than {minutes} minutes") from None
    text = (folder / "blocks.log").read_text(errors="replace")
    errors = [line for line in text.splitlines() if line.lower().startswith("error")]
    if status != 0 or errors or not (folder / "blocks.ok").exists():
        reason = errors[0] if errors else f"ngspice exit status {status}"
        raise BlockError(f"the block simulations failed ({reason}); see blocks.log")


def read_prints(path):
    """Values of an ngspice 'print a b > file': lines 'name = number'."""
    values = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BlockError(f"cannot read {path}: {error}") from None
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        try:
            values[name.strip()] = float(value)
        except ValueError:
            raise BlockError(f"{path} line {number} is not 'name = number': {line[:60]}") from None
        if not equals or not name.strip() or not math.isfinite(values[name.strip()]):
            raise BlockError(f"{path} line {number} is not 'name = number': {line[:60]}")
    return values


def read_columns(path):
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise BlockError(f"cannot read {path}: {error}") from None
    if len(lines) < 3:
        raise BlockError(f"{path} holds no data")
    try:
        table = numpy.array(lines[1:], dtype=float)
    except ValueError:
        raise BlockError(f"{path} holds a line that is not numbers") from None
    if table.ndim != 2 or table.shape[1] != len(lines[0]) or not numpy.all(numpy.isfinite(table)):
        raise BlockError(f"{path} is not a full table of finite numbers")
    return {name: table[:, index] for index, name in enumerate(lines[0])}


def need(values, names, path):
    missing = [name for name in names if name not in values]
    if missing:
        raise BlockError(f"{path} lacks {', '.join(missing)}")


def transconductor(sweep):
    """I_dc, g_m, alpha2 and alpha3 of each half, against its own share of the differential Vgs.

    The drive u is half the differential gate-source voltage, so the coils' DC
    resistance is taken out and the tail's common-mode response, which moves
    both sources together, stays in the polynomial.
    """
    drive = (sweep["vgs_p"] - sweep["vgs_n"]) / 2
    centre = numpy.argmin(numpy.abs(sweep["v-sweep"]))
    drive = drive - drive[centre]
    inside = numpy.abs(drive) <= SWEEP_FIT_V
    if numpy.count_nonzero(inside) < SWEEP_ORDER + 4:
        raise BlockError("the transconductor sweep holds too few points inside the fit range")
    halves = {}
    for half, sign in (("p", 1.0), ("n", -1.0)):
        current = sweep[f"i_{half}"][inside]
        coefficients = numpy.polynomial.polynomial.polyfit(sign * drive[inside], current, SWEEP_ORDER)
        offset, slope, second, third = coefficients[:4]
        if slope <= 0:
            raise BlockError(f"half {half} has a transconductance of {slope:g} S")
        halves[half] = {"i_dc": offset, "g_m": slope, "alpha2": second / slope, "alpha3": third / slope}
    return halves


def rf_path(rf, g_m):
    """Complex transfers at 5.61 GHz per volt of differential source: pins, gate drive, quad current."""
    pins = complex(rf["real(pin)"], rf["imag(pin)"])
    paths = {"pins": pins}
    for half, sign in (("p", 1.0), ("n", -1.0)):
        drive = sign * complex(rf[f"real(vgs_{half})"], rf[f"imag(vgs_{half})"])
        quad = sign * complex(rf[f"real(is_{half})"], rf[f"imag(is_{half})"])
        if abs(drive) == 0:
            raise BlockError(f"no RF reaches half {half}")
        paths[half] = {"drive": drive, "quad": quad, "source_node": quad / (g_m[half] * drive)}
    return paths


def loads(operating, impedance):
    """R and C of each IF node; the AC run pulls 1 A out of each node."""
    omega = 2 * math.pi * LOAD_HZ
    result = {}
    for half in ("p", "n"):
        resistance = operating[f"r_{half}"]
        z = -complex(impedance[f"real(z_{half})"], impedance[f"imag(z_{half})"])
        if resistance <= 0 or z == 0:
            raise BlockError(f"load {half} reads {resistance:g} ohm")
        result[half] = {"r": resistance, "c": (1 / z).imag / omega}
    return result


def fundamental(time, values):
    """Amplitude and cosine phase at the LO over whole periods."""
    phasor = 2 * numpy.mean(values * numpy.exp(-2j * math.pi * LO_HZ * time))
    return abs(phasor), math.atan2(phasor.imag, phasor.real)


def switching_window(table):
    time = table["time"]
    period = 1 / LO_HZ
    step = time[1] - time[0]
    count = int(round(SWITCH_PERIODS * period / step))
    if count > len(time) or abs(count * step - SWITCH_PERIODS * period) > step / 2:
        raise BlockError("the switching transient is not sampled in whole LO periods")
    return slice(len(time) - count, len(time))


def gate_errors(gates):
    """a_lo, the common phase and the model's eight LO terms from each phase's (amplitude, cosine phase)."""
    amplitude = sum(a for a, _ in gates) / 4
    # reference: the mean of each phase's angle plus its nominal lag
    reference = numpy.angle(sum(numpy.exp(1j * (angle + index * math.pi / 2))
                                for index, (_, angle) in enumerate(gates)))
    terms = {"a_lo": amplitude, "reference": float(reference)}
    for index, (phase, (a, angle)) in enumerate(zip(PHASES, gates)):
        terms[f"delta_a_lo_{phase}"] = a / amplitude - 1
        error = angle - (reference - index * math.pi / 2)
        terms[f"delta_phase_lo_{phase}"] = math.atan2(math.sin(error), math.cos(error))
    return terms


def lo_terms(table):
    window = switching_window(table)
    time = table["time"][window]
    return gate_errors([fundamental(time, table[f"g_{phase}"][window]) for phase in PHASES])


def softplus(x):
    return numpy.logaddexp(0.0, x)


def switch_current(i_spec, v_s, overdrive):
    """EKV interpolation from weak to strong inversion, I = i_spec ln^2(1 + e^(overdrive / v_s))."""
    return i_spec * softplus(overdrive / v_s) ** 2


def lo_gates(time, lo, delay):
    gates = []
    for index, phase in enumerate(PHASES):
        angle = 2 * math.pi * LO_HZ * (time - delay) - index * math.pi / 2 + lo[f"delta_phase_lo_{phase}"]
        gates.append(lo["a_lo"] * (1 + lo[f"delta_a_lo_{phase}"]) * numpy.cos(angle))
    return numpy.array(gates)


def quad_state(time, lo, i_spec, v_s, delay, offsets, current):
    """Each switch's current and conductance with the quad's source node where they carry its current.

    The node is found by bisection, since the switches' sum falls monotonically
    as it rises.
    """
    overdrive = lo_gates(time, lo, delay) - numpy.array(offsets)[:, None]
    high = overdrive.max(axis=0) + 40 * v_s
    low = overdrive.max(axis=0) - 3.0
    for _ in range(64):
        node = (low + high) / 2
        more = switch_current(i_spec, v_s, overdrive - node).sum(axis=0) > current
        low = numpy.where(more, node, low)
        high = numpy.where(more, high, node)
    x = (overdrive - (low + high) / 2) / v_s
    level = softplus(x)
    return i_spec * level ** 2, 2 * i_spec * level / (1 + numpy.exp(-x)) / v_s


def conversion(time, pair_a, pair_b):
    """|Fourier coefficient| at twice the LO of the pairs' difference over their sum."""
    difference = (pair_a - pair_b) / (pair_a + pair_b)
    return abs(2 * numpy.mean(difference * numpy.exp(-4j * math.pi * LO_HZ * time)))


def converted(table, tone):
    """The small-signal conversion of the RF tone, against what its RF current would give with c = 1.

    The tone's product at 56 MHz in the drain pairs' difference is set against
    the quad current that the AC run gives at the tone, (|Y_P| + |Y_N|) a / 2.
    """
    window = switching_window(table)
    time = table["time"][window]
    difference = (table["i_pa"] - table["i_pb"] - table["i_na"] + table["i_nb"])[window]
    product = abs(2 * numpy.mean(difference * numpy.exp(-2j * math.pi * (TONE_HZ - 2 * LO_HZ) * time)))
    quad = sum(abs(complex(tone[f"real(is_{half})"], tone[f"imag(is_{half})"])) for half in ("p", "n"))
    return 2 * product / (quad * TONE_V)


def switching(table, lo):
    """EKV scale, specific current, delay and switch offsets of each quad, fitted to its split.

    The model's time origin is the gates' reference phase, so the time axis is
    shifted by it first. Beside the split, the law's conversion of a small RF
    current (by the switches' conductances) is returned.
    """
    window = switching_window(table)
    time = (table["time"][window] + lo["reference"] / (2 * math.pi * LO_HZ))[::SWITCH_SUBSAMPLE]
    result = {}
    for quad in ("p", "n"):
        a = table[f"i_{quad}a"][window][::SWITCH_SUBSAMPLE]
        b = table[f"i_{quad}b"][window][::SWITCH_SUBSAMPLE]
        total = a + b
        if numpy.min(total) <= 0:
            raise BlockError(f"quad {quad} carries no current somewhere in the LO period")
        split = a / total

        def law(parameters):
            v_s, log_i_spec, delay, first, second, third = parameters
            if not (V_S_RANGE[0] <= v_s <= V_S_RANGE[1] and I_SPEC_RANGE[0] <= math.exp(log_i_spec) <= I_SPEC_RANGE[1]):
                return None, None, None
            offsets = (first, second, third, -(first + second + third))
            currents, conductances = quad_state(time, lo, math.exp(log_i_spec), abs(v_s), delay, offsets, total)
            share = (currents[0] + currents[2]) / currents.sum(axis=0)
            small = conversion(time, conductances[0] + conductances[2], conductances[1] + conductances[3])
            return share - split, share, small

        parameters = numpy.array([0.078, math.log(2e-4), 2e-12, 0.0, 0.0, 0.0])
        scale = numpy.array([1e-4, 1e-3, 1e-14, 1e-5, 1e-5, 1e-5])
        damping = 1e-3
        residual = law(parameters)[0]
        cost = residual @ residual
        for _ in range(40):
            jacobian = numpy.empty((len(residual), len(parameters)))
            for column in range(len(parameters)):
                moved = parameters.copy()
                moved[column] += scale[column]
                ahead = law(moved)[0]
                if ahead is None:
                    moved[column] -= 2 * scale[column]
                    ahead = 2 * residual - law(moved)[0]
                jacobian[:, column] = (ahead - residual) / scale[column]
            normal = jacobian.T @ jacobian
            step = numpy.linalg.solve(normal + damping * numpy.diag(numpy.diag(normal)), -jacobian.T @ residual)
            trial = parameters + step
            trial_residual = law(trial)[0]
            trial_cost = math.inf if trial_residual is None else trial_residual @ trial_residual
            if trial_cost < cost:
                parameters, residual, cost = trial, trial_residual, trial_cost
                damping = max(damping / 3, 1e-9)
                if numpy.all(numpy.abs(step) < scale * 1e-2):
                    break
            else:
                damping *= 10
        _, fitted, small = law(parameters)
        rms = math.sqrt(numpy.mean((fitted - split) ** 2))
        if rms > SWITCH_RMS_LIMIT:
            raise BlockError(f"the switching law of quad {quad} fits its split only to {rms:.3f} rms")
        v_s, log_i_spec, delay, first, second, third = parameters
        offsets = (first, second, third, -(first + second + third))
        result[quad] = {"v_s": abs(v_s), "i_spec": math.exp(log_i_spec), "t_d": delay, "rms": rms,
                        "conversion": small,
                        "conversion_large_signal": conversion(time, split, 1 - split),
                        "duty": float(numpy.mean(2 * split - 1)), "duty_fit": float(numpy.mean(2 * fitted - 1)),
                        "i_dc": float(numpy.mean(table[f"i_{quad}a"][window] + table[f"i_{quad}b"][window]))}
        for phase, offset in zip(PHASES, offsets):
            result[quad][f"offset_{phase}"] = offset
    return result


def node_conductance(node):
    """Each source node's own conductance at twice the LO, the real part of its admittance."""
    result = {}
    for quad in ("p", "n"):
        conductance = node[f"real(y_{quad})"]
        if not conductance >= 0:
            raise BlockError(f"source node {quad} has a conductance of {conductance:g} S")
        result[quad] = conductance
    return result


def output_conductance(held, apart):
    """Each quad's conductance from its drain pairs' voltage difference (10 mV) to their current difference."""
    result = {}
    for quad in ("p", "n"):
        conductance = (apart[f"pair_{quad}"] - held[f"pair_{quad}"]) / 10e-3
        if not conductance >= 0:
            raise BlockError(f"quad {quad} has an output conductance of {conductance:g} S")
        result[quad] = conductance
    return result


def extract(folder):
    """All that the model takes from one block run, per half and per quad."""
    folder = Path(folder)
    operating = read_prints(folder / "operating.txt")
    need(operating, ["vdd_v", "tail_i", "r_p", "r_n", "drain_v"], "operating.txt")
    sweep = read_columns(folder / "sweep.dat")
    need(sweep, ["v-sweep", "i_p", "i_n", "vgs_p", "vgs_n"], "sweep.dat")
    rf = read_prints(folder / "rf.txt")
    impedance = read_prints(folder / "load.txt")
    table = read_columns(folder / "switching.dat")
    need(table, ["time"] + [f"g_{phase}" for phase in PHASES] + ["i_pa", "i_pb", "i_na", "i_nb"], "switching.dat")

    halves = transconductor(sweep)
    paths = rf_path(rf, {half: halves[half]["g_m"] for half in halves})
    lo = lo_terms(table)
    tone = read_prints(folder / "rf_tone.txt")
    need(tone, ["real(is_p)", "imag(is_p)", "real(is_n)", "imag(is_n)"], "rf_tone.txt")
    quads = switching(table, lo)
    law = (quads["p"]["conversion"] + quads["n"]["conversion"]) / 2
    cycle = converted(table, tone) / law
    held = read_prints(folder / "pairs_held.txt")
    apart = read_prints(folder / "pairs_apart.txt")
    for name, values in (("pairs_held.txt", held), ("pairs_apart.txt", apart)):
        need(values, ["pair_p", "pair_n"], name)
    node = read_prints(folder / "node.txt")
    need(node, ["real(y_p)", "real(y_n)"], "node.txt")
    g_node = node_conductance(node)
    for quad, conductance in output_conductance(held, apart).items():
        quads[quad]["g_out"] = conductance
        quads[quad]["g_node"] = g_node[quad]
    return {"operating": operating, "halves": halves, "rf": paths, "loads": loads(operating, impedance),
            "lo": lo, "quads": quads, "cycle": cycle}
