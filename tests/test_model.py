# ---------------------------------------------------------------------------
# test_model.py        Tests of the real-number model in Icarus
# ---------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

from levels import read_table  # noqa: E402
from model_figures import LSB, inl_lsb, range_margin  # noqa: E402

SOURCES = ("rtl/tresa_seq.sv", "model/tresa_model.sv", "model/tresa_model_runs.sv")
FAST_CODES = (0, 644, 1930, 3213, 4002)
RESET = 0.3
HOLD_CAP = 5e-12
CINT = 12.6e-12

# channel 0 is read 108.5 us after its gate opens: its dwell ends at 7.0 us
# and the last gate opens at 115.0 us
CHANNEL0_OPEN_US = 108.5


def params(gain=None, pedestal=0.0, sum_leak=0.0, hold_leak=0.0, ramp_max=3.5):
    """Parameter lines with exact steps and the chosen departures from them."""
    scalars = {
        "vref_v": 0.3, "reset_level_v": RESET, "fine_step_v": LSB, "fine_from_v": 0.3,
        "coarse_step_v": 64 * LSB, "coarse_from_v": 0.3, "cint_f": CINT, "hold_cap_f": HOLD_CAP,
        "leak_low_ramp_v": 0.3, "leak_high_ramp_v": 2.7, "ramp_max_v": ramp_max,
    }
    lines = [f"{name} {value!r}" for name, value in scalars.items()]
    for level in (0.0, 0.3, 1.5, 2.7):
        error = 0.0 if gain is None else -(level - 0.3) / gain
        lines += [f"sum_err_v {level} {error!r}", f"sum_leak_a {level} {sum_leak!r}",
                  f"hold_tau_s {level} 1.3e-7", f"pedestal_v {level} {pedestal!r}",
                  f"hold_leak_low_a {level} {hold_leak!r}", f"hold_leak_high_a {level} {hold_leak!r}"]
    return "# test parameters\n" + "\n".join(lines) + "\n"


def gear_counts(codes):
    """{code: (coarse steps, fine steps)} from code 0, by the fast-mode rule."""
    count, coarse, fine, result = 0, 0, 0, {}
    for code in sorted(codes):
        while code - count >= 64:
            count, coarse = count + 64, coarse + 1
        fine, count = fine + code - count, code
        result[code] = (coarse, fine)
    return result


class ModelTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        if shutil.which("iverilog") is None:
            raise RuntimeError("iverilog is not installed")
        cls.folder = tempfile.mkdtemp()
        cls.binary = os.path.join(cls.folder, "runs.vvp")
        subprocess.run(["iverilog", "-g2012", "-o", cls.binary] + [os.path.join(ROOT, name) for name in SOURCES],
                       check=True)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def run_model(self, text, run="fastpass", path=None):
        if path is None:
            path = os.path.join(self.folder, "params.txt")
            with open(path, "w") as handle:
                handle.write(text)
        out = os.path.join(self.folder, f"{run}.txt")
        if os.path.exists(out):
            os.remove(out)
        result = subprocess.run(["vvp", "-n", self.binary, f"+model_params={path}", f"+run={run}", f"+out={out}"],
                                capture_output=True, text=True)
        return result, out

    def held(self, text):
        result, out = self.run_model(text)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertIn("cycles = 112.5", result.stdout)
        return read_table(out)

    def test_exact_steps_and_pedestal(self):
        counts = gear_counts(FAST_CODES)
        for pedestal in (0.0, 1e-3, -0.4e-3):
            held = self.held(params(pedestal=pedestal))
            self.assertEqual(sorted(held), list(FAST_CODES))
            for code, (coarse, fine) in counts.items():
                expected = RESET + (64 * coarse + fine) * LSB + pedestal
                self.assertAlmostEqual((held[code] - expected) / LSB, 0, delta=0.002)

    def test_finite_gain_lowers_the_top_and_bows_the_ramp(self):
        gain = 5600.0
        held = self.held(params(gain=gain))
        # each step shrinks with SUM, by (V - 0.3) / (0.3 A) of itself
        deficit = (4002 * LSB) ** 2 / (2 * 0.3 * gain) / LSB
        self.assertAlmostEqual((RESET + 4002 * LSB - held[4002]) / LSB, deficit, delta=0.1 * deficit)

        result, out = self.run_model(params(gain=gain), run="ramp")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        bow = 4095 * (4095 * LSB) / (0.3 * gain) / 8
        self.assertAlmostEqual(inl_lsb(read_table(out, 4096)), bow, delta=0.05 * bow)

    def test_leakage_signs(self):
        # current into a hold raises it, current into SUM lowers RAMP
        held = self.held(params(hold_leak=50e-12))
        rise = 50e-12 / HOLD_CAP * CHANNEL0_OPEN_US * 1e-6 / LSB
        self.assertAlmostEqual((held[0] - RESET) / LSB, rise, delta=0.01)

        held = self.held(params(sum_leak=20e-12))
        self.assertLess(held[4002], RESET + 4002 * LSB - 0.1 * LSB)
        self.assertAlmostEqual(held[0], RESET, delta=0.01 * LSB)

    def test_ramp_stays_at_the_output_range(self):
        clip = 2.0
        counts = gear_counts(FAST_CODES)
        held = self.held(params(ramp_max=clip))
        for code, (coarse, fine) in counts.items():
            expected = min(RESET + (64 * coarse + fine) * LSB, clip)
            self.assertAlmostEqual((held[code] - expected) / LSB, 0, delta=0.002, msg=code)
        self.assertAlmostEqual((held[4002] - clip) / LSB, 0, delta=0.002)

        # the clipped ramp bends away from its end-point line at the clip
        result, out = self.run_model(params(ramp_max=clip), run="ramp")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        levels = read_table(out, 4096)
        self.assertAlmostEqual(levels[4095], clip, places=9)
        first = (clip - RESET) / LSB
        expected = first * (1 - (clip - RESET) / (4095 * LSB))
        self.assertAlmostEqual(inl_lsb(levels), expected, delta=1.0)

        result, out = self.run_model(params(ramp_max=RESET + 4095 * LSB + 0.05), run="ramp")
        self.assertAlmostEqual(inl_lsb(read_table(out, 4096)), 0, delta=0.01)

    def test_range_margin_of_the_model_ramp(self):
        # 80 mV above code 4095, then a range that clips the ramp at 2.0 V
        top = RESET + 4095 * LSB
        for ramp_max, expected in ((top + 0.08, 80.0), (2.0, (2.0 - top) * 1e3)):
            result, out = self.run_model(params(ramp_max=ramp_max), run="ramp")
            self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
            last, margin = range_margin(read_table(out, 4096), ramp_max, RESET, LSB)
            self.assertAlmostEqual(last, top, delta=1e-6)
            self.assertAlmostEqual(margin, expected, delta=1e-3)

    def test_bad_parameter_files_fail(self):
        for name in ("model_params_garbled.txt", "model_params_missing.txt", "model_params_unknown.txt",
                     "model_params_twice.txt", "model_params_no_range.txt", "no_such_params.txt"):
            result, out = self.run_model(None, path=os.path.join(CASES, name))
            self.assertNotEqual(result.returncode, 0, name)
            self.assertFalse(os.path.exists(out), name)

        # the file without its output range runs once that is given
        with open(os.path.join(CASES, "model_params_no_range.txt")) as handle:
            result, out = self.run_model(handle.read() + "ramp_max_v 3.5\n")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)


if __name__ == "__main__":
    unittest.main()
