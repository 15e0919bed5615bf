"""Tests of the sizing measurements"""

import numpy as np
import pytest

from hemla import oppoint, runner, sizing
from hemla.ngspice import MeasurementError

GRID = np.round(np.arange(1, 41) * 0.1, 2) * 1e-9
KNOWN = dict(gm=70e-3, gmb=8e-3, gds=5e-3, cgs=300e-15, cgd=100e-15, cgb=20e-15, csb=110e-15)


def known_admittances():
    """Y of a d g s b device built from the known elements, stamped by hand."""
    matrix = np.zeros((4, 4), dtype=complex)
    drain, gate, source, bulk = range(4)

    def branch(one, other, admittance):
        matrix[one, one] += admittance
        matrix[other, other] += admittance
        matrix[one, other] -= admittance
        matrix[other, one] -= admittance

    def transconductance(control_plus, control_minus, value):
        matrix[drain, control_plus] += value
        matrix[drain, control_minus] -= value
        matrix[source, control_plus] -= value
        matrix[source, control_minus] += value

    branch(gate, source, 1j * sizing.OMEGA * KNOWN["cgs"])
    branch(gate, drain, 1j * sizing.OMEGA * KNOWN["cgd"])
    branch(gate, bulk, 1j * sizing.OMEGA * KNOWN["cgb"])
    branch(source, bulk, 1j * sizing.OMEGA * KNOWN["csb"])
    branch(drain, source, KNOWN["gds"])
    transconductance(gate, source, KNOWN["gm"])
    transconductance(bulk, source, KNOWN["gmb"])
    return matrix


def check_known(figures, relative=1e-6):
    for name, value in KNOWN.items():
        assert figures[name] == pytest.approx(value, rel=relative), name
    cgg = KNOWN["cgs"] + KNOWN["cgd"] + KNOWN["cgb"]
    assert figures["cgg"] == pytest.approx(cgg, rel=relative)
    assert figures["ft"] == pytest.approx(KNOWN["gm"] / (2 * np.pi * cgg), rel=relative)


@pytest.mark.parametrize("centre", [1.13e-9, 1.17e-9])
def test_peak_finds_a_parabola_between_samples(centre):
    value, at, edge = sizing.peak(GRID, 47.1 - 20 * ((GRID - centre) / 1e-9) ** 2)
    assert (value, at, edge) == (pytest.approx(47.1), pytest.approx(centre), False)


def test_peak_flags_the_end_of_the_grid():
    assert sizing.peak(GRID, GRID * 1e10) == (pytest.approx(40.0), pytest.approx(4e-9), True)
    assert sizing.peak(GRID, -GRID * 1e10)[2]


@pytest.mark.parametrize("inductances, resistances", [(GRID, np.full(40, np.nan)), (GRID, np.ones(39)),
                                                     (GRID[:2], np.ones(2))])
def test_peak_refuses_a_garbled_curve(inductances, resistances):
    with pytest.raises(MeasurementError):
        sizing.peak(inductances, resistances)


def test_device_figures_from_known_elements():
    check_known(sizing.device_figures(known_admittances()))


def test_device_figures_see_a_swapped_sign():
    matrix = known_admittances()
    matrix[1, 0] = -matrix[1, 0]
    assert sizing.device_figures(matrix)["cgd"] == pytest.approx(-KNOWN["cgd"])


@pytest.mark.parametrize("matrix", [np.zeros((3, 3)), np.full((4, 4), np.nan), -known_admittances()])
def test_device_figures_refuse_a_garbled_matrix(matrix):
    with pytest.raises(MeasurementError):
        sizing.device_figures(matrix)


def test_admittances_read_a_known_device_through_ngspice(tmp_path):
    device = f""".subckt known d g s b
Cgs g s {KNOWN['cgs']}
Cgd g d {KNOWN['cgd']}
Cgb g b {KNOWN['cgb']}
Csb s b {KNOWN['csb']}
Rds d s {1 / KNOWN['gds']}
Gm d s g s {KNOWN['gm']}
Gmb d s b s {KNOWN['gmb']}
.ends known
XM1 d g s b known"""
    voltages = dict(d=0.4, g=0.6, s=0.01, b=0.0)
    matrix = sizing.admittances(device, voltages, runner.corners()["tt"], tmp_path)
    check_known(sizing.device_figures(matrix), relative=1e-4)


def test_admittances_fail_on_a_broken_device(tmp_path):
    with pytest.raises(runner.SimulationError):
        sizing.admittances("XM1 d g s b nothing", dict(d=0.4, g=0.6, s=0.0, b=0.0), runner.corners()["tt"], tmp_path)


@pytest.mark.parametrize("width, fingers, area, perimeter", [(450, 90, 85.5e-12, 484.2e-6), (15, 3, 3.6e-12, 21.44e-6)])
def test_drain_junction_by_the_kit_formula(width, fingers, area, perimeter):
    assert sizing.drain_junction(width, fingers) == (pytest.approx(area), pytest.approx(perimeter))


