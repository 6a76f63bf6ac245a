import os
import shutil
import subprocess
import sys
import tempfile
import time
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import bench_cost  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "bench_cost")
BUILD = "/build/signoff"


class Table(unittest.TestCase):
    def test_sums_per_testbench(self):
        found = bench_cost.costs(bench_cost.read_samples(os.path.join(CASES, "run.txt")), BUILD)
        self.assertEqual(sorted(found), ["stack_bias/linearity", "stack_bias/powerup", "stack_bias/stability",
                                         "unit_array/lvs"])
        total, runs, longest = found["stack_bias/linearity"]
        self.assertAlmostEqual(total, 61.5)
        self.assertEqual(runs, {"tt": 30.0, "tt_sample_1": 31.5})
        self.assertAlmostEqual(longest, 31.5)
        total, runs, longest = found["stack_bias/stability"]
        self.assertAlmostEqual(total, 450.0)
        self.assertEqual(runs, {"ss_cold": 450.0})
        self.assertAlmostEqual(longest, 200.0)
        # The same pid with another start tick is another process.
        self.assertAlmostEqual(found["stack_bias/powerup"][0], 45.0)

    def test_order_of_readings(self):
        forward = bench_cost.read_samples(os.path.join(CASES, "run.txt"))
        backward = bench_cost.read_samples(os.path.join(CASES, "run_reversed.txt"))
        self.assertEqual(forward, backward)
        self.assertEqual(forward[(4101, 900)][0], 30.0)

    def test_table_total(self):
        text = bench_cost.table(bench_cost.read_samples(os.path.join(CASES, "run.txt")), BUILD)
        self.assertIn("| stack_bias/stability | 1 | 7.5 | 7.50 | 3.33 |", text)
        self.assertIn("| all | 5 | 10.3 | | |", text)
        self.assertLess(text.index("stability"), text.index("linearity"))

    def test_bad_inputs_fail(self):
        for name in ("garbled_number.txt", "garbled_fields.txt", "missing.txt"):
            with self.assertRaises(bench_cost.CostError, msg=name):
                bench_cost.read_samples(os.path.join(CASES, name))
        with self.assertRaises(bench_cost.CostError):
            bench_cost.costs(bench_cost.read_samples(os.path.join(CASES, "outside.txt")), BUILD)

    def test_command_line_fails_on_garbled_input(self):
        result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "bench_cost.py"), "table",
                                 os.path.join(CASES, "garbled_number.txt"), BUILD], capture_output=True, text=True)
        self.assertEqual(result.returncode, 1)
        self.assertIn("not a number", result.stderr)


class Sampling(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_own_process(self):
        seconds, _start, cwd = bench_cost.process_cpu(os.getpid())
        self.assertEqual(cwd, os.getcwd())
        self.assertGreater(seconds, 0)
        self.assertIsNone(bench_cost.process_cpu(2 ** 22 + 1))

    def test_records_a_busy_child(self):
        run = os.path.join(self.folder, "stack_bias", "spec", "linearity", "tt")
        os.makedirs(run)
        # The child burns one CPU second, then idles so that the last reading holds all of it.
        child = subprocess.Popen([sys.executable, "-c",
                                  "import time\nwhile time.process_time() < 1.0: pass\ntime.sleep(0.6)"], cwd=run)
        out = os.path.join(self.folder, "samples.txt")
        bench_cost.sample(self.folder, out, 0.1, child.pid)
        child.wait()
        found = bench_cost.costs(bench_cost.read_samples(out), self.folder)
        self.assertEqual(list(found), ["stack_bias/linearity"])
        self.assertGreater(found["stack_bias/linearity"][0], 0.95)
        self.assertLess(found["stack_bias/linearity"][0], 1.3)


if __name__ == "__main__":
    unittest.main()
