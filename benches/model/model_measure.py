#!/usr/bin/env python3
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

FULL_SCALE_A = {0: measure.LOW_FULL_SCALE_A, 1: measure.HIGH_FULL_SCALE_A}
UNARY_GROUPS = 7
BINARY_CODES = {"B0": 1, "B1": 2, "B2": 4}
STEP_SHARE = 1 - math.exp(-1)


# TABLES

def read_table(path, columns):
    """Rows of a header line naming `columns`, then numbers, as {column: [values]}."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or lines[0] != columns:
        raise MeasureError(f"{path}: header is not {' '.join(columns)}")
    if len(lines) < 2:
        raise MeasureError(f"{path}: no rows")
    table = {name: [] for name in columns}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(columns):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(columns)}")
        for name, field in zip(columns, fields):
            table[name].append(spice_number(path, number, field))
    return table


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def spice_number(path, line, text):
    """A number as ngspice prints it or as a deck writes it (0.3u)."""
    lower = text.lower()
    factor = 1.0
    if lower and lower[-1] in SCALE and not lower[-2:-1].isalpha():
        factor = SCALE[lower[-1]]
        lower = lower[:-1]
    return measure.parse_number(path, line, lower) * factor


# GROUPS

def group_currents(path):
    """{GROUP_..._A: amperes} and the reference current, from the DAC group runs."""
    named = dict()
    for name, value in measure.read_named(path):
        if name in named:
            raise MeasureError(f"{path}: {name} twice")
        named[name] = value
    needed = ["iref_a", "code0"] + [f"code{code}" for code in BINARY_CODES.values()]
    needed += [f"code{8 * group}" for group in range(1, UNARY_GROUPS + 1)]
    missing = [name for name in needed if name not in named]
    if missing:
        raise MeasureError(f"{path}: {' '.join(missing)} missing")
    zero = named["code0"]
    groups = {}
    for label, code in BINARY_CODES.items():
        groups[f"GROUP_{label}_A"] = named[f"code{code}"] - zero
    for group in range(1, UNARY_GROUPS + 1):
        groups[f"GROUP_U{group}_A"] = named[f"code{8 * group}"] - named[f"code{8 * (group - 1)}"]
    for name, value in groups.items():
        if value <= 0:
            raise MeasureError(f"{path}: {name} is {value:g}, not positive")
    return groups, zero, named["iref_a"]


# FITS

def line_fit(xs, ys):
    """Least-squares slope and intercept."""
    if len(xs) != len(ys) or len(set(xs)) < 2:
        raise MeasureError("a line needs two distinct points")
    count = len(xs)
    mean_x, mean_y = sum(xs) / count, sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return slope, mean_y - slope * mean_x


def range_fit(table):
    """{range bit: (gain, offset)} of the X current against the input current."""
    result = {}
    for bit in (0, 1):
        pairs = [(iin, ix) for rng, iin, ix in zip(table["range"], table["iin"], table["ix"]) if int(rng) == bit]
        if len(pairs) < 2:
            raise MeasureError(f"range {bit}: fewer than two points")
        gain, offset = line_fit([p[0] for p in pairs], [p[1] for p in pairs])
        if gain <= 0:
            raise MeasureError(f"range {bit}: gain {gain:g}")
        result[bit] = (gain, offset)
    return result


def log_expm1(value):
    """ln(exp(x) - 1), written so that a large x cannot overflow."""
    return value + math.log1p(-math.exp(-value))


def ekv_voltage(current, threshold, slope, specific):
    return threshold + slope * log_expm1(math.sqrt(current / specific))


def gate_law_fit(currents, voltages):
    """(threshold V, slope V, specific current A) of V = VT + S ln(exp(sqrt(I/IS)) - 1).

    For a given IS the law is a line in VT and S, so IS alone is searched, on a log grid
    and then by golden section around the best grid point.
    """
    if len(currents) < 3 or min(currents) <= 0:
        raise MeasureError("the gate law needs three positive currents")

    def fit(specific):
        xs = [log_expm1(math.sqrt(i / specific)) for i in currents]
        slope, threshold = line_fit(xs, voltages)
        error = sum((threshold + slope * x - v) ** 2 for x, v in zip(xs, voltages))
        return error, threshold, slope

    grid = [10 ** (exponent / 10) for exponent in range(-90, -9)]
    best = min(range(len(grid)), key=lambda index: fit(grid[index])[0])
    low = math.log(grid[max(best - 1, 0)])
    high = math.log(grid[min(best + 1, len(grid) - 1)])
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        first, second = high - ratio * (high - low), low + ratio * (high - low)
        if fit(math.exp(first))[0] < fit(math.exp(second))[0]:
            high = second
        else:
            low = first
    specific = math.exp((low + high) / 2)
    _, threshold, slope = fit(specific)
    if slope <= 0:
        raise MeasureError(f"gate law slope {slope:g}")
    return threshold, slope, specific


def drive_fit(table, low_top):
    """Stack lines of each range, gate law and ladder ratios from the gate-drive points.

    The low range's line is fitted to the points up to `low_top`, its largest X current, and the
    high range's to every point. Under mismatch the stack-to-replica ratio drifts by several
    percent from 1 uA to 250 uA, and one line over both ranges misses the low range's first codes."""
    low = [(x, y) for x, y in zip(table["ix"], table["istack"]) if x <= low_top]
    if len(low) < 2:
        raise MeasureError(f"fewer than two gate-drive points up to {low_top:g} A")
    lines = {0: line_fit([x for x, _ in low], [y for _, y in low]), 1: line_fit(table["ix"], table["istack"])}
    law = gate_law_fit(table["istack"], table["vg1"])
    ladder = []
    for column in ("vg2", "vg3"):
        shares = [(tap - gate) / (supply - gate)
                  for tap, gate, supply in zip(table[column], table["vg1"], table["vpa"])]
        ladder.append(sum(shares) / len(shares))
    worst_vg1 = max(abs(ekv_voltage(i, *law) - v) for i, v in zip(table["istack"], table["vg1"]))
    return lines, law, ladder, worst_vg1


