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


COARSE_PERIODS = (35, 39, 75, 76)
PRESET_PERIODS = (36, 37, 38, 72, 73, 74)


def ideal_ramp(step=LSB, coarse=64 * LSB, changes=None, misses=None):
    """Levels of the ramp bench's 109 periods, with presets set as the deck sets them.

    changes adds to the step of a period (in volts), misses to the level that
    a preset reaches ({"middle": volts, "top": volts}).
    """
    changes, misses = changes or {}, misses or {}
    levels = {0: 0.3, 1: 0.3}
    for k in range(2, ramp_post.PERIODS):
        if k in (36, 37):
            target = levels[35] + 29 * (levels[35] - levels[34]) + misses.get("middle", 0)
            levels[k] = levels[k - 1] + (0.6 if k == 36 else 1.0) * (target - levels[k - 1])
        elif k in (72, 73):
            target = levels[71] + 29 * (levels[39] - levels[38]) + misses.get("top", 0)
            levels[k] = levels[k - 1] + (0.6 if k == 72 else 1.0) * (target - levels[k - 1])
        elif k in (38, 74):
            levels[k] = levels[k - 1]
        else:
            levels[k] = levels[k - 1] + (coarse if k in COARSE_PERIODS else step) + changes.get(k, 0)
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
        levels = ideal_ramp()
        figures = as_dict(ramp_post.figures(levels))
        self.assertAlmostEqual(figures["dnl_lsb"][0], 0, places=9)
        self.assertEqual(len(figures["coarse_err_lsb"]), 2)
        for value in figures["coarse_err_lsb"]:
            self.assertAlmostEqual(value, 0, places=9)
        self.assertAlmostEqual(figures["mean_step_uv"][0], 586, places=6)
        for name in ("preset_middle_err_lsb", "preset_top_err_lsb"):
            self.assertAlmostEqual(figures[name][0], 0, places=9)

        # the windows start where codes 2017 and 4033 land, and end at code 4065
        self.assertAlmostEqual((levels[39] - 0.3) / LSB, 2017, places=6)
        self.assertAlmostEqual((levels[76] - 0.3) / LSB, 4033, places=6)
        self.assertAlmostEqual((levels[108] - 0.3) / LSB, 4065, places=6)

    def test_fine_step_error_against_the_nominal_lsb(self):
        # the mean fine step 4% high, 1.5% low and doubled, against 2.4 V / 4096
        nominal = 2.4 / 4096
        for scale, expected in ((1.04, 4.0), (0.985, -1.5), (2.0, 100.0)):
            step = scale * nominal
            found = as_dict(ramp_post.figures(ideal_ramp(step=step, coarse=64 * step)))["fine_step_err_pct"]
            self.assertEqual(len(found), 1)
            self.assertAlmostEqual(found[0], expected, places=6)

    def test_fine_step_error_follows_the_mean_of_the_windows(self):
        # one step 0.96 LSB wide in the middle window lifts the mean by 0.01 %
        nominal = 2.4 / 4096
        levels = ideal_ramp(step=nominal, coarse=64 * nominal, changes={50: 0.96 * nominal})
        found = as_dict(ramp_post.figures(levels))["fine_step_err_pct"][0]
        self.assertAlmostEqual(found, 0.96 / 96 * 100, places=6)

    def test_one_wide_step_in_each_order(self):
        # 0.4 LSB wider step at the bottom and 0.2 LSB at the top, then swapped
        for first, second in ((0.4, 0.2), (0.2, 0.4)):
            levels = ideal_ramp(changes={10: first * LSB, 90: second * LSB})
            mean = LSB * (1 + (first + second) / 96)
            expected = max(abs((1 + first) * LSB / mean - 1), abs((1 + second) * LSB / mean - 1))
            figures = as_dict(ramp_post.figures(levels))
            self.assertAlmostEqual(figures["dnl_lsb"][0], expected, places=9)
            self.assertGreater(figures["dnl_lsb"][0], 0.35 if max(first, second) == 0.4 else 0)

    def test_signed_dnl_lands_in_its_window(self):
        # one step 0.5 LSB wide in the middle window, one 0.3 LSB narrow at the top
        levels = ideal_ramp(changes={45: 0.5 * LSB, 100: -0.3 * LSB})
        mean, dnl = ramp_post.dnl_windows(levels)
        self.assertAlmostEqual(mean, LSB * (1 + 0.2 / 96), places=12)
        self.assertEqual([len(errors) for errors in dnl.values()], [32, 32, 32])
        self.assertAlmostEqual(dnl["middle"][45 - 40], 1.5 / (1 + 0.2 / 96) - 1, places=9)
        self.assertAlmostEqual(dnl["top"][100 - 77], 0.7 / (1 + 0.2 / 96) - 1, places=9)
        self.assertLess(max(abs(error) for error in dnl["bottom"]), 0.003)

    def test_coarse_error_sign_and_place(self):
        # The bottom coarse step 0.7 LSB short, the top one 0.5 LSB long
        for bottom, top in ((-0.7, 0.5), (0.5, -0.7)):
            levels = ideal_ramp(changes={35: bottom * LSB, 76: top * LSB})
            found = as_dict(ramp_post.figures(levels))["coarse_err_lsb"]
            self.assertAlmostEqual(found[0], bottom, places=9)
            self.assertAlmostEqual(found[1], top, places=9)

    def test_other_coarse_steps_are_not_measured(self):
        # The coarse steps before the middle window and before the top coarse
        # step only place the windows
        levels = ideal_ramp(changes={39: -0.9 * LSB, 75: 0.8 * LSB})
        figures = as_dict(ramp_post.figures(levels))
        for value in figures["coarse_err_lsb"] + figures["dnl_lsb"]:
            self.assertAlmostEqual(value, 0, places=9)

    def test_first_step_after_reset_is_not_a_dnl_step(self):
        levels = ideal_ramp(changes={2: 0.8 * LSB})
        figures = as_dict(ramp_post.figures(levels))
        self.assertAlmostEqual(figures["dnl_lsb"][0], 0, places=9)
        for value in figures["coarse_err_lsb"]:
            self.assertAlmostEqual(value, 0, places=9)

    def test_coarse_error_follows_its_own_window(self):
        # Fine steps 1 % wider in the top window only: the top coarse step is
        # then 0.64 LSB short of 64 of them, the bottom one is exact
        levels = ideal_ramp(changes={k: 0.01 * LSB for k in range(77, 109)})
        mean = LSB * (1 + 0.01 / 3)
        bottom, top = as_dict(ramp_post.figures(levels))["coarse_err_lsb"]
        self.assertAlmostEqual(bottom, 0, places=9)
        self.assertAlmostEqual(top, -0.64 * LSB / mean, places=9)

    def test_coarse_step_of_double_size_is_64_lsb_off(self):
        bottom, top = as_dict(ramp_post.figures(ideal_ramp(coarse=128 * LSB)))["coarse_err_lsb"]
        self.assertAlmostEqual(bottom, 64, places=6)
        self.assertAlmostEqual(top, 64, places=6)

    def test_preset_periods_are_never_steps(self):
        # Whatever RAMP does while a preset runs, no figure moves
        clean = as_dict(ramp_post.figures(ideal_ramp()))
        levels = ideal_ramp()
        levels.update({36: 0.0, 37: 5.0, 72: -1.0, 73: 9.0})
        self.assertEqual(as_dict(ramp_post.figures(levels)), clean)
        for period in PRESET_PERIODS:
            for window in ramp_post.DNL_WINDOWS.values():
                self.assertNotIn(period, window)
            self.assertNotIn(period, ramp_post.COARSE_STEPS.values())

    def test_preset_error_sign_and_place(self):
        for middle, top in ((0.5, -0.25), (-0.25, 0.5)):
            levels = ideal_ramp(misses={"middle": middle * LSB, "top": top * LSB})
            figures = as_dict(ramp_post.figures(levels))
            self.assertAlmostEqual(figures["preset_middle_err_lsb"][0], middle, places=9)
            self.assertAlmostEqual(figures["preset_top_err_lsb"][0], top, places=9)
            for value in figures["coarse_err_lsb"] + figures["dnl_lsb"]:
                self.assertAlmostEqual(value, 0, places=9)

    def test_preset_that_misses_its_level_fails(self):
        for misses in ({"middle": 2 * LSB}, {"top": -2 * LSB}, {"middle": 64 * LSB}):
            with self.assertRaises(LevelError):
                ramp_post.figures(ideal_ramp(misses=misses))

    def test_falling_ramp_fails(self):
        with self.assertRaises(LevelError):
            ramp_post.figures(ideal_ramp(step=-LSB, coarse=-64 * LSB))

    def test_short_long_and_garbled_tables_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            levels = ideal_ramp()
            write_table(folder, "levels.txt", {k: v for k, v in levels.items() if k < 108})
            with self.assertRaises(LevelError):
                ramp_post.compute(os.path.join(folder, "levels.txt"))
            write_table(folder, "levels.txt", {k: 0.3 + k * LSB for k in range(161)})
            with self.assertRaises(LevelError):
                ramp_post.compute(os.path.join(folder, "levels.txt"))
        with self.assertRaises(LevelError):
            ramp_post.compute(os.path.join(CASES, "levels_garbled.txt"))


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
            self.assertEqual(done.stdout.count("fine_step_err_pct = "), 1)

            write_table(folder, "held.txt", FastPassTest().held({1930: -1.5}))
            done = self.run_script("fastpass_post.py", folder)
            self.assertEqual(done.returncode, 0)
            self.assertIn("worst_err_lsb = 1.5\n", done.stdout)


if __name__ == "__main__":
    unittest.main()
