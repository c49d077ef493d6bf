import cmath
import math
import os
import sys
import tempfile
import unittest
from pathlib import Path

from luzsh_model import BINARY, ModelError, run_model

R = 265.0
G_M = 0.02
A_BB = 0.8
I_DC = 1.5e-3
AMPLITUDE = 0.01
PHASES = (0, 90, 180, 270)
IF_BINS = [0.0, 10e6, 20e6, 30e6, 40e6, 50e6]


def balanced_mixer(**changes):
    """Every plusarg of a mixer with no imbalance, hard switching and a negligible IF pole."""
    parameters = {
        "f_lo": 2.8e9, "steps_per_lo": 128, "t_start": 20e-9, "t_stop": 120e-9,
        "ntones": 2, "f1": 5.63e9, "a1": AMPLITUDE, "p1": 0.0, "f2": 5.64e9, "a2": AMPLITUDE, "p2": 0.0,
        "hin_mag": A_BB, "hin_phase": 0.0, "delta_a_bb": 0.0, "delta_phi": 0.0,
        "i_dc": I_DC, "delta_i": 0.0, "g_m": G_M, "delta_gm": 0.0,
        "alpha2": 0.0, "delta_alpha2": 0.0, "alpha3": 0.0, "delta_alpha3": 0.0,
        "hs_mag": 1.0, "delta_hs": 0.0, "hs_phase": 0.0, "delta_hs_phase": 0.0,
        "a_lo": 0.5, "t_d_p": 0.0, "t_d_n": 0.0, "v_s_p": 1e-3, "v_s_n": 1e-3, "i_spec_p": 1.0, "i_spec_n": 1.0,
        "g_out_p": 0.0, "g_out_n": 0.0, "g_node_p": 0.0, "g_node_n": 0.0,
        "vdd": 1.2, "r_load": R, "delta_r": 0.0, "c_load": 1e-18, "delta_c": 0.0, "r_if": 1e12, "c_if": 1e-18,
    }
    for phase in PHASES:
        parameters[f"delta_a_lo_{phase}"] = 0.0
        parameters[f"delta_phase_lo_{phase}"] = 0.0
        parameters[f"offset_p_{phase}"] = 0.0
        parameters[f"offset_n_{phase}"] = 0.0
    parameters.update(changes)
    return parameters


# soft switching, source-node pole and the real IF load
REAL_LOAD = {"v_s_p": 70e-3, "v_s_n": 70e-3, "i_spec_p": 2e-4, "i_spec_n": 2e-4, "hs_mag": 0.87, "hs_phase": -0.5, "c_load": 2e-12, "r_if": 1e3, "c_if": 1e-12}


class ModelCase(unittest.TestCase):
    def setUp(self):
        self.assertTrue(BINARY.exists(), f"no model binary at {BINARY}; build it with make model first")

    def assertNear(self, found, expected, relative):
        self.assertLessEqual(abs(found - expected), relative * abs(expected),
                             f"found {found:.6g}, expected {expected:.6g}")


class HardSwitching(ModelCase):
    # Switch pair A (gates 0 and 180) takes the whole current while |cos 2 pi f_lo t| is the
    # larger, so share_A - share_B = D is a +/-1 square wave in phase with cos(2 pi 2 f_lo t),
    # whose fundamental is 4/pi. With i_P - i_N = 2 g_m A_BB a cos(w_rf t + p) and the loads
    # alone on the IF nodes, v_diff = -R D (i_P - i_N), and the difference product is
    #   -(4/pi) R g_m A_BB a cos((w_rf - 2 w_lo) t + p) = 53.98 mV at phase p + pi
    # for a tone above 2 f_lo, and at phase pi - p for a tone below it. The 64 samples on each
    # square-wave period lower its fundamental by 0.08 %.
    EXPECTED = 4 * R * G_M * A_BB * AMPLITUDE / math.pi

    def test_tone_above_twice_lo(self):
        bins = run_model(balanced_mixer(ntones=1, p1=0.3), [30e6])
        self.assertNear(bins[30e6], -self.EXPECTED * cmath.exp(0.3j), 0.005)

    def test_tone_below_twice_lo(self):
        bins = run_model(balanced_mixer(ntones=1, f1=5.57e9, p1=0.3), [30e6])
        self.assertNear(bins[30e6], -self.EXPECTED * cmath.exp(-0.3j), 0.005)

    # The quads' output conductance acts between IFP and IFN. With g_out = 1/(2 R) on each
    # quad, each IF node sees R in parallel with R to the virtual ground, so the product halves.
    def test_output_conductance(self):
        bins = run_model(balanced_mixer(ntones=1, p1=0.3, g_out_p=1 / (2 * R), g_out_n=1 / (2 * R)), [30e6])
        self.assertNear(bins[30e6], -self.EXPECTED / 2 * cmath.exp(0.3j), 0.005)


