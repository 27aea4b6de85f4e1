# ---------------------------------------------------------------------------
# test_steps_post.py   Tests of the steps bench post script
# ---------------------------------------------------------------------------

import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPTS = os.path.join(HERE, "..", "scripts")
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, SCRIPTS)

import steps_post  # noqa: E402
from levels import LevelError, step_error_pct  # noqa: E402

LSB = 586e-6
VDDL, VDDA, LEVEL = 1.2, 3.3, 0.3
VTH_LV, VTH_HV = 0.4, 0.7
TAU = 20e-9
NS = 1e-9


def start(k):
    return steps_post.FIRST_EDGE + k * steps_post.PERIOD


def gear_of(k):
    return "f" if 2 <= k <= 5 else "c" if 6 <= k <= 9 else None


def gate_corners(gear):
    """Corners (time, volts) of the four gate lines of one gear over ten periods.

    In a period that steps, ph1e falls 0 ns after the middle of the period, ph1
    10 ns later, P2 rises 21 ns and P2H 23 ns after it. At the end of the period
    P2H falls linearly over 100 ns from 5 ns on, P2 falls at 120 ns and both ph1
    switches rise at 131 ns, each logic edge 1 ns long.
    """
    corners = {name: [(0.0, high)] for name, high in (("p1", VDDL), ("p1e", VDDL), ("p2", 0.0), ("p2h", 0.0))}

    def edge(name, t, low_to_high, span, high):
        corners[name] += [(t, 0.0 if low_to_high else high), (t + span, high if low_to_high else 0.0)]

    for k in range(10):
        if gear_of(k) != gear:
            continue
        middle, end = start(k) + 500 * NS, start(k + 1)
        edge("p1e", middle, False, NS, VDDL)
        edge("p1", middle + 10 * NS, False, NS, VDDL)
        edge("p2", middle + 21 * NS, True, NS, VDDL)
        edge("p2h", middle + 23 * NS, True, NS, VDDA)
        edge("p2h", end + 5 * NS, False, 100 * NS, VDDA)
        edge("p2", end + 120 * NS, False, NS, VDDL)
        edge("p1", end + 131 * NS, True, NS, VDDL)
        edge("p1e", end + 131 * NS, True, NS, VDDL)
    return corners


def piecewise(corners, t):
    before = corners[0]
    for after in corners[1:]:
        if t < after[0]:
            if after[0] == before[0]:
                return after[1]
            return before[1] + (t - before[0]) / (after[0] - before[0]) * (after[1] - before[1])
        before = after
    return before[1]


def synthetic(steps=None, sum_dip_mv=0.0, dip_gear="c"):
    """(times, columns) of a run with exact steps and switch edges."""
    if steps is None:
        steps = {k: (1.5 if k == 2 else 1.0) * LSB for k in range(2, 6)}
        steps.update({k: 64 * LSB for k in range(6, 10)})
    gates = {gear: gate_corners(gear) for gear in ("f", "c")}

    grid = set(round(steps_post.FIRST_EDGE + i * 5 * NS, 12) for i in range(int(10.8e-6 / (5 * NS))))
    for gear in gates.values():
        for corners in gear.values():
            for t, _ in corners:
                grid.update(round(t + j * 0.05 * NS, 12) for j in range(-20, 21))
    for k in steps:
        transfer = start(k) + 524 * NS
        grid.update(round(transfer + j * 0.5 * NS, 12) for j in range(400))
    times = sorted(t for t in grid if t >= steps_post.FIRST_EDGE)

    def ramp(t):
        level = LEVEL
        for k, step in sorted(steps.items()):
            t0 = start(k) + 524 * NS
            if t >= t0:
                level += step * (1 - math.exp(-(t - t0) / TAU))
        return level

    dip_period = steps_post.GEAR_PERIOD["fine" if dip_gear == "f" else "coarse"]
    dip_from, dip_to = start(dip_period + 1) + 50 * NS, start(dip_period + 1) + 90 * NS

    columns = {name: [] for name in steps_post.COLUMNS}
    for t in times:
        columns["ramp"].append(ramp(t))
        columns["sum"].append(LEVEL - (sum_dip_mv * 1e-3 if dip_from <= t <= dip_to else 0.0))
        columns["vref"].append(LEVEL)
        for gear in ("f", "c"):
            for name in steps_post.SWITCHES:
                columns[f"{gear}_{name}"].append(piecewise(gates[gear][name], t))
        columns["vth_lv"].append(VTH_LV)
        columns["vth_hv"].append(VTH_HV)
    return times, columns


