# ---------------------------------------------------------------------------
# test_fastpass_bench.py  Tests of the fastpass command bench
# ---------------------------------------------------------------------------

import contextlib
import io
import os
import shutil
import stat
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import fastpass_bench as fb  # noqa: E402
import model_bench as mb  # noqa: E402
from levels import LevelError, read_table  # noqa: E402
from model_figures import LSB  # noqa: E402

FORWARDED = [
    ("vddl_v", 1.2), ("vdda_v", 3.3), ("t_first", 3.501e-6), ("t_end", 1.16001e-4), ("cycles", 112.5),
    ("t_reset", 1.170016e-4), ("gate_reset_gap_ns", 1000.6), ("power_w", 1.68e-4), ("power_uw", 168.0),
    ("vdda_current_ua", 50.3), ("vddl_current_ua", 2.41), ("sum_min_v", 0.065), ("sum_max_v", 1.79),
    ("lv_max_v", 0.44), ("held0", 0.3004),
]


# A stand-in for ngspice: the fast pass prints the case log and writes its
# held levels, or stops, and every block deck leaves nothing behind
FAKE_NGSPICE = """#!/bin/sh
if [ "$2" = fastpass.sp ]; then
  if [ -n "$FAKE_STOP" ]; then echo "doAnalyses: TRAN:  Timestep too small"; exit 1; fi
  cat "$FAKE_LOG"
  printf ' 0 3.0e-01\\n 644 6.9e-01\\n 1930 1.49e+00\\n 3213 2.28e+00\\n 4002 2.76e+00\\n' > held.txt
fi
exit 0
"""


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


class DeckFiguresTest(unittest.TestCase):

    def test_every_printed_figure_in_order(self):
        found = fb.deck_figures(read_case("fastpass_bench.log"))
        self.assertEqual([name for name, _ in found], [name for name, _ in FORWARDED])
        for (name, value), (_, expected) in zip(found, FORWARDED):
            self.assertAlmostEqual(value / expected, 1, places=9, msg=name)

    def test_garbled_or_empty_log_fails(self):
        for text in (read_case("fastpass_bench_garbled.log"), "cycles = nan\n", "", read_case("fastpass_clean.log")):
            with self.assertRaises(LevelError):
                fb.deck_figures(text)


class TransistorFiguresTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def write_held(self, levels):
        with open(os.path.join(self.folder, "held.txt"), "w") as handle:
            for code, volts in sorted(levels.items()):
                handle.write(f" {code}\t{volts:.9e}\n")

    def test_deck_figures_then_held_errors(self):
        step = 0.6e-3
        levels = {code: 0.3 + code * step for code in (0, 644, 1930, 3213, 4002)}
        levels[1930] += 0.5 * step
        self.write_held(levels)
        figures, held = fb.transistor_figures(read_case("fastpass_bench.log"), self.folder)
        names = [name for name, _ in figures]
        self.assertEqual(names[:len(FORWARDED)], [name for name, _ in FORWARDED])
        self.assertEqual(names[len(FORWARDED):], ["worst_err_lsb", "lsb_uv", "err_644_lsb", "err_1930_lsb",
                                                  "err_3213_lsb"])
        values = dict(figures)
        self.assertAlmostEqual(values["worst_err_lsb"], 0.5, places=6)
        self.assertAlmostEqual(values["lsb_uv"], 600, places=6)
        self.assertAlmostEqual(values["err_1930_lsb"], 0.5, places=6)
        self.assertEqual(read_table(os.path.join(self.folder, "transistor_fastpass.txt")), held)

    def test_missing_or_garbled_held_levels_fail(self):
        with self.assertRaises(LevelError):
            fb.transistor_figures(read_case("fastpass_bench.log"), self.folder)
        shutil.copy(os.path.join(CASES, "held_garbled.txt"), os.path.join(self.folder, "held.txt"))
        with self.assertRaises(LevelError):
            fb.transistor_figures(read_case("fastpass_bench.log"), self.folder)
        self.assertFalse(os.path.exists(os.path.join(self.folder, "transistor_fastpass.txt")))


class MatchTest(unittest.TestCase):

    def test_match_and_differences_with_their_signs(self):
        transistors = {0: 0.3, 644: 0.68, 4002: 2.64}
        for first, second in ((0.4, -0.9), (-0.9, 0.4)):
            model = {0: 0.3, 644: 0.68 + first * LSB, 4002: 2.64 + second * LSB}
            figures = dict(fb.match_figures(model, transistors))
            self.assertAlmostEqual(figures["model_match_lsb"], 0.9, places=9)
            self.assertAlmostEqual(figures["diff_lsb_644"], first, places=9)
            self.assertAlmostEqual(figures["diff_lsb_4002"], second, places=9)
            self.assertAlmostEqual(figures["diff_lsb_0"], 0, places=9)

    def test_other_codes_fail(self):
        with self.assertRaises(LevelError):
            fb.match_figures({0: 0.3, 644: 0.68}, {0: 0.3, 645: 0.68})


