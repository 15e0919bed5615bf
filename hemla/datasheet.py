"""Datasheet of the amplifier"""

import argparse
import csv
import datetime
import functools
import json
import math
import re
import shutil
import subprocess
import sys
import textwrap
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import matplotlib
import numpy as np
from matplotlib.figure import Figure
from matplotlib.ticker import NullFormatter

from hemla import noise, post, runner, sparams, touchstone, values
from hemla.ngspice import MeasurementError, read_log, read_wrdata
from hemla.post import S_NAMES
from hemla.runner import ROOT

CONFIG = "signoff/hemla.toml"
# The plots and the Touchstone files read these benches; the run takes every bench of the configuration
BENCHES = ["sp", "noise", "drift", "tone", "startup"]
MODEL_BENCH = "model"
OUT = "build/datasheet"
MODEL = "build/model/model.json"
DOC = "doc/datasheet.rst"
PLOTS = "doc/plots"
TOUCHSTONE = "build/touchstone"
SWEEP = "doc/runs/sweep_temp_tt_extracted.txt"
TWO_TONE = "doc/runs/twotone.txt"
RECORD = "doc/runs/signoff_hemla.txt"
TOP = "cells/lna.sp"
TYPICAL = "tt"
STARTUP_FILE = "startup_current.txt"

PORTS = {
    "rfin": ("input", "RF input, matched to 50 ohm at the pad; a bond wire on it is not included. Cin (2 pF) in the "
                      "core blocks DC."),
    "rfout": ("output", "RF output, matched to 50 ohm at the pad through the L-match (Ld as the shunt arm, "
                        "series Cs); a bond wire on it is not included. DC blocked by Cs."),
    "vdd": ("supply", "1.08 to 1.32 V. The testbenches feed it through 1 nH and 0.5 ohm of bond wire."),
    "vss": ("ground", "The die's ground and substrate. The testbenches return it to the board through 0.2 nH and 0.1 ohm, "
                      "four downbonds to an exposed paddle."),
    "lsret": ("ground", "Return of Ls. Bond it to the paddle on its own downbonds, apart from vss. The testbenches "
                        "return it through 0.2 nH and 0.1 ohm, two downbonds."),
}

FIGURE_SIZE = (6.0, 4.0)
DPI = 100
WIDE_TICKS = [0.1, 0.2, 0.5, 1, 2, 5, 10, 20, 40]
STYLE = {"font.size": 7, "axes.titlesize": 8, "legend.fontsize": 6.5}
LARGEST_PNG = 100_000
COLORS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_hot": "tab:orange", "ff_cold": "tab:cyan"}
SHARE_TOLERANCE_DB = 0.02
# Figures of the sp bench that the datasheet shows beside the rows, each with its frequency
SP_FIGURES = {
    "s11_5g825_max_db": f"S11, highest from {post.INPUT_SPAN[0] / 1e9:g} to {post.INPUT_SPAN[1] / 1e9:g} GHz (dB)",
    "mu_3g_min": f"mu, lowest from {post.GAIN[0] / 1e9:g} to {post.GAIN[1] / 1e9:g} GHz",
    "k_40g_min": f"K, lowest from {post.HIGH[0] / 1e9:g} to {post.HIGH[1] / 1e9:g} GHz",
    "mu_40g_min": f"mu, lowest from {post.HIGH[0] / 1e9:g} to {post.HIGH[1] / 1e9:g} GHz",
}


@dataclass
class Summary:
    row: dict
    minimum: tuple = None
    typical: float = None
    maximum: tuple = None
    met: bool = None
    view: str = ""
    misses: list = field(default_factory=list)

    @property
    def name(self):
        return self.row["name"]

    @property
    def bench(self):
        return self.row["figure"].split(".")[0]


# Configuration

def _toml(path):
    path = ROOT / path
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise MeasurementError(f"{path}: {error}") from None


def configuration(path=CONFIG):
    """Corners, rows and bench names of a configuration together with the files that it includes."""
    table = _toml(path)
    included = table.get("include", [])
    included = [included] if isinstance(included, str) else included
    corners, rows, benches = [], [], []
    for part in [*(_toml(name) for name in included), table]:
        corners += part.get("corner", [])
        rows += part.get("spec", [])
        benches += [bench["name"] for bench in part.get("bench", [])]
    if not corners or not rows:
        raise MeasurementError(f"{path} and its includes hold no corners or no rows")
    for row in rows:
        if "min" not in row and "max" not in row:
            raise MeasurementError(f"row {row['name']} has no limit")
    return corners, rows, benches


def ports(path=TOP):
    """Ports of the lna subcircuit, in order."""
    path = ROOT / path
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    found = re.search(r"(?im)^\.subckt\s+lna\s+(.+)$", path.read_text())
    if not found:
        raise MeasurementError(f"{path} defines no subcircuit lna")
    names = found[1].split()
    if set(names) != set(PORTS):
        raise MeasurementError(f"lna has the ports {' '.join(names)}, the datasheet describes {' '.join(PORTS)}")
    return names


# Figures of the run

def judged_corners(row, corners):
    """The corners where a row holds: its own, else tt for a row with samples, else every corner of the run."""
    if "corners" in row:
        return list(row["corners"])
    return [TYPICAL] if row.get("samples") else list(corners)


