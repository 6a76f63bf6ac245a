import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "records"))

import dwell_table  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


class DwellTable(unittest.TestCase):
    def test_worst_sample_of_each_corner(self):
        result, counts = dwell_table.worst_changes(os.path.join(CASES, "dwell"))
        self.assertEqual(counts, {"tt": 2, "ss_cold": 1})
        # Sample 2 is worse in some rows and sample 1 in others.
        self.assertEqual(result["tt"]["dnl_low_shift_lsb"], (0.03, 2))
        self.assertEqual(result["tt"]["inl_low_shift_lsb"], (0.02, 1))
        self.assertEqual(result["tt"]["fs_high_shift_pct"], (0.08, 1))
        self.assertEqual(result["tt"]["dnl_high_code_shift_lsb"], (0.09, 2))
        self.assertEqual(result["ss_cold"]["fs_high_shift_pct"], (0.16, 1))

    def test_either_order_of_samples(self):
        folder = tempfile.mkdtemp()
        try:
            for source, target in (("tt_sample_1", "tt_sample_2"), ("tt_sample_2", "tt_sample_1")):
                os.makedirs(os.path.join(folder, target))
                shutil.copy(os.path.join(CASES, "dwell", source, "post.log"), os.path.join(folder, target))
            result, _ = dwell_table.worst_changes(folder)
            self.assertEqual(result["tt"]["dnl_low_shift_lsb"], (0.03, 1))
            self.assertEqual(result["tt"]["inl_low_shift_lsb"], (0.02, 2))
        finally:
            shutil.rmtree(folder)

    def test_table_rows(self):
        text = dwell_table.table(*dwell_table.worst_changes(os.path.join(CASES, "dwell")))
        self.assertIn("| tt | 2 | low | largest \\|DNL\\| | 0.0300 LSB | 2 |", text)
        self.assertIn("| ss_cold | 1 | high | full scale | 0.1600 % | 1 |", text)
        self.assertEqual(len(text.splitlines()), 2 + 2 * 2 * 4)

    def test_bad_folders_fail(self):
        for name in ("dwell_garbled", "dwell_missing", "no_such_folder"):
            with self.assertRaises(dwell_table.DwellError, msg=name):
                dwell_table.worst_changes(os.path.join(CASES, name))
        result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "records", "dwell_table.py"),
                                 os.path.join(CASES, "dwell_garbled")], capture_output=True, text=True)
        self.assertEqual(result.returncode, 1)


if __name__ == "__main__":
    unittest.main()
