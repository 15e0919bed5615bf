"""Tests of the design scripts"""

import pytest

from hemla import oppoint, runner, sizing, views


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
