import math
import os
import shutil
import statistics
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "records"))

import model_records  # noqa: E402
from model_records import MeasureError, model_measure  # noqa: E402


def parameters(scale=1.0):
    return {name: (index + 1) * scale for index, name in enumerate(model_measure.ORDER)}


def ideal_currents(full_scale_low=4e-3, full_scale_high=16e-3):
    return {0: [code * full_scale_low / 63 for code in range(64)],
            1: [code * full_scale_high / 63 for code in range(64)]}


class Folder(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def path(self, name):
        return os.path.join(self.folder, name)

    def write(self, name, text):
        with open(self.path(name), "w") as handle:
            handle.write(text)
        return self.path(name)


class Samples(Folder):
    def test_parameter_file_reads_back(self):
        model_measure.write_parameters(parameters(), self.path("p.svh"), "a test")
        self.assertEqual(model_records.read_parameters(self.path("p.svh")), parameters())

    def test_broken_parameter_files_fail(self):
        model_measure.write_parameters(parameters(), self.path("p.svh"), "a test")
        with open(self.path("p.svh")) as handle:
            lines = handle.read().splitlines()
        for broken in (lines[:-1], lines[1:], lines + ["localparam real X = ;"], lines[:3] + ["garbage"] + lines[4:]):
            with self.assertRaises(MeasureError):
                model_records.read_parameters(self.write("bad.svh", "\n".join(broken) + "\n"))
        with self.assertRaises(MeasureError):
            model_records.read_parameters(self.path("none.svh"))

    def test_supplies_from_header(self):
        path = self.write("header.spice", "* ss\n.param MC_MM_SWITCH=1\n.param vdd=1.62\n.param vpa=3.0\n")
        self.assertEqual(model_records.read_supplies(path), (1.62, 3.0))
        with self.assertRaises(MeasureError):
            model_records.read_supplies(self.write("short.spice", ".param vdd=1.62\n"))

    def test_sample_folders_in_numeric_order(self):
        for number in (1, 2, 10, 9):
            os.makedirs(self.path(f"tt_sample_{number}"))
        found = [os.path.basename(path) for path in model_records.sample_folders(self.folder, "tt")]
        self.assertEqual(found, ["tt_sample_1", "tt_sample_2", "tt_sample_9", "tt_sample_10"])
        with self.assertRaises(MeasureError):
            model_records.sample_folders(self.folder, "ff_hot")


class Draws(unittest.TestCase):
    def test_spread_known(self):
        moments = model_records.spread([parameters(1), parameters(2), parameters(3)])
        self.assertAlmostEqual(moments["STACK_RATIO_LOW"][0], 2 * (model_measure.ORDER.index("STACK_RATIO_LOW") + 1))
        self.assertAlmostEqual(moments["IREF_NOMINAL_A"][1], 1.0)
        with self.assertRaises(MeasureError):
            model_records.spread([parameters()])

    def test_draws_repeat_and_keep_spread_and_correlation(self):
        # The offset follows the ratio exactly in the samples, and must in every draw.
        samples = []
        for index in range(30):
            values = {name: 10.0 + 0.1 * ((index * 7 + position) % 5) for position, name in enumerate(model_measure.ORDER)}
            values["STACK_RATIO_LOW"] = 64.0 + 2.0 * math.sin(index)
            values["STACK_OFFSET_LOW_A"] = 5e-6 - 1e-6 * (values["STACK_RATIO_LOW"] - 64.0)
            samples.append(values)
        first = model_records.draw_sets(samples, 4000, 7)
        self.assertEqual(first[:5], model_records.draw_sets(samples, 5, 7))
        self.assertNotEqual(first[:5], model_records.draw_sets(samples, 5, 8))
        ratios = [values["STACK_RATIO_LOW"] for values in first]
        wanted = statistics.stdev(s["STACK_RATIO_LOW"] for s in samples)
        self.assertAlmostEqual(statistics.fmean(ratios), statistics.fmean(s["STACK_RATIO_LOW"] for s in samples), delta=0.1)
        self.assertAlmostEqual(statistics.stdev(ratios), wanted, delta=0.08 * wanted)
        for values in first[:50]:
            self.assertAlmostEqual(values["STACK_OFFSET_LOW_A"], 5e-6 - 1e-6 * (values["STACK_RATIO_LOW"] - 64.0), delta=1e-12)

    def test_impossible_draw_fails(self):
        samples = [{name: 10.0 for name in model_measure.ORDER} for _ in range(3)]
        for values, tau in zip(samples, (-1.0, -1.2, -0.8)):
            values["TAU_NS"] = tau
        with self.assertRaises(MeasureError):
            model_records.draw_sets(samples, 3, 1)

    def test_one_sample_fails(self):
        with self.assertRaises(MeasureError):
            model_records.draw_sets([parameters()], 3, 1)


class Figures(unittest.TestCase):
    def test_ranges_keep_their_own_figures(self):
        for low_step, high_step in ((0.3, 0.1), (0.1, 0.3)):
            currents = ideal_currents()
            for bit, step in ((0, low_step), (1, high_step)):
                lsb = currents[bit][-1] / 63
                # One code step grows by `step` LSB and the next shrinks by as much.
                currents[bit][20] += step * lsb
            figures = model_records.set_figures(currents)
            self.assertAlmostEqual(figures["dnl_low"], low_step, places=9)
            self.assertAlmostEqual(figures["dnl_high"], high_step, places=9)
            self.assertAlmostEqual(figures["inl_low"], low_step, places=9)
            self.assertAlmostEqual(figures["fs_low"], 4.0)
            self.assertAlmostEqual(figures["fs_high"], 16.0)
            self.assertEqual(figures["dnl_low_code"], 20)

    def test_summary_counts_and_worst(self):
        figures = []
        for dnl_low, fs_high in ((0.2, 16.0), (0.6, 18.0), (0.7, 14.0), (0.1, 12.0)):
            figures.append({"dnl_low": dnl_low, "inl_low": 0.1, "dnl_high": 0.1, "inl_high": 0.2,
                            "fs_low": 4.0, "fs_high": fs_high})
        for ordered in (figures, figures[::-1]):
            rows = {row[0]: row for row in model_records.summary(ordered)}
            dnl = rows["\\|DNL\\| low range (LSB)"]
            self.assertEqual(dnl[4], 0.7)
            self.assertEqual(dnl[5], 2)
            full_scale = rows["Full scale, high range (mA)"]
            self.assertEqual(full_scale[4], 12.0)
            self.assertEqual(full_scale[5], 3)
            sigma = rows["Full-scale sigma over mean, high range"]
            self.assertAlmostEqual(sigma[2], statistics.stdev([16.0, 18.0, 14.0, 12.0]) / 15.0)
            self.assertEqual(sigma[5], 1)
            for figure in ordered:
                figure["dnl_low_code"], figure["dnl_high_code"] = (1 if figure["dnl_low"] > 0.65 else 20), 5
            lines = model_records.failure_lines(model_records.summary(ordered), ordered)
            self.assertEqual(lines[0][:9], "\\|DNL\\| l")
            self.assertIn("2 of 4 outside at most 0.5", lines[0])
            self.assertEqual(lines[-1], "DNL failures of the low range are at the steps to codes 1, 20")


class Document(Folder):
    def test_names_its_run_and_the_model(self):
        rows = model_records.summary([{"dnl_low": 0.1, "inl_low": 0.1, "dnl_high": 0.1, "inl_high": 0.1,
                                       "fs_low": value, "fs_high": 4 * value} for value in (3.9, 4.1)])
        result = {"samples": 30, "clamped": 2, "draws": (rows, ["a failure"]), "own": (rows, [])}
        model_records.write_records(self.path("records.md"), {"tt": result}, "make records", "abc1234", 1000, 1)
        with open(self.path("records.md")) as handle:
            text = handle.read()
        for part in ("abc1234", "`make records`", "real-number model", "correlations between blocks", "- a failure", "## tt", "No set failed", "in 2 of the 30 samples"):
            self.assertIn(part, text)


if __name__ == "__main__":
    unittest.main()
