import cmath
import math
import os
import shutil
import struct
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def two_pole(frequency, dc_gain, first_hz, second_hz):
    return [dc_gain / ((1 + 1j * f / first_hz) * (1 + 1j * f / second_hz)) for f in frequency]


def log_sweep(start, stop, per_decade):
    count = int(round(math.log10(stop / start) * per_decade))
    return [start * 10 ** (index / per_decade) for index in range(count + 1)]


class TableFiles(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def write(self, name, text):
        path = os.path.join(self.folder, name)
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def test_rows_read_back(self):
        path = self.write("rows.txt", "0 1 2.5e-3\n1 63 1.6e-2\n")
        self.assertEqual(measure.read_rows(path, 3), [[0, 1, 2.5e-3], [1, 63, 1.6e-2]])

    def test_missing_file_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_rows(os.path.join(self.folder, "none.txt"), 3)

    def test_garbled_rows_fail(self):
        for text in ("0 1\n", "0 1 abc\n", "", "0 1 nan\n"):
            with self.assertRaises(measure.MeasureError):
                measure.read_rows(self.write("bad.txt", text), 3)

    def test_wrdata_complex_pairs(self):
        path = self.write("ac.txt", " frequency v(a) v(a) i(b) i(b)\n 10 1 -2 3 4\n 20 5 6 7 -8\n")
        frequency, vectors = measure.complex_columns(*measure.read_wrdata(path))
        self.assertEqual(frequency, [10, 20])
        self.assertEqual(vectors["v(a)"], [1 - 2j, 5 + 6j])
        self.assertEqual(vectors["i(b)"], [3 + 4j, 7 - 8j])

    def test_wrdata_cut_row_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_wrdata(self.write("ac.txt", " time x\n 0 1\n 1\n"))


class StaticTransfer(unittest.TestCase):
    def test_code_error_in_percent_of_each_range(self):
        rows = [[0, 63, 4e-3 * 1.02], [1, 63, 16e-3], [1, 32, 32 / 63 * 16e-3 - 0.16e-3]]
        self.assertAlmostEqual(measure.code_error_pct(rows), 2.0, places=9)
        self.assertAlmostEqual(measure.code_error_pct(list(reversed(rows))), 2.0, places=9)

    def test_high_range_error_is_not_taken_on_the_low_scale(self):
        # 0.16 mA off in the high range is 1% there; on the low scale it would read 4%.
        self.assertAlmostEqual(measure.code_error_pct([[1, 10, 10 / 63 * 16e-3 + 0.16e-3]]), 1.0, places=9)

    def test_ideal_ramp_is_linear(self):
        currents = [code * 64e-6 + 1e-6 for code in range(64)]
        dnl, inl = measure.linearity(currents)
        self.assertAlmostEqual(dnl, 0, places=9)
        self.assertAlmostEqual(inl, 0, places=9)

    def test_one_wide_step(self):
        currents = [code * 1.0 for code in range(64)]
        for code in range(32, 64):
            currents[code] += 0.63  # code 32 steps 0.63 LSB too far, the end point moves with it
        lsb = 63.63 / 63
        dnl, inl = measure.linearity(currents)
        self.assertAlmostEqual(dnl, 1.63 / lsb - 1, places=9)
        self.assertAlmostEqual(inl, max(31 - 31 / lsb, 32.63 / lsb - 32), places=9)

    def test_wrong_code_count_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.linearity([0.0] * 63)

    def test_falling_transfer_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.linearity([63.0 - code for code in range(64)])

    def test_staircase_takes_the_end_of_each_code(self):
        # Codes held for unequal times, each settling exponentially from the last level.
        holds = [(0, 3e-6), (1, 1e-6), (2, 2e-6), (3, 1.5e-6)]
        levels = {0: 0.0, 1: 1.0, 2: 3.0, 3: 2.0}
        time, code, signal = [], [], []
        start, previous = 0.0, 0.0
        for level, hold in holds:
            for step in range(int(hold / 0.02e-6)):
                t = start + step * 0.02e-6
                time.append(t)
                code.append(float(level))
                signal.append(levels[level] + (previous - levels[level]) * math.exp(-(t - start) / 0.05e-6))
            start, previous = start + hold, levels[level]
        means = measure.staircase(time, code, signal)
        for level, value in levels.items():
            self.assertAlmostEqual(means[level], value, delta=1e-6)
        for got, want in zip(measure.by_code(means, 4), [0.0, 1.0, 3.0, 2.0]):
            self.assertAlmostEqual(got, want, delta=1e-6)

    def test_staircase_read_early_in_each_hold(self):
        # Each code settles with a 1 us time constant; a read at a quarter of a 4 us hold sees
        # 1 - exp(-1) of the step, one at the end 1 - exp(-4).
        time, code, signal = [], [], []
        for level in range(3):
            for step in range(400):
                t = level * 4e-6 + step * 0.01e-6
                time.append(t)
                code.append(float(level))
                previous = level - 1 if level else 0
                signal.append(level - (level - previous) * math.exp(-(t - level * 4e-6) / 1e-6))
        early = measure.staircase(time, code, signal, span=0.02e-6, share=0.25)
        late = measure.staircase(time, code, signal, span=0.02e-6)
        self.assertAlmostEqual(early[1], 1 - math.exp(-0.99), delta=0.01)
        self.assertAlmostEqual(late[1], 1 - math.exp(-3.98), delta=0.01)
        self.assertAlmostEqual(early[0], 0.0)

    def test_dwell_changes_known_answer(self):
        # The long read is 1 % higher throughout, with code 40 a further 0.2 LSB up.
        short = [code * 1e-4 for code in range(64)]
        long = [code * 1.01e-4 for code in range(64)]
        long[40] += 0.2 * 1.01e-4
        dnl, inl, full_scale, code = measure.dwell_changes(short, long)
        self.assertAlmostEqual(dnl, 0.2)
        self.assertAlmostEqual(inl, 0.2)
        self.assertAlmostEqual(full_scale, 1.0)
        self.assertAlmostEqual(code, 0.2)
        back = measure.dwell_changes(long, short)
        self.assertAlmostEqual(back[0], -0.2)
        self.assertAlmostEqual(back[1], -0.2)
        self.assertAlmostEqual(back[2], (1 / 1.01 - 1) * 100)
        self.assertAlmostEqual(back[3], 0.2)

    def test_read_outside_the_hold_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.staircase([0.0, 1e-6, 2e-6], [0.0, 0.0, 0.0], [0.0, 1.0, 2.0], share=0)
        with self.assertRaises(measure.MeasureError):
            measure.staircase([0.0, 1e-6, 2e-6], [0.0, 0.0, 0.0], [0.0, 1.0, 2.0], share=0.05)

    def test_missing_code_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.by_code({0: 0.0, 2: 1.0}, 3)

    def test_staircase_needs_samples_in_each_window(self):
        with self.assertRaises(measure.MeasureError):
            measure.staircase([0.0, 1e-6, 4e-6], [0.0, 1.0, 1.0], [0.0, 1.0, 2.0])


class Ripple(unittest.TestCase):
    def test_worst_point_inside_the_band(self):
        frequency = [1e5, 1e6, 1e7, 1e8, 1e9]
        ratio = [0.5, 0.01, 0.02, 0.001, 0.9]
        self.assertAlmostEqual(measure.rejection_db(frequency, ratio), -20 * math.log10(0.02), places=9)
        self.assertAlmostEqual(measure.rejection_db(frequency[::-1], ratio[::-1]), -20 * math.log10(0.02), places=9)

    def test_no_point_in_band_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.rejection_db([1e3, 1e4], [0.1, 0.1])


class Stack(unittest.TestCase):
    def test_worst_share(self):
        rows = [[0.2, 4e-3, 1.1, 1.1, 1.1, 3.3], [0.2, 16e-3, 0.99, 1.1, 1.21, 3.3]]
        self.assertAlmostEqual(measure.vds_error_pct(rows), 10.0, places=6)
        self.assertAlmostEqual(measure.vds_error_pct(rows[::-1]), 10.0, places=6)

    def test_worst_over_both_chokes(self):
        low = [0.2, 16e-3, 0.95, 0.95, 1.10, 3.0]
        high = [8, 16e-3, 1.0, 1.12, 0.88, 3.0]
        self.assertAlmostEqual(measure.vds_error_pct([low, high]), 12.0, places=6)
        self.assertAlmostEqual(measure.vds_error_pct([high, low]), 12.0, places=6)
        high[4] = 0.96
        self.assertAlmostEqual(measure.vds_error_pct([low, high]), 12.0, places=6)
        self.assertAlmostEqual(measure.vds_error_pct([high, low]), 12.0, places=6)
        high[3] = 1.04
        self.assertAlmostEqual(measure.vds_error_pct([low, high]), 10.0, places=6)
        self.assertAlmostEqual(measure.vds_error_pct([high, low]), 10.0, places=6)

    def test_share_is_of_each_rows_supply(self):
        rows = [[8, 4e-3, 1.32, 1.2, 1.08, 3.6]]
        self.assertAlmostEqual(measure.vds_error_pct(rows), 10.0, places=6)


class LoopGain(unittest.TestCase):
    def measurements(self, yx, yy, forward, backward):
        """Solve the probed two-port directly: I at y is yy Vy + backward Vx, out of x is -yx Vx + forward Vy."""
        def solve(vi, ii):
            # Unknowns Vx, I; Vy = Vx + vi.  I = yy (Vx + vi) + backward Vx ;  I = -yx Vx + forward (Vx + vi) + ii
            a11, a12, b1 = yy + backward, -1, -yy * vi
            a21, a22, b2 = forward - yx, -1, -forward * vi - ii
            det = a11 * a22 - a12 * a21
            vx = (b1 * a22 - a12 * b2) / det
            current = (a11 * b2 - b1 * a21) / det
            return vx, current
        vx_v, i_v = solve(1, 0)
        vx_i, i_i = solve(0, 1)
        return vx_v, i_v, vx_i, i_i

    def test_unilateral_loop(self):
        yx, yy, forward = 1e-3 + 2e-4j, 5e-5 + 1e-5j, -0.2 + 0.05j
        data = self.measurements(yx, yy, forward, 0)
        gain = measure.tian_loop_gain(*[[value] for value in data])[0]
        self.assertAlmostEqual(abs(gain - (-forward / (yx + yy))), 0, places=9)

    def test_bilateral_loop_keeps_the_closed_loop_poles(self):
        yx, yy, forward, backward = 1e-3, 2e-4, -0.05, 1e-4
        data = self.measurements(yx, yy, forward, backward)
        gain = measure.tian_loop_gain(*[[value] for value in data])[0]
        self.assertAlmostEqual(abs(gain - (backward - forward) / (yx + yy)), 0, places=9)

    def test_two_pole_margin(self):
        frequency = log_sweep(1, 1e9, 200)
        gain = two_pole(frequency, 1000, 1e3, 1e6)
        closes, margin, crossover, peak = measure.phase_margin(frequency, gain)
        # Closed form: |T| = 1 where f^2 (1 + f^2/1e12) = 1e12 for f >> 1 kHz
        f = math.sqrt((-1 + math.sqrt(1 + 4 * 1e12 / 1e12)) / 2 * 1e12)
        expected = 180 - math.degrees(math.atan(f / 1e3)) - math.degrees(math.atan(f / 1e6))
        self.assertTrue(closes)
        self.assertAlmostEqual(margin, expected, delta=0.1)
        self.assertAlmostEqual(crossover / f, 1, delta=0.01)
        self.assertAlmostEqual(peak, 60, delta=0.01)

    def test_positive_feedback_reads_differently(self):
        frequency = log_sweep(1, 1e9, 200)
        gain = [-value for value in two_pole(frequency, 1000, 1e3, 1e6)]
        _, margin, _, _ = measure.phase_margin(frequency, gain)
        self.assertLess(margin, 0.5)

    def test_open_loop_reports_peak(self):
        frequency = log_sweep(1, 1e9, 50)
        closes, margin, crossover, peak = measure.phase_margin(frequency, two_pole(frequency, 0.5, 1e3, 1e6))
        self.assertFalse(closes)
        self.assertIsNone(margin)
        self.assertAlmostEqual(peak, 20 * math.log10(0.5), delta=0.01)

    def test_gain_above_one_everywhere_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.phase_margin([1, 10], [10, 5])


@unittest.skipIf(shutil.which("ngspice") is None, "ngspice is missing")
class LoopProbeInNgspice(unittest.TestCase):
    """The probe and the injection order of the testbenches, on a loop with a known answer."""

    def test_known_loop(self):
        folder = tempfile.mkdtemp()
        try:
            shutil.copy(os.path.join(CASES, "loop_known.sp"), folder)
            result = subprocess.run(["ngspice", "-b", "loop_known.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
            self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
            frequency, voltage = measure.complex_columns(*measure.read_wrdata(os.path.join(folder, "loop_v.txt")))
            _, current = measure.complex_columns(*measure.read_wrdata(os.path.join(folder, "loop_i.txt")))
            gain = measure.tian_loop_gain(voltage["vx"], voltage["ix"], current["vx"], current["ix"])
            closes, margin, crossover, _ = measure.phase_margin(frequency, gain)
            expected = two_pole(frequency, 100, 1e3, 1e6)
            self.assertTrue(closes)
            for got, want in zip(gain, expected):
                self.assertLess(abs(got - want) / abs(want), 1e-3)
            f = crossover
            self.assertAlmostEqual(margin, 180 - math.degrees(math.atan(f / 1e3) + math.atan(f / 1e6)), delta=0.2)
        finally:
            shutil.rmtree(folder)


def probe_runs(gain, transfer=1e-3):
    """Probe readings (vx and ix of the voltage run, then of the current run) of a unilateral loop with gain T."""
    runs = ([], [], [], [])
    for value in gain:
        readings = LoopGain.measurements(None, transfer, 0, -value * transfer, 0)
        for run, reading in zip(runs, readings):
            run.append(reading)
    return runs


def constant_phase(frequency, margin, unity_hz=1e6):
    """|T| falls 20 dB a decade through 1 at unity_hz with a flat phase, so any density reads `margin`."""
    return [unity_hz / hz * cmath.exp(1j * math.radians(margin - 180)) for hz in frequency]


class StabilityFolders(unittest.TestCase):
    """The stability post-processing on Tian runs written here with known margins."""

    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def write_loop(self, name, frequency, gain, folder=None):
        vx_v, i_v, vx_i, i_i = probe_runs(gain)
        for suffix, vx, ix in (("v", vx_v, i_v), ("i", vx_i, i_i)):
            lines = [" frequency vx vx ix ix"]
            for hz, a, b in zip(frequency, vx, ix):
                a, b = complex(a), complex(b)
                lines.append(f" {hz:.9e} {a.real:.12e} {a.imag:.12e} {b.real:.12e} {b.imag:.12e}")
            with open(os.path.join(folder or self.folder, f"{name}_{suffix}.txt"), "w") as handle:
                handle.write("\n".join(lines) + "\n")

    def part(self, rangebit):
        """The run folder of one range, as benches/stability.sh makes it."""
        folder = os.path.join(self.folder, f"range{rangebit}")
        os.makedirs(folder, exist_ok=True)
        return folder

    def write_code(self, tag, frequency, buffer_margin, replica_margin):
        folder = self.part(int(tag[1]))
        self.write_loop(f"buffer_{tag}", frequency, constant_phase(frequency, buffer_margin), folder)
        self.write_loop(f"replica_{tag}", frequency, constant_phase(frequency, replica_margin), folder)

    def write_log(self, text, rangebit=None):
        for bit in (0, 1) if rangebit is None else (rangebit,):
            with open(os.path.join(self.part(bit), "run.log"), "w") as handle:
                handle.write(text)

    def run_bench(self, bench):
        environment = dict(os.environ, SIGNOFF_DIR=self.folder)
        result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "measure.py"), bench],
                                capture_output=True, text=True, env=environment)
        figures = {}
        for line in result.stdout.splitlines():
            if " = " in line:
                name, value = line.split(" = ")
                figures[name] = float(value)
        return result, figures

    def test_probe_runs_give_back_the_loop(self):
        frequency = log_sweep(1e3, 3e8, 6)
        gain = constant_phase(frequency, 70)
        got = measure.tian_loop_gain(*probe_runs(gain))
        for a, b in zip(got, gain):
            self.assertLess(abs(a - b) / abs(b), 1e-9)

    def test_least_margin_in_both_orders(self):
        frequency = log_sweep(1e3, 3e8, 6)
        for first, second in ((80, 65), (65, 80)):
            self.write_code("r0_c1", frequency, first, first - 10)
            self.write_code("r1_c7", frequency, second, second - 10)
            self.write_log("operating point at r0_c1\n", 0)
            self.write_log("operating point at r1_c7\n", 1)
            result, figures = self.run_bench("stability")
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertAlmostEqual(figures["buffer_pm_deg"], 65, places=3)
            self.assertAlmostEqual(figures["replica_pm_deg"], 55, places=3)
            worst = "r1_c7" if second < first else "r0_c1"
            self.assertIn(f"buffer loop: least margin at {worst}", result.stdout)
            self.assertEqual(figures["fallback_points"], 0)

    def test_fallback_points_are_counted_by_code(self):
        frequency = log_sweep(1e3, 3e8, 6)
        self.write_code("r0_c3", frequency, 70, 70)
        self.write_code("r1_c44", frequency, 70, 70)
        self.write_log("operating point at r0_c3\n", 0)
        self.write_log("operating point at r1_c43\nNote: Dynamic gmin stepping completed\n"
                       "operating point at r1_c44\nNote: Transient op started\nNote: Transient op started\n", 1)
        result, figures = self.run_bench("stability")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(figures["fallback_points"], 2)
        self.assertIn("transient fallback: r1_c44 r1_c44", result.stdout)

    def test_missing_current_run_fails(self):
        frequency = log_sweep(1e3, 3e8, 6)
        self.write_code("r0_c1", frequency, 70, 70)
        self.write_code("r1_c1", frequency, 70, 70)
        self.write_log("operating point at r0_c1\n")
        os.remove(os.path.join(self.folder, "range0", "replica_r0_c1_i.txt"))
        result, figures = self.run_bench("stability")
        self.assertEqual(result.returncode, 1)
        self.assertNotIn("replica_pm_deg", figures)

    def test_missing_log_fails(self):
        frequency = log_sweep(1e3, 3e8, 6)
        self.write_code("r0_c1", frequency, 70, 70)
        self.write_code("r1_c1", frequency, 70, 70)
        result, figures = self.run_bench("stability")
        self.assertEqual(result.returncode, 1)
        self.assertEqual(figures, {})

    def test_missing_range_fails(self):
        frequency = log_sweep(1e3, 3e8, 6)
        self.write_code("r0_c1", frequency, 70, 70)
        self.write_log("operating point at r0_c1\n", 0)
        result, figures = self.run_bench("stability")
        self.assertEqual(result.returncode, 1)
        self.assertIn("range1", result.stderr)
        self.assertEqual(figures, {})

    def test_runs_in_the_wrong_range_folder_fail(self):
        frequency = log_sweep(1e3, 3e8, 6)
        self.write_code("r0_c1", frequency, 70, 70)
        self.write_loop("buffer_r0_c2", frequency, constant_phase(frequency, 70), self.part(1))
        self.write_loop("replica_r0_c2", frequency, constant_phase(frequency, 70), self.part(1))
        self.write_log("operating point at r0_c1\n")
        result, figures = self.run_bench("stability")
        self.assertEqual(result.returncode, 1)
        self.assertIn("another range", result.stderr)

    def write_density(self, margins):
        """margins: {tag: (coarse, fine)} for both loops, the replica 10 degrees lower."""
        coarse, fine = log_sweep(1e3, 3e8, 6), log_sweep(1e3, 3e8, 40)
        for tag, (low, high) in margins.items():
            for loop, offset in (("buffer", 0), ("replica", -10)):
                self.write_loop(f"coarse_{loop}_{tag}", coarse, constant_phase(coarse, low + offset))
                self.write_loop(f"fine_{loop}_{tag}", fine, constant_phase(fine, high + offset))

    def test_density_shift_at_the_worst_code_in_both_orders(self):
        for margins in ({"r0_c1": (80, 79.5), "r0_c2": (70, 70.8)}, {"r0_c1": (70, 70.8), "r0_c2": (80, 79.5)}):
            for name in os.listdir(self.folder):
                os.remove(os.path.join(self.folder, name))
            self.write_density(margins)
            result, figures = self.run_bench("stability_density")
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertAlmostEqual(figures["buffer_pm_coarse_deg"], 70, places=3)
            self.assertAlmostEqual(figures["buffer_pm_fine_deg"], 70.8, places=3)
            self.assertAlmostEqual(figures["buffer_shift_deg"], 0.8, places=3)
            self.assertAlmostEqual(figures["replica_shift_largest_deg"], 0.8, places=3)

    def test_largest_shift_away_from_the_worst_code(self):
        self.write_density({"r0_c1": (80, 78.0), "r0_c2": (70, 70.3)})
        result, figures = self.run_bench("stability_density")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(figures["buffer_shift_deg"], 0.3, places=3)
        self.assertAlmostEqual(figures["buffer_shift_largest_deg"], 2.0, places=3)

    def test_density_code_sets_must_match(self):
        self.write_density({"r0_c1": (80, 79.5), "r0_c2": (70, 70.8)})
        for loop in ("buffer", "replica"):
            for suffix in ("v", "i"):
                os.remove(os.path.join(self.folder, f"fine_{loop}_r0_c2_{suffix}.txt"))
        result, figures = self.run_bench("stability_density")
        self.assertEqual(result.returncode, 1)
        self.assertEqual(figures, {})


