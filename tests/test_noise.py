"""Tests of the noise figure"""

import numpy as np
import pytest

from hemla.ngspice import MeasurementError, read_wrdata
from hemla.noise import BOLTZMANN, at_frequency, noise_factor, noise_figure_db


def test_matched_pads_read_their_loss(ngspice):
    folder = ngspice("pad_noise.cir")

    # 6 dB pad on a 105 C die, 3 dB pad on a -40 C die
    for name, loss in (("noise_6db.txt", 6.0), ("noise_3db.txt", 3.0)):
        data = read_wrdata(folder / name, ["inoise_spectrum"])
        figure = noise_figure_db(data["inoise_spectrum"])
        np.testing.assert_allclose(figure, loss, atol=0.01)
        assert at_frequency(data["frequency"], figure, 5.25e9) == pytest.approx(loss, abs=0.01)


def test_known_factor():
    # A noiseless two-port's noise equals the source's: F = 2 from twice the source's power
    source = np.sqrt(4 * BOLTZMANN * 290 * 50)
    assert noise_factor(source) == pytest.approx(1.0)
    assert noise_factor(np.sqrt(2) * source) == pytest.approx(2.0)
    assert noise_figure_db(np.sqrt(2) * source) == pytest.approx(3.0103, abs=1e-4)
    assert noise_factor(np.sqrt(4 * BOLTZMANN * 290 * 100), source_ohm=100) == pytest.approx(1.0)


def test_noise_below_the_source_fails():
    # A 250 K source
    with pytest.raises(MeasurementError, match="below 1"):
        noise_factor(np.sqrt(4 * BOLTZMANN * 250 * 50))
    with pytest.raises(MeasurementError, match="not finite"):
        noise_factor([np.nan])


def test_exact_point_required():
    frequency = np.array([5.15e9, 5.25e9, 5.35e9])
    assert at_frequency(frequency, [1.0, 2.0, 3.0], 5.25e9) == 2.0
    assert at_frequency(frequency, [1.0, 2.0, 3.0], 5.35e9) == 3.0
    with pytest.raises(MeasurementError, match="no point at 5.2e"):
        at_frequency(frequency, [1.0, 2.0, 3.0], 5.2e9)
