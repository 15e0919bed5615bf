"""Input device sizing for simultaneous noise and input match"""

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from hemla import coils, noise, noiseparams, runner, values
from hemla.ngspice import MeasurementError, read_log, read_wrdata

FREQUENCY = 5.25e9
OMEGA = 2 * np.pi * FREQUENCY
CORE_CURRENT = 6.0e-3
FINGER = 5.0
VCAS = 0.95
SOURCES = [50, 30, 80, 50 + 30j, 50 - 30j, 35 + 25j, 70 - 20j]
HEADROOM = 1.2
VIEWS = ("default", "pre_layout=0")
POWER_LIMIT = 10.0
# Worst of the power row's 20 fixed-seed samples at the built bias, from a recorded startup run
WORST_POWER = 7.67


class NoMatch(runner.SimulationError):
    pass


def stage(width, gate_source, view="default", gate_wiring="20f"):
    """M1 under M2 at one width, Ls and Lg as the project's coils, drain current sensed by Vsense."""
    if view not in VIEWS:
        raise runner.SimulationError(f"unknown device view {view!r}, expected one of {', '.join(VIEWS)}")
    fingers = max(1, round(width / FINGER))
    extracted = view == "pre_layout=0"
    device = " pre_layout=0" if extracted else ""
    wiring = f"XCwgate gate vss cparasitic c={gate_wiring}\n" if extracted else ""
    return f""".include {runner.ROOT}/models/coil.sp
.param lg=1n ls=0.4n cex=1e-18
XM1 mid gate source vss sg13_lv_nmos w={width}u l=0.13u ng={fingers}{device}
Cex gate source {{cex}}
XM2 drain vcas mid vss sg13_lv_nmos w={width}u l=0.13u ng={fingers}{device}
{wiring}Vss vss 0 0
Vcas vcas 0 {VCAS}
Vdrain supply 0 1.2
Vsense supply drain 0
XLs source vss vss coil l={{ls}}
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

    def bias(self):
        body = self.deck("Vgate input 0 0.5") + f""".control
dc Vgate 0.3 0.9 0.001
let drain_current = i(Vsense)
meas dc vgate_bias when drain_current={self.current}
.endc"""
        return self.run("bias", body, ["vgate_bias"])["vgate_bias"]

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

    def largest_resistance(self):
        """The highest Re(Zin) that any Ls gives, since M1's source capacitance caps it."""
        return max(self.impedance(ls, 1e-12).real for ls in np.linspace(0.2e-9, 2.0e-9, 10))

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
    print(f"Core current {', '.join(f'{current * 1e3:g}' for current in currents)} mA, vcas {VCAS} V, "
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
    print(f"Cex sweep at {start['width']:g} um and {start['current'] * 1e3:g} mA")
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
    """Width and current: the least current whose widths cross Ropt = 50 ohm, else the row nearest 50 ohm.

    Each current's own verdict is printed on the way, and the lowest Ropt that any input match reaches.
    """
    if not rows:
        raise runner.SimulationError("no width and current has an input match")
    reached = None
    for current in sorted({row["current"] for row in rows}):
        print(f"At {current * 1e3:g} mA: ", end="")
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
          f"{lowest['current'] * 1e3:g} mA (Re(Zin) up to {lowest['largest']:.1f} ohm)")
    if reached:
        print(f"Ropt through Lg reaches 50 ohm at {reached[0]:.0f} um and {reached[1] * 1e3:g} mA")
        return reached
    usable = [row for row in rows if row["largest"] >= 50 * HEADROOM]
    if not usable:
        raise runner.SimulationError("no width and current leaves Re(Zin) headroom for the input match")
    best = min(usable, key=lambda row: abs(row["ropt"] - 50))
    print(f"Ropt through Lg reaches 50 ohm at no width and current of the sweep. Nearest with headroom: "
          f"{best['width']:g} um at {best['current'] * 1e3:g} mA, Ropt {best['ropt']:.1f} ohm")
    return best["width"], best["current"]


