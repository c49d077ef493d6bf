import contextlib
import io
import math
import os
import tempfile
import unittest
from pathlib import Path

from luzsh_measure import noise
from luzsh_measure.noise import NoiseError

SWITCH = "n.xheld.xqp.xm0.nsg13_lv_nmos"
PAIR = "n.xheld.xgm.xmp1.nsg13_lv_nmos"
LOAD = "n.xheld.xload.xrp.nr1"
GATE_BIAS = "n.xheld.xrbp.nr1"
COIL = "r.xheld.xlsp.r1"
MIXER_SWITCH = "n.xdut.xqp.xm0.nsg13_lv_nmos"

# 4 k T0 R_S of the 100 ohm differential source at 290 K
SOURCE_PSD = 1.6015528e-18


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


RF_DEVICES = {"rhsp": 1e-22, "rhsn": 1e-22, PAIR: 0.6e-22, COIL: 0.3e-22, GATE_BIAS: 0.1e-22,
              SWITCH: 3e-22, LOAD: 1e-26, "rhif": 1e-26, MIXER_SWITCH: 0.0, "rrfp": 0.0}
IF_DEVICES = {SWITCH: 1e-18, LOAD: 2e-18, "rhif": 1e-18, GATE_BIAS: 1e-15, PAIR: 1e-17, "rhsp": 1e-19, MIXER_SWITCH: 0.0}


def write_run(folder, rf=None, intermediate=None, gain="gc = 8.000000e-01\n"):
    folder = Path(folder)
    (folder / "noise_rf.raw").write_text(raw_text(5.61e9, RF_DEVICES if rf is None else rf))
    (folder / "noise_if.raw").write_text(raw_text(1e6, IF_DEVICES if intermediate is None else intermediate))
    if gain is not None:
        (folder / "noise_gain.txt").write_text(gain)
    return folder


def run_main(folder):
    out, err = io.StringIO(), io.StringIO()
    previous = os.environ.get("SIGNOFF_DIR")
    os.environ["SIGNOFF_DIR"] = str(folder)
    try:
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            code = noise.main()
    finally:
        if previous is None:
            del os.environ["SIGNOFF_DIR"]
        else:
            os.environ["SIGNOFF_DIR"] = previous
    return code, out.getvalue(), err.getvalue()


class Figure(unittest.TestCase):
    def test_known_answer(self):
        # F_RF = (2 + 0.6 + 0.3 + 0.1) / 2 = 1.5; the switch's RF noise is not the front end's.
        # IF term = 4e-18 / (2 x 0.64 x 4 k T0 R_S) = 1.95123; the gate bias resistor's IF noise is left out.
        factor, rf_factor, if_term = noise.noise_factor(
            noise.contributions(*self.table(5.61e9, RF_DEVICES)), noise.contributions(*self.table(1e6, IF_DEVICES)), 0.8)
        self.assertAlmostEqual(rf_factor, 1.5, places=9)
        self.assertAlmostEqual(if_term, 4e-18 / (2 * 0.64 * SOURCE_PSD), places=5)
        self.assertAlmostEqual(if_term, 1.95123, places=4)
        self.assertAlmostEqual(10 * math.log10(factor), 5.37974, places=4)

    def test_gain_enters_squared(self):
        low = noise.noise_factor(noise.contributions(*self.table(5.61e9, RF_DEVICES)),
                                 noise.contributions(*self.table(1e6, IF_DEVICES)), 0.4)
        self.assertAlmostEqual(low[2], 4 * 1.95123, places=3)

    def test_main_prints_figure(self):
        with tempfile.TemporaryDirectory() as folder:
            code, out, _ = run_main(write_run(folder))
        self.assertEqual(code, 0)
        self.assertIn("nf_dsb_db = 5.37974\n", out)
        self.assertIn("f_rf = 1.5\n", out)

    def table(self, frequency, devices):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "noise.raw"
            path.write_text(raw_text(frequency, devices))
            names, rows = noise.read_raw(path)
        return names, rows[0]


