#!/usr/bin/env python3
import cmath
import glob
import math
import os
import re
import struct
import sys

LOW_FULL_SCALE_A = 4e-3
HIGH_FULL_SCALE_A = 16e-3
CODES = 63
BAND_HZ = (1e6, 100e6)


class MeasureError(Exception):
    pass


# TABLE FILES

def records(path, width):
    """(line number, fields) of each non-empty line, exactly `width` fields each."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    result = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != width:
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {width}")
            result.append((number, fields))
    if not result:
        raise MeasureError(f"{path}: empty")
    return result


def parse_number(path, line, text):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{path}:{line}: not a number: {text}")
    if math.isnan(value) or math.isinf(value):
        raise MeasureError(f"{path}:{line}: not finite")
    return value


def read_rows(path, width):
    """Rows of numbers, one record a line."""
    return [[parse_number(path, line, field) for field in fields] for line, fields in records(path, width)]


def read_named(path):
    """(name, number) records, one a line."""
    return [(fields[0], parse_number(path, line, fields[1])) for line, fields in records(path, 2)]


def read_wrdata(path):
    """ngspice wrdata with wr_singlescale and wr_vecnames: a header, then columns."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data")
    header, body = lines[0], lines[1:]
    columns = [[] for _ in header]
    for number, fields in enumerate(body, 2):
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            for column, field in zip(columns, fields):
                column.append(float(field))
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number")
    return header, columns


def complex_columns(header, columns):
    """Pairs of equal names (real, imaginary) become one complex column."""
    result = {}
    index = 1
    while index < len(header):
        name = header[index]
        if index + 1 < len(header) and header[index + 1] == name:
            result[name] = [complex(re_, im_) for re_, im_ in zip(columns[index], columns[index + 1])]
            index += 2
        else:
            result[name] = columns[index]
            index += 1
    return columns[0], result


# STATIC TRANSFER

def code_error_pct(rows):
    """Worst error of the stack current at the tested codes, in % of each range's full scale."""
    worst = None
    for range_bit, code, current in rows:
        full_scale = HIGH_FULL_SCALE_A if range_bit > 0.5 else LOW_FULL_SCALE_A
        ideal = code / CODES * full_scale
        error = abs(current - ideal) / full_scale * 100
        worst = error if worst is None else max(worst, error)
    return worst


def transfer_errors(currents):
    """DNL of codes 1 to 63 and INL of codes 0 to 63, in LSB against the end-point line."""
    if len(currents) != CODES + 1:
        raise MeasureError(f"{len(currents)} codes, expected {CODES + 1}")
    lsb = (currents[-1] - currents[0]) / CODES
    if lsb <= 0:
        raise MeasureError("full scale is not above code 0")
    dnl = [(currents[code] - currents[code - 1]) / lsb - 1 for code in range(1, CODES + 1)]
    inl = [(currents[code] - currents[0]) / lsb - code for code in range(CODES + 1)]
    return dnl, inl


def linearity(currents):
    """Largest |DNL| and |INL| in LSB against the end-point line of codes 0 to 63."""
    dnl, inl = transfer_errors(currents)
    return max(abs(value) for value in dnl), max(abs(value) for value in inl)


# RIPPLE

def rejection_db(frequency, ratio, band=BAND_HZ):
    """Least rejection (dB below the ripple) inside the band."""
    inside = [abs(value) for hz, value in zip(frequency, ratio) if band[0] * 0.999 <= hz <= band[1] * 1.001]
    if not inside:
        raise MeasureError("no point inside the band")
    worst = max(inside)
    if worst <= 0:
        raise MeasureError("zero response")
    return -20 * math.log10(worst)


# STACK

def vds_error_pct(rows):
    """Worst |VDS - VPA/3| over the three FETs, every current and every choke, in % of VPA/3."""
    worst = None
    for _choke, _current, vds1, vds2, vds3, vpa in rows:
        share = vpa / 3
        for vds in (vds1, vds2, vds3):
            error = abs(vds - share) / share * 100
            worst = error if worst is None else max(worst, error)
    return worst