def meets(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def worse(row, found):
    """The value nearest to failing: the lowest under a minimum, else the highest."""
    return min(found) if "min" in row else max(found)


def summarise(row, found, corners):
    """Least, typical and greatest value of a row over the corners, and whether it holds where it applies.

    found holds (where, value) pairs. Where a bench prints a figure twice at one corner, the worse value is typical.
    """
    places = {where for where, _ in found}
    if unexpected := places - set(corners):
        raise MeasurementError(f"row {row['name']} has values at {', '.join(sorted(unexpected))}, which the run did not ask for")
    if missing := [corner for corner in corners if corner not in places]:
        raise MeasurementError(f"row {row['name']} has no value at {', '.join(missing)}")
    if TYPICAL not in corners:
        raise MeasurementError(f"the run has no {TYPICAL} corner for the typical column")

    summary = Summary(row)
    ordered = [pair for corner in corners for pair in found if pair[0] == corner]
    low = min(ordered, key=lambda pair: pair[1])
    high = max(ordered, key=lambda pair: pair[1])
    summary.minimum = (low[1], low[0])
    summary.maximum = (high[1], high[0])
    summary.typical = worse(row, [value for where, value in found if where == TYPICAL])
    judged = judged_corners(row, corners)
    summary.met = all(meets(row, value) for where, value in found if where in judged)
    summary.misses = [(where, value) for where, value in ordered if where not in judged and not meets(row, value)]
    return summary


def corner_of(row, where):
    """The corner of a value; a row with an at table is also simulated at its conditions, which follow the corner."""
    corner, _, condition = where.partition(" ")
    if condition and not row.get("at"):
        raise MeasurementError(f"row {row['name']} has a value at {where!r}, but no at conditions")
    return corner


def table(path, rows, corners):
    """{row: Summary} of the named rows from a values.csv; every row must have a value at every corner."""
    found = {row["name"]: [] for row in rows}
    named = {row["name"]: row for row in rows}
    for name, where, value in values.read_rows(path, found):
        found[name].append((corner_of(named[name], where), value))
    return {row["name"]: summarise(row, found[row["name"]], corners) for row in rows}


def netlists(path):
    """{(row, corner): netlist} from the netlist column of a values.csv."""
    with Path(path).open(newline="") as handle:
        reader = csv.DictReader(handle)
        if "netlist" not in (reader.fieldnames or []):
            raise MeasurementError(f"{path} has no netlist column")
        return {(line["row"], line["where"].partition(" ")[0]): line["netlist"] for line in reader}


def view_of(spec, bench, where, netlist=None):
    """extracted or schematic, for lna_core in one run; cgm_ref and out_match must be what the netlist column says."""
    cells = touchstone.cell_views(Path(spec) / bench / where)
    schematic = sorted(cell for cell, view in cells.items() if view == "schematic")
    if netlist is not None and (netlist == "schematic") != bool(schematic):
        raise MeasurementError(f"{bench} at {where}: values.csv says {netlist!r}, but cells.spice has "
                               f"{', '.join(schematic) or 'no cell'} from the schematic")
    return cells["lna_core"]


def logged(folder, figure):
    """Every value that a finished run's log prints under a name."""
    path = Path(folder) / "run.log"
    read_log(path, [figure])
    text = path.read_text()
    return [float(value) for value in re.findall(rf"(?m)^\s*{re.escape(figure)}\s*=\s*(\S+)", text)]


def startup_current(path):
    """Time and supply current of the startup bench's ramp run."""
    found = read_wrdata(path, ["i(vramp)"])
    return found["time"], found["i(vramp)"]


# Recorded runs

GENERATED = re.compile(r"^# Generated by: (?P<command>.+?), run on (?P<date>\d{4}-\d{2}-\d{2})\b(?P<rest>.*)$")
SWEEP_RUNNING = re.compile(r"^Running (?P<command>signoff sim .+)$")
SWEEP_HEADING = re.compile(r"^Corner (?P<corner>\S+), lna_core as its (?P<view>extracted core|schematic);")
SWEEP_POINT = re.compile(r"^\s*(?P<temp>\S+) C\s+NF (?P<nf>\S+) dB\s+S21 (?P<s21>\S+) dB\s+S11 (?P<s11>\S+) dB\s*$")
SWEEP_CHANGE = re.compile(r"^S21 change across the range: (?P<change>\S+) dB$")
SWEEP_WROTE = re.compile(r"^Wrote \S+$")


def _number(text, path, number):
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"{path}, line {number}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{path}, line {number}: {text!r} is not finite")
    return value


def _view(path, rest, extracted):
    """extracted or schematic, as the rest of a record's first line says in its own words for the extracted core."""
    if extracted in rest:
        return "extracted"
    if "schematic" in rest:
        return "schematic"
    raise MeasurementError(f"{path}, line 1: says neither '{extracted}' nor 'schematic'")


def _generated(path, line):
    found = GENERATED.match(line)
    if not found:
        raise MeasurementError(f"{path}, line 1: no '# Generated by: COMMAND, run on DATE' line")
    return found


