"""Input device sizing for simultaneous noise and input match"""

import argparse
import sys
from pathlib import Path

import numpy as np

from hemla import noise, noiseparams, runner
from hemla.ngspice import MeasurementError, read_log, read_wrdata

FREQUENCY = 5.25e9
OMEGA = 2 * np.pi * FREQUENCY
CORE_CURRENT = 6.0e-3
FINGER = 5.0
VCAS = 0.95
SOURCES = [50, 30, 80, 50 + 30j, 50 - 30j, 35 + 25j, 70 - 20j]
HEADROOM = 1.2


def stage(width, gate_source):
    """M1 under M2 at one width, Ls and Lg as the project's coils, drain current sensed by Vsense."""
    fingers = max(1, round(width / FINGER))
    return f""".include {runner.ROOT}/models/coil.sp
.param lg=1n ls=0.4n cex=1e-18
XM1 mid gate source vss sg13_lv_nmos w={width}u l=0.13u ng={fingers}
Cex gate source {{cex}}
XM2 drain vcas mid vss sg13_lv_nmos w={width}u l=0.13u ng={fingers}
Vss vss 0 0
Vcas vcas 0 {VCAS}
Vdrain supply 0 1.2
Vsense supply drain 0
XLs source vss vss coil l={{ls}}
XLg input gate vss coil l={{lg}}
{gate_source}
"""


class Stage:
    """One width of M1 at the fixed core current, simulated at one corner."""

    def __init__(self, width, folder, corner, cex=0.0):
        self.width, self.folder, self.corner, self.cex = width, Path(folder), corner, cex
        self.gate = self.bias()

    def run(self, name, body, figures, params=()):
        """Run one deck and read the named figures from its log."""
        params = (("cex", max(self.cex, 1e-18)), *params)
        runner.run(self.folder / name, f"sizing {name}", body, self.corner, params=params)
        return read_log(self.folder / name / "run.log", figures)

    def bias(self):
        body = stage(self.width, "Vgate input 0 0.5") + f""".control
dc Vgate 0.3 0.9 0.001
let drain_current = i(Vsense)
meas dc vgate_bias when drain_current={CORE_CURRENT}
.endc"""
        return self.run("bias", body, ["vgate_bias"])["vgate_bias"]

    def impedance(self, ls, lg):
        """Input impedance at the source side of the lossy Lg."""
        body = stage(self.width, f"Vgate input 0 dc {self.gate} ac 1") + """.control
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
                raise runner.SimulationError(f"Re(Zin) no longer rises with Ls at {self.width} um")
            ls = min(max(0.02e-9, ls + np.clip((target - low.real) / slope, -0.2e-9, 0.2e-9)), 3e-9)
            final = self.impedance(ls, lg)
            if abs(final.real - target) < 0.05 and abs(final.imag) < 0.1:
                return ls, lg, final
        raise runner.SimulationError(f"no input match at {self.width} um: Zin {final:.1f} ohm")

    def noise_factor(self, ls, lg, impedance):
        """F with a 290 K source of impedance Zs ahead of Lg; the reactance is ideal and so noiseless.

        ngspice 45 reads a resistor's temp as an offset from TNOM for its noise, so temp=-10.15 is 290 K.
        """
        reactance = impedance.imag
        if reactance > 0:
            element = f"Lsource tuned input {reactance / OMEGA}"
        elif reactance < 0:
            element = f"Csource tuned input {-1 / (OMEGA * reactance)}"
        else:
            element = "Rsource0 tuned input 1e-6 noisy=0"
        # Hold the gate bias through an ideal choke, so a series capacitor in the source does not float it
        source = f"""Vbias bias 0 {self.gate}
Lchoke bias input 10
Vgate emf 0 dc {self.gate} ac 1
Rsource emf tuned {impedance.real} temp=-10.15
{element}
Hsense sensed 0 Vsense 1"""
        body = stage(self.width, source) + """.control
