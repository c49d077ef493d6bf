import contextlib
import io
import math
import tempfile
import unittest
from pathlib import Path
from unittest import mock

from luzsh_measure import __main__ as cli
from luzsh_measure import rx
from luzsh_measure.waveform import MeasureError

from test_iq import conv_columns
from test_measure import samples, write

STEP = 5e-12
OMEGA_LO = 2 * math.pi * rx.LO_HZ


def gate_columns(lags=None, amplitudes=None, thirds=None):
    """The eight gate nets at 0.6 V, with extra lags in degrees, amplitudes and third-harmonic fractions by net."""
    columns = {}
    for net in rx.NETS:
        lag = math.radians(net + (lags or {}).get(net, 0.0) + 20)
        amplitude = (amplitudes or {}).get(net, 0.4)
        third = (thirds or {}).get(net, 0.0)

        def wave(moment):
            return 0.6 + amplitude * (math.cos(OMEGA_LO * moment - lag) + third * math.cos(3 * (OMEGA_LO * moment - lag)))

        columns["time"], columns[f"g{net}"] = samples(30e-9, wave, STEP)
    return columns


def quiet_columns(swings, tail=1.0e-3):
    """Outputs with a kick before the window and the given swings in it, and the generator's current."""
    time = [1.010e-6 + index * STEP for index in range(3201)]
    columns = {"time": time}
    for net in rx.NETS:
        swing = swings.get(net, 0.0)
        columns[f"p{net}"] = [0.6 + (0.05 if moment < 1.013e-6 else 0.0) + (swing if 1.02e-6 < moment < 1.021e-6 else 0.0)
                              for moment in time]
    columns["igen"] = [0.2e-3 if moment < 1.014e-6 else tail for moment in time]
    return columns


def write_final(folder, text="igen = 1.020000e-03"):
    (Path(folder) / "rx_quiet_final.txt").write_text(f"Note: No compatibility mode selected!\n\nCircuit: rx_quiet\n{text}\n")


def run(folder, bench):
    with mock.patch.dict("os.environ", {"SIGNOFF_DIR": folder}), contextlib.redirect_stderr(io.StringIO()), \
            contextlib.redirect_stdout(io.StringIO()) as out:
        status = cli.main(["luzsh_measure", bench])
    return status, out.getvalue()