def write_waves(path, run):
    times, columns = run
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + list(steps_post.COLUMNS)) + "\n")
        for index, t in enumerate(times):
            handle.write(" ".join(f"{value:.12e}" for value in [t] + [columns[n][index] for n in steps_post.COLUMNS]))
            handle.write("\n")


def as_dict(figures):
    found = {}
    for name, value in figures:
        found.setdefault(name, []).append(value)
    return found


class StepsTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.clean = synthetic()

    def test_exact_steps(self):
        figures = as_dict(steps_post.figures(self.clean, self.clean))
        self.assertAlmostEqual(figures["fine_step_uv"][0], 586, places=6)
        self.assertAlmostEqual(figures["coarse_err_lsb"][0], 0, places=6)
        self.assertEqual(figures["tol_diff_lsb"], [0])

    def test_fine_step_error_against_the_nominal_lsb(self):
        # 2.4 V / 4096 is 585.9375 uV; a step 5% high, 3% low and doubled
        nominal = 2.4 / 4096
        for scale, expected in ((1.05, 5.0), (0.97, -3.0), (2.0, 100.0)):
            step = scale * nominal
            run = synthetic(steps={**{k: step for k in range(2, 6)}, **{k: 64 * step for k in range(6, 10)}})
            figures = as_dict(steps_post.figures(run, run))
            self.assertEqual(len(figures["fine_step_err_pct"]), 1)
            self.assertAlmostEqual(figures["fine_step_err_pct"][0], expected, places=6)
        figures = as_dict(steps_post.figures(self.clean, self.clean))
        self.assertAlmostEqual(figures["fine_step_err_pct"][0], (586e-6 / nominal - 1) * 100, places=6)

    def test_fine_step_error_of_a_bad_step_fails(self):
        for step in (0.0, -585.9375e-6, float("nan"), float("inf")):
            with self.assertRaises(LevelError):
                step_error_pct(step)

    def test_coarse_error_sign(self):
        for error in (0.5, -0.75):
            run = synthetic(steps={**{k: LSB for k in range(2, 6)}, **{k: (64 + error) * LSB for k in range(6, 10)}})
            figures = as_dict(steps_post.figures(run, run))
            self.assertAlmostEqual(figures["coarse_err_lsb"][0], error, places=6)

    def test_switch_timing(self):
        figures = as_dict(steps_post.figures(self.clean, self.clean))
        # ph1 off at 10 + 5/12 ns, P2 on at 21 + 1/3 ns; P2H stops at 1.0 V,
        # 69.70 ns into its fall, 64.70 ns after it leaves 95 %; P2 stops 120 + 2/3
        gap_in, gap_out = 21 + 1 / 3 - 10 - 5 / 12, 131 + 1 / 3 - 120 - 2 / 3
        off_edge = 2.3 / 3.3 * 100 - 5
        self.assertEqual(len(figures["gap_ns"]), 4)
        for index, gear, size in ((0, "fine", 1), (1, "coarse", 64)):
            settle = 524 - (523 + 0.7 / 3.3) + TAU * 1e9 * math.log(8 * size)
            self.assertAlmostEqual(figures["gap_ns"][2 * index], gap_in, places=3)
            self.assertAlmostEqual(figures["gap_ns"][2 * index + 1], gap_out, places=3)
            self.assertAlmostEqual(figures["p1e_lead_ns"][index], 10, places=3)
            self.assertAlmostEqual(figures[f"{gear}_off_edge_ns"][0], off_edge, places=3)
            self.assertAlmostEqual(figures[f"{gear}_bottom_lag_ns"][0], 120 + 2 / 3 - off_edge - 10, places=3)
            self.assertAlmostEqual(figures[f"{gear}_settle_ns"][0], settle, delta=0.05)
            self.assertAlmostEqual(figures["ph2_ns"][index], gap_in + settle + off_edge + gap_out, delta=0.05)

    def test_excursion_lands_in_its_gear_with_its_sign(self):
        for gear, dip, expected in (("c", 0.5, (0.0, -0.5)), ("f", -0.25, (0.25, 0.0))):
            run = synthetic(sum_dip_mv=dip, dip_gear=gear)
            figures = as_dict(steps_post.figures(run, run))
            self.assertEqual(len(figures["sum_exc_mv"]), 2)
            self.assertAlmostEqual(figures["sum_exc_mv"][0], expected[0], places=9)
            self.assertAlmostEqual(figures["sum_exc_mv"][1], expected[1], places=9)
            self.assertEqual(figures["vref_exc_mv"], [0.0, 0.0])

    def test_tolerance_difference_takes_the_larger_in_both_orders(self):
        fine = {k: LSB for k in range(2, 6)}
        for fine_scale, coarse_error, expected in ((1.002, 0.0, 0.002), (1.0, 0.03, 0.03), (1.0, -0.04, 0.04)):
            tight = synthetic(steps={**{k: fine_scale * LSB for k in range(2, 6)},
                                     **{k: (64 + coarse_error) * fine_scale * LSB for k in range(6, 10)}})
            base = synthetic(steps={**fine, **{k: 64 * LSB for k in range(6, 10)}})
            figures = as_dict(steps_post.figures(base, tight))
            self.assertAlmostEqual(figures["tol_diff_lsb"][0], expected, places=6)

    def test_falling_ramp_fails(self):
        run = synthetic(steps={k: -LSB for k in range(2, 10)})
        with self.assertRaises(LevelError):
            steps_post.figures(run, run)


