# ---------------------------------------------------------------------------
# test_datasheet_plots.py  Tests of the datasheet plot script
# ---------------------------------------------------------------------------

import contextlib
import io
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
SCRIPTS = os.path.join(HERE, "..", "scripts")
sys.path.insert(0, SCRIPTS)

import datasheet_plots as dp  # noqa: E402
import fastpass_post  # noqa: E402
import model_figures as mf  # noqa: E402
import ramp_post  # noqa: E402
from levels import LevelError  # noqa: E402

LSB = mf.LSB
CODES = (0, 644, 1930, 3213, 4002)
EXTRACTED = "* The cells of bench model\n* tresa_core, extracted by the project\n* tresa_core\n" \
            ".subckt tresa_core VDDA VSS VREF IB SUM RAMP\n.ends\n"
SCHEMATIC = "* The cells of bench model\n* tresa_core\n.subckt tresa_core VDDA VSS VREF IB SUM RAMP\n.ends\n"
LOOP_DECK = os.path.join(HERE, "..", "benches", "ota_loop.sp")
LOOP_LABELS = ["reset, hold gate closed", "reset, hold gate open", "fine, hold gate closed",
               "fine, hold gate open", "coarse, hold gate closed", "coarse, hold gate open"]
TEMPERATURES = {"tt": 27, "slow_cold": -40, "fast_hot": 125}
CLEAN_LOG = "\nNote: No compatibility mode selected!\n\nNo. of Data Rows : 1000\n"
STOPPED_LOG = os.path.join(CASES, "ramp_stopped.log")


# ---------------------------------------------------------------------------
# Synthetic runs
# ---------------------------------------------------------------------------

def bowed_ramp(bow=0.0, step=LSB, wide_code=None, wide=0.0):
    """Levels 0 to 4095 with a parabolic bow of the given height at mid-code and one wider step."""
    last = dp.RAMP_CODES - 1
    levels = {}
    for code in range(dp.RAMP_CODES):
        level = 0.3 + code * step + bow * LSB * 4 * code * (last - code) / last ** 2
        if wide_code is not None and code >= wide_code:
            level += wide * LSB
        levels[code] = level
    return levels


def held(errors, step=LSB):
    return {code: 0.3 + (code + errors.get(code, 0)) * step for code in CODES}


def ota_rows(gain_db=80.0, offset=-20e-6):
    """Rows of model_ota_dc.txt for an input error that falls by RAMP / gain."""
    gain = 10 ** (gain_db / 20)
    rows = []
    for index in range(51):
        ramp = 0.25 + 0.05 * index
        sum_node = 0.3 + offset - ramp / gain
        rows.append((ramp - sum_node, ramp, sum_node, 0.3, 1e-15))
    return rows


def write_table(path, table):
    with open(path, "w") as handle:
        for code, volts in sorted(table.items()):
            handle.write(f" {code:d}\t{volts:.9e}\n")


def write_rows(path, rows):
    with open(path, "w") as handle:
        for row in rows:
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def write_params(path, tau=120e-9, pedestal=-LSB, leak_low=None, leak_high=None, cap=5e-12):
    """A parameter file; leak_low and leak_high give {level: A}, zero elsewhere."""
    scalars = [("vref_v", 0.3), ("fine_step_v", LSB), ("hold_cap_f", cap),
               ("leak_low_ramp_v", mf.LEAK_RAMPS[0]), ("leak_high_ramp_v", mf.LEAK_RAMPS[1])]
    tables = [("hold_tau_s", [(level, tau * (1 + level / 10)) for level in mf.HOLD_LEVELS]),
              ("pedestal_v", [(level, pedestal * (3 - level) / 2.7) for level in mf.HOLD_LEVELS]),
              ("hold_leak_low_a", [(level, (leak_low or {}).get(level, 0.0)) for level in mf.LEAK_LEVELS]),
              ("hold_leak_high_a", [(level, (leak_high or {}).get(level, 0.0)) for level in mf.LEAK_LEVELS])]
    with open(path, "w") as handle:
        handle.write("# test parameters\n" + "\n".join(mf.param_lines(scalars, tables)) + "\n")


def write_text(path, text):
    with open(path, "w") as handle:
        handle.write(text)


def model_corner(run, corner, errors=None, transistors=None, cells=EXTRACTED, leak_low=None):
    """A model bench folder with every file, or the transistor table left out."""
    folder = dp.bench_folder(run, "model", corner)
    os.makedirs(folder)
    with open(os.path.join(folder, "cells.spice"), "w") as handle:
        handle.write(cells)
    write_text(os.path.join(folder, "header.spice"), f"* {corner}\n.temp {TEMPERATURES.get(corner, 27)}\n")
    write_text(os.path.join(folder, "model_leak.log"), CLEAN_LOG)
    write_table(os.path.join(folder, "model_ramp.txt"), bowed_ramp(0.3))
    write_rows(os.path.join(folder, "model_ota_dc.txt"), ota_rows())
    write_params(os.path.join(folder, f"params_{corner}.txt"), leak_low=leak_low)

    # the model's fast pass and the transistors' are the fastpass bench's
    fastpass = dp.bench_folder(run, "fastpass", corner)
    os.makedirs(fastpass, exist_ok=True)
    write_text(os.path.join(fastpass, "cells.spice"), cells)
    write_table(os.path.join(fastpass, "model_fastpass.txt"), held(errors or {}))
    if transistors is not None:
        write_table(os.path.join(fastpass, "transistor_fastpass.txt"), held(transistors))
    return folder


