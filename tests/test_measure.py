import contextlib
import io
import math
import os
import tempfile
import unittest
from pathlib import Path

from luzsh_measure import __main__ as cli
from luzsh_measure.waveform import MeasureError, dbm, mean, read_wrdata, tone

STEP = 5e-12


def samples(stop, function, step=STEP):
    time = [index * step for index in range(round(stop / step) + 1)]
    return time, [function(moment) for moment in time]


def write(folder, name, columns):
    names = list(columns)
    rows = zip(*columns.values())
    text = " ".join(names) + "\n" + "".join(" ".join(f"{value:.12e}" for value in row) + "\n" for row in rows)
    (Path(folder) / name).write_text(text)


class Tone(unittest.TestCase):
    def test_amplitude_and_phase(self):
        time, values = samples(150e-9, lambda t: 0.3 * math.cos(2 * math.pi * 10e6 * t) + 0.1)
        found = tone(time, values, 10e6, 50e-9, 150e-9)
        self.assertAlmostEqual(abs(found), 0.3, places=6)
        self.assertAlmostEqual(found.real, 0.3, places=6)

    def test_sign_and_quadrature(self):
        time, values = samples(150e-9, lambda t: -0.2 * math.sin(2 * math.pi * 10e6 * t))
        found = tone(time, values, 10e6, 50e-9, 150e-9)
        self.assertAlmostEqual(found.imag, 0.2, places=6)
        self.assertAlmostEqual(found.real, 0.0, places=6)

    def test_tones_kept_apart(self):
        time, values = samples(150e-9, lambda t: 0.01 * math.cos(2 * math.pi * 5.61e9 * t) + 0.5 * math.cos(2 * math.pi * 10e6 * t))
        self.assertAlmostEqual(abs(tone(time, values, 5.61e9, 50e-9, 150e-9)), 0.01, places=6)
        self.assertAlmostEqual(abs(tone(time, values, 10e6, 50e-9, 150e-9)), 0.5, places=6)

    def test_partial_periods_refused(self):
        time, values = samples(150e-9, math.sin)
        with self.assertRaises(MeasureError):
            tone(time, values, 10e6, 50e-9, 120e-9)

    def test_window_outside_run_refused(self):
        time, values = samples(100e-9, math.sin)
        with self.assertRaises(MeasureError):
            tone(time, values, 10e6, 50e-9, 150e-9)

    def test_uneven_samples_refused(self):
        time, values = samples(150e-9, math.sin)
        time[100] += STEP / 2
        with self.assertRaises(MeasureError):
            mean(time, values, 50e-9, 150e-9)


class Power(unittest.TestCase):
    def test_dbm(self):
        self.assertAlmostEqual(dbm(1e-3), 0.0)
        self.assertAlmostEqual(dbm(5e-9), -53.01, places=2)

    def test_floor(self):
        self.assertEqual(dbm(0.0), -270.0)

    def test_negative_power_refused(self):
        with self.assertRaises(MeasureError):
            dbm(-1e-9)


class Files(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def test_missing_file(self):
        with self.assertRaises(MeasureError):
            read_wrdata(Path(self.folder) / "absent.dat")

    def test_garbled_line(self):
        (Path(self.folder) / "bad.dat").write_text("time vif\n0 1\n1e-12 nan\n2e-12 x\n")
        with self.assertRaises(MeasureError):
            read_wrdata(Path(self.folder) / "bad.dat")

    def test_short_line(self):
        (Path(self.folder) / "bad.dat").write_text("time vif vrf\n0 1 2\n1e-12 1\n2e-12 1 2\n")
        with self.assertRaises(MeasureError):
            read_wrdata(Path(self.folder) / "bad.dat")

    def test_conv_gain(self):
        time, vif = samples(150e-9, lambda t: 0.04 * math.cos(2 * math.pi * 10e6 * t + 0.3))
        _, vrf = samples(150e-9, lambda t: 0.02 * math.sin(2 * math.pi * 5.61e9 * t))
        write(self.folder, "conv.dat", {"time": time, "vif": vif, "vrf": vrf})
        figures = cli.conv(Path(self.folder))
        self.assertAlmostEqual(figures["gain_db"], 20 * math.log10(2), places=4)

    def test_conv_gain_is_not_inverted(self):
        time, vif = samples(150e-9, lambda t: 0.01 * math.cos(2 * math.pi * 10e6 * t))
        _, vrf = samples(150e-9, lambda t: 0.04 * math.cos(2 * math.pi * 5.61e9 * t))
        write(self.folder, "conv.dat", {"time": time, "vif": vif, "vrf": vrf})
        self.assertAlmostEqual(cli.conv(Path(self.folder))["gain_db"], -20 * math.log10(4), places=4)

    def test_idle(self):
        time, vif = samples(60e-9, lambda t: -0.003 + 0.01 * math.cos(2 * math.pi * 5.6e9 * t))
        _, vrf = samples(60e-9, lambda t: 1e-3 * math.cos(2 * math.pi * 5.6e9 * t) + 0.02 * math.cos(2 * math.pi * 11.2e9 * t))
        _, supply = samples(60e-9, lambda t: 2.6e-3 + 1e-4 * math.sin(2 * math.pi * 2.8e9 * t))
        write(self.folder, "idle.dat", {"time": time, "vif": vif, "vrf": vrf, "isupply": supply})
        figures = cli.idle(Path(self.folder))
        self.assertAlmostEqual(figures["offset_mv"], -3.0, places=4)
        self.assertAlmostEqual(figures["leak_dbm"], -53.01, places=2)
        self.assertAlmostEqual(figures["idd_ma"], 2.6, places=4)

    def test_idle_without_supply_column(self):
        time, vif = samples(60e-9, lambda t: 0.0)
        write(self.folder, "idle.dat", {"time": time, "vif": vif, "vrf": vif})
        with self.assertRaises(MeasureError):
            cli.idle(Path(self.folder))

    def test_command_fails_without_data(self):
        os.environ["SIGNOFF_DIR"] = self.folder
        with contextlib.redirect_stderr(io.StringIO()), contextlib.redirect_stdout(io.StringIO()) as out:
            self.assertEqual(cli.main(["luzsh_measure", "conv"]), 1)
        self.assertNotIn("gain_db", out.getvalue())


if __name__ == "__main__":
    unittest.main()
