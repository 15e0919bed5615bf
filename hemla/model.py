"""Hemla LNA model"""

import argparse
import json
import re
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from hemla import blocks, linearity
from hemla.ngspice import MeasurementError
from hemla.twoport import (BOLTZMANN, T0, TwoPort, cascade, chain_from_y, chain_noise, noise_form, terminate, y_from_s,
                           y_noise_from_chain)

RS = blocks.SOURCE_OHM
RL = 50.0
# Supply and die temperature of the error budget
BUDGET = ((1.08, -40.0), (1.08, 105.0), (1.32, -40.0), (1.32, 105.0))
POLYNOMIAL_ORDER = 5
QUIET = TwoPort(np.zeros((2, 2), dtype=complex), np.zeros((2, 2), dtype=complex))


def db(factor):
    return float(10 * np.log10(factor))


@dataclass
class Simulations:
    """Every block simulation of one corner."""
    kelvin: float
    core: blocks.Core
    noise: list
    passives: dict
    tank: dict
    zin: dict
    amplifier: dict
    bench: tuple
    sweep: tuple


def simulate(corner, compared=True):
    """Run each block at the corner, in the order that the later ones need.

    The simulations that the model is only compared with (Zin, the amplifier's S and its noise testbench)
    are left out where compared is false, as at the error budget's points.
    """
    core = blocks.simulate_core(corner)
    frequency, fits = blocks.fit_device(corner)
    short_frequency, short = blocks.short_noise(corner)
    passives = blocks.read_s(corner.run("passives", blocks.passives_deck()), 4)
    band = {"band": blocks.SWEEPS["band"]}
    tank = blocks.read_s(corner.run("tank", blocks.tank_deck()), 2, band)
    zin = amplifier = bench = None
    if compared:
        zin = blocks.read_s(corner.run("zin", blocks.zin_deck()), 2, band)
        amplifier = blocks.read_s(corner.run("amplifier", blocks.amplifier_deck()), 2, band)
        bench = blocks.simulate_bench_noise(corner)
    sweep = blocks.simulate_dc_sweep(corner, core.gate - core.source, core.drain)
    runs = [("fit", frequency), ("short-circuit noise", short_frequency)]
    if bench:
        runs.append(("noise testbench", bench[0]))
    for name, found in runs:
        if not np.allclose(found, blocks.BAND, rtol=1e-9):
            raise MeasurementError(f"the {name} ran at {found} Hz, not the band's {blocks.BAND}")
    noise = [DeviceNoise(fit, matrix) for fit, matrix in zip(fits, short)]
    return Simulations(corner.kelvin, core, noise, passives, tank, zin, amplifier, bench, sweep)


# Two-ports of the amplifier at one frequency

def s_at(found, sweep, index):
    return found[sweep][1][index]


@dataclass
class Network:
    """The amplifier's blocks at one frequency: input pad, Cin, Lg, the device block with Ls, the output tank."""
    omega: float
    pad: TwoPort
    cin: TwoPort
    lg: TwoPort
    device: np.ndarray
    y_ls: complex
    tank: TwoPort | None
    kelvin: float

    @property
    def input_network(self):
        return self.pad.then(self.cin).then(self.lg)

    @property
    def lg_series(self):
        """Lg's series impedance, without its winding capacitance."""
        return -1 / self.lg.y[0, 1]

    @property
    def z_ls(self):
        return 1 / self.y_ls


def network(data, sweep, index):
    """Build the blocks at one point of a sweep from their S-parameters; every passive at the die temperature."""
    frequency, core_s = data.core.sweeps[sweep]
    core = y_from_s(core_s[index])
    passives = y_from_s(s_at(data.passives, sweep, index))
    ports = blocks.CORE_PORTS
    cin = core[np.ix_([ports.index("rfin"), ports.index("lg_in")], [ports.index("rfin"), ports.index("lg_in")])]
    device = core[np.ix_(*[[ports.index(node) for node in ("gate", "drain", "source")]] * 2)]
    tank = TwoPort.passive_y(y_from_s(s_at(data.tank, sweep, index)), data.kelvin) if sweep in data.tank else None
    return Network(2 * np.pi * frequency[index], TwoPort.shunt(passives[3, 3], data.kelvin),
                   TwoPort.passive_y(cin, data.kelvin), TwoPort.passive_y(passives[:2, :2], data.kelvin),
                   device, passives[2, 2], tank, data.kelvin)


