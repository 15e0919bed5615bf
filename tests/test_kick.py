"""Tests of the kick's reactive terminations"""

import cmath
import math
import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, write_wrdata
from hemla import kick
from hemla.ngspice import MeasurementError, read_wrdata

# 50 ohm of reactance at 1 GHz
INDUCTOR = 50 / (2 * math.pi * 1e9)
CAPACITOR = 1 / (2 * math.pi * 1e9 * 50)
WIDE = np.geomspace(1e8, 4.04e10, 1300)
ATTENUATOR = 10 ** (-6 / 20)


def run(*arguments):
    done = subprocess.run([sys.executable, "-m", "hemla.kick", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True)
    return done.returncode, done.stdout, done.stderr


def on_circle(points=72000):
    return np.exp(2j * np.pi * np.arange(points) / points)


def output_reflection(s11, s21, s12, s22, source):
    return s22 + s12 * s21 * source / (1 - s11 * source)


def input_reflection(s11, s21, s12, s22, load):
    return s11 + s12 * s21 * load / (1 - s22 * load)


# S11 = 0.5j, S21 = 2, S12 = 0.25, S22 = 0: Gamma_out = 0.5 Gs / (1 - 0.5j Gs) peaks at 1 where Gs = -j (50 ohm of
# capacitance), and Gamma_in = 0.5j + 0.5 Gl peaks at 1 where Gl = j (50 ohm of inductance). Swapping the ports
# swaps the answers.
@pytest.mark.parametrize("s, source, load", [
    ((0.5j, 2, 0.25, 0), ("capacitor", CAPACITOR, -1j), ("inductor", INDUCTOR, 1j)),
    ((0, 2, 0.25, 0.5j), ("inductor", INDUCTOR, 1j), ("capacitor", CAPACITOR, -1j)),
])
def test_hand_worked_two_port(s, source, load):
    found = kick.terminations(1e9, *s)
    for port, (kind, value, gamma) in (("source", source), ("load", load)):
        print(f"{port}: {found[port]['kind']} {found[port]['value']:.6g}")
        assert found[port]["kind"] == kind
        assert found[port]["value"] == pytest.approx(value, rel=1e-6)
        assert found[port]["gamma"] == pytest.approx(gamma, abs=1e-9)
        assert found[port]["other"] == pytest.approx(1.0, abs=1e-9)


@pytest.mark.parametrize("s", [
    (0.272554 - 0.227076j, 0.518303 - 0.987823j, 0.150255 + 0.0561203j, 0.62806 - 0.690503j),
    (0.3 + 0.4j, -1.2 + 0.5j, 0.1 - 0.2j, -0.2 - 0.6j),
    (1.3 - 0.2j, 0.8j, 0.3, 0.4 + 0.1j),
])
def test_largest_reflection_against_the_whole_circle(s):
    # Every termination on the circle, and the found one beats them all
    circle = on_circle()
    source, largest_out = kick.worst_source(*s)
    load, largest_in = kick.worst_load(*s)
    outputs = np.abs(output_reflection(*s, circle))
    inputs = np.abs(input_reflection(*s, circle))
    print(f"|Gamma_out| {largest_out:.6g} against {outputs.max():.6g}, |Gamma_in| {largest_in:.6g} against {inputs.max():.6g}")
    assert abs(source) == pytest.approx(1, abs=1e-12) and abs(load) == pytest.approx(1, abs=1e-12)
    assert largest_out == pytest.approx(abs(output_reflection(*s, source)), rel=1e-9)
    assert largest_in == pytest.approx(abs(input_reflection(*s, load)), rel=1e-9)
    assert outputs.max() <= largest_out * (1 + 1e-9) and outputs.max() == pytest.approx(largest_out, rel=1e-6)
    assert inputs.max() <= largest_in * (1 + 1e-9) and inputs.max() == pytest.approx(largest_in, rel=1e-6)
    assert abs(cmath.phase(circle[np.argmax(outputs)] / source)) < 1e-3
    assert abs(cmath.phase(circle[np.argmax(inputs)] / load)) < 1e-3


@pytest.mark.parametrize("angle, kind, ohms", [
    (120, "inductor", 50 / math.sqrt(3)),
    (-120, "capacitor", 50 / math.sqrt(3)),
    (60, "inductor", 50 * math.sqrt(3)),
    (-60, "capacitor", 50 * math.sqrt(3)),
])
def test_element_from_reflection(angle, kind, ohms):
    # Z = j 50 cot(theta / 2)
    found, value = kick.element(cmath.exp(1j * math.radians(angle)), 2e9)
    omega = 2 * math.pi * 2e9
    assert found == kind
    assert value == pytest.approx(ohms / omega if kind == "inductor" else 1 / (omega * ohms), rel=1e-9)


def test_open_and_short():
    assert kick.element(1, 1e9) == ("capacitor", 0.0)
    assert kick.element(-1, 1e9) == ("inductor", 0.0)


def test_elements_reflect_as_found_in_ngspice(ngspice):
    # The hand-worked answers, 7.957747 nH and 3.183099 pF, on two ports of a real S-parameter run
    data = read_wrdata(ngspice("kick_terminations_sp.cir") / "terminations.txt", ["s_1_1", "s_2_2"])
    at = int(np.flatnonzero(np.isclose(data["frequency"], 1e9))[0])
    found = kick.terminations(1e9, 0.5j, 2, 0.25, 0)
    print(f"S11 {data['s_1_1'][at]:.6f}, S22 {data['s_2_2'][at]:.6f}")
    assert data["s_1_1"][at] == pytest.approx(found["load"]["gamma"], abs=1e-6)
    assert data["s_2_2"][at] == pytest.approx(found["source"]["gamma"], abs=1e-6)


@pytest.mark.parametrize("s", [
    (0.5j, 2, 0, 0),
    (1.0, 2, 0.25, 0.5),
    (0.5j, 2, 0.25, 1j),
    (0.5j, float("nan"), 0.25, 0),
    (0.5j, "2 dB", 0.25, 0),
    (0.5j, None, 0.25, 0),
])
def test_unusable_two_ports_fail(s):
    with pytest.raises(MeasurementError):
        kick.terminations(1e9, *s)


@pytest.mark.parametrize("reflection, frequency", [
    (1j, 0.0), (1j, -1e9), (1j, float("nan")), (1j, "1 GHz"), (0.5j, 1e9), (float("inf"), 1e9)])
def test_unusable_element_inputs_fail(reflection, frequency):
    with pytest.raises(MeasurementError):
        kick.element(reflection, frequency)


def active(s21):
    """S11 = S22 = 0.5, S12 = 0.2: K = (0.5 + |0.25 - 0.2 S21|^2) / (0.4 S21), least (0.5) at S21 = 3.75."""
    return 0.5, s21, 0.2, 0.5


def write_sweep(folder, points):
    s = [np.full(WIDE.size, value, dtype=complex) for value in (0, ATTENUATOR, ATTENUATOR, 0)]
    for at, s21 in points.items():
        index = int(np.argmin(np.abs(WIDE - at)))
        for vector, value in zip(s, active(s21)):
            vector[index] = value
    write_wrdata(folder / "sp_wide.txt", "frequency", WIDE, dict(zip(kick.S_NAMES, s)))


def nearest(frequency):
    return WIDE[int(np.argmin(np.abs(WIDE - frequency)))]


# S21 = 4 gives K 0.5015625, S21 = 3 gives 0.51875; a K of 0.5 at 30 GHz lies outside the window
@pytest.mark.parametrize("low, high", [(4.0, 3.0), (3.0, 4.0)])
def test_least_k_in_both_orders(tmp_path, low, high):
    write_sweep(tmp_path, {2e9: low, 12e9: high, 30e9: 3.75})
    frequency, k, s = kick.least_k(tmp_path / "sp_wide.txt")
    assert k == pytest.approx(0.5015625, abs=1e-9)
    assert frequency == pytest.approx(nearest(2e9 if low == 4.0 else 12e9), rel=1e-8)
    assert s == pytest.approx(list(active(4.0)), abs=1e-9)

    # The command prints the same point and both terminations
    code, stdout, stderr = run(tmp_path)
    print(stdout)
    assert (code, stderr) == (0, "")
    assert f"least K 0.50156 at {frequency / 1e9:.5g} GHz" in stdout
    assert "source: Gamma" in stdout and "load: Gamma" in stdout


def test_missing_or_garbled_sweep_fails(tmp_path):
    code, stdout, stderr = run(tmp_path)
    assert code == 1 and stderr.startswith("Error:") and "does not exist" in stderr

    # Cut short
    write_sweep(tmp_path, {2e9: 4.0})
    text = (tmp_path / "sp_wide.txt").read_text()
    (tmp_path / "sp_wide.txt").write_text(text[:-40])
    code, stdout, stderr = run(tmp_path)
    assert code == 1 and "sp_wide.txt" in stderr and "least K" not in stdout

    # A word in place of a number
    lines = text.splitlines()
    lines[100] = lines[100].replace(lines[100].split()[3], "garbled", 1)
    (tmp_path / "sp_wide.txt").write_text("\n".join(lines) + "\n")
    code, stdout, stderr = run(tmp_path)
    assert code == 1 and "not a number" in stderr and "least K" not in stdout

    # Only to 10 GHz, short of the window
    write_wrdata(tmp_path / "sp_wide.txt", "frequency", WIDE[WIDE < 10e9],
                 {name: np.full(int(np.sum(WIDE < 10e9)), 0.5 + 0j) for name in kick.S_NAMES})
    code, stdout, stderr = run(tmp_path)
    assert code == 1 and "covers" in stderr


def test_no_folder_fails():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, "-m", "hemla.kick"], cwd=ROOT, env=environment, capture_output=True,
                          text=True)
    assert done.returncode == 1 and "SIGNOFF_DIR" in done.stderr
