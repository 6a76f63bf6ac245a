#!/usr/bin/env python3
import argparse
import csv
import os
import re
import string
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from datasheet_runs import CORNERS, DatasheetError, Run, fill_section  # noqa: E402
from values_table import value_records  # noqa: E402

SAMPLED = re.compile(r"^(?P<corner>\w+) sample (?P<sample>\d+)$")
STATISTIC = re.compile(r"^(?P<corner>\w+), (?P<statistic>[\w/]+) of (?P<count>\d+) samples$")


# CONFIGURATIONS

def load_rows(path, root=".", seen=None):
    """Rows of a configuration, those of its included file first; paths count from the project's root."""
    seen = set() if seen is None else seen
    path = os.path.join(root, path)
    if path in seen:
        raise DatasheetError(f"{path}: included twice")
    seen.add(path)
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: missing")
    with open(path, "rb") as handle:
        try:
            config = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{path}: {error}")
    rows = load_rows(config["include"], root, seen) if "include" in config else []
    for row in config.get("spec", []):
        if "name" not in row or "figure" not in row:
            raise DatasheetError(f"{path}: a row without a name or figure")
        if "min" not in row and "max" not in row:
            raise DatasheetError(f"{path}: row {row['name']} has no bound")
        rows.append(row)
    return rows


def all_rows(paths, root="."):
    rows, names = [], set()
    for path in paths:
        for row in load_rows(path, root):
            if row["name"] in names:
                raise DatasheetError(f"row {row['name']} is in two configurations")
            names.add(row["name"])
            rows.append(row)
    return rows


