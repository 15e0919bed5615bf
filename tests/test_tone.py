"""Tests of the tone amplitude and gain"""

import numpy as np
import pytest

from hemla.ngspice import MeasurementError
from hemla.tone import tone_amplitude, transducer_gain_db

F0 = 5.25e9


def uneven_time(points_per_cycle, stop, seed=1):
    # Steps spread 30 % either side of the mean
    rng = np.random.default_rng(seed)
    count = int(stop * F0 * points_per_cycle * 1.5)
    steps = (1 + 0.6 * (rng.random(count) - 0.5)) / (F0 * points_per_cycle)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def test_amplitude_and_phase_on_uneven_steps():
    time = uneven_time(40, 20e-9)
    values = 0.3 + 0.0123 * np.cos(2 * np.pi * F0 * time + 0.7) + 0.004 * np.cos(4 * np.pi * F0 * time)
    amplitude = tone_amplitude(time, values, F0, cycles=40)
    assert 20 * np.log10(abs(amplitude) / 0.0123) == pytest.approx(0, abs=0.001)
    assert np.angle(amplitude) == pytest.approx(0.7, abs=1e-3)


def test_ten_db_gain():
    # out = 3.1623 x src / 2 on a 50 ohm load: Pout / Pavail = 4 |out / src|^2
    time = uneven_time(40, 20e-9, seed=2)
    source = 0.01 * np.sin(2 * np.pi * F0 * time)
    output = 0.01 * np.sqrt(10) / 2 * np.sin(2 * np.pi * F0 * time - 1.2)
    gain = transducer_gain_db(tone_amplitude(time, source), tone_amplitude(time, output))
    assert gain == pytest.approx(10.0, abs=0.01)

    # Half the output reads 6 dB less
    half = transducer_gain_db(tone_amplitude(time, source), tone_amplitude(time, output / 2))
    assert half == pytest.approx(10.0 - 6.0206, abs=0.01)


def test_other_frequency():
    time = uneven_time(40, 20e-9)
    values = 0.02 * np.cos(2 * np.pi * 5.8e9 * time)
    assert abs(tone_amplitude(time, values, 5.8e9, cycles=40)) == pytest.approx(0.02, rel=1e-3)


def test_short_record_fails():
    time = uneven_time(40, 5e-9)
    values = np.sin(2 * np.pi * F0 * time)
    assert abs(tone_amplitude(time, values, cycles=26)) == pytest.approx(1, rel=1e-3)
    with pytest.raises(MeasurementError, match="holds 26 whole cycles, 40 asked"):
        tone_amplitude(time, values, cycles=40)


def test_silent_output_fails():
    with pytest.raises(MeasurementError, match="output amplitude is zero"):
        transducer_gain_db(0.01, 0)
