"""Tests of the S-parameter figures"""

import numpy as np
import pytest

from hemla.ngspice import MeasurementError, read_wrdata
from hemla import sparams
from hemla.sparams import check_span, check_steps, db, edwards_sinsky, highest, lowest, mu_lowest, rollett, stability


def test_reflection_sign_and_magnitude(ngspice):
    data = read_wrdata(ngspice("reflection_sp.cir") / "reflection.txt", ["s_1_1", "s_2_2"])

    # 25 ohm on port 1, 100 ohm on port 2
    np.testing.assert_allclose(data["s_1_1"], -1 / 3, atol=1e-6)
    np.testing.assert_allclose(data["s_2_2"], 1 / 3, atol=1e-6)
    np.testing.assert_allclose(db(data["s_1_1"]), -9.5424, atol=1e-3)
    np.testing.assert_allclose(db(data["s_2_2"]), -9.5424, atol=1e-3)


def test_db():
    assert db(0.5) == pytest.approx(-6.0206, abs=1e-4)
    assert db(-2j) == pytest.approx(6.0206, abs=1e-4)
    with pytest.raises(MeasurementError, match="zero"):
        db([0.5, 0.0])


@pytest.mark.parametrize("values", [[-3.0, 1.0, 2.0, 0.5], [0.5, 2.0, 1.0, -3.0]])
def test_worst_first_and_last(values):
    frequency = np.array([5.15e9, 5.2e9, 5.3e9, 5.35e9])
    assert lowest(frequency, values) == (-3.0, frequency[values.index(-3.0)])
    assert highest(frequency, values) == (2.0, frequency[values.index(2.0)])


def test_matched_attenuator():
    # 6 dB: S21 = S12 = a, so |Delta| = a^2 and K = (1 + a^4) / (2 a^2)
    a = 10 ** (-6 / 20)
    k, delta = rollett(0, a, a, 0)
    assert delta == pytest.approx(a ** 2)
    assert k == pytest.approx((1 + a ** 4) / (2 * a ** 2))
    assert k == pytest.approx(2.1161, abs=1e-4)


def test_unilateral():
    k, delta = rollett(0.5j, 4.0, 0.0, -0.3)
    assert np.isinf(k) and k > 0
    assert delta == pytest.approx(0.15)


def test_active_two_port_and_sign_of_s12():
    # Delta = 0.25 - 0.8, K = (1 - 0.25 - 0.25 + 0.3025) / 1.6
    k, delta = rollett(0.5, 4.0, 0.2, 0.5)
    assert delta == pytest.approx(0.55)
    assert k == pytest.approx(0.5015625)

    # With S12 negative, Delta = 0.25 + 0.8
    k, delta = rollett(0.5, 4.0, -0.2, 0.5)
    assert delta == pytest.approx(1.05)
    assert k == pytest.approx(1.0015625)


@pytest.mark.parametrize("worst", [0, -1])
def test_stability_worst_first_and_last(worst):
    frequency = np.geomspace(1e8, 2e10, 6)
    a = 10 ** (-6 / 20)
    s11, s21, s12, s22 = (np.full(6, value, dtype=complex) for value in (0, a, a, 0))
    s11[worst], s21[worst], s12[worst], s22[worst] = 0.5, 4.0, 0.2, 0.5
    k_min, k_at, delta_max, delta_at = stability(frequency, s11, s21, s12, s22)
    assert k_min == pytest.approx(0.5015625)
    assert delta_max == pytest.approx(0.55)
    assert k_at == delta_at == frequency[worst]


def test_mu_of_a_matched_attenuator():
    # S11 = S22 = 0: mu = 1 / |S12 S21| = 1 / a^2
    a = 10 ** (-6 / 20)
    assert edwards_sinsky(0, a, a, 0) == pytest.approx(1 / a ** 2)
    assert edwards_sinsky(0, a, a, 0) == pytest.approx(3.98107, abs=1e-5)