# LOOP GAIN

def tian_loop_gain(vx_voltage, i_voltage, vx_current, i_current):
    """Loop gain T from the two injections (closed loop 1/(1+T)).

    A probe source sits between the driving node x and the loop input y, with V(y) - V(x)
    equal to its value, and a current source injects into x. The first run drives the
    probe source with 1 V, the second the current source with 1 A. vx is V(x), i the
    current through the probe from x to y.
    """
    gain = []
    for a, b, c, d in zip(vx_voltage, i_voltage, vx_current, i_current):
        m = 2 * (b * c - d * a) + a - d
        if m == -1:
            raise MeasureError("singular loop data")
        gain.append(-m / (1 + m))
    return gain


def phase_margin(frequency, gain):
    """(closes, margin in degrees, crossover in Hz, peak gain in dB)."""
    if len(frequency) != len(gain) or len(gain) < 2:
        raise MeasureError("loop gain data too short")
    magnitude = [abs(value) for value in gain]
    peak_db = 20 * math.log10(max(magnitude)) if max(magnitude) > 0 else -math.inf
    phase = unwrap([math.degrees(cmath.phase(value)) for value in gain])
    crossings = []
    for index in range(1, len(gain)):
        if magnitude[index - 1] >= 1 > magnitude[index]:
            low, high = math.log(magnitude[index - 1]), math.log(magnitude[index])
            share = low / (low - high) if low != high else 0
            hz = math.exp(math.log(frequency[index - 1]) + share * (math.log(frequency[index]) - math.log(frequency[index - 1])))
            degrees = phase[index - 1] + share * (phase[index] - phase[index - 1])
            # Wrap into (-180, 180]: positive feedback at the crossover reads as a negative margin.
            margin = (180 + degrees + 180) % 360 - 180
            crossings.append((margin, hz))
    if not crossings:
        if magnitude[0] >= 1:
            raise MeasureError("loop gain stays above 1 over the whole sweep")
        return False, None, None, peak_db
    margin, hz = min(crossings)
    return True, margin, hz, peak_db


def unwrap(degrees):
    result = [degrees[0]]
    for value in degrees[1:]:
        step = value - result[-1]
        step -= 360 * round(step / 360)
        result.append(result[-1] + step)
    return result


# SETTLING

def settle_time(time, signal, start, band, final=None, tail=1e-6):
    """Time from `start` until `signal` stays within `band` of its final value."""
    if len(time) != len(signal) or len(time) < 2:
        raise MeasureError("waveform too short")
    if not time[0] <= start < time[-1]:
        raise MeasureError("start outside the waveform")
    if final is None:
        window = [value for t, value in zip(time, signal) if t >= time[-1] - tail]
        final = sum(window) / len(window)
    last_outside = None
    for index in range(len(time)):
        if time[index] >= start and abs(signal[index] - final) > band:
            last_outside = index
    if last_outside is None:
        return 0.0
    if last_outside == len(time) - 1:
        raise MeasureError("never settles inside the waveform")
    # Interpolate the exit from the band between the last sample outside and the next one.
    t0, t1 = time[last_outside], time[last_outside + 1]
    e0, e1 = abs(signal[last_outside] - final), abs(signal[last_outside + 1] - final)
    share = (e0 - band) / (e0 - e1) if e0 != e1 else 0
    return t0 + share * (t1 - t0) - start


def window(time, signal, start, stop):
    pairs = [(t, value) for t, value in zip(time, signal) if start <= t <= stop]
    if not pairs:
        raise MeasureError("empty window")
    return [t for t, _ in pairs], [value for _, value in pairs]


# RAW FILES

