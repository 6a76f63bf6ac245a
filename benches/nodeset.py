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


def node_states(plot, indices, skip=()):
    """[(node, [voltage at each index])] for every circuit node of the plot, except those in skip."""
    states = []
    for name, values in plot.items():
        if not (name.startswith("v(") and name.endswith(")")):
            continue
        node = name[2:-1]
        if DEVICE_NODE.search(node) or node in skip:
            continue
        picked = [values[index] for index in indices]
        for value in picked:
            if value != value or abs(value) > 100:
                raise measure.MeasureError(f"{name}: {value} V is no circuit state")
        states.append((node, picked))
    if not states:
        raise measure.MeasureError("no node voltages")
    return states


def nodeset_deck(states):
    """Deck lines: one parameter a node, at the first code's state, and a nodeset on it."""
    lines = [f".param nodeset_{number} = {values[0]:.9g}" for number, (_, values) in enumerate(states)]
    lines += [f".nodeset v({node})={{nodeset_{number}}}" for number, (node, _) in enumerate(states)]
    return lines


def state_vectors(states):
    """Control lines that hold every node's state at each code as a vector, state_N[code]."""
    # ngspice cuts a control line at about a thousand characters, so each value has a line.
    lines = []
    for number, (_, values) in enumerate(states):
        lines.append(f"let state_{number} = vector({len(values)})")
        lines += [f"let state_{number}[{code}] = {value:.9g}" for code, value in enumerate(values)]
    return lines


def state_alter(states):
    """Control lines that set every nodeset parameter to its node's state at code const.code."""
    lines = []
    for number in range(len(states)):
        lines.append(f"let state = const.state_{number}[const.code]")
        lines.append(f"alterparam nodeset_{number} = $&state")
    return lines


def main(argv):
    if len(argv) < 3:
        print("usage: nodeset.py STAIRCASE.raw FOLDER [NODE ...]", file=sys.stderr)
        return 2
    try:
        plot = measure.read_raw(argv[1])[-1]
        states = node_states(plot, code_ends(plot, measure.CODES + 1), set(argv[3:]))
    except measure.MeasureError as error:
        print(f"nodeset.py: {error}", file=sys.stderr)
        return 1
    files = {"nodesets.spice": nodeset_deck(states), "nodeset_states.control": state_vectors(states),
             "nodeset_alter.control": state_alter(states)}
    for name, lines in files.items():
        with open(os.path.join(argv[2], name), "w") as handle:
            handle.write("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
