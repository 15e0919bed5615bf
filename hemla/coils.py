"""Lg and Ls for the input match, searched on the netlist that signoff simulates"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from hemla import values
from hemla.runner import ROOT
from hemla.ngspice import MeasurementError, read_wrdata

CONFIG = "signoff/hemla.toml"
FREQUENCY = 5.25e9
CORNERS = "tt,ss_hot,ss_cold,ff_hot,ff_cold"
STEP_LG, STEP_LS = 0.05e-9, 0.02e-9
PARAM = re.compile(r"^\.param (lgate|lsource)=(\S+)$", re.M)


def nano(value):
    return f"{value * 1e9:.4f}n"


def parameters(deck):
    """Lg and Ls that a run deck was given, as the strings passed to --at; the last .param wins."""
    found = dict(PARAM.findall(Path(deck).read_text()))
    if set(found) != {"lgate", "lsource"}:
        raise MeasurementError(f"{deck} sets no lgate or lsource")
    return found["lgate"], found["lsource"]


def impedance(band_file, frequency=FREQUENCY):
    """Zin at one frequency of the band sweep, from S11 in a 50 ohm system."""
    band = read_wrdata(band_file, ["s_1_1"])
    index = int(np.argmin(np.abs(band["frequency"] - frequency)))
    if abs(band["frequency"][index] - frequency) > 1e6:
        raise MeasurementError(f"{band_file} has no point at {frequency / 1e9:g} GHz")
    s11 = band["s_1_1"][index]
    return 50 * (1 + s11) / (1 - s11)


def simulate(out, lgates, lsources, corners="tt", schematic=False, cores=2):
    """Run the sp bench at each Lg and Ls; return {(lgate, lsource): Zin} and the rows' table."""
    command = ["signoff", "sim", CONFIG, "sp", "--corner", corners, "--samples", "0", "-j", str(cores), "--out", str(out),
               "--at", "lgate=" + ",".join(lgates), "--at", "lsource=" + ",".join(lsources)]
    if schematic:
        command.append("--schematic")

    # Exit 1 only says that a row was missed somewhere, so count the results instead
    if subprocess.run(command, stdout=subprocess.DEVNULL).returncode not in (0, 1):
        raise MeasurementError("signoff sim failed: " + " ".join(command))
    runs = sorted(Path(out, "spec", "sp").glob("*"))
    table = values.read_values(Path(out) / "spec" / "values.csv", {"s11", "s21", "s22"})
    points = len(corners.split(",")) * len(lgates) * len(lsources)
    if len(runs) != points or len(table) != points:
        raise MeasurementError(f"signoff sim gave {len(table)} of {points} points: " + " ".join(command))
    return {parameters(run / "run.sp"): impedance(run / "sp_band.txt") for run in runs}, table


def search(out, lg, ls, corner="tt", schematic=False, cores=2):
    """Newton steps on Lg and Ls until Zin is 50 ohm at 5.25 GHz."""
    for iteration in range(10):
        names = (nano(lg), nano(lg + STEP_LG)), (nano(ls), nano(ls + STEP_LS))
        found, _ = simulate(Path(out) / f"step{iteration}", *names, corner, schematic, cores)
        base = found[names[0][0], names[1][0]]
        print(f"  Lg {lg * 1e9:.3f} nH, Ls {ls * 1e9:.3f} nH: Zin {base.real:.1f} {base.imag:+.1f}j ohm", flush=True)
        if abs(base - 50) < 0.5:
            return lg, ls
        by_lg = (found[names[0][1], names[1][0]] - base) / STEP_LG
        by_ls = (found[names[0][0], names[1][1]] - base) / STEP_LS
        jacobian = np.array([[by_lg.real, by_ls.real], [by_lg.imag, by_ls.imag]])
        step = np.linalg.solve(jacobian, [50 - base.real, -base.imag])
        lg += float(np.clip(step[0], -0.5e-9, 0.5e-9))
        ls += float(np.clip(step[1], -0.2e-9, 0.2e-9))
    raise MeasurementError(f"the coils did not settle: Zin {base:.1f} ohm")


def report(out, lg, ls, schematic, cores):
    """S11, S21 and S22 at every corner with one pair of coils; returns the worst S11 and S21."""
    _, table = simulate(out, [nano(lg)], [nano(ls)], CORNERS, schematic, cores)
    print(f"  {'schematic' if schematic else values.core_view(CONFIG)}, Lg {lg * 1e9:.3f} nH, Ls {ls * 1e9:.3f} nH")
    for where, figures in table.items():
        print(f"    {where.split()[0]:8s} S11 {figures['s11']:7.2f} dB  S21 {figures['s21']:6.2f} dB  S22 {figures['s22']:7.2f} dB")
    return max(figures["s11"] for figures in table.values()), min(figures["s21"] for figures in table.values())


def chosen():
    """Lg and Ls as cells/lna.sp sets them."""
    found = re.search(r"^\.param lgate=(\S+)n lsource=(\S+)n", (ROOT / "cells" / "lna.sp").read_text(), re.M)
    if not found:
        raise MeasurementError("cells/lna.sp sets no lgate and lsource in nH")
    return float(found[1]) * 1e-9, float(found[2]) * 1e-9


def main(argv=None):
    parser = argparse.ArgumentParser(description="Solve Lg and Ls for Zin = 50 ohm at 5.25 GHz through signoff sim")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--lgate", type=float, default=2.5, help="first Lg in nH")
    parser.add_argument("--lsource", type=float, default=0.38, help="first Ls in nH")
    parser.add_argument("--schematic", action="store_true", help="search on the schematic instead of the extracted core")
    parser.add_argument("--out", default="build/coils")
    parser.add_argument("--cores", type=int, default=2)
    args = parser.parse_args(argv)
    print(f"Coil search at {args.corner} on the {'schematic' if args.schematic else values.core_view(CONFIG)}", flush=True)
    try:
        lg, ls = search(Path(args.out) / "search", args.lgate * 1e-9, args.lsource * 1e-9, args.corner,
                        args.schematic, args.cores)
        print(f"Zin = 50 ohm at 5.25 GHz: Lg {lg * 1e9:.3f} nH, Ls {ls * 1e9:.3f} nH")
        pairs = {"solved": (lg, ls), "lna.sp": chosen()}
        for name, (lg, ls) in pairs.items():
            print(f"Both views at every corner, coils {name}")
            worst = [report(Path(args.out) / f"{name}_{view}", lg, ls, view == "schematic", args.cores)
                     for view in ("configured", "schematic")]
            print(f"  highest S11 {max(s11 for s11, _ in worst):.2f} dB, lowest S21 {min(s21 for _, s21 in worst):.2f} dB")
    except MeasurementError as error:
        print(f"Error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