# DYNAMICS

def crossing_time(time, signal, start, level, rising):
    """First time after `start` at which `signal` passes `level` in the given sense."""
    for index in range(1, len(time)):
        if time[index] <= start:
            continue
        before, after = signal[index - 1], signal[index]
        passed = before < level <= after if rising else before > level >= after
        if passed:
            share = (level - before) / (after - before)
            return time[index - 1] + share * (time[index] - time[index - 1])
    raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {start:g} s")


def step_time_constants(time, signal, edges):
    """Time to 63.2% of each step, the edges given as (start, stop) pairs."""
    result = []
    for start, stop in edges:
        before = [value for t, value in zip(time, signal) if t <= start]
        after = [value for t, value in zip(time, signal) if start < t <= stop]
        if not before or len(after) < 2:
            raise MeasureError(f"step at {start:g} s: too few samples")
        initial, final = before[-1], after[-1]
        if final == initial:
            raise MeasureError(f"step at {start:g} s: no step")
        level = initial + STEP_SHARE * (final - initial)
        result.append(crossing_time(time, signal, start, level, final > initial) - start)
    return result


def startup_delay(time, x_current, gate_foot, supply, later):
    """Delay from the later supply until the guard lets go and the X current is half way up."""
    final = x_current[-1]
    if final <= 0:
        raise MeasureError("no X current at the end of the start-up run")
    half_current = crossing_time(time, x_current, later, final / 2, True)
    # The guard has let go once VB, pulled up by the ladder alone, passes half of VPA.
    released = None
    for index in range(1, len(time)):
        if time[index] > later and gate_foot[index - 1] < supply[index - 1] / 2 <= gate_foot[index]:
            released = time[index]
    if released is None:
        raise MeasureError("the guard never lets go")
    return max(half_current, released) - later, half_current - later, released - later


# PARAMETER FILE

ORDER = ["IREF_NOMINAL_A"] + [f"GROUP_U{group}_A" for group in range(1, UNARY_GROUPS + 1)] + [
    "GROUP_B2_A", "GROUP_B1_A", "GROUP_B0_A", "RANGE_GAIN_LOW", "RANGE_GAIN_HIGH",
    "RANGE_OFFSET_LOW_A", "RANGE_OFFSET_HIGH_A", "STACK_RATIO_LOW", "STACK_OFFSET_LOW_A",
    "STACK_RATIO_HIGH", "STACK_OFFSET_HIGH_A", "TAU_NS", "STARTUP_NS", "VG1_THRESHOLD_V", "VG1_SLOPE_V", "VG1_SPECIFIC_A", "LADDER_R2", "LADDER_R3"]


