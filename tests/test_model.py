"""Tests of the model against simulations of the same networks"""

import shutil
from pathlib import Path

import numpy as np
import pytest

from hemla import blocks, model, runner, sizing
from hemla.ngspice import MeasurementError, read_wrdata
from hemla.noise import noise_factor

CELLS = ("lna_core", "cascode", "bias_mirror", "cgm_ref", "out_match")
needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def schematic_corner(folder, name="tt"):
    """The typical corner with the cells' schematics, as a command bench would get them."""
    netlist = Path(folder) / "cells.spice"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text("".join((runner.ROOT / "cells" / f"{cell}.sp").read_text() for cell in CELLS))
    corner = runner.corners()[name]
    header = runner.header(corner) + f".param vdd={corner['vdd']}\n"
    return blocks.Corner(header, netlist, Path(folder), corner["temp"], corner["vdd"], name)


def test_zin_of_a_known_series_network():
    # 5 + 8 + 2 ohm of loss, gm Ls / Cgs = 50 mS x 0.5 nH / 500 fF = 50 ohm
    parameters = model.InputParameters(5.25e9, gm=0.05, cgs=500e-15, rg=5.0, lg=2.5e-9, rlg=8.0, ls=0.5e-9, rls=2.0)
    omega = 2 * np.pi * 5.25e9
    zin = parameters.zin()
    assert zin.real == pytest.approx(65.0)
    assert zin.imag == pytest.approx(omega * 3e-9 - 1 / (omega * 500e-15))
    # Resonance where w^2 (Lg + Ls) Cgs = 1
    resonant = model.InputParameters(1 / (2 * np.pi * np.sqrt(3e-9 * 500e-15)), 0.05, 500e-15, 5.0, 2.5e-9, 8.0, 0.5e-9, 2.0)
    assert resonant.zin().imag == pytest.approx(0, abs=1e-9)


def test_budget_shares_against_known_points():
    def point(vdd, nf, s21, noise, gain):
        return model.Point(vdd, 27.0, nf, s21, 0.05, 5e-13, noise, gain)

    nominal = point(1.2, 10 * np.log10(1.5), 12.0, {"a": 0.3, "b": 0.2}, {"match": 0.5, "gm": 0.06, "tank": 100.0})
    higher = point(1.32, 10 * np.log10(1.7), 12.0 + 20 * np.log10(2), {"a": 0.45, "b": 0.25},
                   {"match": 0.5, "gm": 0.12, "tank": 100.0})
    table = model.budget(nominal, [higher])
    row = table["points"][0]
    assert row["nf_change_db"] == pytest.approx(10 * np.log10(1.7 / 1.5))
    # F rises by 0.15 and 0.05; their shares keep that 3 to 1 ratio
    assert row["nf_shares_db"]["a"] == pytest.approx(3 * row["nf_shares_db"]["b"])
    assert row["nf_shares_db"]["a"] > 0
    assert sum(row["nf_shares_db"].values()) == pytest.approx(row["nf_change_db"])
    # Doubling gm alone gives +6.02 dB
    assert row["s21_shares_db"]["gm"] == pytest.approx(6.0206, abs=1e-4)
    assert row["s21_shares_db"]["match"] == pytest.approx(0)
    assert row["s21_shares_db"]["rest"] == pytest.approx(0, abs=1e-9)
    lower = model.budget(higher, [nominal])["points"][0]
    assert lower["s21_shares_db"]["gm"] == pytest.approx(-6.0206, abs=1e-4)


def test_missing_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert model.main([]) == 1
    assert "not set" in capsys.readouterr().err


def test_missing_run_folder_fails(tmp_path, capsys):
    assert model.main(["--from", str(tmp_path / "nowhere"), "--folder", str(tmp_path / "work")]) == 1
    assert "is missing" in capsys.readouterr().err


def test_garbled_sp_output_fails(tmp_path):
    (tmp_path / "sp_band.txt").write_text(" frequency s_1_1 s_1_1\n 5.15e9 0.1 0.2\n 5.25e9 0.1\n")
    with pytest.raises(MeasurementError, match="columns"):
        blocks.read_s(tmp_path, 1, {"band": ""})
    (tmp_path / "sp_band.txt").write_text(" frequency s_1_1 s_1_1\n 5.15e9 0.1 0.2\n")
    with pytest.raises(MeasurementError, match="s_1_2"):
        blocks.read_s(tmp_path, 2, {"band": ""})
    with pytest.raises(MeasurementError, match="does not exist"):
        blocks.read_s(tmp_path, 1, {"second": ""})


