import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import drive_record  # noqa: E402

CASES = os.path.join(HERE, "cases", "drive_record")


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


class Power(unittest.TestCase):
    def test_emf(self):
        self.assertAlmostEqual(drive_record.emf_volts(0), 0.6325, places=4)
        self.assertAlmostEqual(drive_record.emf_volts(3), 0.8934, places=4)


class RecordDeck(unittest.TestCase):
    def test_later_window(self):
        text, window, later = drive_record.record_deck(read("deck.sp"), 0)
        self.assertAlmostEqual(window[0], 1.1e-6)
        self.assertAlmostEqual(window[1], 1.2e-6)
        self.assertAlmostEqual(later[0], 2.1e-6)
        self.assertAlmostEqual(later[1], 2.2e-6)
        self.assertIn("alter @vrf[sin] = [ 0 0.6325 2.4e9 10e-9 ]", text)
        self.assertIn("tran 10p 2.2e-06 0 10p", text)
        self.assertIn("meas tran later avg v(xdut.vb) from=2.1e-06 to=2.2e-06", text)
        self.assertLess(text.index("later_change_mv"), text.index(".endc"))

    def test_window_outside_run(self):
        with self.assertRaises(drive_record.RecordError):
            drive_record.record_deck(read("window_outside.sp"), 3)

    def test_missing_tone(self):
        text = read("deck.sp").replace("alter @vrf", "* alter @vrf")
        with self.assertRaises(drive_record.RecordError):
            drive_record.record_deck(text, 3)

    def test_time_suffix(self):
        self.assertAlmostEqual(drive_record.seconds("10n"), 1e-8)
        self.assertAlmostEqual(drive_record.seconds("2.4e-06"), 2.4e-6)
        with self.assertRaises(drive_record.RecordError):
            drive_record.seconds("1.2us")


class Figures(unittest.TestCase):
    def test_known(self):
        self.assertEqual(drive_record.figures(read("run.log")), (4.7655, 4.6012))

    def test_garbled(self):
        with self.assertRaises(drive_record.RecordError):
            drive_record.figures(read("garbled.log"))

    def test_missing(self):
        with self.assertRaises(drive_record.RecordError):
            drive_record.figures(read("missing.log"))


class Worst(unittest.TestCase):
    def test_both_orders(self):
        first = {"low_3dbm": (-5.0, -4.7), "high_3dbm": (2.0, 2.05)}
        second = dict(reversed(list(first.items())))
        for results in (first, second):
            case, drift = drive_record.worst(results)
            self.assertEqual(case, "low_3dbm")
            self.assertAlmostEqual(drift, 0.3)

    def test_empty(self):
        with self.assertRaises(drive_record.RecordError):
            drive_record.worst({})


class Document(unittest.TestCase):
    def test_table(self):
        folder = os.path.join(CASES, "corners")
        text = drive_record.document(folder, ["ss_cold"], "abc1234")
        self.assertIn("| ss_cold | low | 0 | 1.10 to 1.20 | +1.20 | 2.30 to 2.40 | +1.15 | -0.05 | yes | 150 |", text)
        self.assertIn("| ss_cold | low | +3 | 1.10 to 1.20 | -4.80 | 2.30 to 2.40 | -4.50 | +0.30 | no | 151 |", text)

    def test_short_line(self):
        with self.assertRaises(drive_record.RecordError):
            drive_record.read_record(os.path.join(CASES, "short_record.txt"))

    def test_missing_corner(self):
        with self.assertRaises(drive_record.RecordError):
            drive_record.document(os.path.join(CASES, "corners"), ["ff_hot"], "abc1234")


if __name__ == "__main__":
    unittest.main()