class HoldStartTest(unittest.TestCase):

    def setUp(self):
        self.saved = os.environ.pop("SIGNOFF_HOLD_START", None)

    def tearDown(self):
        os.environ.pop("SIGNOFF_HOLD_START", None)
        if self.saved is not None:
            os.environ["SIGNOFF_HOLD_START"] = self.saved

    def test_parameter_reaches_the_model(self):
        self.assertEqual(fb.model_options(), [])
        os.environ["SIGNOFF_HOLD_START"] = "2.7"
        self.assertEqual(fb.model_options(), ["+hold_start=2.7"])
        os.environ["SIGNOFF_HOLD_START"] = "2.7x"
        with self.assertRaises(LevelError):
            fb.model_options()


class MainTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp()
        tools = os.path.join(self.folder, "tools")
        os.mkdir(tools)
        ngspice = os.path.join(tools, "ngspice")
        with open(ngspice, "w") as handle:
            handle.write(FAKE_NGSPICE)
        os.chmod(ngspice, stat.S_IRWXU)
        run = os.path.join(self.folder, "run")
        os.mkdir(run)
        header = os.path.join(run, "header.spice")
        with open(header, "w") as handle:
            handle.write(".param vdd=3.3\n")
        netlist = os.path.join(run, "cells.spice")
        with open(netlist, "w") as handle:
            handle.write("* cells\n")
        self.saved = dict(os.environ), fb.COSIM, mb.ROOT
        os.environ.update(PATH=tools + os.pathsep + os.environ["PATH"], SIGNOFF_DIR=run, SIGNOFF_HEADER=header,
                          SIGNOFF_NETLIST=netlist, SIGNOFF_CORNER="tt", SIGNOFF_VDD="3.3",
                          FAKE_LOG=os.path.join(CASES, "fastpass_bench.log"))
        os.environ.pop("SIGNOFF_HOLD_START", None)
        fb.COSIM = header
        mb.ROOT = os.path.join(HERE, "..")

    def tearDown(self):
        environment, fb.COSIM, mb.ROOT = self.saved
        os.environ.clear()
        os.environ.update(environment)
        shutil.rmtree(self.folder)

    def run_main(self):
        out, err = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            code = fb.main()
        return code, out.getvalue(), err.getvalue()

    def test_failed_block_decks_fail_the_bench_and_the_fast_pass_is_still_printed(self):
        code, out, err = self.run_main()
        self.assertEqual(code, 1)
        printed = [line.split(" = ")[0] for line in out.splitlines()]
        self.assertEqual(printed[:len(FORWARDED)], [name for name, _ in FORWARDED])
        self.assertIn("worst_err_lsb", printed)
        self.assertNotIn("model_match_lsb", printed)
        self.assertIn("model_ota_dc.txt", err)

    def test_stopped_fast_pass_fails_the_bench(self):
        os.environ["FAKE_STOP"] = "1"
        code, out, err = self.run_main()
        self.assertEqual(code, 1)
        self.assertEqual(out, "")
        self.assertIn("fastpass: ngspice exit 1", err)


class WriteDeckTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def write(self, name, text):
        path = os.path.join(self.folder, name)
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def test_header_parameters_win_over_the_deck_defaults(self):
        header = self.write("header.spice", "* tt hold_start=2.7\n.temp 27\n.param vdd=3.3\n.param vdd_logic=1.2\n"
                                            ".param hold_start=2.7\n")
        netlist = self.write("cells.spice", "* cells\n.subckt tresa_core a b\n.ends\n")
        deck = self.write("deck.sp", "deck title\n.include $SIGNOFF_HEADER\n.param hold_start=0\n"
                                     "v1 a 0 {vdd}\n.control\nprint v(a)\n.endc\n.end\n")
        out = os.path.join(self.folder, "out.sp")
        mb.write_deck(deck, out, header, netlist)
        with open(out) as handle:
            lines = handle.read().splitlines()
        self.assertEqual(lines[:3], ["deck title", f".include {header}", f".include {netlist}"])
        self.assertEqual(lines[-1], ".end")
        starts = [line for line in lines if line.startswith(".param hold_start")]
        self.assertEqual(starts, [".param hold_start=0", ".param hold_start=2.7"])
        self.assertGreater(lines.index(".param hold_start=2.7"), lines.index(".endc"))
        self.assertEqual(sum(line.startswith(".param vdd=3.3") for line in lines), 1)

    def test_deck_without_end_fails(self):
        header = self.write("header.spice", ".param vdd=3.3\n")
        netlist = self.write("cells.spice", "* cells\n")
        deck = self.write("deck.sp", "deck title\nv1 a 0 1\n")
        with self.assertRaises(LevelError):
            mb.write_deck(deck, os.path.join(self.folder, "out.sp"), header, netlist)


if __name__ == "__main__":
    unittest.main()
