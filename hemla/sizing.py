"""Input device sizing for simultaneous noise and input match"""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from hemla import coils, noise, noiseparams, oppoint, runner, values
from hemla.ngspice import MeasurementError, read_log, read_wrdata

FREQUENCY = 5.25e9
OMEGA = 2 * np.pi * FREQUENCY
# The mirror's 20 times the reference's 0.35 mA
CORE_CURRENT = 7.0e-3
FINGER = 5.0
VCAS = 0.95
SOURCES = [50, 30, 80, 50 + 30j, 50 - 30j, 35 + 25j, 70 - 20j]
HEADROOM = 1.2
VIEWS = ("default", "pre_layout=0")
POWER_LIMIT = 10.0
LS_COIL = "XLs source vss vss coil l={ls}"
# Ls values for the largest Re(Zin)
GRID = np.round(np.arange(1, 41) * 0.1, 2) * 1e-9
# Worst of the power row's 20 fixed-seed samples, from a recorded startup run with the reference's output at
# 0.35 mA. Give --power-run once the bias changes, since --ceiling scales today's current by this figure.
WORST_POWER = 8.89


class NoMatch(runner.SimulationError):
    pass


def pair(width, view="default"):
    """The lines of M1 and M2 at one width in one device view."""
    if view not in VIEWS:
        raise runner.SimulationError(f"unknown device view {view!r}, expected one of {', '.join(VIEWS)}")
    fingers = max(1, round(width / FINGER))
    device = " pre_layout=0" if view == "pre_layout=0" else ""
    return (f"XM1 mid gate source vss sg13_lv_nmos w={width}u l=0.13u ng={fingers}{device}",
            f"XM2 drain vcas mid vss sg13_lv_nmos w={width}u l=0.13u ng={fingers}{device}")


def stage(width, gate_source, view="default", gate_wiring="20f"):
    """M1 under M2 at one width, Ls and Lg as the project's coils, drain current sensed by Vsense."""
    first, second = pair(width, view)
    wiring = f"XCwgate gate vss cparasitic c={gate_wiring}\n" if view == "pre_layout=0" else ""
    return f""".include {runner.ROOT}/models/coil.sp
.param lg=1n ls=0.4n cex=1e-18
{first}
Cex gate source {{cex}}
{second}
{wiring}Vss vss 0 0
Vcas vcas 0 {VCAS}
Vdrain supply 0 {{vdd}}
Vsense supply drain 0
{LS_COIL}
XLg input gate vss coil l={{lg}}
{gate_source}
"""


def source_reactance(impedance, node):
    """The ideal, noiseless element that gives the source its reactance at 5.25 GHz, from node tuned to node."""
    reactance = impedance.imag
    if reactance > 0:
        return f"Lsource tuned {node} {reactance / OMEGA}"
    if reactance < 0:
        return f"Csource tuned {node} {-1 / (OMEGA * reactance)}"
    return f"Rsource0 tuned {node} 1e-6 noisy=0"


def source_impedance(impedance, frequency):
    """Zs at a frequency of the 290 K resistor and the ideal element that source_reactance tunes at 5.25 GHz."""
    impedance = complex(impedance)
    ratio = frequency / FREQUENCY
    if impedance.imag > 0:
        return complex(impedance.real, impedance.imag * ratio)
    if impedance.imag < 0:
        return complex(impedance.real, impedance.imag / ratio)
    return complex(impedance.real, 0.0)


def edit(text, changes):
    """A deck with (old, new) replacements made; every old text must be in it."""
    for old, new in changes:
        if old not in text:
            raise runner.SimulationError(f"the stage deck has no {old!r} to change")
        text = text.replace(old, new, 1)
    return text


def peak(inductances, resistances):
    """The largest value of a curve sampled on an even grid and where it lies, by a parabola through the best three.

    The third value is True where the best sample ends the grid, so that the peak may lie beyond it.
    """
    inductances = np.asarray(inductances, dtype=float)
    resistances = np.asarray(resistances, dtype=float)
    if inductances.size != resistances.size or inductances.size < 3:
        raise MeasurementError(f"a peak needs at least 3 samples on both axes, not {inductances.size} and {resistances.size}")
    if not np.all(np.isfinite(resistances)):
        raise MeasurementError("the curve holds nan or inf")
    index = int(np.argmax(resistances))
    if index in (0, resistances.size - 1):
        return float(resistances[index]), float(inductances[index]), True
    low, middle, high = resistances[index - 1:index + 2]
    bend = low - 2 * middle + high
    shift = 0.5 * (low - high) / bend if bend else 0.0
    step = (inductances[index + 1] - inductances[index - 1]) / 2
    return float(middle - 0.25 * (low - high) * shift), float(inductances[index] + shift * step), False


