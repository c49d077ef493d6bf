import math
import tempfile
import unittest
from pathlib import Path

from luzsh_measure.intercept import (InterceptError, Point, available_dbm, iip2, iip3, open_circuit_amplitude, pick,
                                     read_points)
from luzsh_measure.waveform import tone

CASES = Path(__file__).parent / "cases"

IF1, IF2 = 30e6, 40e6
BINS = (10e6, 20e6, 30e6, 40e6, 50e6)
STEP = 1e-9
WINDOW = 1e-6
AMPLITUDES = (5e-3, 10e-3, 20e-3)

# With x = A cos(w1 t) + A cos(w2 t), the output y = a1 x + a2 x^2 + a3 x^3 holds
#   a1 A + 9/4 a3 A^3 at w1 and at w2,
#   a2 A^2 at w2 - w1, from the cross term 2 A^2 cos(w1 t) cos(w2 t) of x^2,
#   3/4 a3 A^3 at 2 w1 - w2 and at 2 w2 - w1.
# The line a1 A meets a2 A^2 at A = a1 / a2 and 3/4 |a3| A^3 at A = sqrt(4 a1 / (3 |a3|)).
# Below 20 mV the 9/4 a3 A^3 term moves the fundamental by less than 0.04 dB with the a3 used here.
A1, A2, A3 = 2.0, 0.05, -10.0


def point(amplitude, a1, a2=0.0, a3=0.0, spur=(0.0, 0.0)):
    """Output bins of the polynomial for two tones of open-circuit amplitude each, with a fixed tone added."""
    spur_hz, spur_v = spur

    def output(moment):
        x = amplitude * (math.cos(2 * math.pi * IF1 * moment) + math.cos(2 * math.pi * IF2 * moment))
        return a1 * x + a2 * x ** 2 + a3 * x ** 3 + spur_v * math.cos(2 * math.pi * spur_hz * moment)

    time = [index * STEP for index in range(round(WINDOW / STEP) + 1)]
    values = [output(moment) for moment in time]
    bins = set(BINS) | ({spur_hz} if spur_v else set())
    return Point(available_dbm(amplitude), {frequency: tone(time, values, frequency, 0.0, WINDOW) for frequency in bins})


def sweep(a1, a2=0.0, a3=0.0, spur=lambda amplitude: (0.0, 0.0)):
    return [point(amplitude, a1, a2, a3, spur(amplitude)) for amplitude in AMPLITUDES]


def scaled(points, factors):
    """The points with the given bins multiplied by their factors, as mismatch would leave them."""
    return [Point(point.p_in_dbm, {frequency: value * factors.get(frequency, 1.0) for frequency, value in point.spectrum.items()})
            for point in points]


def expected_iip2(a1, a2):
    return available_dbm(a1 / a2)


def expected_iip3(a1, a3):
    return available_dbm(math.sqrt(4 * a1 / (3 * abs(a3))))


class SourcePower(unittest.TestCase):
    def test_known_values(self):
        self.assertAlmostEqual(available_dbm(40.0), 10 * math.log10(2000), places=9)
        self.assertAlmostEqual(available_dbm(math.sqrt(0.8)), 0.0, places=9)

    def test_round_trip(self):
        self.assertAlmostEqual(open_circuit_amplitude(available_dbm(0.0123)), 0.0123, places=12)

    def test_zero_amplitude_refused(self):
        with self.assertRaises(InterceptError):
            available_dbm(0.0)


class Pick(unittest.TestCase):
    def test_by_frequency_not_size(self):
        self.assertEqual(pick({10e6: 1e-5, 10.5e6: 1.0, 30e6: 0.5}, 10e6 + 10, 1e3), 1e-5)

    def test_complex_taken_as_magnitude(self):
        self.assertAlmostEqual(pick({10e6: 3e-3 - 4e-3j}, 10e6, 1e3), 5e-3, places=15)

    def test_two_bins_within_tolerance_refused(self):
        with self.assertRaisesRegex(InterceptError, "2 bins within 1000 Hz of 10 MHz"):
            pick({10e6: 1e-5, 10e6 + 500: 1e-5}, 10e6, 1e3)

    def test_non_positive_amplitude_refused(self):
        for value in (0.0, -1e-3, math.nan, math.inf):
            with self.subTest(value=value), self.assertRaisesRegex(InterceptError, "not a positive amplitude"):
                pick({10e6: value}, 10e6, 1e3)


