"""S-parameters, noise and supply current of the whole amplifier at one corner"""

import argparse
import sys
from pathlib import Path

from hemla import post, runner
from hemla.ngspice import MeasurementError, read_log

BENCHES = {"sp": post.sp, "noise": post.noise_bench, "startup": None}


def run_bench(name, corner, folder, temp=None, params=(), root=runner.ROOT):
    """Run benches/NAME.sp of the project at root, at a corner, and return its figures as (name, value) pairs."""
    deck = Path(root) / "benches" / f"{name}.sp"
    runner.run(folder, name, runner.body_of(deck, root), corner, temp=temp, params=params)
    if BENCHES.get(name):
        return BENCHES[name](Path(folder))
    return list(read_log(Path(folder) / "run.log", ["idd_ma", "settle_us", "power_mw"]).items())


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the main benches at one corner on the schematic")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default="build/typ")
    parser.add_argument("benches", nargs="*", default=list(BENCHES))
    args = parser.parse_args(argv)
    corner = runner.corners()[args.corner]
    print(f"Corner {args.corner}: {corner['process']}, {corner['vdd']} V, {corner['temp']} C, schematic")
    failed = False
    for name in args.benches:
        print(f"Running {name}", flush=True)
        try:
            for figure, value in run_bench(name, corner, Path(args.folder) / args.corner / name):
                print(f"  {figure} = {value:.4g}")
        except (runner.SimulationError, MeasurementError) as error:
            print(f"Error: {name}: {error}")
            failed = True
    return int(failed)


if __name__ == "__main__":
    sys.exit(main())
