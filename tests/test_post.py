# ---------------------------------------------------------------------------
# test_post.py         Tests of the bench post scripts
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

import fastpass_post  # noqa: E402
import ramp_post  # noqa: E402
from levels import LevelError, read_table  # noqa: E402

LSB = 586e-6


def ideal_ramp(step=LSB, coarse=64 * LSB):
    """Levels of the ramp bench's 161 periods for exact steps."""
    coarse_periods = set(range(35, 66)) | set(range(98, 129))
    levels, level = {}, 0.3
    for k in range(ramp_post.PERIODS):
        if k in (0, 1):
            level = 0.3
        elif k in coarse_periods:
            level += coarse
        else:
            level += step
        levels[k] = level
    return levels


def shift_from(levels, first, delta):
    """Make the step into period 'first' larger by delta, moving all later levels."""
    return {k: v + (delta if k >= first else 0) for k, v in levels.items()}


def as_dict(figures):
    found = {}
    for name, value in figures:
        found.setdefault(name, []).append(value)
    return found


def write_table(folder, name, table):
    with open(os.path.join(folder, name), "w") as handle:
        for index, volts in sorted(table.items()):
            handle.write(f" {index:d}\t{volts:.9e}\n")


class RampTest(unittest.TestCase):

    def test_ideal_ramp_has_no_error(self):
        figures = as_dict(ramp_post.figures(ideal_ramp()))
        self.assertAlmostEqual(figures["dnl_lsb"][0], 0, places=9)
        self.assertEqual(len(figures["coarse_err_lsb"]), 2)
        for value in figures["coarse_err_lsb"]:
            self.assertAlmostEqual(value, 0, places=9)
        self.assertAlmostEqual(figures["mean_step_uv"][0], 586, places=6)

    def test_one_wide_step_in_each_order(self):
        # 0.4 LSB wider step at the bottom and 0.2 LSB at the top, then swapped
        for first, second in ((0.4, 0.2), (0.2, 0.4)):
            levels = shift_from(shift_from(ideal_ramp(), 10, first * LSB), 140, second * LSB)
            mean = LSB * (1 + (first + second) / 96)
            expected = max(abs((1 + first) * LSB / mean - 1), abs((1 + second) * LSB / mean - 1))
            figures = as_dict(ramp_post.figures(levels))
            self.assertAlmostEqual(figures["dnl_lsb"][0], expected, places=9)
            self.assertGreater(figures["dnl_lsb"][0], 0.35 if max(first, second) == 0.4 else 0)

    def test_signed_dnl_lands_in_its_window(self):
        # one step 0.5 LSB wide in the middle window, one 0.3 LSB narrow at the top
        levels = shift_from(shift_from(ideal_ramp(), 70, 0.5 * LSB), 150, -0.3 * LSB)
        mean, dnl = ramp_post.dnl_windows(levels)
        self.assertAlmostEqual(mean, LSB * (1 + 0.2 / 96), places=12)
        self.assertEqual([len(errors) for errors in dnl.values()], [32, 32, 32])
        self.assertAlmostEqual(dnl["middle"][70 - 66], 1.5 / (1 + 0.2 / 96) - 1, places=9)
        self.assertAlmostEqual(dnl["top"][150 - 129], 0.7 / (1 + 0.2 / 96) - 1, places=9)
        self.assertLess(max(abs(error) for error in dnl["bottom"]), 0.003)

    def test_coarse_error_sign_and_place(self):
        # The bottom coarse step 0.7 LSB short, the top one 0.5 LSB long
        levels = shift_from(ideal_ramp(), 35, -0.7 * LSB)
        levels = shift_from(levels, 128, 0.5 * LSB)
        bottom, top = as_dict(ramp_post.figures(levels))["coarse_err_lsb"]
        self.assertAlmostEqual(bottom, -0.7, places=9)
        self.assertAlmostEqual(top, 0.5, places=9)

    def test_first_step_after_reset_is_not_a_dnl_step(self):
        levels = shift_from(ideal_ramp(), 2, 0.8 * LSB)
        figures = as_dict(ramp_post.figures(levels))
        self.assertAlmostEqual(figures["dnl_lsb"][0], 0, places=9)
        for value in figures["coarse_err_lsb"]:
            self.assertAlmostEqual(value, 0, places=9)

    def test_coarse_error_follows_its_own_window(self):
        # Fine steps 1 % wider in the top window only: the top coarse step is
        # then 0.64 LSB short of 64 of them, the bottom one is exact
        levels = ideal_ramp()
        for k in range(129, 161):
            levels = shift_from(levels, k, 0.01 * LSB)
        mean = LSB * (1 + 0.01 / 3)
        bottom, top = as_dict(ramp_post.figures(levels))["coarse_err_lsb"]
        self.assertAlmostEqual(bottom, 0, places=9)
        self.assertAlmostEqual(top, -0.64 * LSB / mean, places=9)

    def test_coarse_step_of_double_size_is_64_lsb_off(self):
        bottom, top = as_dict(ramp_post.figures(ideal_ramp(coarse=128 * LSB)))["coarse_err_lsb"]
        self.assertAlmostEqual(bottom, 64, places=6)
        self.assertAlmostEqual(top, 64, places=6)

    def test_falling_ramp_fails(self):
        with self.assertRaises(LevelError):
            ramp_post.figures(ideal_ramp(step=-LSB, coarse=-64 * LSB))