class Balance(ModelCase):
    # With no imbalance v_N = -v_P exactly, so the even-order currents of the two halves are
    # equal, both quads split them alike and nothing at f2 - f1 reaches v_diff.
    def test_no_difference_product(self):
        parameters = balanced_mixer(alpha2=1.5, alpha3=-0.4, **REAL_LOAD)
        bins = run_model(parameters, [10e6, 30e6, 40e6])
        fundamental = min(abs(bins[30e6]), abs(bins[40e6]))
        self.assertGreater(fundamental, 1e-3)
        self.assertLessEqual(abs(bins[10e6]), 1e-6 * fundamental)


class LoadImbalance(ModelCase):
    # The square of v_P = A_BB a (cos(w1 t + p1) + cos(w2 t + p2)) holds
    # (A_BB a)^2 cos((w2 - w1) t + p2 - p1), so each half carries the low-frequency current
    # i_LF = g_m alpha2 (A_BB a)^2 cos(...). Each quad passes half of it to each drain pair,
    # so i_IFP and i_IFN both carry i_LF and v_diff = -(R_P - R_N) i_LF:
    #   -R delta_r g_m alpha2 (A_BB a)^2 at phase p2 - p1 = 10.18 uV at phase 0.3 + pi.
    def test_difference_product(self):
        delta_r, alpha2 = 0.02, 1.5
        parameters = balanced_mixer(delta_r=delta_r, alpha2=alpha2, p1=0.2, p2=0.5)
        bins = run_model(parameters, [10e6])
        expected = -R * delta_r * G_M * alpha2 * (A_BB * AMPLITUDE) ** 2 * cmath.exp(0.3j)
        self.assertNear(bins[10e6], expected, 0.01)


class Offset(ModelCase):
    # Without tones each IF node carries I_dc on average, half from each quad, so
    # v_IFP - v_IFN = -(R_P - R_N) I_dc = -R delta_r I_dc = -7.95 mV.
    def test_load_imbalance(self):
        bins = run_model(balanced_mixer(ntones=0, delta_r=0.02), [0.0])
        self.assertNear(bins[0.0], -R * 0.02 * I_DC, 1e-4)

    # A current imbalance passes to IFP and IFN alike over whole LO periods.
    def test_current_imbalance(self):
        bins = run_model(balanced_mixer(ntones=0, delta_i=0.1), [0.0])
        self.assertLessEqual(abs(bins[0.0]), 1e-9)


class NodeConductance(ModelCase):
    # LO phases 0 and 180 are made 2 % larger and their switches' offsets are raised by
    # a_lo 0.02 / sqrt(2), so every crossing stays at 45 degrees and both quads keep a duty
    # of exactly one half. With hard switching the source node follows the winning gate, and
    # while pair A conducts it sits higher by a_lo 0.02 (cos theta - 1/sqrt(2)), theta within
    # +/-45 degrees of the crest. Averaged over the LO period, the switching wave D times the
    # node is then a_lo 0.02 (sqrt(2)/pi - 1/(2 sqrt(2))) = 0.966 mV. Quad P alone is given
    # g_node, which adds g_node (V_S - mean V_S) to its current, so its pairs differ by
    # g_node 0.966 mV on average, and v_diff = -R g_node 0.966 mV = -2.56 mV for 10 mS.
    A_LO = 0.5
    EPSILON = 0.02
    G_NODE = 10e-3

    def raised_pair_a(self, **changes):
        offset = self.A_LO * self.EPSILON / math.sqrt(2)
        return balanced_mixer(ntones=0, a_lo=self.A_LO, delta_a_lo_0=self.EPSILON, delta_a_lo_180=self.EPSILON,
                              offset_p_0=offset, offset_p_180=offset, offset_n_0=offset, offset_n_180=offset,
                              **changes)

    def test_ripple_on_one_quad(self):
        ripple = self.A_LO * self.EPSILON * (math.sqrt(2) / math.pi - 1 / (2 * math.sqrt(2)))
        bins = run_model(self.raised_pair_a(g_node_p=self.G_NODE), [0.0])
        self.assertNear(bins[0.0], -R * self.G_NODE * ripple, 0.01)

    def test_equal_nodes_cancel(self):
        bins = run_model(self.raised_pair_a(g_node_p=self.G_NODE, g_node_n=self.G_NODE), [0.0])
        self.assertLessEqual(abs(bins[0.0]), 1e-6)


