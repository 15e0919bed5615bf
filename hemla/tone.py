"""Tone amplitude and transducer gain"""

import numpy as np

from hemla.ngspice import MeasurementError

# Resampled points per cycle
RESAMPLE = 64


def tone_amplitude(time, values, frequency=5.25e9, cycles=40):
    """Complex amplitude of the tone at frequency over the record's last whole cycles.

    The record is resampled on a uniform grid by cubic interpolation through the
    four nearest points, then v(t) exp(-j 2 pi f t) is integrated by the
    trapezoid rule over [t_end - cycles/f, t_end]. On a uniform grid over whole
    cycles the trapezoid rule keeps the harmonics and the DC out of the result,
    which it does not on the simulator's uneven steps.
    A cosine of amplitude a and phase p returns a exp(j p).
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 4:
        raise MeasurementError("the record needs at least four points, with as many times as values")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("the record's time does not increase")
    if frequency <= 0 or cycles < 1 or int(cycles) != cycles:
        raise MeasurementError("the tone needs a positive frequency and a whole number of cycles")

    # Find the window
    period = 1 / frequency
    stop = time[-1]
    start = stop - cycles * period
    held = int(np.floor((stop - time[0]) / period * (1 + 1e-12)))
    if start < time[0] - 1e-9 * period:
        raise MeasurementError(f"the record holds {held} whole cycles, {int(cycles)} asked")
    start = max(start, time[0])

    # Resample and integrate
    count = int(cycles) * RESAMPLE
    grid = start + (stop - start) * np.arange(count + 1) / count
    resampled = _cubic(time, values, grid)
    product = resampled * np.exp(-2j * np.pi * frequency * grid)
    step = (stop - start) / count
    integral = step * (np.sum(product) - (product[0] + product[-1]) / 2)
    return complex(2 * integral / (stop - start))


def transducer_gain_db(source_emf, output, source_ohm=50.0, load_ohm=50.0):
    """Pout / Pavail in dB from the source EMF's and the load voltage's complex amplitudes."""
    if source_emf == 0:
        raise MeasurementError("the source amplitude is zero")
    if output == 0:
        raise MeasurementError("the output amplitude is zero")
    delivered = abs(output) ** 2 / (2 * load_ohm)
    available = abs(source_emf) ** 2 / (8 * source_ohm)
    return float(10 * np.log10(delivered / available))


def _cubic(time, values, grid):
    # Interpolate through the points i-1 .. i+2 around each grid time, shifted inward at the ends
    index = np.clip(np.searchsorted(time, grid, side="right") - 2, 0, time.size - 4)
    nodes = index[:, None] + np.arange(4)
    t = time[nodes]
    v = values[nodes]
    result = np.zeros_like(grid)
    for j in range(4):
        weight = np.ones_like(grid)
        for m in range(4):
            if m != j:
                weight *= (grid - t[:, m]) / (t[:, j] - t[:, m])
        result += weight * v[:, j]
    return result
