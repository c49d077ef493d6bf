import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "design"))

from datasheet_plots import ValuesError, read_lo_sweep, read_pair, read_rx_sweep, read_signoff, source  # noqa: E402

SIGNOFF = """row,where,value,unit,netlist
gain,tt,1.4086,dB,configured
gain,ss_hot,0.43,dB,configured
gain,ss_cold,0.84,dB,configured
gain,ff_cold,2.01,dB,configured
gain,ff_hot,0.96,dB,configured
offset,tt sample 2,-1.5,mV,configured
offset,tt sample 1,1.93,mV,configured
offset,"tt, 3sigma of 2 samples",-10.0,mV,configured
offset,"tt, 3sigma of 2 samples",10.4,mV,configured
leakage_mismatch,tt sample 1,-64.0,dBm,configured
leakage_mismatch,tt sample 2,-66.5,dBm,configured
leakage_mismatch,ss_hot sample 1,-61.2,dBm,configured
leakage_mismatch,ss_cold sample 1,-71.2,dBm,configured
leakage_mismatch,ff_cold sample 1,-68.0,dBm,configured
leakage_mismatch,ff_hot sample 1,-64.5,dBm,configured
iip2_worst,tt sample 1,101.0,dBm,configured
iip2_worst,tt sample 10,53.3802,dBm,configured
noise_figure,tt,12.921,dB,configured
"""

SWEEP = """row,where,value,unit,netlist
function_typ,tt lo_amp=0.5,1.98,dB,schematic
gain,tt lo_amp=0.632,2.40234,dB,schematic
gain,tt lo_amp=0.5,1.98462,dB,schematic
gain,ss_hot lo_amp=0.5,1.09667,dB,schematic
gain,ff_hot lo_amp=0.5,0.95573,dB,schematic
"""

PAIR = """row,where,value,unit,netlist
iq_gain,tt,1.56,dB,schematic
iq_image_rejection,tt,58.3,dB,schematic
iq_image_rejection,ss_hot,59.5,dB,schematic
iq_image_rejection,ss_cold,59.6,dB,schematic
iq_image_rejection,ff_cold,56.4,dB,schematic
iq_image_rejection,ff_hot,56.1,dB,schematic
iq_image_rejection_mismatch,tt sample 2,52.9,dB,schematic
iq_image_rejection_mismatch,tt sample 1,44.8,dB,schematic
"""

PAIR_SWEEP = """row,where,value,unit,netlist
iq_gain,tt lo_amp=0.87,1.56,dB,schematic
iq_gain,ss_hot lo_amp=0.87,0.57,dB,schematic
iq_gain,ff_hot lo_amp=0.632,-0.26,dB,schematic
iq_gain,ff_hot lo_amp=0.87,1.04,dB,schematic
iq_image_rejection,tt lo_amp=0.87,58.3,dB,schematic
"""

RX_SWEEP = """row,where,value,unit,netlist
rx_gain,tt lo_amp=0.368 tstep=4e-12,2.3,dB,schematic
rx_gain,tt lo_amp=0.184 tstep=4e-12,1.1,dB,schematic
rx_image_rejection,tt lo_amp=0.184 tstep=4e-12,50.5,dB,schematic
rx_image_rejection,tt lo_amp=0.368 tstep=4e-12,57.9,dB,schematic
rx_gain,ss_hot lo_amp=0.368 tstep=4e-12,0.7,dB,schematic
rx_image_rejection,ss_hot lo_amp=0.368 tstep=4e-12,52.2,dB,schematic
rx_gain,ff_hot lo_amp=0.368 tstep=4e-12,1.0,dB,schematic
rx_image_rejection,ff_hot lo_amp=0.368 tstep=4e-12,63.0,dB,schematic
"""


def values(figures):
    return [figure.value for figure in figures]


