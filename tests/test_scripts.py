"""Tests of the design scripts"""

import pytest

from hemla import crossings, damping, oppoint, runner, sizing, typ, views
from hemla.ngspice import MeasurementError


def row(width, ropt, largest=70.0):
    return dict(width=width, ropt=ropt, largest=largest, nf50=1.5, nfmin=1.4)


def test_choose_finds_the_crossing():
    assert sizing.choose([row(200, 80.0), row(300, 40.0)]) == pytest.approx(275.0)
    assert sizing.choose([row(200, 40.0), row(300, 80.0)]) == pytest.approx(225.0)


@pytest.mark.parametrize("rows", [[row(200, 90.0), row(300, 70.0)], [row(200, 70.0), row(300, 90.0)]])
def test_choose_nearest_in_both_orders(rows):
    assert sizing.choose(rows) == next(one["width"] for one in rows if one["ropt"] == 70.0)


def test_choose_skips_widths_without_headroom():
    assert sizing.choose([row(200, 80.0), row(300, 55.0, largest=55.0)]) == 200
    with pytest.raises(runner.SimulationError):
        sizing.choose([row(300, 55.0, largest=55.0)])


def test_runner_fails_on_a_missing_include(tmp_path):
    corner = runner.corners()["tt"]
    with pytest.raises(runner.SimulationError):
        runner.run(tmp_path, "broken", ".include nowhere.sp\n.op", corner)


def test_runner_puts_the_corner_last(tmp_path):
    log = runner.run(tmp_path, "supply", ".param vdd=9\nV1 a 0 {vdd}\nR1 a 0 1k\n.control\nop\nprint v(a)\n.endc", runner.corners()["ss_hot"])
    assert "v(a) = 1.08" in log


def test_every_transistor_is_found():
    found = dict(oppoint.transistors(oppoint.hierarchy()))
    assert found["xdut.xcore.xpair.xm1"] == "sg13_lv_nmos"
    assert found["xdut.xref.xmp3"] == "sg13_lv_pmos"
    assert len(found) == 14


def test_view_copy_sets_both_devices(tmp_path):
    copy = views.copy_project(tmp_path / "project", "20f")
    text = (copy / "cells" / "cascode.sp").read_text()
    assert text.count("pre_layout=0") == 2
    assert all(line.index("pre_layout=0") < line.index(" $ ") for line in text.split("\n") if "pre_layout=0" in line)


def test_view_copy_fails_without_the_pair(tmp_path, monkeypatch):
    fake = tmp_path / "fake"
    for folder in views.FOLDERS:
        (fake / folder).mkdir(parents=True)
    (fake / "cells" / "cascode.sp").write_text("* empty\n")
    monkeypatch.setattr(runner, "ROOT", fake)
    with pytest.raises(Exception):
        views.copy_project(tmp_path / "copy", "20f")


def test_highest_current_from_the_worst_sample():
    assert sizing.highest_current(8.5, current=6e-3) == pytest.approx(7.0588e-3, rel=1e-4)
    assert sizing.highest_current(5.0, current=4e-3) == pytest.approx(8e-3)


@pytest.mark.parametrize("worst", [0.0, -8.5, float("nan")])
def test_highest_current_needs_a_positive_power(worst):
    with pytest.raises(MeasurementError):
        sizing.highest_current(worst)


def test_currents_are_sorted_and_held_under_the_ceiling():
    assert sizing.currents_of("7,6,6.5", 7.06e-3) == pytest.approx([6e-3, 6.5e-3, 7e-3])
    with pytest.raises(MeasurementError, match="7.1 mA"):
        sizing.currents_of("6,7.1", 7.06e-3)


@pytest.mark.parametrize("text", ["6,abc", "6,,7", "", "0", "-6"])
def test_garbled_currents_fail(text):
    with pytest.raises(MeasurementError):
        sizing.currents_of(text, 7.06e-3)


def values_csv(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines))
    return path