def parameters(folder):
    """Every model parameter from the block runs in `folder`, and the figures beside them."""
    groups, zero, iref = group_currents(os.path.join(folder, "groups", "groups.txt"))
    mirror = range_fit(read_table(os.path.join(folder, "range", "points.txt"), ["range", "iin", "ix"]))
    drive = read_table(os.path.join(folder, "drive", "points.txt"), ["ix", "istack", "vg1", "vg2", "vg3", "vpa"])

    header, columns = measure.read_wrdata(os.path.join(folder, "drive", "step.txt"))
    time, vectors = measure.complex_columns(header, columns)
    if "istack" not in vectors:
        raise MeasureError("step.txt: istack missing")
    edges = measure.read_rows(os.path.join(folder, "drive", "edges.txt"), 3)[0]
    taus = step_time_constants(time, vectors["istack"], [(edges[0], edges[1]), (edges[1], edges[2])])

    header, columns = measure.read_wrdata(os.path.join(folder, "startup", "startup.txt"))
    time, vectors = measure.complex_columns(header, columns)
    for name in ("ix", "vb", "vpa"):
        if name not in vectors:
            raise MeasureError(f"startup.txt: {name} missing")
    later = measure.read_rows(os.path.join(folder, "startup", "later.txt"), 1)[0][0]
    delay, half_current, released = startup_delay(time, vectors["ix"], vectors["vb"], vectors["vpa"], later)

    # The DAC's current with every group off reaches X like any other input current.
    values = dict(groups)
    values["IREF_NOMINAL_A"] = iref
    values["RANGE_GAIN_LOW"], low_offset = mirror[0]
    values["RANGE_GAIN_HIGH"], high_offset = mirror[1]
    values["RANGE_OFFSET_LOW_A"] = low_offset + mirror[0][0] * zero
    values["RANGE_OFFSET_HIGH_A"] = high_offset + mirror[1][0] * zero

    # X current at the low range's full scale, with 5% room for the code-to-code spread
    array_top = sum(groups.values())
    low_top = 1.05 * (values["RANGE_GAIN_LOW"] * array_top + values["RANGE_OFFSET_LOW_A"])
    lines, law, ladder, worst_vg1 = drive_fit(drive, low_top)
    values["STACK_RATIO_LOW"], values["STACK_OFFSET_LOW_A"] = lines[0]
    values["STACK_RATIO_HIGH"], values["STACK_OFFSET_HIGH_A"] = lines[1]
    values["TAU_NS"] = sum(taus) / len(taus) * 1e9
    values["STARTUP_NS"] = delay * 1e9
    values["VG1_THRESHOLD_V"], values["VG1_SLOPE_V"], values["VG1_SPECIFIC_A"] = law
    values["LADDER_R2"], values["LADDER_R3"] = ladder

    extra = {
        "dac_zero_na": zero * 1e9,
        "tau_rise_ns": taus[0] * 1e9,
        "tau_fall_ns": taus[1] * 1e9,
        "startup_current_ns": half_current * 1e9,
        "startup_release_ns": released * 1e9,
        "vg1_fit_error_mv": worst_vg1 * 1e3,
    }
    return values, extra


def write_parameters(values, path, origin):
    missing = [name for name in ORDER if name not in values]
    if missing:
        raise MeasureError(f"parameters missing: {' '.join(missing)}")
    with open(path, "w") as handle:
        handle.write(f"// Generated by benches/model/model_measure.py from {origin}; edit the generator, not this file.\n")
        for name in ORDER:
            handle.write(f"localparam real {name} = {values[name]:.9e};\n")


