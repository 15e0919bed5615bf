"""Tests of the two-tone measurement"""

import numpy as np
import pytest

from conftest import CASES, write_wrdata
from hemla import runner, twotone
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


def test_phasors_of_two_tones_and_their_products():
    # Products 66 and 60 dB below the tones, beside a beat, a second and a third harmonic
    time = uneven_time()
    found = twotone.phasors(time, record(time, two_tone_parts(0.04, 2e-5, 4e-5)), TONES)
    assert found["f1"] == pytest.approx(0.04 * np.exp(0.3j), rel=1e-5)
    assert found["f2"] == pytest.approx(0.04 * np.exp(-1.1j), rel=1e-5)
    assert 20 * np.log10(abs(found["low"]) / 2e-5) == pytest.approx(0, abs=0.01)
    assert 20 * np.log10(abs(found["high"]) / 4e-5) == pytest.approx(0, abs=0.01)
    assert np.angle(found["low"]) == pytest.approx(2.0, abs=1e-3)
    assert np.angle(found["high"]) == pytest.approx(0.4, abs=1e-3)


def test_powers_into_50_ohm():
    # 0.1 V peak into 50 ohm is 0.1 mW; 0.02 V EMF from 50 ohm is 1 uW available
    assert twotone.delivered_dbm(0.1) == pytest.approx(-10.0)
    assert twotone.available_dbm(0.02) == pytest.approx(-30.0)
    for function in (twotone.delivered_dbm, twotone.available_dbm):
        with pytest.raises(MeasurementError):
            function(0.0)


def emf_of(pin):
    return np.sqrt(8 * 50 * 1e-3 * 10 ** (pin / 10))


# A memory of complex coefficients: gain, its compression, and the products' cubic and quintic terms
GAIN, COMPRESSION = 3.9 * np.exp(0.4j), -40 * np.exp(0.9j)
CUBIC, QUINTIC = 80 * np.exp(2.1j), 2.5e4 * np.exp(-0.7j)
POWERS = [-40.0, -37.0, -34.0, -31.0, -28.0, -25.0]


def synthetic_point(pin, seed, cubic=CUBIC, quintic=QUINTIC, seventh=0.0, error=0.0):
    """Source and output phasors at one power, the tones at phases drawn from seed."""
    rng = np.random.default_rng(seed)
    first, second = np.exp(2j * np.pi * rng.random(2))
    amplitude = emf_of(pin)
    product = cubic * amplitude ** 3 + quintic * amplitude ** 5 + seventh * amplitude ** 7
    tone = GAIN * amplitude + COMPRESSION * amplitude ** 3
    return {"source": {"f1": amplitude * first, "f2": amplitude * second},
            "output": {"f1": tone * first, "f2": tone * second,
                       "low": (product + error) * first ** 2 * np.conj(second),
                       "high": (product - error) * second ** 2 * np.conj(first)}}


def side_inputs(points):
    phasors = [twotone.referred(point["source"], point["output"]) for point in points]
    return ([abs(point["source"]["f1"]) for point in points], [phasor["f1"] for phasor in phasors],
            [phasor["low"] for phasor in phasors])


KNOWN_IIP3 = twotone.available_dbm(np.sqrt(abs(GAIN) / abs(CUBIC)))


def test_referred_phasors_take_out_the_tone_phases():
    points = [synthetic_point(-30.0, seed) for seed in (1, 2)]
    for point in points:
        phasor = twotone.referred(point["source"], point["output"])
        amplitude = emf_of(-30.0)
        assert phasor["f2"] == pytest.approx(GAIN * amplitude + COMPRESSION * amplitude ** 3, rel=1e-12)
        assert phasor["low"] == pytest.approx(CUBIC * amplitude ** 3 + QUINTIC * amplitude ** 5, rel=1e-12)
        assert phasor["high"] == pytest.approx(phasor["low"], rel=1e-12)
    with pytest.raises(MeasurementError, match="missing"):
        twotone.referred({"f1": 0.1, "f2": 0.0}, points[0]["output"])


