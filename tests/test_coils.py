"""Tests of the coil search's readers"""

import numpy as np
import pytest

from conftest import write_wrdata
from hemla import coils
from hemla.ngspice import MeasurementError


def band(path, s11):
    frequency = np.linspace(5.15e9, 5.35e9, 41)
    write_wrdata(path, "frequency", frequency, {"s_1_1": np.full(frequency.size, s11, dtype=complex)})
    return path


@pytest.mark.parametrize("s11, zin", [(0.2, 75.0), (-0.2, 33.333), (0.5j, 30 + 40j), (-0.5j, 30 - 40j)])
def test_impedance_from_a_known_reflection(tmp_path, s11, zin):
    assert coils.impedance(band(tmp_path / "band.txt", s11)) == pytest.approx(zin, abs=1e-3)


def test_impedance_needs_the_centre_frequency(tmp_path):
    path = tmp_path / "band.txt"
    write_wrdata(path, "frequency", [5.15e9, 5.35e9], {"s_1_1": np.array([0.1, 0.1], dtype=complex)})
    with pytest.raises(MeasurementError, match="no point"):
        coils.impedance(path)


def test_the_last_parameter_wins(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(".param lgate=2.5n\n.param lsource=0.38n\n.param lgate=2.5n lsource=0.38n ldrain=2n\n"
                    ".param lgate=2.8000n\n.param lsource=0.4100n\n.end\n")
    assert coils.parameters(deck) == ("2.8000n", "0.4100n")


def test_a_deck_without_the_coils_fails(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(".param lgate=2.5n\n.end\n")
    with pytest.raises(MeasurementError, match="lsource"):
        coils.parameters(deck)


def test_a_cut_band_file_fails(tmp_path):
    path = band(tmp_path / "band.txt", 0.2)
    path.write_text(path.read_text()[:200])
    with pytest.raises(MeasurementError):
        coils.impedance(path)


def test_nano_keeps_four_decimals():
    assert coils.nano(2.51234e-9) == "2.5123n"