def read_sweep(path):
    """NF, S21 and S11 against temperature from a recorded make sweep-temp run; every line must be known."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasurementError(f"{path} is too short for a sweep record")

    # Read the header
    generated = _generated(path, lines[0])
    if not SWEEP_RUNNING.match(lines[1]):
        raise MeasurementError(f"{path}, line 2: no 'Running signoff sim ...' line")
    heading = SWEEP_HEADING.match(lines[2])
    if not heading:
        raise MeasurementError(f"{path}, line 3: no 'Corner NAME, lna_core as its VIEW;' line")

    # Read the points and the closing lines
    points, change, wrote = [], None, False
    for number, line in enumerate(lines[3:], start=4):
        if wrote:
            raise MeasurementError(f"{path}, line {number}: text after the last line: {line.strip()!r}")
        if change is None and (point := SWEEP_POINT.match(line)):
            points.append(tuple(_number(point[name], path, number) for name in ("temp", "nf", "s21", "s11")))
        elif change is None and (found := SWEEP_CHANGE.match(line)):
            change = _number(found["change"], path, number)
        elif change is not None and SWEEP_WROTE.match(line):
            wrote = True
        else:
            raise MeasurementError(f"{path}, line {number}: not a line of a sweep record: {line.strip()!r}")
    if change is None or not wrote:
        raise MeasurementError(f"{path} stops before the S21 change and the Wrote line")
    if len(points) < 2:
        raise MeasurementError(f"{path} holds {len(points)} temperatures, at least 2 are needed")
    temps = [point[0] for point in points]
    if any(later <= earlier for earlier, later in zip(temps, temps[1:])):
        raise MeasurementError(f"{path}: the temperatures do not increase")
    s21 = [point[2] for point in points]
    if abs(max(s21) - min(s21) - change) > 0.02:
        raise MeasurementError(f"{path}: the S21 change of {change} dB does not match the points "
                               f"({max(s21) - min(s21):.2f} dB)")
    return {"command": generated["command"], "date": generated["date"], "corner": heading["corner"],
            "view": "extracted" if heading["view"] == "extracted core" else "schematic",
            "points": np.array(points), "change": change}


TWO_TONE_HEADING = re.compile(r"^corner\s+two-tone dBm\s+side\s+points\s+residual\s+model dBm\s+"
                              r"model - two-tone dB\s*$")
TWO_TONE_ROW = re.compile(r"^(?P<corner>\S+)\s+(?P<measured>\S+)\s+(?P<side>\S+)\s+(?P<points>\S+)\s+"
                          r"(?P<residual>\S+)\s+(?P<model>\S+)\s+(?P<difference>\S+)\s*$")
TWO_TONE_UNMET = re.compile(r"^(?P<corner>\S+)\s+unmet\s+-\s+-\s+-\s+(?P<model>\S+)\s+-\s*$")
TWO_TONE_LOWEST = re.compile(r"^Lowest two-tone IIP3: (?:(?P<corner>\S+) at (?P<value>\S+) dBm|"
                             r"(?P<none>none), no corner has a fit)$")
TWO_TONE_UNMET_LIST = re.compile(r"^Unmet corners: (?P<names>.+)$")


def read_two_tone(path):
    """The table at the end of a recorded two-tone run: the fitted IIP3 and the model's at each corner.

    Each corner maps to (two-tone IIP3 or None where the fit is unmet, model IIP3, side, points, residual, model
    less two-tone).
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasurementError(f"{path} is empty")
    generated = _generated(path, lines[0])
    view = _view(path, generated["rest"], "extracted core")
    start = next((number for number, line in enumerate(lines) if TWO_TONE_HEADING.match(line)), None)
    if start is None:
        raise MeasurementError(f"{path} has no table of two-tone and model IIP3")

    # Read the rows, then the lowest and the unmet corners
    corners, lowest, unmet = {}, None, None
    for number, line in enumerate(lines[start + 1:], start=start + 2):
        if unmet is not None:
            raise MeasurementError(f"{path}, line {number}: text after the unmet corners: {line.strip()!r}")
        if lowest is None and (found := TWO_TONE_LOWEST.match(line)):
            lowest = found["corner"] or ""
        elif lowest is None and (found := TWO_TONE_UNMET.match(line)):
            corners[found["corner"]] = (None, _number(found["model"], path, number), None, None, None, None)
        elif lowest is None and (found := TWO_TONE_ROW.match(line)):
            measured, model, residual = (_number(found[name], path, number) for name in ("measured", "model", "residual"))
            if found["side"] not in ("low", "high") or not re.fullmatch(r"\d+/\d+", found["points"]):
                raise MeasurementError(f"{path}, line {number}: no side or points in {line.strip()!r}")
            difference = _number(found["difference"], path, number)
            if abs(difference - (model - measured)) > 0.011:
                raise MeasurementError(f"{path}, line {number}: the difference is not the model's less the two-tone's")
            corners[found["corner"]] = (measured, model, found["side"], found["points"], residual, difference)
        elif lowest is not None and (found := TWO_TONE_UNMET_LIST.match(line)):
            unmet = [] if found["names"] == "none" else found["names"].split(", ")
        else:
            raise MeasurementError(f"{path}, line {number}: not a line of the IIP3 table: {line.strip()!r}")
    if not corners or lowest is None or unmet is None:
        raise MeasurementError(f"{path}: the table has no rows, or names no lowest or no unmet corners")

    # Check the lowest and the unmet corners against the rows
    met = {name: values[0] for name, values in corners.items() if values[0] is not None}
    if (min(met, key=met.get) if met else "") != lowest:
        raise MeasurementError(f"{path}: {lowest or 'none'} is not the corner with the lowest two-tone IIP3")
    if unmet != [name for name in corners if name not in met]:
        raise MeasurementError(f"{path}: the unmet corners {', '.join(unmet) or 'none'} differ from the table's")
    return {"command": generated["command"], "date": generated["date"], "view": view, "corners": corners,
            "lowest": lowest or None, "unmet": unmet}


def partner(name):
    """The name of the frequency that the sp bench prints beside a figure."""
    return name.removesuffix("_db") + "_ghz"