class Stage:
    """One width and core current of M1 in one device view, simulated at one corner."""

    def __init__(self, width, folder, corner, cex=0.0, current=CORE_CURRENT, view="default", gate_wiring="20f"):
        self.width, self.folder, self.corner, self.cex = width, Path(folder), corner, cex
        self.current, self.view, self.gate_wiring = current, view, gate_wiring
        self.gate = self.bias()

    def deck(self, gate_source):
        return stage(self.width, gate_source, self.view, self.gate_wiring)

    def run(self, name, body, figures, params=()):
        """Run one deck and read the named figures from its log."""
        params = (("cex", max(self.cex, 1e-18)), *params)
        runner.run(self.folder / name, f"sizing {name}", body, self.corner, params=params)
        return read_log(self.folder / name / "run.log", figures)

    def bias(self, changes=(), name="bias"):
        """Gate voltage for the core current, in the stage deck or in a copy with changes made."""
        body = edit(self.deck("Vgate input 0 0.5"), changes) + f""".control
dc Vgate 0.3 0.9 0.001
let drain_current = i(Vsense)
meas dc vgate_bias when drain_current={self.current}
.endc"""
        return self.run(name, body, ["vgate_bias"])["vgate_bias"]

    def impedance(self, ls, lg):
        """Input impedance at the source side of the lossy Lg."""
        body = self.deck(f"Vgate input 0 dc {self.gate} ac 1") + """.control
ac lin 1 5.25G 5.25G
let impedance = -1/i(Vgate)
let resistance = real(impedance)
let reactance = imag(impedance)
print resistance reactance
.endc"""
        found = self.run("zin", body, ["resistance", "reactance"], (("ls", ls), ("lg", lg)))
        return complex(found["resistance"], found["reactance"])

    def curve(self, name, body, lg=1e-12, inductances=None):
        """Zin at 5.25 GHz at every Ls of a grid (the study's unless given) in one run; lg is one value or one a point."""
        inductances = GRID if inductances is None else inductances
        lg = np.broadcast_to(np.asarray(lg, dtype=float), np.shape(inductances))
        steps = []
        for index, (ls, lg_point) in enumerate(zip(inductances, lg)):
            steps += [f"alterparam ls={ls:.6g}", f"alterparam lg={lg_point:.6g}", "reset", "ac lin 1 5.25G 5.25G",
                      f"let zr{index} = real(-1/i(Vgate))", f"let zi{index} = imag(-1/i(Vgate))",
                      f"print zr{index} zi{index}"]
        names = [f"z{part}{index}" for index in range(len(inductances)) for part in "ri"]
        found = self.run(name, body + ".control\n" + "\n".join(steps) + "\n.endc", names)
        return np.array([complex(found[f"zr{index}"], found[f"zi{index}"]) for index in range(len(inductances))])

    def tuned_curve(self, name="tuned"):
        """Zin at every Ls of the grid with Lg tuning out the reactance, so that Lg's loss is counted."""
        body = self.deck(f"Vgate input 0 dc {self.gate} ac 1")
        lg = np.full(GRID.size, 1e-12)
        for step in range(3):
            impedances = self.curve(f"{name}{step}", body, lg)
            lg = np.maximum(1e-12, lg - impedances.imag / OMEGA)
        return impedances

    def largest_resistance(self):
        """The highest Re(Zin) that Ls and Lg give together, which M1's gate-drain capacitance caps."""
        return peak(GRID, self.tuned_curve().real)[0]

    def match(self, target=50.0):
        """Ls for Re(Zin) = target and Lg for Im(Zin) = 0, by secant steps on the simulated impedance."""
        ls, lg = 0.4e-9, 2.0e-9
        for _ in range(20):
            lg = max(0.1e-9, lg - self.impedance(ls, lg).imag / OMEGA)
            low, high = self.impedance(ls, lg), self.impedance(ls + 0.05e-9, lg)
            slope = (high.real - low.real) / 0.05e-9
            if slope <= 0:
                raise NoMatch(f"Re(Zin) no longer rises with Ls at {self.width:g} um")
            ls = min(max(0.02e-9, ls + np.clip((target - low.real) / slope, -0.2e-9, 0.2e-9)), 3e-9)
            lg = max(0.1e-9, lg - self.impedance(ls, lg).imag / OMEGA)
            final = self.impedance(ls, lg)
            if abs(final.real - target) < 0.05 and abs(final.imag) < 0.1:
                return ls, lg, final
        raise NoMatch(f"no input match at {self.width:g} um: Zin {final:.1f} ohm")

    def noise_factor(self, ls, lg, impedance):
        """F with a 290 K source of impedance Zs ahead of Lg; the reactance is ideal and so noiseless.

        ngspice 45 reads a resistor's temp as an offset from TNOM for its noise, so temp=-10.15 is 290 K.
        """
        element = source_reactance(impedance, "input")
        # Hold the gate bias through an ideal choke, so a series capacitor in the source does not float it
        source = f"""Vbias bias 0 {self.gate}
Lchoke bias input 10
Vgate emf 0 dc {self.gate} ac 1
Rsource emf tuned {impedance.real} temp=-10.15
{element}
Hsense sensed 0 Vsense 1"""
        body = self.deck(source) + """.control
set wr_singlescale
set wr_vecnames
noise v(sensed) Vgate lin 1 5.25G 5.25G
setplot noise1
wrdata noise.txt inoise_spectrum
.endc"""
        self.run("noise", body, [], (("ls", ls), ("lg", lg)))
        inoise = read_wrdata(self.folder / "noise" / "noise.txt", ["inoise_spectrum"])["inoise_spectrum"][0]
        return float(noise.noise_factor(inoise, impedance.real))


HEADING = (f"{'I mA':>5} {'W um':>6} {'Cex fF':>6} {'Vgs V':>6} {'Re max':>7} {'Ls nH':>6} {'Lg nH':>6} "
           f"{'Ropt':>6} {'Xopt':>6} {'Rn':>5} {'NFmin':>6} {'NF50':>6}")


