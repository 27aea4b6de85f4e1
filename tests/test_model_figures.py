# ---------------------------------------------------------------------------
# test_model_figures.py  Tests of the model bench's computations
# ---------------------------------------------------------------------------

import math
import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import model_figures as mf  # noqa: E402
from levels import LevelError, read_table  # noqa: E402

LSB = mf.LSB
CINT = 12.6e-12


def step_levels(fine=LSB, coarse=64 * LSB, leak=0.0):
    """Deck levels for exact steps, with a current into SUM that lowers RAMP every period."""
    levels, level = [], 0.3
    for k in range(mf.STEP_PERIODS):
        if k > mf.RESET_PERIOD:
            level -= leak / CINT * mf.PERIOD
        if k in mf.COARSE_PERIODS:
            level += coarse
        elif k in mf.FINE_PERIODS:
            level += fine
        levels.append(level)
    return levels


def hold_run(tau, pedestals, vdda=3.3):
    """(times, columns) of the hold deck for an exact exponential and given pedestals."""
    closed, opened = 0.1e-6, 4.1e-6
    times = [index * 2e-9 for index in range(2301)]
    gate = [vdda if closed <= t < opened else 0.0 for t in times]
    ramps, holds = [], []
    for level, pedestal in zip(mf.HOLD_LEVELS, pedestals):
        ramp = [level - (mf.HOLD_STEP if t < mf.HOLD_STEP_TIME else 0.0) for t in times]
        hold = []
        for t, r in zip(times, ramp):
            if t < mf.HOLD_STEP_TIME:
                hold.append(r)
            elif t < opened:
                hold.append(level - mf.HOLD_STEP * math.exp(-(t - mf.HOLD_STEP_TIME) / tau))
            else:
                hold.append(level + pedestal)
        ramps.append(ramp)
        holds.append(hold)
    return times, [gate] + ramps + holds


class StepTest(unittest.TestCase):

    def test_exact_steps(self):
        leak = [(0.3, 0.0), (2.7, 0.0)]
        result = mf.step_figures(step_levels(), leak, CINT)
        self.assertAlmostEqual(result["fine_step_v"] / LSB, 1, places=9)
        self.assertAlmostEqual(result["coarse_step_v"] / LSB, 64, places=9)
        self.assertAlmostEqual(result["reset_level_v"], 0.3, places=12)
        self.assertAlmostEqual(result["coarse_from_v"], 0.3, places=12)
        self.assertAlmostEqual(result["fine_from_v"], 0.3 + 256 * LSB, places=12)

    def test_leak_drift_is_taken_out_with_its_sign(self):
        for current in (2e-12, -5e-12):
            leak = [(0.3, current), (2.7, current)]
            result = mf.step_figures(step_levels(leak=current), leak, CINT)
            self.assertAlmostEqual(result["fine_step_v"] / LSB, 1, places=7)
            self.assertAlmostEqual(result["coarse_step_v"] / LSB, 64, places=7)
            self.assertAlmostEqual(result["idle_drift_v"], -current / CINT * mf.PERIOD, places=12)

    def test_swapped_gears_fail(self):
        with self.assertRaises(LevelError):
            mf.step_figures(step_levels(fine=64 * LSB, coarse=LSB), [(0.3, 0.0), (2.7, 0.0)], CINT)

    def test_falling_ramp_fails(self):
        with self.assertRaises(LevelError):
            mf.step_figures(step_levels(fine=-LSB), [(0.3, 0.0), (2.7, 0.0)], CINT)


