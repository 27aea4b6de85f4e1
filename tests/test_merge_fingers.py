# ---------------------------------------------------------------------------
# test_merge_fingers.py  Tests of the finger merge of extracted netlists
# ---------------------------------------------------------------------------

import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPTS = os.path.join(HERE, "..", "scripts")
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, SCRIPTS)

import merge_fingers  # noqa: E402


def devices(lines):
    found = {}
    for line in lines:
        device = merge_fingers.parse_mos(line)
        if device:
            found[device[0]] = device
    return found


class MergeTest(unittest.TestCase):

    def merged(self):
        with open(os.path.join(CASES, "extracted_fingers.spice")) as handle:
            return merge_fingers.merge(handle.read().splitlines())

    def test_parallel_fingers_join_with_their_areas_on_the_right_side(self):
        merged = devices(self.merged())
        self.assertEqual(sorted(merged), ["X0", "X3", "X4"])
        _, nets, model, parameters = merged["X0"]
        self.assertEqual(nets, ["A", "G", "B", "VSS"])
        self.assertEqual(parameters["ng"], "3")
        self.assertAlmostEqual(float(parameters["w"]), 0.45e-6, places=15)
        # X1 is flipped, so its source area lies on A, the drain of X0
        self.assertAlmostEqual(float(parameters["ad"]), 150e-15, places=20)
        self.assertAlmostEqual(float(parameters["as"]), 180e-15, places=20)
        self.assertAlmostEqual(float(parameters["pd"]), 2.1e-6, places=15)
        self.assertEqual(parameters["pre_layout"], "0")

    def test_other_length_and_other_lines_stay(self):
        merged = self.merged()
        found = devices(merged)
        self.assertEqual(found["X3"][3]["l"], "0.26u")
        self.assertEqual(found["X4"][3]["ng"], "2")
        self.assertIn("C0 A VSS 1.5f", merged)
        self.assertEqual(merged[0], "* three fingers of one switch, one of them flipped, and an unrelated device")

    def run_script(self, source, target):
        return subprocess.run([sys.executable, os.path.join(SCRIPTS, "merge_fingers.py"), source, target],
                              capture_output=True, text=True)

    def test_script_writes_and_fails_on_bad_input(self):
        with tempfile.TemporaryDirectory() as folder:
            target = os.path.join(folder, "merged.spice")
            done = self.run_script(os.path.join(CASES, "extracted_fingers.spice"), target)
            self.assertEqual(done.returncode, 0, done.stderr)
            self.assertIn("5 MOS devices merged into 3", done.stdout)
            self.assertNotEqual(self.run_script(os.path.join(CASES, "extracted_garbled.spice"), target).returncode, 0)
            self.assertNotEqual(self.run_script(os.path.join(CASES, "no_such.spice"), target).returncode, 0)
            self.assertNotEqual(self.run_script(os.path.join(CASES, "steps_garbled.txt"), target).returncode, 0)

    def test_device_with_three_nets_fails(self):
        with self.assertRaises(merge_fingers.NetlistError):
            merge_fingers.merge([".subckt x A B VSS", "X4 A B VSS sg13_hv_nmos w=1u l=0.45u", ".ends x"])


if __name__ == "__main__":
    unittest.main()
