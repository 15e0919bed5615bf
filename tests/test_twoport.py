"""Tests of the noisy two-port algebra"""

import numpy as np
import pytest

from hemla.ngspice import MeasurementError
from hemla.twoport import (BOLTZMANN, T0, TwoPort, cascade, chain_from_y, chain_noise, chain_noise_from_y,
                           chain_noise_from_z, noise_factor, noise_form, terminate, thermal, y_from_chain, y_from_s)


def db(factor):
    return 10 * np.log10(factor)


def t_pad(loss_db, kelvin=T0, z0=50.0):
    """Matched resistive T pad: series R1, shunt R2, series R1."""
    k = 10 ** (loss_db / 20)
    r1 = z0 * (k - 1) / (k + 1)
    r2 = 2 * z0 * k / (k * k - 1)
    return cascade(TwoPort.series(complex(r1), kelvin), TwoPort.shunt(complex(1 / r2), kelvin),
                   TwoPort.series(complex(r1), kelvin))


def pad_admittance(loss_db, z0=50.0):
    """Y matrix of the same T pad, for the passive route."""
    k = 10 ** (loss_db / 20)
    r1 = z0 * (k - 1) / (k + 1)
    r2 = 2 * z0 * k / (k * k - 1)
    z = np.array([[r1 + r2, r2], [r2, r1 + r2]], dtype=complex)
    return np.linalg.inv(z), z


def amplifier(fmin_db, rn=20.0, gain=10.0):
    """A noisy amplifier with Zopt = 50 ohm, its chain matrix a noiseless 50 ohm matched voltage gain."""
    a = np.array([[1 / gain, 0], [0, 1 / gain]], dtype=complex)
    return TwoPort(a, chain_noise(10 ** (fmin_db / 10), rn, complex(1 / 50, 0)))


def test_matched_pad_reads_its_loss():
    # A matched 6 dB pad at 290 K reads 6.0 dB
    pad = t_pad(6.0)
    assert pad.input_impedance(50) == pytest.approx(50)
    assert db(pad.noise_factor(50)) == pytest.approx(6.0, abs=0.01)
    assert db(t_pad(3.0).noise_factor(50)) == pytest.approx(3.0, abs=0.01)


def test_pad_above_290_kelvin():
    # F = 1 + (L - 1) T / T0 for a matched attenuator at T
    pad = t_pad(6.0, kelvin=2 * T0)
    loss = 10 ** 0.6
    assert pad.noise_factor(50) == pytest.approx(1 + (loss - 1) * 2, rel=1e-9)


def test_passive_routes_agree():
    y, z = pad_admittance(6.0)
    from_y = chain_noise_from_y(y, thermal(y, T0))
    from_z = chain_noise_from_z(z, thermal(z, T0))
    np.testing.assert_allclose(from_y, from_z, rtol=1e-9, atol=1e-30)
    np.testing.assert_allclose(from_y, t_pad(6.0).ca, rtol=1e-9, atol=1e-30)
    assert db(TwoPort.passive_y(y, T0).noise_factor(50)) == pytest.approx(6.0, abs=0.01)


def test_noiseless_gain_stage_adds_nothing():
    transformer = TwoPort(np.array([[0.5, 0], [0, 2]], dtype=complex), np.zeros((2, 2), dtype=complex))
    both = t_pad(6.0).then(transformer)
    assert db(both.noise_factor(50)) == pytest.approx(6.0, abs=0.01)


def test_friis_both_orders():
    # Pad ahead: F = L F2; amplifier ahead: F = F2 + (L - 1) / G
    loss, f2 = 10 ** 0.3, 10 ** 0.2
    first = t_pad(3.0).then(amplifier(2.0))
    assert first.noise_factor(50) == pytest.approx(loss * f2, rel=1e-9)
    second = amplifier(2.0, gain=10.0).then(t_pad(3.0))
    assert second.noise_factor(50) == pytest.approx(f2 + (loss - 1) / 100, rel=1e-9)


def test_lossless_element_adds_no_noise():
    reactance = TwoPort.series(complex(0, 30), T0)
    assert np.all(reactance.ca == 0)
    y = np.array([[-1j / 40, 1j / 40], [1j / 40, -1j / 40 + 1j / 80]])
    assert np.allclose(TwoPort.passive_y(y, 400).ca, 0)
    assert amplifier(2.0).then(TwoPort.shunt(complex(0, 0.02), T0)).noise_factor(50) == pytest.approx(10 ** 0.2)


