"""Touchstone files of the amplifier"""

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hemla import noise, noiseparams, runner, sizing, values
from hemla.ngspice import MeasurementError, read_wrdata
from hemla.post import S_NAMES

REFERENCE_OHM = 50.0
NOISE_FREQUENCIES = (5.15e9, 5.25e9, 5.35e9)
CENTRE = NOISE_FREQUENCIES.index(5.25e9)
TOLERANCE_DB = 0.05
CELL_NOTE = re.compile(r"^\* (\w+)(, extracted by Magic)?\s*$")


@dataclass(frozen=True)
class NoisePoint:
    frequency: float
    parameters: noiseparams.NoiseParameters

    @property
    def gamma_opt(self):
        zopt = self.parameters.zopt
        return (zopt - REFERENCE_OHM) / (zopt + REFERENCE_OHM)


def shown(path):
    """A path as printed: relative to the working folder where it lies inside it."""
    path = Path(path)
    try:
        return path.resolve().relative_to(Path.cwd().resolve())
    except ValueError:
        return path


def _finite(data, what):
    data = np.asarray(data)
    if data.size == 0:
        raise MeasurementError(f"{what}: no values")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{what}: nan or inf")
    return data


def _increasing(frequency, what):
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{what}: the frequencies do not increase")


def write(path, frequency, s11, s21, s12, s22, points=(), comments=()):
    """Write a Touchstone 1.x two-port in RI format with 50 ohm ports, noise parameters after the S-parameters."""
    frequency = _finite(np.asarray(frequency, dtype=float), "S-parameter frequencies")
    _increasing(frequency, "S-parameters")
    if frequency[0] <= 0:
        raise MeasurementError("S-parameters: a frequency is zero or negative")
    matrix = [_finite(np.asarray(s, dtype=complex), f"S{name}") for s, name in ((s11, "11"), (s21, "21"), (s12, "12"), (s22, "22"))]
    if any(s.shape != frequency.shape for s in matrix):
        raise MeasurementError("S-parameters: every vector needs one value per frequency")

    # Check the noise block
    points = list(points)
    if points:
        noise_frequency = _finite([point.frequency for point in points], "noise frequencies")
        _increasing(noise_frequency, "noise parameters")
        # Readers (scikit-rf among them) find the noise block only by the drop in frequency,
        # so it must start below the last S-parameter point, not merely at it
        if not noise_frequency[0] < frequency[-1]:
            raise MeasurementError(f"noise parameters: the first frequency {noise_frequency[0]:.6g} Hz is not below "
                                   f"the last S-parameter frequency {frequency[-1]:.6g} Hz")
        for point in points:
            fields = (point.parameters.fmin, point.parameters.rn, point.parameters.yopt.real, point.parameters.yopt.imag)
            _finite(fields, f"noise parameters at {point.frequency:.6g} Hz")
            if point.parameters.fmin < 1 - 1e-9 or point.parameters.rn <= 0 or abs(point.gamma_opt) >= 1:
                raise MeasurementError(f"noise parameters at {point.frequency:.6g} Hz: Fmin below 1, Rn not positive "
                                       "or |Gamma_opt| not below 1")

    # Write the file
    lines = [f"! {line}" if line else "!" for line in comments]
    lines.append(f"# HZ S RI R {REFERENCE_OHM:g}")
    for index, value in enumerate(frequency):
        numbers = [value] + [part for s in matrix for part in (s[index].real, s[index].imag)]
        lines.append(" ".join(f"{number:.10e}" for number in numbers))
    if points:
        lines.append("! Noise parameters: frequency, NFmin in dB, |Gamma_opt|, angle of Gamma_opt in degrees, Rn / 50 ohm")
        for point in points:
            gamma = point.gamma_opt
            numbers = (point.frequency, point.parameters.nfmin_db, abs(gamma), math.degrees(np.angle(gamma)),
                       point.parameters.rn / REFERENCE_OHM)
            lines.append(" ".join(f"{number:.10e}" for number in numbers))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def amplifier_deck(impedance, extracted):
    """.noise of the whole amplifier at three frequencies from a 290 K source of impedance Zs at the rfin pad."""
    low, high = NOISE_FREQUENCIES[0], NOISE_FREQUENCIES[-1]
    return sizing.amplifier_noise_deck(impedance, extracted, f"lin {len(NOISE_FREQUENCIES)} {low} {high}",
                                       input_pad=True)