# Device block noise: fitted between gate and drain with the source grounded

@dataclass
class DeviceNoise:
    """The device block's noise at one frequency: its fitted noise parameters and its short-circuit currents."""
    fit: object
    short: np.ndarray

    def matrix(self, net):
        """Noise currents at gate, drain and source.

        The fit gives the gate and drain currents with the source port shorted. The block is not a
        three-terminal device, since M2 and the mid node return noise to ground, so the source port's
        row comes from its own short-circuit noise currents.
        """
        y2 = net.device[:2, :2]
        matrix = np.array(self.short, dtype=complex)
        matrix[:2, :2] = y_noise_from_chain(chain_from_y(y2), chain_noise(self.fit.fmin, self.fit.rn, self.fit.yopt))
        return matrix

    def disagreement(self, net):
        """Largest difference between the fitted and the measured gate and drain currents, against the drain's."""
        fitted = self.matrix(net)[:2, :2]
        return float(np.abs(fitted - self.short[:2, :2]).max() / abs(self.short[1, 1]))


def quieted(net, noise, name):
    """The cascade with one block's noise taken out."""
    chain = {"input pad": net.pad, "Cin": net.cin, "Lg": net.lg, "device block": degenerated(net, noise),
             "output tank": net.tank}
    if name == "Ls":
        chain["device block"] = degenerated(net, noise, ls_noise=False)
    elif name == "device block":
        chain["device block"] = degenerated(net, None)
    else:
        chain[name] = TwoPort(chain[name].a, QUIET.ca)
    return cascade(*chain.values())


def degenerated(net, noise, ls_noise=True):
    """Gate to drain two-port of the device block with Ls at its source: the source port loaded by Ls."""
    cy3 = noise.matrix(net) if noise is not None else np.zeros((3, 3), dtype=complex)
    load = 4 * BOLTZMANN * net.kelvin * net.y_ls.real if ls_noise else 0.0
    y, cy = terminate(net.device, cy3, [0, 1], [net.y_ls], [[load]])
    return TwoPort.from_y(y, cy)


def cascade_at(net, noise):
    """Pad, Cin, Lg, the device block with Ls, and the tank, each once."""
    return net.input_network.then(degenerated(net, noise)).then(net.tank)


def node_voltages(net, drain_load):
    """Gate, drain and source voltages per volt of source EMF, with the drain loaded by an admittance."""
    source_side = net.input_network
    z_gate = source_side.output_impedance(RS)
    current = source_side.open_voltage(RS) / z_gate
    nodal = net.device + np.diag([1 / z_gate, drain_load, net.y_ls])
    return np.linalg.solve(nodal, np.array([current, 0, 0]))


# Input impedance in the paper's form

@dataclass
class InputParameters:
    frequency: float
    gm: float
    cgs: float
    rg: float
    lg: float
    rlg: float
    ls: float
    rls: float

    def zin(self):
        """Zin = Rg + Rcoil + gm Ls / Cgs + jw (Lg + Ls) + 1 / (jw Cgs)."""
        omega = 2 * np.pi * self.frequency
        return (self.rg + self.rlg + self.rls + self.gm * self.ls / self.cgs + 1j * omega * (self.lg + self.ls)
                + 1 / (1j * omega * self.cgs))


def input_parameters(net, frequency, gm):
    """Rg and the effective Cgs of M1 inside the cascode (drain and source shorted), and the coils' L and R."""
    z_gate = 1 / net.device[0, 0]
    z_lg, z_ls = net.lg_series, net.z_ls
    return InputParameters(frequency, gm, -1 / (net.omega * z_gate.imag), z_gate.real, z_lg.imag / net.omega, z_lg.real,
                           z_ls.imag / net.omega, z_ls.real)


# M1's polynomial

