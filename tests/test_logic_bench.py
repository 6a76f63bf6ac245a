import os
import re
import shutil
import subprocess
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FAULT = os.path.join(ROOT, "tests", "faults", "decoder_threshold.patch")


def figures(text):
    return {name: int(value) for name, value in re.findall(r"^(\w+) = (-?\d+)$", text, re.M)}


class LogicBench(unittest.TestCase):
    """Runs benches/logic/run.sh on a copy of the model, the RTL and the testbenches."""

    def setUp(self):
        self.folder = tempfile.mkdtemp()
        for part in ("model", "rtl", os.path.join("benches", "logic")):
            shutil.copytree(os.path.join(ROOT, part), os.path.join(self.folder, part))

    def tearDown(self):
        shutil.rmtree(self.folder)

    def run_bench(self):
        environment = dict(os.environ)
        environment.pop("SIGNOFF_DIR", None)
        return subprocess.run(["bash", "benches/logic/run.sh"], cwd=self.folder, env=environment,
                              capture_output=True, text=True)

    def edit(self, part, old, new):
        path = os.path.join(self.folder, part)
        with open(path) as handle:
            text = handle.read()
        self.assertIn(old, text)
        with open(path, "w") as handle:
            handle.write(text.replace(old, new))

    # KNOWN ANSWERS
    def test_clean_copy_passes(self):
        result = self.run_bench()
        self.assertEqual(result.returncode, 0, result.stderr)
        found = figures(result.stdout)
        self.assertEqual(found["checks"], 132)
        self.assertEqual(found["failures"], 0)
        self.assertEqual(found["unknown_outputs"], 0)

    def test_planted_fault_fails(self):
        # One thermometer bit and the stack current are wrong at 7 of the 8 upper codes, for
        # each lower code and range (112 codes), and at 2 of the 4 codes with IREF moved.
        subprocess.run(["patch", "-p1", "-s", "-i", FAULT], cwd=self.folder, check=True)
        result = self.run_bench()
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(figures(result.stdout)["failures"], 2 * (112 + 2))

    def test_undriven_output_is_unknown(self):
        self.edit("rtl/thermo_decoder.sv", "k < 7", "k < 6")
        result = self.run_bench()
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("UNKNOWN", result.stdout)
        self.assertIn("therm[6] = x", result.stdout)
        self.assertGreaterEqual(figures(result.stdout)["unknown_outputs"], 1)

    # RUNS THAT MUST NOT PASS
    def test_compile_error_fails(self):
        self.edit("rtl/thermo_decoder.sv", "endmodule", "endmodul")
        result = self.run_bench()
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("failures", result.stdout)

    def test_run_cut_short_fails(self):
        self.edit("benches/logic/logic_bench.sv", '        $display("checks', '        $finish;\n        $display("checks')
        result = self.run_bench()
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("failures", result.stdout)

    def test_fatal_stop_fails(self):
        self.edit("benches/logic/logic_reset.sv", '        $display("samples', '        $fatal(1, "stop");\n        $display("samples')
        result = self.run_bench()
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("unknown_outputs", result.stdout)


if __name__ == "__main__":
    unittest.main()
