"""Project benches through the own runner, for the design scripts"""

import re
from pathlib import Path

from hemla import post, runner, startup
from hemla.ngspice import MeasurementError, read_log


def run_bench(name, corner, folder, temp=None, params=(), root=runner.ROOT):
    """Run benches/NAME.sp of the project at root, at a corner, and return its figures as (name, value) pairs."""
    deck = Path(root) / "benches" / f"{name}.sp"
    runner.run(folder, name, runner.body_of(deck, root), corner, temp=temp, params=params)
    return BENCHES[name](Path(folder))


def startup_figures(folder):
    """Both start currents, the release's settling time and the power, as the startup bench and its post print them."""
    ramp, release = start_currents(folder)
    found = read_log(Path(folder) / "run.log", ["power_mw"])
    return [("idd_ma", ramp), ("idd_ma", release), ("settle_us", startup.release_settling(folder)),
            ("power_mw", found["power_mw"])]


def start_currents(folder):
    """Both idd_ma prints of the startup bench: the ramp run, then the release from zero current."""
    text = (Path(folder) / "run.log").read_text()
    found = [float(value) for value in re.findall(r"(?m)^idd_ma\s*=\s*(\S+)", text)]
    if len(found) != 2:
        raise MeasurementError(f"{folder}/run.log holds {len(found)} idd_ma values, expected the ramp's and the release's")
    return found


BENCHES = {"sp": post.sp, "noise": post.noise_bench, "startup": startup_figures}
