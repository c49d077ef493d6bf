import math
import tempfile
import unittest
from pathlib import Path

import numpy

from luzsh_measure.waveform import read_wrdata
from luzsh_model.blocks import LO_HZ, PHASES, lo_gates
from luzsh_model.rx_lo import RxLoError, channel_terms, phase_errors

from test_measure import write
from test_rx import gate_columns


def gate_file(folder, lags, amplitudes):
    write(folder, "rx_phase.dat", gate_columns(lags, amplitudes))
    return read_wrdata(Path(folder) / "rx_phase.dat")


class ChannelTerms(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def test_known_terms(self):
        # g90 lags 1 degree late and is 20 mV high; the common lag (0.25 degree) comes out
        data = gate_file(self.folder, {90: 1.0}, {0: 0.44, 90: 0.46, 180: 0.44, 270: 0.44})
        found = channel_terms(data, "I")
        self.assertAlmostEqual(found["a_lo"], 0.445, delta=1e-6)
        expected = {"delta_a_lo_0": 0.44 / 0.445 - 1, "delta_a_lo_90": 0.46 / 0.445 - 1,
                    "delta_phase_lo_0": math.radians(0.25), "delta_phase_lo_90": math.radians(-0.75),
                    "delta_phase_lo_180": math.radians(0.25)}
        for name, value in expected.items():
            with self.subTest(name=name):
                self.assertAlmostEqual(found[name], value, delta=1e-6)

    def test_q_nets_on_the_model_phases(self):
        data = gate_file(self.folder, {225: 2.0}, {315: 0.5})
        found = channel_terms(data, "Q")
        self.assertAlmostEqual(found["delta_phase_lo_180"], math.radians(-1.5), delta=1e-6)
        self.assertAlmostEqual(found["delta_a_lo_270"], 0.5 / 0.425 - 1, delta=1e-6)
        self.assertAlmostEqual(found["delta_phase_lo_0"], math.radians(0.5), delta=1e-6)

    def test_model_gates_rebuild_the_nets(self):
        # the model's own gate law with these terms, shifted by the common phase
        lags = {0: 0.3, 90: -0.8, 180: 1.2, 270: 0.4}
        amplitudes = {0: 0.43, 90: 0.45, 180: 0.44, 270: 0.47}
        data = gate_file(self.folder, lags, amplitudes)
        found = channel_terms(data, "I")
        time = numpy.array(data["time"])
        model = lo_gates(time, found, -found["reference"] / (2 * math.pi * LO_HZ))
        for index, phase in enumerate(PHASES):
            with self.subTest(phase=phase):
                net = numpy.array(data[f"g{phase}"]) - 0.6
                self.assertLess(numpy.max(numpy.abs(model[index] - net)), 1e-6)


class PhaseErrors(unittest.TestCase):
    def test_largest_found(self):
        folder = tempfile.mkdtemp()
        for number, error in ((1, 0.21), (2, 0.48), (3, 0.30)):
            sample = Path(folder) / f"tt_sample_{number}"
            sample.mkdir()
            (sample / "post.log").write_text(f"amp_min_mv = 430.1\nphase_error_deg = {error}\nh3_pct = 1.2\n")
        errors = phase_errors(folder)
        self.assertEqual(max(errors, key=errors.get), 2)

    def test_missing_figure_refused(self):
        folder = tempfile.mkdtemp()
        sample = Path(folder) / "tt_sample_4"
        sample.mkdir()
        (sample / "post.log").write_text("amp_min_mv = 430.1\n")
        with self.assertRaisesRegex(RxLoError, "no phase_error_deg"):
            phase_errors(folder)


if __name__ == "__main__":
    unittest.main()