class OtaTest(unittest.TestCase):

    def rows(self, gain, leak):
        rows = []
        for index in range(51):
            ramp = 0.25 + 0.05 * index
            error = 1e-4 - ramp / gain
            rows.append([ramp - 0.3, ramp, 0.3 + error, 0.3, -leak(ramp)])
        return rows

    def test_gain_and_leak_sign(self):
        for gain in (5600.0, 20000.0):
            error, leak = mf.ota_tables(self.rows(gain, lambda ramp: 1e-12 * ramp))
            for level in mf.GAIN_LEVELS:
                self.assertAlmostEqual(mf.gain_db(error, level), 20 * math.log10(gain), places=6)
            self.assertAlmostEqual(mf.interpolate(leak, 1.5), 1.5e-12, places=20)
            self.assertAlmostEqual(mf.interpolate(error, 0.3), 1e-4 - 0.3 / gain, places=12)

    def test_short_sweep_fails(self):
        with self.assertRaises(LevelError):
            mf.ota_tables(self.rows(5600.0, lambda ramp: 0.0)[:40])

    def test_rising_error_fails(self):
        error, _ = mf.ota_tables(self.rows(-5600.0, lambda ramp: 0.0))
        with self.assertRaises(LevelError):
            mf.gain_db(error, 1.5)

    def test_garbled_table_fails(self):
        with self.assertRaises(LevelError):
            mf.read_rows(os.path.join(CASES, "model_ota_garbled.txt"), 5)
        with self.assertRaises(LevelError):
            mf.read_rows(os.path.join(CASES, "no_such_table.txt"), 5)


def sweep_rows(error, tops, clip=None, step=0.005):
    """OTA sweep rows (RAMP less SUM, RAMP, SUM, VREF, current) for an input error against RAMP.

    RAMP runs over the given levels, and past clip it stays there while the
    swept level goes on, which leaves the rest on SUM.
    """
    rows, level = [], 0.25
    while level <= tops + 1e-9:
        ramp = level if clip is None else min(level, clip)
        sum_node = 0.3 + error(ramp) - (level - ramp)
        rows.append([ramp - sum_node, ramp, sum_node, 0.3, -1e-15 * ramp])
        level += step
    return rows


def linear(gain):
    return lambda ramp: 1e-4 - ramp / gain


class OutputRangeTest(unittest.TestCase):

    def test_hard_clip(self):
        for clip in (2.95, 3.26):
            rows = sweep_rows(linear(1e4), 3.4, clip=clip)
            for order in (rows, rows[::-1]):
                found = mf.output_range(order)
                self.assertLessEqual(found, clip + 1e-9)
                self.assertGreater(found, clip - 0.006)

    def test_soft_knee_ends_at_40_db(self):
        # |dE/dRAMP| = 1e-4 + 2 k (RAMP - 2.9) reaches 1e-2 at 2.9 + 0.0099 / (2 k)
        for curvature, expected in ((0.5, 2.9099), (0.25, 2.9198)):
            def error(ramp, k=curvature):
                return 1e-4 - ramp / 1e4 - (k * (ramp - 2.9) ** 2 if ramp > 2.9 else 0.0)
            rows = sweep_rows(error, 3.1, step=0.001)
            self.assertAlmostEqual(mf.output_range(rows), expected, delta=0.0015)

    def test_lowest_end_above_mid_range_counts(self):
        # a weak stretch at 0.5 V is below the mid-range and does not end the range;
        # of two knees above it, the lower one ends the range in either order of the rows
        def error(ramp):
            value = 1e-4 - ramp / 1e4
            if 0.5 < ramp < 0.6:
                value -= 0.05 * (ramp - 0.5)
            elif ramp >= 0.6:
                value -= 0.005
            if 2.2 < ramp < 2.25:
                value -= 0.05 * (ramp - 2.2)
            elif ramp >= 2.25:
                value -= 0.0025
            return value
        rows = sweep_rows(error, 3.3, clip=2.8)
        for order in (rows, rows[::-1]):
            self.assertAlmostEqual(mf.output_range(order), 2.2, delta=0.0051)

    def test_sweep_that_never_leaves_the_range_fails(self):
        rows = sweep_rows(linear(1e4), 2.95)
        with self.assertRaises(LevelError):
            mf.output_range(rows)
        error, _ = mf.ota_tables(rows)
        self.assertAlmostEqual(error[-1][0], 2.95, places=6)

    def test_tables_end_at_the_range(self):
        for clip in (2.6, 3.1):
            rows = sweep_rows(linear(1e4), 3.3, clip=clip)
            error, leak = mf.ota_tables(rows)
            self.assertEqual(error[-1][0], mf.output_range(rows))
            self.assertEqual([level for level, _ in error], [level for level, _ in leak])
            self.assertAlmostEqual(mf.gain_db(error, 1.5), 80, places=3)


