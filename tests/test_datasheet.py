"""Tests of the datasheet's tables and readers"""

import json
from pathlib import Path

import numpy as np
import pytest

from conftest import CASES
from hemla import datasheet, noiseparams, touchstone, twotone
from hemla.ngspice import MeasurementError

VALUES = CASES / "datasheet_values.csv"
SWEEP = CASES / "datasheet_sweep.txt"
RECORD = CASES / "datasheet_record.txt"
TWO_TONE = CASES / "datasheet_twotone.txt"
POST = CASES / "datasheet_post.log"
MODEL = CASES / "datasheet_model.json"
CORNERS = ["tt", "ss_hot", "ff_cold"]


def gain(name):
    return {"name": name, "figure": "sp.s21_min_db", "min": 9, "unit": "dB", "about": "S21"}


def noise(name, limit=4.0):
    return {"name": name, "figure": "noise.nf_db", "max": limit, "unit": "dB", "about": "NF"}


def current(name, **limit):
    return {"name": name, "figure": "startup.idd_ma", "unit": "mA", "about": "current", **(limit or {"min": 2.5})}


POWER = {"name": "power", "figure": "startup.power_mw", "max": 10, "unit": "mW", "corners": ["tt"], "samples": 20,
         "about": "supply power after start-up, from a transient"}
MISMATCH = {"name": "startup_mismatch", "figure": "startup.idd_ma", "min": 2.5, "unit": "mA", "samples": 20,
            "about": "supply current after start-up in each of 20 mismatch samples"}
DELTA = {"name": "rollett_delta", "figure": "sp.delta_max", "max": 1, "about": "|Delta|, highest from 0.1 to 20 GHz"}


# Table of a run

@pytest.mark.parametrize("name", ["gain_up", "gain_down"])
def test_a_minimum_row_in_both_orders(name):
    summary = datasheet.table(VALUES, [gain(name)], CORNERS)[name]
    assert summary.minimum == (11.5, "ss_hot")
    assert summary.maximum == (13.5, "ff_cold")
    assert summary.typical == 12.5
    assert summary.met is True


@pytest.mark.parametrize("name", ["noise_up", "noise_down"])
def test_a_maximum_row_in_both_orders(name):
    summary = datasheet.table(VALUES, [noise(name)], CORNERS)[name]
    assert summary.minimum == (1.5, "ff_cold")
    assert summary.maximum == (2.3, "ss_hot")
    assert summary.typical == 1.8
    assert datasheet.table(VALUES, [noise(name, limit=2.0)], CORNERS)[name].met is False


@pytest.mark.parametrize("name", ["current_up", "current_down"])
def test_typical_is_the_worse_of_two_values_at_tt(name):
    assert datasheet.table(VALUES, [current(name)], CORNERS)[name].typical == 3.0
    assert datasheet.table(VALUES, [current(name, max=20)], CORNERS)[name].typical == 6.0
    assert datasheet.table(VALUES, [current(name)], CORNERS)[name].minimum == (3.0, "tt")


def test_a_row_is_judged_only_at_its_own_corners():
    summary = datasheet.table(VALUES, [POWER], CORNERS)["power"]
    assert summary.met is True
    assert summary.maximum == (12.0, "ff_cold")
    assert summary.misses == [("ff_cold", 12.0)]
    assert datasheet.table(VALUES, [{**POWER, "corners": ["tt", "ff_cold"]}], CORNERS)["power"].met is False


def test_a_sampled_row_without_corners_is_judged_at_tt():
    assert datasheet.judged_corners(MISMATCH, CORNERS) == ["tt"]
    assert datasheet.judged_corners(gain("gain_up"), CORNERS) == CORNERS
    assert datasheet.limit_text(POWER) == "at most 10 (tt, 20 samples)"
    assert datasheet.limit_text(MISMATCH) == "at least 2.5 (tt, 20 samples)"
    assert datasheet.limit_text(gain("gain_up")) == "at least 9"


def test_a_missing_row_or_corner_fails():
    with pytest.raises(MeasurementError, match="absent has no value at tt"):
        datasheet.table(VALUES, [gain("absent")], CORNERS)
    with pytest.raises(MeasurementError, match="no value at ff_hot"):
        datasheet.table(VALUES, [gain("gain_up")], [*CORNERS, "ff_hot"])
    with pytest.raises(MeasurementError, match="did not ask for"):
        datasheet.table(VALUES, [gain("gain_up")], ["tt", "ss_hot"])


