#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys

POWERS_DBM = (0, 3)
RANGES = ("low", "high")
SOURCE_OHM = 50.0
LATER_BY_S = 1.0e-6
SETTLED_MV = 0.2
PARALLEL = 2

TONE = re.compile(r"^alter @vrf\[sin\] = \[ 0 (\S+) 2\.4e9 10e-9 \]$", re.M)
TRAN = re.compile(r"^tran (\S+) (\S+) 0 (\S+)$", re.M)
WINDOW = re.compile(r"^meas tran driven avg (\S+) from=(\S+) to=(\S+)$", re.M)
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
SUFFIX = {"p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class RecordError(Exception):
    pass


# DECKS

def seconds(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([pnum]?)", text)
    if not match:
        raise RecordError(f"not a time: {text}")
    return float(match.group(1)) * SUFFIX[match.group(2)]


def emf_volts(dbm):
    """Source EMF into the rig's 50 Ohm for a power available in dBm."""
    return (8 * SOURCE_OHM * 1e-3 * 10 ** (dbm / 10)) ** 0.5


def one(pattern, text, what):
    found = pattern.findall(text)
    if len(found) != 1:
        raise RecordError(f"deck: {len(found)} {what} lines, expected one")
    return found[0]


def record_deck(text, dbm):
    """The CI deck at another power, run 1 us longer and read over a second, later window."""
    one(TONE, text, "tone")
    step, stop, limit = one(TRAN, text, "tran")
    vector, start, end = one(WINDOW, text, "window")
    start, end = seconds(start), seconds(end)
    if not start < end <= seconds(stop):
        raise RecordError("deck: the window is not inside the run")
    later_start, later_end = start + LATER_BY_S, end + LATER_BY_S
    text = TONE.sub(f"alter @vrf[sin] = [ 0 {emf_volts(dbm):.4f} 2.4e9 10e-9 ]", text)
    text = TRAN.sub(f"tran {step} {later_end:.4g} 0 {limit}", text)
    later = (f"meas tran later avg {vector} from={later_start:.4g} to={later_end:.4g}\n"
             "let later_change = 1000*(later - idle)\n"
             'echo "later_change_mv = $&later_change"\n')
    text = text.replace(".endc", later + ".endc", 1)
    return text, (start, end), (later_start, later_end)


# RESULTS

def figures(log):
    """Figures a run printed as name = number; the two changes must both be there."""
    values = {}
    for name, text in FIGURE.findall(log):
        try:
            value = float(text)
        except ValueError:
            raise RecordError(f"log: {name} is not a number: {text}")
        if not math.isfinite(value):
            raise RecordError(f"log: {name} is not finite")
        values[name] = value
    for name in ("vb_change_mv", "later_change_mv"):
        if name not in values:
            raise RecordError(f"log: no {name}")
    return values["vb_change_mv"], values["later_change_mv"]


def worst(results):
    """The case whose change in CI's window is largest in size, and the largest drift."""
    if not results:
        raise RecordError("no results")
    case = max(results, key=lambda name: abs(results[name][0]))
    drift = max(abs(later - early) for early, later in results.values())
    return case, drift


# RUNS

def run_cases(directory, header, netlist):
    jobs = []
    for range_name in RANGES:
        with open(f"benches/drive_{range_name}.sp") as handle:
            deck = handle.read()
        for dbm in POWERS_DBM:
            name = f"{range_name}_{dbm}dbm"
            text, window, later = record_deck(deck, dbm)
            folder = os.path.join(directory, name)
            os.makedirs(folder, exist_ok=True)
            lines = text.splitlines(keepends=True)
            with open(os.path.join(folder, "run.sp"), "w") as handle:
                handle.write(lines[0])
                handle.write(f".include {header}\n.include {netlist}\n")
                handle.writelines(lines[1:])
            with open(os.path.join(folder, ".spiceinit"), "w") as handle:
                handle.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                             f"set ngbehavior=hsa\nsetcs sourcepath = ( $sourcepath '{os.getcwd()}' )\n")
            jobs.append((name, folder, window, later))

    # Two ngspice processes at a time, each timed by its own resource usage.
    cpu, waiting, running = {}, list(jobs), {}
    while waiting or running:
        while waiting and len(running) < PARALLEL:
            name, folder, _, _ = waiting.pop(0)
            with open(os.path.join(folder, "run.log"), "w") as log:
                process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                           stderr=subprocess.STDOUT)
            running[process.pid] = (name, process)
        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        name, process = running.pop(pid)
        process.returncode = status
        if status != 0:
            raise RecordError(f"{name}: ngspice failed")
        cpu[name] = usage.ru_utime + usage.ru_stime

    results, lines = {}, []
    for name, folder, window, later in jobs:
        with open(os.path.join(folder, "run.log")) as handle:
            log = handle.read()
        if re.search(r"^Error", log, re.M):
            raise RecordError(f"{name}: ngspice error")
        early, late = figures(log)
        results[name] = (early, late)
        lines.append(f"{name} {window[0]:.4g} {window[1]:.4g} {early:.4f} "
                     f"{later[0]:.4g} {later[1]:.4g} {late:.4f} {cpu[name]:.1f}\n")
    with open(os.path.join(directory, "record.txt"), "w") as handle:
        handle.writelines(lines)
    return results, cpu