def test_phasor_fit_returns_the_cubic_term():
    # The quintic term is 0.36 of the cubic one at the top, so a point's own IIP3 is off by 1.3 dB there
    amplitudes, fundamentals, products = side_inputs([synthetic_point(pin, seed) for seed, pin in enumerate(POWERS)])
    fit = twotone.fit_side(amplitudes, fundamentals, products, [-200.0] * len(POWERS))
    assert fit.unmet is None and fit.kept == [True] * len(POWERS)
    assert fit.cubic == pytest.approx(CUBIC, rel=1e-9)
    assert fit.quintic == pytest.approx(QUINTIC, rel=1e-6)
    assert fit.gain == pytest.approx(GAIN, rel=1e-9)
    assert fit.residual < 1e-9
    assert fit.iip3 == pytest.approx(KNOWN_IIP3, abs=1e-6)
    top = twotone.delivered_dbm(abs(fundamentals[-1])) - twotone.delivered_dbm(abs(products[-1]))
    assert abs(POWERS[-1] + top / 2 - KNOWN_IIP3) > 1.0


@pytest.mark.parametrize("cubic, quintic", [(2 * CUBIC, QUINTIC), (CUBIC, -QUINTIC), (-CUBIC, QUINTIC)])
def test_phasor_fit_tells_a_factor_of_two_or_a_sign(cubic, quintic):
    points = [synthetic_point(pin, seed, cubic, quintic) for seed, pin in enumerate(POWERS)]
    fit = twotone.fit_side(*side_inputs(points), [-200.0] * len(POWERS))
    assert fit.cubic == pytest.approx(cubic, rel=1e-9)
    assert fit.quintic == pytest.approx(quintic, rel=1e-6)
    assert fit.iip3 == pytest.approx(KNOWN_IIP3 - (3.0103 if abs(cubic) > abs(CUBIC) else 0), abs=1e-3)


@pytest.mark.parametrize("a5", [0.0, 4500.0, -4500.0])
def test_memoryless_cubic_plus_quintic_gives_the_cubic_intercept(a5):
    # y = a1 x + a3 x^3 + a5 x^5 of the EMF itself, so IIP3 is the memoryless one at a gain of 1 (-6.5 dBm)
    a1, a3 = 4.0, -60.0
    time = uneven_time()
    amplitudes, fundamentals, products = [], [], []
    for pin in POWERS:
        parts = [(TONES["f1"][0], emf_of(pin), 0.3), (TONES["f2"][0], emf_of(pin), -1.1)]
        x = record(time, parts) - 0.35
        source = twotone.phasors(time, x, {name: TONES[name] for name in ("f1", "f2")})
        output = twotone.phasors(time, a1 * x + a3 * x ** 3 + a5 * x ** 5, TONES)
        phasor = twotone.referred(source, output)
        amplitudes.append(abs(source["f1"]))
        fundamentals.append(phasor["f1"])
        products.append(phasor["low"])
    fit = twotone.fit_side(amplitudes, fundamentals, products, [-200.0] * len(POWERS))
    assert fit.unmet is None
    assert fit.iip3 == pytest.approx(iip3_dbm(a1, a3, gain=1), abs=0.02)
    assert fit.cubic == pytest.approx(0.75 * a3, rel=2e-3)
    assert fit.quintic.real == pytest.approx(25 / 8 * a5, abs=0.02 * 25 / 8 * 4500)