class Settling(unittest.TestCase):
    def exponential(self, rising):
        time = [index * 1e-8 for index in range(2001)]
        tau, step, start = 0.5e-6, 16e-3, 2e-6
        signal = []
        for t in time:
            if t < start:
                signal.append(0.0 if rising else step)
            else:
                decay = math.exp(-(t - start) / tau)
                signal.append(step * (1 - decay) if rising else step * decay)
        return time, signal, tau, step, start

    def test_rising_and_falling_edges(self):
        band = 16e-3 / 63
        for rising in (True, False):
            time, signal, tau, step, start = self.exponential(rising)
            final = step if rising else 0.0
            settle = measure.settle_time(time, signal, start, band, final=final)
            self.assertAlmostEqual(settle, tau * math.log(step / band), delta=2e-8)

    def test_final_value_from_the_tail(self):
        time, signal, tau, step, start = self.exponential(True)
        settle = measure.settle_time(time, signal, start, step / 63, tail=0.5e-6)
        self.assertAlmostEqual(settle / (tau * math.log(63)), 1, delta=0.02)

    def test_ringing_counts_until_the_last_exit(self):
        time = [index * 1e-8 for index in range(1001)]
        signal = [1.0 if 2e-6 <= t < 3e-6 else (0.0 if t < 2e-6 else 0.5) for t in time]
        settle = measure.settle_time(time, signal, 1e-6, 0.1, final=0.5)
        self.assertAlmostEqual(settle, 2e-6, delta=2e-8)

    def test_never_settling_fails(self):
        time = [index * 1e-8 for index in range(100)]
        with self.assertRaises(measure.MeasureError):
            measure.settle_time(time, [float(index) for index in range(100)], 0, 0.1, final=0)