def test_mu_of_a_stable_amplifier():
    # Delta = -0.04 - 0.15j, S22 - Delta conj(S11) = -0.225 - 0.02j, so mu = 0.75 / (0.225887 + 0.04)
    s = (0.5j, 4.0, 0.01, -0.3)
    assert edwards_sinsky(*s) == pytest.approx(2.82074, abs=1e-5)
    k, delta = rollett(*s)
    assert k > 1 and delta < 1


def test_mu_where_k_alone_passes():
    # Delta = 0.25 + 0.8: K is 1.0016, but |Delta| > 1, and mu = 0.75 / (0.025 + 0.8) says so alone
    assert edwards_sinsky(0.5, 4.0, -0.2, 0.5) == pytest.approx(0.909091, abs=1e-6)
    assert rollett(0.5, 4.0, -0.2, 0.5)[0] > 1

    # With S12 positive, Delta = 0.25 - 0.8 and mu = 0.75 / (0.775 + 0.8)
    assert edwards_sinsky(0.5, 4.0, 0.2, 0.5) == pytest.approx(0.476190, abs=1e-6)


@pytest.mark.parametrize("worst", [0, -1])
def test_mu_worst_first_and_last(worst):
    frequency = np.geomspace(1e8, 2e10, 6)
    a = 10 ** (-6 / 20)
    s11, s21, s12, s22 = (np.full(6, value, dtype=complex) for value in (0, a, a, 0))
    s11[worst], s21[worst], s12[worst], s22[worst] = 0.5, 4.0, 0.2, 0.5
    s11[2], s21[2], s12[2], s22[2] = 0.5, 4.0, -0.2, 0.5
    mu_min, mu_at = mu_lowest(frequency, s11, s21, s12, s22)
    assert mu_min == pytest.approx(0.476190, abs=1e-6)
    assert mu_at == frequency[worst]


def test_garbled_mu_input_fails():
    with pytest.raises(MeasurementError, match="undefined"):
        mu_lowest([1e9], [1.0], [0.0], [0.0], [1.0])
    with pytest.raises(MeasurementError, match="differ in length"):
        mu_lowest([1e9, 2e9], [0.0], [0.5], [0.5], [0.0])
    with pytest.raises(MeasurementError, match="nan or infinite"):
        mu_lowest([1e9, 2e9], [0.0, np.nan], [0.5, 0.5], [0.5, 0.5], [0.0, 0.0])


def test_undefined_k_fails():
    with pytest.raises(MeasurementError, match="undefined"):
        stability([1e9], [1.0], [0.0], [0.0], [0.0])


def test_step_check():
    check_steps(np.geomspace(1e8, 2e10, 534))
    with pytest.raises(MeasurementError, match="more than 1 %"):
        check_steps(np.geomspace(1e8, 2e10, 400))
    with pytest.raises(MeasurementError, match="increasing"):
        check_steps([1e9, 1.005e9, 1.001e9])


def test_span_check():
    check_span(np.linspace(5.15e9, 5.35e9, 11), 5.15e9, 5.35e9)
    with pytest.raises(MeasurementError, match="covers"):
        check_span(np.linspace(5.15e9, 5.3e9, 11), 5.15e9, 5.35e9)

    # ngspice's dec 240 from 0.1 to 20 GHz ends at 19.95 GHz
    dec = 10 ** (8 + np.arange(553) / 240)
    check_span(dec, 1e8, 2e10, shortfall=1.01)
    with pytest.raises(MeasurementError, match="covers"):
        check_span(dec[:-1], 1e8, 2e10, shortfall=1.01)


def test_covering_takes_the_points_just_outside_the_window():
    frequency = [1.0, 2.0, 3.0, 4.0, 5.0]
    assert sparams.covering(frequency, 2.5, 3.5).tolist() == [False, True, True, True, False]
    assert sparams.covering(frequency, 2.0, 4.0).tolist() == [False, True, True, True, False]
    assert sparams.covering(frequency, 1.0, 5.0).all()


def test_covering_a_window_past_the_sweep_fails():
    with pytest.raises(MeasurementError, match="covers"):
        sparams.covering([1.0, 2.0, 3.0], 2.0, 3.5)
