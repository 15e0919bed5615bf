"""Tests of the reference's loop break"""

import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT, write_wrdata
from hemla import loop, runner
from hemla.ngspice import MeasurementError, read_wrdata

PROBE = loop.Probe("drive", "back", loop.PROBE)


def known(frequency, sign=1):
    """Return ratio of the case's loop: -gm1 gm2 Z1 (R2 || Rload || C2 || Cload), times -1 with the loop inverted."""
    w = 2j * np.pi * np.asarray(frequency)
    first = 1e3 / (1 + w * 1e3 * 1e-9)
    both = 1 / (1 / 900 + 1 / 900 + w * 11e-12)
    return -sign * 1e-3 * 1e-3 * first * both


def circuit(inverted=False):
    body = runner.body_of(CASES / "loop_known.cir")
    if inverted:
        body = body.replace("G2 0 back middle 0 1m", "G2 back 0 middle 0 1m")
    return body + "\n" + "\n".join(loop.probes("drive", "back")) + "\n"


def test_known_loop_reads_its_return_ratio(tmp_path):
    frequency, ratio = loop.measure(tmp_path, circuit(), PROBE, "")
    assert frequency[0] == pytest.approx(1e3) and frequency[-1] == pytest.approx(10e9)
    expected = known(frequency)
    assert np.abs(ratio - expected) / np.abs(expected) == pytest.approx(0, abs=0.01)

    # 0.45 at low frequency, twice what the voltage injection alone would give here
    found = dict(loop.figures(frequency, ratio))
    assert found["return_ratio_max"] == pytest.approx(0.45, rel=0.01)
    assert found["return_ratio_low"] == pytest.approx(-0.45, rel=0.01)
    assert found["return_ratio_peak_hz"] < 1e4


def test_negative_feedback_reads_positive_and_is_refused(tmp_path):
    frequency, ratio = loop.measure(tmp_path, circuit(inverted=True), PROBE, "")
    assert ratio[0].real == pytest.approx(0.45, rel=0.01)
    with pytest.raises(MeasurementError, match="negative feedback"):
        loop.figures(frequency, ratio)


@pytest.mark.parametrize("rising", [False, True])
def test_largest_magnitude_in_both_orders(rising):
    frequency = np.geomspace(1e3, 1e10, 8)
    magnitude = np.linspace(0.3, 0.5, 8)
    if not rising:
        magnitude = magnitude[::-1]
    found = dict(loop.figures(frequency, -magnitude.astype(complex)))
    assert found["return_ratio_max"] == pytest.approx(0.5)
    assert found["return_ratio_peak_hz"] == pytest.approx(frequency[-1] if rising else frequency[0])


@pytest.mark.parametrize("frequency", [np.geomspace(1e4, 1e10, 8), np.geomspace(1e3, 1e9, 8)])
def test_short_sweep_fails(frequency):
    with pytest.raises(MeasurementError, match="sweep covers"):
        loop.figures(frequency, np.full(frequency.size, -0.4 + 0j))


def write_run(folder, frequency, vectors):
    folder.mkdir()
    write_wrdata(folder / loop.RESULTS, "frequency", frequency, vectors)
    return folder / loop.RESULTS


def test_missing_or_garbled_output_fails(tmp_path):
    frequency = np.geomspace(1e3, 1e10, 8)
    vectors = {"v(drive)": np.ones(8, complex), "v(back)": np.full(8, 0.4 + 0j), f"i({loop.PROBE})": np.full(8, 0.1 + 0j)}
    good = read_wrdata(write_run(tmp_path / "good", frequency, vectors))

    # A run that wrote nothing, a cut one and one without the probe's current
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "absent" / loop.RESULTS)
    cut = write_run(tmp_path / "cut", frequency, vectors)
    cut.write_text(cut.read_text()[:-30])
    with pytest.raises(MeasurementError):
        read_wrdata(cut)
    with pytest.raises(MeasurementError, match="no vector"):
        read_wrdata(write_run(tmp_path / "short", frequency, {"v(drive)": vectors["v(drive)"]}), ["frequency", *PROBE.vectors])

    # Injections swept over different frequencies
    other = read_wrdata(write_run(tmp_path / "other", frequency * 1.1, vectors))
    with pytest.raises(MeasurementError, match="different frequencies"):
        loop.return_ratio(good, other, PROBE)


def test_measure_fails_on_a_broken_circuit(tmp_path):
    with pytest.raises(runner.SimulationError):
        loop.measure(tmp_path, circuit().replace("R1 middle 0 1k", "R1 middle 0 {missing}"), PROBE, "")


