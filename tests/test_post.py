"""Tests of the bench post-processing command"""

import numpy as np
import pytest

from conftest import figures, write_wrdata
from hemla.noise import BOLTZMANN

BAND = np.linspace(5.15e9, 5.35e9, 21)
# The second band's part of the input sweep, where S21 and S22 are worse than in band and count for nothing
UPPER = np.linspace(5.4e9, 5.825e9, 18)
WIDE = np.geomspace(1e8, 4.04e10, 1300)
ATTENUATOR = 10 ** (-6 / 20)


def active(s21):
    """An active point: S11 = S22 = 0.5, S12 = 0.2."""
    return 0.5, s21, 0.2, 0.5


def write_sp(folder, band_s21, band_s11, band_s22, wide=WIDE, points=(), upper_s11=0.05):
    """The band and the wide sweep; the wide one is a 6 dB attenuator but for the active points {frequency: s21}."""
    n = band_s21.size
    frequency = np.concatenate([BAND, UPPER])
    write_wrdata(folder / "sp_band.txt", "frequency", frequency, {
        "s_1_1": np.concatenate([band_s11, np.full(UPPER.size, upper_s11)]).astype(complex),
        "s_2_1": np.concatenate([band_s21, np.full(UPPER.size, 0.1)]) * np.exp(-1j * frequency / 1e9),
        "s_1_2": np.full(frequency.size, 0.01 + 0j),
        "s_2_2": -np.concatenate([band_s22, np.full(UPPER.size, 0.9)]).astype(complex)})

    s = [np.full(wide.size, value, dtype=complex) for value in (0, ATTENUATOR, ATTENUATOR, 0)]
    for at, s21 in dict(points).items():
        index = int(np.argmin(np.abs(wide - at)))
        for vector, value in zip(s, active(s21)):
            vector[index] = value
    write_wrdata(folder / "sp_wide.txt", "frequency", wide, dict(zip(("s_1_1", "s_2_1", "s_1_2", "s_2_2"), s)))


def nearest(frequency):
    return WIDE[int(np.argmin(np.abs(WIDE - frequency)))] / 1e9


@pytest.mark.parametrize("worst", [0, -1])
def test_sp_band_worst_first_and_last(tmp_path, post, worst):
    magnitude = np.linspace(3.0, 4.0, BAND.size)
    if worst == -1:
        magnitude = magnitude[::-1]
    reflection = 0.5 / magnitude
    write_sp(tmp_path, magnitude, reflection, reflection / 2, points={1e9: 4.0})

    code, stdout, stderr = post("sp", tmp_path)
    assert (code, stderr) == (0, "")
    found = figures(stdout)
    assert found["s21_min_db"] == pytest.approx(20 * np.log10(3.0), abs=1e-4)
    assert found["s11_max_db"] == pytest.approx(20 * np.log10(0.5 / 3), abs=1e-4)
    assert found["s22_max_db"] == pytest.approx(20 * np.log10(0.25 / 3), abs=1e-4)
    assert found["s21_min_ghz"] == found["s11_max_ghz"] == pytest.approx(BAND[worst] / 1e9)
    # Up to 5.825 GHz, S11 is the band's worst while the rest of the sweep reflects less
    assert found["s11_5g825_max_db"] == pytest.approx(found["s11_max_db"], abs=1e-6)


def test_sp_input_to_the_second_band(tmp_path, post):
    flat = np.full(BAND.size, 3.0)
    write_sp(tmp_path, flat, flat / 30, flat / 30, points={1e9: 4.0}, upper_s11=0.5)
    found = figures(post("sp", tmp_path)[1])
    assert found["s11_max_db"] == pytest.approx(-20, abs=1e-4)
    assert found["s11_5g825_max_db"] == pytest.approx(20 * np.log10(0.5), abs=1e-4)
    assert found["s11_5g825_max_ghz"] == pytest.approx(5.4)