class FastPassTest(unittest.TestCase):

    def held(self, errors):
        codes = (0, 644, 1930, 3213, 4002)
        return {code: 0.3 + (code + errors.get(code, 0)) * LSB for code in codes}

    def test_worst_error_in_both_orders(self):
        for errors, worst in (({644: 2.0, 3213: -2.5}, 2.5), ({644: -2.5, 3213: 2.0}, 2.5), ({1930: 1.25}, 1.25)):
            figures = as_dict(fastpass_post.figures(self.held(errors)))
            self.assertAlmostEqual(figures["worst_err_lsb"][0], worst, places=9)
            for code, error in errors.items():
                self.assertAlmostEqual(figures[f"err_{code}_lsb"][0], error, places=9)

    def test_lsb_comes_from_the_end_points(self):
        held = {code: 0.35 + code * 2 * LSB for code in (0, 644, 1930, 3213, 4002)}
        figures = as_dict(fastpass_post.figures(held))
        self.assertAlmostEqual(figures["lsb_uv"][0], 1172, places=6)
        self.assertAlmostEqual(figures["worst_err_lsb"][0], 0, places=9)

    def test_too_few_levels_fail(self):
        with self.assertRaises(LevelError):
            fastpass_post.figures({0: 0.3, 4002: 2.6})

    def test_falling_levels_fail(self):
        with self.assertRaises(LevelError):
            fastpass_post.figures({0: 2.6, 644: 2.0, 4002: 0.3})

    def test_stopped_run_zeros_fail(self):
        with self.assertRaises(LevelError):
            fastpass_post.figures({code: 0.0 for code in (0, 644, 1930, 3213, 4002)})


class TableTest(unittest.TestCase):

    def test_garbled_and_short_tables_fail(self):
        with self.assertRaises(LevelError):
            read_table(os.path.join(CASES, "held_garbled.txt"))
        with self.assertRaises(LevelError):
            read_table(os.path.join(CASES, "held_three_columns.txt"))
        with self.assertRaises(LevelError):
            read_table(os.path.join(CASES, "levels_short.txt"), ramp_post.PERIODS)
        with self.assertRaises(LevelError):
            read_table(os.path.join(CASES, "no_such_table.txt"))

    def run_script(self, script, folder):
        environment = dict(os.environ)
        environment.pop("SIGNOFF_DIR", None)
        if folder is not None:
            environment["SIGNOFF_DIR"] = folder
        return subprocess.run([sys.executable, os.path.join(SCRIPTS, script)], env=environment,
                              capture_output=True, text=True)

    def test_scripts_print_figures_and_fail_without_input(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertNotEqual(self.run_script("ramp_post.py", folder).returncode, 0)
            self.assertNotEqual(self.run_script("fastpass_post.py", folder).returncode, 0)
            self.assertNotEqual(self.run_script("ramp_post.py", None).returncode, 0)

            write_table(folder, "levels.txt", ideal_ramp())
            done = self.run_script("ramp_post.py", folder)
            self.assertEqual(done.returncode, 0)
            self.assertEqual(done.stdout.count("coarse_err_lsb = "), 2)
            self.assertIn("dnl_lsb = ", done.stdout)

            write_table(folder, "held.txt", FastPassTest().held({1930: -1.5}))
            done = self.run_script("fastpass_post.py", folder)
            self.assertEqual(done.returncode, 0)
            self.assertIn("worst_err_lsb = 1.5\n", done.stdout)


if __name__ == "__main__":
    unittest.main()
