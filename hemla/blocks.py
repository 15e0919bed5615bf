"""Block simulations for the model"""

import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hemla import noiseparams, runner, sizing
from hemla.ngspice import MeasurementError, read_log, read_wrdata
from hemla.noise import noise_factor
from hemla.twoport import y_from_s

BAND = (5.15e9, 5.25e9, 5.35e9)
CENTRE = 5.25e9
# Spacing of the two tones, for the second-order products at the difference frequency
SPACING = 50e6
SOURCE_OHM = 50.0
# Bias tees: ideal, noiseless and far from any pole of the circuit
CHOKE = "1"
BLOCK = "1"
SWEEPS = {
    "band": f"lin 3 {BAND[0]:g} {BAND[-1]:g}",
    "second": f"lin 3 {2 * BAND[0]:g} {2 * BAND[-1]:g}",
    "difference": f"lin 1 {SPACING:g} {SPACING:g}",
}
BENCH_LINES = ("Vsupply", "Xpackage", "Xpadin", "Xpadout")


SimulationError = runner.SimulationError


def lna_top(root=runner.ROOT):
    """The coil values and the lna subcircuit of cells/lna.sp, without its cell includes."""
    text = (Path(root) / "cells" / "lna.sp").read_text()
    params = re.findall(r"(?m)^\.param .*$", text)
    body = re.search(r"(?ms)^\.subckt lna .*?^\.ends lna\s*$", text)
    if not params or not body:
        raise MeasurementError("cells/lna.sp holds no .param line or no lna subcircuit")
    return "\n".join(params) + "\n" + body[0] + "\n"


def lna_flat(root=runner.ROOT):
    """The lna subcircuit's lines at the top level, with vss and lsret on the board, so probes reach its inner nets."""
    text = (Path(root) / "cells" / "lna.sp").read_text()
    body = re.search(r"(?ms)^\.subckt lna [^\n]*\n(.*?)^\.ends lna\s*$", text)
    if not body:
        raise MeasurementError("cells/lna.sp holds no lna subcircuit")
    lines = [line for line in body[1].splitlines() if line.strip() and not line.lstrip().startswith("*")]
    return "\n".join(re.sub(r"\b(vss|lsret)\b", "0", line) for line in lines) + "\n"


def bench_lines(root=runner.ROOT, deck="benches/noise.sp"):
    """The supply and pad lines of the noise testbench, so the model's decks share its values."""
    text = (Path(root) / deck).read_text()
    found = {}
    for line in text.splitlines():
        name = line.split()[0] if line.split() else ""
        if name in BENCH_LINES:
            found[name] = line
    missing = [name for name in BENCH_LINES if name not in found]
    if missing:
        raise MeasurementError(f"{deck} has no {', '.join(missing)}")
    return found


def kelvin(celsius):
    return float(celsius) + 273.15


@dataclass
class Corner:
    """Where the blocks are simulated: the header and cell netlist of one corner, and the die temperature."""
    header: str
    netlist: Path
    folder: Path
    temp: float
    vdd: float
    name: str = ""

    @classmethod
    def from_environment(cls):
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise MeasurementError(f"{', '.join(missing)} not set; the model runs as a signoff command bench")
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        for path in (header, netlist):
            if not path.is_file():
                raise MeasurementError(f"{path} is missing")
        return cls(header.read_text(), netlist, Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_TEMP"]),
                   float(os.environ["SIGNOFF_VDD"]), os.environ.get("SIGNOFF_CORNER", ""))

    def moved(self, temp, vdd, folder):
        """The same process and passives at another die temperature and supply."""
        header, count = re.subn(r"(?m)^\.temp\s+\S+\s*$", f".temp {temp:g}", self.header)
        header, supplies = re.subn(r"(?m)^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={vdd:g}", header)
        if count != 1 or supplies != 1:
            raise MeasurementError("the corner header has no single .temp line and .param vdd line")
        return Corner(header, self.netlist, Path(folder), temp, vdd, f"{self.name} {vdd:g} V {temp:g} C")

    @property
    def kelvin(self):
        return kelvin(self.temp)

    def run(self, name, body):
        """Run one block deck in its own folder; return the folder."""
        folder = self.folder / name
        includes = (f".include {self.netlist.resolve()}\n.include {runner.ROOT}/models/coil.sp\n"
                    f".include {runner.ROOT}/models/pad.sp\n.include {runner.ROOT}/models/package.sp\n")
        runner.run(folder, f"Hemla model block {name}", includes + lna_top() + body, header_text=self.header)
        return folder


def s_vectors(ports):
    return " ".join(f"s_{row}_{column}" for row in range(1, ports + 1) for column in range(1, ports + 1))