def test_noise_parameters_round_trip():
    yopt = complex(1 / 70, -1 / 120)
    form = noise_form(chain_noise(1.3, 18.0, yopt))
    assert form.fmin == pytest.approx(1.3)
    assert form.rn == pytest.approx(18.0)
    assert form.yopt == pytest.approx(yopt)
    assert form.gn == pytest.approx(18.0 * abs(yopt) ** 2)

    # Search the source plane for the minimum
    resistance, reactance = np.meshgrid(np.linspace(20, 150, 261), np.linspace(-60, 120, 361))
    grid = resistance + 1j * reactance
    ca = chain_noise(1.3, 18.0, yopt)
    factors = np.vectorize(lambda zs: noise_factor(ca, zs))(grid)
    best = np.unravel_index(np.argmin(factors), factors.shape)
    assert factors[best] == pytest.approx(1.3, rel=1e-4)
    assert grid[best] == pytest.approx(1 / yopt, abs=0.6)

    # Pucel's form gives the same F
    zs = complex(50, 10)
    assert noise_factor(ca, zs) == pytest.approx(1 + (form.ru + form.gn * abs(zs + form.zc) ** 2) / 50)
    ys = 1 / zs
    assert noise_factor(ca, zs) == pytest.approx(1.3 + 18.0 / ys.real * abs(ys - yopt) ** 2)


def test_series_feedback_through_a_terminated_port():
    # A three-terminal two-port with Zf at its common lead: Z grows by Zf everywhere, CZ by 4kT Re(Zf)
    y2 = np.array([[2e-3 + 8e-3j, -1e-4j], [60e-3 - 5e-3j, 1e-3 + 2e-3j]])
    cy2 = np.array([[3e-24, 1e-24j], [-1e-24j, 2e-22]], dtype=complex)
    spread = np.array([[1, 0], [0, 1], [-1, -1]])
    y3 = spread @ y2 @ spread.T
    cy3 = spread @ cy2 @ spread.T
    feedback = complex(2.0, 16.5)
    kelvin = 350.0
    y, cy = terminate(y3, cy3, [0, 1], [1 / feedback], [[4 * BOLTZMANN * kelvin * (1 / feedback).real]])
    z_expected = np.linalg.inv(y2) + feedback
    np.testing.assert_allclose(np.linalg.inv(y), z_expected, rtol=1e-9)

    z2 = np.linalg.inv(y2)
    cz_expected = z2 @ cy2 @ z2.conj().T + 4 * BOLTZMANN * kelvin * feedback.real * np.ones((2, 2))
    z = np.linalg.inv(y)
    np.testing.assert_allclose(z @ cy @ z.conj().T, cz_expected, rtol=1e-9, atol=1e-30)


def test_conversions_round_trip():
    y = np.array([[2e-3 + 8e-3j, -1e-4j], [60e-3 - 5e-3j, 1e-3 + 2e-3j]])
    np.testing.assert_allclose(y_from_chain(chain_from_y(y)), y, rtol=1e-12)
    # A 50 ohm series resistor reflects 1/3 on 50 ohm; a 150 ohm load reflects 1/2
    s = np.array([[1 / 3, 2 / 3], [2 / 3, 1 / 3]])
    np.testing.assert_allclose(y_from_s(s), [[0.02, -0.02], [-0.02, 0.02]], atol=1e-12)
    assert y_from_s(np.array([[0.5]]))[0, 0] == pytest.approx(1 / 150)


def test_bad_inputs_fail():
    with pytest.raises(MeasurementError, match="nan"):
        chain_from_y([[np.nan, 0], [1, 1]])
    with pytest.raises(MeasurementError, match="Y21 is zero"):
        chain_from_y([[1, 0], [0, 1]])
    with pytest.raises(MeasurementError, match="2 x 2"):
        chain_from_y([[1, 0, 0], [0, 1, 0]])
    with pytest.raises(MeasurementError, match="positive real part"):
        noise_factor(np.eye(2), complex(-50, 0))
    with pytest.raises(MeasurementError, match="not a noisy two-port"):
        chain_noise(0.9, 10, complex(0.02, 0))
    with pytest.raises(MeasurementError, match="positive"):
        noise_form(np.zeros((2, 2)))