def test_a_garbled_value_or_file_fails(tmp_path):
    garbled = tmp_path / "values.csv"
    garbled.write_text(VALUES.read_text().replace("gain_down,ss_hot,11.5", "gain_down,ss_hot,11.5.0"))
    with pytest.raises(MeasurementError, match="not a number"):
        datasheet.table(garbled, [gain("gain_down")], CORNERS)
    with pytest.raises(MeasurementError, match="missing"):
        datasheet.table(tmp_path / "none.csv", [gain("gain_down")], CORNERS)
    headless = tmp_path / "headless.csv"
    headless.write_text("gain_up,tt,12.5\n")
    with pytest.raises(MeasurementError, match="columns"):
        datasheet.table(headless, [gain("gain_up")], CORNERS)


def test_a_row_with_conditions_is_summed_up_by_corner(tmp_path):
    lifted = {"name": "k_lifted", "figure": "sp.k_min", "min": 1, "at": {"lground": "0.4n"}}
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "k_lifted,tt lground=0.4n,1.05,,schematic\nk_lifted,ss_hot lground=0.4n,0.98,,schematic\n"
                    "k_lifted,ff_cold lground=0.4n,1.12,,schematic\n")
    summary = datasheet.table(path, [lifted], CORNERS)["k_lifted"]
    assert summary.minimum == (0.98, "ss_hot") and summary.maximum == (1.12, "ff_cold")
    assert summary.met is False
    assert datasheet.netlists(path)[("k_lifted", "ss_hot")] == "schematic"
    with pytest.raises(MeasurementError, match="no at conditions"):
        datasheet.table(path, [{**lifted, "at": {}}], CORNERS)


def test_the_netlist_column_must_agree_with_the_cells(tmp_path):
    run = tmp_path / "sp" / "tt"
    run.mkdir(parents=True)
    (run / "cells.spice").write_text((CASES / "touchstone_cells.spice").read_text())
    assert datasheet.view_of(tmp_path, "sp", "tt", "schematic") == "extracted"
    with pytest.raises(MeasurementError, match="cgm_ref, out_match"):
        datasheet.view_of(tmp_path, "sp", "tt", "configured")
    assert datasheet.netlists(VALUES)[("gain_up", "ss_hot")] == "schematic"


# Recorded runs

def test_the_sweep_record_is_read():
    sweep = datasheet.read_sweep(SWEEP)
    assert sweep["date"] == "2026-12-24" and sweep["corner"] == "tt" and sweep["view"] == "extracted"
    assert sweep["command"].startswith("make sweep-temp JOBS=2")
    assert sweep["points"][:, 0].tolist() == [-40, 0, 50, 105]
    assert sweep["points"][2].tolist() == [50, 1.94, 12.53, -19.66]
    assert sweep["change"] == 0.41


def test_a_garbled_sweep_record_fails():
    with pytest.raises(MeasurementError, match="line 6: '1.9.4' is not a number"):
        datasheet.read_sweep(CASES / "datasheet_sweep_garbled.txt")


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[1:], "Generated by"),
    (lambda lines: lines[:4] + [lines[5], lines[4]] + lines[6:], "do not increase"),
    (lambda lines: lines[:5] + ["   25 C  NF 1.80 dB  S21 12.45 dB"] + lines[5:], "not a line of a sweep record"),
    (lambda lines: lines[:-1], "stops before"),
    (lambda lines: lines + ["more"], "after the last line"),
    (lambda lines: [line.replace("0.41 dB", "0.82 dB") for line in lines], "does not match"),
    (lambda lines: [line.replace("NF 1.57", "NF nan") for line in lines], "not finite"),
    (lambda lines: lines[:4] + lines[-2:], "at least 2"),
])
def test_a_broken_sweep_record_fails(tmp_path, edit, message):
    broken = tmp_path / "sweep.txt"
    broken.write_text("\n".join(edit(SWEEP.read_text().splitlines())) + "\n")
    with pytest.raises(MeasurementError, match=message):
        datasheet.read_sweep(broken)


