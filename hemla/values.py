"""Figures from the values.csv that signoff sim leaves"""

import csv
import tomllib
from pathlib import Path

from hemla.ngspice import MeasurementError
from hemla.runner import ROOT

COLUMNS = {"row", "where", "value"}


def read_rows(path, rows):
    """(row, where, value) of every line of the named rows, in the file's order; a row may repeat at one place."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    found = []
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not COLUMNS <= set(reader.fieldnames):
            raise MeasurementError(f"{path} has no row, where and value columns")
        for line in reader:
            if line["row"] not in rows:
                continue
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise MeasurementError(f"{path}: {line['row']} at {line['where']} is not a number: {line['value']!r}")
            found.append((line["row"], line["where"] or "", value))
    return found


def read_values(path, rows):
    """{where: {row: value}} for the named rows."""
    table = {}
    for row, where, value in read_rows(path, rows):
        table.setdefault(where, {})[row] = value
    return table


def core_view(config="signoff/hemla.toml"):
    """Which view of lna_core signoff sim simulates: the extracted core once the cell has a layout."""
    cells = tomllib.loads((ROOT / config).read_text()).get("cell", [])
    core = next((cell for cell in cells if cell.get("name") == "lna_core"), None)
    if core is None:
        raise MeasurementError(f"{config} lists no lna_core")
    return "extracted core" if core.get("layout") else "schematic"
