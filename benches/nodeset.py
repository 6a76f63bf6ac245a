#!/usr/bin/env python3
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

# Internal nodes that a device model adds, such as the body network of a kit MOSFET.
DEVICE_NODE = re.compile(r"#[a-z]+$")


def code_ends(plot, count):
    """Index of the last point at which each code 0 to count - 1 is held in the v(vcode) wave."""
    code = plot.get("v(vcode)")
    if code is None:
        raise measure.MeasureError("v(vcode) not saved")
    ends = {}
    for index, value in enumerate(code):
        ends[int(round(value))] = index
    if sorted(ends) != list(range(count)):
        raise measure.MeasureError(f"codes held: {sorted(ends)}, expected 0 to {count - 1}")
    return [ends[level] for level in range(count)]


def nodeset_lines(plot, index, skip=()):
    """One .nodeset line for every circuit node of the plot at one point, except those in skip."""
    lines = []
    for name, values in plot.items():
        if not (name.startswith("v(") and name.endswith(")")):
            continue
        node = name[2:-1]
        if DEVICE_NODE.search(node) or node in skip:
            continue
        value = values[index]
        if value != value or abs(value) > 100:
            raise measure.MeasureError(f"{name}: {value} V is no circuit state")
        lines.append(f".nodeset v({node})={value:.9g}")
    if not lines:
        raise measure.MeasureError("no node voltages")
    return lines


def main(argv):
    if len(argv) < 3:
        print("usage: nodeset.py STAIRCASE.raw FOLDER [NODE ...]", file=sys.stderr)
        return 2
    try:
        plot = measure.read_raw(argv[1])[-1]
        files = {}
        for code, index in enumerate(code_ends(plot, measure.CODES + 1)):
            files[code] = nodeset_lines(plot, index, set(argv[3:]))
    except measure.MeasureError as error:
        print(f"nodeset.py: {error}", file=sys.stderr)
        return 1
    for code, lines in files.items():
        with open(os.path.join(argv[2], f"nodeset_{code}.spice"), "w") as handle:
            handle.write("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
