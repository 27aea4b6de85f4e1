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

    def test_equal_parallel_devices_join_with_a_multiplier(self):
        merged = devices(self.merged())
        self.assertEqual(sorted(merged), ["X0", "X3", "X4"])
        _, nets, model, parameters = merged["X0"]
        self.assertEqual(sorted((nets[0], nets[2])), ["A", "B"])
        self.assertEqual(parameters["m"], "3")
        self.assertEqual(parameters["w"], "0.15u")
        # X1 is flipped, so its areas are swapped back before it is compared
        area_of = {nets[0]: parameters["ad"], nets[2]: parameters["as"]}
        self.assertEqual(area_of, {"A": "50f", "B": "60f"})
        self.assertEqual(parameters["pre_layout"], "0")
        self.assertNotIn("m", merged["X3"][3])

    def test_unequal_areas_stay_apart(self):
        lines = [".subckt x A B G VSS",
                 "X0 A G B VSS sg13_lv_nmos ad=50f as=60f w=0.15u l=0.13u",
                 "X1 A G B VSS sg13_lv_nmos ad=55f as=60f w=0.15u l=0.13u", ".ends x"]
        self.assertEqual(sorted(devices(merge_fingers.merge(lines))), ["X0", "X1"])

    def test_other_length_and_other_lines_stay(self):
        merged = self.merged()
        found = devices(merged)
        self.assertEqual(found["X3"][3]["l"], "0.26u")
        self.assertEqual(found["X4"][3]["ng"], "2")
        self.assertEqual(found["X4"][1][1], "H")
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