def test_spread_of_a_mismatch_run(tmp_path):
    path = values_csv(tmp_path / "values.csv", [
        "power,tt sample 1,7.0,mW,schematic", "power,tt sample 2,8.0,mW,schematic", "power,tt sample 3,9.0,mW,schematic",
        "startup_current,tt,6.1,mA,schematic",
        "startup_mismatch,tt sample 1,5.0,mA,schematic", "startup_mismatch,tt sample 1,7.0,mA,schematic",
        "startup_mismatch,tt sample 2,6.0,mA,schematic", "startup_mismatch,tt sample 3,6.0,mA,schematic"])
    samples = sizing.power_samples(path)
    assert sizing.statistics(samples["power"]) == pytest.approx(dict(low=7.0, high=9.0, mean=8.0, sigma=1.0))
    assert sizing.statistics(samples["startup_mismatch"])["sigma"] == pytest.approx(0.8165, rel=1e-4)
    assert sizing.report_spread(path) == (9.0, 3)


@pytest.mark.parametrize("lines, message", [
    (["power,tt sample 1,7.0,mW,schematic", "power,tt sample 2,seven,mW,schematic"], "not a number"),
    (["power,tt,7.0,mW,schematic", "power,tt sample 2,7.1,mW,schematic"], "not a mismatch sample"),
    (["power,tt sample 1,7.0,mW,schematic"], "at least 2"),
])
def test_garbled_mismatch_runs_fail(tmp_path, lines, message):
    path = values_csv(tmp_path / "values.csv", lines + ["startup_mismatch,tt sample 1,6,mA,schematic",
                                                        "startup_mismatch,tt sample 2,6,mA,schematic"])
    with pytest.raises(MeasurementError, match=message):
        sizing.power_samples(path)


def test_a_missing_mismatch_run_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        sizing.power_samples(tmp_path / "values.csv")
    (tmp_path / "other.csv").write_text("a,b\n1,2\n")
    with pytest.raises(MeasurementError, match="columns"):
        sizing.power_samples(tmp_path / "other.csv")


def point(width, current, ropt, largest=70.0):
    return dict(width=width, current=current, ropt=ropt, largest=largest, nf50=1.5, nfmin=1.4)


@pytest.mark.parametrize("order", [1, -1])
def test_choose_point_takes_the_least_current_that_crosses(order):
    rows = [point(200, 6e-3, 90.0), point(300, 6e-3, 70.0), point(200, 7e-3, 60.0), point(300, 7e-3, 40.0),
            point(200, 8e-3, 55.0), point(300, 8e-3, 45.0)][::order]
    width, current = sizing.choose_point(rows)
    assert current == pytest.approx(7e-3)
    assert width == pytest.approx(250.0)


def test_stage_views():
    schematic = sizing.stage(300, "", "default")
    extracted = sizing.stage(300, "", "pre_layout=0", "25f")
    assert "pre_layout" not in schematic and "cparasitic" not in schematic
    assert extracted.count("pre_layout=0") == 2
    assert "XCwgate gate vss cparasitic c=25f" in extracted
    with pytest.raises(runner.SimulationError):
        sizing.stage(300, "", "extracted")


def test_crossings_swap_the_passives():
    corner = crossings.corner_of("ss_bcs_hot")
    assert (corner["process"], corner["vdd"], corner["temp"]) == ("ss", 1.08, 105)
    assert {corner[name] for name in ("res", "cap", "hbt")} == {"bcs"}
    assert "res_bcs" in runner.header(corner) and "mos_ss" in runner.header(corner)
    assert {crossings.corner_of(name)["res"] for name in ("ff_wcs_cold", "ff_wcs_hot")} == {"wcs"}
    assert crossings.corner_of("tt")["process"] == "tt"
    with pytest.raises(MeasurementError):
        crossings.corner_of("ss_nokit")


def test_crossing_rows_leave_out_samples_corner_lists_and_other_cases():
    names = {spec["name"] for spec in crossings.rows()}
    assert {"s21", "nf", "s11", "rollett_k", "startup_current", "startup_time", "s21_budget", "mu_gain"} <= names
    assert not names & {"power", "startup_mismatch", "nf_typical", "iip3", "function", "k_lifted", "mu_lifted"}


@pytest.mark.parametrize("spec, value, expected", [
    (dict(name="s21", min=9), 12.5, 3.5), (dict(name="s21", min=9), 8.0, -1.0),
    (dict(name="s11", max=-10), -12.0, 2.0), (dict(name="s11", max=-10), -8.5, -1.5)])
def test_margin_in_both_directions(spec, value, expected):
    assert crossings.margin(spec, value) == pytest.approx(expected)


def test_start_currents_need_both_runs(tmp_path):
    (tmp_path / "run.log").write_text("idd_ma = 6.1\nsettle_us = 9.4\nidd_ma = 6.2\n")
    assert typ.start_currents(tmp_path) == [6.1, 6.2]
    (tmp_path / "run.log").write_text("idd_ma = 6.1\nsettle_us = 9.4\n")
    with pytest.raises(MeasurementError):
        typ.start_currents(tmp_path)


