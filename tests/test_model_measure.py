import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "model"))

import model_measure  # noqa: E402
from model_measure import MeasureError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def group_lines(unit=0.25e-6, zero=1e-11):
    lines = ["iref_a 1E-05", f"code0 {zero}"]
    for code in (1, 2, 4, 8, 16, 24, 32, 40, 48, 56):
        lines.append(f"code{code} {zero + code * unit}")
    return "\n".join(lines) + "\n"


class Folder(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def write(self, name, text):
        path = os.path.join(self.folder, name)
        os.makedirs(os.path.dirname(path), exist_ok=True)
        with open(path, "w") as handle:
            handle.write(text)
        return path


class Groups(Folder):
    def test_known_groups(self):
        groups, zero, iref = model_measure.group_currents(self.write("groups.txt", group_lines()))
        self.assertAlmostEqual(groups["GROUP_B0_A"], 0.25e-6, delta=1e-15)
        self.assertAlmostEqual(groups["GROUP_B2_A"], 1e-6, delta=1e-15)
        for group in range(1, 8):
            self.assertAlmostEqual(groups[f"GROUP_U{group}_A"], 2e-6, delta=1e-15)
        self.assertEqual(zero, 1e-11)
        self.assertEqual(iref, 1e-5)

    def test_unary_group_is_its_own_step(self):
        lines = group_lines().splitlines()
        lines = [line if not line.startswith("code24 ") else f"code24 {1e-11 + 24 * 0.25e-6 + 0.5e-6}" for line in lines]
        groups, _, _ = model_measure.group_currents(self.write("groups.txt", "\n".join(lines) + "\n"))
        self.assertAlmostEqual(groups["GROUP_U3_A"], 2.5e-6, delta=1e-15)
        self.assertAlmostEqual(groups["GROUP_U4_A"], 1.5e-6, delta=1e-15)

    def test_missing_or_garbled_fails(self):
        missing = "\n".join(line for line in group_lines().splitlines() if not line.startswith("code40 "))
        for text in (missing, group_lines().replace("code8 ", "code8 x"), "", group_lines() + "code8 1e-6\n"):
            with self.assertRaises(MeasureError):
                model_measure.group_currents(self.write("groups.txt", text))
        with self.assertRaises(MeasureError):
            model_measure.group_currents(os.path.join(self.folder, "none.txt"))

    def test_group_that_does_not_add_fails(self):
        lines = [line if not line.startswith("code16 ") else "code16 1e-6" for line in group_lines().splitlines()]
        with self.assertRaises(MeasureError):
            model_measure.group_currents(self.write("groups.txt", "\n".join(lines) + "\n"))


class Fits(Folder):
    def test_line(self):
        slope, intercept = model_measure.line_fit([0, 1, 2, 3], [1, 3, 5, 7])
        self.assertAlmostEqual(slope, 2)
        self.assertAlmostEqual(intercept, 1)
        with self.assertRaises(MeasureError):
            model_measure.line_fit([1, 1], [2, 3])

    def test_range_gains_keep_their_range(self):
        rows = ["range iin ix"]
        for bit, gain, offset in ((0, 4.0, 3e-7), (1, 16.0, 1.2e-6)):
            for iin in ("0", "0.25u", "4u", "15.75u"):
                value = model_measure.spice_number("x", 1, iin)
                rows.append(f"{bit} {iin} {gain * value + offset:.9e}")
        table = model_measure.read_table(self.write("points.txt", "\n".join(rows) + "\n"), ["range", "iin", "ix"])
        fit = model_measure.range_fit(table)
        self.assertAlmostEqual(fit[0][0], 4.0, places=6)
        self.assertAlmostEqual(fit[1][0], 16.0, places=6)
        self.assertAlmostEqual(fit[0][1], 3e-7, delta=1e-12)
        self.assertAlmostEqual(fit[1][1], 1.2e-6, delta=1e-12)

    def test_table_header_and_numbers(self):
        with self.assertRaises(MeasureError):
            model_measure.read_table(self.write("a.txt", "range ix iin\n0 0 0\n"), ["range", "iin", "ix"])
        with self.assertRaises(MeasureError):
            model_measure.read_table(self.write("b.txt", "range iin ix\n0 0\n"), ["range", "iin", "ix"])
        with self.assertRaises(MeasureError):
            model_measure.read_table(self.write("c.txt", "range iin ix\n"), ["range", "iin", "ix"])
        self.assertAlmostEqual(model_measure.spice_number("x", 1, "0.3u"), 3e-7)
        self.assertAlmostEqual(model_measure.spice_number("x", 1, "1.5E-05"), 1.5e-5)
        with self.assertRaises(MeasureError):
            model_measure.spice_number("x", 1, "3v")

    def test_gate_law_recovers_its_parameters(self):
        currents = [2e-5, 6e-5, 2.5e-4, 1e-3, 2e-3, 4e-3, 8e-3, 1.2e-2, 1.6e-2]
        voltages = [model_measure.ekv_voltage(i, 0.65, 0.08, 3e-3) for i in currents]
        threshold, slope, specific = model_measure.gate_law_fit(currents, voltages)
        self.assertAlmostEqual(threshold, 0.65, places=4)
        self.assertAlmostEqual(slope, 0.08, places=4)
        self.assertAlmostEqual(specific / 3e-3, 1, places=3)

    def test_ladder_ratios(self):
        table = {"ix": [1e-6, 2e-4], "istack": [6.4e-5, 1.28e-2], "vg1": [0.5, 0.8], "vpa": [3.3, 3.3],
                 "vg2": [0.5 + 0.4 * 2.8, 0.8 + 0.4 * 2.5], "vg3": [0.5 + 0.8 * 2.8, 0.8 + 0.8 * 2.5]}
        with self.assertRaises(MeasureError):
            model_measure.drive_fit(table, 64e-6)
        table = {name: values + values[-1:] for name, values in table.items()}
        table["ix"][-1], table["istack"][-1], table["vg1"][-1] = 1e-4, 6.4e-3, 0.7
        table["vg2"][-1], table["vg3"][-1] = 0.7 + 0.4 * 2.6, 0.7 + 0.8 * 2.6
        lines, _law, ladder, _worst = model_measure.drive_fit(table, 150e-6)
        self.assertAlmostEqual(lines[1][0], 64, places=6)
        self.assertAlmostEqual(lines[1][1], 0, delta=1e-12)
        self.assertAlmostEqual(ladder[0], 0.4)
        self.assertAlmostEqual(ladder[1], 0.8)

    def test_each_range_has_its_own_line(self):
        # Ratio 60 up to 64 uA and 64 above: the low line keeps 60 and no offset.
        xs = [1e-6, 16e-6, 63e-6, 126e-6, 252e-6]
        ys = [60 * x if x <= 64e-6 else 60 * 63e-6 + 64 * (x - 63e-6) for x in xs]
        law_ys = [model_measure.ekv_voltage(y, 0.65, 0.08, 3e-3) for y in ys]
        table = {"ix": xs, "istack": ys, "vg1": law_ys, "vpa": [3.3] * 5,
                 "vg2": [v + 0.4 * (3.3 - v) for v in law_ys], "vg3": [v + 0.8 * (3.3 - v) for v in law_ys]}
        lines, _law, _ladder, _worst = model_measure.drive_fit(table, 66e-6)
        self.assertAlmostEqual(lines[0][0], 60, places=6)
        self.assertAlmostEqual(lines[0][1], 0, delta=1e-12)
        self.assertGreater(lines[1][0], 62)
        with self.assertRaises(MeasureError):
            model_measure.drive_fit(table, 5e-6)


class Dynamics(unittest.TestCase):
    def steps(self, rise, fall):
        time = [index * 5e-9 for index in range(4401)]
        signal = []
        for t in time:
            if t <= 2e-6:
                signal.append(1e-5)
            elif t <= 12e-6:
                signal.append(1e-5 + 1.6e-2 * (1 - math.exp(-(t - 2e-6) / rise)))
            else:
                top = 1e-5 + 1.6e-2 * (1 - math.exp(-10e-6 / rise))
                signal.append(1e-5 + (top - 1e-5) * math.exp(-(t - 12e-6) / fall))
        return time, signal

    def test_time_constants_in_their_order(self):
        for rise, fall in ((1e-6, 3e-7), (3e-7, 1e-6)):
            time, signal = self.steps(rise, fall)
            taus = model_measure.step_time_constants(time, signal, [(2e-6, 12e-6), (12e-6, 22e-6)])
            self.assertAlmostEqual(taus[0] / rise, 1, places=2)
            self.assertAlmostEqual(taus[1] / fall, 1, places=2)

    def test_flat_signal_fails(self):
        time = [index * 1e-8 for index in range(100)]
        with self.assertRaises(MeasureError):
            model_measure.step_time_constants(time, [1.0] * 100, [(2e-7, 9e-7)])

    def startup(self, current_at, release_at):
        time = [index * 1e-8 for index in range(2001)]
        current = [2.5e-4 * (1 - math.exp(-(t - current_at) / 2e-7)) if t > current_at else 0.0 for t in time]
        foot = [3.3 * (1 - math.exp(-(t - release_at) / 2e-7)) if t > release_at else 0.01 for t in time]
        return time, current, foot, [3.3] * len(time)

    def test_startup_takes_the_later_event(self):
        # The current's half-way point lies 0.1386 us after its start.
        for current_at, release_at in ((10e-6, 12e-6), (12e-6, 10e-6)):
            time, current, foot, supply = self.startup(current_at, release_at)
            delay, half, released = model_measure.startup_delay(time, current, foot, supply, 8e-6)
            self.assertAlmostEqual(half, current_at - 8e-6 + 0.1386e-6, delta=2e-8)
            self.assertAlmostEqual(released, release_at - 8e-6 + 0.1386e-6, delta=2e-8)
            self.assertAlmostEqual(delay, max(half, released))

    def test_guard_that_never_lets_go_fails(self):
        time, current, _foot, supply = self.startup(10e-6, 12e-6)
        with self.assertRaises(MeasureError):
            model_measure.startup_delay(time, current, [0.01] * len(time), supply, 8e-6)


class Agreement(Folder):
    def test_worst_code_in_both_orders(self):
        circuit = {0: [code * 4e-3 / 63 for code in range(64)], 1: [code * 16e-3 / 63 for code in range(64)]}
        for low_error, high_error in ((80e-6, 160e-6), (160e-6, 80e-6)):
            model = {bit: list(values) for bit, values in circuit.items()}
            model[0][10] += low_error
            model[1][50] -= high_error
            error, bit, code = model_measure.agreement(model, circuit)
            # 80 uA is 2% of the low range and 0.5% of the high range.
            low_pct, high_pct = low_error / 4e-3 * 100, high_error / 16e-3 * 100
            self.assertAlmostEqual(error, max(low_pct, high_pct))
            self.assertEqual((bit, code), (0, 10) if low_pct > high_pct else (1, 50))

    def test_model_lines(self):
        lines = [f"{bit} {code} {code * 1e-4:.9e}" for bit in (0, 1) for code in range(64)]
        currents = model_measure.model_currents(self.write("codes.txt", "\n".join(lines) + "\n"))
        self.assertEqual(currents[1][63], 63e-4)
        for broken in (lines[:-1], lines + [lines[5]], lines[:3] + ["0 3 abc"] + lines[4:], lines + ["2 0 0"]):
            with self.assertRaises(MeasureError):
                model_measure.model_currents(self.write("bad.txt", "\n".join(broken) + "\n"))


class ParameterFile(Folder):
    def test_written_and_complete(self):
        values = {name: index + 1.5 for index, name in enumerate(model_measure.ORDER)}
        path = os.path.join(self.folder, "params.svh")
        model_measure.write_parameters(values, path, "a test")
        with open(path) as handle:
            lines = handle.read().splitlines()
        self.assertTrue(lines[0].startswith("// Generated by benches/model/model_measure.py from a test"))
        self.assertEqual(len(lines), len(model_measure.ORDER) + 1)
        self.assertIn("localparam real TAU_NS = ", "\n".join(lines))
        del values["STACK_RATIO_HIGH"]
        with self.assertRaises(MeasureError):
            model_measure.write_parameters(values, path, "a test")


class Model(Folder):
    """The model in Icarus against its own equation, with the parameters in tests/cases."""

    def test_static_current_and_start_up(self):
        for tool in ("iverilog", "vvp"):
            self.assertIsNotNone(shutil.which(tool), f"{tool} is missing")
        bench = self.write("bench.sv", """`timescale 1ns/1ps
module bench;
    real vdda = 0.0, vpa = 0.0, iref = 0.0, vg1, vg2, vg3, istack;
    logic [5:0] code = 6'd37;
    logic range_bit = 1'b1;
    stack_bias dut (.VDDA(vdda), .VPA(vpa), .VSS(0.0), .IREF(iref), .CODE0(code[0]), .CODE1(code[1]),
        .CODE2(code[2]), .CODE3(code[3]), .CODE4(code[4]), .CODE5(code[5]), .RANGE(range_bit),
        .VG1(vg1), .VG2(vg2), .VG3(vg3), .ISTACK(istack));
    initial begin
        #1000 $display("dead %.6e %.6e %.6e", istack, vg1, vg2);
        vdda = 1.8; vpa = 3.3; iref = 10e-6;
        #1500 $display("waiting %.6e %.6e", istack, vg1);
        #1500 $display("one_tau %.6e", istack);
        #20000 $display("settled %.6e %.6e %.6e %.6e", istack, vg1, vg2, vg3);
        range_bit = 1'b0;
        #20000 $display("low %.6e", istack);
        $finish;
    end
endmodule
""")
        binary = os.path.join(self.folder, "bench.vvp")
        subprocess.run(["iverilog", "-g2012", "-o", binary, "-I", CASES, os.path.join(ROOT, "rtl", "thermo_decoder.sv"),
                        os.path.join(ROOT, "model", "stack_bias.sv"), bench], check=True)
        output = subprocess.run(["vvp", "-n", binary], check=True, capture_output=True, text=True).stdout
        lines = {line.split()[0]: [float(field) for field in line.split()[1:]] for line in output.splitlines()
                 if line and line.split()[0] in ("dead", "waiting", "one_tau", "settled", "low")}
        self.assertEqual(len(lines), 5, output)

        # Code 37: unary groups 1 to 4 (1, 2, 3, 4 uA) and groups B2 and B0 (0.5 and 0.125 uA).
        array = 1e-6 + 2e-6 + 3e-6 + 4e-6 + 0.5e-6 + 0.125e-6
        high = 66 * (16 * array + 1e-6) + 2e-6
        low = 60 * (4 * array + 0.25e-6) + 5e-6
        self.assertEqual(lines["dead"][0], 0.0)
        self.assertEqual(lines["dead"][1], 0.0)
        self.assertEqual(lines["dead"][2], 0.0)
        self.assertEqual(lines["waiting"], [0.0, 0.0])
        self.assertAlmostEqual(lines["one_tau"][0] / high, 1 - math.exp(-1), delta=0.01)
        self.assertAlmostEqual(lines["settled"][0] / high, 1, places=6)
        self.assertAlmostEqual(lines["low"][0] / low, 1, places=6)
        gate = 0.6 + 0.1 * math.log(math.expm1(math.sqrt(high / 1e-3)))
        self.assertAlmostEqual(lines["settled"][1], gate, places=5)
        self.assertAlmostEqual(lines["settled"][2], gate + 0.4 * (3.3 - gate), places=5)
        self.assertAlmostEqual(lines["settled"][3], gate + 0.8 * (3.3 - gate), places=5)


if __name__ == "__main__":
    unittest.main()
