import contextlib
import io
import shutil
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))
import flow  # noqa: E402

CASES = Path(__file__).resolve().parents[1] / "cases" / "flow"


def run_tree(folder, corner_report="corner_slack_slow_first.rpt", finish="finish.json",
             drc_report="route_drc.rpt", route="route.json"):
    reports = Path(folder) / "reports" / flow.STAGE
    logs = Path(folder) / "logs" / flow.STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for source, target in ((corner_report, reports / "6_corner_slack.rpt"), (finish, logs / "6_report.json"),
                           (drc_report, reports / "5_route_drc.rpt"), (route, logs / "5_2_route.json")):
        if source:
            shutil.copy(CASES / source, target)
    return Path(folder)


def read_figures(work):
    output = io.StringIO()
    with mock.patch.object(flow, "WORK", work), mock.patch.object(sys, "argv", ["flow.py", "--read"]), \
            contextlib.redirect_stdout(output), contextlib.redirect_stderr(io.StringIO()):
        status = flow.main()
    return status, output.getvalue()


class CornerSlacks(unittest.TestCase):
    def test_worst_of_each_check_slow_first(self):
        worst = flow.worst_slacks(CASES / "corner_slack_slow_first.rpt", CASES / "finish.json")
        self.assertEqual(worst, {"setup": -0.3125, "hold": 0.0125})

    def test_worst_of_each_check_fast_first(self):
        worst = flow.worst_slacks(CASES / "corner_slack_fast_first.rpt", CASES / "finish.json")
        self.assertEqual(worst, {"setup": -0.3125, "hold": 0.0125})

    def test_each_corner_read(self):
        slacks = flow.corner_slacks(CASES / "corner_slack_fast_first.rpt")
        self.assertEqual(slacks["slow", "setup"], -0.3125)
        self.assertEqual(slacks["slow", "hold"], 0.04)
        self.assertEqual(slacks["fast", "setup"], 0.215)
        self.assertEqual(slacks["fast", "hold"], 0.0125)

    def test_missing_corner_fails(self):
        with self.assertRaises(flow.ReportError):
            flow.corner_slacks(CASES / "corner_slack_partial.rpt")

    def test_garbled_line_fails(self):
        with self.assertRaises(flow.ReportError):
            flow.corner_slacks(CASES / "corner_slack_garbled.rpt")

    def test_unconstrained_corner_fails(self):
        with self.assertRaises(flow.ReportError):
            flow.corner_slacks(CASES / "corner_slack_unconstrained.rpt")

    def test_missing_report_fails(self):
        with self.assertRaises(flow.ReportError):
            flow.corner_slacks(CASES / "no_such_report.rpt")

    def test_metrics_of_other_sign_fail(self):
        with self.assertRaises(flow.ReportError):
            flow.worst_slacks(CASES / "corner_slack_slow_first.rpt", CASES / "finish_other_sign.json")

    def test_metrics_without_number_fail(self):
        with self.assertRaises(flow.ReportError):
            flow.worst_slacks(CASES / "corner_slack_slow_first.rpt", CASES / "finish_garbled.json")


class RouteViolations(unittest.TestCase):
    def test_drc_and_antenna_counted(self):
        self.assertEqual(flow.route_violations(CASES / "route_drc.rpt", CASES / "route.json"), 3)

    def test_clean_route(self):
        self.assertEqual(flow.route_violations(CASES / "route_drc_clean.rpt", CASES / "route_clean.json"), 0)

    def test_counts_that_disagree_fail(self):
        with self.assertRaises(flow.ReportError):
            flow.route_violations(CASES / "route_drc.rpt", CASES / "route_other_count.json")

    def test_garbled_report_fails(self):
        with self.assertRaises(flow.ReportError):
            flow.route_violations(CASES / "route_drc_garbled.rpt", CASES / "route.json")

    def test_truncated_metrics_fail(self):
        with self.assertRaises(flow.ReportError):
            flow.route_violations(CASES / "route_drc.rpt", CASES / "route_truncated.json")

    def test_missing_report_fails(self):
        with self.assertRaises(flow.ReportError):
            flow.route_violations(CASES / "no_such_report.rpt", CASES / "route.json")


class Printed(unittest.TestCase):
    def test_three_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            status, output = read_figures(run_tree(folder, corner_report="corner_slack_fast_first.rpt"))
        self.assertEqual(status, 0)
        self.assertEqual(output.splitlines(),
                         ["route_violations = 3", "setup_slack_ns = -0.3125", "hold_slack_ns = 0.0125"])

    def test_missing_report_prints_nothing_and_fails(self):
        for missing in ("corner_report", "finish", "drc_report", "route"):
            with self.subTest(missing=missing), tempfile.TemporaryDirectory() as folder:
                status, output = read_figures(run_tree(folder, **{missing: None}))
                self.assertNotEqual(status, 0)
                self.assertEqual(output, "")


if __name__ == "__main__":
    unittest.main()
