"""Crossings of process, passives, supply and temperature"""

import argparse
import re
import shutil
import sys
import tomllib
from pathlib import Path

from hemla import oppoint, runner
from hemla.ngspice import MeasurementError
from hemla.typ import run_bench

CROSSINGS = {
    "ss_bcs_cold": dict(process="ss", vdd=1.08, temp=-40, res="bcs", cap="bcs", hbt="bcs"),
    "ss_bcs_hot": dict(process="ss", vdd=1.08, temp=105, res="bcs", cap="bcs", hbt="bcs"),
    "ff_wcs_cold": dict(process="ff", vdd=1.32, temp=-40, res="wcs", cap="wcs", hbt="wcs"),
    "ff_wcs_hot": dict(process="ff", vdd=1.32, temp=105, res="wcs", cap="wcs", hbt="wcs"),
    "ff_1v08_hot": dict(process="ff", vdd=1.08, temp=105, res="bcs", cap="bcs", hbt="bcs"),
}
BENCHES = ("sp", "noise", "startup")
FOLDERS = ("cells", "models", "benches")
WIRED = ("lna_core", "cascode", "bias_mirror")
CONFIGS = ("signoff/hemla.limits.toml", "signoff/hemla.toml")
SHOWN = (("sp", "s21_min_db", "dB"), ("sp", "s11_max_db", "dB"), ("sp", "s22_max_db", "dB"), ("sp", "k_min", ""),
         ("sp", "delta_max", ""), ("noise", "nf_db", "dB"), ("startup", "idd_ma", "mA"), ("startup", "settle_us", "us"),
         ("startup", "power_mw", "mW"))


def corner_of(name):
    """A crossing by name, or one of the locked corners for comparison."""
    if name in CROSSINGS:
        return CROSSINGS[name] | {"name": name}
    locked = runner.corners()
    if name in locked:
        return locked[name] | {"name": name}
    raise MeasurementError(f"unknown crossing {name!r}; known: {', '.join([*CROSSINGS, *locked])}")


def snapshot(target, source=runner.ROOT):
    """Copy the circuit, so that every bench of one crossing sees the same cells."""
    target = Path(target)
    if target.exists():
        shutil.rmtree(target)
    for folder in FOLDERS:
        shutil.copytree(Path(source) / folder, target / folder)
    return target


def wire_loads(root):
    """Count of cparasitic wire loads in each cell of the drawn core."""
    return {cell: len(re.findall(r"(?m)^X\S*\s.*\bcparasitic\b", (Path(root) / "cells" / f"{cell}.sp").read_text()))
            for cell in WIRED}


def rows(root=runner.ROOT):
    """The specification's rows and the project's own that a crossing can judge: no samples, no corner list, and no
    other parameters through `at`, since a crossing runs each bench once on the package's own values."""
    found = []
    for name in CONFIGS:
        path = Path(root) / name
        if not path.is_file():
            raise MeasurementError(f"{path} is missing")
        for spec in tomllib.loads(path.read_text()).get("spec", []):
            bench = spec["figure"].split(".")[0]
            if bench in BENCHES and not {"samples", "corners", "at"} & spec.keys():
                found.append(spec)
    if not found:
        raise MeasurementError("no row of sp, noise or startup was found")
    return found


def margin(spec, value):
    """Distance from the row's bound, positive where the figure meets it."""
    if "min" in spec:
        return value - spec["min"]
    if "max" in spec:
        return spec["max"] - value
    raise MeasurementError(f"row {spec['name']} has no bound")


def run(name, folder, source=runner.ROOT):
    """Operating point, sp, noise and startup at one crossing; return the binding rows that it misses."""
    corner = corner_of(name)
    folder = Path(folder).resolve() / name
    root = snapshot(folder / "project", source)
    loads = wire_loads(root)
    origin = "this checkout" if Path(source).resolve() == runner.ROOT else source
    print(f"Crossing {name}: {oppoint.describe(corner)}; cells of {origin}, schematic with "
          + ", ".join(f"{count} in {cell}" for cell, count in loads.items()) + " cparasitic wire loads", flush=True)

    # Read the operating point
    print("Operating point; PMOS values are magnitudes")
    print("\n".join(oppoint.table(oppoint.operating_point(corner, folder / "oppoint", root))), flush=True)

    # Run the benches
    figures, starts = {}, []
    for bench in BENCHES:
        print(f"Running {bench}", flush=True)
        for figure, value in run_bench(bench, corner, folder / bench, root=root):
            figures[f"{bench}.{figure}"] = value
            if f"{bench}.{figure}" == "startup.idd_ma":
                starts.append(value)
    ramp, release = starts
    print(f"Figures: S21 {figures['sp.s21_min_db']:.2f} dB, S11 {figures['sp.s11_max_db']:.2f} dB, "
          f"S22 {figures['sp.s22_max_db']:.2f} dB, K {figures['sp.k_min']:.3f}, |Delta| {figures['sp.delta_max']:.4f}, "
          f"NF {figures['noise.nf_db']:.2f} dB, idd {ramp:.3f} mA after the ramp and {release:.3f} mA after release, "
          f"settling {figures['startup.settle_us']:.2f} us, power {figures['startup.power_mw']:.2f} mW")
    figures["startup.idd_ma"] = min(ramp, release)

    # Hold the figures to the rows
    missed = []
    print(f"{'row':18s} {'figure':22s} {'value':>9} {'bound':>12} {'margin':>9}")
    for spec in rows():
        value = figures.get(spec["figure"])
        if value is None:
            raise MeasurementError(f"row {spec['name']} needs {spec['figure']}, which no bench printed")
        bound = f"{'at least' if 'min' in spec else 'at most'} {spec.get('min', spec.get('max')):g}"
        left = margin(spec, value)
        state = "" if left >= 0 else ("  missed, stretch" if spec.get("stretch") else "  missed")
        print(f"{spec['name']:18s} {spec['figure']:22s} {value:9.4f} {bound:>12} {left:9.4f}{state}")
        if left < 0 and not spec.get("stretch"):
            missed.append(spec["name"])
    print(f"Rows missed at {name}: {', '.join(missed) or 'none'}")
    return missed


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the operating point and the short benches at the crossings")
    parser.add_argument("names", nargs="*", default=list(CROSSINGS), help="crossings, or a locked corner to compare")
    parser.add_argument("--folder", default="build/crossings")
    parser.add_argument("--source", default=str(runner.ROOT), help="a copy of the project whose circuit is run instead")
    args = parser.parse_args(argv)
    missed = []
    for name in args.names:
        try:
            missed += [f"{name}:{row}" for row in run(name, args.folder, args.source)]
        except (runner.SimulationError, MeasurementError, OSError) as error:
            print(f"Error: {name}: {error}")
            return 1
    return int(bool(missed))


if __name__ == "__main__":
    sys.exit(main())
