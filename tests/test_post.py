"""Tests of the bench post-processing command"""

import numpy as np
import pytest

from conftest import figures, write_wrdata
from hemla.noise import BOLTZMANN

BAND = np.linspace(5.15e9, 5.35e9, 21)
WIDE = np.geomspace(1e8, 2e10, 600)
ATTENUATOR = 10 ** (-6 / 20)


def write_sp(folder, band_s21, band_s11, band_s22, wide=WIDE, worst=0):
    n = band_s21.size
    write_wrdata(folder / "sp_band.txt", "frequency", BAND, {
        "s_1_1": band_s11.astype(complex), "s_2_1": band_s21 * np.exp(-1j * BAND / 1e9),
        "s_1_2": np.full(n, 0.01 + 0j), "s_2_2": -band_s22.astype(complex)})

    # A 6 dB attenuator, with one active point whose K is 0.5015625, |Delta| 0.55 and mu 0.476190
    s11, s21, s12, s22 = (np.full(wide.size, value, dtype=complex) for value in (0, ATTENUATOR, ATTENUATOR, 0))
    s11[worst], s21[worst], s12[worst], s22[worst] = 0.5, 4.0, 0.2, 0.5
    write_wrdata(folder / "sp_wide.txt", "frequency", wide, {"s_1_1": s11, "s_2_1": s21, "s_1_2": s12, "s_2_2": s22})


@pytest.mark.parametrize("worst", [0, -1])
def test_sp_worst_first_and_last(tmp_path, post, worst):
    magnitude = np.linspace(3.0, 4.0, BAND.size)
    if worst == -1:
        magnitude = magnitude[::-1]
    reflection = 0.5 / magnitude
    write_sp(tmp_path, magnitude, reflection, reflection / 2, worst=worst)

    code, stdout, stderr = post("sp", tmp_path)
    assert (code, stderr) == (0, "")
    found = figures(stdout)
    assert found["s21_min_db"] == pytest.approx(20 * np.log10(3.0), abs=1e-4)
    assert found["s11_max_db"] == pytest.approx(20 * np.log10(0.5 / 3), abs=1e-4)
    assert found["s22_max_db"] == pytest.approx(20 * np.log10(0.25 / 3), abs=1e-4)
    assert found["s21_min_ghz"] == found["s11_max_ghz"] == pytest.approx(BAND[worst] / 1e9)
    assert found["k_min"] == pytest.approx(0.5015625, abs=1e-5)
    assert found["delta_max"] == pytest.approx(0.55, abs=1e-5)
    assert found["k_min_ghz"] == pytest.approx(WIDE[worst] / 1e9, rel=1e-5)
    assert found["mu_min"] == pytest.approx(0.476190, abs=1e-5)
    assert found["mu_min_ghz"] == pytest.approx(WIDE[worst] / 1e9, rel=1e-5)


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
    write_sp(tmp_path, flat, flat / 10, flat / 10, wide=np.geomspace(1e8, 2e10, 300))
    code, stdout, stderr = post("sp", tmp_path)
    assert code != 0 and stdout == "" and stderr.startswith("Error:") and "more than 1 %" in stderr

    write_sp(tmp_path, flat, flat / 10, flat / 10, wide=np.geomspace(1e8, 1e10, 600))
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