def test_points_below_the_floor_are_dropped():
    # The lowest two points are garbled but stand 19.99 and 5 dB above their floors; the third stands exactly 20 dB
    points = [synthetic_point(pin, seed) for seed, pin in enumerate(POWERS)]
    amplitudes, fundamentals, products = side_inputs(points)
    products[0] *= 3 * np.exp(1j)
    products[1] *= -0.5
    levels = [twotone.delivered_dbm(abs(product)) for product in products]
    floors = [levels[0] - 19.99, levels[1] - 5, levels[2] - 20] + [level - 40 for level in levels[3:]]
    fit = twotone.fit_side(amplitudes, fundamentals, products, floors)
    assert fit.kept == [False, False, True, True, True, True]
    assert fit.iip3 == pytest.approx(KNOWN_IIP3, abs=1e-6)
    assert fit.residual < 1e-9


def test_too_few_points_above_the_floor_leave_the_side_unmet():
    amplitudes, fundamentals, products = side_inputs([synthetic_point(pin, seed) for seed, pin in enumerate(POWERS)])
    floors = [twotone.delivered_dbm(abs(product)) - 10 for product in products[:-2]] + [-200.0, -200.0]
    fit = twotone.fit_side(amplitudes, fundamentals, products, floors)
    assert fit.unmet == "2 of 6 points stand 20 dB above the floor, 3 are needed"
    assert fit.iip3 is None and fit.cubic is None


def test_a_bad_residual_leaves_the_side_unmet():
    # A seventh-order term as large as the cubic one at the top cannot be told from a and b
    amplitude = emf_of(POWERS[-1])
    seventh = abs(CUBIC) / amplitude ** 4
    points = [synthetic_point(pin, seed, seventh=seventh) for seed, pin in enumerate(POWERS)]
    fit = twotone.fit_side(*side_inputs(points), [-200.0] * len(POWERS))
    assert fit.residual > twotone.WORST_RESIDUAL
    assert fit.iip3 is None and fit.unmet.startswith("the residual")


@pytest.mark.parametrize("amplitudes, phasors, message", [
    ([0.01, 0.02, 0.03], [1e-5, np.nan, 3e-5], "nan"),
    ([0.01, 0.02, 0.03], [1e-5, 2e-5], "as many"),
    ([0.0, 0.02, 0.03], [1e-5, 2e-5, 3e-5], "not positive"),
    ([0.01, 0.02, 0.02], [1e-5, 2e-5, 3e-5], "2 distinct"),
    ([0.01, 0.02, 0.03], [1e-5, 0.0, 3e-5], "zero"),
])
def test_garbled_points_fail_the_fit(amplitudes, phasors, message):
    with pytest.raises(MeasurementError, match=message):
        twotone.fit_odd(amplitudes, phasors, 3)


def test_intercept_of_gain_and_cubic_term():
    # |g| 4 and |a| 45 meet at A = 0.298 V, -6.5 dBm available
    assert twotone.intercept_dbm(4.0, -45.0) == pytest.approx(iip3_dbm(4.0, -60.0, gain=1))
    assert twotone.intercept_dbm(4.0j, 45.0) == pytest.approx(iip3_dbm(4.0, -60.0, gain=1))
    with pytest.raises(MeasurementError, match="unbounded"):
        twotone.intercept_dbm(4.0, 0.0)


def corner_runs(error=1e-9, settling=0.0):
    """runs, floors and recheck of report_corner from the synthetic amplifier; error is the floor run's change."""
    runs = [(synthetic_point(pin, seed), 90.0) for seed, pin in enumerate(POWERS)]
    floors = [(synthetic_point(pin, seed, error=error * emf_of(pin)), 110.0) for seed, pin in enumerate(POWERS)]
    late = synthetic_point(POWERS[-1], 99, cubic=CUBIC * 10 ** (-settling / 10))
    return runs, floors, ((late, 240.0, 250e-9), 100e-9)


CORNER = {"process": "tt", "vdd": 1.2, "temp": 27}


def test_a_corner_reports_its_fit(capsys):
    found = twotone.report_corner("tt", CORNER, POWERS, *corner_runs())
    text = capsys.readouterr().out
    assert found[0] == pytest.approx(KNOWN_IIP3, abs=1e-6)
    assert found[2] == "6/6" and found[3] < 1e-9
    assert f"IIP3 {KNOWN_IIP3:.2f} dBm" in text
    assert text.count("low and high") == 6