# DOCUMENT

def read_record(path):
    """Lines of record.txt: case, CI window, change, later window, change, CPU seconds."""
    if not os.path.isfile(path):
        raise RecordError(f"{path}: missing")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 8:
                raise RecordError(f"{path}:{number}: {len(fields)} fields, expected 8")
            try:
                values = [float(field) for field in fields[1:]]
            except ValueError:
                raise RecordError(f"{path}:{number}: not a number")
            if not all(math.isfinite(value) for value in values):
                raise RecordError(f"{path}:{number}: not finite")
            rows.append((fields[0], *values))
    if not rows:
        raise RecordError(f"{path}: empty")
    return rows


def document(directory, corners, commit):
    lines = [
        "# Drive record",
        "",
        "Generated by `make drive-record` (benches/drive_record.py), schematic with the extracted unit",
        f"array, commit {commit}. Each case is a CI drive testbench at code 63, run 1 us longer and",
        "read again over a later window. The shift is that of VB's average, as in CI. A case counts as",
        f"settled in CI's window when the two readings agree within {SETTLED_MV} mV.",
        "",
        "| Corner | Range | Power (dBm) | CI window (us) | Shift (mV) | Later window (us) | Shift (mV) | Drift (mV) | Settled | CPU (s) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in corners:
        for name, start, end, early, later_start, later_end, late, cpu in read_record(
                os.path.join(directory, corner, "record.txt")):
            range_name, power = name.split("_")
            drift = late - early
            lines.append(
                f"| {corner} | {range_name} | {'+3' if power == '3dbm' else '0'} "
                f"| {start * 1e6:.2f} to {end * 1e6:.2f} | {early:+.2f} "
                f"| {later_start * 1e6:.2f} to {later_end * 1e6:.2f} | {late:+.2f} | {drift:+.2f} "
                f"| {'yes' if abs(drift) <= SETTLED_MV else 'no'} | {cpu:.0f} |")
    return "\n".join(lines) + "\n"


def main():
    if len(sys.argv) == 5 and sys.argv[1] == "doc":
        directory, corners, output = sys.argv[2], sys.argv[3].split(","), sys.argv[4]
        commit = os.environ.get("COMMIT", "unknown")
        text = document(directory, corners, commit)
        with open(output, "w") as handle:
            handle.write(text)
        return
    directory = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (directory and header and netlist):
        raise RecordError("run under signoff sim: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST")
    results, cpu = run_cases(directory, header, netlist)
    for name, (early, late) in results.items():
        print(f"{name}_ci_mv = {early:.4f}")
        print(f"{name}_later_mv = {late:.4f}")
        print(f"{name}_cpu_s = {cpu[name]:.1f}")
    case, drift = worst(results)
    print(f"worst_drift_mv = {drift:.4f}")
    print(f"settled = {int(drift <= SETTLED_MV)}")


if __name__ == "__main__":
    try:
        main()
    except (RecordError, OSError) as error:
        print(f"drive_record: {error}", file=sys.stderr)
        sys.exit(1)
