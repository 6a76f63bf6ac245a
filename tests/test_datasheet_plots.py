import math
import os
import shutil
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts", "datasheet"))

import datasheet_plots  # noqa: E402
import datasheet_runs  # noqa: E402
from datasheet_runs import DatasheetError  # noqa: E402

LSB = 64e-6


def staircase_text(currents, hold=1e-6, points=10):
    """wrdata text of a code staircase, each code held `hold` seconds."""
    lines = [" time code istack"]
    for code, current in enumerate(currents):
        for index in range(points):
            time = code * hold + index * hold / (points - 1) * 0.999
            lines.append(f" {time:.9e} {code:.1f} {current:.9e}")
    return "\n".join(lines) + "\n"


def stepped(step_lsb, at=32):
    """Ideal currents with one extra step of `step_lsb` LSB from code `at` on."""
    return [code * LSB + (step_lsb * LSB if code >= at else 0) for code in range(64)]


class Folder(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def write(self, relative, text):
        path = os.path.join(self.folder, relative)
        os.makedirs(os.path.dirname(path), exist_ok=True)
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def point(self, name, low, high, bench="linearity"):
        self.write(f"spec/{bench}/{name}/linearity_0.txt", staircase_text(low))
        self.write(f"spec/{bench}/{name}/linearity_1.txt", staircase_text(high))
        return os.path.join(self.folder, "spec", bench, name)

    def stamp(self, tree="clean"):
        self.write(datasheet_runs.STAMP, f"commit abc1234\ntree {tree}\ncommand signoff sim x\n")


class Transfer(Folder):
    def test_known_staircase_gives_known_errors(self):
        # One extra step of 0.63 LSB at code 32: the end-point LSB grows by 1%.
        point = self.point("tt", stepped(0.63), [4 * value for value in stepped(0)])
        currents = datasheet_plots.read_transfer(point)
        self.assertAlmostEqual(currents[0][32] / LSB, 32.63, places=6)
        errors = datasheet_plots.transfer_errors(currents)
        dnl, inl = errors[0]
        self.assertEqual((len(dnl), len(inl)), (63, 64))
        self.assertAlmostEqual(dnl[31], 1.63 / 1.01 - 1, places=6)
        self.assertAlmostEqual(dnl[30], 1 / 1.01 - 1, places=6)
        self.assertAlmostEqual(inl[31], 31 / 1.01 - 31, places=6)
        self.assertAlmostEqual(inl[32], 32.63 / 1.01 - 32, places=6)
        self.assertAlmostEqual(inl[0], 0, places=9)
        self.assertAlmostEqual(inl[63], 0, places=9)
        dnl_high, inl_high = errors[1]
        self.assertAlmostEqual(datasheet_plots.largest(dnl_high), 0, places=6)
        self.assertAlmostEqual(datasheet_plots.largest(inl_high), 0, places=6)

    def test_falling_step_gives_negative_dnl(self):
        point = self.point("tt", stepped(-0.63), stepped(0))
        dnl, inl = datasheet_plots.transfer_errors(datasheet_plots.read_transfer(point))[0]
        self.assertAlmostEqual(dnl[31], 0.37 / 0.99 - 1, places=6)
        self.assertAlmostEqual(inl[31], 31 / 0.99 - 31, places=6)

    def test_missing_range_fails(self):
        point = self.point("tt", stepped(0), stepped(0))
        os.remove(os.path.join(point, "linearity_1.txt"))
        with self.assertRaises(DatasheetError):
            datasheet_plots.read_transfer(point)

    def test_garbled_staircase_fails(self):
        good = staircase_text(stepped(0))
        for text in (good.replace(" 1.0 ", " one ", 1), good + " 1e-3 2\n", " time code istack\n",
                     good.replace("istack", "current"), good.replace(" 40.0 ", " 39.0 ")):
            self.write("spec/linearity/tt/linearity_0.txt", text)
            self.write("spec/linearity/tt/linearity_1.txt", good)
            with self.assertRaises(DatasheetError):
                datasheet_plots.read_transfer(os.path.join(self.folder, "spec", "linearity", "tt"))

    def test_flat_transfer_fails(self):
        point = self.point("tt", [1e-6] * 64, stepped(0))
        with self.assertRaises(DatasheetError):
            datasheet_plots.transfer_errors(datasheet_plots.read_transfer(point))


class Model(Folder):
    def model_point(self, low_offset=0.0):
        low, high = stepped(0), [4 * value for value in stepped(0)]
        lines = [f"0 {code} {value + low_offset:.9e}" for code, value in enumerate(low)]
        lines += [f"1 {code} {value:.9e}" for code, value in enumerate(high)]
        self.write("spec/model/tt/model_codes.txt", "\n".join(lines) + "\n")
        self.write("spec/model/tt/staircase0/staircase_0.txt", staircase_text(low))
        self.write("spec/model/tt/staircase1/staircase_1.txt", staircase_text(high))
        return os.path.join(self.folder, "spec", "model", "tt")

    def test_model_and_transistors_pair_by_range(self):
        # 40 uA on every low-range code of the model is 1 % of the 4 mA full scale.
        currents = datasheet_plots.read_model(self.model_point(low_offset=40e-6))
        model, circuit = currents[0]
        self.assertAlmostEqual((model[10] - circuit[10]) / 4e-3 * 100, 1.0, places=6)
        model, circuit = currents[1]
        self.assertAlmostEqual(model[63], 4 * 63 * LSB, places=12)
        self.assertAlmostEqual(circuit[63], 4 * 63 * LSB, places=12)

    def test_missing_staircase_fails(self):
        point = self.model_point()
        os.remove(os.path.join(point, "staircase1", "staircase_1.txt"))
        with self.assertRaises(DatasheetError):
            datasheet_plots.read_model(point)

    def test_garbled_model_lines_fail(self):
        point = self.model_point()
        self.write("spec/model/tt/model_codes.txt", "0 1 one\n")
        with self.assertRaises(DatasheetError):
            datasheet_plots.read_model(point)


class WorstSample(Folder):
    def test_largest_dnl_is_picked_in_either_order(self):
        for first, second in ((0.2, 0.45), (0.45, 0.2)):
            shutil.rmtree(self.folder)
            os.makedirs(self.folder)
            self.stamp()
            self.point("tt_sample_1", stepped(first), stepped(0))
            self.point("tt_sample_2", stepped(0), stepped(second, at=40))
            self.point("ss_cold_sample_1", stepped(0.1), stepped(0.1))
            self.point("tt", stepped(0.9), stepped(0))
            corner, sample, errors = datasheet_plots.worst_sample(datasheet_runs.Run(self.folder))
            self.assertEqual((corner, sample), ("tt", 1 if first > second else 2))
            dnl = max(datasheet_plots.largest(errors[range_bit][0]) for range_bit in (0, 1))
            self.assertAlmostEqual(dnl, (1.45) / (1 + 0.45 / 63) - 1, places=6)

    def test_largest_inl_is_picked_apart_from_dnl(self):
        # Sample 1 has one large step, sample 2 a bow of small steps with the larger INL.
        bow = [code * LSB + 1.5 * LSB * math.sin(math.pi * code / 63) for code in range(64)]
        self.stamp()
        self.point("tt_sample_1", stepped(0.45), stepped(0))
        self.point("tt_sample_2", bow, stepped(0))
        self.assertEqual(datasheet_plots.worst_sample(datasheet_runs.Run(self.folder))[:2], ("tt", 1))
        corner, sample, errors = datasheet_plots.worst_sample(datasheet_runs.Run(self.folder), by="inl")
        self.assertEqual((corner, sample), ("tt", 2))
        self.assertAlmostEqual(datasheet_plots.largest(errors[0][1]), 1.5 * math.sin(math.pi * 31 / 63), delta=0.02)

    def test_run_without_samples_fails(self):
        self.stamp()
        self.point("tt", stepped(0), stepped(0))
        with self.assertRaises(DatasheetError):
            datasheet_plots.worst_sample(datasheet_runs.Run(self.folder))


class Ripple(Folder):
    def test_rejection_in_db_below_the_ripple(self):
        text = " frequency v(vg1) v(vg1) v(vdda) v(vdda)\n 1e6 0.006 0.008 1 0\n 1e7 0 0.001 0 0.5\n"
        self.write("ripple_0.txt", text)
        self.write("ripple_1.txt", text)
        ripple = datasheet_plots.read_ripple(self.folder)
        frequency, rejection = ripple[0]
        self.assertEqual(frequency, [1e6, 1e7])
        self.assertAlmostEqual(rejection[0], 40.0, places=6)
        self.assertAlmostEqual(rejection[1], 20 * 2.69897000434, places=5)

    def test_missing_or_garbled_sweep_fails(self):
        self.write("ripple_0.txt", " frequency v(vg1) v(vg1) v(vdda) v(vdda)\n 1e6 0.01 0 1 0\n")
        with self.assertRaises(DatasheetError):
            datasheet_plots.read_ripple(self.folder)
        for text in (" frequency v(vg1) v(vg1)\n 1e6 0.01 0\n",
                     " frequency v(vg1) v(vg1) v(vdda) v(vdda)\n 1e6 0.01 0 0 0\n",
                     " frequency v(vg1) v(vg1) v(vdda) v(vdda)\n 1e6 0.01 0 1\n"):
            self.write("ripple_1.txt", text)
            with self.assertRaises(DatasheetError):
                datasheet_plots.read_ripple(self.folder)


class Settling(Folder):
    def test_waveform_and_edges(self):
        self.write("settling.txt", " time istack\n 0 0\n 1e-5 0.016\n 2e-5 0\n")
        self.write("edges.txt", "5e-6 1e-5 1\n1e-5 2e-5 0\n")
        time, current, edges = datasheet_plots.read_settling(self.folder)
        self.assertEqual(current, [0, 0.016, 0])
        self.assertEqual(edges, [(5e-6, 1e-5, True), (1e-5, 2e-5, False)])

    def test_edge_outside_the_waveform_fails(self):
        self.write("settling.txt", " time istack\n 0 0\n 1e-5 0.016\n")
        self.write("edges.txt", "5e-6 3e-5 1\n")
        with self.assertRaises(DatasheetError):
            datasheet_plots.read_settling(self.folder)

    def test_missing_edges_fail(self):
        self.write("settling.txt", " time istack\n 0 0\n 1e-5 0.016\n")
        with self.assertRaises(DatasheetError):
            datasheet_plots.read_settling(self.folder)


class Runs(Folder):
    def test_points_samples_and_view(self):
        self.stamp("modified")
        point = self.point("ss_cold_sample_12", stepped(0), stepped(0))
        self.point("ss_cold", stepped(0), stepped(0))
        with open(os.path.join(point, "cells.spice"), "w") as handle:
            handle.write("* The cells of bench linearity\n* unit_array, extracted by Magic\n")
        run = datasheet_runs.Run(self.folder)
        self.assertEqual(run.samples("linearity", "ss_cold"), [12])
        self.assertEqual(run.view("linearity"), "schematic, unit_array extracted")
        self.assertEqual(run.view("linearity", "layout"), "extracted layout")
        self.assertEqual(run.view("model"), "model")
        self.assertEqual(run.view("logic"), "RTL")
        self.assertEqual(run.commit_words(), "commit abc1234 with uncommitted changes")
        with self.assertRaises(DatasheetError):
            run.samples("linearity", "tt")

    def test_missing_or_garbled_stamp_fails(self):
        self.point("tt", stepped(0), stepped(0))
        with self.assertRaises(DatasheetError):
            datasheet_runs.Run(self.folder)
        for text in ("commit abc1234\ntree clean\n", "commit abc1234\ntree dirty\ncommand x\n", "what\n"):
            self.write(datasheet_runs.STAMP, text)
            with self.assertRaises(DatasheetError):
                datasheet_runs.Run(self.folder)

    def test_point_names(self):
        self.assertEqual(datasheet_runs.split_point("tt_sample_3"), ("tt", 3))
        self.assertEqual(datasheet_runs.split_point("ss_cold"), ("ss_cold", None))
        with self.assertRaises(DatasheetError):
            datasheet_runs.split_point("tt vdd=1.0")

    def test_section_is_replaced_and_must_exist(self):
        path = self.write("sheet.md", "a\n<!-- BEGIN results -->\nold\n<!-- END results -->\nb\n")
        datasheet_runs.fill_section(path, "results", ["new", "lines"])
        with open(path) as handle:
            self.assertEqual(handle.read(), "a\n<!-- BEGIN results -->\nnew\nlines\n<!-- END results -->\nb\n")
        with self.assertRaises(DatasheetError):
            datasheet_runs.fill_section(path, "figures", ["x"])


class NoPlottingLibrary(unittest.TestCase):
    def test_readers_import_without_matplotlib(self):
        import subprocess
        code = ("import sys; sys.modules['matplotlib'] = None; sys.path.insert(0, 'scripts/datasheet'); "
                "import datasheet_plots, datasheet_table")
        result = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)


if __name__ == "__main__":
    unittest.main()