def polynomial(data):
    """a1, a2, a3 of the cascode's drain current in M1's gate-source voltage, about its bias."""
    voltage, current = data.sweep
    bias = data.core.gate - data.core.source
    coefficients = linearity.fit_polynomial(voltage, current, bias, POLYNOMIAL_ORDER)
    return coefficients[1], coefficients[2], coefficients[3]


def intercept(data, a1, a2, a3):
    """IIP3 at each band frequency, with the second-order products fed back through Ls at 2w and at the spacing.

    Both products beside the tones are taken, the lower one mixing with the negative spacing, where the
    feedback impedance is conjugate. Returns the frequency, IIP3, IIP3 from a1 and a3 alone, and |vgs / EMF|.
    """
    difference = network(data, "difference", 0)
    results = []
    for index, frequency in enumerate(blocks.BAND):
        fundamental = network(data, "band", index)
        second = network(data, "second", index)
        load = 1 / fundamental.tank.input_impedance(RL)
        voltages = node_voltages(fundamental, load)
        gain = voltages[0] - voltages[2]

        def feedback(net):
            cgs = -1 / (net.omega * (1 / net.device[0, 0]).imag)
            z_gate = net.input_network.output_impedance(RS)
            return linearity.feedback_impedance(net.z_ls, z_gate, cgs, a1, net.omega)

        spacing = feedback(difference)
        dbm = min(linearity.degenerated_iip3_dbm(a1, a2, a3, mixing, feedback(second), feedback(fundamental), gain, RS)
                  for mixing in (spacing, np.conj(spacing)))
        results.append((frequency, dbm, linearity.iip3_dbm(a1, a3, gain, RS), abs(gain)))
    return results


# The model at one corner

@dataclass
class Result:
    corner: str
    view: str
    nf_db: float
    nf_bench_db: float
    nf_error_db: float
    iip3_dbm: float
    iip3_frequency_hz: float
    band: list
    lines: list