# S21 = 4: K 0.5015625, |Delta| 0.55, mu 0.476190; S21 = 3: K 0.51875, |Delta| 0.35, mu 0.588235
@pytest.mark.parametrize("low, gain", [(4.0, 3.0), (3.0, 4.0)])
def test_sp_stability_windows(tmp_path, post, low, gain):
    # One active point at 1 GHz, one at 10 GHz and one at 30 GHz: each window finds its own
    flat = np.full(BAND.size, 3.0)
    write_sp(tmp_path, flat, flat / 10, flat / 10, points={1e9: low, 10e9: gain, 30e9: 5.0})
    code, stdout, stderr = post("sp", tmp_path)
    assert (code, stderr) == (0, "")
    found = figures(stdout)

    worst_at = 1e9 if low == 4.0 else 10e9
    assert found["k_min"] == pytest.approx(0.5015625, abs=1e-6)
    assert found["k_min_ghz"] == found["mu_min_ghz"] == pytest.approx(nearest(worst_at), rel=1e-6)
    assert found["delta_max"] == pytest.approx(0.55, abs=1e-6)
    assert found["mu_min"] == pytest.approx(0.476190, abs=1e-6)

    # From 3 GHz up, the 1 GHz point is out
    assert found["mu_3g_min"] == pytest.approx(0.476190 if gain == 4.0 else 0.588235, abs=1e-6)
    assert found["mu_3g_min_ghz"] == pytest.approx(nearest(10e9), rel=1e-6)

    # Above 20 GHz only the 30 GHz point counts: K 0.53125 and mu 0.4
    assert found["k_40g_min"] == pytest.approx(0.53125, abs=1e-6)
    assert found["mu_40g_min"] == pytest.approx(0.4, abs=1e-6)
    assert found["k_40g_min_ghz"] == found["mu_40g_min_ghz"] == pytest.approx(nearest(30e9), rel=1e-6)


def test_sp_window_edge_takes_the_point_beyond_it(tmp_path, post):
    # The first point past 20 GHz belongs to the specification's window as well as to the one above it
    beyond = WIDE[np.flatnonzero(WIDE >= 20e9)[0]]
    flat = np.full(BAND.size, 3.0)
    write_sp(tmp_path, flat, flat / 10, flat / 10, points={beyond: 4.0})
    found = figures(post("sp", tmp_path)[1])
    assert found["k_min_ghz"] == found["k_40g_min_ghz"] == pytest.approx(beyond / 1e9, rel=1e-6)
    assert found["mu_3g_min"] == pytest.approx(0.476190, abs=1e-5)


def test_sp_on_a_real_run(ngspice, post):
    # A series Z between two ports: S11 = Z / (Z + 100) = 0.2, S21 = 0.8, so K = 1, |Delta| = 0.6 and mu = 0.96 / 0.96
    code, stdout, stderr = post("sp", ngspice("series_sp.cir"))
    assert (code, stderr) == (0, "")
    found = figures(stdout)
    assert found["s21_min_db"] == pytest.approx(-1.9382, abs=1e-4)
    assert found["s11_max_db"] == found["s22_max_db"] == pytest.approx(-13.9794, abs=1e-4)
    assert found["k_min"] == pytest.approx(1.0, abs=1e-5)
    assert found["delta_max"] == pytest.approx(0.6, abs=1e-5)
    assert found["mu_min"] == pytest.approx(1.0, abs=1e-5)


def test_sp_coarse_or_short_sweep_fails(tmp_path, post):
    flat = np.full(BAND.size, 3.0)
    write_sp(tmp_path, flat, flat / 10, flat / 10, wide=np.geomspace(1e8, 4.04e10, 600))
    code, stdout, stderr = post("sp", tmp_path)
    assert code != 0 and stdout == "" and stderr.startswith("Error:") and "more than 1 %" in stderr

    # A sweep that stops at 20 GHz has nothing to say above it
    write_sp(tmp_path, flat, flat / 10, flat / 10, wide=np.geomspace(1e8, 2.02e10, 1000))
    code, stdout, stderr = post("sp", tmp_path)
    assert code != 0 and stdout == "" and "covers" in stderr


