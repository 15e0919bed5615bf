"""S-parameter figures"""

import numpy as np

from hemla.ngspice import MeasurementError


def db(values):
    """20 log10 of the magnitude. A zero magnitude has no dB value and raises."""
    magnitude = np.abs(np.asarray(values))
    if np.any(magnitude == 0) or not np.all(np.isfinite(magnitude)):
        raise MeasurementError("a magnitude is zero or not finite, so it has no dB value")
    return 20 * np.log10(magnitude)


def lowest(frequency, values):
    """The lowest value and the frequency where it occurs (the first, on a tie)."""
    frequency, values = _paired(frequency, values)
    index = int(np.argmin(values))
    return float(values[index]), float(frequency[index])


def highest(frequency, values):
    """The highest value and the frequency where it occurs (the first, on a tie)."""
    frequency, values = _paired(frequency, values)
    index = int(np.argmax(values))
    return float(values[index]), float(frequency[index])


def rollett(s11, s21, s12, s22):
    """Rollett K and |Delta|, element by element.

    K is +inf for a unilateral two-port (S12 S21 = 0) with a positive numerator.
    """
    s11, s21, s12, s22 = (np.asarray(s, dtype=complex) for s in (s11, s21, s12, s22))
    delta = np.abs(s11 * s22 - s12 * s21)
    numerator = 1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + delta ** 2
    with np.errstate(divide="ignore", invalid="ignore"):
        k = numerator / (2 * np.abs(s12 * s21))
    return k, delta


def edwards_sinsky(s11, s21, s12, s22):
    """Edwards and Sinsky's mu, element by element: the distance from the centre of the Smith chart to the
    nearest unstable source reflection seen at the output. The two-port is unconditionally stable where mu > 1.
    """
    s11, s21, s12, s22 = (np.asarray(s, dtype=complex) for s in (s11, s21, s12, s22))
    delta = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore", invalid="ignore"):
        return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def stability(frequency, s11, s21, s12, s22):
    """The lowest K and the highest |Delta| of a sweep, each with its frequency.

    Returns (k_min, k_frequency, delta_max, delta_frequency).
    """
    k, delta = rollett(s11, s21, s12, s22)
    if np.any(np.isnan(k)):
        raise MeasurementError("Rollett K is undefined (0/0) at some frequency")
    k_min, k_frequency = lowest(frequency, k)
    delta_max, delta_frequency = highest(frequency, delta)
    return k_min, k_frequency, delta_max, delta_frequency


def mu_lowest(frequency, s11, s21, s12, s22):
    """The lowest mu of a sweep and its frequency."""
    if not all(np.all(np.isfinite(np.asarray(s, dtype=complex))) for s in (s11, s21, s12, s22)):
        raise MeasurementError("an S-parameter is nan or infinite")
    mu = edwards_sinsky(s11, s21, s12, s22)
    if np.any(np.isnan(mu)):
        raise MeasurementError("mu is undefined (0/0) at some frequency")
    return lowest(frequency, mu)


def check_steps(frequency, largest_ratio=1.01):
    """Raise unless every step of the sweep is at most largest_ratio of the point before."""
    frequency = np.asarray(frequency, dtype=float)
    if frequency.size < 2:
        raise MeasurementError("the sweep has fewer than two points")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("the sweep's frequencies must be positive and increasing")
    ratios = frequency[1:] / frequency[:-1]

    # Allow for the 9 digits that wrdata prints
    index = int(np.argmax(ratios))
    if ratios[index] > largest_ratio * (1 + 1e-8):
        raise MeasurementError(
            f"the step from {frequency[index]:.6g} Hz to {frequency[index + 1]:.6g} Hz is "
            f"{100 * (ratios[index] - 1):.3g} %, more than {100 * (largest_ratio - 1):.3g} %")


def check_span(frequency, start, stop, shortfall=1.0):
    """Raise unless the sweep reaches from start to stop, or to within the ratio shortfall of each end."""
    frequency = np.asarray(frequency, dtype=float)
    slack = shortfall * (1 + 1e-9)
    if frequency[0] > start * slack or frequency[-1] < stop / slack:
        raise MeasurementError(
            f"the sweep covers {frequency[0]:.6g} to {frequency[-1]:.6g} Hz, not {start:.6g} to {stop:.6g} Hz")


def covering(frequency, start, stop):
    """A mask of the sweep's points from the last at or below start to the first at or above stop.

    A log sweep rarely lands on a window's edges, so the window takes the points just outside them.
    """
    frequency = np.asarray(frequency, dtype=float)
    check_span(frequency, start, stop)
    first = int(np.flatnonzero(frequency <= start * (1 + 1e-9))[-1])
    last = int(np.flatnonzero(frequency >= stop * (1 - 1e-9))[0])
    mask = np.zeros(frequency.size, dtype=bool)
    mask[first:last + 1] = True
    return mask


def _paired(frequency, values):
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    if frequency.shape != values.shape or frequency.size == 0:
        raise MeasurementError("frequencies and values differ in length or are empty")
    if np.any(np.isnan(values)):
        raise MeasurementError("a value is nan")
    return frequency, values
