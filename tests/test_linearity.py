"""Tests of the IIP3 fit"""

import numpy as np
import pytest

from hemla.linearity import (degenerated_iip3_dbm, feedback_impedance, fit_polynomial, iip3_amplitude, iip3_dbm,
                             swept_iip3_dbm, third_order_coefficient, worst_across_band)
from hemla.ngspice import MeasurementError

BIAS = 0.45
VOLTAGE = np.linspace(0.3, 0.7, 41)


def cubic(a0, a1, a2, a3, a5=0.0):
    x = VOLTAGE - BIAS
    return a0 + a1 * x + a2 * x ** 2 + a3 * x ** 3 + a5 * x ** 5


def test_known_cubic():
    # A = sqrt(4/3 x 0.05/0.2) = 0.57735 V, P = A^2 / 400 = 0.8333 mW
    assert iip3_amplitude(0.05, -0.2) == pytest.approx(np.sqrt(1 / 3))
    assert iip3_dbm(0.05, -0.2, gain=1) == pytest.approx(-0.7918, abs=1e-4)
    assert iip3_dbm(0.05, -0.2, gain=-2) == pytest.approx(-0.7918 - 6.0206, abs=1e-4)


@pytest.mark.parametrize("a2", [0.0, 0.3, -0.3])
def test_fit_recovers_coefficients(a2):
    coefficients = fit_polynomial(VOLTAGE, cubic(2e-3, 0.05, a2, -0.2), BIAS)
    np.testing.assert_allclose(coefficients, [2e-3, 0.05, a2, -0.2], atol=1e-12)
    dbm = swept_iip3_dbm(VOLTAGE, cubic(2e-3, 0.05, a2, -0.2), BIAS, gain=1)
    assert dbm == pytest.approx(-0.7918, abs=1e-4)


def test_higher_order_fit():
    current = cubic(2e-3, 0.05, 0.3, -0.2, a5=1.5)
    assert swept_iip3_dbm(VOLTAGE, current, BIAS, gain=1, order=5) == pytest.approx(-0.7918, abs=1e-4)
    assert fit_polynomial(VOLTAGE, current, BIAS, order=5)[5] == pytest.approx(1.5)


def test_zero_cubic_fails():
    with pytest.raises(MeasurementError, match="a3 is zero"):
        swept_iip3_dbm(VOLTAGE, cubic(2e-3, 0.05, 0.3, 0.0), BIAS, gain=1)
    with pytest.raises(MeasurementError, match="a3 is zero"):
        iip3_amplitude(0.05, 0.0)


def test_bad_sweeps_fail():
    with pytest.raises(MeasurementError, match="ill-conditioned"):
        fit_polynomial(np.r_[np.full(40, 0.3), 0.7], cubic(0, 0.05, 0, -0.2), BIAS)
    with pytest.raises(MeasurementError, match="cannot fit"):
        fit_polynomial(VOLTAGE[:4], cubic(0, 0.05, 0, -0.2)[:4], 0.31)
    with pytest.raises(MeasurementError, match="outside the sweep"):
        fit_polynomial(VOLTAGE, cubic(0, 0.05, 0, -0.2), 0.8)
    with pytest.raises(MeasurementError, match="nan"):
        fit_polynomial(VOLTAGE, np.full(41, np.nan), BIAS)


# Resistive degeneration where the a2 term moves IIP3 by about 4 dB
A1, A2, A3, R = 0.06, 0.15, -0.2, 10.0
LOOP = 1 + A1 * R


def degenerated_sweep(span=0.02, count=201):
    """Drain current against the gate voltage with x = vg - R i, solved by Newton steps."""
    vg = np.linspace(-span, span, count)
    x = vg / LOOP
    for _ in range(50):
        error = x + R * (A1 * x + A2 * x ** 2 + A3 * x ** 3) - vg
        x = x - error / (1 + R * (A1 + 2 * A2 * x + 3 * A3 * x ** 2))
    current = A1 * x + A2 * x ** 2 + A3 * x ** 3
    assert np.max(np.abs(vg - x - R * current)) < 1e-15
    return vg, current


def resistive_iip3(a2=A2):
    zfb = feedback_impedance(R, 1e3, 0.0, A1, 2 * np.pi * 5.25e9)
    return degenerated_iip3_dbm(A1, a2, A3, zfb, zfb, zfb, gain=1 / LOOP)


@pytest.mark.parametrize("gain", [1.0, -0.5, 2j])
def test_no_feedback_is_memoryless(gain):
    assert degenerated_iip3_dbm(0.05, 0.3, -0.2, 0, 0, 0, gain) == pytest.approx(iip3_dbm(0.05, -0.2, gain), abs=1e-9)


