"""IIP3 from a polynomial fit"""

import numpy as np

from hemla.ngspice import MeasurementError

# Largest condition number accepted for the fit on the sweep scaled to [-1, 1]
WORST_CONDITION = 1e6


def fit_polynomial(voltage, current, bias, order=3):
    """Fit i = a0 + a1 (v - bias) + a2 (v - bias)^2 + ... up to the given order.

    Returns the coefficients a0 .. a_order in SI units.
    """
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if voltage.shape != current.shape or voltage.ndim != 1:
        raise MeasurementError("voltage and current differ in shape")
    if order < 3:
        raise MeasurementError("IIP3 needs a fit of order 3 or more")
    if voltage.size < order + 2:
        raise MeasurementError(f"{voltage.size} points cannot fit order {order} with a residual")
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))):
        raise MeasurementError("the sweep holds nan or inf")
    if not voltage.min() <= bias <= voltage.max():
        raise MeasurementError(f"the bias {bias:g} V is outside the sweep {voltage.min():g} to {voltage.max():g} V")

    # Scale the sweep to [-1, 1] around the bias
    half_span = np.max(np.abs(voltage - bias))
    if half_span == 0:
        raise MeasurementError("the sweep has a single voltage")
    x = (voltage - bias) / half_span
    matrix = np.vander(x, order + 1, increasing=True)

    # Solve and check the conditioning
    condition = np.linalg.cond(matrix)
    if not condition < WORST_CONDITION:
        raise MeasurementError(f"the fit is ill-conditioned (condition number {condition:.3g})")
    scaled, _, _, _ = np.linalg.lstsq(matrix, current, rcond=None)
    return scaled / half_span ** np.arange(order + 1)


def iip3_amplitude(a1, a3):
    """Input amplitude in V where the third-order product meets the fundamental: sqrt(4/3 |a1/a3|)."""
    if not (np.isfinite(a1) and np.isfinite(a3)):
        raise MeasurementError("a1 or a3 is not finite")
    if a1 == 0:
        raise MeasurementError("a1 is zero, so there is no gain to compare with")
    if a3 == 0:
        raise MeasurementError("a3 is zero, so IIP3 is unbounded")
    return float(np.sqrt(4 / 3 * abs(a1 / a3)))


def iip3_dbm(a1, a3, gain, source_ohm=50.0):
    """IIP3 in dBm available from a source of source_ohm.

    gain is the voltage gain from the source EMF to the node whose voltage was swept.
    """
    if gain == 0 or not np.isfinite(gain):
        raise MeasurementError("the gain to the nonlinear node is zero or not finite")
    amplitude = iip3_amplitude(a1, a3) / abs(gain)
    watts = amplitude ** 2 / (8 * source_ohm)
    return float(10 * np.log10(watts / 1e-3))


def swept_iip3_dbm(voltage, current, bias, gain, source_ohm=50.0, order=3):
    """Fit a swept characteristic around its bias and return IIP3 in dBm.

    A cubic term smaller than 1e-9 of the linear one across the sweep counts as zero.
    """
    coefficients = fit_polynomial(voltage, current, bias, order)
    a1, a3 = coefficients[1], coefficients[3]
    half_span = np.max(np.abs(np.asarray(voltage, dtype=float) - bias))
    if abs(a3) * half_span ** 3 <= 1e-9 * abs(a1) * half_span:
        raise MeasurementError("the fitted a3 is zero within rounding, so IIP3 is unbounded")
    return iip3_dbm(a1, a3, gain, source_ohm)


def feedback_impedance(z_source, z_gate, cgs, a1, omega):
    """Gate-source voltage per unit of current injected from drain to source, with the sign of v = -Zfb i.

    z_source is Ls's impedance to ground and z_gate the gate network's with the source EMF shorted.
    """
    z_source = np.asarray(z_source, dtype=complex)
    z_gate = np.asarray(z_gate, dtype=complex)
    omega = np.asarray(omega, dtype=float)
    if not all(np.all(np.isfinite(value)) for value in (z_source, z_gate, cgs, a1, omega)):
        raise MeasurementError("an impedance, Cgs, a1 or the frequency is not finite")
    loop = 1 + a1 * z_source + 1j * omega * cgs * (z_gate + z_source)
    if np.any(loop == 0):
        raise MeasurementError("the feedback loop has no damping at some frequency")
    result = z_source / loop
    return complex(result) if result.ndim == 0 else result


def third_order_coefficient(a2, a3, zfb_difference, zfb_second):
    """Third-order coefficient with the second-order current fed back at w1 - w2 and at 2 w.

    The product at 2 w1 - w2 injects 3 (A/2)^3 eps from drain to source, A being each tone's gate-source amplitude.
    """
    values = (a2, a3, zfb_difference, zfb_second)
    if not all(np.isfinite(value) for value in values):
        raise MeasurementError("a2, a3 or a feedback impedance is not finite")
    return complex(a3 - 2 / 3 * a2 ** 2 * (2 * zfb_difference + zfb_second))


def degenerated_iip3_dbm(a1, a2, a3, zfb_difference, zfb_second, zfb_fundamental, gain, source_ohm=50.0):
    """IIP3 in dBm available from a source of source_ohm, for M1 with its source and gate networks.

    gain is the complex voltage gain from the source EMF to M1's gate-source voltage at the tones.
    """
    values = (a1, a2, a3, zfb_difference, zfb_second, zfb_fundamental, gain, source_ohm)
    if not all(np.isfinite(value) for value in values):
        raise MeasurementError("an input to the IIP3 is not finite")
    if gain == 0:
        raise MeasurementError("the gain to the gate-source voltage is zero")
    if a1 == 0:
        raise MeasurementError("a1 is zero, so there is no gain to compare with")
    if not source_ohm > 0:
        raise MeasurementError(f"the source resistance {source_ohm!r} ohm is not positive")
    eps = third_order_coefficient(a2, a3, zfb_difference, zfb_second)
    if eps == 0:
        raise MeasurementError("the third-order coefficient is zero, so IIP3 is unbounded")
    reaching = abs(1 - a1 * zfb_fundamental)
    if reaching == 0:
        raise MeasurementError("no third-order current reaches the drain, so IIP3 is unbounded")

    # Gate-source amplitude at the intercept, then the source EMF
    amplitude_squared = 4 * abs(a1) / (3 * abs(eps) * reaching)
    emf_squared = amplitude_squared / abs(gain) ** 2
    watts = emf_squared / (8 * source_ohm)
    return float(10 * np.log10(watts / 1e-3))


def worst_across_band(frequencies, values):
    """(frequency, value) of the lowest value across the band."""
    try:
        frequencies = np.asarray(frequencies, dtype=float)
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError("the band holds a value that is not a number") from None
    if frequencies.ndim != 1 or frequencies.shape != values.shape:
        raise MeasurementError("the band needs as many values as frequencies")
    if frequencies.size == 0:
        raise MeasurementError("the band holds no frequency")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(values))):
        raise MeasurementError("the band holds nan or inf")
    index = int(np.argmin(values))
    return float(frequencies[index]), float(values[index])
