import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import crossings_table  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "crossings")
CONFIG = os.path.join(CASES, "config.toml")


class CrossingsTable(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def run_script(self, values):
        output = os.path.join(self.folder, "crossings.md")
        result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "crossings_table.py"),
                                 CONFIG, values, "abc1234", output], capture_output=True, text=True, cwd=ROOT)
        return result, output

    def write(self, text):
        path = os.path.join(self.folder, "values.csv")
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def test_known_table(self):
        result, output = self.run_script(os.path.join(CASES, "values.csv"))
        self.assertEqual(result.returncode, 0, result.stderr)
        with open(output) as handle:
            text = handle.read()
        self.assertIn("at commit abc1234", text)
        self.assertIn("| unit_array, steer_switch | dac_levels | ss_cold | dac_levels.fs_error_pct | -9.5 % | at least -8, at most 8 | missed, schematic |", text)
        self.assertIn("| unit_array, steer_switch | dac_levels | hot | dac_levels.fs_error_pct | 7.5 % | at least -8, at most 8 | met, schematic |", text)
        self.assertIn("| whole circuit | stack | ss_cold | stack.vds_error_pct | 12 % | at most 20 | met, schematic |", text)
        self.assertIn("| whole circuit | stack | hot | stack.vds_error_pct | 21 % | at most 20 | missed, schematic |", text)
        self.assertNotIn("gain", text)
        self.assertIn("2 of 4 results missed.", text)

    def test_bounds_both_sides(self):
        row = {"name": "r", "min": -8, "max": 8}
        self.assertEqual(crossings_table.judge(row, -8.01)[1], "missed")
        self.assertEqual(crossings_table.judge(row, 8.01)[1], "missed")
        self.assertEqual(crossings_table.judge(row, -7.99)[1], "met")
        self.assertEqual(crossings_table.judge({"name": "r", "min": 50}, 49)[1], "missed")
        self.assertEqual(crossings_table.judge({"name": "r", "max": 0}, 1)[1], "missed")
        with self.assertRaises(crossings_table.TableError):
            crossings_table.judge({"name": "r"}, 1)

    def test_missing_pair_fails(self):
        values = self.write("row,where,value,unit,netlist\nfull_scale,ss_cold,1,%,schematic\n")
        result, _ = self.run_script(values)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no value of row", result.stderr)

    def test_garbled_value_fails(self):
        with open(os.path.join(CASES, "values.csv")) as handle:
            text = handle.read().replace("7.5,", "seven,")
        result, _ = self.run_script(self.write(text))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("not a number", result.stderr)

    def test_missing_file_fails(self):
        result, _ = self.run_script(os.path.join(self.folder, "absent.csv"))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("missing", result.stderr)

    def test_not_a_values_table_fails(self):
        result, _ = self.run_script(self.write("a,b\n1,2\n"))
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
