"""Tests of the temperature sweep's table"""

import pytest

from conftest import CASES
from hemla import sweep, values
from hemla.ngspice import MeasurementError

CASE = CASES / "sweep_values.csv"


def test_reads_each_figure_at_each_temperature():
    table = sweep.read_values(CASE, "tt", [-40, 105])
    assert table[-40]["s21_min_db"] == pytest.approx(13.4609528)
    assert table[105]["nf_db"] == pytest.approx(2.06675956)
    assert table[105]["s11_max_db"] == pytest.approx(-27.5168016)


def test_temperatures_run_from_cold_to_hot():
    temps = sweep.temperatures(5)
    assert temps[0] == -40 and temps[-1] == 105 and len(temps) == 30


def test_a_missing_temperature_fails():
    with pytest.raises(MeasurementError, match="at 27"):
        sweep.read_values(CASE, "tt", [-40, 27, 105])


def test_another_corner_fails():
    with pytest.raises(MeasurementError, match="unexpected place"):
        sweep.read_values(CASE, "ss_hot", [-40, 105])


def test_a_garbled_value_fails(tmp_path):
    garbled = tmp_path / "values.csv"
    garbled.write_text(CASE.read_text().replace("13.1557246", "13.15.57"))
    with pytest.raises(MeasurementError, match="not a number"):
        sweep.read_values(garbled, "tt", [-40, 105])


def test_a_cut_file_fails(tmp_path):
    cut = tmp_path / "values.csv"
    cut.write_text("\n".join(CASE.read_text().splitlines()[:4]) + "\n")
    with pytest.raises(MeasurementError, match="no"):
        sweep.read_values(cut, "tt", [-40, 105])


def test_a_missing_file_and_a_wrong_header_fail(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        sweep.read_values(tmp_path / "values.csv", "tt", [-40, 105])
    wrong = tmp_path / "wrong.csv"
    wrong.write_text("name,value\ns21,13\n")
    with pytest.raises(MeasurementError, match="columns"):
        sweep.read_values(wrong, "tt", [-40, 105])


def test_the_core_view_follows_the_layout_key(tmp_path, monkeypatch):
    monkeypatch.setattr(values, "ROOT", tmp_path)
    (tmp_path / "drawn.toml").write_text('[[cell]]\nname = "lna_core"\nlayout = "build/gds/lna_core.gds"\n')
    (tmp_path / "plain.toml").write_text('[[cell]]\nname = "lna_core"\nschematic = ["cells/lna_core.sp"]\n')
    (tmp_path / "none.toml").write_text('[[cell]]\nname = "cgm_ref"\n')
    assert values.core_view("drawn.toml") == "extracted core"
    assert values.core_view("plain.toml") == "schematic"
    with pytest.raises(MeasurementError, match="no lna_core"):
        values.core_view("none.toml")
