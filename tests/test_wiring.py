"""Shorting a net's wiring in an extracted netlist"""

from pathlib import Path

import pytest

from hemla import wiring

CASES = Path(__file__).parent / "cases"


def netlist():
    return (CASES / "wiring_cells.spice").read_text()


def values(text):
    return {line.split()[0]: line.split()[3] for line in text.split("\n") if line.startswith("Rw")}


def test_only_the_named_net_is_shorted():
    text, count = wiring.short_nets(netlist(), {"gate"})
    assert count == 2
    assert values(text) == {"Rw0": wiring.SHORT, "Rw1": wiring.SHORT, "Rw2": "0.75", "Rw3": "12"}


def test_other_lines_are_kept():
    text, _ = wiring.short_nets(netlist(), {"source", "vss"})
    assert values(text) == {"Rw0": "2.5", "Rw1": "1.25", "Rw2": wiring.SHORT, "Rw3": wiring.SHORT}
    assert "X0 mid gate source__a1 vss" in text
    assert "C0 gate vss 1f" in text


def test_a_net_prefix_is_no_match():
    # gat is not gate, and source__a1 belongs to source
    _, count = wiring.short_nets(netlist(), {"gat"})
    assert count == 0
    assert wiring.net_of("source__a1") == "source"


def test_wires_are_counted_by_net():
    assert wiring.wires_by_net(netlist()) == {"gate": 2, "source": 1, "vss": 1}


def test_a_folder_without_a_deck_fails(tmp_path, capsys):
    assert wiring.main(["sp", str(tmp_path), "--nets", "gate"]) == 1
    assert "not a run folder" in capsys.readouterr().err


def test_a_netlist_without_wiring_fails(tmp_path, capsys):
    (tmp_path / "run.sp").write_text("* deck\n.end\n")
    (tmp_path / "cells.spice").write_text("* extracted with capacitance only\nC0 a b 1f\n")
    assert wiring.main(["noise", str(tmp_path), "--nets", "gate", "--out", str(tmp_path / "out")]) == 1
    assert "no wiring resistor" in capsys.readouterr().err


def test_a_net_with_no_wiring_fails(tmp_path):
    (tmp_path / "run.sp").write_text("* deck\n.end\n")
    (tmp_path / "cells.spice").write_text(netlist())
    with pytest.raises(wiring.MeasurementError):
        wiring.rerun(tmp_path, tmp_path / "out", {"drain"})