set wr_singlescale
set wr_vecnames
noise v(sensed) Vgate lin 1 5.25G 5.25G
setplot noise1
wrdata noise.txt inoise_spectrum
.endc"""
        self.run("noise", body, [], (("ls", ls), ("lg", lg)))
        inoise = read_wrdata(self.folder / "noise" / "noise.txt", ["inoise_spectrum"])["inoise_spectrum"][0]
        return float(noise.noise_factor(inoise, impedance.real))


HEADING = f"{'W um':>6} {'Cex fF':>6} {'Vgs V':>6} {'Re max':>7} {'Ls nH':>6} {'Lg nH':>6} {'Ropt':>6} {'Xopt':>6} {'Rn':>5} {'NFmin':>6} {'NF50':>6}"


def measure(width, cex, folder, corner):
    """Match one width and Cex, fit its noise parameters through Lg, and print a row; None where no match exists."""
    point = Stage(width, Path(folder) / f"w{width:g}_c{cex * 1e15:g}", corner, cex)
    largest = point.largest_resistance()
    prefix = f"{width:6g} {cex * 1e15:6g} {point.gate:6.3f} {largest:7.1f}"
    if largest < 50:
        print(f"{prefix}   no input match: Re(Zin) stays below 50 ohm", flush=True)
        return None
    ls, lg, _ = point.match()
    impedances = [complex(z) for z in SOURCES]
    factors = [point.noise_factor(ls, lg, z) for z in impedances]
    fitted = noiseparams.fit(1 / np.array(impedances), factors)
    zopt = fitted.zopt
    row = dict(width=width, cex=cex, largest=largest, ls=ls, lg=lg, ropt=zopt.real, xopt=zopt.imag,
               nfmin=fitted.nfmin_db, nf50=10 * np.log10(factors[0]))
    print(f"{prefix} {ls * 1e9:6.3f} {lg * 1e9:6.3f} {zopt.real:6.1f} {zopt.imag:6.1f} {fitted.rn:5.1f} "
          f"{row['nfmin']:6.2f} {row['nf50']:6.2f}", flush=True)
    return row


def sweep(widths, folder, corner):
    print(f"Core current {CORE_CURRENT * 1e3:.1f} mA, vcas {VCAS} V, {FREQUENCY / 1e9:g} GHz, corner {corner['name']}")
    print("Width sweep, no Cex")
    print(HEADING)
    return [row for width in widths if (row := measure(width, 0.0, folder, corner))]


def crossing(rows):
    """The neighbouring rows whose Ropt brackets 50 ohm, and how far between them 50 ohm lies."""
    for low, high in zip(rows, rows[1:]):
        if (low["ropt"] - 50) * (high["ropt"] - 50) <= 0:
            span = high["ropt"] - low["ropt"]
            return low, high, (50 - low["ropt"]) / span if span else 0.0
    return None


def cex_sweep(start, values, folder, corner):
    """Ropt and NF at the chosen width against a gate-source capacitor, the other way to pull Ropt down."""
    print(f"Cex sweep at {start['width']:g} um")
    print(HEADING)
    rows = [start] + [row for cex in values if cex > 0 and (row := measure(start["width"], cex, folder, corner))]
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


def amplifier_impedance(corner, folder, ls, lg):
    """Input impedance of the whole amplifier at 5.25 GHz, from S11 of the sp bench."""
    deck = runner.ROOT / "benches" / "sp.sp"
    runner.run(folder, "sizing coils", runner.body_of(deck), corner, params=(("lsource", ls), ("lgate", lg)))
    band = read_wrdata(Path(folder) / "sp_band.txt", ["s_1_1"])
    index = int(np.argmin(np.abs(band["frequency"] - FREQUENCY)))
    s11 = band["s_1_1"][index]
    return 50 * (1 + s11) / (1 - s11)


def coils(corner, folder, ls=0.45e-9, lg=2.3e-9):
    """Ls and Lg for Zin = 50 ohm with the pads, Cin and the bias feed in place, by Newton steps on both."""
    print("Coils in the whole amplifier (pads, Cin, wiring and bias feed included)")
    for _ in range(10):
        impedance = amplifier_impedance(corner, folder, ls, lg)
        print(f"  Ls {ls * 1e9:.3f} nH, Lg {lg * 1e9:.3f} nH: Zin {impedance.real:.1f} {impedance.imag:+.1f}j ohm", flush=True)
        if abs(impedance - 50) < 0.5:
            return ls, lg
        by_ls = (amplifier_impedance(corner, folder, ls + 0.02e-9, lg) - impedance) / 0.02e-9
        by_lg = (amplifier_impedance(corner, folder, ls, lg + 0.05e-9) - impedance) / 0.05e-9
        jacobian = np.array([[by_ls.real, by_lg.real], [by_ls.imag, by_lg.imag]])
        step = np.linalg.solve(jacobian, [50 - impedance.real, -impedance.imag])
        ls, lg = ls + float(np.clip(step[0], -0.2e-9, 0.2e-9)), lg + float(np.clip(step[1], -0.5e-9, 0.5e-9))
    raise runner.SimulationError(f"the coils did not settle: Zin {impedance:.1f} ohm")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size M1 for simultaneous noise and input match")
    parser.add_argument("--widths", default="200,250,300,350,400,450,500", help="widths of M1 in um")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cex", default="0,100,200,300", help="gate-source capacitors in fF, tried where width alone misses")
    parser.add_argument("--folder", default="build/sizing")
    parser.add_argument("--no-coils", action="store_true", help="skip the coils of the whole amplifier")
    args = parser.parse_args(argv)
    corner = runner.corners()[args.corner] | {"name": args.corner}
    try:
        rows = sweep([float(word) for word in args.widths.split(",")], args.folder, corner)
        width = choose(rows)
        chosen = next((row for row in rows if row["width"] == width), None)
        cex = 0.0
        if chosen and abs(chosen["ropt"] - 50) > 5:
            cex = cex_sweep(chosen, [float(word) * 1e-15 for word in args.cex.split(",")], args.folder, corner)
        fingers = round(width / FINGER)
        print(f"M1 width: {fingers * FINGER:g} um ({fingers} fingers of {FINGER:g} um)"
              + (f"; Cex for Ropt = 50 ohm: {cex * 1e15:.0f} fF" if cex else ""))
        if not args.no_coils:
            ls, lg = coils(corner, Path(args.folder).resolve() / "coils")
            print(f"Ls {ls * 1e9:.2f} nH, Lg {lg * 1e9:.2f} nH for the cells as they stand (cells/cascode.sp and cells/lna_core.sp)")
    except (runner.SimulationError, MeasurementError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