def test_sp_truncated_file_fails(tmp_path, post):
    flat = np.full(BAND.size, 3.0)
    write_sp(tmp_path, flat, flat / 10, flat / 10)
    text = (tmp_path / "sp_band.txt").read_text()
    (tmp_path / "sp_band.txt").write_text(text[:-30])
    code, stdout, stderr = post("sp", tmp_path)
    assert code != 0 and stdout == "" and stderr.startswith("Error:") and "sp_band.txt" in stderr


def write_noise(folder, factors, frequency=(5.15e9, 5.25e9, 5.35e9)):
    inoise = np.sqrt(np.asarray(factors) * 4 * BOLTZMANN * 290 * 50)
    write_wrdata(folder / "noise.txt", "frequency", frequency, {"inoise_spectrum": inoise})


def test_noise(tmp_path, post):
    write_noise(tmp_path, [2.5, 2.0, 3.0])
    code, stdout, stderr = post("noise", tmp_path)
    assert (code, stderr) == (0, "")
    found = figures(stdout)
    assert found["nf_db"] == pytest.approx(3.0103, abs=1e-4)
    assert found["nf_5g15_db"] == pytest.approx(3.9794, abs=1e-4)
    assert found["nf_5g35_db"] == pytest.approx(4.7712, abs=1e-4)


def test_noise_without_the_centre_point_fails(tmp_path, post):
    write_noise(tmp_path, [2.5, 2.0, 3.0], frequency=(5.15e9, 5.2e9, 5.35e9))
    code, stdout, stderr = post("noise", tmp_path)
    assert code != 0 and stdout == "" and "no point at 5.25e+09" in stderr


@pytest.mark.parametrize("hot_change", [-2.3, 2.3])
def test_drift_prints_absolute_change(tmp_path, post, hot_change):
    cold = np.full(BAND.size, 4.0) * np.exp(1j * BAND / 1e9)
    hot = cold * 10 ** (np.linspace(0, hot_change, BAND.size) / 20)
    write_wrdata(tmp_path / "drift_cold.txt", "frequency", BAND, {"s_2_1": cold})
    write_wrdata(tmp_path / "drift_hot.txt", "frequency", BAND, {"s_2_1": hot})

    code, stdout, stderr = post("drift", tmp_path)
    assert (code, stderr) == (0, "")
    assert figures(stdout)["s21_drift_db"] == pytest.approx(2.3, abs=1e-4)


def test_drift_on_different_frequencies_fails(tmp_path, post):
    s21 = np.full(BAND.size, 4.0 + 0j)
    write_wrdata(tmp_path / "drift_cold.txt", "frequency", BAND, {"s_2_1": s21})
    inside = (BAND > 5.2e9) & (BAND < 5.3e9)
    write_wrdata(tmp_path / "drift_hot.txt", "frequency", BAND + 1e6 * inside, {"s_2_1": s21})
    code, stdout, stderr = post("drift", tmp_path)
    assert code != 0 and stdout == "" and "same frequencies" in stderr

    # One point fewer
    write_wrdata(tmp_path / "drift_hot.txt", "frequency", np.delete(BAND, 5), {"s_2_1": s21[1:]})
    code, stdout, stderr = post("drift", tmp_path)
    assert code != 0 and stdout == "" and "same frequencies" in stderr


def test_tone_on_a_real_run(ngspice, post):
    folder = ngspice("pad_tone.cir")
    code, stdout, stderr = post("tone", signoff_dir=folder)
    assert (code, stderr) == (0, "")
    assert figures(stdout)["gain_db"] == pytest.approx(-6.0, abs=0.01)

    # The record is 10 ns, about 52 cycles
    code, stdout, stderr = post("tone", folder, "--cycles", 60)
    assert code != 0 and stdout == "" and "60 asked" in stderr


def test_missing_input_fails(tmp_path, post):
    code, stdout, stderr = post("noise", tmp_path)
    assert code != 0 and stdout == "" and stderr.startswith("Error:") and "does not exist" in stderr

    code, stdout, stderr = post("noise")
    assert code != 0 and stdout == "" and "SIGNOFF_DIR" in stderr

    code, stdout, stderr = post("gain", tmp_path)
    assert code != 0 and stdout == "" and stderr.startswith("Error:")
