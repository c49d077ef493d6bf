import contextlib
import functools
import io
import math
import os
import shutil
import tempfile
import unittest
from pathlib import Path

from luzsh_measure import noise
from luzsh_measure.noise import NoiseError

CASES = Path(__file__).parent / "cases"

SWITCHES = [f"n.xdut.xcore.xq{quad}.xm{gate}.nsg13_lv_nmos" for quad in "pn" for gate in (0, 90, 180, 270)]
SWITCH = SWITCHES[0]
PAIR = "n.xdut.xcore.xgm.xmp1.nsg13_lv_nmos"
TAIL = "n.xdut.xcore.xtail.xmo.nsg13_lv_nmos"
LOAD = "n.xdut.xload.xrp.nr1"
GATE_BIAS = "n.xdut.xrfp.xr.nr1"
LO_GATE_BIAS = "n.xdut.xlo0.xr.nr1"
COIL = "r.xdut.xlsp.r1"

# 4 k T0 R_S of the 100 ohm differential source at 290 K
SOURCE_PSD = 1.6015528e-18

# the running transient of the synthetic bench
STEP = 4e-12
THETA_DEG = -95.0
AMPLITUDE = 0.445
VB_LO = 0.76
QUAD_CURRENT = -1.28e-3
SOURCE_VOLTS = 28.28e-3
GAIN = 0.8


def parts(device, power):
    """A device's total and its parts as ngspice lists them, densities in V/sqrt(Hz)."""
    if device.startswith("n."):
        return [(device, power), (device + "_flicker", 0.0), (device + "_flicker", 0.0),
                (device + "_idid", power), (device + "_body thermal noise", 0.0)]
    return [(device, power), (device + "_thermal", power), (device + "_1overf", 0.0)]


def raw_text(frequency, devices, spectrum=None, reverse=False):
    """An ASCII raw file of a noise1 plot with the given device powers in V^2/Hz."""
    listed = [item for device, power in devices.items() for item in parts(device, power)]
    if reverse:
        listed.reverse()
    whole = sum(devices.values()) if spectrum is None else spectrum
    variables = [("frequency", frequency), ("inoise_spectrum", 1.0)]
    variables += [("onoise_" + name, math.sqrt(power)) for name, power in listed]
    variables += [("onoise_spectrum", math.sqrt(whole))]
    lines = ["Title: noise bench", "Date: today", "Command: ngspice-45", "Plotname: Noise Spectral Density Curves",
             "Flags: real", f"No. Variables: {len(variables)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'frequency' if index == 0 else 'voltage-density'}" for index, (name, _) in enumerate(variables)]
    lines += ["Values:", f" 0\t{variables[0][1]:.15e}"] + [f"\t{value:.15e}" for _, value in variables[1:]]
    return "\n".join(lines) + "\n\n"


def with_switches(devices, total):
    """The devices with every switch added, sharing the switches' total alike."""
    return dict(devices, **{name: total / len(SWITCHES) for name in SWITCHES})


# F_RF = (2 + 0.6 + 0.3 + 0.1 + 0.2 + 0.1 + 0.4 + 0.3) / 2 = 2.0: every device counts at the RF.
RF_DEVICES = with_switches({"rrfp": 1e-22, "rrfn": 1e-22, PAIR: 0.6e-22, COIL: 0.3e-22, GATE_BIAS: 0.1e-22,
                            LOAD: 0.1e-22, TAIL: 0.4e-22, "rlo0": 0.3e-22}, 0.2e-22)


def if_devices(switch_total):
    """One held phase at the IF: load 2e-18 and IF load 1e-18 with the switches; the rest is left out."""
    return with_switches({"rrfp": 1e-19, "rrfn": 1e-19, PAIR: 1e-17, GATE_BIAS: 1e-15, TAIL: 1e-18,
                          LO_GATE_BIAS: 1e-18, LOAD: 2e-18, "rif": 1e-18, "rlo90": 1e-18}, switch_total)


# the switches carry 1e-18 at every phase but the crossing, where they carry 9e-18, so the IF side
# averages (7 x 4e-18 + 12e-18) / 8 = 5e-18
IF_PHASES = [if_devices(9e-18 if number == 4 else 1e-18) for number in range(noise.PHASES)]
IF_AVERAGE = 5e-18