def sp_control(ports, sweeps=SWEEPS):
    lines = [".control", "set wr_singlescale", "set wr_vecnames"]
    for name, sweep in sweeps.items():
        lines += [f"sp {sweep} 0", f"wrdata sp_{name}.txt {s_vectors(ports)}", "destroy"]
    return lines


def read_s(folder, ports, sweeps=SWEEPS):
    """{sweep: (frequencies, S matrices)} from the wrdata files of sp_control."""
    found = {}
    for name in sweeps:
        data = read_wrdata(Path(folder) / f"sp_{name}.txt")
        frequency = data.get("frequency")
        if frequency is None:
            raise MeasurementError(f"{folder}/sp_{name}.txt has no frequency scale")
        s = np.zeros((frequency.size, ports, ports), dtype=complex)
        for row in range(ports):
            for column in range(ports):
                key = f"s_{row + 1}_{column + 1}"
                if key not in data:
                    raise MeasurementError(f"{folder}/sp_{name}.txt has no {key}")
                s[:, row, column] = data[key]
        found[name] = (frequency, s)
    return found


# Core: rfin, lg_in, gate, drain and source as five ports, biased as in the amplifier
CORE_PORTS = ("rfin", "lg_in", "gate", "drain", "source")


def core_bias():
    """The core and its reference at the corner's supply, with the coils' DC drops through ideal chokes."""
    return f"""Vvdd vdd 0 {{vdd}}
Xcore rfin lg_in gate source drain ibias vdd 0 lna_core
Xref ibias vdd 0 cgm_ref
XLdc vdd drain_dc 0 coil l={{ldrain}}
Lchoke_drain drain_dc drain {CHOKE}
XLsdc source_dc 0 0 coil l={{lsource}}
Lchoke_source source source_dc {CHOKE}
"""


def core_deck():
    ports = []
    for number, node in enumerate(CORE_PORTS, start=1):
        if node in ("rfin", "lg_in"):
            ports.append(f"Vport{number} {node} 0 dc 0 ac {1 if number == 1 else 0} portnum {number} z0 50")
        else:
            ports.append(f"Cblock{number} {node} port{number} {BLOCK}\n"
                         f"Vport{number} port{number} 0 dc 0 ac 0 portnum {number} z0 50")
    control = sp_control(len(CORE_PORTS))
    control.insert(3, "op\nlet gate_voltage = v(gate)\nlet source_voltage = v(source)\nlet drain_voltage = v(drain)\n"
                      "let supply_current = -i(vvdd)\nprint gate_voltage source_voltage drain_voltage supply_current")
    return core_bias() + "\n".join(ports) + "\n" + "\n".join(control) + "\n.endc"


@dataclass
class Core:
    sweeps: dict
    gate: float
    source: float
    drain: float
    supply_current: float

    def coupling(self):
        """Largest admittance between the input capacitor's ports and the device's, against the device's own."""
        _, s = self.sweeps["band"]
        y = y_from_s(s[1])
        cross = np.abs(y[np.ix_([0, 1], [2, 3, 4])]).max()
        return float(cross / np.abs(y[2, 2]))


def simulate_core(corner):
    folder = corner.run("core", core_deck())
    names = ["gate_voltage", "source_voltage", "drain_voltage", "supply_current"]
    values = read_log(folder / "run.log", names)
    return Core(read_s(folder, len(CORE_PORTS)), *(values[name] for name in names))


# Device block: gate to drain with the source port grounded, fitted for its noise parameters

def device_noise_deck(impedance):
    """F of the device block from a 290 K source of impedance Zs, into a noiseless load.

    ngspice 45 reads a resistor's temp as an offset from TNOM for its noise, so temp=-10.15 is 290 K.
    """
    element = sizing.source_reactance(impedance, "gate_in")
    return core_bias() + f"""Vrfin rfin 0 0
Vlg_in lg_in 0 0
Cground source 0 {BLOCK}
Vemf emf 0 dc 0 ac 1
Rsource emf tuned {impedance.real:g} temp=-10.15
{element}
Cblock_gate gate_in gate {BLOCK}
Rhold gate_in 0 1e9 noisy=0
Cblock_drain drain load {BLOCK}
Rload load 0 50 noisy=0
.control
set wr_singlescale
set wr_vecnames
noise v(load) Vemf {SWEEPS['band']}
setplot noise1
wrdata noise.txt inoise_spectrum
.endc"""


def fit_device(corner):
    """Fmin, Rn and Yopt of the device block at each band frequency, from .noise at several source impedances."""
    factors, admittances, frequency = [], [], None
    for index, impedance in enumerate(complex(z) for z in sizing.SOURCES):
        folder = corner.run(f"device_z{index}", device_noise_deck(impedance))
        data = read_wrdata(folder / "noise.txt", ["inoise_spectrum"])
        frequency = data["frequency"]
        zs = np.array([sizing.source_impedance(impedance, f) for f in frequency])
        # The input noise is referred to the EMF, so F follows from Re(Zs) alone
        factors.append(noise_factor(data["inoise_spectrum"], impedance.real))
        admittances.append(1 / zs)
    factors, admittances = np.array(factors), np.array(admittances)
    return frequency, [noiseparams.fit(admittances[:, point], factors[:, point]) for point in range(frequency.size)]


