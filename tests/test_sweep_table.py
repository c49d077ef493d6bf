import contextlib
import io
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "design"))

import sweep_table  # noqa: E402

FIGURES = "gain_i_db={:g}, gain_q_db={:g}, irr_db=48.2, iq_phase_error_deg=0.4, gate_i_mv=400, gate_q_mv=401"

LO_LOG = "\n".join([
    "rx_conv tt lo_amp=0.184 tstep=4e-12: " + FIGURES.format(-1.0, -1.1),
    "rx_conv tt lo_amp=0.368 tstep=4e-12: " + FIGURES.format(1.0, 0.9),
    "rx_conv tt lo_amp=0.583 tstep=4e-12: ngspice: timestep too small; see spec/rx_conv/tt_lo_amp_0.583_tstep_4e-12/run.log",
    "Not a sign-off. Configured netlists; runs in build/rx_lo_sweep/rx_conv/spec",
])


def run(argv):
    with contextlib.redirect_stdout(io.StringIO()) as out, contextlib.redirect_stderr(io.StringIO()) as errors:
        status = sweep_table.main(["sweep_table.py"] + argv)
    return status, out.getvalue(), errors.getvalue()


class Receiver(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())

    def test_lo_window_and_failed_run(self):
        log = self.folder / "rx_conv.log"
        log.write_text(LO_LOG)
        status, out, errors = run(["rx-lo-power", "--corners", "tt", "--amplitudes", "0.184,0.368,0.583",
                                   "--step", "4e-12", str(log)])
        self.assertEqual(status, 1)
        self.assertIn("window at tt: +0.0 dBm, edges -2.70 dBm to", out)
        self.assertIn("rx_conv tt lo_amp=0.583 tstep=4e-12", errors)

    def test_mismatch_from_the_run_folders(self):
        for sample, irr in [(1, 40.0), (2, 44.0), (3, 42.0)]:
            run_folder = self.folder / "spec" / "rx_conv" / f"tt_tstep_4e-12_sample_{sample}"
            run_folder.mkdir(parents=True)
            (run_folder / "post.log").write_text(f"gain_i_db = 1.2\ngain_q_db = 1.3\niq_gain_error_db = 0.1\n"
                                                 f"iq_phase_error_deg = -0.4\nirr_db = {irr}\n")
        status, out, _ = run(["rx-mismatch", "--samples", "3", "--corner", "tt", str(self.folder)])
        self.assertEqual(status, 0)
        self.assertIn("worst 40.0 dB (sample 1), mean 42.0 dB, sigma 2.00 dB", out)

        status, _, errors = run(["rx-mismatch", "--samples", "4", "--corner", "tt", str(self.folder)])
        self.assertEqual(status, 1)
        self.assertIn("rx_conv tt sample=4", errors)


if __name__ == "__main__":
    unittest.main()