class SecondOrder(unittest.TestCase):
    def test_known_polynomial(self):
        self.assertAlmostEqual(iip2(sweep(A1, A2), IF1, IF2), expected_iip2(A1, A2), delta=0.1)
        self.assertAlmostEqual(expected_iip2(A1, A2), 33.01, places=2)

    def test_doubled_a2_lowers_by_6_db(self):
        drop = iip2(sweep(A1, A2), IF1, IF2) - iip2(sweep(A1, 2 * A2), IF1, IF2)
        self.assertAlmostEqual(drop, 20 * math.log10(2), delta=0.1)

    def test_tone_order(self):
        points = scaled(sweep(A1, A2, A3), {IF1: 2.0, 20e6: 4.0})
        self.assertAlmostEqual(iip2(points, IF2, IF1), iip2(points, IF1, IF2), delta=0.01)

    def test_missing_tone_refused(self):
        points = sweep(A1, A2)
        del points[1].spectrum[IF1]
        with self.assertRaisesRegex(InterceptError, r"IF1 at -39\.03\d* dBm: no bin within 1000 Hz of 30 MHz"):
            iip2(points, IF1, IF2)

    def test_im2_of_slope_one_refused(self):
        points = sweep(A1, spur=lambda amplitude: (IF2 - IF1, 0.5 * amplitude))
        with self.assertRaisesRegex(InterceptError, "IM2 line rises 1.00 dB/dB, not 2"):
            iip2(points, IF1, IF2)

    def test_larger_spur_beside_im2(self):
        points = sweep(A1, A2, spur=lambda amplitude: (11e6, 1e-3))
        self.assertGreater(abs(points[-1].spectrum[11e6]), 10 * abs(points[-1].spectrum[10e6]))
        self.assertAlmostEqual(iip2(points, IF1, IF2), expected_iip2(A1, A2), delta=0.1)

    def test_product_on_tone_refused(self):
        with self.assertRaisesRegex(InterceptError, "IM2 falls on IF1 at 10 MHz"):
            iip2(sweep(A1, A2), 10e6, 20e6)

    def test_too_few_powers_refused(self):
        points = sweep(A1, A2)
        with self.assertRaisesRegex(InterceptError, "two or more"):
            iip2(points[:1], IF1, IF2)
        with self.assertRaisesRegex(InterceptError, "two points at"):
            iip2([points[0], Point(points[0].p_in_dbm, points[1].spectrum)], IF1, IF2)


class ThirdOrder(unittest.TestCase):
    def test_known_polynomial(self):
        self.assertAlmostEqual(iip3(sweep(A1, A2, A3), IF1, IF2), expected_iip3(A1, A3), delta=0.1)
        self.assertAlmostEqual(expected_iip3(A1, A3), -4.77, places=2)

    def test_doubled_a3_lowers_by_3_db(self):
        drop = iip3(sweep(A1, A2, A3), IF1, IF2) - iip3(sweep(A1, A2, 2 * A3), IF1, IF2)
        self.assertAlmostEqual(drop, 10 * math.log10(2), delta=0.1)

    def test_tone_order(self):
        points = scaled(sweep(A1, A2, A3), {IF1: 2.0, 20e6: 4.0})
        self.assertAlmostEqual(iip3(points, IF2, IF1), iip3(points, IF1, IF2), delta=0.01)

    def test_products_averaged_in_db(self):
        points = sweep(A1, A2, A3)
        # one product 12 dB up lifts the IM3 line by 6 dB
        drop = iip3(points, IF1, IF2) - iip3(scaled(points, {20e6: 4.0}), IF1, IF2)
        self.assertAlmostEqual(drop, 10 * math.log10(2), delta=0.01)

    def test_im3_of_slope_two_refused(self):
        points = sweep(A1, A2, A3)
        for point, amplitude in zip(points, AMPLITUDES):
            for frequency in (20e6, 50e6):
                point.spectrum[frequency] /= amplitude
        with self.assertRaisesRegex(InterceptError, "IM3 line rises 2.00 dB/dB, not 3"):
            iip3(points, IF1, IF2)


class Files(unittest.TestCase):
    def test_two_tone_case(self):
        points = read_points(CASES / "intercept_two_tone.txt")
        self.assertEqual([round(point.p_in_dbm, 2) for point in points], [-45.05, -39.03, -33.01])
        self.assertAlmostEqual(iip2(points, IF1, IF2), 33.01, delta=0.1)
        self.assertAlmostEqual(iip3(points, IF1, IF2), -4.77, delta=0.1)

    def test_garbled_case(self):
        with self.assertRaisesRegex(InterceptError, "intercept_garbled.txt line 8 has 4 fields"):
            read_points(CASES / "intercept_garbled.txt")

    def test_garbled_values(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "bins.txt"
            for bad, reason in (("-40 30e6 0.02V", "is not numbers"), ("-40 30e6 inf", "not finite")):
                path.write_text(f"# p_in_dbm frequency_hz amplitude_v\n-40 10e6 1e-6\n{bad}\n")
                with self.subTest(bad=bad), self.assertRaisesRegex(InterceptError, f"line 3 .*{reason}"):
                    read_points(path)

    def test_missing_file(self):
        with self.assertRaisesRegex(InterceptError, "cannot read"):
            read_points(CASES / "absent.txt")


if __name__ == "__main__":
    unittest.main()