# Short-circuit noise currents of the device block at gate, drain and source
NOISE_PORTS = ("gate", "drain", "source")
# RC high-pass behind a unity VCVS, 45 degrees at the band centre, for the imaginary part of each cross spectrum
SHIFT_OHM = 1e3
SHIFT_FARAD = 1 / (2 * np.pi * CENTRE * SHIFT_OHM)


def shift(frequency):
    """Transfer of the phase-shift network: j w R C / (1 + j w R C)."""
    x = 2j * np.pi * np.asarray(frequency) * SHIFT_OHM * SHIFT_FARAD
    return x / (1 + x)


def short_noise_deck(first, second=None, shifted=False):
    """Output noise of one port's short-circuit current, or of the sum of two, the second one phase-shifted."""
    senses = "\n".join(f"Cshort_{node} {node} {node}_short {BLOCK}\nVshort_{node} {node}_short 0 0\n"
                        f"Hsense_{node} sense_{node} 0 Vshort_{node} 1" for node in NOISE_PORTS)
    if second is None:
        output = f"Eout out 0 sense_{first} 0 1"
    elif not shifted:
        output = f"Eout out 0 vol='v(sense_{first}) + v(sense_{second})'"
    else:
        output = (f"Ecopy copy 0 sense_{second} 0 1\nCshift copy shifted {SHIFT_FARAD:.8g}\n"
                  f"Rshift shifted 0 {SHIFT_OHM:g} noisy=0\nEout out 0 vol='v(sense_{first}) + v(shifted)'")
    return core_bias() + f"""Vrfin rfin 0 0
Vlg_in lg_in 0 0
{senses}
{output}
Vdummy dummy 0 dc 0 ac 1
Rdummy dummy 0 1k noisy=0
.control
set wr_singlescale
set wr_vecnames
noise v(out) Vdummy {SWEEPS['band']}
setplot noise1
wrdata noise.txt onoise_spectrum
.endc"""


def short_noise(corner):
    """Correlation matrix of the short-circuit noise currents at gate, drain and source, at each band frequency."""
    def spectrum(name, *args):
        folder = corner.run(f"short_{name}", short_noise_deck(*args))
        data = read_wrdata(folder / "noise.txt", ["onoise_spectrum"])
        return data["frequency"], data["onoise_spectrum"] ** 2

    ports = len(NOISE_PORTS)
    own = {}
    for node in NOISE_PORTS:
        frequency, own[node] = spectrum(node, node)
    matrix = np.zeros((frequency.size, ports, ports), dtype=complex)
    h = shift(frequency)
    for row, first in enumerate(NOISE_PORTS):
        matrix[:, row, row] = own[first]
        for column in range(row + 1, ports):
            second = NOISE_PORTS[column]
            _, plain = spectrum(f"{first}_{second}", first, second)
            _, turned = spectrum(f"{first}_{second}_shifted", first, second, True)
            real = (plain - own[first] - own[second]) / 2
            imaginary = (turned - own[first] - abs(h) ** 2 * own[second] - 2 * h.real * real) / (2 * h.imag)
            matrix[:, row, column] = real + 1j * imaginary
            matrix[:, column, row] = real - 1j * imaginary
    return frequency, matrix


# Passive blocks

def supply_and_pads(*pads, die_ground="0"):
    """The testbench's supply, package and named pads, with the die's vss on die_ground.

    The blocks put the die's vss on the board, which shorts the downbonds, because a chain of two-ports has no
    node that they could share. The whole-amplifier decks keep it behind the downbonds as vss.
    """
    lines = bench_lines()
    text = "\n".join([lines["Vsupply"], lines["Xpackage"], *(lines[pad] for pad in pads)]) + "\n"
    return re.sub(r"\bvss\b", die_ground, text)


def rf_ports(first, coupled):
    """Port 1 at a node, through an ideal DC block where the node carries bias, port 2 at rfout, and the band's sp."""
    if coupled:
        first_port = f"Cblock {first} port1 {BLOCK}\nVport1 port1 0 dc 0 ac 1 portnum 1 z0 50"
    else:
        first_port = f"Vport1 {first} 0 dc 0 ac 1 portnum 1 z0 50"
    return (f"{first_port}\nVport2 rfout 0 dc 0 ac 0 portnum 2 z0 50\n"
            + "\n".join(sp_control(2, {"band": SWEEPS["band"]})) + "\n.endc")


