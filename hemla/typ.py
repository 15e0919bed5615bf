"""Project benches through the own runner, for the design scripts"""

from pathlib import Path

from hemla import post, runner
from hemla.ngspice import read_log

BENCHES = {"sp": post.sp, "noise": post.noise_bench, "startup": None}


def run_bench(name, corner, folder, temp=None, params=(), root=runner.ROOT):
    """Run benches/NAME.sp of the project at root, at a corner, and return its figures as (name, value) pairs."""
    deck = Path(root) / "benches" / f"{name}.sp"
    runner.run(folder, name, runner.body_of(deck, root), corner, temp=temp, params=params)
    if BENCHES.get(name):
        return BENCHES[name](Path(folder))
    return list(read_log(Path(folder) / "run.log", ["idd_ma", "settle_us", "power_mw"]).items())