def limit_words(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    words = ", ".join(parts)
    return words + ", stretch" if row.get("stretch") else words


def margin(row, value):
    """Distance inside the row's bounds; the least is the worst."""
    found = []
    if "min" in row:
        found.append(value - row["min"])
    if "max" in row:
        found.append(row["max"] - value)
    return min(found)


# VALUES

def read_values(path):
    """(row, where, value, netlist) of one values.csv."""
    return [(row, where, value, netlist) for row, where, value, _unit, netlist in value_records(path, DatasheetError)]


def split_where(where):
    """(corner, sample, statistic) of a values.csv place."""
    match = SAMPLED.match(where)
    if match:
        return match["corner"], int(match["sample"]), None
    match = STATISTIC.match(where)
    if match:
        return match["corner"], None, f"{match['statistic']} of {match['count']} samples"
    if re.fullmatch(r"\w+", where):
        return where, None, None
    raise DatasheetError(f"place '{where}' is neither a corner nor a sample")


class Entry:
    """A row's figure at one corner, from one run."""

    def __init__(self, value, run, netlist, note=""):
        self.value, self.run, self.netlist, self.note = value, run, netlist, note


def collect(rows, runs, outside=None):
    """{(row, corner): Entry}, the worst sample where a row has samples.

    A value at a corner that the row does not name (a run with --corner) is left out and listed
    in `outside`.
    """
    by_name = {row["name"]: row for row in rows}
    outside = [] if outside is None else outside
    entries = {}
    for run in runs:
        grouped = {}
        for name, where, value, netlist in read_values(os.path.join(run.folder, "spec", "values.csv")):
            if name not in by_name:
                raise DatasheetError(f"{run.folder}: row {name} is in no configuration given")
            corner, sample, statistic = split_where(where)
            grouped.setdefault((name, corner), []).append((value, sample, statistic, netlist))
        for (name, corner), found in grouped.items():
            if (name, corner) in entries:
                raise DatasheetError(f"row {name} at {corner} is in {entries[(name, corner)].run.folder} and {run.folder}")
            row = by_name[name]
            if "corners" in row and corner not in row["corners"]:
                outside.append(f"{name} at {corner}")
                continue
            samples = [item for item in found if item[1] is not None]
            if samples:
                if len(samples) != len(found):
                    raise DatasheetError(f"{run.folder}: row {name} at {corner} mixes samples and nominal devices")
                value, sample, _, netlist = min(samples, key=lambda item: margin(row, item[0]))
                note = f"worst of {len(samples)} samples (sample {sample})"
            elif len(found) == 1:
                value, _, statistic, netlist = found[0]
                note = statistic or "nominal devices"
            else:
                raise DatasheetError(f"{run.folder}: row {name} has {len(found)} values at {corner}")
            entries[(name, corner)] = Entry(value, run, netlist, note)
    return entries


# TABLE

def number(value, row):
    """Five digits, or more where five would round onto a bound."""
    text = f"{value:.5g}"
    bounds = [row[key] for key in ("min", "max") if key in row]
    if float(text) in bounds and value not in bounds:
        text = f"{value:.9g}"
    return text


def table(rows, runs, entries, corners=CORNERS):
    letters = {run.folder: letter for run, letter in zip(runs, string.ascii_uppercase)}
    if len(runs) > len(letters):
        raise DatasheetError("more runs than letters")
    lines = [
        "| Row | Unit | Limit | " + " | ".join(corners) + " | Devices | View |",
        "|---" * (len(corners) + 5) + "|",
    ]
    missing = []
    for row in rows:
        cells, notes, views = [], [], []
        for corner in corners:
            entry = entries.get((row["name"], corner))
            if entry is None:
                if "corners" in row and corner not in row["corners"]:
                    cells.append("not a row corner")
                else:
                    cells.append("not run")
                    missing.append(f"{row['name']} at {corner}")
                continue
            cells.append(f"{number(entry.value, row)} ({letters[entry.run.folder]})")
            bench = row["figure"].split(".")[0]
            for items, item in ((notes, re.sub(r" \(sample \d+\)", "", entry.note)), (views, entry.run.view(bench, entry.netlist))):
                if item not in items:
                    items.append(item)
        about = (row.get("about") or row["name"]).replace("|", r"\|")
        lines.append(f"| {about} | {row.get('unit', '')} | {limit_words(row)} | " + " | ".join(cells)
                     + f" | {'; '.join(notes)} | {'; '.join(views)} |")
    legend = []
    for run in runs:
        benches = "; ".join(run.describe(bench) for bench in run.points)
        legend.append(f"- ({letters[run.folder]}) `{run.stamp['command']}`, {run.commit_words()}: {benches}.")
    return lines, legend, missing


def sample_words(rows, entries):
    words = []
    for row in rows:
        for corner in CORNERS:
            entry = entries.get((row["name"], corner))
            if entry and "sample " in entry.note:
                words.append(f"{row['name']} at {corner}: {entry.note}")
    return words


def main(argv):
    parser = argparse.ArgumentParser(prog="datasheet_table.py")
    parser.add_argument("--config", action="append", required=True, help="a signoff configuration, its included limits read too")
    parser.add_argument("--run", action="append", required=True, help="a stamped signoff output folder")
    parser.add_argument("--datasheet", required=True, help="the datasheet whose results section is rewritten")
    args = parser.parse_args(argv[1:])
    try:
        rows = all_rows(args.config)
        runs = [Run(folder) for folder in args.run]
        outside = []
        entries = collect(rows, runs, outside)
        lines, legend, missing = table(rows, runs, entries)
        worst = sample_words(rows, entries)
        text = ["Written by `scripts/datasheet/datasheet_table.py` (`make datasheet`) from the runs listed below it.", ""]
        text += lines + ["", "Runs:", ""] + legend
        if worst:
            text += ["", "Worst samples: " + "; ".join(worst) + "."]
        fill_section(args.datasheet, "results", text)
    except DatasheetError as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    if outside:
        print(f"datasheet_table: left out, outside their rows' corners: {', '.join(outside)}")
    print(f"datasheet_table: {len(rows)} rows from {len(runs)} runs, {len(missing)} row corners not run")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
