"""Reading ngspice output"""

import math
import re
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    """Raised when a result cannot be read or computed."""


# ngspice 45 ends a batch log with one of these, depending on whether the
# deck has a .control block, ends it with quit, or runs netlist analyses.
END_OF_RUN = re.compile(
    r"^(Note: Simulation executed from \.control section"
    r"|ngspice-\d+ done"
    r"|Total elapsed time \(seconds\) =)",
    re.MULTILINE)

VALUE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)")
FAILED_LINES = (
    re.compile(r"^\s*Error: measure\s+(\S+)", re.IGNORECASE),
    re.compile(r"^\s*\.?meas\w*\s+\w+\s+(\S+)\s.*failed!", re.IGNORECASE),
    re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*failed\s*$", re.IGNORECASE),
)


def _read_text(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} does not exist")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise MeasurementError(f"{path} is empty")
    return text


def _column_names(header):
    """Pair the header's columns into vectors. A name given twice in a row is one complex vector."""
    names = header.split()
    vectors = []
    index = 1
    while index < len(names):
        if index + 1 < len(names) and names[index + 1] == names[index]:
            vectors.append((names[index], index, True))
            index += 2
        else:
            vectors.append((names[index], index, False))
            index += 1
    return names[0], vectors, len(names)


def read_wrdata(path, names=()):
    """Read a file written by wrdata with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays keyed by vector name, the scale first.
    Complex vectors come back complex. Every name in names must be present.
    """
    text = _read_text(path)

    # Check the end of the file
    if not text.endswith("\n"):
        raise MeasurementError(f"{path}: the last line has no end of line, so the file was cut short")

    lines = text.rstrip("\n").split("\n")
    scale, vectors, width = _column_names(lines[0])
    if not vectors:
        raise MeasurementError(f"{path}: the header names no vector beside the scale '{scale}'")
    if len(lines) < 2:
        raise MeasurementError(f"{path}: header only, no data rows")

    # Parse the rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            raise MeasurementError(f"{path}, line {number}: blank line inside the data")
        if len(fields) != width:
            raise MeasurementError(f"{path}, line {number}: {len(fields)} columns where the header has {width}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}, line {number}: a field is not a number: {line.strip()}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasurementError(f"{path}, line {number}: nan or inf: {line.strip()}")
        rows.append(row)
    table = np.array(rows)

    # Check the scale
    if np.any(np.diff(table[:, 0]) <= 0):
        bad = int(np.argmax(np.diff(table[:, 0]) <= 0)) + 3
        raise MeasurementError(f"{path}, line {bad}: the scale '{scale}' does not increase")

    # Assemble the vectors
    result = {scale: table[:, 0]}
    for name, column, is_complex in vectors:
        if name in result:
            raise MeasurementError(f"{path}: the vector '{name}' appears twice in the header")
        result[name] = table[:, column] + 1j * table[:, column + 1] if is_complex else table[:, column]

    missing = [name for name in names if name not in result]
    if missing:
        raise MeasurementError(f"{path}: no vector {', '.join(missing)} (has {', '.join(result)})")
    return result


def read_log(path, names=()):
    """Read the 'name = value' lines of an ngspice batch log.

    Returns a dict of the last numeric value under each name, in lower case.
    Raises if the log was cut short, or if a name in names failed or is absent.
    """
    text = _read_text(path)

    # Check that ngspice finished
    if not END_OF_RUN.search(text):
        raise MeasurementError(f"{path}: the log stops before ngspice finished the run")
    if "simulation(s) aborted" in text:
        raise MeasurementError(f"{path}: ngspice aborted the run")

    # Collect values and failed measures
    values = {}
    failed = set()
    for line in text.split("\n"):
        for pattern in FAILED_LINES:
            match = pattern.match(line)
            if match:
                failed.add(match[1].lower())
                break
        else:
            match = VALUE_LINE.match(line)
            if match:
                try:
                    value = float(match[2])
                except ValueError:
                    continue
                if math.isfinite(value):
                    values[match[1].lower()] = value
                else:
                    failed.add(match[1].lower())

    # Check the names asked for
    for name in names:
        key = name.lower()
        if key in failed:
            raise MeasurementError(f"{path}: the measure {name} failed")
        if key not in values:
            raise MeasurementError(f"{path}: no value for {name}")
    return values