def test_the_sign_off_record_is_quoted():
    record = datasheet.read_record(RECORD, [POWER, MISMATCH, DELTA])
    assert record["commit"] == "dced4ab" and record["view"] == "extracted" and record["date"] == "2026-12-24"
    assert record["rows"]["power"] == {"worst": 7.7644, "where": "tt sample 10", "least": 6.6469,
                                       "greatest": 7.7644, "met": True}
    assert record["rows"]["startup_mismatch"]["least"] == 5.5391
    assert record["rows"]["rollett_delta"]["greatest"] == 0.99714
    tight = datasheet.read_record(RECORD, [{**POWER, "max": 7.5}])
    assert tight["rows"]["power"]["met"] is False


def test_a_broken_sign_off_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="exactly one"):
        datasheet.read_record(RECORD, [{**POWER, "about": "no such row"}])
    broken = tmp_path / "record.txt"
    broken.write_text(RECORD.read_text().replace("| 6.6469 |", "| 6.64x9 |"))
    with pytest.raises(MeasurementError, match="not a number"):
        datasheet.read_record(broken, [POWER])
    broken.write_text(RECORD.read_text().replace("| mW | tt sample 10 |", "| mW |"))
    with pytest.raises(MeasurementError, match="cells where the table has 8"):
        datasheet.read_record(broken, [POWER])
    with pytest.raises(MeasurementError, match="unit"):
        datasheet.read_record(RECORD, [{**POWER, "unit": "W"}])


def test_the_model_budget_is_read():
    model = datasheet.read_model(MODEL)
    assert model["budget"]["points"][1]["nf_shares_db"]["die temperature"] == 0.28
    assert model["iip3_dbm"] == -3.5


@pytest.mark.parametrize("edit, message", [
    (lambda data: data.pop("budget"), "missing"),
    (lambda data: data["budget"]["points"][0]["nf_shares_db"].update(gm=-0.25), "add up"),
    (lambda data: data["budget"]["points"][1]["s21_shares_db"].pop("rest"), "other shares"),
    (lambda data: data["budget"]["points"][0].update(nf_db=1.5), "does not match"),
    (lambda data: data.update(iip3_dbm="-3.5"), "not a finite number"),
    (lambda data: data["budget"]["nominal"].update(vdd=True), "not a finite number"),
    (lambda data: data["budget"].update(points=[]), "no points"),
])
def test_a_broken_model_budget_fails(tmp_path, edit, message):
    data = json.loads(MODEL.read_text())
    edit(data)
    broken = tmp_path / "model.json"
    broken.write_text(json.dumps(data))
    with pytest.raises(MeasurementError, match=message):
        datasheet.read_model(broken)


def test_a_missing_or_unreadable_model_fails(tmp_path):
    with pytest.raises(MeasurementError, match="make model"):
        datasheet.read_model(tmp_path / "model.json")
    (tmp_path / "model.json").write_text('{"corner": "tt",')
    with pytest.raises(MeasurementError):
        datasheet.read_model(tmp_path / "model.json")


def test_the_startup_current_file_is_read(tmp_path):
    times, current = datasheet.startup_current(CASES / "datasheet_startup.txt")
    assert times.tolist() == [0.0, 5e-6, 1e-5, 3e-5]
    assert current[2] == pytest.approx(-6e-3)
    cut = tmp_path / "cut.txt"
    cut.write_text((CASES / "datasheet_startup.txt").read_text().rstrip("\n"))
    with pytest.raises(MeasurementError, match="cut short"):
        datasheet.startup_current(cut)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text((CASES / "datasheet_startup.txt").read_text().replace("-2.0000000000e-03", "-2.0e-03x"))
    with pytest.raises(MeasurementError, match="not a number"):
        datasheet.startup_current(garbled)
    backwards = tmp_path / "backwards.txt"
    backwards.write_text(" time i(vramp)\n 1e-6 1\n 0 2\n")
    with pytest.raises(MeasurementError, match="does not increase"):
        datasheet.startup_current(backwards)


# Document