class Contributions(unittest.TestCase):
    def read(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "noise.raw"
            path.write_text(text)
            names, rows = noise.read_raw(path)
        return noise.contributions(names, rows[0])

    def test_totals_not_parts(self):
        found = self.read(raw_text(1e6, {SWITCH: 2e-18, "rhif": 1e-18}))
        self.assertEqual(set(found), {SWITCH, "rhif"})
        self.assertAlmostEqual(found[SWITCH] / 1e-18, 2.0, places=9)
        self.assertAlmostEqual(found["rhif"] / 1e-18, 1.0, places=9)

    def test_listing_order(self):
        devices = {SWITCH: 2e-18, LOAD: 1e-18, "rhif": 3e-18}
        self.assertEqual(self.read(raw_text(1e6, devices)), self.read(raw_text(1e6, devices, reverse=True)))

    def test_total_that_does_not_add_up(self):
        with self.assertRaises(NoiseError):
            self.read(raw_text(1e6, {SWITCH: 2e-18, "rhif": 1e-18}, spectrum=2e-18))

    def test_not_a_noise_plot(self):
        text = raw_text(1e6, {SWITCH: 2e-18}).replace("onoise_spectrum", "v(out)")
        with self.assertRaises(NoiseError):
            self.read(text)


class Split(unittest.TestCase):
    def test_paths(self):
        self.assertEqual(noise.instance_path(SWITCH), ("xheld", "xqp", "xm0"))
        self.assertEqual(noise.instance_path(COIL), ("xheld", "xlsp"))
        self.assertEqual(noise.instance_path("rhsp"), ("rhsp",))

    def test_groups(self):
        source, front, back = noise.split_devices({"rhsp": 1.0, "rhsn": 2.0, PAIR: 4.0, GATE_BIAS: 8.0,
                                                   SWITCH: 16.0, LOAD: 32.0, "rhif": 64.0, MIXER_SWITCH: 0.0})
        self.assertEqual((source, front, back), (3.0, 12.0, 112.0))

    def test_noise_from_outside_the_held_top(self):
        with self.assertRaises(NoiseError):
            noise.split_devices({"rhsp": 1.0, MIXER_SWITCH: 0.1})

    def test_quiet_source(self):
        devices = dict(RF_DEVICES, rhsp=0.0, rhsn=0.0)
        with self.assertRaises(NoiseError):
            noise.noise_factor(devices, IF_DEVICES, 0.8)


class Inputs(unittest.TestCase):
    def failing(self, prepare):
        with tempfile.TemporaryDirectory() as folder:
            prepare(Path(folder))
            with self.assertRaises(NoiseError):
                noise.figures(Path(folder))
            code, out, err = run_main(folder)
        self.assertEqual(code, 1)
        self.assertNotIn("nf_dsb_db", out)
        self.assertIn("error:", err)

    def test_no_files(self):
        self.failing(lambda folder: None)

    def test_no_gain(self):
        self.failing(lambda folder: write_run(folder, gain=None))

    def test_gain_not_a_number(self):
        self.failing(lambda folder: write_run(folder, gain="gc = nan\n"))

    def test_gain_garbled(self):
        self.failing(lambda folder: write_run(folder, gain="gc = 0.8x\n"))

    def test_zero_gain(self):
        self.failing(lambda folder: write_run(folder, gain="gc = 0.000000e+00\n"))

    def test_negative_gain(self):
        self.failing(lambda folder: write_run(folder, gain="gc = -8.0e-01\n"))

    def test_truncated_raw(self):
        def prepare(folder):
            write_run(folder)
            path = folder / "noise_if.raw"
            path.write_text(path.read_text().rsplit("\t", 3)[0])
        self.failing(prepare)

    def test_value_not_a_number(self):
        def prepare(folder):
            write_run(folder)
            path = folder / "noise_rf.raw"
            lines = path.read_text().split("\n")
            lines[-4] = "\tabc"
            path.write_text("\n".join(lines))
        self.failing(prepare)

    def test_missing_variable_line(self):
        def prepare(folder):
            write_run(folder)
            path = folder / "noise_rf.raw"
            lines = path.read_text().split("\n")
            del lines[10]
            path.write_text("\n".join(lines))
        self.failing(prepare)

    def test_operating_point_in_place_of_noise(self):
        def prepare(folder):
            write_run(folder)
            path = folder / "noise_if.raw"
            path.write_text(path.read_text().replace("onoise_", "v_"))
        self.failing(prepare)

    def test_source_left_out_of_rf_run(self):
        devices = {name: power for name, power in RF_DEVICES.items() if not name.startswith("rhs")}
        self.failing(lambda folder: write_run(folder, rf=devices))


if __name__ == "__main__":
    unittest.main()
