"""Tests of the noise-parameter fit"""

import numpy as np
import pytest

from hemla.ngspice import MeasurementError
from hemla.noiseparams import NoiseParameters, fit, noise_factor

KNOWN = NoiseParameters(fmin=1.45, rn=18.0, yopt=complex(0.021, -0.012))

# Source impedances around 50 ohm
SOURCES = 1 / np.array([50, 25, 100, 50 + 40j, 50 - 40j, 30 + 20j, 80 - 25j])


def test_recovers_known_parameters():
    found = fit(SOURCES, noise_factor(KNOWN, SOURCES))
    assert found.fmin == pytest.approx(KNOWN.fmin, rel=1e-6)
    assert found.rn == pytest.approx(KNOWN.rn, rel=1e-6)
    assert found.yopt.real == pytest.approx(KNOWN.yopt.real, rel=1e-6)
    assert found.yopt.imag == pytest.approx(KNOWN.yopt.imag, rel=1e-6)
    assert found.zopt == pytest.approx(1 / KNOWN.yopt, rel=1e-6)


def test_forward_formula():
    # At Yopt F is Fmin, and 1 mS of conductance away it rises by Rn x 1e-6 / Gs
    assert noise_factor(KNOWN, KNOWN.yopt) == pytest.approx(1.45)
    assert noise_factor(KNOWN, KNOWN.yopt + 1e-3) == pytest.approx(1.45 + 18.0 * 1e-6 / 0.022)
    with pytest.raises(MeasurementError, match="conductance"):
        noise_factor(KNOWN, -0.02)


def test_fit_on_four_points():
    found = fit(SOURCES[:4], noise_factor(KNOWN, SOURCES[:4]))
    assert found.rn == pytest.approx(KNOWN.rn, rel=1e-6)


def test_three_points_fail():
    with pytest.raises(MeasurementError, match="at least 4"):
        fit(SOURCES[:3], noise_factor(KNOWN, SOURCES[:3]))


def test_unphysical_fits_fail():
    # Negative Rn
    negative = NoiseParameters(fmin=1.45, rn=-18.0, yopt=KNOWN.yopt)
    with pytest.raises(MeasurementError, match="Rn"):
        fit(SOURCES, noise_factor(negative, SOURCES))

    # Rn |Yopt|^2 too small for Bopt, so Gopt^2 < 0
    gs, bs = SOURCES.real, SOURCES.imag
    rn, bopt = 18.0, -0.012
    times_gs = 1.0 * gs + rn * (gs ** 2 + bs ** 2) - 2 * rn * bopt * bs + rn * 0.5 * bopt ** 2
    with pytest.raises(MeasurementError, match="Gopt"):
        fit(SOURCES, times_gs / gs)

    # Every source on one admittance
    with pytest.raises(MeasurementError, match="pin down"):
        fit(np.full(5, 0.02), np.full(5, 2.0))