@pytest.mark.parametrize("case, message", [
    ("failed run", "1 run failed"),
    ("floor", "low side: 0 of 6 points"),
    ("settling", "moves by more than 0.1 dB"),
])
def test_a_corner_without_a_fit_is_printed_unmet(capsys, case, message):
    runs, floors, recheck = corner_runs(error=1.0 if case == "floor" else 1e-9,
                                        settling=0.5 if case == "settling" else 0.0)
    if case == "failed run":
        runs[2] = runner.SimulationError("ngspice failed in pin-24: Timestep too small")
    assert twotone.report_corner("ss_hot", CORNER, POWERS, runs, floors, recheck) is None
    text = capsys.readouterr().out
    assert "IIP3 unmet" in text and message in text
    # Every point that ran is still printed
    assert sum(line.startswith(f"  {pin:8.2f}") for line in text.splitlines() for pin in POWERS) == 6


@pytest.mark.parametrize("order", [["tt", "ss_hot", "ff_cold"], ["ff_cold", "ss_hot", "tt"]])
def test_summary_names_the_lowest_and_the_unmet(capsys, order):
    results = {"tt": (2.5, "low", "6/6", 0.01), "ss_hot": None, "ff_cold": (1.25, "high", "5/6", 0.02)}
    found = {name: results[name] for name in order}
    model = {"tt": 11.0, "ss_hot": 8.0, "ff_cold": 9.0}
    assert twotone.summary(found, model) == ["ss_hot"]
    text = capsys.readouterr().out
    assert "Lowest two-tone IIP3: ff_cold at 1.25 dBm" in text
    assert "Unmet corners: ss_hot" in text
    assert "+7.75" in text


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
        twotone.phasors(time, record(time, two_tone_parts(0.04, 2e-5, 2e-5)), TONES)


def test_garbled_record_fails():
    time = uneven_time()
    values = record(time, two_tone_parts(0.04, 2e-5, 2e-5))
    values[500] = np.nan
    with pytest.raises(MeasurementError, match="nan"):
        twotone.phasors(time, values, TONES)
    with pytest.raises(MeasurementError):
        twotone.phasors(time[::-1], values[::-1], TONES)
    with pytest.raises(MeasurementError):
        twotone.phasors(time, values[:-1], TONES)


def test_run_folder_is_read(tmp_path):
    # Tones of -30 and -33 dBm available, 0.1 V and 0.1 mV at the output
    time = uneven_time()
    emf = np.sqrt(8 * 50 * 1e-3 * 10 ** (-3.0))
    source = record(time, [(TONES["f1"][0], emf, 0.0), (TONES["f2"][0], emf / np.sqrt(2), 0.0)]) - 0.35
    output = record(time, two_tone_parts(0.1, 1e-4, 1e-4)) - 0.35
    write_wrdata(tmp_path / "twotone.txt", "time", time, {"v(src)": source, "v(rfout)": output})
    powers = twotone.point_powers(twotone.read_point(tmp_path, TONES))
    assert powers["pin"] == pytest.approx(-30.0, abs=1e-3)
    assert powers["pin_f2"] == pytest.approx(-33.01, abs=1e-3)
    assert powers["f1"] == pytest.approx(-10.0, abs=1e-3)
    assert powers["low"] == pytest.approx(-70.0, abs=0.01)


@pytest.mark.parametrize("case", ["twotone_cut.txt", "twotone_garbled.txt", "twotone_no_output.txt",
                                  "twotone_short.txt"])
def test_broken_run_files_fail(tmp_path, case):
    (tmp_path / "twotone.txt").write_text((CASES / case).read_text())
    with pytest.raises(MeasurementError):
        twotone.read_point(tmp_path, TONES)


def test_missing_run_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="does not exist"):
        twotone.read_point(tmp_path, TONES)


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
