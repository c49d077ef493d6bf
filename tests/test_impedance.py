import cmath
import contextlib
import io
import math
import os
import tempfile
import unittest
from pathlib import Path

from luzsh_measure import impedance
from luzsh_measure.waveform import MeasureError

STEP = 2e-12
RF_HZ = 5.61e9
LO_HZ = 2.8e9
IMPEDANCE = 104 - 138j


def cosine(phasor, frequency):
    return lambda t: abs(phasor) * math.cos(2 * math.pi * frequency * t + cmath.phase(phasor))


def write(folder, name, columns, stop=150e-9):
    time = [index * STEP for index in range(round(stop / STEP) + 1)]
    names = ["time"] + list(columns)
    lines = [" ".join(names)]
    for moment in time:
        lines.append(" ".join(f"{value:.9e}" for value in [moment] + [function(moment) for function in columns.values()]))
    (Path(folder) / name).write_text("\n".join(lines) + "\n")


def pins(voltage=0.02, common_current=0.0, lo=0.4):
    """Columns of rf_input.dat for a balanced drive into IMPEDANCE, with an LO on the gate net
    and its second harmonic on the pins as the mixer would leave them."""
    current = voltage / IMPEDANCE
    ripple = cosine(1e-4, 2 * LO_HZ)
    return {"vrf": lambda t: cosine(voltage, RF_HZ)(t) + ripple(t),
            "irfp": lambda t: cosine(current, RF_HZ)(t) + cosine(common_current, RF_HZ)(t),
            "irfn": lambda t: cosine(-current, RF_HZ)(t) + cosine(common_current, RF_HZ)(t),
            "vg": lambda t: 0.6 + cosine(lo, LO_HZ)(t)}


def run(folder, bench="rf_input"):
    out, err = io.StringIO(), io.StringIO()
    previous = os.environ.get("SIGNOFF_DIR")
    os.environ["SIGNOFF_DIR"] = folder
    try:
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            status = impedance.main(["impedance", bench])
    finally:
        if previous is None:
            del os.environ["SIGNOFF_DIR"]
        else:
            os.environ["SIGNOFF_DIR"] = previous
    figures = dict(line.split(" = ") for line in out.getvalue().splitlines())
    return status, {name: float(value) for name, value in figures.items()}, err.getvalue()


class Phasors(unittest.TestCase):
    def test_balanced_drive(self):
        self.assertAlmostEqual(impedance.differential_impedance(0.02, 0.02 / IMPEDANCE, -0.02 / IMPEDANCE), IMPEDANCE, places=9)

    def test_common_mode_current_ignored(self):
        found = impedance.differential_impedance(0.02, 0.02 / IMPEDANCE + 1e-3j, -0.02 / IMPEDANCE + 1e-3j)
        self.assertAlmostEqual(found, IMPEDANCE, places=9)

    def test_no_current_refused(self):
        with self.assertRaises(MeasureError):
            impedance.differential_impedance(0.02, 1e-3, 1e-3)


class Bench(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def test_known_impedance(self):
        write(self.folder, "rf_input.dat", pins(common_current=2e-5j))
        status, figures, _ = run(self.folder)
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["z_re_ohm"], 104.0, delta=0.05)
        self.assertAlmostEqual(figures["z_im_ohm"], -138.0, delta=0.05)
        admittance = 1 / IMPEDANCE
        self.assertAlmostEqual(figures["r_par_ohm"], 1 / admittance.real, delta=0.1)
        self.assertAlmostEqual(figures["c_par_ff"], 1e15 * admittance.imag / (2 * math.pi * RF_HZ), delta=0.1)
        self.assertAlmostEqual(figures["gate_mv"], 400.0, delta=0.01)

    def test_pair_gates(self):
        columns = pins()
        columns["vgi"] = columns.pop("vg")
        columns["vgq"] = cosine(0.3, LO_HZ)
        write(self.folder, "iq_rf_input.dat", columns)
        status, figures, _ = run(self.folder, "iq_rf_input")
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["z_im_ohm"], -138.0, delta=0.05)
        self.assertAlmostEqual(figures["gate_i_mv"], 400.0, delta=0.01)
        self.assertAlmostEqual(figures["gate_q_mv"], 300.0, delta=0.01)

    def test_missing_current_fails(self):
        columns = pins()
        del columns["irfn"]
        write(self.folder, "rf_input.dat", columns)
        status, figures, message = run(self.folder)
        self.assertEqual(status, 1)
        self.assertEqual(figures, {})
        self.assertIn("irfn", message)

    def test_missing_file_fails(self):
        status, figures, _ = run(self.folder)
        self.assertEqual(status, 1)
        self.assertEqual(figures, {})

    def test_garbled_file_fails(self):
        write(self.folder, "rf_input.dat", pins(), stop=2e-9)
        path = Path(self.folder) / "rf_input.dat"
        lines = path.read_text().splitlines()
        lines[100] = lines[100].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
        status, figures, message = run(self.folder)
        self.assertEqual(status, 1)
        self.assertEqual(figures, {})
        self.assertIn("not numbers", message)

    def test_short_run_fails(self):
        write(self.folder, "rf_input.dat", pins(), stop=100e-9)
        status, figures, _ = run(self.folder)
        self.assertEqual(status, 1)
        self.assertEqual(figures, {})

    def test_unknown_bench(self):
        with contextlib.redirect_stderr(io.StringIO()):
            self.assertEqual(impedance.main(["impedance", "conv"]), 2)


if __name__ == "__main__":
    unittest.main()