def table(frequency, devices):
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "noise.raw"
        path.write_text(raw_text(frequency, devices))
        return noise.read_noise(path, frequency)


# LO phase psi of the transient and the held states alike: gate k at VB_LO + A cos(psi + k 90 deg)

def gates(psi_deg):
    return [AMPLITUDE * math.cos(math.radians(psi_deg + 90 * k)) for k in range(4)]


def split_law(psi_deg):
    level = gates(psi_deg)
    return 1 / (1 + math.exp(-(max(level[0], level[2]) - max(level[1], level[3])) / 0.035))


def vds_law(psi_deg):
    return 0.20 + 0.4 * (max(gates(psi_deg)) - AMPLITUDE * math.cos(math.pi / 4))


def running_columns(delay_deg=0.0, gain=GAIN, lo_order=(0, 1, 2, 3)):
    """The running transient, whose quads answer the gates delay_deg of the LO late."""
    columns = {name: [] for name in ("time", "vif", "vsource", "g0", "g90", "g180", "g270",
                                     "i_pa", "i_pb", "i_na", "i_nb", "vds_p", "vds_n")}
    for index in range(round((150e-9 - 48e-9) / STEP) + 1):
        time = 48e-9 + index * STEP
        lo = 360 * noise.LO_HZ * time + THETA_DEG
        psi = -lo
        level = [VB_LO + AMPLITUDE * math.cos(math.radians(lo - 90 * k)) for k in range(4)]
        current = QUAD_CURRENT * (1 + 0.1 * math.cos(2 * math.pi * noise.RF_HZ * time))
        share = split_law(psi + delay_deg)
        columns["time"].append(time)
        columns["vif"].append(gain * SOURCE_VOLTS * math.cos(2 * math.pi * noise.IF_HZ * time + 0.3))
        columns["vsource"].append(SOURCE_VOLTS * math.cos(2 * math.pi * noise.RF_HZ * time))
        for name, k in zip(("g0", "g90", "g180", "g270"), lo_order):
            columns[name].append(level[k])
        for quad in "pn":
            columns[f"i_{quad}a"].append(current * share)
            columns[f"i_{quad}b"].append(current * (1 - share))
            columns[f"vds_{quad}"].append(vds_law(psi + delay_deg))
    return columns


def held_states(offsets=None):
    """The eight held states, each value moved by offsets[(phase number, name)]."""
    offsets = offsets or {}
    states = []
    for number in range(noise.PHASES):
        phase = number * noise.PHASE_STEP_DEG
        state = {"phase_deg": phase, "i_pa": QUAD_CURRENT * split_law(phase), "i_pb": QUAD_CURRENT * (1 - split_law(phase)),
                 "vds_p": vds_law(phase)}
        state.update(i_na=state["i_pa"], i_nb=state["i_pb"], vds_n=state["vds_p"])
        for (moved, name), offset in offsets.items():
            if moved == number:
                state[name] += offset
        states.append(state)
    return states


def columns_text(columns):
    names = list(columns)
    rows = zip(*columns.values())
    return " ".join(names) + "\n" + "".join(" ".join(f"{value:.10e}" for value in row) + "\n" for row in rows)


@functools.lru_cache(maxsize=None)
def running_text():
    """The running transient of every whole-bench test, 1.8 deg of the LO late."""
    return columns_text(running_columns(delay_deg=1.8))


def write_run(folder, states=None, listing="listing_schematic.txt", rf=None, phases=None):
    folder = Path(folder)
    (folder / "running.dat").write_text(running_text())
    for number, state in enumerate(held_states() if states is None else states):
        (folder / f"held_{number}.txt").write_text("".join(f"{name} = {value:.10e}\n" for name, value in state.items()))
    shutil.copy(CASES / listing, folder / "netlist.txt")
    (folder / "noise_rf.raw").write_text(raw_text(5.61e9, RF_DEVICES if rf is None else rf))
    for number, devices in enumerate(IF_PHASES if phases is None else phases):
        (folder / f"noise_if_{number}.raw").write_text(raw_text(1e6, devices))
    return folder


