# ---------------------------------------------------------------------------
# test_datasheet_plots.py  Tests of the datasheet plot script
# ---------------------------------------------------------------------------

import contextlib
import importlib.util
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
from levels import LevelError  # noqa: E402

LSB = mf.LSB
CODES = (0, 644, 1930, 3213, 4002)
EXTRACTED = "* The cells of bench model\n* tresa_core, extracted by the project\n* tresa_core\n" \
            ".subckt tresa_core VDDA VSS VREF IB SUM RAMP\n.ends\n"
SCHEMATIC = "* The cells of bench model\n* tresa_core\n.subckt tresa_core VDDA VSS VREF IB SUM RAMP\n.ends\n"
HAS_MATPLOTLIB = importlib.util.find_spec("matplotlib") is not None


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


def write_params(path, tau=120e-9, pedestal=-LSB):
    scalars = [("vref_v", 0.3), ("fine_step_v", LSB)]
    tables = [("hold_tau_s", [(level, tau * (1 + level / 10)) for level in mf.HOLD_LEVELS]),
              ("pedestal_v", [(level, pedestal * (3 - level) / 2.7) for level in mf.HOLD_LEVELS])]
    with open(path, "w") as handle:
        handle.write("# test parameters\n" + "\n".join(mf.param_lines(scalars, tables)) + "\n")


def model_corner(run, corner, errors=None, transistors=None, cells=EXTRACTED):
    """A model bench folder with every file, or the transistor table left out."""
    folder = dp.bench_folder(run, "model", corner)
    os.makedirs(folder)
    with open(os.path.join(folder, "cells.spice"), "w") as handle:
        handle.write(cells)
    write_table(os.path.join(folder, "model_ramp.txt"), bowed_ramp(0.3))
    write_table(os.path.join(folder, "model_fastpass.txt"), held(errors or {}))
    write_rows(os.path.join(folder, "model_ota_dc.txt"), ota_rows())
    write_params(os.path.join(folder, f"params_{corner}.txt"))
    if transistors is not None:
        write_table(os.path.join(folder, "transistor_fastpass.txt"), held(transistors))
    return folder


def fastpass_corner(run, corner, errors, log):
    folder = dp.bench_folder(run, "fastpass", corner)
    os.makedirs(folder)
    with open(os.path.join(folder, "cells.spice"), "w") as handle:
        handle.write(EXTRACTED)
    write_table(os.path.join(folder, "held.txt"), held(errors))
    shutil.copy(os.path.join(CASES, log), os.path.join(folder, "run.log"))
    return folder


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
        model = model_corner(self.run, "slow_cold")
        shutil.copy(placeholders, os.path.join(model, "held.txt"))
        self.assertIsNone(dp.transistor_table(self.run, "slow_cold"))
        shutil.copy(os.path.join(CASES, "fastpass_stopped.log"), os.path.join(model, "fastpass.log"))
        self.assertIsNone(dp.transistor_table(self.run, "slow_cold"))

        write_table(os.path.join(model, "transistor_fastpass.txt"), held({}))
        table = os.path.join(model, "transistor_fastpass.txt")
        self.assertEqual(dp.transistor_table(self.run, "slow_cold"), ("model", table))
        shutil.copy(os.path.join(CASES, "fastpass_clean.log"), os.path.join(folder, "run.log"))
        self.assertEqual(dp.transistor_table(self.run, "slow_cold"), ("fastpass", os.path.join(folder, "held.txt")))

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
        self.assertEqual(fastpass["caption"], f"Run {self.run}: transistors from bench model at tt, extracted core; "
                                              "model from bench model at tt, slow_cold, model")

        self.assertIn("at tt, slow_cold, extracted core", dp.ota_data(self.run)["caption"])
        self.assertIn("at tt, slow_cold, schematic", dp.hold_data(self.run)["caption"])

    def test_fastpass_bench_is_preferred(self):
        model_corner(self.run, "tt", transistors={644: 1.5})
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
        shutil.copy(os.path.join(CASES, "held_garbled.txt"), os.path.join(folder, "transistor_fastpass.txt"))
        shutil.copy(os.path.join(CASES, "model_ota_garbled.txt"), os.path.join(folder, "model_ota_dc.txt"))
        shutil.copy(os.path.join(CASES, "model_params_garbled.txt"), os.path.join(folder, "params_slow_cold.txt"))
        for collect in (dp.inl_data, dp.fastpass_data, dp.ota_data, dp.hold_data):
            with self.assertRaises(LevelError):
                collect(self.run)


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
        model_corner(self.run, "tt", transistors={})
        program = (f"import sys; sys.path.insert(0, {SCRIPTS!r}); import datasheet_plots as dp\n"
                   f"for collect in (dp.inl_data, dp.fastpass_data, dp.ota_data, dp.hold_data): collect({self.run!r})\n"
                   "sys.exit(1 if 'matplotlib' in sys.modules else 0)\n")
        self.assertEqual(subprocess.run([sys.executable, "-c", program]).returncode, 0)

    @unittest.skipUnless(HAS_MATPLOTLIB, "matplotlib is needed only to draw")
    def test_draws_every_plot(self):
        model_corner(self.run, "tt", transistors={644: 0.4})
        model_corner(self.run, "fast_hot", transistors={1930: -0.3})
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
        saved, dp.RUN_LABEL = dp.RUN_LABEL, "CI run of 1234567"
        try:
            self.assertEqual(dp.caption("a/b", parts), "CI run of 1234567: bench model at tt, model")
        finally:
            dp.RUN_LABEL = saved


if __name__ == "__main__":
    unittest.main()