def measure(width, cex, folder, corner, current=CORE_CURRENT, view="default", gate_wiring="20f"):
    """Match one width, current and Cex, fit its noise parameters through Lg; return the row and its line.

    The row is None where no input match exists.
    """
    name = f"i{current * 1e3:g}_w{width:g}_c{cex * 1e15:g}"
    point = Stage(width, Path(folder) / view.replace("=", "") / name, corner, cex, current, view, gate_wiring)
    largest = point.largest_resistance()
    prefix = f"{current * 1e3:5.2f} {width:6g} {cex * 1e15:6g} {point.gate:6.3f} {largest:7.1f}"
    if largest < 50:
        return None, f"{prefix}   no input match: Re(Zin) stays below 50 ohm"
    try:
        ls, lg, _ = point.match()
    except NoMatch as error:
        return None, f"{prefix}   no input match: {error}"
    impedances = [complex(z) for z in SOURCES]
    factors = [point.noise_factor(ls, lg, z) for z in impedances]
    fitted = noiseparams.fit(1 / np.array(impedances), factors)
    zopt = fitted.zopt
    row = dict(width=width, current=current, cex=cex, gate=point.gate, largest=largest, ls=ls, lg=lg,
               ropt=zopt.real, xopt=zopt.imag, rn=fitted.rn, nfmin=fitted.nfmin_db, nf50=10 * np.log10(factors[0]))
    return row, (f"{prefix} {ls * 1e9:6.3f} {lg * 1e9:6.3f} {zopt.real:6.1f} {zopt.imag:6.1f} {fitted.rn:5.1f} "
                 f"{row['nfmin']:6.2f} {row['nf50']:6.2f}")


def sweep(widths, currents, folder, corner, view="default", gate_wiring="20f", jobs=1):
    """Every width at every current, printed in order as the rows come in."""
    print(f"Core current {', '.join(f'{current * 1e3:.2f}' for current in currents)} mA, vcas {VCAS} V, "
          f"{FREQUENCY / 1e9:g} GHz, corner {corner['name']}, M1 and M2 {view}"
          + (f" with {gate_wiring} of gate wiring" if view != "default" else ""))
    print("Width and current sweep, no Cex")
    print(HEADING, flush=True)
    points = [(width, current) for current in currents for width in widths]
    rows = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        done = pool.map(lambda point: measure(point[0], 0.0, folder, corner, point[1], view, gate_wiring), points)
        for row, line in done:
            print(line, flush=True)
            if row:
                rows.append(row)
    return rows


def crossing(rows):
    """The neighbouring rows whose Ropt brackets 50 ohm, and how far between them 50 ohm lies."""
    for low, high in zip(rows, rows[1:]):
        if (low["ropt"] - 50) * (high["ropt"] - 50) <= 0:
            span = high["ropt"] - low["ropt"]
            return low, high, (50 - low["ropt"]) / span if span else 0.0
    return None


def cex_sweep(start, values, folder, corner, view="default", gate_wiring="20f"):
    """Ropt and NF at the chosen width and current against a gate-source capacitor, the other way to pull Ropt down."""
    print(f"Cex sweep at {start['width']:g} um and {start['current'] * 1e3:.2f} mA")
    print(HEADING)
    rows = [start]
    for cex in values:
        if cex <= 0:
            continue
        row, line = measure(start["width"], cex, folder, corner, start["current"], view, gate_wiring)
        print(line, flush=True)
        if row:
            rows.append(row)
    if not (found := crossing(rows)):
        print("No Cex in the sweep puts Ropt at 50 ohm")
        return None
    low, high, share = found
    nf = low["nf50"] + share * (high["nf50"] - low["nf50"])
    cex = low["cex"] + share * (high["cex"] - low["cex"])
    print(f"Cex for Ropt = 50 ohm: {cex * 1e15:.0f} fF, NF at 50 ohm {nf:.2f} dB against {rows[0]['nf50']:.2f} dB without Cex")
    return cex


def choose(rows):
    """The width whose Ropt through Lg sits at 50 ohm; failing that, the widest with Re(Zin) headroom."""
    usable = [row for row in rows if row["largest"] >= 50 * HEADROOM]
    if not usable:
        raise runner.SimulationError("no width leaves Re(Zin) headroom for the input match")
    if found := crossing(usable):
        low, high, share = found
        width = low["width"] + share * (high["width"] - low["width"])
        print(f"Ropt crosses 50 ohm at {width:.0f} um")
        return width
    best = min(usable, key=lambda row: abs(row["ropt"] - 50))
    print(f"Ropt through Lg stays above 50 ohm at every width with {HEADROOM - 1:.0%} headroom on Re(Zin).")
    print(f"Nearest: {best['width']:g} um, Ropt {best['ropt']:.1f} ohm, NF at 50 ohm {best['nf50']:.2f} dB "
          f"against NFmin {best['nfmin']:.2f} dB")
    return best["width"]