def read_raw(path):
    """ngspice binary raw file of a real analysis: {name: [values]} over every plot."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path, "rb") as handle:
        data = handle.read()
    plots = []
    position = 0
    while position < len(data):
        header_end = data.find(b"Binary:\n", position)
        if header_end < 0:
            raise MeasureError(f"{path}: no binary section")
        header = data[position:header_end].decode("latin-1").splitlines()
        count = points = None
        names = []
        flags = ""
        reading = False
        for line in header:
            if line.startswith("No. Variables:"):
                count = int(line.split(":")[1])
            elif line.startswith("No. Points:"):
                points = int(line.split(":")[1])
            elif line.startswith("Flags:"):
                flags = line.split(":")[1].strip()
            elif line.startswith("Variables:"):
                reading = True
            elif reading and line.startswith("\t"):
                names.append(line.split()[1].lower())
        if count is None or points is None or len(names) != count:
            raise MeasureError(f"{path}: garbled header")
        if "complex" in flags:
            raise MeasureError(f"{path}: complex data is not read here")
        start = header_end + len(b"Binary:\n")
        size = 8 * count * points
        if start + size > len(data):
            raise MeasureError(f"{path}: data cut short")
        values = struct.unpack(f"<{count * points}d", data[start:start + size])
        plots.append({name: list(values[index::count]) for index, name in enumerate(names)})
        position = start + size
    return plots


# NETLIST

THIN_DEVICE = re.compile(r"^sky130_fd_pr__(special_)?[np]fet_01v8(_lvt|_hvt)?$")


def spice_lines(path, root, seen=None):
    """Logical lines of a deck and its includes, continuation lines joined."""
    seen = set() if seen is None else seen
    if path in seen:
        return []
    seen.add(path)
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    joined = []
    with open(path) as handle:
        for raw in handle:
            line = raw.rstrip("\n")
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:]
            else:
                joined.append(line)
    result = []
    for line in joined:
        words = line.split()
        if words and words[0].lower() == ".include":
            target = words[1].strip("'\"")
            target = os.path.expandvars(target)
            if not os.path.isabs(target):
                local = os.path.join(os.path.dirname(path), target)
                target = local if os.path.isfile(local) else os.path.join(root, target)
            result.extend(spice_lines(target, root, seen))
        else:
            result.append(line)
    return result


def strip_comment(line):
    for marker in (" $ ", " ; ", "\t$ "):
        if marker in line:
            line = line.split(marker)[0]
    return line.strip()


def parse_netlist(lines):
    """(subcircuits {name: (ports, instances)}, top instances) with instances as (name, nodes, cell)."""
    subcircuits = {}
    top = []
    current = None
    control = False
    for raw in lines:
        line = strip_comment(raw)
        if not line or line.startswith("*"):
            continue
        lower = line.lower()
        if lower.startswith(".control"):
            control = True
            continue
        if lower.startswith(".endc"):
            control = False
            continue
        if control:
            continue
        words = lower.split()
        if words[0] == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            current = (words[1], ports, [])
            continue
        if words[0] == ".ends":
            if current is None:
                raise MeasureError(".ends without .subckt")
            subcircuits[current[0]] = (current[1], current[2])
            current = None
            continue
        if words[0].startswith("x"):
            positional = [word for word in words[1:] if "=" not in word]
            if len(positional) < 2:
                raise MeasureError(f"bad instance: {line}")
            instance = (words[0], positional[:-1], positional[-1])
            (current[2] if current else top).append(instance)
    if current is not None:
        raise MeasureError(f"subcircuit {current[0]} is not closed")
    return subcircuits, top


def thin_devices(subcircuits, top):
    """Every 1.8 V kit device as (path, [flattened node names])."""
    found = []

    def walk(instances, mapping, prefix, depth):
        if depth > 20:
            raise MeasureError("hierarchy too deep")
        for name, nodes, cell in instances:
            flat = [node if node in ("0", "gnd") else mapping.get(node, prefix + node) for node in nodes]
            if THIN_DEVICE.match(cell):
                found.append((prefix + name, flat))
            elif cell.startswith("sky130_fd_pr__"):
                continue
            elif cell in subcircuits:
                ports, children = subcircuits[cell]
                if len(ports) != len(nodes):
                    raise MeasureError(f"{prefix + name}: {len(nodes)} nodes for {len(ports)} ports of {cell}")
                walk(children, dict(zip(ports, flat)), prefix + name + ".", depth + 1)
            else:
                raise MeasureError(f"{prefix + name}: unknown cell {cell}")

    walk(top, {}, "", 0)
    return found


# The 1.8 V devices of the blocks on VPA: replica, buffer, filter, ladder, guard, the range mirror's
# output units under their cascodes, the bias sinks that feed VPA blocks, and the stacked FETs.
PA_SIDE_BLOCKS = ("xdut.xcore.xrep.", "xdut.xcore.xbuf.", "xdut.xcore.xfilt.", "xdut.xcore.xlad.",
                  "xdut.xcore.xguard.", "xpa.")
PA_SIDE_DEVICES = ("xdut.xcore.xrange.xn1", "xdut.xcore.xrange.xn2", "xdut.xcore.xrange.xn3",
                   "xdut.xcore.xrange.xn4", "xdut.xcore.xbias.xls", "xdut.xcore.xbias.xbuf",
                   "xdut.xcore.xbias.xpc", "xdut.xcore.xbias.xgd", "xdut.xcore.xbias.xfl")


def pa_side(devices):
    """The listed devices that sit on the PA supply's side; every named device must be there."""
    names = {name for name, _ in devices}
    missing = [name for name in PA_SIDE_DEVICES if name not in names]
    if missing:
        raise MeasureError(f"PA-side devices not found: {' '.join(missing)}")
    found = [device for device in devices if device[0] in PA_SIDE_DEVICES or device[0].startswith(PA_SIDE_BLOCKS)]
    if not any(name.startswith("xpa.") for name, _ in found):
        raise MeasureError("no stacked FET found")
    return found


