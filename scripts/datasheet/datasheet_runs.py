#!/usr/bin/env python3
import os
import re
import subprocess
import sys

STAMP = "datasheet_run.txt"
CORNERS = ("tt", "ss_cold", "ff_hot")
OWN_VIEWS = {"model": "model", "logic": "RTL", "flow": "routed decoder"}  # benches whose figure is not a SPICE result
SAMPLE = re.compile(r"^(?P<corner>\w+?)_sample_(?P<sample>\d+)$")
EXTRACTED = re.compile(r"^\* (\w+), extracted by ")


class DatasheetError(Exception):
    pass


# COMMITS

def git(*args, strip=True):
    result = subprocess.run(["git", *args], capture_output=True, text=True)
    if result.returncode != 0:
        raise DatasheetError(f"git {' '.join(args)}: {result.stderr.strip() or 'failed'}")
    return result.stdout.strip() if strip else result.stdout


def checked_commit(commit=None):
    """Short hash of a commit that git knows, HEAD by default."""
    name = git("rev-parse", "--short", commit or "HEAD")
    git("cat-file", "-e", f"{name}^{{commit}}")
    return name


# Changes here never reach a simulation, so they leave a run's commit standing.
OUTSIDE_RUNS = ("doc/", "tests/", "scripts/datasheet/")


def tree_is_clean():
    changed = [line[3:] for line in git("status", "--porcelain", "--untracked-files=no", strip=False).splitlines()]
    return all(path.startswith(OUTSIDE_RUNS) for path in changed)


def stamp(folder, command, commit=None):
    """Write the commit and command of a finished run into its folder."""
    if not os.path.isdir(os.path.join(folder, "spec")):
        raise DatasheetError(f"{folder}: no spec folder, so no finished run")
    name = checked_commit(commit)
    if name != checked_commit():
        state = "given"
    else:
        state = "clean" if tree_is_clean() else "modified"
    with open(os.path.join(folder, STAMP), "w") as handle:
        handle.write(f"commit {name}\ntree {state}\ncommand {command}\n")
    return name


def read_stamp(folder):
    path = os.path.join(folder, STAMP)
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: missing, so the run has no commit")
    fields = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            key, _, value = line.strip().partition(" ")
            if key not in ("commit", "tree", "command") or not value:
                raise DatasheetError(f"{path}:{number}: unreadable line")
            fields[key] = value
    missing = {"commit", "tree", "command"} - set(fields)
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(sorted(missing))}")
    if fields["tree"] not in ("clean", "modified", "given"):
        raise DatasheetError(f"{path}: tree is {fields['tree']}")
    return fields


# RUN FOLDERS

def split_point(name):
    """(corner, sample) of a run's point folder; sample is None on nominal devices."""
    match = SAMPLE.match(name)
    if match:
        return match["corner"], int(match["sample"])
    if not re.fullmatch(r"\w+", name):
        raise DatasheetError(f"point folder {name}: not a corner or a sample")
    return name, None


def extracted_cells(point):
    found = set()
    for name in sorted(os.listdir(point)):
        if not name.endswith(".spice"):
            continue
        with open(os.path.join(point, name), errors="replace") as handle:
            for line in handle:
                match = EXTRACTED.match(line)
                if match:
                    found.add(match[1])
    return found


class Run:
    """One signoff output folder: its commit, and what each bench ran at each corner."""

    def __init__(self, folder):
        self.folder = folder.rstrip("/")
        self.stamp = read_stamp(folder)
        spec = os.path.join(folder, "spec")
        self.points = {}
        self.extracted = {}
        for bench in sorted(os.listdir(spec)):
            path = os.path.join(spec, bench)
            if not os.path.isdir(path):
                continue
            for point in sorted(os.listdir(path)):
                if not os.path.isdir(os.path.join(path, point)):
                    continue
                corner, sample = split_point(point)
                self.points.setdefault(bench, {}).setdefault(corner, []).append(sample)
                self.extracted.setdefault(bench, set()).update(extracted_cells(os.path.join(path, point)))
        if not self.points:
            raise DatasheetError(f"{folder}: no bench ran")

    @property
    def commit(self):
        return self.stamp["commit"]

    def commit_words(self):
        words = f"commit {self.commit}"
        if self.stamp["tree"] == "modified":
            words += " with uncommitted changes"
        return words

    def samples(self, bench, corner):
        """Sample numbers of a bench at a corner; an empty list means nominal devices only."""
        found = self.points.get(bench, {}).get(corner)
        if found is None:
            raise DatasheetError(f"{self.folder}: {bench} did not run at {corner}")
        return sorted(sample for sample in found if sample is not None)

    def view(self, bench, netlist="schematic"):
        """Which netlist a bench simulated: the model, an extracted layout or the schematic."""
        if bench in OWN_VIEWS:
            return OWN_VIEWS[bench]
        if netlist == "layout":
            return "extracted layout"
        cells = sorted(self.extracted.get(bench, ()))
        if cells:
            return f"schematic, {', '.join(cells)} extracted"
        return "schematic"

    def describe(self, bench):
        parts = []
        order = sorted(self.points[bench], key=lambda corner: (CORNERS + (corner,)).index(corner))
        for corner in order:
            found = self.points[bench][corner]
            count = sum(sample is not None for sample in found)
            kinds = ["nominal"] * (None in found) + [f"{count} samples"] * bool(count)
            parts.append(f"{corner} {' and '.join(kinds)}")
        return f"{bench} at {', '.join(parts)}"


def point_folder(run, bench, corner, sample=None):
    name = corner if sample is None else f"{corner}_sample_{sample}"
    path = os.path.join(run.folder, "spec", bench, name)
    if not os.path.isdir(path):
        raise DatasheetError(f"{path}: missing")
    return path


# DATASHEET SECTIONS

def fill_section(path, name, lines):
    """Replace the text between the section's BEGIN and END comments."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: missing")
    with open(path) as handle:
        text = handle.read()
    begin, end = f"<!-- BEGIN {name} -->", f"<!-- END {name} -->"
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise DatasheetError(f"{path}: no single section {name}")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    with open(path, "w") as handle:
        handle.write(head + begin + "\n" + "\n".join(lines) + "\n" + end + tail)


def main(argv):
    if len(argv) < 4 or argv[1] != "stamp":
        print("usage: datasheet_runs.py stamp FOLDER [--commit HASH] COMMAND...", file=sys.stderr)
        return 2
    folder, words = argv[2], argv[3:]
    commit = None
    if words[:1] == ["--commit"]:
        if len(words) < 3:
            print("datasheet_runs: --commit needs a hash and a command", file=sys.stderr)
            return 2
        commit, words = words[1], words[2:]
    try:
        name = stamp(folder, " ".join(words), commit)
    except DatasheetError as error:
        print(f"datasheet_runs: {error}", file=sys.stderr)
        return 1
    print(f"{folder}: commit {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