def choose_point(rows):
    """Width and current: the least current whose widths cross Ropt = 50 ohm, else the lowest NF at 50 ohm.

    Each current's own verdict is printed on the way, and the lowest Ropt that any input match reaches. Without a
    crossing, the row with the lowest NF at 50 ohm among those with headroom on Re(Zin) is taken.
    """
    if not rows:
        raise runner.SimulationError("no width and current has an input match")
    reached = None
    for current in sorted({row["current"] for row in rows}):
        print(f"At {current * 1e3:.2f} mA: ", end="")
        group = [row for row in rows if row["current"] == current]
        try:
            width = choose(group)
        except runner.SimulationError as error:
            print(error)
            continue
        if reached is None and crossing([row for row in group if row["largest"] >= 50 * HEADROOM]):
            reached = width, current
    lowest = min(rows, key=lambda row: row["ropt"])
    print(f"Lowest Ropt with any input match: {lowest['ropt']:.1f} ohm at {lowest['width']:g} um and "
          f"{lowest['current'] * 1e3:.2f} mA (Re(Zin) up to {lowest['largest']:.1f} ohm)")
    if reached:
        print(f"Ropt through Lg reaches 50 ohm at {reached[0]:.0f} um and {reached[1] * 1e3:.2f} mA")
        return reached
    usable = [row for row in rows if row["largest"] >= 50 * HEADROOM]
    if not usable:
        raise runner.SimulationError("no width and current leaves Re(Zin) headroom for the input match")
    best = min(usable, key=lambda row: row["nf50"])
    print(f"Ropt through Lg reaches 50 ohm at no width and current of the sweep. Lowest NF at 50 ohm with headroom: "
          f"{best['width']:g} um at {best['current'] * 1e3:.2f} mA, {best['nf50']:.2f} dB, Ropt {best['ropt']:.1f} ohm")
    return best["width"], best["current"]


def lowest_noise(rows, reference=300.0):
    """The row with the lowest NF at 50 ohm, and how far below the reference width's row it lies at the same current."""
    if not rows:
        raise runner.SimulationError("no width and current has an input match")
    best = min(rows, key=lambda row: row["nf50"])
    same = [row for row in rows if row["width"] == reference and row["current"] == best["current"]]
    return best, (same[0]["nf50"] - best["nf50"] if same else None)


def report_lowest_noise(rows, reference=300.0):
    """Print the width with the lowest NF at 50 ohm among all matches, then among those with headroom."""
    groups = (("any input match", rows),
              (f"{HEADROOM - 1:.0%} headroom on Re(Zin)", [row for row in rows if row["largest"] >= 50 * HEADROOM]))
    for label, group in groups:
        if not group:
            print(f"Lowest NF at 50 ohm with {label}: no width qualifies")
            continue
        best, margin = lowest_noise(group, reference)
        against = (f", {margin:.2f} dB below {reference:g} um" if margin is not None
                   else f", {reference:g} um not in this group")
        print(f"Lowest NF at 50 ohm with {label}: {best['width']:g} um at {best['current'] * 1e3:.2f} mA, "
              f"{best['nf50']:.2f} dB{against}")


TERMINALS = "dgsb"
Z1, Z2, WMIN = 0.34e-6, 0.38e-6, 0.15e-6


def drain_junction(width, fingers):
    """Drain area and perimeter in m2 and m that the kit computes for a schematic sg13_lv_nmos."""
    finger = max(width * 1e-6 / fingers, WMIN)
    if fingers % 2:
        return finger * (Z1 + (fingers - 1) / 2 * Z2), 2 * (finger * ((fingers - 1) / 2 + 1) + Z1 + (fingers - 1) / 2 * Z2)
    return finger * Z2 / 2 * fingers, (finger + Z2) * fingers


def admittances(device, voltages, corner, folder):
    """Y of a device with terminals d g s b at its bias and 5.25 GHz; rows are currents, columns the driven terminal."""
    matrix = np.zeros((4, 4), dtype=complex)
    for column, driven in enumerate(TERMINALS):
        sources = "".join(f"V{terminal} {terminal} 0 dc {voltages[terminal]:.9g} ac {int(terminal == driven)}\n"
                          for terminal in TERMINALS)
        prints = "".join(f"let yr_{terminal} = real(-i(V{terminal}))\nlet yi_{terminal} = imag(-i(V{terminal}))\n"
                         f"print yr_{terminal} yi_{terminal}\n" for terminal in TERMINALS)
        body = f"{device}\n{sources}.control\nac lin 1 {FREQUENCY:g} {FREQUENCY:g}\n{prints}.endc"
        folder_of_run = Path(folder) / f"drive_{driven}"
        runner.run(folder_of_run, f"admittance driven at {driven}", body, corner)
        found = read_log(folder_of_run / "run.log", [f"y{part}_{terminal}" for terminal in TERMINALS for part in "ri"])
        for row, terminal in enumerate(TERMINALS):
            matrix[row, column] = complex(found[f"yr_{terminal}"], found[f"yi_{terminal}"])
    return matrix


def device_figures(matrix):
    """gm, gmb, gds, the gate's capacitances, the source's capacitance to bulk and fT from a d g s b admittance matrix."""
    matrix = np.asarray(matrix, dtype=complex)
    if matrix.shape != (4, 4) or not np.all(np.isfinite(matrix)):
        raise MeasurementError(f"an admittance matrix must be 4 by 4 and finite, not {matrix.shape}")
    drain, gate, source, bulk = range(4)
    figures = dict(gm=matrix[drain, gate].real, gmb=matrix[drain, bulk].real, gds=matrix[drain, drain].real,
                   cgg=matrix[gate, gate].imag / OMEGA, cgs=-matrix[gate, source].imag / OMEGA,
                   cgd=-matrix[gate, drain].imag / OMEGA, cgb=-matrix[gate, bulk].imag / OMEGA,
                   csb=-matrix[source, bulk].imag / OMEGA)
    if not (figures["gm"] > 0 and figures["cgg"] > 0 and figures["cgs"] > 0):
        raise MeasurementError(f"gm {figures['gm']:.4g} S, Cgg {figures['cgg']:.4g} F and Cgs {figures['cgs']:.4g} F "
                               "must be positive")
    figures["ft"] = figures["gm"] / (2 * np.pi * figures["cgg"])
    return {name: float(value) for name, value in figures.items()}


