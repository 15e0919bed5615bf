"""Bench figures from ngspice output"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from hemla import noise, sparams, tone
from hemla.ngspice import MeasurementError, read_wrdata

BAND = (5.15e9, 5.35e9)
# The input is shared with the second band, so S11 is also read up to its top edge
INPUT_SPAN = (5.15e9, 5.825e9)
SWEEP = (0.1e9, 40e9)
# Stability windows: the specification's 0.1 to 20 GHz, mu where S21 is above 0 dB, and the octave above
WIDE = (0.1e9, 20e9)
GAIN = (3e9, 20e9)
HIGH = (20e9, 40e9)
S_NAMES = ("s_1_1", "s_2_1", "s_1_2", "s_2_2")


def in_band(data, band=BAND):
    frequency = data["frequency"]
    sparams.check_span(frequency, *band)
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    return {name: vector[inside] for name, vector in data.items()}


def stability(wide, span, prefix):
    """K, |Delta| and mu of the sweep's points that cover span, with the names prefix + k_min and so on."""
    part = {name: vector[sparams.covering(wide["frequency"], *span)] for name, vector in wide.items()}
    frequency, s = part["frequency"], [part[name] for name in S_NAMES]
    k_min, k_at, delta_max, delta_at = sparams.stability(frequency, *s)
    mu_min, mu_at = sparams.mu_lowest(frequency, *s)
    return {f"{prefix}k_min": (k_min, k_at), f"{prefix}delta_max": (delta_max, delta_at),
            f"{prefix}mu_min": (mu_min, mu_at)}


def sp(folder):
    sweep = read_wrdata(folder / "sp_band.txt", S_NAMES)
    band = in_band(sweep)
    upper = in_band(sweep, INPUT_SPAN)
    wide = read_wrdata(folder / "sp_wide.txt", S_NAMES)

    # Pick the band's worst
    frequency = band["frequency"]
    s21, s21_at = sparams.lowest(frequency, sparams.db(band["s_2_1"]))
    s11, s11_at = sparams.highest(frequency, sparams.db(band["s_1_1"]))
    s22, s22_at = sparams.highest(frequency, sparams.db(band["s_2_2"]))
    s11_upper, s11_upper_at = sparams.highest(upper["frequency"], sparams.db(upper["s_1_1"]))

    # Check stability across the wide sweep, in steps under 1 %
    sparams.check_span(wide["frequency"], *SWEEP, shortfall=1.01)
    sparams.check_steps(wide["frequency"])
    found = {"s21_min_db": (s21, s21_at), "s11_max_db": (s11, s11_at), "s22_max_db": (s22, s22_at),
             "s11_5g825_max_db": (s11_upper, s11_upper_at)}
    found.update(stability(wide, WIDE, ""))
    found["mu_3g_min"] = stability(wide, GAIN, "")["mu_min"]
    high = stability(wide, HIGH, "")
    found["k_40g_min"], found["mu_40g_min"] = high["k_min"], high["mu_min"]

    # Each figure, then where it occurs
    return ([(name, value) for name, (value, _) in found.items()]
            + [(name.removesuffix("_db") + "_ghz", at / 1e9) for name, (_, at) in found.items()])


def noise_bench(folder):
    data = read_wrdata(folder / "noise.txt", ["inoise_spectrum"])
    figure = noise.noise_figure_db(data["inoise_spectrum"])
    return [(name, noise.at_frequency(data["frequency"], figure, frequency))
            for name, frequency in (("nf_db", 5.25e9), ("nf_5g15_db", 5.15e9), ("nf_5g35_db", 5.35e9))]


def drift(folder):
    cold = in_band(read_wrdata(folder / "drift_cold.txt", ["s_2_1"]))
    hot = in_band(read_wrdata(folder / "drift_hot.txt", ["s_2_1"]))

    # Pair the two sweeps point by point
    frequency = cold["frequency"]
    if frequency.size != hot["frequency"].size or np.any(
            np.abs(hot["frequency"] - frequency) > 1e-9 * frequency):
        raise MeasurementError("drift_cold.txt and drift_hot.txt do not hold the same frequencies")

    change = np.abs(sparams.db(hot["s_2_1"]) - sparams.db(cold["s_2_1"]))
    largest, at = sparams.highest(frequency, change)
    return [("s21_drift_db", largest), ("s21_drift_ghz", at / 1e9)]


def tone_bench(folder, frequency, cycles):
    data = read_wrdata(folder / "tone.txt", ["v(src)", "v(out)"])
    source = tone.tone_amplitude(data["time"], data["v(src)"], frequency, cycles)
    output = tone.tone_amplitude(data["time"], data["v(out)"], frequency, cycles)
    return [("gain_db", tone.transducer_gain_db(source, output))]


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MeasurementError(message)


def main(argv=None):
    parser = Parser(prog="python3 -m hemla.post", description="Print a bench's figures as 'name = number'.")
    parser.add_argument("bench", choices=["sp", "noise", "drift", "tone"])
    parser.add_argument("folder", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--frequency", type=float, default=5.25e9, help="tone frequency in Hz (tone only)")
    parser.add_argument("--cycles", type=int, default=40, help="whole cycles at the end of the record (tone only)")
    try:
        arguments = parser.parse_args(argv)
        folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasurementError("no run folder: give one or set SIGNOFF_DIR")
        folder = Path(folder)
        if not folder.is_dir():
            raise MeasurementError(f"{folder} is not a folder")

        if arguments.bench == "sp":
            figures = sp(folder)
        elif arguments.bench == "noise":
            figures = noise_bench(folder)
        elif arguments.bench == "drift":
            figures = drift(folder)
        else:
            figures = tone_bench(folder, arguments.frequency, arguments.cycles)

        # Print nothing unless every figure is a number
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasurementError(f"{name} is {value}")
    except MeasurementError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"Error: {type(error).__name__}: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {float(value):.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
