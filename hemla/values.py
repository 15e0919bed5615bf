"""Figures from the values.csv that signoff sim leaves"""

import csv
from pathlib import Path

from hemla.ngspice import MeasurementError

COLUMNS = {"row", "where", "value", "netlist"}


def read_values(path, rows):
    """{where: {row: value}} for the named rows, and the set of netlist views they ran on."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    table, views = {}, set()
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not COLUMNS <= set(reader.fieldnames):
            raise MeasurementError(f"{path} has no row, where, value and netlist columns")
        for line in reader:
            if line["row"] not in rows:
                continue
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise MeasurementError(f"{path}: {line['row']} at {line['where']} is not a number: {line['value']!r}")
            table.setdefault(line["where"], {})[line["row"]] = value
            views.add(line["netlist"])
    return table, views