def test_operating_point_table_flags_triode():
    read = dict(vds=0.1, vdss=0.2, vgs=0.6, ids=1e-3, gm=10e-3, gds=1e-3)
    lines = oppoint.table({"xdut.xm1": read, "xdut.xm2": read | {"vds": 0.5}})
    assert lines[1].endswith("below Vdsat") and not lines[2].endswith("below Vdsat")
    assert "10.000" in lines[1] and "1.0000" in lines[1]


def test_crossing_snapshot_counts_the_wire_loads(tmp_path):
    source = tmp_path / "source"
    for folder in crossings.FOLDERS:
        (source / folder).mkdir(parents=True)
    for cell, lines in (("lna_core", 2), ("cascode", 0), ("bias_mirror", 1)):
        text = "".join(f"XCw{index} n{index} vss cparasitic c=5f\n" for index in range(lines))
        (source / "cells" / f"{cell}.sp").write_text(f"* {cell}\n* XCold a b cparasitic\n{text}")
    copy = crossings.snapshot(tmp_path / "copy", source)
    assert crossings.wire_loads(copy) == {"lna_core": 2, "cascode": 0, "bias_mirror": 1}
    (copy / "cells" / "cascode.sp").unlink()
    with pytest.raises(OSError):
        crossings.wire_loads(copy)


@pytest.mark.parametrize("arguments", [["--widths", "300,x"], ["--cex", "0,-100"], ["--currents", "6,9"],
                                       ["--corner", "nokit"], ["--spread"], ["--jobs", "0"]])
def test_sizing_refuses_a_garbled_command_line_before_simulating(arguments, tmp_path):
    assert sizing.main([*arguments, "--folder", str(tmp_path / "sizing")]) == 1
    assert not (tmp_path / "sizing").exists()


def test_sizing_spread_reports_the_ceiling(tmp_path, capsys):
    path = values_csv(tmp_path / "values.csv", [
        "power,tt sample 1,7.0,mW,schematic", "power,tt sample 2,8.0,mW,schematic",
        "startup_mismatch,tt sample 1,6.0,mA,schematic", "startup_mismatch,tt sample 2,6.2,mA,schematic"])
    assert sizing.main(["--power-run", str(path), "--spread"]) == 0
    # The built 7.0 mA times 10 mW over the worst sample's 8.0 mW
    assert "Highest core current 8.75 mA" in capsys.readouterr().out


@pytest.mark.parametrize("impedance, word, value", [(50 + 30j, "Lsource", 30 / sizing.OMEGA),
                                                    (50 - 30j, "Csource", 1 / (30 * sizing.OMEGA))])
def test_source_reactance_takes_the_sign_of_the_reactance(impedance, word, value):
    name, plus, minus, size = sizing.source_reactance(impedance, "rfin").split()
    assert (name, plus, minus) == (word, "tuned", "rfin")
    assert float(size) == pytest.approx(value)


def test_a_real_source_gets_a_noiseless_short():
    assert sizing.source_reactance(50, "input") == "Rsource0 tuned input 1e-6 noisy=0"


def test_damping_replaces_only_rdamp():
    netlist = ("X12 drain vcas xpair_mid vss sg13_lv_nmos w=5u l=0.13u\n"
               "X13 bypass vcas vss rppd l=0.5u w=8u b=0\n"
               "X36 snub vss vss rppd l=0.5u w=20u b=0\n")
    changed = damping.with_resistor(netlist, 15)
    assert "R13 bypass vcas 15\n" in changed
    assert "X13" not in changed and "X36 snub vss vss rppd" in changed and "X12 drain" in changed


@pytest.mark.parametrize("netlist, ohms", [
    ("X36 snub vss vss rppd l=0.5u w=20u b=0\n", 25),
    ("X13 bypass vcas vss rppd l=0.5u w=8u b=0\nX14 vcas bypass vss rppd l=0.5u w=8u b=0\n", 25),
    ("X13 bypass vcas vss rppd l=0.5u w=8u b=0\n", 0)])
def test_damping_without_one_rdamp_or_with_no_resistance_fails(netlist, ohms):
    with pytest.raises(MeasurementError):
        damping.with_resistor(netlist, ohms)