def device_max_voltage(devices, plot):
    """Highest voltage between any two terminals of any listed device: (volts, device, time)."""
    time = plot.get("time")
    if time is None:
        raise MeasureError("no time vector")
    zero = [0.0] * len(time)
    worst = (-1.0, None, None)
    for name, nodes in devices:
        waves = []
        for node in nodes:
            if node == "0" or node == "gnd":
                waves.append(zero)
            elif f"v({node})" in plot:
                waves.append(plot[f"v({node})"])
            elif node in plot:
                waves.append(plot[node])
            else:
                raise MeasureError(f"{name}: node {node} not saved")
        for first in range(len(waves)):
            for second in range(first + 1, len(waves)):
                differences = [abs(a - b) for a, b in zip(waves[first], waves[second])]
                index = max(range(len(differences)), key=differences.__getitem__)
                if differences[index] > worst[0]:
                    worst = (differences[index], name, time[index])
    if worst[1] is None:
        raise MeasureError("no 1.8 V device found")
    return worst


# BENCHES

def figure(name, value):
    if value is None or math.isnan(value):
        raise MeasureError(f"{name}: no value")
    print(f"{name} = {value:.6g}")


def bench_function(folder):
    rows = read_rows(os.path.join(folder, "function.txt"), 3)
    for range_bit, code, current in rows:
        print(f"range {int(range_bit)} code {int(code):2d}: {current * 1e3:.4f} mA")
    figure("code_error_pct", code_error_pct(rows))


def staircase(time, code, signal, span=0.2e-6, share=1.0):
    """Mean of `signal` over `span` seconds ending at `share` of the time that each code is held."""
    if not len(time) == len(code) == len(signal):
        raise MeasureError("waveforms differ in length")
    if not 0 < share <= 1:
        raise MeasureError(f"read at {share} of the hold")
    levels = [int(round(value)) for value in code]
    starts, ends = {levels[0]: time[0]}, {}
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            ends[levels[index - 1]] = time[index - 1]
            starts[levels[index]] = time[index]
    ends[levels[-1]] = time[-1]
    means = {}
    for level, end in ends.items():
        stop = starts[level] + share * (end - starts[level])
        if stop - span < starts[level]:
            raise MeasureError(f"code {level}: held too briefly to read")
        t, values = window(time, signal, stop - span, stop)
        if len(values) < 2:
            raise MeasureError(f"code {level}: too few samples in its window")
        area = sum((t[i + 1] - t[i]) * (values[i + 1] + values[i]) / 2 for i in range(len(t) - 1))
        means[level] = area / (t[-1] - t[0])
    return means


