import contextlib
import io
import json
import math
import tempfile
import unittest
from pathlib import Path

import numpy

from luzsh_model import budget, cross_table
from luzsh_model.blocks import (LO_HZ, LOAD_HZ, PHASES, SWITCH_SUBSAMPLE, TONE_HZ, TONE_V, BlockError, converted,
                                lo_terms, loads, node_conductance, output_conductance, quad_state, read_columns,
                                read_prints, switching, switching_window, transconductor)
from luzsh_model.parameters import split

OMEGA = 2 * math.pi * LO_HZ

# the deck's switching transient, 15 ns to 32.857 ns at 0.5 ps
STEP = 0.5e-12
TIME = 15e-9 + STEP * numpy.arange(35715)
WINDOW = switching_window({"time": TIME})
GATE_DC = 0.6


def lo_table(a_lo, reference, amplitude_errors, phase_errors):
    """Gate waveforms of the four phases, each lagging the one before by a quarter period."""
    table = {"time": TIME}
    for index, phase in enumerate(PHASES):
        angle = OMEGA * TIME + reference - index * math.pi / 2 + phase_errors[index]
        table[f"g_{phase}"] = GATE_DC + a_lo * (1 + amplitude_errors[index]) * numpy.cos(angle)
    return table


def lo_dict(a_lo, reference, amplitude_errors, phase_errors):
    lo = {"a_lo": a_lo, "reference": reference}
    for index, phase in enumerate(PHASES):
        lo[f"delta_a_lo_{phase}"] = amplitude_errors[index]
        lo[f"delta_phase_lo_{phase}"] = phase_errors[index]
    return lo


def write_lines(folder, name, text):
    path = Path(folder) / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


class Transconductor(unittest.TestCase):
    HALVES = {"p": {"i_dc": 1.50e-3, "g_m": 0.020, "alpha2": 1.5, "alpha3": -4.0},
              "n": {"i_dc": 1.45e-3, "g_m": 0.018, "alpha2": -0.8, "alpha3": -6.0}}

    def sweep(self, step=0.002):
        """The deck's DC sweep, with a share of each offset lost across the coils and a common-mode drift."""
        v = numpy.arange(-0.04, 0.04 + step / 2, step)
        u = 0.9 * v
        common = 0.55 + 0.3 * v ** 2
        p, n = self.HALVES["p"], self.HALVES["n"]
        # N sees -u, so its odd terms change sign
        return {"v-sweep": v, "vgs_p": common + u + 0.004, "vgs_n": common - u + 0.002,
                "i_p": p["i_dc"] + p["g_m"] * (u + p["alpha2"] * u ** 2 + p["alpha3"] * u ** 3),
                "i_n": n["i_dc"] + n["g_m"] * (-u + n["alpha2"] * u ** 2 - n["alpha3"] * u ** 3)}

    def test_known_polynomial(self):
        found = transconductor(self.sweep())
        for half, expected in self.HALVES.items():
            with self.subTest(half=half):
                self.assertAlmostEqual(found[half]["i_dc"], expected["i_dc"], delta=1e-9)
                self.assertAlmostEqual(found[half]["g_m"], expected["g_m"], delta=1e-7)
                self.assertAlmostEqual(found[half]["alpha2"], expected["alpha2"], delta=1e-4)
                self.assertAlmostEqual(found[half]["alpha3"], expected["alpha3"], delta=1e-3)

    def test_exchanged_halves_refused(self):
        sweep = self.sweep()
        sweep["i_p"], sweep["i_n"] = sweep["i_n"], sweep["i_p"]
        with self.assertRaisesRegex(BlockError, "half p has a transconductance of -0.018"):
            transconductor(sweep)

    def test_too_few_points_refused(self):
        with self.assertRaisesRegex(BlockError, "too few points"):
            transconductor(self.sweep(step=0.008))