def terminal_voltages(point):
    """M1's gate, source and drain voltages at its bias."""
    body = point.deck(f"Vgate input 0 {point.gate}") + """.control
op
let vg = v(gate)
let vs = v(source)
let vd = v(mid)
print vg vs vd
.endc"""
    found = point.run("op", body, ["vg", "vs", "vd"])
    return dict(d=found["vd"], g=found["vg"], s=found["vs"], b=0.0)


def m1_figures(point):
    """M1's figures from its admittances at the stage's bias, and its node voltages."""
    voltages = terminal_voltages(point)
    device = pair(point.width, point.view)[0].replace("XM1 mid gate source vss", "XM1 d g s b")
    return device_figures(admittances(device, voltages, point.corner, point.folder / "admittance")), voltages


def junctions(point, changes, name):
    """M1's source and drain junctions and M2's source junction, in fF, in a copy of the stage deck."""
    body = edit(point.deck(f"Vgate input 0 {point.gate}"), changes) + """.control
op
let cjs1 = @n.xm1.nsg13_lv_nmos[cjs]
let cjd1 = @n.xm1.nsg13_lv_nmos[cjd]
let cjs2 = @n.xm2.nsg13_lv_nmos[cjs]
print cjs1 cjd1 cjs2
.endc"""
    found = point.run(name, body, ["cjs1", "cjd1", "cjs2"])
    return tuple(found[key] * 1e15 for key in ("cjs1", "cjd1", "cjs2"))


BARE_COILS = """
.subckt coil_bare plus minus vss l=1n
Lbody plus mid {l}
Rloss mid minus {2*3.14159265*5.25e9*l/10}
.ends coil_bare
.subckt coil_ac_loss plus minus vss l=1n
Lbody plus mid {l}
Rloss mid minus {2*3.14159265*5.25e9*l/10}
Lshunt mid minus 1
Cplus plus vss {5e-15*l/1e-9}
Cminus minus vss {5e-15*l/1e-9}
.ends coil_ac_loss"""


def changes_to_try(point, figures, voltages):
    """(label, changes to the stage deck, whether M1 is biased again) for each candidate, one at a time."""
    first, second = pair(point.width, point.view)
    fingers = max(1, round(point.width / FINGER))
    area, perimeter = drain_junction(point.width, fingers)
    # Give as a value just above the kit's 1e-50 test, so that the kit takes the areas as given and the
    # source junction vanishes; the drain then needs the area that the kit would have computed
    no_source_junction = f" as=1e-24 ps=1e-18 ad={area:.6g} pd={perimeter:.6g}"
    include = f".include {runner.ROOT}/models/coil.sp"
    copies = "\nCcopy1 source source_ac 1\nRcopy1 source_ac 0 1G\nCcopy2 mid mid_ac 1\nRcopy2 mid_ac 0 1G"
    return [
        ("none", [], False),
        ("M1's source junction removed", [(first, first + no_source_junction)], False),
        ("M2's source junction removed", [(second, second + no_source_junction)], False),
        ("M2 replaced by a DC source holding M1's drain", [(second, f"Vmid mid 0 {voltages['d']:.9g}")], False),
        ("M1's Cgd cancelled by a negative capacitor", [(first, first + f"\nCcancel gate mid {-figures['cgd']:.6g}")], False),
        ("M1's Cgb cancelled", [(first, first + f"\nCcancel gate 0 {-figures['cgb']:.6g}")], False),
        ("M1's source-to-bulk capacitance cancelled", [(first, first + f"\nCcancel source 0 {-figures['csb']:.6g}")],
         False),
        ("M1's gmb cancelled at AC",
         [(first, first + copies + f"\nGcancel mid source source_ac 0 {figures['gmb']:.6g}")], False),
        ("M1's gds cancelled at AC",
         [(first, first + copies + f"\nGcancel mid source mid_ac source_ac {-figures['gds']:.6g}")], False),
        ("Ls without its 5 fF/nH", [(include, include + BARE_COILS), (LS_COIL, LS_COIL.replace(" coil ", " coil_bare "))],
         False),
        ("Ls's loss shorted at DC, current held at every Ls",
         [(include, include + BARE_COILS), (LS_COIL, LS_COIL.replace(" coil ", " coil_ac_loss "))], True),
        ("Ls ideal, current held at every Ls", [(LS_COIL, "Lsource source vss {ls}")], True),
        ("20 fF of gate wiring added", [(first, first + "\nCwiring gate 0 20f")], False),
        ("drain loaded by Ld (2 nH) and Cs (280 fF) into 50 ohm",
         [("Vsense supply drain 0", "Vsense supply drain_top 0\nXLd drain_top drain vss coil l=2n\n"
                                    "Cs drain output 280f\nRoutput output 0 50")], False),
    ]