class ThinTest(unittest.TestCase):

    def test_spacing_and_last_row(self):
        table = [(0.25 + 0.005 * index, float(index)) for index in range(603)]
        kept = mf.thin(table)
        self.assertEqual(kept[0], table[0])
        self.assertEqual(kept[-1], table[-1])
        self.assertEqual(len(kept), 62)
        gaps = [high - low for (low, _), (high, _) in zip(kept, kept[1:])]
        self.assertTrue(all(abs(gap - 0.05) < 1e-9 for gap in gaps[:-1]), gaps)
        self.assertAlmostEqual(gaps[-1], 0.01, places=9)

    def test_short_tables(self):
        self.assertEqual(mf.thin([(0.3, 1.0)]), [(0.3, 1.0)])
        self.assertEqual(mf.thin([(0.3, 1.0), (0.301, 2.0)]), [(0.3, 1.0), (0.301, 2.0)])


class HoldTest(unittest.TestCase):

    def test_tau_and_pedestals(self):
        pedestals = [-2e-3, -1e-3, 0.0, 0.5e-3, 1.5e-3]
        for tau in (120e-9, 250e-9):
            result = mf.hold_figures(*hold_run(tau, pedestals), 3.3)
            self.assertEqual([level for level, _, _ in result], list(mf.HOLD_LEVELS))
            for (_, found, pedestal), expected in zip(result, pedestals):
                self.assertAlmostEqual(found / tau, 1, delta=0.01)
                self.assertAlmostEqual(pedestal, expected, places=12)

    def test_gate_that_never_opens_fails(self):
        times, columns = hold_run(120e-9, [0.0] * 5)
        columns[0] = [3.3 if t >= 0.1e-6 else 0.0 for t in times]
        with self.assertRaises(LevelError):
            mf.hold_figures(times, columns, 3.3)

    def test_missing_column_fails(self):
        times, columns = hold_run(120e-9, [0.0] * 5)
        with self.assertRaises(LevelError):
            mf.hold_figures(times, columns[:-1], 3.3)


class PrintedTest(unittest.TestCase):

    def test_values(self):
        text = "cint_f = 1.26e-11\nhold_cap_f = 5.0e-12\n"
        self.assertEqual(mf.printed_values(text, ("cint_f",)), {"cint_f": 1.26e-11})

    def test_missing_twice_or_garbled_fails(self):
        for text in ("hold_cap_f = 5e-12\n", "cint_f = 1e-11\ncint_f = 1e-11\n", "cint_f = nan\n", "cint_f = x\n"):
            with self.assertRaises(LevelError):
                mf.printed_values(text, ("cint_f",))


class ComparisonTest(unittest.TestCase):

    def test_match_takes_the_worst_in_both_orders(self):
        transistors = {0: 0.3, 644: 0.68, 4002: 2.64}
        for first, second in ((0.4, -0.9), (-0.9, 0.4)):
            model = {0: 0.3, 644: 0.68 + first * LSB, 4002: 2.64 + second * LSB}
            self.assertAlmostEqual(mf.match_lsb(model, transistors), 0.9, places=9)

    def test_match_with_other_codes_fails(self):
        with self.assertRaises(LevelError):
            mf.match_lsb({0: 0.3, 644: 0.68}, {0: 0.3, 645: 0.68})

    def test_inl_of_a_bow(self):
        last = 4095
        for bow in (0.75, -2.5):
            levels = {code: 0.3 + code * LSB + bow * LSB * 4 * code * (last - code) / last ** 2
                      for code in range(last + 1)}
            self.assertAlmostEqual(mf.inl_lsb(levels), abs(bow), places=6)

    def test_inl_needs_every_code(self):
        levels = {code: 0.3 + code * LSB for code in range(4096)}
        del levels[17]
        with self.assertRaises(LevelError):
            mf.inl_lsb(levels)


