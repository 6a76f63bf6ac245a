#!/usr/bin/env python3
import os
import re
import sys

FIGURE = re.compile(r"^(\w+) = (\S+)$")
RUN = re.compile(r"^(\w+?)_sample_(\d+)$")
# Figure of measure.py dwell, with RANGE for low or high, and its words in the table.
ROWS = (("dnl_RANGE_shift_lsb", "largest \\|DNL\\|", "LSB"), ("inl_RANGE_shift_lsb", "largest \\|INL\\|", "LSB"),
        ("fs_RANGE_shift_pct", "full scale", "%"), ("dnl_RANGE_code_shift_lsb", "DNL of one code", "LSB"))


class DwellError(Exception):
    pass


def read_figures(path):
    if not os.path.isfile(path):
        raise DwellError(f"{path}: missing")
    figures = {}
    with open(path) as handle:
        for line in handle:
            found = FIGURE.match(line.strip())
            if found:
                try:
                    figures[found.group(1)] = float(found.group(2))
                except ValueError:
                    raise DwellError(f"{path}: {found.group(1)} is not a number")
    return figures


def worst_changes(folder):
    """{corner: {(range, row): (largest change, sample)}} over every sample run in the folder."""
    if not os.path.isdir(folder):
        raise DwellError(f"{folder}: missing")
    result, counts = {}, {}
    for name in sorted(os.listdir(folder)):
        run = RUN.match(name)
        if not run:
            continue
        corner, sample = run.group(1), int(run.group(2))
        figures = read_figures(os.path.join(folder, name, "post.log"))
        counts[corner] = counts.get(corner, 0) + 1
        for label in ("low", "high"):
            for row, _, _ in ROWS:
                key = row.replace("RANGE", label)
                if key not in figures:
                    raise DwellError(f"{name}: {key} missing")
                worst = result.setdefault(corner, {}).get(key)
                if worst is None or figures[key] > worst[0]:
                    result[corner][key] = (figures[key], sample)
    if not result:
        raise DwellError(f"{folder}: no sample runs")
    return result, counts


def table(result, counts):
    lines = ["| Corner | Samples | Range | Change of | Largest change | Sample |", "|---|---|---|---|---|---|"]
    for corner in sorted(result):
        for label in ("low", "high"):
            for row, words, unit in ROWS:
                value, sample = result[corner][row.replace("RANGE", label)]
                lines.append(f"| {corner} | {counts[corner]} | {label} | {words} | {value:.4f} {unit} | {sample} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        print("usage: dwell_table.py RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        print(table(*worst_changes(argv[1])))
    except DwellError as error:
        print(f"dwell_table.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
