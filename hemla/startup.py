"""Start-up time of the bias reference"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from hemla.ngspice import MeasurementError, read_wrdata

RAMP_FILE, RAMP = "startup_current.txt", "i(vramp)"
RELEASE_FILE, RELEASE = "startup_release.txt", "i(vheld)"
BAND = 0.05
# A reference that never settles gets 1000 us, fifty times the row, so that no short run can pass it
UNSETTLED_US = 1000.0


def settle_time(time, current, final, band=BAND):
    """Time at which current enters, and then stays within, a band around final; None if it never does.

    The record starts from the zero-current state, so one that begins inside the band has nothing to settle from and
    counts as never settled: the final current is then no more than the zero-current state's.
    """
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 2:
        raise MeasurementError(f"settling needs two equal records of at least 2 points, not {time.shape} and {current.shape}")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(current)) or np.any(np.diff(time) <= 0):
        raise MeasurementError("the current record holds a gap, nan or a time that does not increase")
    if not math.isfinite(final) or final == 0:
        raise MeasurementError(f"the final current is {final}, so there is no band to settle in")

    # Find the last point outside the band
    error = np.abs(current / final - 1)
    outside = error > band
    if outside[-1] or not outside[0]:
        return None
    last = int(np.flatnonzero(outside)[-1])

    # Interpolate the entry between it and the next point
    share = (error[last] - band) / (error[last] - error[last + 1])
    return float(time[last] + share * (time[last + 1] - time[last]))


def release_settling(folder):
    """Settling time in us of the release from the zero-current state, against the ramp run's final current."""
    final = float(read_wrdata(Path(folder) / RAMP_FILE, ["time", RAMP])[RAMP][-1])
    release = read_wrdata(Path(folder) / RELEASE_FILE, ["time", RELEASE])
    found = settle_time(release["time"], release[RELEASE], final)
    return UNSETTLED_US if found is None else found * 1e6


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hemla.startup",
                                     description="Print the startup bench's settling time as 'settle_us = number'")
    parser.add_argument("folder", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise MeasurementError("no run folder: give one or set SIGNOFF_DIR")
        settle_us = release_settling(folder)
    except MeasurementError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    if settle_us == UNSETTLED_US:
        print(f"The release never settled within 5 % of the ramp run's final current, so it reads {UNSETTLED_US:g} us")
    print(f"settle_us = {settle_us:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