def amplifier_noise_deck(impedance, extracted=None, sweep="lin 1 5.25G 5.25G", input_pad=False):
    """.noise of the whole amplifier from a 290 K source of impedance Zs at rfin, ahead of Cin and Lg.

    The reactance is ideal and so noiseless. An extracted lna_core is included first, since ngspice keeps a
    subcircuit's first definition and cells/lna.sp includes the schematic after it.
    """
    impedance = complex(impedance)
    element = source_reactance(impedance, "rfin")
    pad = "Xpadin rfin vdd 0 pad\n" if input_pad else ""
    return (f".include {Path(extracted).resolve()}\n" if extracted else "") + f""".include {runner.ROOT}/cells/lna.sp
.include {runner.ROOT}/models/pad.sp
.param vdd=1.2
Vsupply supply 0 {{vdd}}
Lbond supply bond 1n
Rbond bond vdd 0.5
{pad}Xpadout rfout vdd 0 pad
Xdut rfin rfout vdd 0 lna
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


def amplifier_noise_factor(corner, folder, impedance, extracted=None):
    """F of the whole amplifier at 5.25 GHz from a source of impedance Zs at rfin, with no input pad."""
    runner.run(folder, "amplifier noise", amplifier_noise_deck(impedance, extracted), corner)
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
    """Fmin, Rn and Zopt of the whole amplifier seen from rfin through Cin and Lg, on both views of lna_core."""
    print(f"Noise parameters of the whole amplifier at rfin, through Cin and the lossy Lg, corner {corner['name']}")
    print("Xopt includes Cin's reactance, which a series element only shifts; Ropt is the technique's figure")
    views = {"schematic": None, "extracted": extract_core(Path(folder) / "extracted")}
    impedances = [complex(z) for z in SOURCES]
    found = {}
    for view, netlist in views.items():
        factors = [amplifier_noise_factor(corner, Path(folder) / view / f"z{index}", z, netlist)
                   for index, z in enumerate(impedances)]
        fitted = noiseparams.fit(1 / np.array(impedances), factors)
        found[view] = fitted.zopt.real
        print(f"  {view:10s} Ropt {fitted.zopt.real:6.1f} ohm  Xopt {fitted.zopt.imag:6.1f} ohm  Rn {fitted.rn:5.1f} ohm  "
              f"NFmin {fitted.nfmin_db:5.2f} dB  NF at 50 ohm {10 * np.log10(factors[0]):5.2f} dB", flush=True)
    return found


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


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size M1 in width and current for simultaneous noise and input match")
    parser.add_argument("--widths", default="200,250,300,350,400,450,500", help="widths of M1 in um")
    parser.add_argument("--currents", default="6.0,7.0,7.8", help="core currents in mA, up to what the power row allows")
    parser.add_argument("--power-run", help="values.csv of a signoff sim startup run with mismatch samples; "
                        f"without it the worst sample is taken as {WORST_POWER} mW at {CORE_CURRENT * 1e3:g} mA")
    parser.add_argument("--spread", action="store_true", help="print the spread of --power-run and its ceiling, then stop")
    parser.add_argument("--view", default="default", choices=VIEWS, help="device view of M1 and M2")
    parser.add_argument("--gate-wiring", default="20f", help="gate wiring estimate added in the pre_layout=0 view")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cex", default="0,100,200,300", help="gate-source capacitors in fF, tried where the sweep misses")
    parser.add_argument("--folder", default="build/sizing")
    parser.add_argument("--jobs", type=int, default=1, help="points simulated at once, one ngspice thread each")
    parser.add_argument("--no-coils", action="store_true", help="skip the whole amplifier's noise fit and coils")
    args = parser.parse_args(argv)
    try:
        if args.spread and not args.power_run:
            raise MeasurementError("--spread needs --power-run")
        if args.jobs < 1:
            raise MeasurementError(f"--jobs must be at least 1, not {args.jobs}")
        corners = runner.corners()
        if args.corner not in corners:
            raise MeasurementError(f"unknown corner {args.corner!r}; known: {', '.join(corners)}")
        corner = corners[args.corner] | {"name": args.corner}
        widths = numbers(args.widths, "widths in um")
        cex_values = [value * 1e-15 for value in numbers(args.cex, "Cex in fF", zero=True)]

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

        # Sweep width and current
        rows = sweep(widths, currents, args.folder, corner, args.view, args.gate_wiring, args.jobs)
        width, current = choose_point(rows)
        chosen = next((row for row in rows if row["width"] == width and row["current"] == current), None)
        cex = 0.0
        if chosen and abs(chosen["ropt"] - 50) > 5:
            cex = cex_sweep(chosen, cex_values, args.folder, corner, args.view, args.gate_wiring)
        fingers = round(width / FINGER)
        print(f"M1 width: {fingers * FINGER:g} um ({fingers} fingers of {FINGER:g} um) at {current * 1e3:g} mA"
              + (f"; Cex for Ropt = 50 ohm: {cex * 1e15:.0f} fF" if cex else ""))

        # Fit the whole amplifier and solve its coils on the netlist that signoff simulates
        if not args.no_coils:
            amplifier_parameters(corner, Path(args.folder).resolve() / "amplifier")
            print("Coils of the whole amplifier, through signoff sim on the extracted core")
            lg, ls = coils.search(Path(args.folder) / "coils", 2.5e-9, 0.38e-9, args.corner)
            print(f"Zin = 50 ohm at 5.25 GHz with Lg {lg * 1e9:.2f} nH and Ls {ls * 1e9:.2f} nH; "
                  "python3 -m hemla.coils reports both views at every corner")
    except (runner.SimulationError, MeasurementError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
