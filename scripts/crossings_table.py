#!/usr/bin/env python3
import os
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from values_table import value_records  # noqa: E402

BLOCKS = {
    "dac": "unit_array, steer_switch",
    "decoder": "thermo_decoder",
    "range": "range_mirror",
    "bias": "bias_mirrors",
    "replica": "replica",
    "buffer": "buffer",
    "function": "whole circuit",
    "stack": "whole circuit",
    "settling": "whole circuit",
    "powerup": "whole circuit",
    "stability": "whole circuit",
}


class TableError(Exception):
    pass


# CONFIGURATION

def load_config(path):
    """Rows and crossings of a configuration and the files it includes."""
    if not os.path.isfile(path):
        raise TableError(f"{path}: missing")
    with open(path, "rb") as handle:
        try:
            config = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise TableError(f"{path}: {error}")
    rows = {row["name"]: row for row in config.get("spec", [])}
    benches = [bench["name"] for bench in config.get("bench", [])]
    crossings = [corner["name"] for corner in config.get("corner", [])]
    if "include" in config:
        # Included paths count from the project's root, where make runs.
        included, _, _ = load_config(config["include"])
        rows.update(included)
    return rows, benches, crossings


def block_of(bench):
    prefix = bench.split("_")[0]
    if prefix not in BLOCKS:
        raise TableError(f"no block for testbench {bench}")
    return BLOCKS[prefix]


# VALUES

def read_values(path):
    return {(row, where): (value, unit, netlist)
            for row, where, value, unit, netlist in value_records(path, TableError)}


def judge(row, value):
    low, high = row.get("min"), row.get("max")
    if low is None and high is None:
        raise TableError(f"row {row['name']} has no bound")
    met = (low is None or value >= low) and (high is None or value <= high)
    parts = []
    if low is not None:
        parts.append(f"at least {low:g}")
    if high is not None:
        parts.append(f"at most {high:g}")
    return ", ".join(parts), "met" if met else "missed"


# TABLE

def table(rows, benches, crossings, values):
    """One line a row and crossing, in testbench order; a pair with no value fails.

    A row that names its own corners (the typical-only function row) is no crossing row.
    """
    lines = []
    misses = 0
    for bench in benches:
        block = block_of(bench)
        for name, row in rows.items():
            if row["figure"].split(".")[0] != bench or "corners" in row:
                continue
            for crossing in crossings:
                if (name, crossing) not in values:
                    raise TableError(f"no value of row {name} at {crossing}")
                value, unit, netlist = values[(name, crossing)]
                limit, result = judge(row, value)
                misses += result == "missed"
                lines.append(f"| {block} | {bench} | {crossing} | {row['figure']} | {value:.4g} {unit} | {limit} | {result}, {netlist} |")
    if not lines:
        raise TableError("no row of any testbench")
    return lines, misses


def main(argv):
    if len(argv) != 5:
        raise TableError("usage: crossings_table.py CONFIG VALUES_CSV COMMIT OUTPUT")
    config, values_path, commit, output = argv[1:]
    rows, benches, crossings = load_config(config)
    lines, misses = table(rows, benches, ["ss_cold"] + crossings, read_values(values_path))
    text = [
        "# Crossings",
        "",
        f"Written by scripts/crossings_table.py from `make crossings` at commit {commit}: each block's shortest",
        "testbench and the whole-circuit function, stack, settling, power-up and stability testbenches, at",
        "ss_cold (slow and cold at both low supplies) and at the crossings of benches/crossings.toml. A block",
        "row's bound is the block's",
        "share of a row of the specification or of the project, as the configuration gives it. The last",
        "word of a result is the view that signoff names: 'schematic' while any block of the run is a",
        "schematic. The unit array is the extracted layout in every run that holds it.",
        "",
        "| Block | Testbench | Crossing | Figure | Value | Limit | Result |",
        "|---|---|---|---|---|---|---|",
    ] + lines + ["", f"{misses} of {len(lines)} results missed."]
    if misses:
        text.append("The note on the crossings gives the cause of each miss.")
    with open(output, "w") as handle:
        handle.write("\n".join(text) + "\n")
    print(f"crossings: {len(lines)} results, {misses} missed")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except TableError as error:
        print(f"crossings_table: {error}", file=sys.stderr)
        sys.exit(1)
