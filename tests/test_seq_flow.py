# ---------------------------------------------------------------------------
# test_seq_flow.py     Tests of the sequencer flow's report readers
# ---------------------------------------------------------------------------

import os
import subprocess
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPTS = os.path.join(HERE, "..", "scripts")
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, SCRIPTS)

import seq_flow  # noqa: E402
from seq_flow import FlowError  # noqa: E402


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def sta_lines(slow_setup, fast_setup, slow_hold, fast_hold):
    return (f"sta slow setup {slow_setup}\nsta slow hold {slow_hold}\n"
            f"sta fast setup {fast_setup}\nsta fast hold {fast_hold}\n")


class RouteViolations(unittest.TestCase):

    def test_count(self):
        self.assertEqual(seq_flow.drc_violations(case("seq_route_metrics.json")), 3)

    def test_zero(self):
        self.assertEqual(seq_flow.drc_violations('{"detailedroute__route__drc_errors": 0}'), 0)

    def test_garbled(self):
        with self.assertRaises(FlowError):
            seq_flow.drc_violations(case("seq_route_metrics_garbled.json"))

    def test_missing_count(self):
        with self.assertRaises(FlowError):
            seq_flow.drc_violations('{"detailedroute__route__wirelength": 1200}')

    def test_not_a_count(self):
        for text in ('{"detailedroute__route__drc_errors": -1}', '{"detailedroute__route__drc_errors": 2.5}',
                     '{"detailedroute__route__drc_errors": "none"}', '{"detailedroute__route__drc_errors": true}'):
            with self.assertRaises(FlowError):
                seq_flow.drc_violations(text)


class Slacks(unittest.TestCase):

    def test_log(self):
        setup, hold = seq_flow.worst_slacks(case("seq_sta.log"))
        self.assertAlmostEqual(setup, 394.1322)
        self.assertAlmostEqual(hold, 0.0855)

    def test_worst_in_both_orders(self):
        self.assertEqual(seq_flow.worst_slacks(sta_lines(10.5, 20.25, 0.75, 0.5)), (10.5, 0.5))
        self.assertEqual(seq_flow.worst_slacks(sta_lines(20.25, 10.5, 0.5, 0.75)), (10.5, 0.5))

    def test_negative(self):
        self.assertEqual(seq_flow.worst_slacks(sta_lines(-2.0, 3.0, 1.0, -0.25)), (-2.0, -0.25))

    def test_garbled(self):
        with self.assertRaises(FlowError):
            seq_flow.worst_slacks(case("seq_sta_garbled.log"))

    def test_missing_corner(self):
        with self.assertRaises(FlowError):
            seq_flow.worst_slacks("sta slow setup 1.0\nsta slow hold 1.0\nsta fast setup 1.0\n")

    def test_untimed(self):
        for value in ("INF", "1e30", "-1e30", "nan"):
            with self.assertRaises(FlowError):
                seq_flow.worst_slacks(sta_lines(1.0, value, 1.0, 1.0))

    def test_twice(self):
        with self.assertRaises(FlowError):
            seq_flow.worst_slacks(sta_lines(1.0, 1.0, 1.0, 1.0) + "sta fast hold 2.0\n")

    def test_empty(self):
        with self.assertRaises(FlowError):
            seq_flow.worst_slacks("")


class Flow(unittest.TestCase):

    def test_no_flow(self):
        env = dict(os.environ, FLOW_HOME=os.path.join(CASES, "nokit"), SIGNOFF_DIR=os.path.join(CASES, "nokit"))
        result = subprocess.run([sys.executable, os.path.join(SCRIPTS, "seq_flow.py")], env=env,
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("slack_ns =", result.stdout)


if __name__ == "__main__":
    unittest.main()