def study(width, current, folder, corner, view="default", widths=()):
    """What caps Re(Zin): each candidate taken out alone at one width, then the trend against width."""
    folder = Path(folder)
    print(f"Largest Re(Zin) over Ls from {GRID[0] * 1e9:g} to {GRID[-1] * 1e9:g} nH in {GRID.size} steps at "
          f"{FREQUENCY / 1e9:g} GHz, {width:g} um, {current * 1e3:.2f} mA, corner {corner['name']}, M1 and M2 {view}; "
          "Lg 1 pH unless stated", flush=True)
    point = Stage(width, folder / f"w{width:g}", corner, 0.0, current, view)
    figures, voltages = m1_figures(point)
    print(f"M1 at {point.gate:.4f} V on the gate: gm {figures['gm'] * 1e3:.1f} mS, gmb {figures['gmb'] * 1e3:.2f} mS, "
          f"gds {figures['gds'] * 1e3:.2f} mS, Cgg {figures['cgg'] * 1e15:.1f} fF (Cgs {figures['cgs'] * 1e15:.1f}, "
          f"Cgd {figures['cgd'] * 1e15:.1f}, Cgb {figures['cgb'] * 1e15:.1f}), source to bulk "
          f"{figures['csb'] * 1e15:.1f} fF, fT {figures['ft'] / 1e9:.1f} GHz, all from its admittances")
    print(f"  {'change':56s} {'Re max':>7} {'at Ls':>6}")
    for index, (label, changes, rebias) in enumerate(changes_to_try(point, figures, voltages)):
        gate = point.bias(changes, f"bias{index}") if rebias else point.gate
        body = edit(point.deck(f"Vgate input 0 dc {gate} ac 1"), changes)
        value, at, edge = peak(GRID, point.curve(f"change{index}", body).real)
        note = "  (end of the grid)" if edge else ""
        if "junction removed" in label:
            before, after = junctions(point, [], "junctions"), junctions(point, changes, f"junctions{index}")
            device_name, position = ("M1", 0) if label.startswith("M1") else ("M2", 2)
            note += f"  {device_name}'s cjs {before[position]:.1f} -> {after[position]:.1f} fF"
        print(f"  {label:56s} {value:7.1f} {at * 1e9:6.2f}{note}", flush=True)
    value, at, edge = peak(GRID, point.tuned_curve().real)
    print(f"  {'Lg tuning out the reactance (its loss counted)':56s} {value:7.1f} {at * 1e9:6.2f}"
          + ("  (end of the grid)" if edge else ""), flush=True)

    # Follow the width at the same current
    if not widths:
        return
    print(f"Against width at {current * 1e3:.2f} mA: gm/(w Cgs) is the textbook Re(Zin) per ohm of w Ls")
    print(f"{'W um':>6} {'gm mS':>6} {'Cgs fF':>7} {'Cgd fF':>7} {'Cgd/Cgg':>7} {'fT GHz':>6} {'gm/wCgs':>7} "
          f"{'Re max':>7} {'no Cgd':>7} {'with Lg':>7}")
    for each in widths:
        point = Stage(each, folder / f"w{each:g}", corner, 0.0, current, view)
        figures, _ = m1_figures(point)
        first = pair(each, view)[0]
        body = point.deck(f"Vgate input 0 dc {point.gate} ac 1")
        plain = peak(GRID, point.curve("plain", body).real)
        cancelled = edit(body, [(first, first + f"\nCcancel gate mid {-figures['cgd']:.6g}")])
        without = peak(GRID, point.curve("no_cgd", cancelled).real)
        tuned = peak(GRID, point.tuned_curve().real)
        print(f"{each:6g} {figures['gm'] * 1e3:6.1f} {figures['cgs'] * 1e15:7.1f} {figures['cgd'] * 1e15:7.1f} "
              f"{figures['cgd'] / figures['cgg']:7.2f} {figures['ft'] / 1e9:6.1f} "
              f"{figures['gm'] / (OMEGA * figures['cgs']):7.2f} {plain[0]:7.1f} {without[0]:7.1f}"
              f"{'+' if without[2] else ' '}{tuned[0]:7.1f}", flush=True)
    print("+ : the peak lies at or beyond the end of the grid, so the figure is a lower bound")


def amplifier_noise_deck(impedance, extracted=None, sweep="lin 1 5.25G 5.25G", input_pad=False):
    """.noise of the whole amplifier from a 290 K source of impedance Zs at rfin, ahead of Cin and Lg.

    The reactance is ideal and so noiseless. An extracted lna_core is included first, since ngspice keeps a
    subcircuit's first definition and cells/lna.sp includes the schematic after it.
    """
    impedance = complex(impedance)
    element = source_reactance(impedance, "rfin")
    pad = "Xpadin rfin vdd vss pad\n" if input_pad else ""
    return (f".include {Path(extracted).resolve()}\n" if extracted else "") + f""".include {runner.ROOT}/cells/lna.sp
.include {runner.ROOT}/models/pad.sp
.include {runner.ROOT}/models/package.sp
.param vdd=1.2
Vsupply supply 0 {{vdd}}
Xpackage supply 0 vdd vss lsret package
{pad}Xpadout rfout vdd vss pad
Xdut rfin rfout vdd vss lsret lna
Rload rfout 0 50 noisy=0
Vsource emf 0 dc 0 ac 1
Rsource emf tuned {impedance.real} temp=-10.15
{element}
Rhold rfin 0 1e9 noisy=0
.control
set wr_singlescale
set wr_vecnames
noise v(rfout) Vsource {sweep}
setplot noise1
wrdata noise.txt inoise_spectrum
.endc"""


def amplifier_noise_factor(corner, folder, impedance, extracted=None, input_pad=True):
    """F of the whole amplifier at 5.25 GHz from a source of impedance Zs at rfin, with or without the input pad."""
    runner.run(folder, "amplifier noise", amplifier_noise_deck(impedance, extracted, input_pad=input_pad), corner)
    inoise = read_wrdata(Path(folder) / "noise.txt", ["inoise_spectrum"])["inoise_spectrum"][0]
    return float(noise.noise_factor(inoise, impedance.real))


