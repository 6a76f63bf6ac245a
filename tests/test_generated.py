import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class GeneratedStack(unittest.TestCase):
    def test_committed_stack_matches_its_generator(self):
        with tempfile.TemporaryDirectory() as folder:
            target = os.path.join(folder, "pa_stack.spice")
            subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "write_pa_stack.py"), target], check=True)
            with open(target) as fresh, open(os.path.join(ROOT, "benches", "pa_stack.spice")) as committed:
                self.assertEqual(fresh.read(), committed.read())

    def test_each_fet_is_64_units(self):
        with open(os.path.join(ROOT, "benches", "pa_stack.spice")) as handle:
            lines = handle.read().split("\n")
        for fet in (1, 2, 3):
            devices = [line for line in lines if line.startswith(f"XF{fet} ")]
            self.assertEqual(len(devices), 1)
            self.assertIn(" w=8 l=0.15 nf=2 ", devices[0])
            self.assertTrue(devices[0].endswith(" mult=64 m=64"))


if __name__ == "__main__":
    unittest.main()