def fastpass_corner(run, corner, errors, log):
    folder = dp.bench_folder(run, "fastpass", corner)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "cells.spice"), "w") as handle:
        handle.write(EXTRACTED)
    write_table(os.path.join(folder, "held.txt"), held(errors))
    shutil.copy(os.path.join(CASES, log), os.path.join(folder, "run.log"))
    return folder


def ramp_levels(bottom=0.0, top=0.0, step=LSB, stop=None):
    """The period levels of the ramp bench, its two measured coarse steps off by the given fine steps.

    Each preset period stands at the level that the bench aims it at, and
    from period stop on, the levels are the zeros of a stopped run.
    """
    presets = {reached - offset: (start, coarse) for reached, start, coarse in ramp_post.PRESETS.values()
               for offset in range(3)}
    coarse = {ramp_post.PRESETS["middle"][0] + 1, ramp_post.PRESETS["top"][0] + 1}
    levels, level = {0: 0.3}, 0.3
    for period in range(1, ramp_post.PERIODS):
        if period == 1:
            level += 0.0
        elif period in presets:
            start, step_at = presets[period]
            level = levels[start] + ramp_post.PRESET_STEPS * (levels[step_at] - levels[step_at - 1])
        elif period == ramp_post.COARSE_STEPS["bottom"]:
            level += (64 + bottom) * step
        elif period == ramp_post.COARSE_STEPS["top"]:
            level += (64 + top) * step
        else:
            level += 64 * step if period in coarse else step
        levels[period] = level
    if stop is not None:
        levels.update({period: 0.0 for period in range(stop, ramp_post.PERIODS)})
    return levels


def ramp_run(run, name, bottom=0.0, top=0.0, stopped=False):
    folder = dp.bench_folder(run, "ramp", name)
    os.makedirs(folder)
    write_text(os.path.join(folder, "cells.spice"), EXTRACTED)
    write_table(os.path.join(folder, "levels.txt"), ramp_levels(bottom, top, stop=90 if stopped else None))
    if stopped:
        shutil.copy(STOPPED_LOG, os.path.join(folder, "run.log"))
    else:
        write_text(os.path.join(folder, "run.log"), CLEAN_LOG + "ramp_samples = 109\n")
    return folder


def loop_log(margins, unity=None):
    """An ota_loop log with one block per configuration, as ngspice prints them."""
    unity = unity or [6e6 + 1e5 * index for index in range(len(margins))]
    lines = [CLEAN_LOG]
    for margin, frequency in zip(margins, unity):
        lines += ["No. of Data Rows : 161", f"f_unity             =  {frequency:e}",
                  f"ph_unity            =  {margin - 180:e}", f"pm_deg = {margin:.10e}"]
    lines.append("loop_gain_db_300mv = 7.6329826736e+01")
    return "\n".join(lines) + "\n"


def loop_corner(run, corner, margins, unity=None, deck=LOOP_DECK):
    folder = dp.bench_folder(run, "ota_loop", corner)
    os.makedirs(folder)
    shutil.copy(deck, os.path.join(folder, "run.sp"))
    write_text(os.path.join(folder, "run.log"), loop_log(margins, unity))
    return folder


def droop_corner(run, corner, low=24.56, high=3.27):
    folder = dp.bench_folder(run, "droop", corner)
    os.makedirs(folder)
    write_text(os.path.join(folder, "run.sp"), f"* run at {corner}\n.temp {TEMPERATURES[corner]}\n")
    printed = "".join(f"{name} = {value:.10e}\n" for name, value in (("low_lsb", 3.6), ("high_lsb", 0.48),
                                                                   ("low_4ms_lsb", low), ("high_4ms_lsb", high)))
    write_text(os.path.join(folder, "run.log"), CLEAN_LOG + "low_4ms             =  3.133864e-01\n" + printed)
    return folder


def full_run(run):
    """A run with every bench that the plots read."""
    model_corner(run, "tt", transistors={644: 0.4})
    model_corner(run, "fast_hot", transistors={1930: -0.3})
    ramp_run(run, "tt", -0.25, -0.3)
    ramp_run(run, "tt_sample_1", -0.7, -0.75)
    loop_corner(run, "tt", [81, 81, 82, 82, 77, 76])
    droop_corner(run, "fast_hot")


class RunTest(unittest.TestCase):

    def setUp(self):
        self.temporary = tempfile.TemporaryDirectory()
        self.run = self.temporary.name

    def tearDown(self):
        self.temporary.cleanup()


# ---------------------------------------------------------------------------
# Arithmetic
# ---------------------------------------------------------------------------

