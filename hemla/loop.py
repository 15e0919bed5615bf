"""Return ratio of the reference's positive loop"""

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hemla import runner
from hemla.blocks import lna_top
from hemla.ngspice import MeasurementError, read_log, read_wrdata

CELL = "cgm_ref"
TOP = "lna"
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
DRIVE = "loop_drive"
PROBE = "vloop_probe"
LOWEST = 1e3
HIGHEST = 10e9
SWEEP = f"dec 40 {LOWEST:g} {HIGHEST:g}"
# The reference's two states differ by three decades of supply current: microamps stuck, milliamps running
RUNNING_MA = 1.0
RESULTS = "loop.txt"


@dataclass
class Probe:
    """Vectors of the break: the rewired gate (forward side), the net it left (return side), and the series source."""
    drive: str
    back: str
    source: str

    @property
    def vectors(self):
        return [f"v({self.drive})", f"v({self.back})", f"i({self.source})"]


def statements(lines):
    """Lines of a netlist joined over their continuations, without comments."""
    joined = []
    for line in lines:
        line = re.split(r"\s[$;]", line, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    return [re.sub(r"\s*=\s*", "=", statement) for statement in joined]


def subcircuit(text, name):
    """(start, first, end, ports, body statements) of one subcircuit.

    start and end index its .subckt and .ends lines, and first the body's first line after the header's continuations.
    """
    lines = text.split("\n")
    starts = [index for index, line in enumerate(lines) if re.match(rf"(?i)\s*\.subckt\s+{re.escape(name)}\s", line + " ")]
    if len(starts) != 1:
        raise MeasurementError(f"the netlist holds {len(starts)} subcircuits named {name}, not one")
    start = starts[0]
    end = next((index for index in range(start + 1, len(lines)) if re.match(r"(?i)\s*\.ends\b", lines[index])), None)
    if end is None:
        raise MeasurementError(f"the subcircuit {name} has no .ends")
    first = start + 1
    while first < end and lines[first].startswith("+"):
        first += 1
    header = statements(lines[start:first])[0]
    ports = [word.lower() for word in header.split()[2:] if "=" not in word]
    return start, first, end, ports, statements(lines[first:end])


def transistor(statement):
    """(name, drain, gate, source, model) of a MOS instance, or None for any other line."""
    words = statement.split()
    plain = [word for word in words if "=" not in word]
    if words[0][0] not in "Xx" or len(plain) != 6 or plain[-1].lower() not in (NMOS, PMOS):
        return None
    return words[0], plain[1].lower(), plain[2].lower(), plain[3].lower(), plain[-1].lower()


def diodes(devices, model, supplies):
    """Nets on which a device of this kind has its gate tied to its drain or source."""
    return {gate for _, drain, gate, source, kind in devices
            if kind == model and gate in (drain, source) and gate not in supplies and drain != source}


def find_break(body, ports):
    """The gate net and instance names of the PMOS that mirrors the PMOS diode into the NMOS diode.

    An extracted device comes back as one instance a finger, with source and drain in either order, so every piece
    with the same gate and the same channel nets is rewired together.
    """
    devices = [found for found in map(transistor, body) if found]
    supplies = set(ports)
    pmos_diodes, nmos_diodes = diodes(devices, PMOS, supplies), diodes(devices, NMOS, supplies)
    matches = [(name, gate, frozenset((drain, source))) for name, drain, gate, source, kind in devices
               if kind == PMOS and gate in pmos_diodes and {drain, source} & nmos_diodes and gate not in (drain, source)]
    groups = {(gate, channel) for _, gate, channel in matches}
    if len(groups) != 1:
        found = ", ".join(name for name, _, _ in matches) or "none"
        raise MeasurementError(f"{len(groups)} PMOS devices mirror a PMOS diode into an NMOS diode, not one "
                               f"(found: {found}), so the loop cannot be broken at one gate")
    gate = next(iter(groups))[0]
    return gate, [name for name, _, _ in matches]


def rewire(text, cell=CELL):
    """The netlist with the cell's loop broken at its mirror PMOS's gate, the probes placed in the cell.

    Returns the netlist, the return net, and the instances that were rewired.
    """
    start, first, end, ports, body = subcircuit(text, cell)
    gate, names = find_break(body, ports)
    nets = {word.lower() for statement in body for word in statement.split()[1:] if "=" not in word}
    if DRIVE in nets or any(statement.split()[0].lower() == PROBE for statement in body):
        raise MeasurementError(f"the cell {cell} already uses {DRIVE} or {PROBE}")
    rewired = []
    for statement in body:
        words = statement.split()
        if words[0] in names:
            words[2] = DRIVE
        rewired.append(" ".join(words))
    lines = text.split("\n")
    cut = "\n".join(lines[start:first] + rewired + probes(DRIVE, gate) + [lines[end]])
    return "\n".join(lines[:start] + [cut] + lines[end + 1:]), gate, names


def probes(drive, back):
    """The series voltage source and the shunt current source of the break, their AC levels set by parameters."""
    return [f"{PROBE} {drive} {back} dc 0 ac {{loop_volts}}", f"Iloop_probe 0 {drive} dc 0 ac {{loop_amps}}"]


def analysis(probe):
    """The operating point's supply current, then the sweep, writing the break's vectors."""
    return "\n".join([".control", "op", "let supply_ma = -1000 * i(vsupply)", "print supply_ma", f"ac {SWEEP}",
                      "set wr_singlescale", "set wr_vecnames", f"wrdata {RESULTS} {' '.join(probe.vectors)}", ".endc"])


def measure(folder, body, probe, header_text):
    """Run the voltage and the current injection on a circuit that holds the probes; return frequency and T."""
    runs = {}
    for name, volts, amps in (("voltage", 1, 0), ("current", 0, 1)):
        text = f"{body}\n.param loop_volts={volts} loop_amps={amps}\n{analysis(probe)}"
        runner.run(Path(folder) / name, f"Hemla loop, {name} injection", text, header_text=header_text)
        runs[name] = read_wrdata(Path(folder) / name / RESULTS, ["frequency", *probe.vectors])
    return return_ratio(runs["voltage"], runs["current"], probe)


def return_ratio(voltage, current, probe):
    """Return ratio from the two injections (Middlebrook's double injection), positive for negative feedback.

    Tv = -v(back) / v(drive) with the series source driven, Ti = -iy / ix with the shunt source driven, where iy
    flows from the return side into the break through the series source and ix on into the gate. Then
    T = (Tv Ti - 1) / (Tv + Ti + 2).
    """
    frequency = voltage["frequency"]
    if frequency.shape != current["frequency"].shape or not np.allclose(frequency, current["frequency"], rtol=1e-9):
        raise MeasurementError("the two injections were swept over different frequencies")
    drive, back, source = probe.vectors
    tv = -voltage[back] / voltage[drive]
    into_break = -current[source]
    ti = -into_break / (1 + into_break)
    return frequency, (tv * ti - 1) / (tv + ti + 2)


def figures(frequency, ratio, lowest=LOWEST, highest=HIGHEST):
    """The largest magnitude, where it is, and the signed real part at the lowest frequency.

    The reference's loop is positive feedback, so its return ratio is negative at low frequency; a positive one
    means the break is on some other loop.
    """
    frequency, ratio = np.asarray(frequency), np.asarray(ratio)
    if frequency.size < 2 or frequency[0] > lowest * 1.001 or frequency[-1] < highest * 0.999:
        raise MeasurementError(f"the sweep covers {frequency[0]:g} to {frequency[-1]:g} Hz, "
                               f"not {lowest:g} to {highest:g} Hz")
    if not np.all(np.isfinite(ratio)):
        raise MeasurementError("the return ratio is not finite at every frequency")
    if ratio[0].real >= 0:
        raise MeasurementError(f"the return ratio at {frequency[0]:g} Hz is {ratio[0].real:.4g}, negative feedback, "
                               "so the break is not on the reference's positive loop")
    peak = int(np.argmax(np.abs(ratio)))
    return [("return_ratio_max", float(abs(ratio[peak]))), ("return_ratio_peak_hz", float(frequency[peak])),
            ("return_ratio_low", float(ratio[0].real))]


def amplifier(root=runner.ROOT):
    """Coil values and the lna subcircuit of cells/lna.sp, and the path of the reference inside the testbench."""
    text = lna_top(root)
    body = subcircuit(text, TOP)[4]
    references = [statement.split()[0].lower() for statement in body
                  if statement.split()[0][0] in "Xx" and [word for word in statement.split() if "=" not in word][-1].lower() == CELL]
    if len(references) != 1:
        raise MeasurementError(f"the {TOP} subcircuit holds {len(references)} instances of {CELL}, not one")
    return text, f"xdut.{references[0]}"


def testbench(netlist, root=runner.ROOT):
    """The whole amplifier on its package and pads, as the other testbenches have it, with the rewired cells."""
    top, _ = amplifier(root)
    return f""".include {netlist}
.include {root}/models/coil.sp
.include {root}/models/pad.sp
.include {root}/models/package.sp
{top}
{runner.packaged()}"""


def run(folder, header, netlist, root=runner.ROOT):
    """Break the loop in the netlist's cgm_ref, run both injections at the header's corner, and return the figures."""
    folder = Path(folder)
    rewired, back, names = rewire(Path(netlist).read_text())
    print(f"Breaking {CELL}'s loop at the gate of {', '.join(names)}, which leaves net {back}", flush=True)
    path = folder / "loop_cells.spice"
    path.write_text(rewired)
    _, inside = amplifier(root)
    probe = Probe(f"{inside}.{DRIVE}", f"{inside}.{back}", f"v.{inside}.{PROBE}")
    frequency, ratio = measure(folder, testbench(path.resolve(), root), probe, header)
    check_running(folder)
    return figures(frequency, ratio)


def check_running(folder):
    """Fail unless both injections' operating points draw the running supply current."""
    for name in ("voltage", "current"):
        supply = read_log(Path(folder) / name / "run.log", ["supply_ma"])["supply_ma"]
        print(f"Supply current at the {name} injection's operating point: {supply:.4f} mA", flush=True)
        if supply < RUNNING_MA:
            raise MeasurementError(f"the {name} injection's operating point draws {supply:.4g} mA, so the reference "
                                   "is not running there")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hemla.loop",
                                     description="The reference's loop, broken at its mirror PMOS's gate, as a signoff "
                                                 "command bench")
    parser.parse_args(argv)
    try:
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
        if missing:
            raise MeasurementError(f"{', '.join(missing)} not set; the loop runs as a signoff command bench")
        header = Path(os.environ["SIGNOFF_HEADER"])
        if not header.is_file():
            raise MeasurementError(f"{header} is missing")
        found = run(os.environ["SIGNOFF_DIR"], header.read_text(), os.environ["SIGNOFF_NETLIST"])
    except (runner.SimulationError, MeasurementError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for name, value in found:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