def evaluate(data, corner, view):
    """Noise figure, Zin, S21 and IIP3 of the model, beside the simulated figures of the same netlist."""
    lines = []
    a1, a2, a3 = polynomial(data)
    lines.append(f"M1 polynomial about Vgs {data.core.gate - data.core.source:.4f} V: a1 {a1 * 1e3:.2f} mS, "
                 f"a2 {a2 * 1e3:.2f} mA/V^2, a3 {a3 * 1e3:.2f} mA/V^3; "
                 f"supply current {data.core.supply_current * 1e3:.3f} mA")

    # Noise and gain across the band
    lines.append("f GHz   device block: NFmin dB  Rn ohm  Zopt ohm        | model NF dB  testbench NF dB  | "
                 "model S21 dB  simulated S21 dB")
    band, centre = [], None
    bench_frequency, bench_factor = data.bench
    iip3 = intercept(data, a1, a2, a3)
    for index, frequency in enumerate(blocks.BAND):
        net = network(data, "band", index)
        noise = data.noise[index]
        fit = noise.fit
        whole = cascade_at(net, noise)
        factor = whole.noise_factor(RS)
        s21 = 2 * whole.voltage_gain(RS, RL)
        simulated = s_at(data.amplifier, "band", index)[1, 0]
        zopt = fit.zopt
        lines.append(f"{frequency / 1e9:5.2f}   {fit.nfmin_db:20.2f}  {fit.rn:6.1f}  {zopt.real:6.1f}{zopt.imag:+7.1f}j"
                     f"     | {db(factor):11.3f}  {db(bench_factor[index]):15.3f}  | {20 * np.log10(abs(s21)):12.2f}  "
                     f"{20 * np.log10(abs(simulated)):16.2f}")
        band.append({"frequency_hz": frequency, "nf_db": db(factor), "nf_bench_db": db(bench_factor[index]),
                     "s21_db": float(20 * np.log10(abs(s21))), "iip3_dbm": iip3[index][1]})
        if frequency == blocks.CENTRE:
            centre = (db(factor), db(bench_factor[index]), net, noise)
    if centre is None:
        raise MeasurementError("the band holds no point at 5.25 GHz")
    nf, nf_bench, net, noise = centre
    lines.append(f"Device block at 5.25 GHz: fitted and short-circuit noise currents differ by "
                 f"{noise.disagreement(net):.1%} of the drain's; Cin's ports couple to the device block's by "
                 f"{data.core.coupling():.1e} of the gate's own admittance, which the model leaves out")

    # Pucel's form of the device block and of the whole input
    device_form = noise_form(chain_noise(noise.fit.fmin, noise.fit.rn, noise.fit.yopt))
    whole_form = noise_form(cascade_at(net, noise).ca)
    for name, form in (("device block", device_form), ("whole amplifier at rfin", whole_form)):
        lines.append(f"{name} at 5.25 GHz: Gn {form.gn * 1e3:.3f} mS, Ru {form.ru:.2f} ohm, "
                     f"Zc {form.zc.real:.1f}{form.zc.imag:+.1f}j ohm, Fmin {db(form.fmin):.3f} dB, "
                     f"Zopt {form.zopt.real:.1f}{form.zopt.imag:+.1f}j ohm")

    # Each block's share of the noise factor
    lines.append("Noise factor with one block made noiseless, 5.25 GHz (F - 1 falls by its share):")
    whole = cascade_at(net, noise).noise_factor(RS)
    for name in ("input pad", "Cin", "Lg", "Ls", "device block", "output tank"):
        lines.append(f"  {name:14s} {whole - quieted(net, noise, name).noise_factor(RS):.4f}")

    # Input impedance
    parameters = input_parameters(net, blocks.CENTRE, a1)
    cascade_zin = net.lg.then(degenerated(net, noise)).then(net.tank).input_impedance(RL)
    s11 = s_at(data.zin, "band", blocks.BAND.index(blocks.CENTRE))[0, 0]
    simulated_zin = 50 * (1 + s11) / (1 - s11)
    equation = parameters.zin()
    lines.append(f"Input parameters at 5.25 GHz: gm {parameters.gm * 1e3:.2f} mS, "
                 f"Cgs {parameters.cgs * 1e15:.1f} fF, "
                 f"Rg {parameters.rg:.2f} ohm, Lg {parameters.lg * 1e9:.3f} nH ({parameters.rlg:.2f} ohm), "
                 f"Ls {parameters.ls * 1e9:.3f} nH ({parameters.rls:.2f} ohm)")
    lines.append("Zin looking into Lg at 5.25 GHz (ohm):")
    for label, value in (("equation  Rg + Rcoil + gm Ls/Cgs + jw(Lg + Ls) + 1/(jw Cgs)", equation),
                         ("blocks    cascade of Lg, the device block with Ls, the tank", cascade_zin),
                         ("simulated same netlist, Cin's pad side open", simulated_zin)):
        lines.append(f"  {label:62s} {value.real:7.2f}{value.imag:+8.2f}j")

    # IIP3
    lines.append("IIP3 across the band, dBm (from a1 and a3 alone, without the second-order feedback)")
    for frequency, dbm, memoryless, gain in iip3:
        lines.append(f"  {frequency / 1e9:5.2f} GHz  {dbm:7.2f}  ({memoryless:6.2f})   |vgs / EMF| {gain:.3f}")
    worst_frequency, worst = linearity.worst_across_band([item[0] for item in iip3], [item[1] for item in iip3])

    return Result(corner, view, nf, nf_bench, abs(nf - nf_bench), float(worst), float(worst_frequency), band, lines)


# Error budget over supply and die temperature

def feed_conductance(data):
    """The rppd feed's conductance at M1's gate, read at the tone spacing where Cgs carries no loss."""
    return float(network(data, "difference", 0).device[0, 0].real)