class LoTerms(unittest.TestCase):
    AMPLITUDE_ERRORS = (0.0, 0.01, -0.004, -0.006)
    PHASE_ERRORS = (-0.003, 0.01, -0.002, -0.005)

    def test_known_errors(self):
        found = lo_terms(lo_table(0.45, 1.1, self.AMPLITUDE_ERRORS, self.PHASE_ERRORS))
        self.assertAlmostEqual(found["a_lo"], 0.45, delta=1e-5)
        self.assertAlmostEqual(found["reference"], 1.1, delta=1e-5)
        for index, phase in enumerate(PHASES):
            with self.subTest(phase=phase):
                self.assertAlmostEqual(found[f"delta_a_lo_{phase}"], self.AMPLITUDE_ERRORS[index], delta=1e-4)
                self.assertAlmostEqual(found[f"delta_phase_lo_{phase}"], self.PHASE_ERRORS[index], delta=1e-4)

    def test_reference_kept_out_of_errors(self):
        for reference in (-2.9, 0.0, 2.5):
            found = lo_terms(lo_table(0.45, reference, self.AMPLITUDE_ERRORS, self.PHASE_ERRORS))
            with self.subTest(reference=reference):
                self.assertAlmostEqual(found["reference"], reference, delta=1e-5)
                self.assertAlmostEqual(found["delta_phase_lo_90"], 0.01, delta=1e-4)
                self.assertAlmostEqual(found["delta_phase_lo_270"], -0.005, delta=1e-4)

    def test_short_transient_refused(self):
        table = lo_table(0.45, 0.0, self.AMPLITUDE_ERRORS, self.PHASE_ERRORS)
        short = {name: values[:30000] for name, values in table.items()}
        with self.assertRaisesRegex(BlockError, "whole LO periods"):
            lo_terms(short)


class Switching(unittest.TestCase):
    # each fit takes about 3 s on one core
    LO = lo_dict(0.45, 1.1, LoTerms.AMPLITUDE_ERRORS, LoTerms.PHASE_ERRORS)
    QUADS = {"p": {"v_s": 0.070, "i_spec": 2e-4, "t_d": 3.0e-12, "offsets": (1.5e-3, -0.8e-3, 0.5e-3, -1.2e-3)},
             "n": {"v_s": 0.085, "i_spec": 3e-4, "t_d": 1.5e-12, "offsets": (-1.2e-3, 0.4e-3, 1.1e-3, -0.3e-3)}}

    def table(self):
        """Drain pair currents of both quads, with the model's time origin at the gates' reference phase."""
        table = lo_table(0.45, 1.1, LoTerms.AMPLITUDE_ERRORS, LoTerms.PHASE_ERRORS)
        total = 1.5e-3 * (1 + 0.05 * numpy.cos(2 * OMEGA * TIME + 0.3))
        shifted = TIME + self.LO["reference"] / OMEGA
        for quad, law in self.QUADS.items():
            currents, _ = quad_state(shifted, self.LO, law["i_spec"], law["v_s"], law["t_d"], law["offsets"], total)
            share = (currents[0] + currents[2]) / currents.sum(axis=0)
            table[f"i_{quad}a"] = total * share
            table[f"i_{quad}b"] = total * (1 - share)
        return table

    def test_known_law(self):
        table = self.table()
        found = switching(table, self.LO)
        for quad, law in self.QUADS.items():
            a = table[f"i_{quad}a"][WINDOW][::SWITCH_SUBSAMPLE]
            b = table[f"i_{quad}b"][WINDOW][::SWITCH_SUBSAMPLE]
            duty = numpy.mean((a - b) / (a + b))
            with self.subTest(quad=quad):
                self.assertLess(found[quad]["rms"], 1e-4)
                self.assertLessEqual(abs(found[quad]["v_s"] / law["v_s"] - 1), 0.05)
                self.assertLessEqual(abs(found[quad]["i_spec"] / law["i_spec"] - 1), 0.05)
                self.assertAlmostEqual(found[quad]["t_d"], law["t_d"], delta=0.1e-12)
                for phase, offset in zip(PHASES, law["offsets"]):
                    self.assertAlmostEqual(found[quad][f"offset_{phase}"], offset, delta=0.2e-3)
                self.assertNotAlmostEqual(duty, 0.0, delta=1e-3)
                self.assertAlmostEqual(found[quad]["duty"], duty, delta=1e-6)
                self.assertAlmostEqual(found[quad]["duty_fit"], duty, delta=1e-4)
                self.assertAlmostEqual(found[quad]["i_dc"], 1.5e-3, delta=1e-8)

    def test_noise_refused(self):
        table = self.table()
        noise = 0.1 * numpy.random.default_rng(7).standard_normal(len(TIME))
        total = table["i_pa"] + table["i_pb"]
        table["i_pa"] = table["i_pa"] + total * noise
        table["i_pb"] = table["i_pb"] - total * noise
        with self.assertRaisesRegex(BlockError, r"quad p fits its split only to 0\.\d+ rms"):
            switching(table, self.LO)

    def test_dead_quad_refused(self):
        table = self.table()
        table["i_na"] = numpy.zeros_like(TIME)
        table["i_nb"] = numpy.zeros_like(TIME)
        with self.assertRaisesRegex(BlockError, "quad n carries no current"):
            switching(table, self.LO)