def test_feedback_impedance_against_a_nodal_solve():
    # Gate and source nodes with Zg, Zs, Cgs and gm, 1 A injected from drain to source
    z_source, z_gate, cgs, a1, omega = 3 + 12j, 40 - 80j, 300e-15, 0.06, 2 * np.pi * 5.25e9
    y = 1j * omega * cgs
    matrix = np.array([[1 / z_gate + y, -y], [-y - a1, 1 / z_source + y + a1]])
    gate, source = np.linalg.solve(matrix, [0, 1])
    assert feedback_impedance(z_source, z_gate, cgs, a1, omega) == pytest.approx(-(gate - source), rel=1e-12)


def test_feedback_impedance_over_arrays():
    omega = 2 * np.pi * np.array([50e6, 10.5e9])
    found = feedback_impedance(np.array([1.0, 2.0]), np.array([100.0, 200.0]), 0.0, 0.1, omega)
    np.testing.assert_allclose(found, [1 / 1.1, 2 / 1.2])


def test_third_order_weights_difference_twice():
    # eps = -0.2 - 2/3 x 0.09 x (2 x 2 + 5) = -0.74, and -0.92 with the two impedances swapped
    assert third_order_coefficient(0.3, -0.2, 2.0, 5.0) == pytest.approx(-0.74)
    assert third_order_coefficient(-0.3, -0.2, 5.0, 2.0) == pytest.approx(-0.92)
    assert third_order_coefficient(0.3, 0.0, 1j, 0) == pytest.approx(-0.12j)


def test_resistive_degeneration_closed_form():
    b1 = A1 / LOOP
    b3 = (A3 * LOOP - 2 * A2 ** 2 * R) / LOOP ** 5
    assert resistive_iip3() == pytest.approx(iip3_dbm(b1, b3, gain=1), abs=1e-9)


def test_resistive_degeneration_against_a_solved_sweep():
    vg, current = degenerated_sweep()
    coefficients = fit_polynomial(vg, current, 0.0, order=5)
    assert coefficients[1] == pytest.approx(A1 / LOOP, rel=1e-6)
    swept = iip3_dbm(coefficients[1], coefficients[3], gain=1)
    assert resistive_iip3() == pytest.approx(swept, abs=0.05)

    # The a2 term must matter here, or the check above proves nothing about it
    assert abs(resistive_iip3(a2=0.0) - swept) > 3
    eps = A3 + 2 * A2 ** 2 * R / LOOP
    flipped = 10 * np.log10(4 * A1 / (3 * abs(eps)) * LOOP ** 3 / 400 / 1e-3)
    assert abs(flipped - swept) > 3


@pytest.mark.parametrize("order", [(1, 0), (0, 1)])
def test_worst_across_band_in_both_orders(order):
    frequencies = np.array([5.15e9, 5.35e9])[list(order)]
    values = np.array([-4.0, -6.5])[list(order)]
    assert worst_across_band(frequencies, values) == (5.35e9, -6.5)
    assert worst_across_band([5.15e9, 5.25e9, 5.35e9], [-3.0, -7.25, -3.5]) == (5.25e9, -7.25)


@pytest.mark.parametrize("frequencies, values", [
    ([], []),
    ([5.15e9, 5.35e9], [-4.0]),
    ([5.15e9, 5.35e9], [-4.0, np.nan]),
    ([5.15e9, np.inf], [-4.0, -5.0]),
    ([5.15e9, 5.35e9], [-4.0, "low"]),
])
def test_garbled_band_fails(frequencies, values):
    with pytest.raises(MeasurementError):
        worst_across_band(frequencies, values)


@pytest.mark.parametrize("arguments, message", [
    ((0.06, 0.15, -0.2, 0.5, 0.5, 0.5, 0.0), "gain"),
    ((0.06, 0.15, -0.2, 0.5, 0.5, 0.5, np.nan), "not finite"),
    ((0.06, np.nan, -0.2, 0.5, 0.5, 0.5, 1.0), "not finite"),
    ((0.06, 0.15, -0.2, complex(np.inf, 0), 0.5, 0.5, 1.0), "not finite"),
    ((0.0, 0.15, -0.2, 0.5, 0.5, 0.5, 1.0), "a1 is zero"),
    ((0.06, 0.0, 0.0, 0.5, 0.5, 0.5, 1.0), "unbounded"),
])
def test_garbled_iip3_inputs_fail(arguments, message):
    with pytest.raises(MeasurementError, match=message):
        degenerated_iip3_dbm(*arguments)


def test_garbled_feedback_inputs_fail():
    with pytest.raises(MeasurementError, match="not finite"):
        feedback_impedance(np.nan, 50.0, 300e-15, 0.06, 3.3e10)
    with pytest.raises(MeasurementError, match="not finite"):
        feedback_impedance(1.0, 50.0, 300e-15, 0.06, np.array([3.3e10, np.inf]))