def noise_shares(data):
    """Each noise source's part of F - 1 at 5.25 GHz; the blocks are uncorrelated, so the parts add up to F - 1."""
    index = blocks.BAND.index(blocks.CENTRE)
    net, noise = network(data, "band", index), data.noise[index]
    feed = np.zeros((3, 3), dtype=complex)
    feed[0, 0] = 4 * BOLTZMANN * net.kelvin * feed_conductance(data)
    device = noise.matrix(net)

    def with_device(matrix, ls_noise=False):
        y, cy = terminate(net.device, matrix, [0, 1], [net.y_ls],
                          [[4 * BOLTZMANN * net.kelvin * net.y_ls.real if ls_noise else 0.0]])
        return TwoPort.from_y(y, cy)

    quiet_device = with_device(np.zeros((3, 3), dtype=complex))
    sources = {
        "M1 and M2": (QUIET, QUIET, QUIET, with_device(device - feed), QUIET),
        "rppd feed": (QUIET, QUIET, QUIET, with_device(feed), QUIET),
        "Lg loss": (QUIET, QUIET, net.lg, quiet_device, QUIET),
        "Ls loss": (QUIET, QUIET, QUIET, with_device(np.zeros((3, 3), dtype=complex), ls_noise=True), QUIET),
        "pad and Cin": (net.pad, net.cin, QUIET, quiet_device, QUIET),
        "output tank": (QUIET, QUIET, QUIET, quiet_device, net.tank),
    }
    shares = {}
    for name, noisy in sources.items():
        stages = [TwoPort(whole.a, part.ca) for whole, part in
                  zip((net.pad, net.cin, net.lg, quiet_device, net.tank), noisy)]
        shares[name] = cascade(*stages).noise_factor(RS) - 1
    return shares


def gain_factors(data):
    """S21 at 5.25 GHz as 2 (vgs / EMF) (i_drain / vgs) (v_out / i_drain): input match, gm and the output tank."""
    index = blocks.BAND.index(blocks.CENTRE)
    net = network(data, "band", index)
    load = 1 / net.tank.input_impedance(RL)
    gate, drain, source = node_voltages(net, load)
    ratio = RL / (net.tank.a[0, 0] * RL + net.tank.a[0, 1])
    return {"input match": abs(gate - source), "gm": abs(drain * load / (gate - source)),
            "output tank": abs(ratio / load)}


@dataclass
class Point:
    vdd: float
    temp: float
    nf_db: float
    s21_db: float
    gm: float
    cgs: float
    noise: dict
    gain: dict


def point(data, vdd, temp):
    index = blocks.BAND.index(blocks.CENTRE)
    net = network(data, "band", index)
    whole = cascade_at(net, data.noise[index])
    parameters = input_parameters(net, blocks.CENTRE, polynomial(data)[0])
    return Point(vdd, temp, db(whole.noise_factor(RS)), float(20 * np.log10(abs(2 * whole.voltage_gain(RS, RL)))),
                 parameters.gm, parameters.cgs, noise_shares(data), gain_factors(data))


def budget(nominal, points):
    """The change of NF and S21 from the nominal point, and each source's share of it in dB.

    The noise parts add up in F, so each part's change is turned into dB at the mean F of the two points;
    what that leaves is printed as the rest. The gain factors multiply, so their dB changes add exactly.
    """
    rows = []
    for other in points:
        mean = (10 ** (nominal.nf_db / 10) + 10 ** (other.nf_db / 10)) / 2
        to_db = 10 / np.log(10) / mean
        nf_shares = {name: float((other.noise[name] - nominal.noise[name]) * to_db) for name in nominal.noise}
        nf_change = other.nf_db - nominal.nf_db
        nf_shares["rest"] = float(nf_change - sum(nf_shares.values()))
        s21_shares = {name: float(20 * np.log10(other.gain[name] / nominal.gain[name])) for name in nominal.gain}
        s21_change = other.s21_db - nominal.s21_db
        s21_shares["rest"] = float(s21_change - sum(s21_shares.values()))
        rows.append({"vdd": other.vdd, "temp": other.temp, "nf_db": other.nf_db, "s21_db": other.s21_db,
                     "gm_ms": other.gm * 1e3, "cgs_ff": other.cgs * 1e15,
                     "nf_change_db": float(nf_change), "s21_change_db": float(s21_change),
                     "nf_shares_db": nf_shares, "s21_shares_db": s21_shares})
    return {"nominal": {"vdd": nominal.vdd, "temp": nominal.temp, "nf_db": nominal.nf_db, "s21_db": nominal.s21_db,
                        "gm_ms": nominal.gm * 1e3, "cgs_ff": nominal.cgs * 1e15},
            "source_kelvin": T0, "points": rows}