class NodeConductance(unittest.TestCase):
    def test_known_values(self):
        found = node_conductance({"real(y_p)": 0.42e-3, "imag(y_p)": 3.1e-3, "real(y_n)": 0.45e-3, "imag(y_n)": 3.0e-3})
        self.assertEqual(found, {"p": 0.42e-3, "n": 0.45e-3})

    def test_negative_refused(self):
        with self.assertRaisesRegex(BlockError, "source node n has a conductance of -4e-05"):
            node_conductance({"real(y_p)": 0.42e-3, "real(y_n)": -0.04e-3})


class Converted(unittest.TestCase):
    TONE = {"real(is_p)": 3e-3, "imag(is_p)": -4e-3, "real(is_n)": -6e-3, "imag(is_n)": 8e-3}

    def table(self, product):
        """Drain pairs carrying a 56 MHz product in their difference, beside a large 2 LO term in quad P."""
        wave = product / 4 * numpy.cos(2 * math.pi * (TONE_HZ - 2 * LO_HZ) * TIME + 0.7)
        harmonic = 0.3e-3 * numpy.cos(2 * OMEGA * TIME)
        return {"time": TIME, "i_pa": 0.75e-3 + harmonic + wave, "i_pb": 0.75e-3 - harmonic - wave,
                "i_na": 0.75e-3 - wave, "i_nb": 0.75e-3 + wave}

    def test_known_product(self):
        # The AC run gives 5 mS and 10 mS per volt of differential source at the tone, so the
        # quads carry (5 + 10) / 2 mS x 28.284 mV = 212.13 uA of RF current on average.
        # A product of 100 uA is then a conversion of 100 / 212.13 = 0.4714. The 2 LO term leaks
        # about 10 nA into the product's bin, because the window falls 0.07 ps short of whole periods.
        self.assertAlmostEqual(converted(self.table(100e-6), self.TONE), 0.4714, delta=1e-4)
        self.assertAlmostEqual(100e-6 / (7.5e-3 * TONE_V), 0.4714, delta=1e-4)

    def test_halved_product(self):
        ratio = converted(self.table(50e-6), self.TONE) / converted(self.table(100e-6), self.TONE)
        self.assertAlmostEqual(ratio, 0.5, delta=5e-4)


class OutputConductance(unittest.TestCase):
    def test_known_values(self):
        found = output_conductance({"pair_p": 1e-6, "pair_n": -2e-6}, {"pair_p": 1.3e-6, "pair_n": -1.5e-6})
        self.assertAlmostEqual(found["p"], 30e-6, delta=1e-12)
        self.assertAlmostEqual(found["n"], 50e-6, delta=1e-12)

    def test_negative_refused(self):
        held = {"pair_p": 1e-6, "pair_n": 1e-6}
        for quad, apart in (("p", {"pair_p": 0.8e-6, "pair_n": 1.2e-6}), ("n", {"pair_p": 1.2e-6, "pair_n": 0.8e-6})):
            with self.subTest(quad=quad), self.assertRaisesRegex(BlockError, f"quad {quad} has an output conductance of -2e-05"):
                output_conductance(held, apart)