def write_raw(path, names, columns, cut=0):
    lines = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(columns[0])}", "Variables:"]
    for index, name in enumerate(names):
        lines.append(f"\t{index}\t{name}\tvoltage")
    data = b""
    for point in range(len(columns[0])):
        data += struct.pack(f"<{len(names)}d", *[column[point] for column in columns])
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\nBinary:\n").encode() + data[:len(data) - cut])


class Netlists(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_flatten_known_deck(self):
        lines = measure.spice_lines(os.path.join(CASES, "flatten_deck.sp"), ROOT)
        subcircuits, top = measure.parse_netlist(lines)
        devices = dict(measure.thin_devices(subcircuits, top))
        self.assertEqual(devices, {
            "xtop.xa.xm1": ["out", "xtop.mid", "0", "0"],
            "xtop.xb.xm1": ["xtop.mid", "in", "0", "0"],
            "xtop.xp": ["out", "in", "vdd", "vdd"],
        })

    def test_unknown_cell_fails(self):
        path = os.path.join(self.folder, "bad.sp")
        with open(path, "w") as handle:
            handle.write("* bad\nx1 a b nosuchcell\n.end\n")
        with self.assertRaises(measure.MeasureError):
            measure.thin_devices(*measure.parse_netlist(measure.spice_lines(path, ROOT)))

    def test_raw_and_worst_pair(self):
        path = os.path.join(self.folder, "run.raw")
        time = [0.0, 1e-6, 2e-6]
        write_raw(path, ["time", "v(a)", "v(b)"], [time, [0.0, 1.0, 3.0], [0.0, 2.5, 1.5]])
        plot = measure.read_raw(path)[-1]
        devices = [("m1", ["a", "0"]), ("m2", ["a", "b"])]
        volts, device, at = measure.device_max_voltage(devices, plot)
        self.assertEqual((volts, device, at), (3.0, "m1", 2e-6))
        volts_reversed, device_reversed, _ = measure.device_max_voltage(devices[::-1], plot)
        self.assertEqual((volts_reversed, device_reversed), (3.0, "m1"))

    def test_pa_side_selection(self):
        devices = [(name, ["a", "b"]) for name in measure.PA_SIDE_DEVICES]
        devices += [("xdut.xcore.xrep.xmc", ["x", "d"]), ("xpa.xf1", ["d1", "0"]),
                    ("xdut.xcore.xrange.xni", ["ni", "0"]), ("xdut.xcore.xbias.xbs", ["pm", "0"]),
                    ("xdut.xcore.xdec.x1.x2", ["y", "0"])]
        names = [name for name, _ in measure.pa_side(devices)]
        self.assertIn("xdut.xcore.xrep.xmc", names)
        self.assertIn("xpa.xf1", names)
        self.assertIn("xdut.xcore.xbias.xfl", names)
        for name in ("xdut.xcore.xrange.xni", "xdut.xcore.xbias.xbs", "xdut.xcore.xdec.x1.x2"):
            self.assertNotIn(name, names)
        self.assertEqual(len(names), len(measure.PA_SIDE_DEVICES) + 2)

    def test_pa_side_needs_every_named_device(self):
        devices = [(name, ["a", "b"]) for name in measure.PA_SIDE_DEVICES[1:]] + [("xpa.xf1", ["d1", "0"])]
        with self.assertRaises(measure.MeasureError):
            measure.pa_side(devices)
        with self.assertRaises(measure.MeasureError):
            measure.pa_side([(name, ["a", "b"]) for name in measure.PA_SIDE_DEVICES])

    def test_raw_cut_short_fails(self):
        path = os.path.join(self.folder, "run.raw")
        write_raw(path, ["time", "v(a)"], [[0.0, 1.0], [0.0, 1.0]], cut=4)
        with self.assertRaises(measure.MeasureError):
            measure.read_raw(path)

    def test_unsaved_node_fails(self):
        path = os.path.join(self.folder, "run.raw")
        write_raw(path, ["time", "v(a)"], [[0.0, 1.0], [0.0, 1.0]])
        with self.assertRaises(measure.MeasureError):
            measure.device_max_voltage([("m1", ["a", "c"])], measure.read_raw(path)[-1])


class BenchFolders(unittest.TestCase):
    """Whole post-processing steps on folders written here, as the testbenches would."""

    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def write(self, name, text):
        with open(os.path.join(self.folder, name), "w") as handle:
            handle.write(text)

    def run_bench(self, bench):
        environment = dict(os.environ, SIGNOFF_DIR=self.folder)
        return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "measure.py"), bench],
                              capture_output=True, text=True, env=environment)

    def figures(self, output):
        result = {}
        for line in output.splitlines():
            if " = " in line:
                name, value = line.split(" = ")
                result[name] = float(value)
        return result

    def test_settling_takes_the_slower_edge(self):
        lines = [" time istack"]
        tau_up, tau_down = 0.4e-6, 0.6e-6
        for index in range(3501):
            t = index * 0.01e-6
            if t < 5e-6:
                value = 0.0
            elif t < 20e-6:
                value = 16e-3 * (1 - math.exp(-(t - 5e-6) / tau_up))
            else:
                value = 16e-3 * math.exp(-(t - 20e-6) / tau_down)
            lines.append(f" {t:.9e} {value:.9e}")
        self.write("settling.txt", "\n".join(lines) + "\n")
        self.write("edges.txt", "5e-6 2e-5 1\n2e-5 3.5e-5 0\n")
        result = self.run_bench("settling")
        self.assertEqual(result.returncode, 0, result.stderr)
        expected = tau_down * math.log(16e-3 / (16e-3 / 63)) * 1e6
        self.assertAlmostEqual(self.figures(result.stdout)["settle_us"], expected, delta=0.02)

    def test_function_error_from_its_table(self):
        self.write("function.txt", "0 0 0\n0 63 0.00412\n1 63 0.016\n1 32 0.00810\n")
        result = self.run_bench("function")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(self.figures(result.stdout)["code_error_pct"], 3.0, places=6)

    def test_garbled_table_fails(self):
        self.write("function.txt", "0 0 0\n0 63\n")
        result = self.run_bench("function")
        self.assertEqual(result.returncode, 1)
        self.assertNotIn("code_error_pct", result.stdout)

    def copy_case(self, name):
        shutil.copy(os.path.join(CASES, name, "stack.txt"), self.folder)

    def test_stack_worst_over_both_chokes(self):
        self.copy_case("stack")
        result = self.run_bench("stack")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(self.figures(result.stdout)["vds_error_pct"], 12.0, places=4)
        self.assertIn("choke 0.2 Ohm: worst 10.00 %", result.stdout)
        self.assertIn("choke 8 Ohm: worst 12.00 %", result.stdout)

    def test_stack_table_without_the_choke_fails(self):
        self.copy_case("stack_five_columns")
        result = self.run_bench("stack")
        self.assertEqual(result.returncode, 1)
        self.assertNotIn("vds_error_pct", result.stdout)

    def test_stack_table_with_one_choke_fails(self):
        self.copy_case("stack_one_choke")
        result = self.run_bench("stack")
        self.assertEqual(result.returncode, 1)
        self.assertNotIn("vds_error_pct", result.stdout)

    def test_stack_table_cut_short_fails(self):
        self.copy_case("stack_cut_short")
        result = self.run_bench("stack")
        self.assertEqual(result.returncode, 1)
        self.assertNotIn("vds_error_pct", result.stdout)

    def test_stack_table_missing_fails(self):
        result = self.run_bench("stack")
        self.assertEqual(result.returncode, 1)
        self.assertNotIn("vds_error_pct", result.stdout)

    def test_missing_folder_setting_fails(self):
        environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
        result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "measure.py"), "function"],
                                capture_output=True, text=True, env=environment)
        self.assertEqual(result.returncode, 2)


if __name__ == "__main__":
    unittest.main()