def test_the_datasheet_names_every_row_and_its_run(tmp_path):
    rows = [gain("gain_up"), noise("noise_down"), POWER, DELTA | {"name": "delta"}]
    values = tmp_path / "values.csv"
    values.write_text(VALUES.read_text() + "delta,tt,0.997,,schematic\ndelta,ss_hot,0.998,,schematic\n"
                      "delta,ff_cold,0.996,,schematic\n")
    summaries = datasheet.table(values, rows, CORNERS)
    for summary in summaries.values():
        summary.view = "extracted"
    summaries["iip3"] = datasheet.Summary({"name": "iip3", "figure": "model.iip3_dbm", "min": -12, "unit": "dBm"})
    (tmp_path / "post.log").write_text(POST.read_text())
    parameters = noiseparams.NoiseParameters(fmin=1.5, rn=14.6, yopt=1 / (73 + 15j))
    context = {
        "run": {"command": "signoff sim signoff/hemla.toml sp", "date": "2026-12-24", "jobs": 2},
        "corners": [{"name": name, "process": name[:2], "vdd": 1.2, "temp": 27} for name in CORNERS],
        "summaries": summaries, "record": datasheet.read_record(RECORD, [POWER]),
        "sweep": datasheet.read_sweep(SWEEP), "model": datasheet.read_model(MODEL), "worst": "ss_hot",
        "two_tone": datasheet.read_two_tone(TWO_TONE),
        "sp_figures": {"tt": datasheet.post_figures(tmp_path, [
            figure for name in datasheet.SP_FIGURES for figure in (name, datasheet.partner(name))])},
        "plots": {name: Path(f"{name}.png") for name in ("S21", "S11", "S22", "noise", "temperature", "startup")},
        "ports": ["rfin", "rfout", "vdd", "vss"],
        "noise": {"tt": (Path("hemla_tt.s2p"), [touchstone.NoisePoint(5.25e9, parameters)], 1.84)},
    }
    text = datasheet.render(context)
    assert text.startswith(".. Generated by: make datasheet (python3 -m hemla.datasheet --jobs 2); do not edit.\n")
    for name in ("gain_up", "noise_down", "power", "delta", "iip3"):
        assert f"``{name}``" in text
    assert "\\|Delta\\|" in text and " |Delta|" not in text
    assert "``signoff sim signoff/hemla.toml sp``, run on 2026-12-24" in text
    assert "- 11.50 (ss_hot)" in text and "- 13.50 (ff_cold)" in text
    flat = " ".join(text.split())
    assert "not run" in text and "no logic testbench and no OpenROAD flow" in flat
    assert "Row ``power`` is judged at tt alone. At ff_cold it reads 12.00 mW" in text
    assert "- +0.28" in text and "die temperature" in text
    assert "73.0 + j15.0" in text
    assert "lowest at ss_hot, and the model reads +6.6 to +9.2 dB against it" in flat
    assert "Every fitted corner also meets the iip3 row's -12 dBm on transistors." in flat
    assert "At ff_cold the fit is unmet" in flat
    assert "     - unmet\n" in text and "     - 0.92\n" in text
    assert "- -11.98 (5.825 GHz)" in text and "- 1.006 (40.19 GHz)" in text
    assert datasheet.spoken(["tt"]) == "tt" and datasheet.spoken(["tt", "ss_hot", "ff_cold"]) == "tt, ss_hot and ff_cold"
    assert "from 0.1 to 40 GHz" in flat
    assert "     - 1.76\n" in text


def test_figures_keep_four_digits_and_at_most_four_decimals():
    assert [datasheet.number(value) for value in (11.604, -19.456, 0.99714, 0.00062, 12.0, 0)] == \
        ["11.60", "-19.46", "0.9971", "0.0006", "12.00", "0"]


def test_two_tone_record():
    found = datasheet.read_two_tone(TWO_TONE)
    assert found["corners"]["tt"] == (2.15, 11.34, "low", "6/6", 0.0188, 9.19)
    assert found["corners"]["ss_hot"] == (0.92, 8.60, "high", "5/6", 0.0231, 7.68)
    assert found["corners"]["ff_cold"] == (None, 10.05, None, None, None, None)
    assert list(found["corners"]) == ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]
    assert found["lowest"] == "ss_hot" and found["unmet"] == ["ff_cold"]
    assert found["date"] == "2026-12-24" and found["view"] == "extracted"


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[:-1], "no unmet corners"),
    (lambda lines: lines[:-2] + ["Lowest two-tone IIP3: tt at 2.15 dBm"] + lines[-1:], "not the corner with the lowest"),
    (lambda lines: [line.replace(" 0.92 ", " 0.9x ") for line in lines], "not a number"),
    (lambda lines: lines[:5] + ["tt 2.15"] + lines[6:], "not a line of the IIP3 table"),
    (lambda lines: lines[1:], "Generated by"),
    (lambda lines: [line for line in lines if not line.startswith("corner")], "no table"),
    (lambda lines: lines[:-1] + ["Unmet corners: none"], "differ"),
    (lambda lines: lines + ["model: not given"], "after the unmet corners"),
    (lambda lines: [line.replace("+9.19", "+8.19") for line in lines], "not the model's less"),
    (lambda lines: [line.replace("11.34", "-") for line in lines], "not a number"),
    (lambda lines: [lines[0].replace("extracted core", "core")] + lines[1:], "neither"),
    (lambda lines: [line.replace("   low    6/6", "  both    6/6") for line in lines], "no side or points"),
])
def test_garbled_two_tone_record_fails(tmp_path, edit, message):
    broken = tmp_path / "twotone.txt"
    broken.write_text("\n".join(edit(TWO_TONE.read_text().splitlines())) + "\n")
    with pytest.raises(MeasurementError, match=message):
        datasheet.read_two_tone(broken)
    with pytest.raises(MeasurementError, match="is missing"):
        datasheet.read_two_tone(tmp_path / "nowhere.txt")