def run_main(folder, argv=()):
    out, err = io.StringIO(), io.StringIO()
    previous = os.environ.get("SIGNOFF_DIR")
    os.environ["SIGNOFF_DIR"] = str(folder)
    try:
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            code = noise.main(list(argv))
    finally:
        if previous is None:
            del os.environ["SIGNOFF_DIR"]
        else:
            os.environ["SIGNOFF_DIR"] = previous
    return code, out.getvalue(), err.getvalue()


def printed(out):
    return {name.strip(): float(value) for name, _, value in (line.partition("=") for line in out.splitlines())}


class Figure(unittest.TestCase):
    def test_known_answer(self):
        # IF term = 5e-18 / (2 x 0.64 x 4 k T0 R_S) = 2.43903, F = 2.0 + 2.43903
        factor, rf_factor, if_term = noise.noise_factor(
            table(5.61e9, RF_DEVICES), [table(1e6, devices) for devices in IF_PHASES], set(SWITCHES), 0.8)
        self.assertAlmostEqual(rf_factor, 2.0, places=9)
        self.assertAlmostEqual(if_term, IF_AVERAGE / (2 * 0.64 * SOURCE_PSD), places=5)
        self.assertAlmostEqual(if_term, 2.43903, places=4)
        self.assertAlmostEqual(10 * math.log10(factor), 6.47289, places=4)

    def test_gain_enters_squared(self):
        low = noise.noise_factor(RF_DEVICES, IF_PHASES, set(SWITCHES), 0.4)
        self.assertAlmostEqual(low[2], 4 * 2.43903, places=3)

    def test_phases_are_averaged(self):
        # the crossing alone carries 12e-18, the crest alone 4e-18
        crossing = noise.noise_factor(RF_DEVICES, [IF_PHASES[4]], set(SWITCHES), 0.8)[2]
        crest = noise.noise_factor(RF_DEVICES, [IF_PHASES[0]], set(SWITCHES), 0.8)[2]
        both = noise.noise_factor(RF_DEVICES, [IF_PHASES[0], IF_PHASES[4]], set(SWITCHES), 0.8)[2]
        self.assertAlmostEqual(crossing / crest, 3.0, places=9)
        self.assertAlmostEqual(both / crest, 2.0, places=9)

    def test_no_phase(self):
        with self.assertRaises(NoiseError):
            noise.noise_factor(RF_DEVICES, [], set(SWITCHES), 0.8)

    def test_quiet_source(self):
        with self.assertRaises(NoiseError):
            noise.noise_factor(dict(RF_DEVICES, rrfp=0.0, rrfn=0.0), IF_PHASES, set(SWITCHES), 0.8)

    def test_switch_missing_from_a_phase(self):
        phases = list(IF_PHASES)
        phases[6] = {name: power for name, power in phases[6].items() if name != SWITCHES[5]}
        with self.assertRaises(NoiseError):
            noise.noise_factor(RF_DEVICES, phases, set(SWITCHES), 0.8)


class Contributions(unittest.TestCase):
    def read(self, text, frequency=1e6):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "noise.raw"
            path.write_text(text)
            return noise.read_noise(path, frequency)

    def test_totals_not_parts(self):
        found = self.read(raw_text(1e6, {SWITCH: 2e-18, "rif": 1e-18}))
        self.assertEqual(set(found), {SWITCH, "rif"})
        self.assertAlmostEqual(found[SWITCH] / 1e-18, 2.0, places=9)
        self.assertAlmostEqual(found["rif"] / 1e-18, 1.0, places=9)

    def test_listing_order(self):
        devices = {SWITCH: 2e-18, LOAD: 1e-18, "rif": 3e-18}
        self.assertEqual(self.read(raw_text(1e6, devices)), self.read(raw_text(1e6, devices, reverse=True)))

    def test_total_that_does_not_add_up(self):
        with self.assertRaises(NoiseError):
            self.read(raw_text(1e6, {SWITCH: 2e-18, "rif": 1e-18}, spectrum=2e-18))

    def test_not_a_noise_plot(self):
        text = raw_text(1e6, {SWITCH: 2e-18}).replace("onoise_spectrum", "v(out)")
        with self.assertRaises(NoiseError):
            self.read(text)

    def test_wrong_frequency(self):
        with self.assertRaises(NoiseError):
            self.read(raw_text(5.61e9, {SWITCH: 2e-18}), frequency=1e6)