def by_code(means, count):
    if sorted(means) != list(range(count)):
        raise MeasureError(f"codes held: {sorted(means)}, expected 0 to {count - 1}")
    return [means[code] for code in range(count)]


def bench_linearity(folder):
    currents, worst = [], {}
    for range_bit in (0, 1):
        header, columns = read_wrdata(os.path.join(folder, f"linearity_{range_bit}.txt"))
        time, vectors = complex_columns(header, columns)
        for name in ("code", "istack", "mc", "pcas", "unit", "cascode"):
            if name not in vectors:
                raise MeasureError(f"linearity_{range_bit}.txt: {name} missing")
        means = {name: by_code(staircase(time, vectors["code"], vectors[name]), CODES + 1)
                 for name in ("istack", "mc", "pcas", "unit", "cascode")}
        currents.append(means["istack"])
        for name in ("mc", "pcas"):
            worst[name] = min([worst.get(name, math.inf)] + means[name])
        # The array's headroom is least at full scale, where OUT sits highest.
        for name in ("unit", "cascode"):
            worst[name] = min(worst.get(name, math.inf), means[name][-1])
    low, high = currents
    dnl_low, inl_low = linearity(low)
    dnl_high, inl_high = linearity(high)
    figure("dnl_low_lsb", dnl_low)
    figure("inl_low_lsb", inl_low)
    figure("dnl_high_lsb", dnl_high)
    figure("inl_high_lsb", inl_high)
    figure("fs_low_ma", low[-1] * 1e3)
    figure("fs_high_ma", high[-1] * 1e3)
    figure("zero_low_ua", low[0] * 1e6)
    figure("zero_high_ua", high[0] * 1e6)
    figure("mc_margin_mv", worst["mc"] * 1e3)
    figure("pcas_margin_mv", worst["pcas"] * 1e3)
    figure("array_margin_mv", min(worst["unit"], worst["cascode"]) * 1e3)


DWELL_READS = (0.25, 0.5, 0.75, 1.0)


def dwell_changes(short, long):
    """Changes from the short read to the long one: (|DNL|, |INL| in LSB, full scale in %, worst code's DNL)."""
    dnl_short, inl_short = transfer_errors(short)
    dnl_long, inl_long = transfer_errors(long)
    dnl = max(abs(value) for value in dnl_long) - max(abs(value) for value in dnl_short)
    inl = max(abs(value) for value in inl_long) - max(abs(value) for value in inl_short)
    full_scale = (long[-1] / short[-1] - 1) * 100
    code = max(abs(b - a) for a, b in zip(dnl_short, dnl_long))
    return dnl, inl, full_scale, code


def bench_dwell(folder):
    """One long staircase a range, read at a quarter of each hold (CI's dwell) and at its end."""
    for range_bit, label in ((0, "low"), (1, "high")):
        header, columns = read_wrdata(os.path.join(folder, f"dwell_{range_bit}.txt"))
        time, vectors = complex_columns(header, columns)
        if "code" not in vectors or "istack" not in vectors:
            raise MeasureError(f"dwell_{range_bit}.txt: code or istack missing")
        reads = [by_code(staircase(time, vectors["code"], vectors["istack"], share=share), CODES + 1)
                 for share in DWELL_READS]
        for share, currents in zip(DWELL_READS, reads):
            dnl, inl = linearity(currents)
            print(f"{label} range, read at {share:.2f} of the hold: |DNL| {dnl:.4f} LSB, |INL| {inl:.4f} LSB, "
                  f"full scale {currents[-1] * 1e3:.5f} mA")
        dnl_short, inl_short = linearity(reads[0])
        dnl_long, inl_long = linearity(reads[-1])
        dnl, inl, full_scale, code = dwell_changes(reads[0], reads[-1])
        figure(f"dnl_{label}_short_lsb", dnl_short)
        figure(f"dnl_{label}_long_lsb", dnl_long)
        figure(f"inl_{label}_short_lsb", inl_short)
        figure(f"inl_{label}_long_lsb", inl_long)
        figure(f"fs_{label}_short_ma", reads[0][-1] * 1e3)
        figure(f"fs_{label}_long_ma", reads[-1][-1] * 1e3)
        figure(f"dnl_{label}_shift_lsb", abs(dnl))
        figure(f"inl_{label}_shift_lsb", abs(inl))
        figure(f"fs_{label}_shift_pct", abs(full_scale))
        figure(f"dnl_{label}_code_shift_lsb", code)


