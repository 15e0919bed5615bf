"""Run ngspice decks at the project's corners, outside sign-off."""

import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "hemla.limits.toml"
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = "ihp-sg13g2/libs.tech/ngspice/osdi"
# A failed operating point falls back to a transient one, which can leave the reference in its zero-current state
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|"
                   r"Unable to open input file|no such vector|Too (few|many) parameters|Undefined parameter|"
                   r"source stepping failed|Transient op started", re.M)


class SimulationError(RuntimeError):
    pass


def corners():
    """The corners of the locked limits, by name."""
    table = tomllib.loads(LIMITS.read_text())
    return {entry["name"]: entry for entry in table["corner"]}


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, MODELS).is_dir():
        raise SimulationError("PDK_ROOT does not hold ihp-sg13g2")
    return Path(root)


def header(corner, temp=None, vdd=None):
    """Model sections, temperature and supply of one corner."""
    root = pdk_root() / MODELS
    process = corner["process"]
    sections = {"MOSlv": f"mos_{process}", "MOShv": f"mos_{process}", "RES": f"res_{corner.get('res', 'typ')}",
                "CAP": f"cap_{corner.get('cap', 'typ')}", "HBT": f"hbt_{corner.get('hbt', 'typ')}",
                "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}"}
    lines = [f".lib {root}/corner{name}.lib {section}" for name, section in sections.items()]
    lines += [f".include {root}/sg13g2_bondpad.lib", ".option reltol=1e-4 method=gear",
              f".temp {corner['temp'] if temp is None else temp}"]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {path}" for path in sorted((pdk_root() / OSDI).glob("*.osdi"))]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def body_of(deck, root=ROOT):
    """A bench deck without its title, with $ROOT filled in."""
    text = Path(deck).read_text().replace("$ROOT", str(root))
    return text.split("\n", 1)[1]


def packaged(supply="{vdd}"):
    """The whole amplifier as the testbenches hold it: supply, package, pads, Ls's own bond and 50 ohm at each port."""
    return (f"Vsupply supply 0 {supply}\nXpackage supply 0 vdd vss lsret package\n"
            "Xpadin rfin vdd vss pad\nXpadout rfout vdd vss pad\nXdut rfin rfout vdd vss lsret lna\n"
            "Rsource rfin 0 50\nRload rfout 0 50\n")


def run(folder, title, body, corner=None, temp=None, vdd=None, params=(), header_text=None):
    """Write and run one deck in folder; return the log text, or raise on any ngspice error.

    header_text, such as the header that signoff writes for a command bench, stands in for the corner's own
    header and supply.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # Put the corner's parameters last, since the last .param wins over a deck's defaults
    if header_text is None:
        params = (("vdd", corner["vdd"] if vdd is None else vdd), *params)
        deck_header = header(corner, temp, vdd)
    else:
        deck_header = header_text + "\n"
    extra = "".join(f".param {name}={value}\n" for name, value in params)
    (folder / "run.sp").write_text(f"* {title}\n{deck_header}{body}\n{extra}.end\n")
    return simulate(folder)


def rerun(source, target, netlist):
    """Copy a signoff run folder to target with netlist as its cells.spice, and run its deck again there."""
    source, target = Path(source), Path(target)
    shutil.rmtree(target, ignore_errors=True)
    shutil.copytree(source, target)
    for old in target.glob("*.txt"):
        old.unlink()
    deck = target / "run.sp"
    deck.write_text(deck.read_text().replace(str(source.resolve()), str(target.resolve())))
    (target / "cells.spice").write_text(netlist)
    return simulate(target)


def simulate(folder):
    """Run the run.sp that folder holds; return the log text, or raise on any ngspice error."""
    folder = Path(folder)
    spiceinit(folder)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    found = ERROR.search(log)
    if done.returncode or found:
        raise SimulationError(f"ngspice failed in {folder}: " + (found[0] if found else f"exit {done.returncode}"))
    return log
