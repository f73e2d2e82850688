# ------------------------------------------------------------------------------
# test_logic.py : unit tests for the logic and flow report readers
# ------------------------------------------------------------------------------

import importlib.util
import pathlib
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


logic = load("logic_bench", "tb/logic.py")
flow = load("flow_run", "flow/run.py")


# ---- reports -----------------------------------------------------------------

BENCH_LOG = """\
random run: 40000 cycles, 765 bursts, 443 lost carriers, 17 resets
cycles = 41147
checks = 247305
failures = 3
tb/pa_ctrl_tb.sv:578: $finish called at 1714493362 (1ps)
"""

ROUTE_LOG = """\
[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with 14 violations.
[INFO DRT-0199]   Number of violations = 18.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 5.
[INFO DRT-0195] Start 3rd optimization iteration.
[INFO DRT-0199]   Number of violations = 0.
[INFO GRT-0012] Found 0 antenna violations.
"""

SLACK_LOG = """\
== corner slow path_delay max
Endpoint: trim[2]$_DFFE_PN1P_ (recovery check against rising-edge clock clk)
           39.063   slack (MET)
           26.829   slack (MET)
== corner slow path_delay min
            0.804   slack (MET)
            1.054   slack (MET)
== corner fast path_delay max
           40.586   slack (MET)
           28.239   slack (MET)
== corner fast path_delay min
           -0.021   slack (VIOLATED)
            0.168   slack (MET)
== end
"""


# ---- logic bench -------------------------------------------------------------

class ReadCountTest(unittest.TestCase):

    def test_known_log(self):
        self.assertEqual(logic.read_count(BENCH_LOG, "failures"), 3)
        self.assertEqual(logic.read_count("unknown_outputs = 0\n", "unknown_outputs"), 0)
        self.assertTrue(logic.finished(BENCH_LOG))

    def test_missing_count_fails(self):
        with self.assertRaises(logic.LogicError):
            logic.read_count(BENCH_LOG.replace("failures = 3\n", ""), "failures")

    def test_repeated_count_fails(self):
        with self.assertRaises(logic.LogicError):
            logic.read_count(BENCH_LOG + "failures = 0\n", "failures")

    def test_garbled_count_fails(self):
        for line in ("failures = x", "failures = -1", "failures = 2.5", "failures=3"):
            with self.subTest(line=line), self.assertRaises(logic.LogicError):
                logic.read_count(line + "\n", "failures")

    def test_unfinished_run(self):
        self.assertFalse(logic.finished(BENCH_LOG.replace("$finish called", "stopped")))


# ---- flow --------------------------------------------------------------------

class RouteViolationsTest(unittest.TestCase):

    def test_last_iteration_counts(self):
        self.assertEqual(flow.route_violations(ROUTE_LOG), 0)

    def test_violations_left(self):
        self.assertEqual(flow.route_violations(ROUTE_LOG + "[INFO DRT-0199]   Number of violations = 7.\n"), 7)

    def test_missing_line_fails(self):
        for text in ("", "[INFO GRT-0012] Found 0 antenna violations.\n",
                     "[INFO DRT-0199]   Number of violations = many.\n"):
            with self.subTest(text=text), self.assertRaises(flow.FlowError):
                flow.route_violations(text)


class DesignSizeTest(unittest.TestCase):

    REPORT = {
        "finish__design__instance__count__stdcell": 122,
        "finish__design__instance__area__stdcell": 1107.31,
        "finish__design__instance__count__class:sequential_cell": 17,
        "finish__design__instance__utilization": 0.45107,
    }

    def test_known_report(self):
        import json
        size = flow.design_size(json.dumps(self.REPORT))
        self.assertEqual(size["cells"], 122)
        self.assertEqual(size["registers"], 17)
        self.assertAlmostEqual(size["cell_area_um2"], 1107.31)
        self.assertAlmostEqual(size["utilization_pct"], 45.107)

    def test_missing_or_garbled_report_fails(self):
        import json
        for broken in ({key: value for key, value in self.REPORT.items() if "sequential" not in key},
                       dict(self.REPORT, **{"finish__design__instance__area__stdcell": "1107"})):
            with self.assertRaises(flow.FlowError):
                flow.design_size(json.dumps(broken))
        with self.assertRaises(flow.FlowError):
            flow.design_size("{not json")


class CornerSlacksTest(unittest.TestCase):

    def test_worst_of_setup_and_hold(self):
        slacks = flow.corner_slacks(SLACK_LOG)
        self.assertAlmostEqual(slacks["slow"], 0.804)
        self.assertAlmostEqual(slacks["fast"], -0.021)

    def test_missing_section_fails(self):
        text = SLACK_LOG.replace("== corner fast path_delay min\n", "")
        with self.assertRaises(flow.FlowError):
            flow.corner_slacks(text)

    def test_no_paths_fails(self):
        text = SLACK_LOG.replace("            0.804   slack (MET)\n            1.054   slack (MET)\n",
                                 "No paths found.\n")
        with self.assertRaises(flow.FlowError):
            flow.corner_slacks(text)

    def test_unfinished_report_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.corner_slacks(SLACK_LOG.replace("== end\n", ""))

    def test_garbled_slack_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.corner_slacks(SLACK_LOG.replace("0.168   slack (MET)", "INF   slack (MET)"))

    def test_repeated_section_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.corner_slacks("== corner slow path_delay max\n" + SLACK_LOG)

    def test_empty_report_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.corner_slacks("")


if __name__ == "__main__":
    unittest.main()
