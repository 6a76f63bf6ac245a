import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts", "datasheet"))

import datasheet_runs  # noqa: E402
import datasheet_table  # noqa: E402
from datasheet_runs import DatasheetError  # noqa: E402

CONFIG = "tests/cases/datasheet/config.toml"
HEADER = "row,where,value,unit,netlist\n"


class Table(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.rows = datasheet_table.all_rows([CONFIG], ROOT)

    def tearDown(self):
        shutil.rmtree(self.folder)

    def run_folder(self, name, values, points=("linearity/tt",), command="signoff run x"):
        folder = os.path.join(self.folder, name)
        for point in points:
            os.makedirs(os.path.join(folder, "spec", point))
        with open(os.path.join(folder, "spec", "values.csv"), "w") as handle:
            handle.write(HEADER + values)
        with open(os.path.join(folder, datasheet_runs.STAMP), "w") as handle:
            handle.write(f"commit abc1234\ntree clean\ncommand {command}\n")
        return datasheet_runs.Run(folder)

    def test_rows_in_order_with_bounds(self):
        self.assertEqual([row["name"] for row in self.rows], ["dnl", "margin", "fs_sigma", "current", "window"])
        by_name = {row["name"]: row for row in self.rows}
        self.assertEqual(datasheet_table.limit_words(by_name["window"]), "at least 30, at most 90")
        self.assertEqual(datasheet_table.margin(by_name["window"], 85), 5)
        self.assertEqual(datasheet_table.margin(by_name["window"], 35), 5)
        self.assertEqual(datasheet_table.margin(by_name["margin"], 40), -10)

    def test_value_near_a_bound_keeps_its_digits(self):
        row = {"name": "v", "max": 1.98}
        self.assertEqual(datasheet_table.number(1.9799997, row), "1.9799997")
        self.assertEqual(datasheet_table.number(1.98, row), "1.98")
        self.assertEqual(datasheet_table.number(1.7654321, row), "1.7654")

    def test_worst_sample_in_either_order(self):
        samples = [("dnl", "0.31", "0.12"), ("margin", "61", "140")]
        for reverse in (False, True):
            lines = []
            for name, worse, better in samples:
                pair = [worse, better][::-1] if reverse else [worse, better]
                lines += [f"{name},tt sample 1,{pair[0]},LSB,schematic", f"{name},tt sample 2,{pair[1]},LSB,schematic"]
            shutil.rmtree(self.folder)
            os.makedirs(self.folder)
            run = self.run_folder("a", "\n".join(lines) + "\n", ("linearity/tt_sample_1", "linearity/tt_sample_2"))
            entries = datasheet_table.collect(self.rows, [run])
            self.assertEqual(entries[("dnl", "tt")].value, 0.31)
            self.assertEqual(entries[("margin", "tt")].value, 61)
            sample = 2 if reverse else 1
            self.assertEqual(entries[("dnl", "tt")].note, f"worst of 2 samples (sample {sample})")

    def test_known_table(self):
        first = self.run_folder("a", "dnl,tt sample 3,0.2,LSB,schematic\ndnl,tt sample 4,0.25,LSB,schematic\n"
                                     "fs_sigma,\"tt, sigma/mean of 2 samples\",0.05,,schematic\n"
                                     "current,tt,0.46,mA,schematic\n",
                                ("linearity/tt_sample_3", "linearity/tt_sample_4"), "signoff run one")
        second = self.run_folder("b", "window,ff_hot,52.5,dB,schematic\n", ("ripple/ff_hot",), "signoff sim two")
        entries = datasheet_table.collect(self.rows, [first, second])
        lines, legend, missing = datasheet_table.table(self.rows, [first, second], entries)
        self.assertEqual(lines[2], "| \\|DNL\\|, with mismatch | LSB | at most 0.5 | 0.25 (A) | not run | not run "
                                   "| worst of 2 samples | schematic |")
        self.assertEqual(lines[4], "| Sigma over mean of full scale |  | at most 0.1 | 0.05 (A) | not run | not run "
                                   "| sigma/mean of 2 samples | schematic |")
        self.assertEqual(lines[5], "| Bias current | mA | at most 0.7 | 0.46 (A) | not a row corner | not a row corner "
                                   "| nominal devices | schematic |")
        self.assertEqual(lines[6], "| Rejection \\| both bounds | dB | at least 30, at most 90 | not run | not run "
                                   "| 52.5 (B) | nominal devices | schematic |")
        self.assertIn("margin at tt", missing)
        self.assertNotIn("current at ss_cold", missing)
        self.assertEqual(legend[1], "- (B) `signoff sim two`, commit abc1234: ripple at ff_hot nominal.")
        self.assertIn("linearity at tt 2 samples", legend[0])
        self.assertEqual(datasheet_runs.Run(first.folder).describe("linearity"), "linearity at tt 2 samples")

    def test_value_outside_the_row_corners_is_left_out(self):
        run = self.run_folder("a", "current,tt,0.46,mA,schematic\ncurrent,ss_cold,0.41,mA,schematic\n",
                              ("supply/tt", "supply/ss_cold"))
        outside = []
        entries = datasheet_table.collect(self.rows, [run], outside)
        self.assertEqual(entries[("current", "tt")].value, 0.46)
        self.assertNotIn(("current", "ss_cold"), entries)
        self.assertEqual(outside, ["current at ss_cold"])

    def test_same_row_and_corner_twice_fails(self):
        first = self.run_folder("a", "current,tt,0.46,mA,schematic\n")
        second = self.run_folder("b", "current,tt,0.47,mA,schematic\n")
        with self.assertRaises(DatasheetError):
            datasheet_table.collect(self.rows, [first, second])

    def test_garbled_values_fail(self):
        for text in ("current,tt,abc,mA,schematic\n", "current,tt,nan,mA,schematic\n", "",
                     "current,tt vdd=1.0,0.4,mA,schematic\n", "unknown,tt,1,,schematic\n",
                     "current,tt,0.4,mA,schematic\ncurrent,tt,0.5,mA,schematic\n"):
            shutil.rmtree(self.folder)
            os.makedirs(self.folder)
            run = self.run_folder("a", text)
            with self.assertRaises(DatasheetError):
                datasheet_table.collect(self.rows, [run])

    def test_missing_values_file_fails(self):
        run = self.run_folder("a", "current,tt,0.46,mA,schematic\n")
        os.remove(os.path.join(run.folder, "spec", "values.csv"))
        with self.assertRaises(DatasheetError):
            datasheet_table.collect(self.rows, [run])

    def test_missing_configuration_fails(self):
        with self.assertRaises(DatasheetError):
            datasheet_table.all_rows(["tests/cases/datasheet/none.toml"], ROOT)

    def test_script_fills_the_results_section(self):
        run = self.run_folder("a", "current,tt,0.46,mA,schematic\n", ("supply/tt",))
        sheet = os.path.join(self.folder, "sheet.md")
        with open(sheet, "w") as handle:
            handle.write("# Sheet\n\n<!-- BEGIN results -->\n<!-- END results -->\n")
        command = [sys.executable, "scripts/datasheet/datasheet_table.py", "--config", CONFIG, "--run", run.folder,
                   "--datasheet", sheet]
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        with open(sheet) as handle:
            text = handle.read()
        self.assertIn("| Bias current | mA | at most 0.7 | 0.46 (A) |", text)
        self.assertIn("- (A) `signoff run x`, commit abc1234: supply at tt nominal.", text)
        os.remove(os.path.join(run.folder, datasheet_runs.STAMP))
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        self.assertEqual(result.returncode, 1)


if __name__ == "__main__":
    unittest.main()
