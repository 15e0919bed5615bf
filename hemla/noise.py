"""Noise figure from input-referred noise"""

import numpy as np

from hemla.ngspice import MeasurementError

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0


def noise_factor(inoise, source_ohm=50.0):
    """F from the input-referred noise in V/sqrt(Hz), referred to a source resistor at 290 K.

    The source's own noise is part of inoise, so F below 1 means the source was
    not at 290 K or the noise was not referred to it, and raises.
    """
    inoise = np.asarray(inoise, dtype=float)
    if not np.all(np.isfinite(inoise)) or np.any(inoise <= 0):
        raise MeasurementError("the input noise is zero, negative or not finite")
    factor = inoise ** 2 / (4 * BOLTZMANN * REFERENCE_KELVIN * source_ohm)
    if np.any(factor < 1 - 1e-6):
        raise MeasurementError(
            f"noise factor {np.min(factor):.6g} is below 1, so the source is not a {source_ohm:g} ohm resistor at 290 K")
    return factor


def noise_figure_db(inoise, source_ohm=50.0):
    """NF in dB from the input-referred noise in V/sqrt(Hz)."""
    return 10 * np.log10(noise_factor(inoise, source_ohm))


def at_frequency(frequency, values, wanted, tolerance=1e-6):
    """The value at exactly the wanted frequency (relative tolerance), or raise."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values)
    matches = np.flatnonzero(np.abs(frequency - wanted) <= tolerance * abs(wanted))
    if matches.size != 1:
        raise MeasurementError(f"the sweep has no point at {wanted:.6g} Hz")
    return values[matches[0]]