def bench_ripple(folder):
    for range_bit, label in ((0, "low"), (1, "high")):
        header, columns = read_wrdata(os.path.join(folder, f"ripple_{range_bit}.txt"))
        frequency, vectors = complex_columns(header, columns)
        gate, supply = vectors.get("v(vg1)"), vectors.get("v(vdda)")
        if gate is None or supply is None:
            raise MeasureError(f"ripple_{range_bit}.txt: v(vg1) or v(vdda) missing")
        ratio = [abs(g) / abs(s) for g, s in zip(gate, supply)]
        figure(f"rejection_{label}_db", rejection_db(frequency, ratio))


def bench_stack(folder):
    rows = read_rows(os.path.join(folder, "stack.txt"), 6)
    for choke, current, vds1, vds2, vds3, vpa in rows:
        print(f"choke {choke:g} Ohm, {current * 1e3:6.2f} mA: VDS {vds1:.3f} {vds2:.3f} {vds3:.3f} V of {vpa:.2f} V")

    # Both ends of the choke's range, each over the same sweep
    chokes = sorted(set(row[0] for row in rows))
    counts = set(sum(1 for row in rows if row[0] == choke) for choke in chokes)
    if len(chokes) < 2 or len(counts) != 1:
        raise MeasureError(f"stack.txt: {len(rows)} rows over chokes {chokes}, expected the same sweep at each end")
    for choke in chokes:
        print(f"choke {choke:g} Ohm: worst {vds_error_pct([row for row in rows if row[0] == choke]):.2f} %")
    figure("vds_error_pct", vds_error_pct(rows))


def loop_results(folder, loop, prefix=""):
    """{tag: (closes, margin, crossover, peak)} for every code of one loop's Tian runs."""
    runs = sorted(glob.glob(os.path.join(folder, f"{prefix}{loop}_*_v.txt")))
    if not runs:
        raise MeasureError(f"no {prefix}{loop} loop runs")
    results = {}
    for voltage_run in runs:
        tag = os.path.basename(voltage_run)[len(prefix) + len(loop) + 1:-6]
        frequency, voltage = complex_columns(*read_wrdata(voltage_run))
        frequency_i, current = complex_columns(*read_wrdata(voltage_run[:-6] + "_i.txt"))
        if frequency != frequency_i:
            raise MeasureError(f"{loop} {tag}: sweeps differ")
        if not {"vx", "ix"} <= set(voltage) or not {"vx", "ix"} <= set(current):
            raise MeasureError(f"{loop} {tag}: vx or ix missing")
        gain = tian_loop_gain(voltage["vx"], voltage["ix"], current["vx"], current["ix"])
        results[tag] = phase_margin(frequency, gain)
    return results


def fallback_points(log_path):
    """Tags of the codes whose operating point came from ngspice's transient fallback."""
    if not os.path.isfile(log_path):
        raise MeasureError(f"{log_path}: missing")
    tag, found = None, []
    with open(log_path, errors="replace") as handle:
        for line in handle:
            if line.startswith("operating point at "):
                tag = line.split()[-1]
            elif "Transient op started" in line:
                found.append(tag or "before the first code")
    return found


