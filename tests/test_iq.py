import cmath
import math
import tempfile
import unittest
from pathlib import Path
from unittest import mock

from luzsh_measure import iq
from luzsh_measure.waveform import MeasureError

from test_measure import samples, write

STEP = 5e-12


def image_rejection(ratio, degrees):
    cosine = math.cos(math.radians(degrees))
    return 10 * math.log10((1 + 2 * ratio * cosine + ratio ** 2) / (1 - 2 * ratio * cosine + ratio ** 2))


def conv_columns(amplitude_i, amplitude_q, q_lead_deg, rf=0.01, lo_hz=iq.LO_HZ):
    omega_if = 2 * math.pi * iq.IF_HZ
    lead = math.radians(q_lead_deg)
    rf_hz = 2 * lo_hz + iq.IF_HZ
    time, vifi = samples(150e-9, lambda t: amplitude_i * math.cos(omega_if * t + 0.3), STEP)
    _, vifq = samples(150e-9, lambda t: amplitude_q * math.cos(omega_if * t + 0.3 + lead), STEP)
    _, vrf = samples(150e-9, lambda t: rf * math.cos(2 * math.pi * rf_hz * t), STEP)
    _, vgi = samples(150e-9, lambda t: 0.45 * math.cos(2 * math.pi * lo_hz * t) + 0.6, STEP)
    _, vgq = samples(150e-9, lambda t: 0.44 * math.cos(2 * math.pi * lo_hz * t - math.pi / 4) + 0.6, STEP)
    return {"time": time, "vifi": vifi, "vifq": vifq, "vrf": vrf, "vgi": vgi, "vgq": vgq}


class Quadrature(unittest.TestCase):
    def test_known_pair(self):
        # I at 20 mV, Q 1 dB higher and leading by 92 degrees, 10 mV at the pins
        if_i = 0.02 * cmath.exp(0.7j)
        if_q = 0.02 * 10 ** (1 / 20) * cmath.exp(0.7j + 1j * math.radians(92))
        figures = iq.quadrature(if_i, if_q, 0.01)
        self.assertAlmostEqual(figures["gain_i_db"], 6.0206, places=3)
        self.assertAlmostEqual(figures["gain_q_db"], 7.0206, places=3)
        self.assertAlmostEqual(figures["gain_db"], 6.0206, places=3)
        self.assertAlmostEqual(figures["iq_gain_error_db"], 1.0, places=6)
        self.assertAlmostEqual(figures["iq_phase_error_deg"], 2.0, places=6)
        self.assertAlmostEqual(figures["irr_db"], image_rejection(10 ** (1 / 20), 2.0), places=6)
        self.assertAlmostEqual(figures["irr_db"], 24.4, delta=0.2)

    def test_unequal_gains_in_both_orders(self):
        strong, weak = 0.03, 0.02
        first = iq.quadrature(strong, weak * 1j, 0.01)
        second = iq.quadrature(weak, strong * 1j, 0.01)
        self.assertAlmostEqual(first["gain_db"], 20 * math.log10(2), places=6)
        self.assertAlmostEqual(second["gain_db"], first["gain_db"], places=9)
        self.assertAlmostEqual(first["iq_gain_error_db"], -second["iq_gain_error_db"], places=9)
        self.assertAlmostEqual(first["irr_db"], second["irr_db"], places=9)

    def test_swapped_channels_give_the_opposite_error(self):
        if_i = 0.02
        if_q = 0.02 * cmath.exp(1j * math.radians(93))
        straight = iq.quadrature(if_i, if_q, 0.01)
        swapped = iq.quadrature(if_q, if_i, 0.01)
        self.assertAlmostEqual(straight["iq_phase_error_deg"], 3.0, places=6)
        self.assertAlmostEqual(swapped["iq_phase_error_deg"], -3.0, places=6)
        self.assertAlmostEqual(swapped["irr_db"], -straight["irr_db"], places=6)
        self.assertGreater(straight["irr_db"], 25)

    def test_lagging_q_reads_as_image(self):
        # Q lagging by 90 degrees is the image's sense: exact quadrature, the wanted tone rejected
        figures = iq.quadrature(0.02, -0.021j, 0.01)
        self.assertAlmostEqual(figures["iq_phase_error_deg"], 0.0, places=6)
        self.assertLess(figures["irr_db"], -30)

    def test_matched_channels_have_no_finite_rejection(self):
        with self.assertRaises(MeasureError):
            iq.quadrature(0.02, 0.02j, 0.01)

    def test_missing_signal_fails(self):
        with self.assertRaises(MeasureError):
            iq.quadrature(0.02, 0.0, 0.01)
        with self.assertRaises(MeasureError):
            iq.quadrature(0.02, 0.02j, 0.0)


