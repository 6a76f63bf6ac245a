import csv
import math
import os

COLUMNS = {"row", "where", "value", "unit", "netlist"}


def value_records(path, error):
    """(row, where, value, unit, netlist) of each line of a signoff values.csv; `error` is raised."""
    if not os.path.isfile(path):
        raise error(f"{path}: missing")
    records = []
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not COLUMNS <= set(reader.fieldnames):
            raise error(f"{path}: not a values table")
        for number, record in enumerate(reader, 2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise error(f"{path}:{number}: not a number: {record['value']}")
            if math.isnan(value) or math.isinf(value):
                raise error(f"{path}:{number}: not finite")
            records.append((record["row"], record["where"], value, record["unit"] or "", record["netlist"]))
    if not records:
        raise error(f"{path}: empty")
    return records