class Benches(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def test_conv_as_the_pair(self):
        write(self.folder, "rx_conv.dat", conv_columns(0.02, 0.021, 91.0))
        figures = rx.rx_conv(Path(self.folder))
        self.assertAlmostEqual(figures["gain_i_db"], 20 * math.log10(2), places=4)
        self.assertAlmostEqual(figures["iq_gain_error_db"], 20 * math.log10(1.05), places=4)
        self.assertAlmostEqual(figures["iq_phase_error_deg"], 1.0, places=4)
        self.assertAlmostEqual(figures["gate_q_mv"], 440, places=2)

    def test_phase_errors(self):
        # the 0/180 pair lags 0.3 degrees itself, and net 90 and net 270 split the pair's 0.7
        write(self.folder, "rx_phase.dat", gate_columns({0: 0.3, 180: 0.3, 90: 1.1, 270: 0.9, 45: -0.1, 225: -0.1, 135: 0.3, 315: 0.3}))
        figures = rx.rx_phase(Path(self.folder))
        self.assertAlmostEqual(figures["phase_45_deg"], -0.4, places=6)
        self.assertAlmostEqual(figures["phase_90_deg"], 0.7, places=6)
        self.assertAlmostEqual(figures["phase_135_deg"], 0.0, places=6)
        self.assertAlmostEqual(figures["phase_error_deg"], 0.7, places=6)

    def test_phase_error_picks_the_worst_in_both_orders(self):
        for lags in ({90: 0.7, 270: 0.7, 45: -0.4, 225: -0.4}, {90: 0.4, 270: 0.4, 45: -0.7, 225: -0.7}):
            with self.subTest(lags=lags):
                write(self.folder, "rx_phase.dat", gate_columns(lags))
                self.assertAlmostEqual(rx.rx_phase(Path(self.folder))["phase_error_deg"], 0.7, places=6)

    def test_swapped_nets_read_half_a_turn(self):
        columns = gate_columns()
        columns["g90"], columns["g270"] = columns["g270"], columns["g90"]
        write(self.folder, "rx_phase.dat", columns)
        figures = rx.rx_phase(Path(self.folder))
        self.assertAlmostEqual(abs(figures["phase_90_deg"]), 180, places=6)
        self.assertAlmostEqual(figures["phase_45_deg"], 0.0, places=6)

    def test_amplitudes_and_third_harmonic_in_both_orders(self):
        for first, last in ((0, 315), (315, 0)):
            with self.subTest(first=first):
                write(self.folder, "rx_phase.dat", gate_columns(amplitudes={first: 0.35, last: 0.45}, thirds={first: 0.04, last: 0.02}))
                figures = rx.rx_phase(Path(self.folder))
                self.assertAlmostEqual(figures["amp_min_mv"], 350, places=4)
                self.assertAlmostEqual(figures["amp_max_mv"], 450, places=4)
                self.assertAlmostEqual(figures["h3_pct"], 4.0, places=4)

    def test_phase_file_faults(self):
        flat = gate_columns(amplitudes={225: 0.0})
        short = gate_columns()
        del short["g315"]
        for columns in (flat, short):
            write(self.folder, "rx_phase.dat", columns)
            with self.assertRaises(MeasureError):
                rx.rx_phase(Path(self.folder))
        (Path(self.folder) / "rx_phase.dat").write_text("time g0 g45\n0 1 2\n1e-12 1 x\n2e-12 1 2\n")
        with self.assertRaises(MeasureError):
            rx.rx_phase(Path(self.folder))

    def test_idle(self):
        # 1 mV at 5.6 GHz and 2 mV at 2.8 GHz into 100 ohm are -53.0 and -47.0 dBm
        time, vrf = samples(60e-9, lambda t: 1e-3 * math.cos(2 * OMEGA_LO * t) + 2e-3 * math.sin(OMEGA_LO * t), STEP)
        columns = {"time": time, "vrf": vrf, "vifi": [0.004] * len(time), "vifq": [-0.002] * len(time),
                   "isupply": [9.0e-3] * len(time), "igen": [2.5e-3] * len(time)}
        write(self.folder, "rx_idle.dat", columns)
        figures = rx.rx_idle(Path(self.folder))
        self.assertAlmostEqual(figures["leak_dbm"], 10 * math.log10(5e-9 / 1e-3), places=4)
        self.assertAlmostEqual(figures["leak_lo_dbm"], 10 * math.log10(2e-8 / 1e-3), places=4)
        self.assertAlmostEqual(figures["offset_i_mv"], 4.0, places=6)
        self.assertAlmostEqual(figures["offset_q_mv"], -2.0, places=6)
        self.assertAlmostEqual(figures["idd_ma"], 9.0, places=6)
        self.assertAlmostEqual(figures["idd_gen_ma"], 2.5, places=6)
        self.assertAlmostEqual(figures["idd_pair_ma"], 6.5, places=6)

        # supplies that cannot be
        for supply, generator in ((9.0e-3, 0.0), (2.0e-3, 2.5e-3), (-1e-3, -2e-3)):
            with self.subTest(supply=supply, generator=generator):
                write(self.folder, "rx_idle.dat", dict(columns, isupply=[supply] * len(time), igen=[generator] * len(time)))
                with self.assertRaises(MeasureError):
                    rx.rx_idle(Path(self.folder))

    def test_quiet(self):
        for first, last in ((0, 315), (315, 0)):
            with self.subTest(first=first):
                write(self.folder, "rx_quiet.dat", quiet_columns({first: 0.003, last: 0.001}))
                write_final(self.folder)
                figures = rx.rx_quiet(Path(self.folder))
                self.assertAlmostEqual(figures["quiet_mv"], 3.0, places=6)
                self.assertAlmostEqual(figures["tail_ratio"], 1.0 / 1.02, places=6)

    def test_quiet_final_file_faults(self):
        write(self.folder, "rx_quiet.dat", quiet_columns({}))
        for text in ("", "igen = 1.02e-3\nigen = 1.02e-3", "igen = x", "igen = -1e-3"):
            with self.subTest(text=text):
                write_final(self.folder, text)
                with self.assertRaises(MeasureError):
                    rx.rx_quiet(Path(self.folder))
        (Path(self.folder) / "rx_quiet_final.txt").unlink()
        with self.assertRaises(MeasureError):
            rx.rx_quiet(Path(self.folder))

    def test_bias_not_started_prints_nothing(self):
        write(self.folder, "rx_quiet.dat", quiet_columns({0: 0.003}, tail=0.51e-3))
        write_final(self.folder)
        with self.assertRaisesRegex(MeasureError, "not started"):
            rx.rx_quiet(Path(self.folder))
        self.assertEqual(run(self.folder, "rx_quiet"), (1, ""))

        write(self.folder, "rx_quiet.dat", quiet_columns({0: 0.003}))
        status, out = run(self.folder, "rx_quiet")
        self.assertEqual(status, 0)
        self.assertIn("quiet_mv = 3", out)

    def test_no_files(self):
        for bench in ("rx_conv", "rx_phase", "rx_idle", "rx_quiet"):
            with self.subTest(bench=bench):
                self.assertEqual(run(self.folder, bench), (1, ""))


if __name__ == "__main__":
    unittest.main()
