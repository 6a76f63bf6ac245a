import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "flow"))

import report  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "flow")


class FlowReports(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def write(self, name, text):
        path = os.path.join(self.folder, name)
        with open(path, "w") as handle:
            handle.write(text)
        return path

    # KNOWN ANSWERS
    def test_route_violations_counted(self):
        self.assertEqual(report.route_violations(os.path.join(CASES, "route_drc_two.rpt")), 2)

    def test_clean_route_report_is_empty(self):
        self.assertEqual(report.route_violations(self.write("clean.rpt", "")), 0)

    def test_antenna_nets_counted(self):
        self.assertEqual(report.antenna_violations(os.path.join(CASES, "antennas_two.log")), 2)

    def test_klayout_count(self):
        self.assertEqual(report.klayout_violations(self.write("count.rpt", "3\n")), 3)

    def test_worst_slack_in_both_orders(self):
        self.assertEqual(report.corner_slack(os.path.join(CASES, "sta_setup_worse.log")), 0.25)
        self.assertEqual(report.corner_slack(os.path.join(CASES, "sta_hold_worse.log")), -0.12)

    # MISSING AND GARBLED REPORTS
    def test_missing_reports_fail(self):
        absent = os.path.join(self.folder, "absent")
        for reader in (report.route_violations, report.klayout_violations,
                       report.antenna_violations, report.corner_slack):
            with self.assertRaises(report.ReportError):
                reader(absent)

    def test_garbled_route_report_fails(self):
        with self.assertRaises(report.ReportError):
            report.route_violations(self.write("bad.rpt", "violation type: Short\nrouting aborted\n"))

    def test_garbled_antenna_report_fails(self):
        with self.assertRaises(report.ReportError):
            report.antenna_violations(self.write("bad.log", "Found 3 net violations\n"))

    def test_garbled_klayout_count_fails(self):
        for text in ("", "DRC not supported on this platform\n", "2\n5\n", "-1\n"):
            with self.assertRaises(report.ReportError):
                report.klayout_violations(self.write("bad.rpt", text))

    def test_garbled_slack_fails(self):
        with open(os.path.join(CASES, "sta_setup_worse.log")) as handle:
            good = handle.read()
        for text in (
            good.replace("hold_slack_ns = 0.9850\n", ""),
            good.replace("0.2500", "abc"),
            good.replace("timed_outputs = 7", "timed_outputs = 6"),
            good.replace("0.2500", "1e+30"),
            good + "setup_slack_ns = 0.3000\n",
        ):
            with self.assertRaises(report.ReportError):
                report.corner_slack(self.write("bad.log", text))

    # WHOLE SCRIPT
    def test_figures_printed(self):
        reports = os.path.join(self.folder, "reports")
        os.mkdir(reports)
        shutil.copy(os.path.join(CASES, "route_drc_two.rpt"), os.path.join(reports, "5_route_drc.rpt"))
        shutil.copy(os.path.join(CASES, "antennas_two.log"), os.path.join(reports, "drt_antennas.log"))
        with open(os.path.join(reports, "6_drc_count.rpt"), "w") as handle:
            handle.write("1\n")
        command = [sys.executable, os.path.join(ROOT, "flow", "report.py"), reports,
                   os.path.join(CASES, "sta_hold_worse.log"), os.path.join(CASES, "sta_setup_worse.log")]
        result = subprocess.run(command, capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = result.stdout.splitlines()
        self.assertIn("violations = 5", lines)
        self.assertIn("slack_slow_ns = -0.1200", lines)
        self.assertIn("slack_fast_ns = 0.2500", lines)

        os.remove(os.path.join(reports, "drt_antennas.log"))
        result = subprocess.run(command, capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("violations", result.stdout)


if __name__ == "__main__":
    unittest.main()