@pytest.mark.parametrize("unmet", [[], ["ss_cold"], ["tt", "ss_hot", "ss_cold"]])
def test_two_tone_summary_reads_back(tmp_path, capsys, unmet):
    found = {name: None if name in unmet else (value, "high", "6/6", 0.0123)
             for name, value in (("tt", 2.5), ("ss_hot", 1.25), ("ss_cold", -0.5))}
    model = {"tt": 11.0, "ss_hot": 8.0, "ss_cold": 9.5}
    twotone.summary(found, model)
    path = tmp_path / "twotone.txt"
    path.write_text("# Generated by: make twotone, run on 2026-12-24 at commit 48fab0b; extracted core\n"
                    + capsys.readouterr().out)
    record = datasheet.read_two_tone(path)
    assert record["unmet"] == unmet
    assert record["corners"]["ss_hot"][1] == 8.0
    met = {name: values[0] for name, values in found.items() if values}
    assert record["lowest"] == (min(met, key=met.get) if met else None)


def test_sp_figures_are_read_from_the_post_log(tmp_path):
    names = ["s11_5g825_max_db", "s11_5g825_max_ghz", "mu_3g_min", "k_40g_min_ghz"]
    (tmp_path / "post.log").write_text(POST.read_text())
    assert datasheet.post_figures(tmp_path, names) == {"s11_5g825_max_db": -11.9831204, "s11_5g825_max_ghz": 5.825,
                                                      "mu_3g_min": 1.04411535, "k_40g_min_ghz": 40.1945033}
    assert datasheet.partner("s11_5g825_max_db") == "s11_5g825_max_ghz"
    assert datasheet.partner("mu_3g_min") == "mu_3g_min_ghz"


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("mu_3g_min = 1.04411535\n", ""), "holds no mu_3g_min"),
    (lambda text: text.replace("1.04411535", "1.04.4"), "not a number"),
    (lambda text: text + "mu_3g_min = 1.1\n", "printed twice"),
    (lambda text: text + "Error: the sweep covers 0.1 to 20 GHz\n", "not a 'name = value' line"),
])
def test_a_broken_post_log_fails(tmp_path, edit, message):
    (tmp_path / "post.log").write_text(edit(POST.read_text()))
    with pytest.raises(MeasurementError, match=message):
        datasheet.post_figures(tmp_path, ["mu_3g_min"])
    with pytest.raises(MeasurementError, match="missing"):
        datasheet.post_figures(tmp_path / "none", ["mu_3g_min"])


def sweep_table(start, stop, points, log=False):
    frequency = np.geomspace(start, stop, points) if log else np.linspace(start, stop, points)
    s = 0.3 * np.exp(-1j * frequency / 1e9)
    return {"frequency": frequency, "s_1_1": s, "s_2_1": 4 * s, "s_1_2": 0.01 * s, "s_2_2": s}


def test_band_plots_need_the_band_and_the_upper_input(tmp_path):
    wide = sweep_table(0.1e9, 40.2e9, 600, log=True)
    written = datasheet.plot_sparameters({"tt": (sweep_table(5.15e9, 5.825e9, 136), wide)}, ["tt"], tmp_path)
    assert sorted(written) == ["S11", "S21", "S22"] and all(path.is_file() for path, _ in written.values())
    with pytest.raises(MeasurementError, match="covers"):
        datasheet.plot_sparameters({"tt": (sweep_table(5.15e9, 5.35e9, 41), wide)}, ["tt"], tmp_path)