def post_figures(folder, names):
    """Figures that a bench's post step printed as 'name = value' into its post.log; each must be there once."""
    path = Path(folder) / "post.log"
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not (match := re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", line)):
            raise MeasurementError(f"{path}, line {number}: not a 'name = value' line: {line.strip()!r}")
        if match[1] in found:
            raise MeasurementError(f"{path}, line {number}: {match[1]} is printed twice")
        found[match[1]] = _number(match[2], path, number)
    if missing := [name for name in names if name not in found]:
        raise MeasurementError(f"{path} holds no {', '.join(missing)}")
    return {name: found[name] for name in names}


RECORD_HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"


def read_record(path, rows):
    """The recorded figures of the named rows from a sign-off record whose row table follows the log."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    lines = path.read_text().splitlines()
    generated = _generated(path, lines[0] if lines else "")
    commit = re.search(r"\bat commit (\w+)", generated["rest"])
    if not commit:
        raise MeasurementError(f"{path}, line 1: names no commit")
    view = _view(path, generated["rest"], "lna_core extracted")
    if RECORD_HEADER not in lines:
        raise MeasurementError(f"{path} holds no row table")
    start = lines.index(RECORD_HEADER) + 2

    # Split the table's cells at bars that are not escaped
    cells = []
    for number, line in enumerate(lines[start:], start=start + 1):
        if not line.strip():
            break
        parts = [part.strip().replace("\\|", "|") for part in re.split(r"(?<!\\)\|", line)[1:-1]]
        if len(parts) != 8:
            raise MeasurementError(f"{path}, line {number}: {len(parts)} cells where the table has 8")
        cells.append((number, parts))

    found = {}
    for row in rows:
        matches = [(number, parts) for number, parts in cells if parts[0] == row.get("about", row["name"])]
        if len(matches) != 1:
            raise MeasurementError(f"{path}: {len(matches)} lines for row {row['name']}, exactly one is needed")
        number, parts = matches[0]
        if parts[3] != row.get("unit", ""):
            raise MeasurementError(f"{path}, line {number}: unit {parts[3]!r} where row {row['name']} has {row.get('unit', '')!r}")
        worst, least, greatest = (_number(parts[index], path, number) for index in (2, 5, 6))
        found[row["name"]] = {"worst": worst, "where": parts[4], "least": least, "greatest": greatest,
                              "met": meets(row, least) and meets(row, greatest)}
    return {"command": generated["command"], "date": generated["date"], "commit": commit[1], "view": view,
            "path": path, "rows": found}


def _finite_number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasurementError(f"{where} is not a finite number: {value!r}")
    return float(value)


def read_model(path):
    """The model's report with its error budget; the shares of each point must add up to its change."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing; make model writes it")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path}: {error}") from None
    try:
        for key in ("nf_db", "nf_bench_db", "nf_error_db", "iip3_dbm", "iip3_frequency_hz"):
            _finite_number(data[key], f"{path}: {key}")
        if not isinstance(data["corner"], str) or not isinstance(data["view"], str):
            raise MeasurementError(f"{path}: corner and view must be text")
        budget = data["budget"]
        nominal = budget["nominal"]
        for key in ("vdd", "temp", "nf_db", "s21_db"):
            _finite_number(nominal[key], f"{path}: budget nominal {key}")
        points = budget["points"]
        if not isinstance(points, list) or not points:
            raise MeasurementError(f"{path}: the budget has no points")
        for index, point in enumerate(points):
            where = f"{path}: budget point {index + 1}"
            for key in ("vdd", "temp", "nf_db", "s21_db", "nf_change_db", "s21_change_db"):
                _finite_number(point[key], f"{where} {key}")
            for figure in ("nf", "s21"):
                shares = point[f"{figure}_shares_db"]
                if not isinstance(shares, dict) or not shares:
                    raise MeasurementError(f"{where}: {figure}_shares_db holds no shares")
                if list(shares) != list(points[0][f"{figure}_shares_db"]):
                    raise MeasurementError(f"{where}: {figure}_shares_db names other shares than the first point")
                total = sum(_finite_number(value, f"{where} {figure} share {name}") for name, value in shares.items())
                change = point[f"{figure}_change_db"]
                if abs(total - change) > SHARE_TOLERANCE_DB:
                    raise MeasurementError(f"{where}: the {figure} shares add up to {total:.3f} dB, the change is {change:.3f} dB")
                if abs(point[f"{figure}_db"] - nominal[f"{figure}_db"] - change) > SHARE_TOLERANCE_DB:
                    raise MeasurementError(f"{where}: {figure}_change_db does not match {figure}_db against the nominal point")
    except (KeyError, TypeError) as error:
        raise MeasurementError(f"{path}: a key is missing or of the wrong kind: {error}") from None
    data["date"] = datetime.date.fromtimestamp(path.stat().st_mtime).isoformat()
    return data


# Plots

def _styled(function):
    @functools.wraps(function)
    def wrapper(*args, **options):
        with matplotlib.rc_context(STYLE):
            return function(*args, **options)
    return wrapper


def _figure(rows=1, columns=1, **options):
    figure = Figure(figsize=FIGURE_SIZE, dpi=DPI)
    return figure, figure.subplots(rows, columns, **options)


def _save(figure, path):
    """Save without the Software tag, so a rerun with the same data gives the same bytes."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    size = path.stat().st_size
    if size > LARGEST_PNG:
        raise MeasurementError(f"{path} is {size} bytes, more than {LARGEST_PNG}")
    print(f"Wrote {touchstone.shown(path)} ({size / 1000:.0f} kB)", flush=True)
    return size


def span_text(span):
    return f"{span[0] / 1e9:g} to {span[1] / 1e9:g} GHz"


@_styled
def plot_sparameters(runs, corners, folder):
    """S21, S11 and S22 in the band and across the wide sweep; runs holds {corner: (band, wide)} wrdata tables.

    The band sweep reaches up to the second band, so S21 and S22 are cut to the band and S11 shows the band shaded.
    """
    written = {}
    for name, label in (("s_2_1", "S21"), ("s_1_1", "S11"), ("s_2_2", "S22")):
        span = post.INPUT_SPAN if label == "S11" else post.BAND
        figure, (band_axes, wide_axes) = _figure(1, 2)
        for corner in corners:
            band, wide = runs[corner]
            sparams.check_span(band["frequency"], *span)
            inside = band["frequency"] <= span[1] * (1 + 1e-9)
            band_axes.plot(band["frequency"][inside] / 1e9, sparams.db(band[name][inside]), color=COLORS.get(corner),
                           label=corner)
            wide_axes.plot(wide["frequency"] / 1e9, sparams.db(wide[name]), color=COLORS.get(corner), label=corner)
        if label == "S11":
            band_axes.axvspan(post.BAND[0] / 1e9, post.BAND[1] / 1e9, color="grey", alpha=0.15, linewidth=0,
                              label=span_text(post.BAND))
        band_axes.set_title(f"{label}, {span_text(span)}")
        wide_axes.set_title(f"{label}, {span_text(post.SWEEP)}")
        wide_axes.set_xscale("log")
        wide_axes.set_xticks(WIDE_TICKS, [f"{tick:g}" for tick in WIDE_TICKS])
        wide_axes.xaxis.set_minor_formatter(NullFormatter())
        for axes in (band_axes, wide_axes):
            axes.set_xlabel("Frequency (GHz)")
            axes.set_ylabel(f"{label} (dB)")
            axes.grid(True, linewidth=0.3)
            axes.legend()
        path = Path(folder) / f"{label.lower()}.png"
        written[label] = (path, _save(figure, path))
    return written


@_styled
def plot_noise(curves, path):
    """NF against frequency; curves holds {corner: (frequency, nf_db)}."""
    figure, axes = _figure()
    for corner, (frequency, nf) in curves.items():
        axes.plot(frequency / 1e9, nf, marker="o", color=COLORS.get(corner), label=corner)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("NF (dB)")
    axes.set_title("Noise figure from a 290 K source")
    axes.grid(True, linewidth=0.3)
    axes.legend()
    return _save(figure, path)


@_styled
def plot_temperature(sweep, path):
    points = sweep["points"]
    figure, (nf_axes, s21_axes) = _figure(2, 1, sharex=True)
    nf_axes.plot(points[:, 0], points[:, 1], marker=".", color="black")
    s21_axes.plot(points[:, 0], points[:, 2], marker=".", color="black")
    nf_axes.set_ylabel("NF at 5.25 GHz (dB)")
    s21_axes.set_ylabel("S21, lowest in band (dB)")
    s21_axes.set_xlabel("Temperature (C)")
    nf_axes.set_title(f"NF and S21 against temperature, {sweep['corner']}")
    for axes in (nf_axes, s21_axes):
        axes.grid(True, linewidth=0.3)
    return _save(figure, path)


@_styled
def plot_startup(curves, path):
    """Supply current of the ramp run; curves holds {corner: (time, current into the supply source)}."""
    figure, axes = _figure()
    for corner, (times, current) in curves.items():
        axes.plot(times * 1e6, -current * 1e3, color=COLORS.get(corner), label=corner, linewidth=0.8)
    axes.axvline(10, color="grey", linewidth=0.5, linestyle="--")
    axes.set_xlabel("Time (us)")
    axes.set_ylabel("Supply current (mA)")
    axes.set_title("Supply current on a 10 us supply ramp")
    axes.grid(True, linewidth=0.3)
    axes.legend()
    return _save(figure, path)


# Document

def escape(text):
    return str(text).replace("\\", "\\\\").replace("|", "\\|").replace("*", "\\*")


def number(value):
    """Four significant digits, but never more than four decimals."""
    if value == 0:
        return "0"
    decimals = min(4, max(0, 3 - math.floor(math.log10(abs(value)))))
    return f"{value:.{decimals}f}"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    text = " and ".join(parts)
    extent = list(row.get("corners", [TYPICAL] if row.get("samples") else []))
    if row.get("samples"):
        extent.append(f"{row['samples']} samples")
    return f"{text} ({', '.join(extent)})" if extent else text


def list_table(header, rows, widths=None, title=""):
    lines = [f".. list-table:: {title}".rstrip(), "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header, *rows]:
        for index, cell in enumerate(row):
            lines.append(("   * - " if index == 0 else "     - ") + (cell if cell != "" else " "))
    return lines + [""]


def section(title, mark="-"):
    return [title, mark * len(title), ""]


def met_text(summary):
    if summary.met is None:
        return "not run"
    return ("yes" if summary.met else "no") + (" (stretch)" if summary.row.get("stretch") else "")


def electrical_rows(summaries, record):
    lines = []
    for summary in summaries.values():
        row = summary.row
        if summary.met is None:
            figures = ["", "", ""]
            source = f"{summary.bench}, not run"
        else:
            figures = [f"{number(summary.minimum[0])} ({summary.minimum[1]})", number(summary.typical),
                       f"{number(summary.maximum[0])} ({summary.maximum[1]})"]
            source = f"{summary.bench}, {summary.view}"
            if row.get("samples"):
                source += f", nominal; samples from {record['path'].name}"
        lines.append([f"``{row['name']}``", escape(row.get("about", "")), *figures, row.get("unit", ""),
                      limit_text(row), met_text(summary), source])
    return lines


def paragraph(text, indent=""):
    return textwrap.wrap(" ".join(text.split()), 100, initial_indent=indent, subsequent_indent=indent,
                         break_on_hyphens=False, break_long_words=False) + [""]


def figure(path, caption):
    return [f".. figure:: plots/{Path(path).name}", ""] + paragraph(caption, "   ")


def spoken(names):
    return " and ".join([", ".join(names[:-1]), names[-1]] if len(names) > 1 else names)


def linearity(two_tone, row):
    """The section on the two-tone IIP3 beside the model's."""
    lines = section("Linearity")
    lines += paragraph(
        f"IIP3 on transistors comes from a two-tone transient on the whole amplifier with lna_core "
        f"{two_tone['view']}, with tones at 5.225 and 5.275 GHz (``{two_tone['command']}``, {two_tone['date']}, "
        f"``doc/runs/{Path(TWO_TONE).name}``). The phasors of the third-order products, referred to the tones' "
        "phases, are fitted to a A^3 + b A^5 over the tones whose products stand 20 dB above the run's numerical "
        "floor, and IIP3 is where the cubic term alone meets the fundamental. The table gives the lower of the two "
        "products' sides, the points in its fit and the fit's largest relative misfit, beside the model's IIP3 at "
        "the same corner.")
    rows = []
    for corner, (measured, model, side, points, residual, difference) in two_tone["corners"].items():
        if measured is None:
            rows.append([corner, "unmet", "", "", "", f"{model:.2f}", ""])
        else:
            rows.append([corner, f"{measured:.2f}", side, points, f"{residual:.4f}", f"{model:.2f}",
                         f"{difference:+.2f}"])
    lines += list_table(["Corner", "Two-tone IIP3 (dBm)", "Side", "Points", "Residual", "Model IIP3 (dBm)",
                         "Model less two-tone (dB)"], rows)
    met = {corner: values for corner, values in two_tone["corners"].items() if values[0] is not None}
    if met:
        gaps = [values[5] for values in met.values()]
        text = (f"The two-tone IIP3 is lowest at {two_tone['lowest']}, and the model reads {min(gaps):+.1f} to "
                f"{max(gaps):+.1f} dB against it, so design with the two-tone figures.")
        if row and "min" in row:
            below = [corner for corner, values in met.items() if values[0] < row["min"]]
            text += (f" Every fitted corner also meets the iip3 row's {row['min']:g} dBm on transistors." if not below
                     else f" At {spoken(below)} the two-tone IIP3 is below the iip3 row's {row['min']:g} dBm.")
        lines += paragraph(text)
    if two_tone["unmet"]:
        lines += paragraph(
            f"At {spoken(two_tone['unmet'])} the fit is unmet, so the two-tone IIP3 there is not known. The record "
            "lists each point with its floor and the reason.")
    return lines


def render(context):
    """The datasheet as reStructuredText."""
    run, corners, summaries = context["run"], context["corners"], context["summaries"]
    record, sweep, model, noise_table = context["record"], context["sweep"], context["model"], context["noise"]
    plots, worst = context["plots"], context["worst"]
    lines = [f".. Generated by: make datasheet (python3 -m hemla.datasheet --jobs {run['jobs']}); do not edit.", ""]
    lines += ["Hemla datasheet", "===============", ""]

    # Design
    lines += paragraph(
        "Hemla is a low-noise amplifier for the 5.15 to 5.35 GHz band on IHP SG13G2. It is an inductively "
        "degenerated cascode whose input device is sized toward simultaneous noise and input match. Its optimum "
        "source resistance stays above 50 ohm (see the pending list), so the noise figure at 50 ohm lies slightly "
        "above Fmin. A constant-gm reference biases the input device through a "
        "cascoded replica mirror, which feeds the gate through a 20 kohm rppd resistor, and an L-match brings "
        "the drain tank to 50 ohm. The amplifier runs from 1.08 to 1.32 V at -40 to 105 C. It has no logic, "
        "so there is no logic testbench and no OpenROAD flow.")
    lines += paragraph(
        "Every block is drawn and extracted: the core (lna_core), the reference (cgm_ref) and the output match "
        "(out_match). Lg, Ls and Ld are lumped coils with Q = 10 at 5.25 GHz outside the blocks. Every figure "
        "assumes that Lg, Ls and Ld are not coupled. A small coupling between Lg and Ld makes the amplifier "
        "potentially unstable and detunes the input match, so place these two coils apart.")
    for name, caption in (("lna_core", "The drawn core"), ("cgm_ref", "The drawn reference"),
                          ("out_match", "The drawn output match")):
        lines += [f".. figure:: {name}.png", "", f"   {caption}, as written by ``make layout``.", ""]

    # Ports
    lines += section("Ports")
    lines += paragraph(f"The amplifier is the subcircuit ``lna`` in ``{TOP}``. Every testbench adds a pad with "
                       "the PDK's 2 kV ESD diodes at rfin and rfout.")
    lines += list_table(["Port", "Direction", "Description"],
                        [[f"``{name}``", PORTS[name][0], PORTS[name][1]] for name in context["ports"]], [12, 12, 76])

    # Conditions
    lines += section("Operating conditions")
    lines += paragraph("Every figure is simulated at the five corners below. The noise figure is always referred "
                       "to a 290 K source, whatever the die temperature.")
    lines += list_table(
        ["Corner", "Process", "Supply (V)", "Temperature (C)", "Resistors, capacitors, HBT"],
        [[corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
          ", ".join(corner.get(part, "typical") for part in ("res", "cap", "hbt"))] for corner in corners])

    # Electrical table
    lines += section("Electrical characteristics")
    lines += paragraph(
        f"Every figure in this table comes from ``{run['command']}``, run on {run['date']}. The typical column "
        f"is {TYPICAL}, and the minimum and maximum are taken over the five corners, with the corner in "
        "parentheses. A row that the specification sets at fewer corners is judged there alone, and its limit "
        "names them. In the last column, extracted means that every block is the netlist extracted from its "
        "layout, and model means the analytical model.")
    lines += list_table(["Row", "Description", "Minimum", "Typical", "Maximum", "Unit", "Limit", "Met", "Bench and view"],
                        electrical_rows(summaries, record), [8, 24, 9, 7, 9, 5, 12, 7, 19])
    for summary in summaries.values():
        for where, value in summary.misses:
            judged = judged_corners(summary.row, [corner["name"] for corner in corners])
            lines += paragraph(
                f"Row ``{summary.name}`` is judged at {', '.join(judged)} alone. At {where} it reads "
                f"{number(value)} {summary.row.get('unit', '')}, which the limit would not allow there.")

    not_run = [summary.name for summary in summaries.values() if summary.met is None]
    if not_run:
        lines += paragraph(f"The model rows ({', '.join(not_run)}) are marked not run, because ``{CONFIG}`` has "
                           "no model bench yet.")

    # Stability and the upper input band
    if sp_figures := context.get("sp_figures"):
        lines += section("Stability to 40 GHz and the shared input")
        lines += paragraph(
            f"The sp bench of the run above sweeps {span_text(post.SWEEP)}, and the band up to "
            f"{post.INPUT_SPAN[1] / 1e9:g} GHz, the top of the second band, which shares the input. The table gives "
            "its figures for these spans at each corner, with the frequency of each in parentheses. mu is taken "
            f"from {span_text(post.GAIN)} as well, because below about 3 GHz the blocking capacitors hold it near 1 "
            "whatever the margin where the amplifier has gain.")
        lines += list_table(["Corner", *(SP_FIGURES[name] for name in SP_FIGURES)],
                            [[corner, *(f"{number(found[name])} ({found[partner(name)]:.4g} GHz)" for name in SP_FIGURES)]
                             for corner, found in sp_figures.items()])

    # Two-tone IIP3
    if two_tone := context.get("two_tone"):
        lines += linearity(two_tone, summaries["iip3"].row if "iip3" in summaries else None)

    # Mismatch
    sampled = [summary for summary in summaries.values() if summary.row.get("samples")]
    if sampled:
        lines += section("Mismatch")
        lines += paragraph(
            "Supply power and the start-up current are specified over fixed-seed mismatch samples at tt. The "
            "run above has no samples, so its figures for these rows are nominal. The samples below are quoted "
            f"from the recorded sign-off run ``{record['command']}`` of {record['date']} at commit "
            f"{record['commit']} (``doc/runs/{record['path'].name}``), with lna_core {record['view']} and "
            "cgm_ref and out_match as its first line states.")
        rows = []
        for summary in sampled:
            recorded = record["rows"][summary.name]
            rows.append([f"``{summary.name}``", str(summary.row["samples"]), number(recorded["least"]),
                         number(recorded["greatest"]), recorded["where"], summary.row.get("unit", ""),
                         limit_text(summary.row), "yes" if recorded["met"] else "no"])
        lines += list_table(["Row", "Samples", "Least", "Greatest", "Worst at", "Unit", "Limit", "Met"], rows)
        lines += paragraph("The start-up current is taken after the supply ramp and after release from the "
                           "zero-current state in every sample.")

    # Budget
    budget = model["budget"]
    nominal = budget["nominal"]
    lines += section("Error budget")
    lines += paragraph(
        f"The model (``make model`` on {model['date']}, corner {model['corner']}, view: model, with its "
        f"parameters from the {model['view']}) gives NF {model['nf_db']:.2f} dB at 5.25 GHz against "
        f"{model['nf_bench_db']:.2f} dB from the noise bench ({model['nf_error_db']:.2f} dB apart), and IIP3 "
        f"{model['iip3_dbm']:.1f} dBm at {model['iip3_frequency_hz'] / 1e9:g} GHz, the lowest in the band. "
        f"The tables split the change of NF and S21 from the nominal point ({nominal['vdd']:g} V, "
        f"{nominal['temp']:g} C, NF {nominal['nf_db']:.2f} dB, S21 {nominal['s21_db']:.2f} dB) into the "
        "model's shares. Every value is in dB.")
    for key, label in (("nf", "NF"), ("s21", "S21")):
        names = list(budget["points"][0][f"{key}_shares_db"])
        lines += list_table(
            ["Supply (V)", "Temperature (C)", label, "Change", *(escape(name) for name in names)],
            [[f"{point['vdd']:g}", f"{point['temp']:g}", f"{point[f'{key}_db']:.2f}",
              f"{point[f'{key}_change_db']:+.2f}", *(f"{point[f'{key}_shares_db'][name]:+.2f}" for name in names)]
             for point in budget["points"]], title=f"{label} budget (dB)")

    # Plots
    shown = " and ".join(dict.fromkeys([TYPICAL, worst]))
    lines += section("Plots")
    lines += paragraph(
        f"The S-parameter, noise and start-up plots come from the run of the electrical table ({run['date']}, "
        f"extracted). The S-parameter plots show {shown}, {'which has' if worst == TYPICAL else 'the latter with'} "
        "the lowest S21 in the band.")
    for label in ("S21", "S11", "S22"):
        reach = (f" The band plot reaches {post.INPUT_SPAN[1] / 1e9:g} GHz, with {span_text(post.BAND)} shaded."
                 if label == "S11" else "")
        lines += figure(plots[label], f"{label} at {shown} from the sp bench, between the rfin and rfout pads.{reach}")
    lines += figure(plots["noise"], "NF at each corner from the noise bench. The bench computes only 5.15, 5.25 "
                    "and 5.35 GHz, so the plot shows those three points.")
    lines += figure(plots["temperature"],
                    f"NF at 5.25 GHz and the lowest S21 in the band at {sweep['corner']} in 5 C steps, from the "
                    f"recorded run ``{sweep['command']}`` of {sweep['date']} (``doc/runs/{Path(SWEEP).name}``), "
                    f"with lna_core {sweep['view']}. S21 changes by {sweep['change']:.2f} dB across the range.")
    lines += figure(plots["startup"], "Supply current of the startup bench's ramp run at each corner, as the "
                    "supply rises from 0 to its full value in 10 us (dashed line).")

    # Touchstone
    lines += section("Touchstone files")
    lines += paragraph(
        f"``make datasheet`` writes one Touchstone file for each corner into ``{TOUCHSTONE}``. Each holds the "
        f"S-parameters between the rfin and rfout pads from {span_text(post.SWEEP)}, from the sp bench of the run above, "
        "and the noise parameters of the whole amplifier seen at the rfin pad at 5.15, 5.25 and 5.35 GHz, "
        "with Rn normalised to 50 ohm. The noise parameters are fitted to .noise runs at seven source "
        "impedances, made with the project's own decks on the core extracted by ``signoff extract`` on "
        f"{run['date']}. The table gives them at 5.25 GHz, and its last column is the noise bench's NF at "
        f"50 ohm, which the fit must repeat within {touchstone.TOLERANCE_DB:g} dB.")
    rows = []
    for name, (path, points, bench_db) in noise_table.items():
        point = next(point for point in points if point.frequency == 5.25e9)
        zopt = point.parameters.zopt
        rows.append([f"`{path.name} <../{TOUCHSTONE}/{path.name}>`_", f"{point.parameters.nfmin_db:.2f}",
                     f"{zopt.real:.1f} {'+' if zopt.imag >= 0 else '-'} j{abs(zopt.imag):.1f}",
                     f"{abs(point.gamma_opt):.3f}", f"{math.degrees(np.angle(point.gamma_opt)):.1f}",
                     f"{point.parameters.rn:.1f}", f"{bench_db:.2f}"])
    lines += list_table(["File", "NFmin (dB)", "Zopt (ohm)", "\\|Gamma_opt\\|", "Angle (deg)", "Rn (ohm)",
                         "NF at 50 ohm (dB)"], rows)
    return "\n".join(lines).rstrip("\n") + "\n"


# Run

def simulate(benches, corners, jobs, out):
    """Run signoff sim into a fresh folder; return its command line."""
    if (ROOT / out).exists():
        shutil.rmtree(ROOT / out)
    command = ["signoff", "sim", CONFIG, *benches, "--corner", ",".join(corners), "--samples", "0", "-j", str(jobs),
               "--out", str(out)]
    text = " ".join(command)
    print(f"Running {text}", flush=True)
    done = subprocess.run(command, cwd=ROOT)
    # signoff sim exits 1 when a row misses, which the table shows
    if done.returncode not in (0, 1):
        raise MeasurementError(f"signoff sim failed with exit code {done.returncode}")
    if not (ROOT / out / "spec" / "values.csv").is_file():
        raise MeasurementError(f"signoff sim left no {out}/spec/values.csv")
    return text


def figures_of_run(spec, rows, corners, benches):
    """Summaries of every row; rows of a bench that was left out are not run, sampled rows are nominal from the logs."""
    path = Path(spec) / "values.csv"
    listed = netlists(path)
    in_csv = [row for row in rows if row["figure"].split(".")[0] in benches and not row.get("samples")]
    summaries = table(path, in_csv, corners)
    result = {}
    for row in rows:
        bench, figure = row["figure"].split(".", 1)
        if bench not in benches:
            if bench != MODEL_BENCH:
                raise MeasurementError(f"row {row['name']} needs the bench {bench}, which the run left out")
            result[row["name"]] = Summary(row)
            continue
        if row.get("samples"):
            found = [(corner, value) for corner in corners for value in logged(Path(spec) / bench / corner, figure)]
            summary = summarise(row, found, corners)
            netlist = {}
        else:
            summary = summaries[row["name"]]
            netlist = {corner: listed[(row["name"], corner)] for corner in corners}
        if bench == MODEL_BENCH:
            summary.view = "model"
        else:
            views = {view_of(spec, bench, corner, netlist.get(corner)) for corner in corners}
            if len(views) != 1:
                raise MeasurementError(f"bench {bench} simulated lna_core in more than one view")
            summary.view = views.pop()
        result[row["name"]] = summary
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Simulate every row at every corner and write the datasheet, "
                                     "its plots and the Touchstone files")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--model", default=MODEL, help="the model's report with its error budget")
    args = parser.parse_args(argv)
    start = time.monotonic()
    try:
        if args.jobs < 1:
            raise MeasurementError(f"--jobs must be at least 1, not {args.jobs}")

        # Read the configuration and the recorded runs
        corner_list, rows, configured = configuration()
        corners = [corner["name"] for corner in corner_list]
        benches = BENCHES + [bench for bench in configured if bench not in BENCHES]
        if missing := [bench for bench in BENCHES if bench not in configured]:
            raise MeasurementError(f"{CONFIG} has no bench {', '.join(missing)}")
        if MODEL_BENCH not in configured:
            print(f"{CONFIG} has no model bench, so the model rows are missing and the datasheet marks them not run")
        model_path = ROOT / args.model
        model = read_model(model_path) if model_path.is_file() else None
        if model is None:
            print(f"{touchstone.shown(model_path)} is missing, so the datasheet will stop after the plots and "
                  "Touchstone files")
        sweep = read_sweep(ROOT / SWEEP)
        two_tone = read_two_tone(ROOT / TWO_TONE)
        record = read_record(ROOT / RECORD, [row for row in rows if row.get("samples")])
        port_names = ports()

        if sorted(two_tone["corners"]) != sorted(corners):
            raise MeasurementError(f"{TWO_TONE} holds {', '.join(two_tone['corners'])}, the run needs "
                                   f"{', '.join(corners)}")

        # Simulate every bench at every corner
        command = simulate(benches, corners, args.jobs, OUT)
        date = datetime.date.today().isoformat()
        spec = ROOT / OUT / "spec"
        summaries = figures_of_run(spec, rows, corners, benches)
        print("Rows at " + ", ".join(corners) + ":")
        for summary in summaries.values():
            if summary.met is None:
                print(f"  {summary.name:18s} not run")
            else:
                unit = f" {summary.row['unit']}" if summary.row.get("unit") else ""
                print(f"  {summary.name:18s} {number(summary.minimum[0])} to {number(summary.maximum[0])}{unit}, "
                      f"typical {number(summary.typical)}, {met_text(summary)}")

        # Read the sp bench's figures with their frequencies
        names = [figure for name in SP_FIGURES for figure in (name, partner(name))]
        sp_figures = {corner: post_figures(spec / "sp" / corner, names) for corner in corners}

        # Plot the run
        plots = ROOT / PLOTS
        worst = summaries["s21"].minimum[1]
        shown = list(dict.fromkeys([TYPICAL, worst]))
        runs = {corner: (read_wrdata(spec / "sp" / corner / "sp_band.txt", S_NAMES),
                         read_wrdata(spec / "sp" / corner / "sp_wide.txt", S_NAMES)) for corner in shown}
        written = {label: path for label, (path, _) in plot_sparameters(runs, shown, plots).items()}
        curves = {}
        for corner in corners:
            data = read_wrdata(spec / "noise" / corner / "noise.txt", ["inoise_spectrum"])
            curves[corner] = (data["frequency"], noise.noise_figure_db(data["inoise_spectrum"]))
        plot_noise(curves, plots / "nf_frequency.png")
        plot_temperature(sweep, plots / "temperature.png")
        plot_startup({corner: startup_current(spec / "startup" / corner / STARTUP_FILE) for corner in corners},
                     plots / "startup.png")
        written.update(noise=plots / "nf_frequency.png", temperature=plots / "temperature.png",
                       startup=plots / "startup.png")

        # Write the Touchstone files
        bench_nf = {corner: figures["nf"] for corner, figures in values.read_values(spec / "values.csv", {"nf"}).items()}
        generator = f"make datasheet (python3 -m hemla.datasheet --jobs {args.jobs})"
        files = touchstone.build(spec, corners, ROOT / TOUCHSTONE, args.jobs, generator, bench_nf)

        # Write the datasheet
        if model is None:
            raise MeasurementError(f"{touchstone.shown(model_path)} is missing; make model writes it. {DOC} was not written")
        context = {"run": {"command": command, "date": date, "jobs": args.jobs}, "corners": corner_list,
                   "summaries": summaries, "record": record, "sweep": sweep, "model": model, "plots": written,
                   "two_tone": two_tone, "sp_figures": sp_figures,
                   "worst": worst, "ports": port_names,
                   "noise": {name: (path, points, bench_nf[name]) for name, (path, points) in files.items()}}
        (ROOT / DOC).write_text(render(context))
        print(f"Wrote {DOC}")
    except (MeasurementError, runner.SimulationError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    finally:
        print(f"Took {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
