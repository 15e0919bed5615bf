"""Reactive terminations for the kick"""

import argparse
import cmath
import math
import os
import sys
from pathlib import Path

import numpy as np

from hemla import sparams
from hemla.ngspice import MeasurementError, read_wrdata
from hemla.post import S_NAMES
# K is searched over the same window as the sp bench's k_min, the specification's 0.1 to 20 GHz
from hemla.post import WIDE as WINDOW

Z0 = 50.0
# A lossless termination lies on the unit circle to within the rounding of the Moebius inverse
ON_CIRCLE = 1e-9


def _checked(values):
    checked = []
    for value in values:
        try:
            value = complex(value)
        except (TypeError, ValueError):
            raise MeasurementError(f"{value!r} is not an S-parameter") from None
        if not (math.isfinite(value.real) and math.isfinite(value.imag)):
            raise MeasurementError(f"an S-parameter is {value}")
        checked.append(value)
    return checked


def _largest_reflection(near, far, s12, s21):
    """The lossless reflection at the far port that makes the near port's reflection largest, and that reflection.

    The near port sees (near - delta z) / (1 - far z) with z the far termination, which maps the unit circle onto a
    circle, so the largest magnitude is the circle's point furthest from the origin.
    """
    near, far, s12, s21 = _checked((near, far, s12, s21))
    product = s12 * s21
    delta = near * far - product
    if product == 0:
        raise MeasurementError("S12 S21 is 0, so no termination changes the other port's reflection")
    scale = 1 - abs(far) ** 2
    if abs(scale) < 1e-12:
        raise MeasurementError(f"|S| of the terminated port is {abs(far):.12g}, so the other reflection has no bound")

    # Find the image circle's furthest point
    centre = (near - delta * far.conjugate()) / scale
    radius = abs(product / scale)
    direction = centre / abs(centre) if centre != 0 else 1
    reflection = centre + radius * direction

    # Map it back to the termination
    termination = (near - reflection) / (delta - far * reflection)
    if abs(abs(termination) - 1) > ON_CIRCLE:
        raise MeasurementError(f"the termination found has |Gamma| = {abs(termination):.12g}, not 1")
    termination /= abs(termination)
    return termination, abs((near - delta * termination) / (1 - far * termination))


def worst_source(s11, s21, s12, s22):
    """The source reflection with |Gamma_s| = 1 that makes |Gamma_out| largest, and that |Gamma_out|."""
    return _largest_reflection(s22, s11, s12, s21)


def worst_load(s11, s21, s12, s22):
    """The load reflection with |Gamma_l| = 1 that makes |Gamma_in| largest, and that |Gamma_in|."""
    return _largest_reflection(s11, s22, s12, s21)


def element(reflection, frequency, z0=Z0):
    """The ideal inductor or capacitor with this lossless reflection at frequency, as (kind, value in H or F).

    An open comes back as a capacitor of 0 F, a short as an inductor of 0 H.
    """
    (reflection,) = _checked((reflection,))
    if not (isinstance(frequency, (int, float)) and math.isfinite(frequency) and frequency > 0):
        raise MeasurementError(f"the frequency is {frequency!r}, not a positive number of Hz")
    if not (math.isfinite(z0) and z0 > 0):
        raise MeasurementError(f"Z0 is {z0!r}")
    if abs(abs(reflection) - 1) > ON_CIRCLE:
        raise MeasurementError(f"|Gamma| is {abs(reflection):.12g}, so the termination is not lossless")
    omega = 2 * math.pi * frequency

    # Take the reactance from the half angle: Z = j Z0 cot(theta / 2)
    half = cmath.phase(reflection) / 2
    if half == 0:
        return "capacitor", 0.0
    if abs(half) == math.pi / 2:
        return "inductor", 0.0
    reactance = z0 / math.tan(half)
    if reactance > 0:
        return "inductor", reactance / omega
    return "capacitor", -1 / (omega * reactance)


def terminations(frequency, s11, s21, s12, s22, z0=Z0):
    """Both worst terminations at one frequency, each with its reflection, the other port's and its element."""
    found = {}
    for port, pick in (("source", worst_source), ("load", worst_load)):
        reflection, other = pick(s11, s21, s12, s22)
        kind, value = element(reflection, frequency, z0)
        found[port] = {"gamma": reflection, "other": other, "kind": kind, "value": value}
    return found


def least_k(path, window=WINDOW):
    """The point of an sp_wide.txt sweep where Rollett K is least inside window, as (frequency, K, S-parameters)."""
    data = read_wrdata(path, S_NAMES)
    mask = sparams.covering(data["frequency"], *window)
    frequency = data["frequency"][mask]
    s = [data[name][mask] for name in S_NAMES]
    if not all(np.iscomplexobj(vector) for vector in s):
        raise MeasurementError(f"{path}: the S-parameters are not complex")
    k, _ = sparams.rollett(*s)
    if np.any(np.isnan(k)):
        raise MeasurementError(f"{path}: Rollett K is undefined (0/0) at some frequency")
    index = int(np.argmin(k))
    return float(frequency[index]), float(k[index]), [complex(vector[index]) for vector in s]


def describe(kind, value):
    return f"{kind} {value * 1e9:.6g} nH" if kind == "inductor" else f"{kind} {value * 1e12:.6g} pF"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hemla.kick",
                                     description="Print the lossless terminations at an sp run's least K")
    parser.add_argument("folder", nargs="?", help="the sp run's folder, holding sp_wide.txt (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise MeasurementError("no run folder: give one or set SIGNOFF_DIR")
        path = Path(folder) / "sp_wide.txt"
        print(f"Reading {path}")
        frequency, k, s = least_k(path)
        found = terminations(frequency, *s)
    except MeasurementError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1

    # Report the point, then each termination
    print(f"least K {k:.5g} at {frequency / 1e9:.5g} GHz, from {WINDOW[0] / 1e9:g} to {WINDOW[1] / 1e9:g} GHz")
    for name, value in zip(S_NAMES, s):
        print(f"{name} = {value.real:.6g} {value.imag:+.6g}j (|{abs(value):.5g}|)")
    for port, other in (("source", "Gamma_out"), ("load", "Gamma_in")):
        entry = found[port]
        gamma = entry["gamma"]
        print(f"{port}: Gamma {gamma.real:.6f} {gamma.imag:+.6f}j, angle {math.degrees(cmath.phase(gamma)):.3f} deg, "
              f"|{other}| {entry['other']:.5g}, {describe(entry['kind'], entry['value'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