def budget_lines(table):
    nominal = table["nominal"]
    lines = [f"Error budget at 5.25 GHz against {nominal['vdd']:g} V and {nominal['temp']:g} C "
             f"(NF {nominal['nf_db']:.3f} dB, S21 {nominal['s21_db']:.2f} dB, gm {nominal['gm_ms']:.1f} mS, "
             f"Cgs {nominal['cgs_ff']:.0f} fF); the source stays at 290 K at every point, so it has no share"]
    for figure, unit in (("nf", "NF"), ("s21", "S21")):
        names = list(table["points"][0][f"{figure}_shares_db"])
        lines.append(f"{unit} change and shares, dB")
        lines.append(f"  {'vdd V':>5} {'T C':>5} {'gm mS':>6} {'Cgs fF':>6} {unit + ' dB':>7} {'change':>7}  "
                     + "  ".join(f"{name:>11}" for name in names))
        for row in table["points"]:
            lines.append(f"  {row['vdd']:5.2f} {row['temp']:5.0f} {row['gm_ms']:6.1f} {row['cgs_ff']:6.0f} "
                         f"{row[figure + '_db']:7.3f} {row[figure + '_change_db']:+7.3f}  "
                         + "  ".join(f"{row[figure + '_shares_db'][name]:+11.3f}" for name in names))
    return lines


def view_of(netlist):
    text = Path(netlist).read_text()
    return "extracted core" if re.search(r"(?m)^\*.*extracted", text) else "schematic"


def run_corner(corner):
    view = view_of(corner.netlist)
    print(f"Hemla model at {corner.name or 'the corner'}, {corner.vdd:g} V, {corner.temp:g} C, {view}", flush=True)
    data = simulate(corner)
    return data, evaluate(data, corner.name, view)


def from_folder(folder, work):
    """The corner that a signoff sim run of the model bench left in folder, rerun in work."""
    folder = Path(folder)
    header, netlist = folder / "header.spice", folder / "cells.spice"
    for path in (header, netlist):
        if not path.is_file():
            raise MeasurementError(f"{path} is missing; run signoff sim signoff/hemla.toml model first")
    text = header.read_text()
    temp = re.search(r"(?m)^\.temp\s+(\S+)\s*$", text)
    vdd = re.search(r"(?m)^\.param\s+vdd\s*=\s*(\S+)\s*$", text)
    if not temp or not vdd:
        raise MeasurementError(f"{header} has no .temp line or no .param vdd line")
    return blocks.Corner(text, netlist, Path(work), float(temp[1]), float(vdd[1]), folder.name)


def main(argv=None):
    parser = argparse.ArgumentParser(description="The Hemla model at one corner, as a signoff command bench")
    parser.add_argument("--from", dest="source", help="a signoff sim run folder of the model bench, rerun here "
                        "instead of reading the SIGNOFF_ variables")
    parser.add_argument("--folder", default="build/model", help="work folder with --from")
    parser.add_argument("--budget", action="store_true", help="also the error budget over supply and temperature")
    parser.add_argument("--json", help="also write the result here")
    args = parser.parse_args(argv)
    try:
        if args.source:
            corner = from_folder(args.source, Path(args.folder).resolve() / "nominal")
        else:
            corner = blocks.Corner.from_environment()
        data, result = run_corner(corner)
        for line in result.lines:
            print(line)
        record = {key: value for key, value in asdict(result).items() if key != "lines"}
        if args.budget:
            points = []
            for vdd, temp in BUDGET:
                moved = corner.moved(temp, vdd, Path(args.folder).resolve() / f"v{vdd:g}_t{temp:g}")
                print(f"Budget point {vdd:g} V, {temp:g} C", flush=True)
                points.append(point(simulate(moved, compared=False), vdd, temp))
            nominal = point(data, corner.vdd, corner.temp)
            record["budget"] = budget(nominal, points)
            for line in budget_lines(record["budget"]):
                print(line)
    except (blocks.SimulationError, MeasurementError, np.linalg.LinAlgError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for path in filter(None, (corner.folder / "model.json", args.json)):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text(json.dumps(record, indent=1) + "\n")
    print(f"iip3_dbm = {result.iip3_dbm:.4f}")
    print(f"nf_db = {result.nf_db:.4f}")
    print(f"nf_error_db = {result.nf_error_db:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