class Reading(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def write(self, text, name="values.csv"):
        path = Path(self.folder.name) / name
        path.write_text(text)
        return path

    def test_signoff_values(self):
        found = read_signoff(self.write(SIGNOFF))
        self.assertEqual({corner: values(chosen) for corner, chosen in found["gain"].items()},
                         {"tt": [1.4086], "ss_hot": [0.43], "ss_cold": [0.84], "ff_cold": [2.01], "ff_hot": [0.96]})
        self.assertEqual(values(found["leakage"]["tt"]), [-64.0, -66.5])
        self.assertEqual(values(found["leakage"]["ss_cold"]), [-71.2])
        # the statistic lines are left out, and the samples come in order
        self.assertEqual([(one.sample, one.value) for one in found["offset"]], [(1, 1.93), (2, -1.5)])
        self.assertEqual([(one.sample, one.value) for one in found["iip2"]], [(1, 101.0), (10, 53.3802)])
        self.assertEqual(source(found["offset"], "extracted"), "extracted")
        self.assertEqual(source(found["iip2"], "model"), "model")

    def test_lo_sweep_in_dbm(self):
        sweep, source = read_lo_sweep(self.write(SWEEP))
        self.assertEqual(source, "schematic")
        self.assertEqual([gain for _, gain in sweep["tt"]], [1.98462, 2.40234])
        self.assertAlmostEqual(sweep["tt"][0][0], -2.041, places=3)
        self.assertAlmostEqual(sweep["tt"][1][0], -0.0063, places=4)
        self.assertEqual(len(sweep["ss_hot"]), 1)

    def test_pair_values(self):
        found = read_pair(self.write(PAIR))
        self.assertEqual(values(found["irr"]["ff_hot"]), [56.1])
        self.assertEqual(values(found["irr_samples"]), [44.8, 52.9])
        sweep, _ = read_lo_sweep(self.write(PAIR_SWEEP, "sweep.csv"), "iq_gain")
        # 0.632 V from 50 ohm is -0.01 dBm available, 0.87 V is +2.77 dBm
        self.assertAlmostEqual(sweep["ff_hot"][0][0], -0.006, places=3)
        self.assertAlmostEqual(sweep["ff_hot"][1][0], 2.770, places=3)
        self.assertEqual([gain for _, gain in sweep["ff_hot"]], [-0.26, 1.04])

    def test_rx_sweep_in_differential_dbm(self):
        sweep, _ = read_rx_sweep(self.write(RX_SWEEP))
        (low, low_gain, low_irr), (nominal, nominal_gain, nominal_irr) = sweep["tt"]
        self.assertAlmostEqual(low, -6.02, places=2)
        self.assertAlmostEqual(nominal, 0.0, places=6)
        self.assertEqual((low_gain, low_irr, nominal_gain, nominal_irr), (1.1, 50.5, 2.3, 57.9))

    def test_rx_sweep_without_a_rejection_fails(self):
        with self.assertRaises(ValuesError):
            read_rx_sweep(self.write(RX_SWEEP.replace("rx_image_rejection,ss_hot", "other_row,ss_hot")))

    def test_pair_without_its_samples_fails(self):
        with self.assertRaises(ValuesError):
            read_pair(self.write(PAIR.replace("iq_image_rejection_mismatch", "other_row")))

    def test_core_source_from_the_runs_beside(self):
        path = self.write(SWEEP)
        for run, header in (("tt_lo_amp_0.5", "* luzsh_core, extracted by the project\n"), ("tt_lo_amp_0.632", "")):
            folder = Path(self.folder.name) / "conv" / run
            folder.mkdir(parents=True)
            (folder / "cells.spice").write_text(f"* The cells of bench conv\n{header}.subckt luzsh_core A B\n")
        with self.assertRaisesRegex(ValuesError, "some runs beside it have the extracted core and some its schematic"):
            read_lo_sweep(path)

        (Path(self.folder.name) / "conv" / "tt_lo_amp_0.632" / "cells.spice").write_text(
            "* The cells of bench conv\n* luzsh_core, extracted by the project\n.subckt luzsh_core A B\n")
        self.assertEqual(read_lo_sweep(path)[1], "extracted")

    def test_garbled_line_fails(self):
        path = self.write(SIGNOFF.replace("gain,ss_cold,0.84,dB,configured", "gain,ss_cold,0.84,dB"))
        with self.assertRaisesRegex(ValuesError, r"values.csv:4: garbled line, 4 fields"):
            read_signoff(path)

    def test_value_that_is_no_number_fails(self):
        path = self.write(SIGNOFF.replace("-71.2", "-71.2.3"))
        with self.assertRaisesRegex(ValuesError, r"leakage_mismatch at ss_cold sample 1 is '-71.2.3'"):
            read_signoff(path)

    def test_missing_row_fails(self):
        path = self.write("".join(line for line in SIGNOFF.splitlines(True) if not line.startswith("iip2_worst")))
        with self.assertRaisesRegex(ValuesError, "there is no row iip2_worst"):
            read_signoff(path)

    def test_corner_without_values_fails(self):
        path = self.write(SIGNOFF.replace("leakage_mismatch,ff_cold", "leakage_mismatch,ss_cold"))
        with self.assertRaisesRegex(ValuesError, "leakage_mismatch has no samples at ff_cold"):
            read_signoff(path)

    def test_offset_with_only_its_statistic_fails(self):
        path = self.write("".join(line for line in SIGNOFF.splitlines(True) if not line.startswith("offset,tt sample")))
        with self.assertRaisesRegex(ValuesError, "offset has no samples at tt .it lists only its 3sigma"):
            read_signoff(path)

    def test_offsets_from_the_idle_runs(self):
        run = Path(self.folder.name) / "idle"
        for sample, value in ((2, "-1.5"), (1, "1.93"), (3, "0.25")):
            folder = run / "spec" / "idle" / f"tt_sample_{sample}"
            folder.mkdir(parents=True)
            (folder / "post.log").write_text(f"offset_mv = {value}\nleak_dbm = -70\n")
        found = read_signoff(self.write(SIGNOFF), run)
        self.assertEqual([(one.sample, one.value) for one in found["offset"]], [(1, 1.93), (2, -1.5), (3, 0.25)])

        (run / "spec" / "idle" / "tt_sample_3" / "post.log").write_text("offset_mv = nan\n")
        with self.assertRaisesRegex(ValuesError, "tt_sample_3/post.log: no offset_mv figure"):
            read_signoff(self.write(SIGNOFF), run)

    def test_missing_file_fails(self):
        with self.assertRaisesRegex(ValuesError, "No such file"):
            read_signoff(Path(self.folder.name) / "absent.csv")


if __name__ == "__main__":
    unittest.main()