def bench_stability(folder):
    """Both loops at every code of both ranges, one run folder a range."""
    fallbacks = []
    results = {"buffer": {}, "replica": {}}
    for rangebit in (0, 1):
        part = os.path.join(folder, f"range{rangebit}")
        if not os.path.isdir(part):
            raise MeasureError(f"{part}: missing")
        fallbacks += fallback_points(os.path.join(part, "run.log"))
        for loop in results:
            found = loop_results(part, loop)
            if any(not tag.startswith(f"r{rangebit}_") for tag in found):
                raise MeasureError(f"{part}: {loop} runs of another range")
            results[loop].update(found)
    for loop in ("buffer", "replica"):
        margins = []
        for tag, (closes, margin, crossover, peak) in sorted(results[loop].items()):
            if closes:
                margins.append((margin, tag, crossover))
                if tag.endswith("_c0"):
                    print(f"{loop} loop at {tag}: closes, margin {margin:.1f} deg at {crossover / 1e3:.3g} kHz")
            else:
                print(f"{loop} loop at {tag}: open, peak loop gain {peak:.1f} dB")
        if not margins:
            raise MeasureError(f"the {loop} loop never closes")
        margin, tag, crossover = min(margins)
        print(f"{loop} loop: least margin at {tag}, crossover {crossover / 1e6:.3g} MHz; {len(margins)} of {len(results[loop])} codes close")
        figure(f"{loop}_pm_deg", margin)
        figure(f"{loop}_open_codes", len(results[loop]) - len(margins))
    # Each AC analysis solves its own operating point, so one code can count up to four times.
    if fallbacks:
        print(f"operating points from the transient fallback: {' '.join(fallbacks)}")
    figure("fallback_points", len(fallbacks))


def bench_stability_density(folder):
    """Margins of every code at the CI's 6 points a decade against 40 points a decade."""
    for loop in ("buffer", "replica"):
        coarse = loop_results(folder, loop, "coarse_")
        fine = loop_results(folder, loop, "fine_")
        if sorted(coarse) != sorted(fine):
            raise MeasureError(f"{loop}: the two sweeps hold different codes")
        shifts = []
        for tag in coarse:
            if coarse[tag][0] != fine[tag][0]:
                raise MeasureError(f"{loop} {tag}: the loop closes at one density only")
            if coarse[tag][0]:
                shifts.append((abs(fine[tag][1] - coarse[tag][1]), tag))
        if not shifts:
            raise MeasureError(f"the {loop} loop never closes")
        worst_coarse = min((coarse[tag][1], tag) for _, tag in shifts)
        worst_fine = min((fine[tag][1], tag) for _, tag in shifts)
        largest, largest_tag = max(shifts)
        tag = worst_coarse[1]
        print(f"{loop} loop: least margin {worst_coarse[0]:.2f} deg at {tag} with 6 a decade, "
              f"{fine[tag][1]:.2f} deg there with 40 a decade; least with 40 a decade "
              f"{worst_fine[0]:.2f} deg at {worst_fine[1]}; largest change {largest:.2f} deg at {largest_tag}")
        figure(f"{loop}_pm_coarse_deg", worst_coarse[0])
        figure(f"{loop}_pm_fine_deg", worst_fine[0])
        figure(f"{loop}_shift_deg", abs(fine[tag][1] - coarse[tag][1]))
        figure(f"{loop}_shift_largest_deg", largest)


def bench_settling(folder):
    header, columns = read_wrdata(os.path.join(folder, "settling.txt"))
    time, vectors = complex_columns(header, columns)
    current = vectors.get("istack")
    if current is None:
        raise MeasureError("settling.txt: istack missing")
    edges = read_rows(os.path.join(folder, "edges.txt"), 3)
    band = HIGH_FULL_SCALE_A / CODES
    worst = None
    for start, stop, label in edges:
        t, i = window(time, current, start, stop)
        settle = settle_time(t, i, start, band)
        print(f"edge at {start * 1e6:.1f} us ({'up' if label > 0 else 'down'}): {settle * 1e6:.3f} us")
        worst = settle if worst is None else max(worst, settle)
    figure("settle_us", worst * 1e6)


