import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tests"))

import measure  # noqa: E402
import nodeset  # noqa: E402
from test_measure import write_raw  # noqa: E402


def staircase_plot(count):
    """Two points a code, with node a at the code number and b at the code number plus a half."""
    code = [float(level) for level in range(count) for _ in range(2)]
    a = [level + 0.001 * point for level in range(count) for point in range(2)]
    return code, a, [value + 0.5 for value in a]


class Nodesets(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_known_state(self):
        plot = {"v(vdda)": [1.62, 1.61], "v(xdut.xcore.x)": [2.426, 2.3], "v(xdut.xcore.xdec.x0.a_40_47#)": [-0.001, 0.0],
                "v(m.xdut.xcore.xrep.xmc.msky130_fd_pr__nfet_01v8#body)": [0.0, 0.0], "i(vstack)": [-0.016, 0.0],
                "v(vcode)": [3.0, 3.0]}
        states = nodeset.node_states(plot, [1, 0], {"vcode"})
        self.assertEqual(states, [("vdda", [1.61, 1.62]), ("xdut.xcore.x", [2.3, 2.426]),
                                  ("xdut.xcore.xdec.x0.a_40_47#", [0.0, -0.001])])
        self.assertEqual(nodeset.nodeset_deck(states), [
            ".param nodeset_0 = 1.61",
            ".param nodeset_1 = 2.3",
            ".param nodeset_2 = 0",
            ".nodeset v(vdda)={nodeset_0}",
            ".nodeset v(xdut.xcore.x)={nodeset_1}",
            ".nodeset v(xdut.xcore.xdec.x0.a_40_47#)={nodeset_2}",
        ])

    def test_state_of_each_code_by_index(self):
        states = [("a", [0.5, 1.25, -0.75]), ("b", [3.0, 2.0, 1.0])]
        vectors = nodeset.state_vectors(states)
        self.assertEqual(vectors[:4], ["let state_0 = vector(3)", "let state_0[0] = 0.5", "let state_0[1] = 1.25",
                                       "let state_0[2] = -0.75"])
        self.assertEqual(vectors[-1], "let state_1[2] = 1")
        self.assertEqual(nodeset.state_alter(states), [
            "let state = const.state_0[const.code]", "alterparam nodeset_0 = $&state",
            "let state = const.state_1[const.code]", "alterparam nodeset_1 = $&state",
        ])

    def test_last_point_of_each_code(self):
        code, _, _ = staircase_plot(4)
        self.assertEqual(nodeset.code_ends({"v(vcode)": code}, 4), [1, 3, 5, 7])
        # A code that comes back later counts at its last visit.
        self.assertEqual(nodeset.code_ends({"v(vcode)": [0.0, 1.0, 0.0, 1.0, 2.0]}, 3), [2, 3, 4])

    def test_bad_states_fail(self):
        with self.assertRaises(measure.MeasureError):
            nodeset.node_states({"v(a)": [0.5, 640.0]}, [0, 1])
        with self.assertRaises(measure.MeasureError):
            nodeset.node_states({"v(a)": [float("nan")]}, [0])
        with self.assertRaises(measure.MeasureError):
            nodeset.node_states({"i(vstack)": [0.001]}, [0])
        with self.assertRaises(measure.MeasureError):
            nodeset.code_ends({"v(vcode)": [0.0, 2.0]}, 3)
        with self.assertRaises(measure.MeasureError):
            nodeset.code_ends({"v(a)": [0.0]}, 1)

    def test_command_line_writes_every_code(self):
        raw = os.path.join(self.folder, "seed.raw")
        code, a, b = staircase_plot(64)
        write_raw(raw, ["time", "v(vcode)", "v(a)", "v(b)"], [list(range(128)), code, a, b])
        script = os.path.join(ROOT, "benches", "nodeset.py")
        result = subprocess.run([sys.executable, script, raw, self.folder, "vcode"], capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        with open(os.path.join(self.folder, "nodesets.spice")) as handle:
            self.assertEqual(handle.read(), ".param nodeset_0 = 0.001\n.param nodeset_1 = 0.501\n"
                             ".nodeset v(a)={nodeset_0}\n.nodeset v(b)={nodeset_1}\n")
        with open(os.path.join(self.folder, "nodeset_states.control")) as handle:
            lines = handle.read().splitlines()
        self.assertEqual(len(lines), 2 * 65)
        self.assertIn("let state_0[40] = 40.001", lines)
        self.assertIn("let state_1[63] = 63.501", lines)
        with open(os.path.join(self.folder, "nodeset_alter.control")) as handle:
            self.assertEqual(handle.read().count("alterparam"), 2)

    def test_command_line_fails_on_garbled_or_missing_raw(self):
        raw = os.path.join(self.folder, "seed.raw")
        code, a, b = staircase_plot(64)
        write_raw(raw, ["time", "v(vcode)", "v(a)", "v(b)"], [list(range(128)), code, a, b], cut=4)
        script = os.path.join(ROOT, "benches", "nodeset.py")
        for path in (raw, os.path.join(self.folder, "none.raw")):
            result = subprocess.run([sys.executable, script, path, self.folder], capture_output=True, text=True)
            self.assertEqual(result.returncode, 1)
        self.assertEqual(os.listdir(self.folder), ["seed.raw"])


if __name__ == "__main__":
    unittest.main()