class Benches(unittest.TestCase):
    def test_conv_file(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "iq_conv.dat", conv_columns(0.02, 0.021, 91.0))
            figures = iq.iq_conv(Path(folder))
        self.assertAlmostEqual(figures["gain_i_db"], 20 * math.log10(2), places=4)
        self.assertAlmostEqual(figures["iq_gain_error_db"], 20 * math.log10(1.05), places=4)
        self.assertAlmostEqual(figures["iq_phase_error_deg"], 1.0, places=4)
        self.assertAlmostEqual(figures["gate_i_mv"], 450, places=2)
        self.assertAlmostEqual(figures["gate_q_mv"], 440, places=2)

    def test_lo_from_a_band_sweep(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "iq_conv.dat", conv_columns(0.02, 0.02, 90.5, lo_hz=2.58e9))
            with mock.patch.dict("os.environ", {"SIGNOFF_LO_FREQ": "2580000000.0"}):
                figures = iq.iq_conv(Path(folder))
            with mock.patch.dict("os.environ", {"SIGNOFF_LO_FREQ": "2.58g"}), self.assertRaises(MeasureError):
                iq.iq_conv(Path(folder))
        self.assertAlmostEqual(figures["gain_i_db"], 20 * math.log10(2), places=4)
        self.assertAlmostEqual(figures["gate_i_mv"], 450, places=2)

    def test_conv_file_missing_column_fails(self):
        columns = conv_columns(0.02, 0.021, 91.0)
        del columns["vifq"]
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "iq_conv.dat", columns)
            with self.assertRaises(MeasureError):
                iq.iq_conv(Path(folder))

    def test_conv_file_garbled_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "iq_conv.dat").write_text("time vifi vifq vrf vgi vgq\n0 1 2 x 4 5\n1e-12 1 2 3 4 5\n2e-12 1 2 3 4 5\n")
            with self.assertRaises(MeasureError):
                iq.iq_conv(Path(folder))

    def test_no_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(MeasureError):
                iq.iq_conv(Path(folder))
            with self.assertRaises(MeasureError):
                iq.iq_idle(Path(folder))

    def test_idle_file(self):
        omega_leak = 2 * math.pi * iq.LEAK_HZ
        time, vifi = samples(60e-9, lambda t: 0.004, STEP)
        _, vifq = samples(60e-9, lambda t: -0.002, STEP)
        # 1 mV at 5.6 GHz into 100 ohm is 5 nW, -53.0 dBm
        _, vrf = samples(60e-9, lambda t: 1e-3 * math.cos(omega_leak * t), STEP)
        _, isupply = samples(60e-9, lambda t: 6.2e-3, STEP)
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "iq_idle.dat", {"time": time, "vifi": vifi, "vifq": vifq, "vrf": vrf, "isupply": isupply})
            figures = iq.iq_idle(Path(folder))
        self.assertAlmostEqual(figures["offset_i_mv"], 4.0, places=6)
        self.assertAlmostEqual(figures["offset_q_mv"], -2.0, places=6)
        self.assertAlmostEqual(figures["leak_dbm"], 10 * math.log10(5e-9 / 1e-3), places=4)
        self.assertAlmostEqual(figures["idd_ma"], 6.2, places=6)


if __name__ == "__main__":
    unittest.main()