class Interface(ModelCase):
    def test_missing_plusarg_named(self):
        parameters = balanced_mixer()
        del parameters["delta_gm"]
        with self.assertRaises(ModelError) as caught:
            run_model(parameters, [30e6])
        self.assertIn("delta_gm", str(caught.exception))

    def test_missing_node_conductance_named(self):
        parameters = balanced_mixer()
        del parameters["g_node_n"]
        with self.assertRaisesRegex(ModelError, "missing plusarg \\+g_node_n"):
            run_model(parameters, [30e6])

    def test_negative_node_conductance_refused(self):
        with self.assertRaisesRegex(ModelError, "source-node conductance is negative"):
            run_model(balanced_mixer(g_node_p=-1e-3), [30e6])

    def test_swapped_tones(self):
        imbalance = {"delta_gm": 0.05, "delta_r": 0.02, "delta_phi": 0.01, "delta_i": 0.03,
                     "alpha2": 1.5, "alpha3": -0.4, "offset_p_90": 2e-3, "t_d_n": 1e-12}
        first = {"f1": 5.63e9, "a1": 0.01, "p1": 0.2, "f2": 5.64e9, "a2": 0.005, "p2": -0.7}
        second = {"f1": 5.64e9, "a1": 0.005, "p1": -0.7, "f2": 5.63e9, "a2": 0.01, "p2": 0.2}
        bins = run_model(balanced_mixer(**imbalance, **REAL_LOAD, **first), IF_BINS)
        swapped = run_model(balanced_mixer(**imbalance, **REAL_LOAD, **second), IF_BINS)
        self.assertGreater(abs(bins[10e6]), 1e-7)
        for frequency in IF_BINS:
            self.assertAlmostEqual(abs(swapped[frequency] - bins[frequency]), 0.0, delta=1e-12, msg=f"{frequency:g} Hz")


class Runner(unittest.TestCase):
    """The runner against stand-in binaries."""

    def stand_in(self, body):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        path = Path(folder.name) / "model"
        path.write_text(f"#!{sys.executable}\nimport sys, time\n"
                        "args = dict(word[1:].split('=', 1) for word in sys.argv[1:])\n" + body)
        os.chmod(path, 0o755)
        return path

    def run_stand_in(self, body, **options):
        return run_model({"f_lo": 2.8e9, "ntones": 1}, [0.0, 10e6], binary=self.stand_in(body), **options)

    def test_bins_read(self):
        bins = self.run_stand_in("open(args['out'], 'w').write('frequency_hz amplitude_v phase_rad\\n"
                                 "0 -0.25 0\\n1e7 2e-3 1.5707963267948966\\n')\n")
        self.assertEqual(bins[0.0], -0.25)
        self.assertAlmostEqual(bins[10e6], 2e-3j)

    def test_plusargs_written(self):
        bins = self.run_stand_in("assert args['f_lo'] == '2800000000.0' and args['ntones'] == '1'\n"
                                 "assert args['nout'] == '2' and float(args['fo2']) == 1e7\n"
                                 "open(args['out'], 'w').write('frequency_hz amplitude_v phase_rad\\n0 0 0\\n1e7 0 0\\n')\n")
        self.assertEqual(len(bins), 2)

    def test_exit_status(self):
        with self.assertRaisesRegex(ModelError, "status 3.*missing plusarg \\+vdd"):
            self.run_stand_in("print('missing plusarg +vdd'); sys.exit(3)\n")

    def test_no_file(self):
        with self.assertRaisesRegex(ModelError, "no tones file"):
            self.run_stand_in("pass\n")

    def test_garbled_file(self):
        with self.assertRaisesRegex(ModelError, "line 3"):
            self.run_stand_in("open(args['out'], 'w').write('frequency_hz amplitude_v phase_rad\\n0 0 0\\n1e7 nan 0\\n')\n")

    def test_missing_header(self):
        with self.assertRaisesRegex(ModelError, "does not begin"):
            self.run_stand_in("open(args['out'], 'w').write('0 0 0\\n1e7 0 0\\n')\n")

    def test_missing_frequency(self):
        with self.assertRaisesRegex(ModelError, "no bin at 1e\\+07 Hz"):
            self.run_stand_in("open(args['out'], 'w').write('frequency_hz amplitude_v phase_rad\\n0 0 0\\n2e7 0 0\\n')\n")

    def test_time_out(self):
        with self.assertRaisesRegex(ModelError, "longer than"):
            self.run_stand_in("time.sleep(5)\n", timeout=0.5)

    def test_missing_binary(self):
        with self.assertRaisesRegex(ModelError, "make model"):
            run_model({"f_lo": 2.8e9}, [0.0], binary=Path("/nonexistent/luzsh_mixer_model"))

    def test_runner_parameters_refused(self):
        with self.assertRaises(ModelError):
            run_model({"nout": 3}, [0.0], binary=self.stand_in("pass\n"))


if __name__ == "__main__":
    unittest.main()