class RampTest(unittest.TestCase):

    def test_bow_gives_its_height_and_sign(self):
        for bow in (0.8, -0.8):
            result = dp.ramp_linearity(bowed_ramp(bow))
            middle = result["inl"][(dp.RAMP_CODES - 1) // 2]
            self.assertAlmostEqual(middle, bow, delta=1e-6)
            self.assertAlmostEqual(result["inl"][0], 0, places=9)
            self.assertAlmostEqual(result["inl"][-1], 0, places=9)

    def test_inl_is_that_of_the_model_bench(self):
        # nominal LSB in both, so a ramp of twice the step keeps its bow in LSB
        levels = bowed_ramp(1.5, step=2 * LSB)
        result = dp.ramp_linearity(levels)
        self.assertAlmostEqual(max(map(abs, result["inl"])), mf.inl_lsb(levels), places=9)
        self.assertAlmostEqual(max(map(abs, result["inl"])), 1.5, delta=1e-6)

    def test_one_wide_step(self):
        result = dp.ramp_linearity(bowed_ramp(wide_code=2000, wide=0.4))
        spread = 0.4 / (dp.RAMP_CODES - 1)
        self.assertEqual(len(result["dnl"]), dp.RAMP_CODES - 1)
        self.assertAlmostEqual(result["dnl"][1999], 0.4 - spread, places=9)
        self.assertAlmostEqual(result["dnl"][0], -spread, places=9)
        self.assertAlmostEqual(result["inl"][1999], -1999 * spread, places=9)

    def test_falling_or_gapped_ramp_fails(self):
        with self.assertRaises(LevelError):
            dp.ramp_linearity(bowed_ramp(step=-LSB))
        levels = bowed_ramp()
        del levels[17]
        with self.assertRaises(LevelError):
            dp.ramp_linearity(levels)


class HeldTest(unittest.TestCase):

    def test_errors_in_both_orders(self):
        for errors in ({644: 2.0, 3213: -2.5}, {644: -2.5, 3213: 2.0}):
            result = dict(dp.held_errors(held(errors)))
            self.assertEqual(sorted(result), list(CODES))
            for code in CODES:
                self.assertAlmostEqual(result[code], errors.get(code, 0), places=9)

    def test_lsb_is_the_line_step(self):
        result = dict(dp.held_errors(held({1930: 1.25}, step=2 * LSB)))
        self.assertAlmostEqual(result[1930], 1.25, places=9)
        figures = dict(fastpass_post.figures(held({1930: 1.25}, step=2 * LSB)))
        self.assertAlmostEqual(result[1930], figures["err_1930_lsb"], places=12)

    def test_short_or_falling_levels_fail(self):
        with self.assertRaises(LevelError):
            dp.held_errors({0: 0.3, 4002: 2.6})
        with self.assertRaises(LevelError):
            dp.held_errors({0: 2.6, 644: 2.0, 4002: 0.3})


class OtaTest(unittest.TestCase):

    def test_error_and_gain(self):
        result = dp.ota_curves(ota_rows(gain_db=80.0, offset=-20e-6))
        error = dict(result["error_uv"])
        self.assertAlmostEqual(error[1.5], -20 - 150, delta=1e-3)
        self.assertAlmostEqual(error[0.25], -20 - 25, delta=1e-3)
        self.assertEqual(len(result["gain_db"]), 48)
        for level, gain in result["gain_db"]:
            self.assertTrue(0.3 <= level <= 2.7)
            self.assertAlmostEqual(gain, 80.0, delta=1e-3)

    def test_rising_error_fails(self):
        rows = [(ramp - (0.3 + ramp * 1e-4), ramp, 0.3 + ramp * 1e-4, 0.3, 0.0) for _, ramp, _, _, _ in ota_rows()]
        with self.assertRaises(LevelError):
            dp.ota_curves(rows)

    def test_garbled_table_fails(self):
        with self.assertRaises(LevelError):
            dp.ota_curves(mf.read_rows(os.path.join(CASES, "model_ota_garbled.txt"), 5))


class HoldTest(RunTest):

    def test_tau_and_pedestal(self):
        path = os.path.join(self.run, "params_tt.txt")
        write_params(path, tau=120e-9, pedestal=-LSB)
        result = dp.hold_curves(path)
        tau, pedestal = dict(result["tau_ns"]), dict(result["pedestal_lsb"])
        self.assertEqual(sorted(tau), list(mf.HOLD_LEVELS))
        self.assertAlmostEqual(tau[0.3], 123.6, places=6)
        self.assertAlmostEqual(tau[2.7], 152.4, places=6)
        self.assertAlmostEqual(pedestal[0.3], -1.0, places=6)
        self.assertAlmostEqual(pedestal[2.7], -1 / 9, places=6)

    def test_garbled_missing_or_short_params_fail(self):
        for name in ("model_params_garbled.txt", "no_such_params.txt"):
            with self.assertRaises(LevelError):
                dp.hold_curves(os.path.join(CASES, name))
        path = os.path.join(self.run, "params_tt.txt")
        write_params(path)
        with open(path) as handle:
            lines = [line for line in handle if not line.startswith("pedestal_v")]
        with open(path, "w") as handle:
            handle.writelines(lines)
        with self.assertRaises(LevelError):
            dp.hold_curves(path)


class CoarseTest(RunTest):

    # levels.txt holds ten digits, so the errors are known to about 1e-6 LSB

    def test_errors_by_window_in_both_orders(self):
        path = os.path.join(self.run, "levels.txt")
        for bottom, top in ((0.4, -0.7), (-0.7, 0.4)):
            write_table(path, ramp_levels(bottom, top))
            errors = dp.coarse_errors(path)
            self.assertEqual(sorted(errors), ["bottom", "top"])
            self.assertAlmostEqual(errors["bottom"], bottom, places=5)
            self.assertAlmostEqual(errors["top"], top, places=5)

    def test_lsb_is_the_mean_fine_step(self):
        # twice the nominal step keeps the error in fine steps, as ramp_post prints it
        path = os.path.join(self.run, "levels.txt")
        write_table(path, ramp_levels(0.5, -0.25, step=2 * LSB))
        errors = dp.coarse_errors(path)
        self.assertAlmostEqual(errors["bottom"], 0.5, places=5)
        self.assertAlmostEqual(errors["top"], -0.25, places=5)
        printed = [value for name, value in ramp_post.compute(path) if name == "coarse_err_lsb"]
        self.assertEqual([errors["bottom"], errors["top"]], printed)

    def test_short_or_falling_ramp_fails(self):
        with self.assertRaises(LevelError):
            dp.coarse_errors(os.path.join(CASES, "levels_short.txt"))
        path = os.path.join(self.run, "levels.txt")
        write_table(path, ramp_levels(step=-LSB))
        with self.assertRaises(LevelError):
            dp.coarse_errors(path)
        with self.assertRaises(LevelError):
            dp.coarse_errors(os.path.join(self.run, "no_such_levels.txt"))


class LoopTest(RunTest):

    def test_configurations_of_the_bench_deck(self):
        self.assertEqual(dp.loop_configurations(LOOP_DECK), LOOP_LABELS)

    def test_defaults_and_order_come_from_the_deck(self):
        deck = os.path.join(self.run, "run.sp")
        write_text(deck, ".param mode  = 2\n.param sel   = 0\n.control\nprint pm_deg\nalterparam sel=1\n"
                         "print pm_deg\nalterparam mode=0\nprint pm_deg\nprint loop_gain_db_300mv\n.endc\n")
        self.assertEqual(dp.loop_configurations(deck),
                         ["coarse, hold gate open", "coarse, hold gate closed", "reset, hold gate closed"])

    def test_unknown_mode_or_no_margin_fails(self):
        deck = os.path.join(self.run, "run.sp")
        for body in ("alterparam mode=3\nalterparam sel=1\nprint pm_deg\n", "alterparam mode=1\nprint pm_deg\n",
                     "alterparam mode=1\nalterparam sel=1\nprint loop_gain_db_300mv\n"):
            write_text(deck, body)
            with self.assertRaises(LevelError):
                dp.loop_configurations(deck)
        with self.assertRaises(LevelError):
            dp.loop_configurations(os.path.join(self.run, "no_such.sp"))

    def test_margins_follow_the_configurations(self):
        log = os.path.join(self.run, "run.log")
        margins = [81.3, 81.1, 82.5, 82.3, 76.9, 75.7]
        unity = [6.31e6, 7.03e6, 6.39e6, 7.05e6, 5.50e6, 6.04e6]
        write_text(log, loop_log(margins, unity))
        rows = dp.loop_margins(LOOP_DECK, log)
        self.assertEqual([label for label, _, _ in rows], LOOP_LABELS)
        self.assertEqual([margin for _, margin, _ in rows], margins)
        self.assertEqual([frequency for _, _, frequency in rows], unity)

    def test_count_or_garbled_value_fails(self):
        log = os.path.join(self.run, "run.log")
        for text in (loop_log([80.0] * 5), loop_log([80.0] * 7),
                     loop_log([80.0] * 6).replace("pm_deg = 8.0000000000e+01", "pm_deg = nan", 1),
                     loop_log([80.0] * 6).replace("pm_deg = 8.0000000000e+01", "pm_deg = 8.0e+O1", 1),
                     loop_log([80.0] * 6).replace("f_unity ", "f_unity_low ", 1)):
            write_text(log, text)
            with self.assertRaises(LevelError):
                dp.loop_margins(LOOP_DECK, log)


class DroopTest(RunTest):

    def params(self, **options):
        path = os.path.join(self.run, "params_tt.txt")
        write_params(path, **options)
        return path

    def test_known_droop(self):
        # 1 pA on 5 pF for 4096 us is 819.2 uV
        droops = dp.hold_droop(self.params(leak_low={0.9: 1e-12}))
        self.assertEqual(len(droops), 10)
        self.assertEqual(dp.worst_droop(droops), (0.9, 0.3, droops[1][2]))
        self.assertAlmostEqual(droops[1][2], 819.2e-6 / LSB, places=9)
        self.assertAlmostEqual(droops[1][2], 1.398101, places=6)
        droops = dp.hold_droop(self.params(leak_high={2.7: -1e-12}, cap=10e-12))
        self.assertEqual(dp.worst_droop(droops)[:2], (2.7, 2.7))
        self.assertAlmostEqual(dp.worst_droop(droops)[2], -0.699051, places=6)

    def test_worst_by_magnitude_in_both_orders(self):
        cases = (({0.3: 1e-12}, {2.7: -2e-12}, (2.7, 2.7, -2.796203)),
                 ({0.3: 3e-12}, {2.7: -2e-12}, (0.3, 0.3, 4.194304)),
                 ({0.3: -2e-12}, {2.7: 1e-12}, (0.3, 0.3, -2.796203)),
                 ({0.3: -2e-12}, {2.7: 3e-12}, (2.7, 2.7, 4.194304)))
        for leak_low, leak_high, (level, ramp, droop) in cases:
            worst = dp.worst_droop(dp.hold_droop(self.params(leak_low=leak_low, leak_high=leak_high)))
            self.assertEqual(worst[:2], (level, ramp))
            self.assertAlmostEqual(worst[2], droop, places=6)

    def test_level_below_the_range_is_not_taken(self):
        droops = dp.hold_droop(self.params(leak_low={0.0: 1e-9, 2.1: 1e-13}))
        self.assertEqual(sorted({level for level, _, _ in droops}), [0.3, 0.9, 1.5, 2.1, 2.7])
        self.assertEqual(dp.worst_droop(droops)[:2], (2.1, 0.3))

    def test_missing_or_garbled_params_fail(self):
        with self.assertRaises(LevelError):
            dp.hold_droop(os.path.join(CASES, "model_params_garbled.txt"))
        with self.assertRaises(LevelError):
            dp.hold_droop(self.params(cap=0.0))
        for name in ("hold_cap_f", "hold_leak_high_a", "leak_low_ramp_v"):
            path = self.params()
            with open(path) as handle:
                lines = [line for line in handle if not line.startswith(name)]
            write_text(path, "".join(lines))
            with self.assertRaises(LevelError):
                dp.hold_droop(path)

    def test_temperature_of_a_deck(self):
        path = os.path.join(self.run, "header.spice")
        write_text(path, "* slow_cold\n.param vdd=3.0\n.temp -40\n")
        self.assertEqual(dp.deck_temperature(path), -40.0)
        for text in ("* no temperature\n", ".temp 27\n.temp 125\n", ".temp hot\n"):
            write_text(path, text)
            with self.assertRaises(LevelError):
                dp.deck_temperature(path)
        with self.assertRaises(LevelError):
            dp.deck_temperature(os.path.join(self.run, "no_such.spice"))


# ---------------------------------------------------------------------------
# Run folders
# ---------------------------------------------------------------------------

class FolderTest(RunTest):

    def test_view_from_the_cells(self):
        folder = model_corner(self.run, "tt")
        self.assertEqual(dp.core_view(folder), "extracted core")
        with open(os.path.join(folder, "cells.spice"), "w") as handle:
            handle.write(SCHEMATIC)
        self.assertEqual(dp.core_view(folder), "schematic")
        os.remove(os.path.join(folder, "cells.spice"))
        with self.assertRaises(LevelError):
            dp.core_view(folder)

    def test_run_order(self):
        names = ["tt_sample_10", "extra", "fast_hot", "tt_sample_2", "tt", "slow_cold", "tt_sample_1"]
        self.assertEqual(sorted(names, key=dp.run_order),
                         ["tt", "slow_cold", "fast_hot", "extra", "tt_sample_1", "tt_sample_2", "tt_sample_10"])

    def test_unusable_folder(self):
        folder = ramp_run(self.run, "tt")
        self.assertIsNone(dp.unusable(folder, ("levels.txt",), "run.log"))
        self.assertEqual(dp.unusable(folder, ("params.txt",), "run.log"), "no params.txt")
        shutil.copy(STOPPED_LOG, os.path.join(folder, "run.log"))
        self.assertEqual(dp.unusable(folder, ("levels.txt",), "run.log"), "ngspice stopped")
        os.remove(os.path.join(folder, "run.log"))
        self.assertEqual(dp.unusable(folder, ("levels.txt",), "run.log"), "no run.log")

    def test_corner_order(self):
        for corner in ("fast_hot", "extra", "tt"):
            os.makedirs(dp.bench_folder(self.run, "model", corner))
        os.makedirs(dp.bench_folder(self.run, "fastpass", "slow_cold"))
        self.assertEqual(dp.corners(self.run, "fastpass", "model"), ["tt", "slow_cold", "fast_hot", "extra"])
        self.assertEqual(dp.corners(self.run, "noise"), [])

    def test_stopped_fast_pass_is_not_a_table(self):
        # placeholders of 0 to 4 V, as the deck wrote them after a stopped transient before it wrote zeros
        placeholders = os.path.join(CASES, "held_stopped_run.txt")
        folder = fastpass_corner(self.run, "slow_cold", {}, "fastpass_stopped.log")
        shutil.copy(placeholders, os.path.join(folder, "held.txt"))
        self.assertIsNone(dp.transistor_table(self.run, "slow_cold"))
        os.rename(os.path.join(folder, "run.log"), os.path.join(folder, "fastpass.log"))
        self.assertIsNone(dp.transistor_table(self.run, "slow_cold"))
        shutil.copy(os.path.join(CASES, "fastpass_clean.log"), os.path.join(folder, "fastpass.log"))
        self.assertEqual(dp.transistor_table(self.run, "slow_cold"), ("fastpass", os.path.join(folder, "held.txt")))

        # the table that the command bench writes after a clean run comes first
        table = os.path.join(folder, "transistor_fastpass.txt")
        write_table(table, held({}))
        self.assertEqual(dp.transistor_table(self.run, "slow_cold"), ("fastpass", table))

    def test_command_bench_log(self):
        folder = fastpass_corner(self.run, "tt", {}, "fastpass_clean.log")
        os.rename(os.path.join(folder, "run.log"), os.path.join(folder, "fastpass.log"))
        self.assertEqual(dp.transistor_table(self.run, "tt")[0], "fastpass")
        shutil.copy(os.path.join(CASES, "fastpass_stopped.log"), os.path.join(folder, "fastpass.log"))
        self.assertIsNone(dp.transistor_table(self.run, "tt"))
        os.remove(os.path.join(folder, "fastpass.log"))
        self.assertIsNone(dp.transistor_table(self.run, "tt"))


class DataTest(RunTest):

    def test_missing_corner_is_skipped(self):
        model_corner(self.run, "tt", errors={644: 0.5}, transistors={644: 1.5})
        model_corner(self.run, "slow_cold", errors={644: -0.5})
        os.makedirs(dp.bench_folder(self.run, "model", "fast_hot"))

        inl = dp.inl_data(self.run)
        self.assertEqual([corner for corner, _ in inl["curves"]], ["tt", "slow_cold"])
        self.assertEqual(inl["caption"], f"Run {self.run}: bench model at tt, slow_cold, model")

        fastpass = dp.fastpass_data(self.run)
        self.assertEqual([corner for corner, _ in fastpass["transistors"]], ["tt"])
        self.assertEqual([corner for corner, _ in fastpass["model"]], ["tt", "slow_cold"])
        self.assertAlmostEqual(dict(fastpass["transistors"][0][1])[644], 1.5, places=5)
        self.assertAlmostEqual(dict(fastpass["model"][1][1])[644], -0.5, places=5)
        self.assertEqual(fastpass["caption"], f"Run {self.run}: transistors from bench fastpass at tt, extracted core; "
                                              "model from bench fastpass at tt, slow_cold, model")

        self.assertIn("at tt, slow_cold, extracted core", dp.ota_data(self.run)["caption"])
        self.assertIn("at tt, slow_cold, schematic", dp.hold_data(self.run)["caption"])

    def test_held_levels_of_a_clean_run(self):
        model_corner(self.run, "tt")
        fastpass_corner(self.run, "tt", {644: -0.75}, "fastpass_clean.log")
        fastpass = dp.fastpass_data(self.run)
        self.assertAlmostEqual(dict(fastpass["transistors"][0][1])[644], -0.75, places=5)
        self.assertIn("bench fastpass at tt, extracted core", fastpass["caption"])

    def test_no_corner_fails(self):
        model_corner(self.run, "tt")
        os.remove(os.path.join(dp.bench_folder(self.run, "model", "tt"), "model_ramp.txt"))
        for collect in (dp.inl_data, dp.fastpass_data):
            with self.assertRaises(LevelError):
                collect(self.run)
        with self.assertRaises(LevelError):
            dp.hold_data(os.path.join(self.run, "no_such_run"))

    def test_garbled_file_fails_rather_than_skips(self):
        model_corner(self.run, "tt", transistors={})
        folder = model_corner(self.run, "slow_cold", transistors={})
        shutil.copy(os.path.join(CASES, "levels_short.txt"), os.path.join(folder, "model_ramp.txt"))
        shutil.copy(os.path.join(CASES, "held_garbled.txt"),
                    os.path.join(dp.bench_folder(self.run, "fastpass", "slow_cold"), "transistor_fastpass.txt"))
        shutil.copy(os.path.join(CASES, "model_ota_garbled.txt"), os.path.join(folder, "model_ota_dc.txt"))
        shutil.copy(os.path.join(CASES, "model_params_garbled.txt"), os.path.join(folder, "params_slow_cold.txt"))
        ramp_run(self.run, "tt")
        folder = ramp_run(self.run, "tt_sample_1")
        shutil.copy(os.path.join(CASES, "levels_short.txt"), os.path.join(folder, "levels.txt"))
        loop_corner(self.run, "tt", [80.0] * 6)
        loop_corner(self.run, "slow_cold", [80.0] * 5)
        for collect in (dp.inl_data, dp.fastpass_data, dp.ota_data, dp.hold_data, dp.coarse_data, dp.margin_data,
                        dp.droop_data):
            with self.assertRaises(LevelError):
                collect(self.run)


class CoarseDataTest(RunTest):

    def test_stopped_and_missing_runs_are_left_out(self):
        ramp_run(self.run, "tt", 0.25, -0.5)
        ramp_run(self.run, "tt_sample_10", -0.75, -0.8)
        ramp_run(self.run, "tt_sample_2", -0.4, -0.375)
        ramp_run(self.run, "tt_sample_5", -0.7, -0.6, stopped=True)
        os.makedirs(dp.bench_folder(self.run, "ramp", "slow_cold"))
        os.remove(os.path.join(ramp_run(self.run, "fast_hot"), "run.log"))

        data = dp.coarse_data(self.run)
        self.assertEqual([name for name, _ in data["runs"]],
                         ["tt", "slow_cold", "fast_hot", "tt_sample_2", "tt_sample_5", "tt_sample_10"])
        self.assertEqual([name for name, errors in data["runs"] if errors is None],
                         ["slow_cold", "fast_hot", "tt_sample_5"])
        self.assertEqual(data["caption"], f"Run {self.run}: bench ramp at tt, tt_sample_2, tt_sample_10, "
                                          "extracted core; left out slow_cold (no levels.txt), fast_hot (no run.log), "
                                          "tt_sample_5 (ngspice stopped)")
        figures = dict(data["figures"])
        self.assertEqual(len(figures), 6)
        self.assertAlmostEqual(figures["tt coarse_err_bottom_lsb"], 0.25, places=5)
        self.assertAlmostEqual(figures["tt coarse_err_top_lsb"], -0.5, places=5)
        self.assertAlmostEqual(figures["tt_sample_10 coarse_err_top_lsb"], -0.8, places=5)

    def test_only_stopped_runs_fail(self):
        ramp_run(self.run, "tt_sample_5", stopped=True)
        with self.assertRaises(LevelError):
            dp.coarse_data(self.run)


class DnlDataTest(RunTest):

    def test_corners_only_and_stopped_left_out(self):
        folder = ramp_run(self.run, "tt")
        levels = ramp_levels()
        levels.update({period: level + (0.4 * LSB if period >= 50 else 0) for period, level in levels.items()})
        write_table(os.path.join(folder, "levels.txt"), levels)
        ramp_run(self.run, "fast_hot")
        ramp_run(self.run, "slow_cold", stopped=True)
        ramp_run(self.run, "tt_sample_3")

        data = dp.dnl_data(self.run)
        self.assertEqual([corner for corner, _ in data["curves"]], ["tt", "fast_hot"])
        self.assertEqual(data["caption"], f"Run {self.run}: bench ramp at tt, fast_hot, extracted core; "
                                          "left out slow_cold (ngspice stopped)")
        figures = dict(data["figures"])
        self.assertAlmostEqual(figures["tt dnl_middle_lsb"], 1.4 / (1 + 0.4 / 96) - 1, places=5)
        self.assertLess(figures["tt dnl_bottom_lsb"], 0.005)
        self.assertAlmostEqual(figures["fast_hot dnl_top_lsb"], 0, places=5)

    def test_only_samples_fail(self):
        ramp_run(self.run, "tt_sample_1")
        with self.assertRaises(LevelError):
            dp.dnl_data(self.run)


class LoopDataTest(RunTest):

    def test_stopped_or_missing_corner_is_left_out(self):
        loop_corner(self.run, "tt", [81.0, 70.0, 82.0, 82.0, 76.0, 75.0], [6e6, 7e6, 6.5e6, 7e6, 5.5e6, 6e6])
        loop_corner(self.run, "slow_cold", [81.0, 81.0, 82.0, 82.0, 76.0, 72.0], [5e6, 6e6, 5e6, 6e6, 4.5e6, 5e6])
        shutil.copy(STOPPED_LOG, os.path.join(loop_corner(self.run, "fast_hot", [80.0] * 6), "run.log"))
        os.remove(os.path.join(loop_corner(self.run, "extra", [80.0] * 6), "run.sp"))

        data = dp.margin_data(self.run)
        self.assertEqual([corner for corner, _ in data["curves"]], ["tt", "slow_cold"])
        self.assertEqual([label for label, _, _ in data["curves"][0][1]], LOOP_LABELS)
        self.assertEqual(data["caption"], f"Run {self.run}: bench ota_loop at tt, slow_cold, schematic, loop opened "
                                          "at the OTA output; left out fast_hot (ngspice stopped), extra (no run.sp)")
        figures = dict(data["figures"])
        self.assertEqual(figures["tt pm_deg_min"], 70.0)
        self.assertEqual(figures["slow_cold pm_deg_min"], 72.0)
        self.assertAlmostEqual(figures["tt f_unity_mhz_min"], 5.5, places=9)
        self.assertAlmostEqual(figures["slow_cold f_unity_mhz_max"], 6.0, places=9)

    def test_corners_of_different_decks_fail(self):
        loop_corner(self.run, "tt", [80.0] * 6)
        deck = os.path.join(self.run, "other.sp")
        with open(LOOP_DECK) as handle:
            write_text(deck, handle.read().replace("alterparam sel=1", "alterparam sel=2", 1))
        loop_corner(self.run, "slow_cold", [80.0] * 6, deck=deck)
        with self.assertRaises(LevelError):
            dp.margin_data(self.run)
        write_text(deck, "alterparam mode=1\nalterparam sel=0\n" + "print pm_deg\n" * 6)
        shutil.copy(deck, os.path.join(dp.bench_folder(self.run, "ota_loop", "slow_cold"), "run.sp"))
        with self.assertRaises(LevelError):
            dp.margin_data(self.run)


class DroopDataTest(RunTest):

    def test_model_corners_and_droop_bench(self):
        model_corner(self.run, "tt", leak_low={0.3: 1e-13})
        model_corner(self.run, "slow_cold", leak_low={1.5: -1e-14})
        folder = model_corner(self.run, "fast_hot", leak_low={0.3: 1e-11})
        droop_corner(self.run, "fast_hot", low=24.5, high=-3.25)

        data = dp.droop_data(self.run)
        self.assertEqual([(corner, temperature) for corner, temperature, _ in data["model"]],
                         [("tt", 27.0), ("slow_cold", -40.0), ("fast_hot", 125.0)])
        worst = {corner: droop for corner, _, droop in data["model"]}
        self.assertEqual(worst["slow_cold"][:2], (1.5, 0.3))
        self.assertAlmostEqual(worst["slow_cold"][2], -0.01398101, places=8)
        self.assertAlmostEqual(worst["fast_hot"][2], 13.98101, places=5)
        self.assertEqual(data["bench"], [("fast_hot", 125.0, {"low_4ms_lsb": 24.5, "high_4ms_lsb": -3.25})])
        self.assertEqual(data["caption"], f"Run {self.run}: leakage from bench model (deck model_leak) at tt, "
                                          "slow_cold, fast_hot, schematic holds; "
                                          "bench droop at fast_hot, schematic holds")

        shutil.copy(STOPPED_LOG, os.path.join(folder, "model_leak.log"))
        shutil.copy(STOPPED_LOG, os.path.join(dp.bench_folder(self.run, "droop", "fast_hot"), "run.log"))
        data = dp.droop_data(self.run)
        self.assertEqual([corner for corner, _, _ in data["model"]], ["tt", "slow_cold"])
        self.assertEqual(data["bench"], [])
        self.assertTrue(data["caption"].endswith("slow_cold, schematic holds; left out model fast_hot "
                                                 "(ngspice stopped), droop fast_hot (ngspice stopped)"))

    def test_garbled_droop_bench_or_no_model_fails(self):
        model_corner(self.run, "tt")
        folder = droop_corner(self.run, "fast_hot")
        with open(os.path.join(folder, "run.log")) as handle:
            lines = [line for line in handle if not line.startswith("high_4ms_lsb")]
        write_text(os.path.join(folder, "run.log"), "".join(lines))
        with self.assertRaises(LevelError):
            dp.droop_data(self.run)
        os.remove(os.path.join(dp.bench_folder(self.run, "model", "tt"), "model_leak.log"))
        with self.assertRaises(LevelError):
            dp.droop_data(self.run)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

class MainTest(RunTest):

    def main(self, *arguments):
        errors = io.StringIO()
        with contextlib.redirect_stderr(errors), contextlib.redirect_stdout(io.StringIO()):
            code = dp.main(["datasheet_plots.py", *arguments])
        return code, errors.getvalue()

    def test_bad_arguments_or_empty_run_fail(self):
        out = os.path.join(self.run, "out")
        self.assertEqual(self.main(self.run)[0], 2)
        self.assertEqual(self.main(os.path.join(self.run, "no_such_run"), out)[0], 1)
        os.makedirs(os.path.join(self.run, "spec"))
        code, errors = self.main(self.run, out)
        self.assertEqual(code, 1)
        self.assertEqual(errors.count("error: "), len(dp.PLOTS))
        self.assertFalse(os.path.exists(out))

    def test_readers_do_not_import_matplotlib(self):
        full_run(self.run)
        program = (f"import sys; sys.path.insert(0, {SCRIPTS!r}); import datasheet_plots as dp\n"
                   f"for _, collect, _ in dp.PLOTS: collect({self.run!r})\n"
                   "sys.exit(1 if 'matplotlib' in sys.modules else 0)\n")
        self.assertEqual(subprocess.run([sys.executable, "-c", program]).returncode, 0)

    def test_draws_every_plot(self):
        full_run(self.run)
        ramp_run(self.run, "tt_sample_2", stopped=True)
        out = os.path.join(self.run, "out")
        code, errors = self.main(self.run, out)
        self.assertEqual((code, errors), (0, ""))
        for name, _, _ in dp.PLOTS:
            with open(os.path.join(out, name), "rb") as handle:
                header = handle.read(24)
            self.assertEqual(header[:8], b"\x89PNG\r\n\x1a\n")
            width, height = int.from_bytes(header[16:20], "big"), int.from_bytes(header[20:24], "big")
            self.assertEqual((width, height), (900, 560))


class Caption(unittest.TestCase):
    def test_label_takes_the_place_of_the_folder(self):
        parts = [("", "model", ["tt"], "model")]
        self.assertEqual(dp.caption("a/b/", parts), "Run a/b: bench model at tt, model")
        self.assertEqual(dp.caption("a/b", parts, [("fast_hot", "no levels.txt"), ("tt_sample_5", "ngspice stopped")]),
                         "Run a/b: bench model at tt, model; left out fast_hot (no levels.txt), "
                         "tt_sample_5 (ngspice stopped)")
        saved, dp.RUN_LABEL = dp.RUN_LABEL, "CI run of 1234567"
        try:
            self.assertEqual(dp.caption("a/b", parts), "CI run of 1234567: bench model at tt, model")
        finally:
            dp.RUN_LABEL = saved


if __name__ == "__main__":
    unittest.main()