def extract_core(folder):
    """The drawn core's extracted netlist, as signoff simulates it."""
    target = Path(folder).resolve()
    command = ["signoff", "extract", "signoff/hemla.toml", "lna_core", "-j", "1", "--out", str(target / "signoff"),
               "--to", str(target)]
    if subprocess.run(command, cwd=runner.ROOT, stdout=subprocess.DEVNULL).returncode:
        raise runner.SimulationError("signoff extract failed: " + " ".join(command))
    netlist = target / "lna_core.spice"
    if not netlist.is_file():
        raise runner.SimulationError(f"signoff extract wrote no {netlist}")
    return netlist


def amplifier_parameters(corner, folder):
    """Fmin, Rn and Zopt of the whole amplifier on the package, seen from rfin, on both views of lna_core.

    Each view is fitted with the input pad and ESD, as the testbenches have them, and without, for comparison.
    """
    print(f"Noise parameters of the whole amplifier on the package at rfin, corner {corner['name']}, "
          f"Lg {lna_parameter('lgate')} and Ls {lna_parameter('lsource')} as cells/lna.sp sets them")
    print("Xopt includes Cin's reactance, which a series element only shifts; Ropt is the technique's figure")
    views = {"schematic": None, "extracted": extract_core(Path(folder) / "extracted")}
    impedances = [complex(z) for z in SOURCES]
    found = {}
    for view, netlist in views.items():
        for input_pad in (True, False):
            name = f"{view}{'' if input_pad else '_no_pad'}"
            factors = [amplifier_noise_factor(corner, Path(folder) / name / f"z{index}", z, netlist, input_pad)
                       for index, z in enumerate(impedances)]
            fitted = noiseparams.fit(1 / np.array(impedances), factors)
            found[view, input_pad] = fitted
            label = f"{view}, {'with' if input_pad else 'without'} the input pad"
            print(f"  {label:36s} Zopt {fitted.zopt.real:6.1f} {fitted.zopt.imag:+6.1f}j ohm  Rn {fitted.rn:5.1f} ohm  "
                  f"NFmin {fitted.nfmin_db:5.2f} dB  NF at 50 ohm {10 * np.log10(factors[0]):5.2f} dB", flush=True)
    return found


def lna_parameter(name):
    """A coil value as cells/lna.sp sets it, as written there."""
    found = re.search(rf"^\.param .*\b{name}=(\S+)", (runner.ROOT / "cells" / "lna.sp").read_text(), re.M)
    if not found:
        raise MeasurementError(f"cells/lna.sp sets no {name}")
    value = found[1]
    return f"{value[:-1]} nH" if value.endswith("n") else value


def power_samples(path):
    """Supply power and start-up current of each sample in the values.csv of a signoff sim mismatch run."""
    found = {"power": [], "startup_mismatch": []}
    for row, where, value in values.read_rows(path, found):
        if "sample" not in where:
            raise MeasurementError(f"{path}: {row} at {where!r} is not a mismatch sample")
        found[row].append(value)
    for name, samples in found.items():
        if len(samples) < 2:
            raise MeasurementError(f"{path} holds {len(samples)} samples of {name}, at least 2 are needed")
    return {name: np.array(samples) for name, samples in found.items()}


def statistics(values):
    """Least, greatest, mean and sample sigma."""
    values = np.asarray(values, dtype=float)
    return dict(low=float(values.min()), high=float(values.max()), mean=float(values.mean()), sigma=float(values.std(ddof=1)))


def highest_current(worst_power, current=CORE_CURRENT, limit=POWER_LIMIT):
    """Core current at which the worst sample just meets the power row.

    Every branch is set by the same reference, so each sample's power scales with the core current.
    """
    if not worst_power > 0:
        raise MeasurementError(f"worst sample power {worst_power!r} mW is not a positive number")
    return current * limit / worst_power


def numbers(text, what, zero=False):
    """Positive numbers from a list with commas between them, or zero where allowed."""
    try:
        found = [float(word) for word in text.split(",")]
    except ValueError:
        raise MeasurementError(f"{what} must be numbers with commas between them, not {text!r}") from None
    if not all(value > 0 or (zero and value == 0) for value in found):
        raise MeasurementError(f"{what} must be {'zero or ' if zero else ''}positive, not {text!r}")
    return found


def currents_of(text, ceiling):
    """Core currents in A from a list in mA; none may pass the power row's ceiling."""
    currents = [value * 1e-3 for value in numbers(text, "core currents in mA")]
    over = [current for current in currents if current > ceiling * (1 + 1e-9)]
    if over:
        raise MeasurementError(f"{', '.join(f'{current * 1e3:g}' for current in over)} mA passes the "
                               f"{ceiling * 1e3:.2f} mA that the power row allows")
    return sorted(currents)


def report_spread(path):
    """Print the spread of power and start-up current in a mismatch run; return the worst power and the sample count."""
    samples = power_samples(path)
    print(f"Mismatch run {path}: {samples['power'].size} samples")
    for name, unit, label in (("power", "mW", "power_mw"), ("startup_mismatch", "mA", "idd_ma")):
        found = statistics(samples[name])
        print(f"  {label:9s} {found['low']:.3f} to {found['high']:.3f} {unit}, mean {found['mean']:.3f} {unit}, "
              f"sigma {found['sigma']:.3f} {unit} ({found['sigma'] / found['mean']:.1%} of the mean), "
              f"{samples[name].size} values")
    return float(samples["power"].max()), samples["power"].size