def test_removing_the_source_junction_keeps_the_drain_junction(tmp_path):
    area, perimeter = sizing.drain_junction(450, 90)
    lines = ["XMa da g 0 0 sg13_lv_nmos w=450u l=0.13u ng=90",
             f"XMb db g 0 0 sg13_lv_nmos w=450u l=0.13u ng=90 as=1e-24 ps=1e-18 ad={area:.6g} pd={perimeter:.6g}",
             "Vg g 0 0.56", "Vda da 0 0.4", "Vdb db 0 0.4", ".control", "op"]
    for name in ("a", "b"):
        lines += [f"let cjs_{name} = @n.xm{name}.nsg13_lv_nmos[cjs]", f"let cjd_{name} = @n.xm{name}.nsg13_lv_nmos[cjd]",
                  f"print cjs_{name} cjd_{name}"]
    log = runner.run(tmp_path, "junctions", "\n".join(lines + [".endc"]), runner.corners()["tt"])
    found = {name: float(value) for name, value in
             (line.split(" = ") for line in log.split("\n") if line.startswith(("cjs_", "cjd_")))}
    assert found["cjd_b"] == pytest.approx(found["cjd_a"], rel=1e-6)
    assert found["cjs_a"] > 5 * found["cjs_b"]


def test_edit_needs_every_line():
    assert sizing.edit("a\nb\n", [("b", "c")]) == "a\nc\n"
    with pytest.raises(runner.SimulationError):
        sizing.edit("a\nb\n", [("x", "c")])


def row(width, current, nf50, largest=70.0, ropt=80.0):
    return dict(width=width, current=current, nf50=nf50, largest=largest, ropt=ropt, nfmin=1.0)


@pytest.mark.parametrize("order", [1, -1])
def test_lowest_noise_in_both_orders(order):
    rows = [row(250, 7e-3, 1.69), row(300, 7e-3, 1.72), row(350, 7e-3, 1.80), row(300, 6e-3, 1.60)][::order]
    best, margin = sizing.lowest_noise(rows)
    assert (best["width"], best["current"]) == (300, 6e-3)
    assert margin == pytest.approx(0.0)
    best, margin = sizing.lowest_noise([one for one in rows if one["current"] == 7e-3])
    assert best["width"] == 250 and margin == pytest.approx(0.03)


def test_lowest_noise_without_the_reference_or_rows():
    assert sizing.lowest_noise([row(250, 7e-3, 1.69)])[1] is None
    with pytest.raises(runner.SimulationError):
        sizing.lowest_noise([])


@pytest.mark.parametrize("order", [1, -1])
def test_choose_point_takes_the_lowest_noise_with_headroom(order):
    rows = [row(250, 7e-3, 1.69, ropt=89.0), row(350, 7e-3, 1.80, ropt=77.0), row(450, 7e-3, 1.60, largest=52.0, ropt=79.0)]
    assert sizing.choose_point(rows[::order]) == (250, 7e-3)


def test_the_stage_runs_at_the_corner_supply():
    assert "Vdrain supply 0 {vdd}" in sizing.stage(300, "")
    assert sizing.LS_COIL in sizing.stage(300, "")


def test_one_run_curve_agrees_with_single_runs(tmp_path):
    point = sizing.Stage(300, tmp_path, runner.corners()["tt"] | {"name": "tt"})
    inductances = np.array([0.3e-9, 0.6e-9, 0.9e-9])
    curve = point.curve("curve", point.deck(f"Vgate input 0 dc {point.gate} ac 1"), 1e-12, inductances)
    single = [point.impedance(ls, 1e-12) for ls in inductances]
    assert curve == pytest.approx(np.array(single), rel=1e-6)
    assert np.all(np.diff(curve.real) > 0)


def test_tuned_curve_cancels_the_reactance(tmp_path, monkeypatch):
    monkeypatch.setattr(sizing, "GRID", np.array([0.3e-9, 0.5e-9, 0.7e-9]))
    point = sizing.Stage(300, tmp_path, runner.corners()["tt"] | {"name": "tt"})
    tuned = point.tuned_curve()
    assert np.all(np.abs(tuned.imag) < 0.5)
    assert np.all(tuned.real > 0)


def test_amplifier_noise_deck_takes_the_pad_and_package():
    with_pad = sizing.amplifier_noise_deck(50)
    assert "Xpadin" not in with_pad and "Xpackage supply 0 vdd vss lsret package" in with_pad
    assert "Xpadin rfin vdd vss pad" in sizing.amplifier_noise_deck(50, input_pad=True)


def test_lna_parameter_reads_the_coils(tmp_path, monkeypatch):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "lna.sp").write_text("* top\n.param lgate=2.5n lsource=0.5n ldrain=2n\n")
    monkeypatch.setattr(runner, "ROOT", tmp_path)
    assert (sizing.lna_parameter("lgate"), sizing.lna_parameter("lsource")) == ("2.5 nH", "0.5 nH")
    with pytest.raises(MeasurementError):
        sizing.lna_parameter("lcoupling")


def test_ceiling_current_scales_the_corner_current(monkeypatch, capsys):
    monkeypatch.setattr(oppoint, "operating_point", lambda corner, folder: {"xdut.xcore.xpair.xm1": {"ids": 5.88e-3}})
    assert sizing.ceiling_current({"name": "ss_hot"}, "unused", 7.67) == pytest.approx(5.88e-3 * 10 / 7.67)
    assert "7.67 mA" in capsys.readouterr().out
    monkeypatch.setattr(oppoint, "operating_point", lambda corner, folder: {})
    with pytest.raises(MeasurementError):
        sizing.ceiling_current({"name": "ss_hot"}, "unused", 7.67)


@pytest.mark.parametrize("arguments", [["--zin-study", "-450"], ["--amplifier-only", "--no-coils"]])
def test_sizing_refuses_new_garbled_options(arguments, tmp_path):
    assert sizing.main([*arguments, "--folder", str(tmp_path / "sizing")]) == 1
    assert not (tmp_path / "sizing").exists()
