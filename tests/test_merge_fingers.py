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


def run_script(source, target, *options):
    return subprocess.run([sys.executable, os.path.join(SCRIPTS, "merge_fingers.py"), source, target, *options],
                          capture_output=True, text=True)


def caps(lines):
    found = []
    for line in lines:
        cap = merge_fingers.parse_cap(line)
        if cap:
            found.append((cap[0], tuple(cap[1]), cap[2].get("w"), cap[2].get("m")))
    return sorted(found)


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

    def test_script_writes_and_fails_on_bad_input(self):
        with tempfile.TemporaryDirectory() as folder:
            target = os.path.join(folder, "merged.spice")
            done = run_script(os.path.join(CASES, "extracted_fingers.spice"), target)
            self.assertEqual(done.returncode, 0, done.stderr)
            self.assertIn("5 MOS devices merged into 3", done.stdout)
            self.assertNotEqual(run_script(os.path.join(CASES, "extracted_garbled.spice"), target).returncode, 0)
            self.assertNotEqual(run_script(os.path.join(CASES, "no_such.spice"), target).returncode, 0)
            self.assertNotEqual(run_script(os.path.join(CASES, "steps_garbled.txt"), target).returncode, 0)

    def test_device_with_three_nets_fails(self):
        with self.assertRaises(merge_fingers.NetlistError):
            merge_fingers.merge([".subckt x A B VSS", "X4 A B VSS sg13_hv_nmos w=1u l=0.45u", ".ends x"])


class CapMergeTest(unittest.TestCase):

    def merged(self, *pairs):
        with open(os.path.join(CASES, "extracted_caps.spice")) as handle:
            return merge_fingers.merge(handle.read().splitlines(), pairs)

    def test_named_units_join_and_input_units_stay_apart(self):
        self.assertEqual(caps(self.merged(("SUM", "RAMP"))), [
            ("X0", ("SUM", "RAMP"), "4u", "3"),
            ("X1", ("xarray_c_top", "xarray_c_bot"), "4u", None),
            ("X3", ("xarray_c_top", "xarray_c_bot"), "4u", None),
            ("X4", ("RAMP", "SUM"), "4u", None),
            ("X6", ("SUM", "RAMP"), "5u", None),
            ("X7", ("xarray_f_top", "xarray_f_bot"), "4u", None),
            ("X8", ("VSS", "VSS"), "4u", None),
            ("X9", ("VSS", "VSS"), "4u", None)])

    def test_plates_are_not_swapped(self):
        merged = caps(self.merged(("RAMP", "SUM"), ("VSS", "VSS")))
        self.assertIn(("X4", ("RAMP", "SUM"), "4u", None), merged)
        self.assertIn(("X8", ("VSS", "VSS"), "4u", "2"), merged)
        self.assertEqual(sum(1 for cap in merged if cap[1] == ("SUM", "RAMP")), 4)

    def test_without_pairs_every_cap_stays(self):
        self.assertEqual(len(caps(self.merged())), 10)
        self.assertIn("C0 SUM RAMP 1.1f", self.merged(("SUM", "RAMP")))

    def test_pair_with_no_device_fails(self):
        with self.assertRaises(merge_fingers.NetlistError):
            self.merged(("SUM", "RAMP"), ("sum", "ramp"))

    def test_garbled_cap_fails(self):
        with self.assertRaises(merge_fingers.NetlistError):
            merge_fingers.merge(["X0 SUM RAMP cap_cmim l=4u"], [("SUM", "RAMP")])
        with self.assertRaises(merge_fingers.NetlistError):
            merge_fingers.merge(["X0 SUM cap_cmim l=4u w=4u"], [("SUM", "RAMP")])
        with self.assertRaises(merge_fingers.NetlistError):
            merge_fingers.merge(["X0 SUM RAMP cap_cmim l=4u w=4u m=2"], [("SUM", "RAMP")])

    def test_script_merges_named_caps_and_fails_on_bad_input(self):
        source = os.path.join(CASES, "extracted_caps.spice")
        with tempfile.TemporaryDirectory() as folder:
            target = os.path.join(folder, "merged.spice")
            done = run_script(source, target, "--caps", "SUM:RAMP")
            self.assertEqual(done.returncode, 0, done.stderr)
            self.assertIn("10 cap_cmim devices merged into 8", done.stdout)
            for bad in (["--caps", "SUM"], ["--caps"], ["--caps", "SUM:RAMPS"]):
                self.assertNotEqual(run_script(source, target, *bad).returncode, 0, bad)
            garbled = os.path.join(CASES, "extracted_cap_garbled.spice")
            self.assertNotEqual(run_script(garbled, target, "--caps", "SUM:RAMP").returncode, 0)


if __name__ == "__main__":
    unittest.main()