# The reference as drawn comes back one instance a finger, source and drain either way round
EXTRACTED = """* cgm_ref, extracted
.subckt cgm_ref ibias vdd vss
X0 net_4 net_4 vss vss sg13_lv_nmos w=2.5u l=1.04u
X1 vss net_4 net_4 vss sg13_lv_nmos w=2.5u l=1.04u
X2 net_9 net_4 net_7 vss sg13_lv_nmos w=2.5u l=1.04u
X3 net_7 vss vss rppd w=2u l=16.4u b=0
X4 net_4 net_9 vdd vdd sg13_lv_pmos w=5u l=1u
X5 vdd net_9 net_4 vdd sg13_lv_pmos w=5u l=1u
X6 net_9 net_9 vdd vdd sg13_lv_pmos w=5u l=1u
X7 vdd net_9 ibias vdd sg13_lv_pmos w=5u l=1u
X8 vdd vdd vdd vdd sg13_lv_pmos w=5u l=1u
X9 vss vss vss vss sg13_lv_nmos w=2.5u l=1.04u
C0 net_9 vss 3.1e-15
C1 net_4 net_9 0.4e-15
.ends cgm_ref
"""


def test_schematic_break_is_the_mirror_pmos():
    text = (ROOT / "cells" / "cgm_ref.sp").read_text()
    rewired, back, names = loop.rewire(text)
    assert (back, names) == ("pbias", ["XMP1"])
    lines = rewired.split("\n")
    assert [line for line in lines if line.startswith("XMP1 ")] == [f"XMP1 nbias {loop.DRIVE} vdd vdd sg13_lv_pmos w=20u l=1u ng=4"]
    assert f"{loop.PROBE} {loop.DRIVE} pbias dc 0 ac {{loop_volts}}" in lines
    assert sum(f" {loop.DRIVE} " in f" {line} " for line in lines) == 3
    assert lines.index("XMP2 pbias pbias vdd vdd sg13_lv_pmos w=20u l=1u ng=4") > 0


def test_extracted_fingers_are_rewired_together():
    rewired, back, names = loop.rewire(EXTRACTED)
    assert (back, names) == ("net_9", ["X4", "X5"])
    assert "X4 net_4 loop_drive vdd vdd sg13_lv_pmos w=5u l=1u" in rewired
    assert "X5 vdd loop_drive net_4 vdd sg13_lv_pmos w=5u l=1u" in rewired
    assert "X6 net_9 net_9 vdd vdd" in rewired and "X7 vdd net_9 ibias vdd" in rewired
    assert "C1 net_4 net_9 0.4e-15" in rewired


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("X4 net_4 net_9", "X4 net_5 net_9").replace("X5 vdd net_9 net_4", "X5 vdd net_9 net_5"), "not one"),
    (lambda text: text.replace("X7 vdd net_9 ibias", "X7 vdd net_9 net_12").replace("X9 vss vss vss", "X9 net_12 net_12 vss"), "not one"),
    (lambda text: text.replace("cgm_ref", "cgm_other"), "subcircuits named cgm_ref"),
    (lambda text: text.replace(".ends cgm_ref\n", ""), "no .ends"),
    (lambda text: text.replace("net_7 vss vss rppd", "loop_drive vss vss rppd"), "already uses"),
])
def test_no_single_break_fails(edit, message):
    with pytest.raises(MeasurementError, match=message):
        loop.rewire(edit(EXTRACTED))


def test_reference_is_found_in_the_amplifier():
    top, path = loop.amplifier()
    assert path == "xdut.xref"
    assert ".subckt lna " in top and ".ends lna" in top


@pytest.mark.parametrize("voltage, current", [("0.0042", "3.739"), ("3.739", "0.0042")])
def test_stuck_operating_point_fails(tmp_path, voltage, current):
    for name, supply in (("voltage", voltage), ("current", current)):
        (tmp_path / name).mkdir()
        (tmp_path / name / "run.log").write_text(f"supply_ma = {supply}\nNote: Simulation executed from .control section\n")
    with pytest.raises(MeasurementError, match="not running"):
        loop.check_running(tmp_path)


def test_running_operating_point_passes_and_missing_log_fails(tmp_path):
    for name in ("voltage", "current"):
        (tmp_path / name).mkdir()
        (tmp_path / name / "run.log").write_text("supply_ma = 3.739\nNote: Simulation executed from .control section\n")
    loop.check_running(tmp_path)
    (tmp_path / "current" / "run.log").unlink()
    with pytest.raises(MeasurementError, match="does not exist"):
        loop.check_running(tmp_path)


def test_command_outside_signoff_fails():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "hemla.loop"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode == 1 and "SIGNOFF_HEADER" in done.stderr and "return_ratio" not in done.stdout
