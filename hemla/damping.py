"""Rdamp against noise and stability"""

import argparse
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from hemla import post, runner
from hemla.ngspice import MeasurementError

# The extracted Rdamp, an rppd between vcas and Ccas's top plate
RDAMP = re.compile(r"(?m)^(X\S+) (bypass vcas|vcas bypass) (\S+) rppd .*$")
FIGURES = {"sp": ("s21_min_db", "s11_max_db", "k_min", "k_min_ghz", "mu_3g_min", "mu_3g_min_ghz"),
           "noise": ("nf_db",)}


def with_resistor(netlist, ohms):
    """The extracted netlist with Rdamp replaced by an ideal resistor of the given value."""
    found = RDAMP.findall(netlist)
    if len(found) != 1:
        raise MeasurementError(f"the netlist holds {len(found)} rppd between bypass and vcas, not one")
    if not ohms > 0:
        raise MeasurementError(f"Rdamp of {ohms!r} ohm is not a resistance")
    return RDAMP.sub(lambda match: f"R{match[1][1:]} {match[2]} {ohms:g}", netlist)


def rerun(folder, target, ohms):
    """Copy one run folder, replace Rdamp, and rerun its deck and figures."""
    runner.rerun(folder, target, with_resistor((folder / "cells.spice").read_text(), ohms))
    bench = folder.parent.name
    figures = dict(post.sp(target) if bench == "sp" else post.noise_bench(target))
    return bench, folder.name, {name: figures[name] for name in FIGURES[bench]}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Rerun signoff sim's sp and noise folders with Rdamp at other values")
    parser.add_argument("run", help="the --out folder of signoff sim signoff/hemla.toml sp noise")
    parser.add_argument("--ohms", default="5,10,15,20,25,30,40,50")
    parser.add_argument("--folder", default="build/damping")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    run = Path(args.run)
    folders = sorted(path for bench in FIGURES for path in (run / "spec" / bench).glob("*") if path.is_dir())
    if not folders:
        print(f"Error: {run}/spec holds no sp or noise run folders")
        return 1
    out = Path(args.folder)
    shutil.rmtree(out, ignore_errors=True)
    try:
        for ohms in [float(value) for value in args.ohms.split(",")]:
            print(f"Rdamp {ohms:g} ohm", flush=True)
            jobs = [(folder, out / f"{ohms:g}" / folder.parent.name / folder.name, ohms) for folder in folders]
            with ThreadPoolExecutor(args.jobs) as pool:
                for bench, where, figures in pool.map(lambda job: rerun(*job), jobs):
                    print(f"  {bench:5s} {where:52s} " + " ".join(f"{name}={value:.4g}" for name, value in figures.items()),
                          flush=True)
    except (runner.SimulationError, MeasurementError, OSError, KeyError) as error:
        print(f"Error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
