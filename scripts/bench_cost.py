#!/usr/bin/env python3
import argparse
import os
import signal
import sys
import time

TICKS = os.sysconf("SC_CLK_TCK")


class CostError(Exception):
    pass


# SAMPLING

def process_cpu(pid):
    """(CPU seconds, start tick, working directory) of one process, or None once it is gone."""
    try:
        with open(f"/proc/{pid}/stat") as handle:
            text = handle.read()
        cwd = os.readlink(f"/proc/{pid}/cwd")
    except (FileNotFoundError, ProcessLookupError, PermissionError):
        return None
    fields = text[text.rindex(")") + 2:].split()
    utime, stime, start = int(fields[11]), int(fields[12]), int(fields[19])
    return (utime + stime) / TICKS, start, cwd


def alive(pid):
    """False once the process has ended, a zombie included."""
    try:
        with open(f"/proc/{pid}/stat") as handle:
            text = handle.read()
    except (FileNotFoundError, ProcessLookupError):
        return False
    return text[text.rindex(")") + 2:].split()[0] != "Z"


def under(path, folder):
    return path == folder or path.startswith(folder + os.sep)


def sample(folder, out, interval, watch):
    """Append one line a process and second: CPU seconds, pid, start tick, working directory."""
    folder = os.path.realpath(folder)
    stop = []
    signal.signal(signal.SIGTERM, lambda *_: stop.append(True))
    signal.signal(signal.SIGINT, lambda *_: stop.append(True))
    with open(out, "a") as handle:
        while not stop:
            for name in os.listdir("/proc"):
                if not name.isdigit():
                    continue
                found = process_cpu(int(name))
                if found and under(found[2], folder):
                    handle.write(f"{found[0]:.2f} {name} {found[1]} {found[2]}\n")
            handle.flush()
            if watch and not alive(watch):
                break
            time.sleep(interval)


# TABLE

def read_samples(path):
    """{(pid, start): (CPU seconds, working directory)}, the last reading of each process."""
    if not os.path.isfile(path):
        raise CostError(f"{path}: missing")
    processes = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.rstrip("\n").split(" ", 3)
            if not line.strip():
                continue
            if len(fields) != 4 or not fields[3]:
                raise CostError(f"{path}:{number}: expected CPU seconds, pid, start and folder")
            try:
                seconds, pid, start = float(fields[0]), int(fields[1]), int(fields[2])
            except ValueError:
                raise CostError(f"{path}:{number}: not a number")
            if seconds < 0 or seconds != seconds:
                raise CostError(f"{path}:{number}: bad CPU time {fields[0]}")
            key = (pid, start)
            if key not in processes or seconds >= processes[key][0]:
                processes[key] = (seconds, fields[3])
    if not processes:
        raise CostError(f"{path}: no processes")
    return processes


def bench_of(cwd, folder):
    """(testbench, run) of a working directory under signoff's build folder.

    A bench's runs sit in CONFIG/spec/BENCH/RUN, with RUN the corner and sample; any other
    folder of a configuration (extraction, DRC, LVS) counts as a testbench of its own.
    """
    folder = os.path.realpath(folder)
    if not under(cwd, folder):
        raise CostError(f"{cwd} is not under {folder}")
    parts = os.path.relpath(cwd, folder).split(os.sep)
    if parts == ["."]:
        return "(build folder)", "."
    if len(parts) >= 4 and parts[1] == "spec":
        return f"{parts[0]}/{parts[2]}", parts[3]
    return "/".join(parts[:2]), "/".join(parts[:2])


def costs(processes, folder):
    """{testbench: (CPU seconds, {run: CPU seconds}, longest process in CPU seconds)}."""
    result = {}
    for (_pid, _start), (seconds, cwd) in processes.items():
        bench, run = bench_of(cwd, folder)
        total, runs, longest = result.get(bench, (0.0, {}, 0.0))
        runs[run] = runs.get(run, 0.0) + seconds
        result[bench] = (total + seconds, runs, max(longest, seconds))
    return result


def table(processes, folder):
    lines = ["| Testbench | Runs | CPU minutes | Largest run (CPU min) | Longest process (CPU min) |",
             "|---|---|---|---|---|"]
    found = costs(processes, folder)
    whole = 0.0
    for bench, (total, runs, longest) in sorted(found.items(), key=lambda item: -item[1][0]):
        whole += total
        lines.append(f"| {bench} | {len(runs)} | {total / 60:.1f} | {max(runs.values()) / 60:.2f} | {longest / 60:.2f} |")
    lines.append(f"| all | {sum(len(runs) for _, runs, _ in found.values())} | {whole / 60:.1f} | | |")
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description="CPU time of each testbench in a sign-off run, read from /proc")
    commands = parser.add_subparsers(dest="command", required=True)
    sampler = commands.add_parser("sample", help="record every process working under FOLDER once a second")
    sampler.add_argument("folder")
    sampler.add_argument("out")
    # The stability testbench runs 128 ngspice processes of about 2 s a corner, and each loses up
    # to one interval of CPU time after its last reading, so the default interval is short.
    sampler.add_argument("--interval", type=float, default=0.2, help="seconds between readings")
    sampler.add_argument("--while-pid", type=int, default=0, help="stop once this process has ended")
    tabler = commands.add_parser("table", help="sum the recorded CPU time per testbench")
    tabler.add_argument("samples")
    tabler.add_argument("folder")
    args = parser.parse_args(argv[1:])
    try:
        if args.command == "sample":
            if not os.path.isdir(args.folder):
                raise CostError(f"{args.folder}: no such folder")
            sample(args.folder, args.out, args.interval, args.while_pid)
        else:
            print(table(read_samples(args.samples), args.folder))
    except CostError as error:
        print(f"bench_cost.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