def noise_factors(corner, folder, impedance, extracted):
    """F at each noise frequency from one source impedance."""
    folder = Path(folder)
    runner.run(folder, f"amplifier noise at {complex(impedance):g} ohm", amplifier_deck(impedance, extracted), corner)
    data = read_wrdata(folder / "noise.txt", ["inoise_spectrum"])
    factors = [noise.noise_factor(noise.at_frequency(data["frequency"], data["inoise_spectrum"], frequency),
                                  complex(impedance).real)
               for frequency in NOISE_FREQUENCIES]
    return np.array(factors, dtype=float)


def fit_points(impedances, factors):
    """One noise-parameter fit per frequency; factors holds one row per source impedance."""
    factors = np.asarray(factors, dtype=float)
    if factors.shape != (len(impedances), len(NOISE_FREQUENCIES)):
        raise MeasurementError(f"expected {len(impedances)} by {len(NOISE_FREQUENCIES)} noise factors, got {factors.shape}")
    points = []
    for column, frequency in enumerate(NOISE_FREQUENCIES):
        admittance = [1 / sizing.source_impedance(z, frequency) for z in impedances]
        points.append(NoisePoint(frequency, noiseparams.fit(admittance, factors[:, column])))
    return points


def amplifier_noise(corners, folder, extracted, jobs=1):
    """{corner: (noise points, F at 50 ohm per frequency)} of the whole amplifier at rfin."""
    impedances = [complex(z) for z in sizing.SOURCES]
    if impedances[0] != 50:
        raise MeasurementError("the first source impedance must be 50 ohm, which the noise bench uses")
    table = runner.corners()
    runs = [(name, index, z) for name in corners for index, z in enumerate(impedances)]

    def one(run):
        name, index, z = run
        corner = table[name] | {"name": name}
        return noise_factors(corner, Path(folder) / name / f"z{index}", z, extracted)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        found = list(pool.map(one, runs))
    result = {}
    for position, name in enumerate(corners):
        factors = found[position * len(impedances):(position + 1) * len(impedances)]
        result[name] = (fit_points(impedances, factors), factors[0])
        parameters = result[name][0][CENTRE].parameters
        print(f"  {name:8s} at 5.25 GHz: NFmin {parameters.nfmin_db:.2f} dB, Zopt {parameters.zopt.real:.1f}"
              f"{parameters.zopt.imag:+.1f}j ohm, Rn {parameters.rn:.1f} ohm, NF at 50 ohm "
              f"{10 * np.log10(factors[0][CENTRE]):.2f} dB", flush=True)
    return result