class StepsFileTest(unittest.TestCase):

    def run_script(self, folder):
        environment = dict(os.environ, SIGNOFF_DIR=folder)
        return subprocess.run([sys.executable, os.path.join(SCRIPTS, "steps_post.py")], env=environment,
                              capture_output=True, text=True)

    def test_script_prints_figures_and_fails_on_bad_input(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertNotEqual(self.run_script(folder).returncode, 0)

            write_waves(os.path.join(folder, "steps.txt"), synthetic())
            self.assertNotEqual(self.run_script(folder).returncode, 0)

            shutil.copy(os.path.join(folder, "steps.txt"), os.path.join(folder, "steps_tight.txt"))
            done = self.run_script(folder)
            self.assertEqual(done.returncode, 0, done.stderr)
            self.assertEqual(done.stdout.count("sum_exc_mv = "), 2)
            self.assertEqual(done.stdout.count("fine_step_err_pct = "), 1)
            self.assertIn("tol_diff_lsb = 0\n", done.stdout)

            shutil.copy(os.path.join(CASES, "steps_garbled.txt"), os.path.join(folder, "steps_tight.txt"))
            self.assertNotEqual(self.run_script(folder).returncode, 0)

    def test_short_run_fails(self):
        times, columns = synthetic()
        keep = [i for i, t in enumerate(times) if t < 9e-6]
        short = ([times[i] for i in keep], {n: [v[i] for i in keep] for n, v in columns.items()})
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "steps.txt")
            write_waves(path, short)
            with self.assertRaises(LevelError):
                steps_post.read_waves(path)


if __name__ == "__main__":
    unittest.main()
