"""Tests of the IIP3 fit"""

import numpy as np
import pytest

from hemla.linearity import fit_polynomial, iip3_amplitude, iip3_dbm, swept_iip3_dbm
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
