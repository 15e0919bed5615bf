"""Tests of the two-tone measurement"""

import numpy as np
import pytest

from conftest import CASES, write_wrdata
from hemla import twotone
from hemla.linearity import iip3_dbm
from hemla.ngspice import MeasurementError

TONES = twotone.plan(5.225e9, 5.275e9)
STOP = 140e-9


def uneven_time(start=100e-9 - 0.1e-9, stop=STOP, step=2e-12, seed=1):
    # Steps between 1.4 and 2 ps, as the simulator's under its 2 ps ceiling
    rng = np.random.default_rng(seed)
    count = int((stop - start) / (0.7 * step)) + 10
    time = start + np.concatenate([[0.0], np.cumsum(step * (0.7 + 0.3 * rng.random(count)))])
    time = time[time < stop]
    return np.append(time, stop)


def record(time, parts):
    """A DC level plus cosines, each (frequency, amplitude, phase)."""
    values = np.full_like(time, 0.35)
    for frequency, amplitude, phase in parts:
        values += amplitude * np.cos(2 * np.pi * frequency * time + phase)
    return values


def two_tone_parts(amplitude, low, high):
    f1, f2 = TONES["f1"][0], TONES["f2"][0]
    return [(f1, amplitude, 0.3), (f2, amplitude, -1.1), (2 * f1 - f2, low, 2.0), (2 * f2 - f1, high, 0.4),
            (f2 - f1, 0.2 * amplitude, 0.0), (2 * f1, 0.1 * amplitude, 0.5), (3 * f2, 0.05 * amplitude, 0.0)]


def test_plan_of_the_bench():
    assert TONES == {"f1": (5.225e9, 209), "f2": (5.275e9, 211), "low": (5.175e9, 207), "high": (5.325e9, 213)}


@pytest.mark.parametrize("f1, f2, message", [
    (5.2e9, 5.3e9, "outside"),
    (5.225e9, 5.2625e9, "not a whole number"),
])
def test_plan_rejects_products_off_the_band_or_grid(f1, f2, message):
    with pytest.raises(MeasurementError, match=message):
        twotone.plan(f1, f2)


def test_amplitudes_of_two_tones_and_their_products():
    # Products 66 and 60 dB below the tones, beside a beat, a second and a third harmonic
    time = uneven_time()
    found = twotone.amplitudes(time, record(time, two_tone_parts(0.04, 2e-5, 4e-5)), TONES)
    assert found["f1"] == pytest.approx(0.04, rel=1e-5)
    assert found["f2"] == pytest.approx(0.04, rel=1e-5)
    assert 20 * np.log10(found["low"] / 2e-5) == pytest.approx(0, abs=0.01)
    assert 20 * np.log10(found["high"] / 4e-5) == pytest.approx(0, abs=0.01)


def test_powers_into_50_ohm():
    # 0.1 V peak into 50 ohm is 0.1 mW; 0.02 V EMF from 50 ohm is 1 uW available
    assert twotone.delivered_dbm(0.1) == pytest.approx(-10.0)
    assert twotone.available_dbm(0.02) == pytest.approx(-30.0)
    for function in (twotone.delivered_dbm, twotone.available_dbm):
        with pytest.raises(MeasurementError):
            function(0.0)


def test_cubic_gives_the_known_intercept():
    # y = a1 x + a3 x^3 driven by the EMF itself, so IIP3 is the memoryless one at a gain of 1 (-6.5 dBm)
    a1, a3 = 4.0, -60.0
    time = uneven_time()
    powers_in, fundamental, third = [], [], []
    for pin in (-50.0, -45.0, -40.0):
        emf = np.sqrt(8 * 50 * 1e-3 * 10 ** (pin / 10))
        x = record(time, [(TONES["f1"][0], emf, 0.0), (TONES["f2"][0], emf, 0.0)]) - 0.35
        found = twotone.amplitudes(time, a1 * x + a3 * x ** 3, TONES)
        powers_in.append(twotone.available_dbm(emf))
        fundamental.append(twotone.delivered_dbm(found["f1"]))
        third.append(twotone.delivered_dbm(found["low"]))
    slopes, iip3 = twotone.extrapolate(powers_in, fundamental, third)
    assert slopes["fundamental"] == pytest.approx(1, abs=2e-3)
    assert slopes["third"] == pytest.approx(3, abs=2e-3)
    assert iip3 == pytest.approx(iip3_dbm(a1, a3, gain=1), abs=0.01)


def test_intercept_of_two_known_lines():
    # y = x + 10 and y = 3 x - 20 meet at x = 15
    assert twotone.intercept((1.0, 10.0), (3.0, -20.0)) == pytest.approx(15.0)
    assert twotone.intercept((3.0, -20.0), (1.0, 10.0)) == pytest.approx(15.0)
    with pytest.raises(MeasurementError, match="parallel"):
        twotone.intercept((1.0, 10.0), (1.0, -20.0))