FIGURES = [
    ("group_u1_ua", "GROUP_U1_A", 1e6), ("group_u7_ua", "GROUP_U7_A", 1e6),
    ("group_b2_ua", "GROUP_B2_A", 1e6), ("group_b1_ua", "GROUP_B1_A", 1e6), ("group_b0_ua", "GROUP_B0_A", 1e6),
    ("range_gain_low", "RANGE_GAIN_LOW", 1), ("range_gain_high", "RANGE_GAIN_HIGH", 1),
    ("range_offset_low_na", "RANGE_OFFSET_LOW_A", 1e9), ("range_offset_high_na", "RANGE_OFFSET_HIGH_A", 1e9),
    ("stack_ratio_low", "STACK_RATIO_LOW", 1), ("stack_offset_low_ua", "STACK_OFFSET_LOW_A", 1e6),
    ("stack_ratio_high", "STACK_RATIO_HIGH", 1), ("stack_offset_high_ua", "STACK_OFFSET_HIGH_A", 1e6),
    ("tau_ns", "TAU_NS", 1), ("startup_ns", "STARTUP_NS", 1),
    ("vg1_threshold_v", "VG1_THRESHOLD_V", 1), ("vg1_slope_mv", "VG1_SLOPE_V", 1e3),
    ("ladder_r2", "LADDER_R2", 1), ("ladder_r3", "LADDER_R3", 1),
]


def print_parameters(values, extra):
    unary = sum(values[f"GROUP_U{group}_A"] for group in range(1, UNARY_GROUPS + 1))
    binary = values["GROUP_B2_A"] + values["GROUP_B1_A"] + values["GROUP_B0_A"]
    measure.figure("dac_full_scale_ua", (unary + binary) * 1e6)
    for label, name, scale in FIGURES:
        measure.figure(label, values[name] * scale)
    for label, value in extra.items():
        measure.figure(label, value)


# AGREEMENT

def model_currents(path):
    """{range bit: [ISTACK of codes 0 to 63]} from the model testbench's lines."""
    rows = measure.read_rows(path, 3)
    found = {0: {}, 1: {}}
    for rng, code, current in rows:
        bit, number = int(rng), int(code)
        if bit not in found or not 0 <= number <= measure.CODES or number in found[bit]:
            raise MeasureError(f"{path}: range {rng} code {code} unexpected or repeated")
        found[bit][number] = current
    return {bit: measure.by_code(codes, measure.CODES + 1) for bit, codes in found.items()}


def circuit_currents(folder):
    """{range bit: [stack current of codes 0 to 63]} from the two staircase runs."""
    result = {}
    for bit in (0, 1):
        header, columns = measure.read_wrdata(os.path.join(folder, f"staircase{bit}", f"staircase_{bit}.txt"))
        time, vectors = measure.complex_columns(header, columns)
        if "code" not in vectors or "istack" not in vectors:
            raise MeasureError(f"staircase_{bit}.txt: code or istack missing")
        result[bit] = measure.by_code(measure.staircase(time, vectors["code"], vectors["istack"]), measure.CODES + 1)
    return result


def agreement(model, circuit):
    """(worst error in % of full scale, range, code) over every code of both ranges."""
    worst = None
    for bit in (0, 1):
        if len(model[bit]) != len(circuit[bit]):
            raise MeasureError(f"range {bit}: {len(model[bit])} model codes, {len(circuit[bit])} circuit codes")
        for code, (ours, theirs) in enumerate(zip(model[bit], circuit[bit])):
            error = abs(ours - theirs) / FULL_SCALE_A[bit] * 100
            if worst is None or error > worst[0]:
                worst = (error, bit, code)
    return worst


# COMMANDS

def main(argv):
    usage = "usage: model_measure.py params FOLDER OUT.svh ORIGIN | agreement FOLDER MODEL_OUTPUT"
    try:
        if len(argv) == 5 and argv[1] == "params":
            values, extra = parameters(argv[2])
            write_parameters(values, argv[3], argv[4])
            print_parameters(values, extra)
        elif len(argv) == 4 and argv[1] == "agreement":
            model = model_currents(argv[3])
            circuit = circuit_currents(argv[2])
            error, bit, code = agreement(model, circuit)
            for rng in (0, 1):
                label = "high" if rng else "low"
                measure.figure(f"fs_{label}_model_ma", model[rng][-1] * 1e3)
                measure.figure(f"fs_{label}_circuit_ma", circuit[rng][-1] * 1e3)
            print(f"worst code: range {bit} code {code}")
            measure.figure("error_pct", error)
        else:
            print(usage, file=sys.stderr)
            return 2
    except MeasureError as error:
        print(f"model_measure.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