def precise_ramp(step, ramp_max=None):
    """Levels of codes 0 to 4095 from 0.3 V, held at ramp_max as the model holds them."""
    levels = {code: 0.3 + code * step for code in range(mf.LAST_CODE + 1)}
    if ramp_max is not None:
        levels = {code: min(level, ramp_max) for code, level in levels.items()}
    return levels


class RangeMarginTest(unittest.TestCase):

    def test_margin_of_a_ramp_inside_the_range(self):
        # code 4095 at 2.6994 V, and at 2.8194 V with a step 5% high
        for scale, ramp_max in ((1.0, 2.8), (1.05, 2.9), (1.05, 2.85)):
            level = 0.3 + 4095 * scale * LSB
            last, margin = mf.range_margin(precise_ramp(scale * LSB), ramp_max, 0.3, scale * LSB)
            self.assertAlmostEqual(last, level, places=9)
            self.assertAlmostEqual(margin, (ramp_max - level) * 1e3, places=6)
        self.assertAlmostEqual(mf.range_margin(precise_ramp(LSB), 2.8, 0.3, LSB)[1], 100.5859375, places=6)

    def test_unclipped_ramp_gives_its_own_level(self):
        # the fine step given is only for a clipped ramp
        last, margin = mf.range_margin(precise_ramp(LSB), 2.8, 0.3, 2 * LSB)
        self.assertAlmostEqual(last, 0.3 + 4095 * LSB, places=9)
        self.assertGreater(margin, 100)

    def test_clipped_ramp_is_extrapolated_and_never_passes(self):
        # a step 5% high reaches 2.8194 V; held at 2.75 V it would read a margin of 0
        for ramp_max in (2.75, 2.6):
            levels = precise_ramp(1.05 * LSB, ramp_max)
            self.assertEqual(levels[mf.LAST_CODE], ramp_max)
            last, margin = mf.range_margin(levels, ramp_max, 0.3, 1.05 * LSB)
            self.assertAlmostEqual(last, 0.3 + 4095 * 1.05 * LSB, places=9)
            self.assertAlmostEqual(margin, (ramp_max - 0.3 - 4095 * 1.05 * LSB) * 1e3, places=6)
            self.assertLess(margin, -69)

    def test_clipped_ramp_below_its_line_reads_zero(self):
        # a measured step lower than the ramp's own still gives no positive margin
        levels = precise_ramp(1.05 * LSB, 2.75)
        last, margin = mf.range_margin(levels, 2.75, 0.3, 0.9 * LSB)
        self.assertEqual((last, margin), (2.75, 0.0))

    def test_ramp_past_the_range_or_with_bad_parameters_fails(self):
        with self.assertRaises(LevelError):
            mf.range_margin(precise_ramp(LSB), 2.5, 0.3, LSB)
        for ramp_max, reset, step in ((2.8, 0.3, 0.0), (2.8, 0.3, -LSB), (float("nan"), 0.3, LSB),
                                      (2.8, float("nan"), LSB), (2.8, 0.3, float("inf"))):
            with self.assertRaises(LevelError):
                mf.range_margin(precise_ramp(LSB), ramp_max, reset, step)

    def test_short_or_garbled_ramp_fails(self):
        levels = precise_ramp(LSB)
        del levels[mf.LAST_CODE]
        with self.assertRaises(LevelError):
            mf.range_margin(levels, 2.8, 0.3, LSB)
        with self.assertRaises(LevelError):
            mf.range_margin({}, 2.8, 0.3, LSB)
        with self.assertRaises(LevelError):
            read_table(os.path.join(CASES, "model_ramp_garbled.txt"))


class ParamLinesTest(unittest.TestCase):

    def test_lines(self):
        lines = mf.param_lines([("cint_f", 1.26e-11)], [("pedestal_v", [(0.3, -1e-3), (2.7, 2e-4)])])
        self.assertEqual([line.split() for line in lines],
                         [["cint_f", "1.260000000e-11"], ["pedestal_v", "0.3000", "-1.000000000e-03"],
                          ["pedestal_v", "2.7000", "2.000000000e-04"]])


if __name__ == "__main__":
    unittest.main()
