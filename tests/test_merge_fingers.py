import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

import merge_fingers  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def devices(lines):
    found = {}
    for line in lines:
        words = line.split()
        if words and words[0].startswith("X"):
            found[tuple(words[1:5])] = dict(word.split("=") for word in words[6:])
    return found


class Merge(unittest.TestCase):
    def setUp(self):
        self.lines = (CASES / "extracted_fingers.spice").read_text().split("\n")

    def test_parallel_fingers_become_one_device(self):
        kept, fingers, dropped, merged = merge_fingers.merge(self.lines)
        self.assertEqual((fingers, dropped, merged), (5, 1, 2))
        device = devices(kept)[("A", "G", "S", "VSS")]
        self.assertAlmostEqual(merge_fingers.number(device["w"]), 12.5e-6)
        self.assertEqual(device["ng"], "3")

    def test_flipped_finger_adds_its_areas_to_the_right_side(self):
        device = devices(merge_fingers.merge(self.lines)[0])[("A", "G", "S", "VSS")]
        # X1 names A as its source, so its as and ps belong to the A side
        self.assertAlmostEqual(float(device["ad"]), 1e-12 + 0.5e-12 + 1e-12)
        self.assertAlmostEqual(float(device["as"]), 2e-12 + 3e-12 + 2e-12)
        self.assertAlmostEqual(float(device["pd"]), 4e-6 + 2e-6 + 4e-6)
        self.assertAlmostEqual(float(device["ps"]), 6e-6 + 8e-6 + 6e-6)

    def test_other_gate_and_other_lines_are_kept(self):
        kept = merge_fingers.merge(self.lines)[0]
        self.assertIn(("B", "H", "S", "VSS"), devices(kept))
        self.assertIn("C0 A VSS 1.5f", kept)
        self.assertNotIn(("VSS", "VSS", "VSS", "VSS"), devices(kept))
        self.assertEqual(kept[-2].split()[0], ".ends")

    def test_garbled_parameter_fails(self):
        lines = [line.replace("w=5u", "w=five") for line in self.lines]
        with self.assertRaises(merge_fingers.MergeError):
            merge_fingers.merge(lines)

    def test_missing_width_fails(self):
        lines = [line.replace(" w=5u", "") for line in self.lines]
        with self.assertRaises(merge_fingers.MergeError):
            merge_fingers.merge(lines)

    def test_unterminated_subcircuit_fails(self):
        with self.assertRaises(merge_fingers.MergeError):
            merge_fingers.merge([line for line in self.lines if not line.startswith(".ends")])

    def test_missing_file_fails(self):
        self.assertEqual(merge_fingers.main(["merge_fingers.py", str(CASES / "absent.spice"), "/tmp/x.spice"]), 1)


if __name__ == "__main__":
    unittest.main()