class Loads(unittest.TestCase):
    def test_parallel_capacitance(self):
        # 1 A pulled out of each node leaves -Z there
        impedance = {}
        for half, resistance, capacitance in (("p", 265.0, 2e-12), ("n", 270.0, 3e-12)):
            z = -resistance / complex(1, 2 * math.pi * LOAD_HZ * resistance * capacitance)
            impedance[f"real(z_{half})"], impedance[f"imag(z_{half})"] = z.real, z.imag
        found = loads({"r_p": 265.0, "r_n": 270.0}, impedance)
        self.assertEqual((found["p"]["r"], found["n"]["r"]), (265.0, 270.0))
        self.assertAlmostEqual(found["p"]["c"], 2e-12, delta=1e-18)
        self.assertAlmostEqual(found["n"]["c"], 3e-12, delta=1e-18)


class Files(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def test_prints(self):
        path = write_lines(self.folder.name, "operating.txt", "vdd_v = 1.200000000000e+00\n\ntail_i = 3.1e-03\n")
        self.assertEqual(read_prints(path), {"vdd_v": 1.2, "tail_i": 3.1e-3})

    def test_garbled_prints_refused(self):
        for line in ("tail_i 3.1e-03", "tail_i = high", "tail_i = nan", "tail_i = -inf", "tail_i = 3.1e-03 A"):
            path = write_lines(self.folder.name, "operating.txt", f"vdd_v = 1.2\n{line}\n")
            with self.subTest(line=line), self.assertRaisesRegex(BlockError, "operating.txt line 2 is not"):
                read_prints(path)

    def test_missing_prints_refused(self):
        with self.assertRaisesRegex(BlockError, "cannot read .*rf.txt"):
            read_prints(Path(self.folder.name) / "rf.txt")

    def test_columns(self):
        path = write_lines(self.folder.name, "sweep.dat", "v-sweep i_p\n-2e-3 1.4e-3\n0 1.5e-3\n2e-3 1.6e-3\n")
        found = read_columns(path)
        self.assertEqual(list(found), ["v-sweep", "i_p"])
        self.assertEqual(list(found["i_p"]), [1.4e-3, 1.5e-3, 1.6e-3])

    def test_garbled_columns_refused(self):
        cases = (("0 1.5e-3\n2e-3\n", "not numbers"), ("0 1.5e-3\n2e-3 high\n", "not numbers"),
                 ("0 1.5e-3\n2e-3 nan\n", "finite numbers"), ("0\n2e-3\n", "finite numbers"),
                 ("0 1.5e-3\n", "no data"))
        for rows, reason in cases:
            path = write_lines(self.folder.name, "sweep.dat", "v-sweep i_p\n" + rows)
            with self.subTest(rows=rows), self.assertRaisesRegex(BlockError, f"sweep.dat .*{reason}"):
                read_columns(path)


class Split(unittest.TestCase):
    def test_sign_follows_p_over_n(self):
        for positive, negative, expected in ((0.021, 0.019, 0.1), (0.019, 0.021, -0.1)):
            nominal, delta = split(positive, negative)
            with self.subTest(positive=positive):
                self.assertAlmostEqual(nominal, 0.020, places=15)
                self.assertAlmostEqual(delta, expected, places=12)
                self.assertAlmostEqual(nominal * (1 + delta / 2), positive, places=15)

    def test_zero_nominal(self):
        self.assertEqual(split(1e-3, -1e-3), (0.0, 0.0))


def log_text(figure):
    return f"gain_db = 12.1\nsingle_run_iip2_dbm = 20.0\niip2_dbm = {figure}\niip3_dbm = -3.2\n"


class CrossTable(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.run = Path(self.folder.name)

    def write(self, figures):
        for number, figure in figures.items():
            write_lines(self.run, f"spec/model/tt_sample_{number}/command.log", log_text(figure))
        write_lines(self.run, "spec/model/ss_hot_sample_3/command.log", log_text(-99.0))
        write_lines(self.run, "spec/cross/tt_sample_4/command.log", log_text(-99.0))

    def pick(self):
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            status = cross_table.main(["cross_table", "pick", str(self.run)])
        return status, output.getvalue()

    def test_figures(self):
        self.write({2: 41.5, 10: 38.25})
        self.assertEqual(cross_table.figures(self.run, "model", "iip2_dbm"), {2: 41.5, 10: 38.25})

    def test_pick_in_both_orders(self):
        numbers = range(1, 13)
        for order, expected in (("ascending", "1 2 3 4 5\n"), ("descending", "12 11 10 9 8\n")):
            with self.subTest(order=order):
                for log in self.run.glob("spec/*/*/command.log"):
                    log.unlink()
                slope = 0.5 if order == "ascending" else -0.5
                self.write({number: 40.0 + slope * number for number in numbers})
                self.assertEqual(self.pick(), (0, expected))

    def test_too_few_samples_refused(self):
        self.write({1: 40.0, 2: 41.0, 3: 42.0, 4: 43.0})
        with contextlib.redirect_stderr(io.StringIO()) as errors:
            self.assertEqual(self.pick(), (1, ""))
        self.assertIn("holds 4 model samples", errors.getvalue())

    def test_table_difference_is_model_minus_transistors(self):
        self.write({number: 50.0 + number for number in range(1, 8)})
        for number, figure in ((1, 49.0), (2, 54.0), (3, 53.0), (4, 55.0), (5, 54.0)):
            write_lines(self.run, f"spec/cross/tt_sample_{number}/command.log", log_text(figure))
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            status = cross_table.main(["cross_table", "table", str(self.run), str(self.run)])
        self.assertEqual(status, 0)
        rows = output.getvalue().splitlines()
        self.assertEqual(rows[1].split(), ["1", "51.0", "49.0", "20.0", "+2.0"])
        self.assertEqual(rows[2].split()[-1], "-2.0")
        # (2 - 2 + 0 - 1 + 1) / 5
        self.assertEqual(rows[-1], "mean of model minus transistors: +0.0 dB")

    def test_model_sample_without_figure_refused(self):
        self.write({number: 40.0 + number for number in range(1, 8)})
        write_lines(self.run, "spec/model/tt_sample_13/command.log", "gain_db = 12.1\niip2_dbm = nan\n")
        self.assertEqual(cross_table.figures(self.run, "model", "iip2_dbm")[2], 42.0)
        with contextlib.redirect_stderr(io.StringIO()) as errors:
            self.assertEqual(self.pick(), (1, ""))
        self.assertIn("tt_sample_13/command.log: no iip2_dbm figure", errors.getvalue())


class BudgetSamples(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.run = Path(self.folder.name)
        for number in range(1, 11):
            sample = f"spec/model/tt_sample_{number}"
            terms = {"terms": {"delta_gm": 1e-3 * number, "delta_i": -2e-3 * number}}
            write_lines(self.run, f"{sample}/terms.json", json.dumps(terms))
            write_lines(self.run, f"{sample}/command.log", log_text(40.0 + number))

    def test_known_samples(self):
        found = budget.samples(self.run)
        self.assertEqual(sorted(found), list(range(1, 11)))
        self.assertEqual(found[7], ({"delta_gm": 7e-3, "delta_i": -14e-3}, 47.0))

    def test_missing_terms_refused(self):
        (self.run / "spec/model/tt_sample_4/terms.json").unlink()
        with self.assertRaisesRegex(budget.BudgetError, "sample 4: .*terms.json"):
            budget.samples(self.run)

    def test_garbled_terms_refused(self):
        for text in ("{\"terms\": ", "{\"record\": {}}"):
            write_lines(self.run, "spec/model/tt_sample_4/terms.json", text)
            with self.subTest(text=text), self.assertRaisesRegex(budget.BudgetError, "sample 4: "):
                budget.samples(self.run)

    def test_missing_figure_refused(self):
        write_lines(self.run, "spec/model/tt_sample_6/command.log", "gain_db = 12.1\nsingle_run_iip2_dbm = 20.0\n")
        with self.assertRaisesRegex(budget.BudgetError, "sample 6 printed no iip2_dbm"):
            budget.samples(self.run)

    def test_too_few_samples_refused(self):
        for name in ("terms.json", "command.log"):
            (self.run / "spec/model/tt_sample_10" / name).unlink()
        (self.run / "spec/model/tt_sample_10").rmdir()
        with self.assertRaisesRegex(budget.BudgetError, "holds 9 samples, fewer than 10"):
            budget.samples(self.run)


if __name__ == "__main__":
    unittest.main()