class Switches(unittest.TestCase):
    def test_schematic(self):
        found = noise.switches(noise.read_listing(CASES / "listing_schematic.txt"))
        self.assertEqual(found, set(SWITCHES))

    def test_flat_core(self):
        # The extracted core is flat and renumbered, with each switch in two pieces and dummies tied to VSS.
        found = noise.switches(noise.read_listing(CASES / "listing_flat_core.txt"))
        self.assertEqual(found, {f"n.xdut.xcore.x{number}.nsg13_lv_nmos"
                                 for number in (0, 1, 4, 5, 10, 11, 12, 13, 16, 17, 20, 21, 22, 23, 26, 27)})

    def test_resistor_on_a_gate_is_no_switch(self):
        elements = noise.read_listing(CASES / "listing_schematic.txt")
        self.assertEqual(elements[LO_GATE_BIAS][0], "xdut.g0")
        self.assertNotIn(LO_GATE_BIAS, noise.switches(elements))

    def test_gate_net_without_switches(self):
        elements = noise.read_listing(CASES / "listing_schematic.txt")
        for name in ("n.xdut.xcore.xqp.xm270.nsg13_lv_nmos", "n.xdut.xcore.xqn.xm270.nsg13_lv_nmos"):
            elements[name][1] = "xdut.xcore.g270_inner"
        with self.assertRaises(NoiseError):
            noise.switches(elements)

    def test_missing_listing(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(NoiseError):
                noise.read_listing(Path(folder) / "netlist.txt")

    def test_listing_without_elements(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "netlist.txt"
            path.write_text("Error: no circuit loaded\n")
            with self.assertRaises(NoiseError):
                noise.read_listing(path)


class Split(unittest.TestCase):
    def test_groups(self):
        source, front, back = noise.split_devices(
            {"rrfp": 1.0, "rrfn": 2.0, PAIR: 4.0, GATE_BIAS: 8.0, SWITCH: 16.0, LOAD: 32.0, "rif": 64.0,
             TAIL: 128.0, LO_GATE_BIAS: 256.0, "rlo180": 512.0}, set(SWITCHES))
        self.assertEqual((source, front, back), (3.0, 908.0, 112.0))

    def test_flat_core_groups(self):
        flat = {"n.xdut.xcore.x16.nsg13_lv_nmos": 1.0, "n.xdut.xcore.x8.nsg13_lv_nmos": 2.0, "rrfp": 4.0}
        switch_names = noise.switches(noise.read_listing(CASES / "listing_flat_core.txt"))
        self.assertEqual(noise.split_devices(flat, switch_names), (4.0, 2.0, 1.0))

    def test_unknown_device(self):
        with self.assertRaises(NoiseError):
            noise.split_devices({"rrfp": 1.0, "n.xother.xm1.nsg13_lv_nmos": 0.1}, set(SWITCHES))


class Running(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.columns = running_columns(delay_deg=5.04)

    def test_gain(self):
        self.assertAlmostEqual(noise.conversion_gain(self.columns), GAIN, places=6)

    def test_lo_phase(self):
        self.assertAlmostEqual(math.degrees(noise.lo_phase(self.columns)), THETA_DEG, places=4)

    def test_lo_order(self):
        with self.assertRaises(NoiseError):
            noise.lo_phase(running_columns(lo_order=(0, 2, 1, 3)))

    def test_delay(self):
        # 5.04 deg of the LO is 5 ps late; the fit is on a 0.25 deg grid
        figures, failures = noise.comparison(held_states(), self.columns)
        self.assertAlmostEqual(figures["delay_ps"], 5.0, delta=0.3)
        self.assertLess(figures["split_error_worst"], 0.01)
        self.assertLess(figures["vds_error_worst_mv"], 1.0)
        self.assertEqual(failures, [])

    def test_worst_vds_either_order(self):
        figures, failures = noise.comparison(held_states({(2, "vds_p"): 0.030, (5, "vds_n"): -0.025}), self.columns)
        self.assertAlmostEqual(figures["vds_error_worst_mv"], 30.0, delta=0.5)
        self.assertEqual(figures["vds_error_phase_deg"], 22.5)
        figures, failures = noise.comparison(held_states({(2, "vds_p"): 0.025, (5, "vds_n"): -0.030}), self.columns)
        self.assertAlmostEqual(figures["vds_error_worst_mv"], 30.0, delta=0.5)
        self.assertEqual(figures["vds_error_phase_deg"], 56.25)
        self.assertEqual(failures, [])

    def test_worst_split_either_order(self):
        # at the crest and at the far end the split is flat, so no delay can take the offset away
        offsets = {(0, "i_pa"): 0.06 * QUAD_CURRENT, (0, "i_pb"): -0.06 * QUAD_CURRENT,
                   (7, "i_nb"): 0.04 * QUAD_CURRENT, (7, "i_na"): -0.04 * QUAD_CURRENT}
        figures, _ = noise.comparison(held_states(offsets), self.columns)
        self.assertAlmostEqual(figures["split_error_worst"], 0.06, delta=0.003)
        self.assertEqual(figures["split_error_phase_deg"], 0.0)
        swapped = {(0, "i_pa"): 0.04 * QUAD_CURRENT, (0, "i_pb"): -0.04 * QUAD_CURRENT,
                   (7, "i_nb"): 0.06 * QUAD_CURRENT, (7, "i_na"): -0.06 * QUAD_CURRENT}
        figures, _ = noise.comparison(held_states(swapped), self.columns)
        self.assertAlmostEqual(figures["split_error_worst"], 0.06, delta=0.003)
        self.assertEqual(figures["split_error_phase_deg"], 78.75)

    def test_split_failure(self):
        offsets = {(0, "i_pa"): 0.15 * QUAD_CURRENT, (0, "i_pb"): -0.15 * QUAD_CURRENT}
        _, failures = noise.comparison(held_states(offsets), self.columns)
        self.assertEqual(len(failures), 1)
        self.assertIn("phase 0 deg, quad P", failures[0])

    def test_vds_failure(self):
        _, failures = noise.comparison(held_states({(6, "vds_n"): 0.040}), self.columns)
        self.assertEqual(len(failures), 1)
        self.assertIn("phase 67.5 deg, half N", failures[0])

    def test_quiet_source(self):
        columns = dict(self.columns, vsource=[0.0] * len(self.columns["time"]))
        with self.assertRaises(NoiseError):
            noise.conversion_gain(columns)

    def test_no_conversion(self):
        with self.assertRaises(NoiseError):
            noise.conversion_gain(dict(self.columns, vif=[0.0] * len(self.columns["time"])))

    def test_dead_quad(self):
        columns = dict(self.columns, i_na=[0.0] * len(self.columns["time"]), i_nb=[0.0] * len(self.columns["time"]))
        with self.assertRaises(NoiseError):
            noise.fold(columns, math.radians(THETA_DEG))


class Main(unittest.TestCase):
    def test_prints_figure(self):
        # F = 2.0 + 2.43903 at Gc = 0.8, as in Figure.test_known_answer
        with tempfile.TemporaryDirectory() as folder:
            code, out, err = run_main(write_run(folder))
        self.assertEqual(code, 0, err)
        figures = printed(out)
        self.assertAlmostEqual(figures["nf_dsb_db"], 6.47289, places=4)
        self.assertAlmostEqual(figures["f_rf"], 2.0, places=5)
        self.assertAlmostEqual(figures["gc"], 0.8, places=5)
        self.assertAlmostEqual(figures["delay_ps"], 1.8 / 360 / 2.8e9 * 1e12, delta=0.3)
        for name in ("split_error_worst", "split_error_phase_deg", "vds_error_worst_mv", "vds_error_phase_deg"):
            self.assertIn(name, figures)

    def test_flat_core(self):
        # the same noise under the extracted core's device names
        names = dict(zip(SWITCHES, (f"n.xdut.xcore.x{number}.nsg13_lv_nmos" for number in (16, 10, 26, 22, 0, 20, 12, 4))))
        renamed = [{names.get(name, name): power for name, power in devices.items()} for devices in IF_PHASES]
        flat = [dict(devices, **{f"n.xdut.xcore.x{number}.nsg13_lv_nmos": 0.0 for number in (1, 5, 11, 13, 17, 21, 23, 27)})
                for devices in renamed]
        rf = {names.get(name, name): power for name, power in RF_DEVICES.items()}
        rf.update({f"n.xdut.xcore.x{number}.nsg13_lv_nmos": 0.0 for number in (1, 5, 11, 13, 17, 21, 23, 27)})
        with tempfile.TemporaryDirectory() as folder:
            code, out, err = run_main(write_run(folder, listing="listing_flat_core.txt", rf=rf, phases=flat))
        self.assertEqual(code, 0, err)
        self.assertAlmostEqual(printed(out)["nf_dsb_db"], 6.47289, places=4)

    def test_failed_phase_voids_figure(self):
        with tempfile.TemporaryDirectory() as folder:
            code, out, err = run_main(write_run(folder, states=held_states({(3, "vds_p"): 0.050})))
        self.assertEqual(code, 1)
        figures = printed(out)
        self.assertNotIn("nf_dsb_db", figures)
        self.assertAlmostEqual(figures["vds_error_worst_mv"], 50.0, delta=0.5)
        self.assertEqual(figures["vds_error_phase_deg"], 33.75)
        self.assertIn("phase 33.75 deg, half P", err)


class Inputs(unittest.TestCase):
    def failing(self, prepare):
        with tempfile.TemporaryDirectory() as folder:
            prepare(Path(folder))
            code, out, err = run_main(folder)
        self.assertEqual(code, 1)
        self.assertNotIn("nf_dsb_db", out)
        self.assertIn("error:", err)

    def test_no_files(self):
        self.failing(lambda folder: None)

    def test_no_running_transient(self):
        self.failing(lambda folder: (write_run(folder) / "running.dat").unlink())

    def test_no_held_phase(self):
        self.failing(lambda folder: (write_run(folder) / "held_5.txt").unlink())

    def test_held_value_garbled(self):
        def prepare(folder):
            path = write_run(folder) / "held_2.txt"
            path.write_text(path.read_text().replace("vds_n = ", "vds_n = x"))
        self.failing(prepare)

    def test_held_value_missing(self):
        def prepare(folder):
            path = write_run(folder) / "held_4.txt"
            path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if not line.startswith("i_nb")))
        self.failing(prepare)

    def test_held_phase_out_of_place(self):
        def prepare(folder):
            write_run(folder)
            (folder / "held_1.txt").replace(folder / "spare.txt")
            (folder / "held_2.txt").replace(folder / "held_1.txt")
            (folder / "spare.txt").replace(folder / "held_2.txt")
        self.failing(prepare)

    def test_no_listing(self):
        self.failing(lambda folder: (write_run(folder) / "netlist.txt").unlink())

    def test_no_if_phase(self):
        self.failing(lambda folder: (write_run(folder) / "noise_if_7.raw").unlink())

    def test_truncated_raw(self):
        def prepare(folder):
            path = write_run(folder) / "noise_if_3.raw"
            path.write_text(path.read_text().rsplit("\t", 3)[0])
        self.failing(prepare)

    def test_value_not_a_number(self):
        def prepare(folder):
            path = write_run(folder) / "noise_rf.raw"
            lines = path.read_text().split("\n")
            lines[-4] = "\tabc"
            path.write_text("\n".join(lines))
        self.failing(prepare)

    def test_operating_point_in_place_of_noise(self):
        def prepare(folder):
            path = write_run(folder) / "noise_if_0.raw"
            path.write_text(path.read_text().replace("onoise_", "v_"))
        self.failing(prepare)

    def test_source_left_out_of_rf_run(self):
        devices = {name: power for name, power in RF_DEVICES.items() if not name.startswith("rrf")}
        self.failing(lambda folder: write_run(folder, rf=devices))

    def test_running_transient_garbled(self):
        def prepare(folder):
            path = write_run(folder) / "running.dat"
            lines = path.read_text().split("\n")
            lines[9000] = lines[9000].replace("e", "x", 1)
            path.write_text("\n".join(lines))
        self.failing(prepare)


if __name__ == "__main__":
    unittest.main()