def test_extrapolated_lines_meet_at_iip3():
    # Gain 12 dB and IIP3 -5 dBm: IM3 = Pin + 12 - 2 (-5 - Pin) = 3 Pin + 22
    pin = np.array([-40.0, -35.0, -30.0])
    slopes, iip3 = twotone.extrapolate(pin, pin + 12, 3 * pin + 22)
    assert slopes == pytest.approx({"fundamental": 1.0, "third": 3.0})
    assert iip3 == pytest.approx(-5.0)


@pytest.mark.parametrize("fundamental, third, message", [
    ([-28.0, -23.0, -19.0], [-98.0, -83.0, -68.0], "fundamental slope"),
    ([-28.0, -23.0, -18.0], [-98.0, -88.0, -78.0], "third slope"),
    ([-28.0, -23.0, -18.0], [-98.0, np.nan, -68.0], "nan"),
])
def test_slopes_off_the_small_signal_lines_fail(fundamental, third, message):
    with pytest.raises(MeasurementError, match=message):
        twotone.extrapolate([-40.0, -35.0, -30.0], fundamental, third)


@pytest.mark.parametrize("sides", [
    {"low": -4.0, "high": -6.5},
    {"high": -6.5, "low": -4.0},
    {"low": -6.5, "high": -4.0},
])
def test_worst_side_in_both_orders(sides):
    name, value = twotone.worst_side(sides)
    assert value == -6.5 and sides[name] == -6.5


def test_point_iip3_on_each_side():
    powers = {"pin": -30.0, "pin_f2": -30.0, "f1": -18.0, "f2": -18.5, "low": -68.0, "high": -66.5}
    assert twotone.point_iip3(powers) == pytest.approx({"low": -5.0, "high": -6.0})


def test_short_record_fails():
    time = uneven_time(start=110e-9)
    with pytest.raises(MeasurementError, match="spans 30.000 ns"):
        twotone.amplitudes(time, record(time, two_tone_parts(0.04, 2e-5, 2e-5)), TONES)


def test_garbled_record_fails():
    time = uneven_time()
    values = record(time, two_tone_parts(0.04, 2e-5, 2e-5))
    values[500] = np.nan
    with pytest.raises(MeasurementError, match="nan"):
        twotone.amplitudes(time, values, TONES)
    with pytest.raises(MeasurementError):
        twotone.amplitudes(time[::-1], values[::-1], TONES)
    with pytest.raises(MeasurementError):
        twotone.amplitudes(time, values[:-1], TONES)


def test_run_folder_is_read(tmp_path):
    # Tones of -30 and -33 dBm available, 0.1 V and 0.1 mV at the output
    time = uneven_time()
    emf = np.sqrt(8 * 50 * 1e-3 * 10 ** (-3.0))
    source = record(time, [(TONES["f1"][0], emf, 0.0), (TONES["f2"][0], emf / np.sqrt(2), 0.0)]) - 0.35
    output = record(time, two_tone_parts(0.1, 1e-4, 1e-4)) - 0.35
    write_wrdata(tmp_path / "twotone.txt", "time", time, {"v(src)": source, "v(rfout)": output})
    powers = twotone.point_powers(tmp_path, TONES)
    assert powers["pin"] == pytest.approx(-30.0, abs=1e-3)
    assert powers["pin_f2"] == pytest.approx(-33.01, abs=1e-3)
    assert powers["f1"] == pytest.approx(-10.0, abs=1e-3)
    assert powers["low"] == pytest.approx(-70.0, abs=0.01)


@pytest.mark.parametrize("case", ["twotone_cut.txt", "twotone_garbled.txt", "twotone_no_output.txt",
                                  "twotone_short.txt"])
def test_broken_run_files_fail(tmp_path, case):
    (tmp_path / "twotone.txt").write_text((CASES / case).read_text())
    with pytest.raises(MeasurementError):
        twotone.point_powers(tmp_path, TONES)


def test_missing_run_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="does not exist"):
        twotone.point_powers(tmp_path, TONES)


def test_model_figures_are_read(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\niip3,tt,-3.5,dBm,extracted\nnf_db,tt,2.1,dB,extracted\n"
                    "iip3,ss_hot,-4.25,dBm,extracted\n")
    assert twotone.read_model(path, ["tt", "ss_hot"]) == {"tt": -3.5, "ss_hot": -4.25}
    with pytest.raises(MeasurementError, match="no iip3 at ss_cold"):
        twotone.read_model(path, ["tt", "ss_cold"])
    path.write_text("row,where,value,unit,netlist\niip3,tt,low,dBm,extracted\n")
    with pytest.raises(MeasurementError, match="not a number"):
        twotone.read_model(path, ["tt"])