@needs_ngspice
def test_failed_simulations_fail(tmp_path):
    corner = schematic_corner(tmp_path)
    with pytest.raises(blocks.SimulationError, match="ngspice failed"):
        corner.run("unknown", "Xnone a b nosuchcell\n.op")
    # A node with no DC path makes ngspice fall back to a transient operating point
    with pytest.raises(blocks.SimulationError, match="stepping failed|Transient op"):
        corner.run("floating", "Vsupply vdd 0 {vdd}\nC1 vdd floating 1p\nC2 floating 0 1p\n.control\nop\n.endc")


@needs_ngspice
def test_coils_cascaded_onto_the_fitted_device(tmp_path):
    """Lg and Ls cascaded onto the device block's fit give the F that ngspice gives for the same network."""
    corner = schematic_corner(tmp_path)
    data = model.simulate(corner)
    index = blocks.BAND.index(blocks.CENTRE)
    net = model.network(data, "band", index)
    predicted_two_port = net.lg.then(model.degenerated(net, data.noise[index]))

    for number, impedance in enumerate((complex(50), complex(70, -20))):
        # Put Lg ahead of the gate and Ls at the source, both with their loss
        deck = blocks.device_noise_deck(impedance)
        for old, new in (("Cground source 0 1\n", ""),
                         ("XLsdc source_dc 0 0 coil l={lsource}\nLchoke_source source source_dc 1\n",
                          "XLs source 0 0 coil l={lsource}\n"),
                         ("Cblock_gate gate_in gate 1\n", "Cblock_gate gate_in lg_node 1\nXLg lg_node gate 0 coil l={lgate}\n")):
            assert old in deck
            deck = deck.replace(old, new)
        folder = corner.run(f"direct{number}", deck)
        found = read_wrdata(folder / "noise.txt", ["inoise_spectrum"])
        simulated = noise_factor(found["inoise_spectrum"], impedance.real)[index]
        predicted = predicted_two_port.noise_factor(sizing.source_impedance(impedance, blocks.CENTRE))
        print(f"Zs {impedance}: model {10 * np.log10(predicted):.3f} dB, ngspice {10 * np.log10(simulated):.3f} dB")
        assert 10 * np.log10(predicted) == pytest.approx(10 * np.log10(simulated), abs=0.05)


@pytest.fixture(scope="module")
def schematic_model(tmp_path_factory):
    corner = schematic_corner(tmp_path_factory.mktemp("model"))
    data = model.simulate(corner)
    return data, model.evaluate(data, "tt", "schematic")


@needs_ngspice
def test_whole_model_on_the_schematic(schematic_model):
    data, result = schematic_model
    assert result.nf_error_db < 0.3
    assert 1.0 < result.nf_db < 4.0

    # The noise parts add up to F - 1
    index = blocks.BAND.index(blocks.CENTRE)
    net = model.network(data, "band", index)
    factor = model.cascade_at(net, data.noise[index]).noise_factor(model.RS)
    assert sum(model.noise_shares(data).values()) == pytest.approx(factor - 1, rel=1e-6)

    # The gain factors multiply to the model's own S21
    gain = model.gain_factors(data)
    s21 = 2 * gain["input match"] * gain["gm"] * gain["output tank"]
    assert result.band[index]["s21_db"] == pytest.approx(20 * np.log10(s21), abs=1e-6)


# Listed in signoff/pending as model-package-ground
@needs_ngspice
@pytest.mark.xfail(strict=True, reason="the model's blocks hold the die's vss on the board, and the packaged amplifier's "
                                       "S21 reads 0.43 dB lower at tt (schematic)")
def test_model_s21_against_the_packaged_amplifier(schematic_model):
    data, _ = schematic_model
    index = blocks.BAND.index(blocks.CENTRE)
    gain = model.gain_factors(data)
    s21 = 2 * gain["input match"] * gain["gm"] * gain["output tank"]
    simulated = abs(model.s_at(data.amplifier, "band", index)[1, 0])
    print(f"model S21 {20 * np.log10(s21):.2f} dB, simulated {20 * np.log10(simulated):.2f} dB")
    assert 20 * np.log10(s21) == pytest.approx(20 * np.log10(simulated), abs=0.3)