def passives_deck():
    """Lg as a two-port, Ls and the input pad as one-ports; ngspice's sp analysis needs two ports or more."""
    pad = bench_lines()["Xpadin"].replace(" rfin ", " pad_in ", 1)
    lines = ["Vvdd vdd 0 {vdd}", "XLg lg_a lg_b 0 coil l={lgate}", "XLs ls_a 0 0 coil l={lsource}", pad,
             "Vport1 lg_a 0 dc 0 ac 1 portnum 1 z0 50", "Vport2 lg_b 0 dc 0 ac 0 portnum 2 z0 50",
             "Vport3 ls_a 0 dc 0 ac 0 portnum 3 z0 50", "Vport4 pad_in 0 dc 0 ac 0 portnum 4 z0 50"]
    return "\n".join(lines + sp_control(4)) + "\n.endc"


def tank_deck():
    """Ld, the output match and pad, with Ld's supply end on the vdd net as the amplifier has it.

    The core keeps its decap and bias on vdd, but its drain is shorted to ground at RF and fed through an ideal
    choke, so the core's own noise stays out of the tank.
    """
    return supply_and_pads("Xpadin", "Xpadout") + f"""Rsource rfin 0 50 noisy=0
Xcore rfin lg_in gate source core_drain ibias vdd 0 lna_core
Xref ibias vdd 0 cgm_ref
XLg lg_in gate 0 coil l={{lgate}}
XLs source 0 0 coil l={{lsource}}
Lchoke core_dc core_drain {CHOKE}
XLdc vdd core_dc 0 coil l={{ldrain}}
Cground core_drain 0 {BLOCK}
XLd vdd drain 0 coil l={{ldrain}}
Xout drain rfout 0 out_match
""" + rf_ports("drain", coupled=True)


def zin_deck():
    """The amplifier seen at lg_in, looking into Lg, with the input capacitor's pad side left open."""
    return supply_and_pads("Xpadout") + f"{lna_flat()}Rhold rfin 0 1e9\n" + rf_ports("lg_in", coupled=True)


def amplifier_deck():
    """The whole amplifier between 50 ohm ports, as the sp testbench has it, across the band."""
    return (supply_and_pads("Xpadin", "Xpadout", die_ground="vss") + "Xdut rfin rfout vdd vss lsret lna\n"
            + rf_ports("rfin", coupled=False))


def bench_noise_deck(root=runner.ROOT):
    """The noise testbench itself, with the lna subcircuit defined here in place of its include."""
    text = runner.body_of(Path(root) / "benches" / "noise.sp", root)
    cells = re.compile(r"(?m)^\.include\s+\S*/cells/lna\.sp\s*$")
    models = re.compile(r"(?m)^\.include\s+\S*/models/(pad|package)\.sp\s*$")
    if len(cells.findall(text)) != 1:
        raise MeasurementError("benches/noise.sp no longer includes cells/lna.sp once")
    text = models.sub("", cells.sub("", text))
    text = re.sub(r"(?m)^\.param\s+vdd\s*=.*$", "", text)
    return text.replace("noise v(rfout) Vsource lin 3 5.15G 5.35G", f"noise v(rfout) Vsource {SWEEPS['band']}")


def simulate_bench_noise(corner):
    """F of the whole amplifier across the band, from the noise testbench on the same netlist."""
    folder = corner.run("amplifier_noise", bench_noise_deck())
    data = read_wrdata(folder / "noise.txt", ["inoise_spectrum"])
    return data["frequency"], noise_factor(data["inoise_spectrum"], SOURCE_OHM)


# DC sweep of the cascode's gate for M1's polynomial
SWEEP_HALF = 0.1
SWEEP_STEP = 0.002


def dc_sweep_deck(gate_source, drain):
    """M1 and M2 with the gate swept about M1's gate-source bias, the source grounded and the drain held."""
    return f"""Vvdd vdd 0 {{vdd}}
Xcore rfin lg_in gate 0 drain ibias vdd 0 lna_core
Xref ibias vdd 0 cgm_ref
Vrfin rfin 0 0
Vlg_in lg_in 0 0
Vgate gate 0 {gate_source:.6f}
Vdrain drain 0 {drain:.6f}
.control
set wr_singlescale
set wr_vecnames
dc Vgate {gate_source - SWEEP_HALF:.6f} {gate_source + SWEEP_HALF:.6f} {SWEEP_STEP}
let drain_current = -i(Vdrain)
wrdata sweep.txt drain_current
.endc"""


def simulate_dc_sweep(corner, gate_source, drain):
    folder = corner.run("dc_sweep", dc_sweep_deck(gate_source, drain))
    data = read_wrdata(folder / "sweep.txt", ["drain_current"])
    voltage = next(iter(data.values()))
    return np.asarray(voltage), np.asarray(data["drain_current"])