def bench_startup(folder, root):
    devices = ip_devices(folder, root)
    pa_devices = pa_side(devices)
    cases = read_rows(os.path.join(folder, "cases.txt"), 4)
    worst = worst_voltage = worst_pa = None
    for number, up_time, stop, range_bit in cases:
        header, columns = read_wrdata(os.path.join(folder, f"startup_{int(number)}.txt"))
        time, vectors = complex_columns(header, columns)
        current = vectors.get("istack")
        if current is None:
            raise MeasureError(f"startup_{int(number)}.txt: istack missing")
        band = (HIGH_FULL_SCALE_A if range_bit > 0.5 else LOW_FULL_SCALE_A) / CODES
        t, i = window(time, current, up_time, stop)
        settle = settle_time(t, i, up_time, band)
        print(f"case {int(number)}: {settle * 1e6:.3f} us after the later supply is up, final {i[-1] * 1e3:.3f} mA")
        worst = settle if worst is None else max(worst, settle)
        plot = read_raw(os.path.join(folder, f"startup_{int(number)}.raw"))[-1]
        volts, pa_volts = device_voltages(f"case {int(number)}", plot, devices, pa_devices)
        worst_voltage = volts if worst_voltage is None else max(worst_voltage, volts)
        worst_pa = pa_volts if worst_pa is None else max(worst_pa, pa_volts)
    figure("settle_us", worst * 1e6)
    figure("device_max_v", worst_voltage)
    figure("pa_device_max_v", worst_pa)


def ip_devices(folder, root):
    """The IP's 1.8 V devices and the stack's; the testbench's own code drivers are left out."""
    lines = spice_lines(os.path.join(folder, "run.sp"), root)
    subcircuits, top = parse_netlist(lines)
    return [device for device in thin_devices(subcircuits, top) if device[0].startswith(("xdut.", "xpa."))]


def device_voltages(name, plot, devices, pa_devices):
    """Print one case's worst device voltages and return (all devices, PA side)."""
    volts, device, at = device_max_voltage(devices, plot)
    pa_volts, pa_device, pa_at = device_max_voltage(pa_devices, plot)
    print(f"{name}: {volts:.4f} V across {device} at {at * 1e6:.1f} us; PA side {pa_volts:.4f} V across "
          f"{pa_device} at {pa_at * 1e6:.1f} us")
    return volts, pa_volts


def bench_powerup(folder, root):
    devices = ip_devices(folder, root)
    pa_devices = pa_side(devices)
    cases = read_named(os.path.join(folder, "cases.txt"))
    worst_voltage = worst_pa = worst_current = None
    for name, _ in cases:
        plots = read_raw(os.path.join(folder, f"{name}.raw"))
        plot = plots[-1]
        volts, pa_volts = device_voltages(name, plot, devices, pa_devices)
        current = plot.get("i(vstack)") or plot.get("vstack#branch")
        if current is None:
            raise MeasureError(f"{name}: stack current not saved")
        peak = max(abs(value) for value in current)
        print(f"{name}: stack peak {peak * 1e3:.3f} mA; {len(devices)} devices, {len(pa_devices)} on the PA side")
        worst_voltage = volts if worst_voltage is None else max(worst_voltage, volts)
        worst_pa = pa_volts if worst_pa is None else max(worst_pa, pa_volts)
        worst_current = peak if worst_current is None else max(worst_current, peak)
    figure("device_max_v", worst_voltage)
    figure("pa_device_max_v", worst_pa)
    figure("stack_peak_ma", worst_current * 1e3)


BENCHES = {
    "function": bench_function,
    "linearity": bench_linearity,
    "dwell": bench_dwell,
    "ripple": bench_ripple,
    "stack": bench_stack,
    "stability": bench_stability,
    "stability_density": bench_stability_density,
    "settling": bench_settling,
}

# Benches whose post-processing also reads the deck's netlist.
NETLIST_BENCHES = {
    "powerup": bench_powerup,
    "startup": bench_startup,
}


def main(argv):
    names = list(BENCHES) + list(NETLIST_BENCHES)
    if len(argv) != 2 or argv[1] not in names:
        print(f"usage: measure.py {{{'|'.join(names)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("measure.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        if argv[1] in NETLIST_BENCHES:
            NETLIST_BENCHES[argv[1]](folder, os.environ.get("ROOT", os.getcwd()))
        else:
            BENCHES[argv[1]](folder)
    except MeasureError as error:
        print(f"measure.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