def cell_views(folder):
    """{cell: "extracted" or "schematic"} of a signoff run, from the note that signoff puts above each cell in cells.spice."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    lines = path.read_text().splitlines()
    found = {}
    for previous, line in zip(lines, lines[1:]):
        words = line.split()
        note = CELL_NOTE.match(previous)
        if len(words) > 1 and words[0].lower() == ".subckt" and note and note[1] == words[1]:
            found[words[1]] = "extracted" if note[2] else "schematic"
    if "lna_core" not in found:
        raise MeasurementError(f"{path} names no lna_core cell")
    return found


def comment_lines(generator, corner, views, frequency):
    return [
        f"Generated by: {generator}; do not edit.",
        f"Hemla 5 GHz-band LNA on IHP SG13G2, corner {corner['name']}: {corner['process']} process, "
        f"{corner['vdd']:g} V, {corner['temp']:g} C",
        "Two-port between the rfin and rfout pads, pad and ESD capacitance included, vdd through 1 nH and 0.5 ohm",
        f"S-parameters from the sp bench of signoff sim, {frequency[0] / 1e9:.4g} to {frequency[-1] / 1e9:.4g} GHz,",
        "with " + ", ".join(f"{cell} {view}" for cell, view in views.items()),
        "Noise parameters of the whole amplifier at the rfin pad with a 290 K source, fitted at each frequency",
        f"to .noise at {len(sizing.SOURCES)} source impedances, with lna_core extracted and cgm_ref and out_match",
        "from their schematics",
    ]


def write_corner(path, sp_folder, corner, points, generator):
    """The Touchstone file of one corner from its sp_wide.txt and its noise points."""
    views = cell_views(sp_folder)
    if views["lna_core"] != "extracted":
        raise MeasurementError(f"{sp_folder} simulated lna_core from its schematic, but the noise parameters are "
                               "fitted on the extracted core")
    data = read_wrdata(Path(sp_folder) / "sp_wide.txt", S_NAMES)
    write(path, data["frequency"], *(data[name] for name in S_NAMES), points=points,
          comments=comment_lines(generator, corner, views, data["frequency"]))


def check_bench(name, factors, bench_db):
    """The fit's F at 50 ohm and 5.25 GHz must repeat the noise bench's NF at the same corner."""
    fitted_db = 10 * np.log10(factors[CENTRE])
    if abs(fitted_db - bench_db) > TOLERANCE_DB:
        raise MeasurementError(f"{name}: NF at 50 ohm is {fitted_db:.3f} dB in the fit runs but {bench_db:.3f} dB "
                               f"in the noise bench, more than {TOLERANCE_DB} dB apart")
    return fitted_db


def build(run, corners, out, jobs, generator, bench_nf=None):
    """Extract the core, fit the noise parameters and write build/touchstone/hemla_CORNER.s2p for each corner."""
    out = Path(out)
    print(f"Extracting lna_core for the noise-parameter runs into {shown(out / 'extracted')}", flush=True)
    extracted = sizing.extract_core(out / "extracted")
    print(f"Fitting noise parameters at {', '.join(f'{f / 1e9:g}' for f in NOISE_FREQUENCIES)} GHz from "
          f"{len(sizing.SOURCES)} source impedances at {', '.join(corners)}", flush=True)
    found = amplifier_noise(corners, out / "runs", extracted, jobs)
    table = runner.corners()
    written = {}
    for name in corners:
        points, factors = found[name]
        if bench_nf is not None:
            check_bench(name, factors, bench_nf[name])
        path = out / f"hemla_{name}.s2p"
        write_corner(path, Path(run) / "sp" / name, table[name] | {"name": name}, points, generator)
        print(f"Wrote {shown(path)}", flush=True)
        written[name] = (path, points)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a Touchstone file for each corner from a signoff sim run")
    parser.add_argument("--run", default="build/datasheet/spec", help="spec folder of a signoff sim run with the sp bench")
    parser.add_argument("--corner", default=",".join(runner.corners()), help="corners, with commas between them")
    parser.add_argument("--out", default="build/touchstone")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        corners = args.corner.split(",")
        unknown = [name for name in corners if name not in runner.corners()]
        if unknown:
            raise MeasurementError(f"unknown corner {', '.join(unknown)}")
        if args.jobs < 1:
            raise MeasurementError(f"--jobs must be at least 1, not {args.jobs}")
        generator = "python3 -m hemla.touchstone " + " ".join(argv if argv is not None else sys.argv[1:])
        found = values.read_values(Path(args.run) / "values.csv", {"nf"})
        if missing := [name for name in corners if "nf" not in found.get(name, {})]:
            raise MeasurementError(f"{args.run}/values.csv has no nf row at {', '.join(missing)}")
        bench_nf = {name: found[name]["nf"] for name in corners}
        build(args.run, corners, args.out, args.jobs, generator.strip(), bench_nf)
    except (MeasurementError, runner.SimulationError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