def ceiling_current(corner, folder, worst):
    """M1's current at a corner in the amplifier's operating point, scaled to the power row's ceiling."""
    found = oppoint.operating_point(corner, folder)
    path = "xdut.xcore.xpair.xm1"
    if path not in found:
        raise MeasurementError(f"the operating point has no {path}")
    nominal = found[path]["ids"]
    current = nominal * POWER_LIMIT / worst
    print(f"M1 carries {nominal * 1e3:.2f} mA at {corner['name']} in the amplifier's operating point (schematic); "
          f"at the power row's ceiling it carries {nominal * 1e3:.2f} mA x {POWER_LIMIT:g} mW / {worst:.2f} mW = "
          f"{current * 1e3:.2f} mA")
    return current


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size M1 in width and current for simultaneous noise and input match")
    parser.add_argument("--widths", default="200,250,300,350,400,450,500", help="widths of M1 in um")
    parser.add_argument("--currents", default="6.0,7.0,7.8", help="core currents in mA, up to what the power row allows")
    parser.add_argument("--ceiling", action="store_true",
                        help="size at the one current that the power row's worst sample allows, with M1's share at "
                             "the corner taken from the amplifier's operating point, in place of --currents")
    parser.add_argument("--power-run", help="values.csv of a signoff sim startup run with mismatch samples; "
                        f"without it the worst sample is taken as {WORST_POWER} mW at {CORE_CURRENT * 1e3:g} mA")
    parser.add_argument("--spread", action="store_true", help="print the spread of --power-run and its ceiling, then stop")
    parser.add_argument("--view", default="default", choices=VIEWS, help="device view of M1 and M2")
    parser.add_argument("--gate-wiring", default="20f", help="gate wiring estimate added in the pre_layout=0 view")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cex", default="0,100,200,300", help="gate-source capacitors in fF, tried where the sweep misses")
    parser.add_argument("--zin-study", type=float, metavar="WIDTH",
                        help="take each candidate cap on Re(Zin) out alone at this width and the first current, "
                             "follow --widths at that current, then stop")
    parser.add_argument("--amplifier-only", action="store_true",
                        help="fit the whole amplifier and solve its coils, without the width sweep")
    parser.add_argument("--folder", default="build/sizing")
    parser.add_argument("--jobs", type=int, default=1, help="points simulated at once, one ngspice thread each")
    parser.add_argument("--no-coils", action="store_true", help="skip the whole amplifier's noise fit and coils")
    args = parser.parse_args(argv)
    try:
        if args.spread and not args.power_run:
            raise MeasurementError("--spread needs --power-run")
        if args.jobs < 1:
            raise MeasurementError(f"--jobs must be at least 1, not {args.jobs}")
        if args.zin_study is not None and not args.zin_study > 0:
            raise MeasurementError(f"--zin-study needs a positive width, not {args.zin_study:g}")
        if args.amplifier_only and args.no_coils:
            raise MeasurementError("--amplifier-only and --no-coils leave nothing to run")
        corners = runner.corners()
        if args.corner not in corners:
            raise MeasurementError(f"unknown corner {args.corner!r}; known: {', '.join(corners)}")
        corner = corners[args.corner] | {"name": args.corner}
        widths = numbers(args.widths, "widths in um")
        cex_values = [value * 1e-15 for value in numbers(args.cex, "Cex in fF", zero=True)]
        folder = Path(args.folder)

        # Take the ceiling of the core current from the power row's worst sample
        if args.power_run:
            worst, count = report_spread(args.power_run)
            source = f"the worst of the {count} samples in that run"
        else:
            worst, source = WORST_POWER, "the worst of the power row's 20 samples as recorded"
        ceiling = highest_current(worst)
        print(f"Highest core current {ceiling * 1e3:.2f} mA: {CORE_CURRENT * 1e3:g} mA x {POWER_LIMIT:g} mW / "
              f"{worst:.2f} mW, {source}; every branch follows the reference, so power scales with the core current")
        if args.spread:
            return 0
        currents = currents_of(args.currents, ceiling)
        if args.ceiling and not args.amplifier_only:
            currents = [ceiling_current(corner, folder / "oppoint", worst)]

        # Find what caps Re(Zin)
        if args.zin_study is not None:
            study(args.zin_study, currents[0], folder / "study", corner, args.view, widths)
            return 0

        # Sweep width and current
        if not args.amplifier_only:
            rows = sweep(widths, currents, folder, corner, args.view, args.gate_wiring, args.jobs)
            width, current = choose_point(rows)
            report_lowest_noise(rows)
            chosen = next((row for row in rows if row["width"] == width and row["current"] == current), None)
            cex = 0.0
            if chosen and abs(chosen["ropt"] - 50) > 5:
                cex = cex_sweep(chosen, cex_values, folder, corner, args.view, args.gate_wiring)
            fingers = round(width / FINGER)
            print(f"M1 width: {fingers * FINGER:g} um ({fingers} fingers of {FINGER:g} um) at {current * 1e3:.2f} mA"
                  + (f"; Cex for Ropt = 50 ohm: {cex * 1e15:.0f} fF" if cex else ""))

        # Fit the whole amplifier and solve its coils on the netlist that signoff simulates
        if not args.no_coils:
            amplifier_parameters(corner, folder.resolve() / "amplifier")
            print("Coils of the whole amplifier, through signoff sim on the extracted core")
            lg, ls = coils.search(folder / "coils", 2.5e-9, 0.38e-9, args.corner)
            print(f"Zin = 50 ohm at 5.25 GHz with Lg {lg * 1e9:.2f} nH and Ls {ls * 1e9:.2f} nH; "
                  "python3 -m hemla.coils reports both views at every corner")
    except (runner.SimulationError, MeasurementError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
