"""Tests of the start-up time"""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, write_wrdata
from hemla import idle, startup, typ
from hemla.ngspice import MeasurementError

TIME = np.linspace(0, 30e-6, 6001)
FINAL = -3.7e-3
TAU = 0.1e-6


def released(tau=TAU, final=FINAL, start=-4e-6):
    """A release that approaches final exponentially from the zero-current state's current."""
    return final + (start - final) * np.exp(-TIME / tau)


def ramp(final=FINAL):
    """A ramp run that follows the supply for 10 us and then holds final."""
    return final * np.clip(TIME / 10e-6, 0, 1)


def write_runs(folder, ramp_current, release_current):
    write_wrdata(folder / startup.RAMP_FILE, "time", TIME, {"i(vramp)": ramp_current})
    write_wrdata(folder / startup.RELEASE_FILE, "time", TIME, {"i(vheld)": release_current})


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, "-m", "hemla.startup"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    return done.returncode, done.stdout, done.stderr


def settle_of(stdout):
    found = [line.split(" = ")[1] for line in stdout.splitlines() if line.startswith("settle_us = ")]
    assert len(found) == 1, stdout
    return float(found[0])


def test_exponential_settles_at_known_time():
    # From 4 uA towards 3.7 mA, the error falls to 5 % at tau x ln(0.99892 / 0.05)
    expected = TAU * math.log((FINAL + 4e-6) / FINAL / 0.05)
    assert startup.settle_time(TIME, released(), FINAL) == pytest.approx(expected, rel=0.005)
    assert startup.settle_time(TIME, released(tau=2 * TAU), FINAL) == pytest.approx(2 * expected, rel=0.005)


@pytest.mark.parametrize("sign", [1, -1])
def test_overshoot_counts_the_last_entry(sign):
    # Rises to 1.2 times final by 1 us, back to final at 2 us: enters at 0.79 us, leaves, and stays in from 1.75 us
    current = sign * np.interp(TIME, [0, 1e-6, 2e-6, 30e-6], [0, 1.2e-3, 1e-3, 1e-3])
    assert startup.settle_time(TIME, current, sign * 1e-3) == pytest.approx(1.75e-6, rel=1e-3)


def test_never_started_and_both_stuck_never_settle():
    assert startup.settle_time(TIME, np.full(TIME.size, -4.3e-6), FINAL) is None
    assert startup.settle_time(TIME, released(final=0.9 * FINAL), FINAL) is None
    assert startup.settle_time(TIME, np.full(TIME.size, -4.3e-6), -4.2e-6) is None


@pytest.mark.parametrize("time, current, final", [
    (TIME, released()[:-1], FINAL),
    (TIME[:1], released()[:1], FINAL),
    (TIME[::-1], released(), FINAL),
    (TIME, np.where(TIME > 5e-6, np.nan, released()), FINAL),
    (TIME, released(), 0.0),
    (TIME, released(), float("nan")),
])
def test_unusable_records_fail(time, current, final):
    with pytest.raises(MeasurementError):
        startup.settle_time(time, current, final)


def test_release_is_held_to_the_ramp_runs_final_current(tmp_path):
    write_runs(tmp_path, ramp(), released())
    code, stdout, stderr = run(tmp_path)
    assert (code, stderr) == (0, "")
    assert settle_of(stdout) == pytest.approx(0.29957, rel=0.005)

    # The ramp's slow rise written as the release must not be read as the release
    write_runs(tmp_path, released(), ramp())
    code, stdout, stderr = run(tmp_path)
    assert code == 0
    assert settle_of(stdout) == pytest.approx(9.5, rel=0.005)


def test_dead_release_prints_far_above_the_row(tmp_path):
    write_runs(tmp_path, ramp(), np.full(TIME.size, -4.3e-6))
    code, stdout, stderr = run(tmp_path)
    assert (code, stderr) == (0, "")
    assert settle_of(stdout) == startup.UNSETTLED_US
    assert "never settled" in stdout


def test_real_run_settles_at_known_time(ngspice):
    assert startup.release_settling(ngspice("startup_rl.cir")) == pytest.approx(1e-3 + math.log(20), rel=0.01)


def test_missing_or_garbled_output_fails(tmp_path):
    code, stdout, stderr = run(tmp_path)
    assert code == 1 and "does not exist" in stderr and "settle_us" not in stdout

    # Either record cut short in its last line
    for name in (startup.RAMP_FILE, startup.RELEASE_FILE):
        write_runs(tmp_path, ramp(), released())
        text = (tmp_path / name).read_text()
        (tmp_path / name).write_text(text[:-20])
        code, stdout, stderr = run(tmp_path)
        assert code == 1 and "settle_us" not in stdout

    # The release's record missing, or holding another vector
    write_runs(tmp_path, ramp(), released())
    (tmp_path / startup.RELEASE_FILE).unlink()
    code, stdout, stderr = run(tmp_path)
    assert code == 1 and startup.RELEASE_FILE in stderr
    write_wrdata(tmp_path / startup.RELEASE_FILE, "time", TIME, {"i(vramp)": released()})
    code, stdout, stderr = run(tmp_path)
    assert code == 1 and "i(vheld)" in stderr


def test_design_scripts_read_every_startup_figure(tmp_path):
    write_runs(tmp_path, ramp(), released())
    log = ("idd_ma = 3.7e+00\nidd_ma = 3.6e+00\npower_mw            =  4.038093e+00 from=  2.8e-05 to=  3.0e-05\n"
           "Note: Simulation executed from .control section\n")
    (tmp_path / "run.log").write_text(log)
    names = [name for name, _ in typ.startup_figures(tmp_path)]
    values = [value for _, value in typ.startup_figures(tmp_path)]
    assert names == ["idd_ma", "idd_ma", "settle_us", "power_mw"]
    assert values == pytest.approx([3.7, 3.6, 0.29957, 4.038093], rel=0.005)

    # The power's measure missing
    (tmp_path / "run.log").write_text(log.replace("power_mw", "energy"))
    with pytest.raises(MeasurementError, match="power_mw"):
        typ.startup_figures(tmp_path)


def at_rest_record(folder, xms1, xmp2):
    vectors = {"i(vsupply)": np.full(4, -5e-3), "v(xdut.xref.kick)": np.full(4, 0.081), "v(vss)": np.full(4, 0.002)}
    vectors |= {idle.probe(device): np.full(4, 1e-6) for device in idle.DEVICES}
    vectors[idle.probe("xms1")], vectors[idle.probe("xmp2")] = np.full(4, xms1), np.full(4, -xmp2)
    write_wrdata(folder / idle.RESULTS, "time", np.arange(4) * 1e-6, vectors)
    return idle.at_rest(folder)


@pytest.mark.parametrize("xms1, off", [(0.37e-9, True), (0.5e-6, False), (0.3e-6, True)])
def test_start_up_is_off_below_a_hundredth_of_the_branch(tmp_path, xms1, off):
    found = at_rest_record(tmp_path, xms1, 36.9e-6)
    assert found["kick"] == pytest.approx(0.079)
    assert found["supply"] == pytest.approx(5e-3)
    assert found["xmp2"] == pytest.approx(36.9e-6)
    assert idle.switched_off(found) is off


def test_start_up_check_needs_a_running_reference_and_its_record(tmp_path):
    with pytest.raises(MeasurementError, match="not running"):
        idle.switched_off(at_rest_record(tmp_path, 1e-12, 0.0))
    (tmp_path / idle.RESULTS).write_text((tmp_path / idle.RESULTS).read_text()[:-10])
    with pytest.raises(MeasurementError):
        idle.at_rest(tmp_path)
