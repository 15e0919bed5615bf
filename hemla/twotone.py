"""Two-tone IIP3 of the whole amplifier"""

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from hemla import runner, sizing, values
from hemla.ngspice import MeasurementError, read_wrdata
from hemla.tone import tone_amplitude

DECK = runner.ROOT / "benches" / "twotone.sp"
TONES = (5.225e9, 5.275e9)
BAND = (5.15e9, 5.35e9)
WINDOW = 40e-9
SETTLE = 100e-9
CORNERS = "tt,ss_hot,ss_cold"
# From -35 dBm a tone, IM3 stands clear of the simulator's own error. From -25 dBm up, fifth-order terms show
POWERS = "-35,-32.5,-30,-27.5,-25"
# Largest distance of the fitted slopes from 1 and 3
SLOPE_TOLERANCE = {"fundamental": 0.05, "third": 0.15}
# Largest move of a point's IIP3 when the settling time is lengthened
SETTLING_TOLERANCE = 0.1


def plan(f1, f2, window=WINDOW, band=BAND):
    """Frequency and whole cycles in the window of both tones and both third-order products."""
    frequencies = {"f1": f1, "f2": f2, "low": 2 * f1 - f2, "high": 2 * f2 - f1}
    found = {}
    for name, frequency in frequencies.items():
        if not band[0] <= frequency <= band[1]:
            raise MeasurementError(f"{name} at {frequency / 1e9:g} GHz lies outside "
                                   f"{band[0] / 1e9:g} to {band[1] / 1e9:g} GHz")
        cycles = window * frequency
        if abs(cycles - round(cycles)) > 1e-6:
            raise MeasurementError(f"{name} at {frequency / 1e9:g} GHz has {cycles:.4f} cycles in "
                                   f"{window * 1e9:g} ns, not a whole number")
        found[name] = (frequency, int(round(cycles)))
    return found


def amplitudes(time, values, tones, window=WINDOW):
    """Magnitude of each planned frequency over the record's last window."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1:
        raise MeasurementError("the record needs one column of times and as many values")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasurementError("the record holds nan or inf")
    if time.size < 4 or time[-1] - time[0] < window * (1 - 1e-9):
        raise MeasurementError(f"the record spans {(time[-1] - time[0]) * 1e9 if time.size else 0:.3f} ns, "
                               f"the window {window * 1e9:g} ns")
    return {name: abs(tone_amplitude(time, values, frequency, cycles)) for name, (frequency, cycles) in tones.items()}


def delivered_dbm(amplitude, load_ohm=50.0):
    """Power of a tone of this peak amplitude in a load."""
    if not amplitude > 0:
        raise MeasurementError(f"the tone's amplitude {amplitude!r} V is not positive")
    return float(10 * np.log10(amplitude ** 2 / (2 * load_ohm) / 1e-3))


def available_dbm(emf, source_ohm=50.0):
    """Power available from a source of this peak EMF."""
    if not emf > 0:
        raise MeasurementError(f"the source amplitude {emf!r} V is not positive")
    return float(10 * np.log10(emf ** 2 / (8 * source_ohm) / 1e-3))


def fit_line(x, y):
    """(slope, offset) of the least-squares line through the points."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1 or x.size < 2:
        raise MeasurementError("a line needs at least two points, with as many x as y")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasurementError("the points hold nan or inf")
    if np.ptp(x) == 0:
        raise MeasurementError("the points share one x")
    slope, offset = np.polyfit(x, y, 1)
    return float(slope), float(offset)


def intercept(first, second):
    """x where two lines, each (slope, offset), meet."""
    if first[0] == second[0]:
        raise MeasurementError("the lines are parallel")
    return (second[1] - first[1]) / (first[0] - second[0])


def extrapolate(powers_in, fundamental, third):
    """Fitted slopes and IIP3, where lines of slope 1 and 3 through the points meet.

    Fails when a fitted slope lies further from 1 or 3 than the tolerance, since such points are outside the
    small-signal region or in the simulation's noise floor.
    """
    powers_in = np.asarray(powers_in, dtype=float)
    slopes = {"fundamental": fit_line(powers_in, fundamental)[0], "third": fit_line(powers_in, third)[0]}
    for name, ideal in (("fundamental", 1), ("third", 3)):
        if abs(slopes[name] - ideal) > SLOPE_TOLERANCE[name]:
            raise MeasurementError(f"the {name} slope is {slopes[name]:.3f}, "
                                   f"not within {SLOPE_TOLERANCE[name]} of {ideal}")
    lines = [(ideal, float(np.mean(np.asarray(found, dtype=float) - ideal * powers_in)))
             for ideal, found in ((1, fundamental), (3, third))]
    return slopes, intercept(*lines)


def worst_side(sides):
    """(name, IIP3) of the side with the lower IIP3."""
    if not sides:
        raise MeasurementError("no side to compare")
    name = min(sides, key=sides.get)
    return name, sides[name]


def point_powers(folder, tones, window=WINDOW):
    """Available power per tone and output powers of the tones and products in one run folder."""
    record = read_wrdata(Path(folder) / "twotone.txt", ["v(src)", "v(rfout)"])
    source = amplitudes(record["time"], record["v(src)"], {name: tones[name] for name in ("f1", "f2")}, window)
    output = amplitudes(record["time"], record["v(rfout)"], tones, window)
    found = {"pin": available_dbm(source["f1"]), "pin_f2": available_dbm(source["f2"])}
    return found | {name: delivered_dbm(amplitude) for name, amplitude in output.items()}


def point_iip3(powers):
    """IIP3 of one point on each side: the tone beside the product against it."""
    return {"low": powers["pin"] + (powers["f1"] - powers["low"]) / 2,
            "high": powers["pin_f2"] + (powers["f2"] - powers["high"]) / 2}


def read_model(path, corners):
    """The model's IIP3 at each corner from a values.csv of signoff sim."""
    table = values.read_values(path, ["iip3"])
    missing = [corner for corner in corners if "iip3" not in table.get(corner, {})]
    if missing:
        raise MeasurementError(f"{path} holds no iip3 at {', '.join(missing)}")
    return {corner: table[corner]["iip3"] for corner in corners}


def simulate(folder, corner, netlist, tones, pin, settle):
    """Run the two-tone deck at one corner, power and settling time; return its powers and the run's seconds."""
    # Include the extracted core ahead of cells/lna.sp, since ngspice keeps a subcircuit's first definition
    body = f".include {Path(netlist).resolve()}\n" + runner.body_of(DECK)
    params = (("f1", tones["f1"][0]), ("f2", tones["f2"][0]), ("pin", pin), ("settle", settle), ("window", WINDOW))
    started = time.monotonic()
    runner.run(folder, "two tones", body, corner, params=params)
    seconds = time.monotonic() - started

    # Check the source against the power asked
    found = point_powers(folder, tones)
    if abs(found["pin"] - pin) > 0.05 or abs(found["pin_f2"] - pin) > 0.05:
        raise MeasurementError(f"{folder}: the source gives {found['pin']:.2f} and {found['pin_f2']:.2f} dBm, "
                               f"{pin:g} dBm asked")
    return found, seconds


def numbers(text, what):
    try:
        found = [float(word) for word in text.split(",")]
    except ValueError:
        raise MeasurementError(f"{what} must be numbers with commas between them, not {text!r}") from None
    if not all(np.isfinite(found)):
        raise MeasurementError(f"{what} must be finite, not {text!r}")
    return found


def report_corner(name, corner, points, settle, recheck):
    """Print one corner's points, slopes, IIP3 and settling check; return the worst side's IIP3."""
    print(f"Corner {name}: {corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C")
    print(f"  {'Pin dBm':>8} {'Pout f1':>8} {'Pout f2':>8} {'IM3 low':>8} {'IM3 high':>8} {'IIP3 low':>9} "
          f"{'IIP3 high':>9} {'run s':>6}")
    for powers, seconds in points:
        sides = point_iip3(powers)
        print(f"  {powers['pin']:8.2f} {powers['f1']:8.2f} {powers['f2']:8.2f} {powers['low']:8.2f} "
              f"{powers['high']:8.2f} {sides['low']:9.2f} {sides['high']:9.2f} {seconds:6.0f}")

    # Fit both sides
    pin = [powers["pin"] for powers, _ in points]
    fundamental = {"low": [powers["f1"] for powers, _ in points], "high": [powers["f2"] for powers, _ in points]}
    found = {}
    for side in ("low", "high"):
        slopes, iip3 = extrapolate(pin, fundamental[side], [powers[side] for powers, _ in points])
        found[side] = iip3
        print(f"  {side:4s} side: slope {slopes['fundamental']:.3f} of the fundamental, {slopes['third']:.3f} of IM3, "
              f"IIP3 {iip3:.2f} dBm")
    side, worst = worst_side(found)

    # Compare with a longer settling time
    (powers, _), (longer, seconds, longer_settle) = recheck
    before, after = point_iip3(powers), point_iip3(longer)
    moves = {key: after[key] - before[key] for key in before}
    print(f"  Settling {longer_settle * 1e9:g} ns against {settle * 1e9:g} ns at {powers['pin']:.2f} dBm "
          f"({seconds:.0f} s): Pout f1 {longer['f1'] - powers['f1']:+.3f} dB, "
          f"IM3 low {longer['low'] - powers['low']:+.3f} dB, IM3 high {longer['high'] - powers['high']:+.3f} dB, "
          f"point IIP3 {moves['low']:+.3f} and {moves['high']:+.3f} dB")
    if max(abs(move) for move in moves.values()) > SETTLING_TOLERANCE:
        raise MeasurementError(f"{name}: a point's IIP3 moves by more than {SETTLING_TOLERANCE} dB "
                               "with the longer settling time")
    print(f"  IIP3 {worst:.2f} dBm ({side} side)", flush=True)
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description="Two-tone IIP3 of the whole amplifier on the extracted core")
    parser.add_argument("model", nargs="?", help="values.csv of signoff sim model at the same corners")
    parser.add_argument("--corners", default=CORNERS)
    parser.add_argument("--powers", default=POWERS,
                        help="available power per tone in dBm, given as --powers=-35,-30,-25")
    parser.add_argument("--settle", type=float, default=SETTLE * 1e9, help="settling time ahead of the window in ns")
    parser.add_argument("--recheck", type=float, help="longer settling time in ns, run at the highest power "
                        "(default: 2.5 times --settle)")
    parser.add_argument("--folder", default="build/twotone")
    parser.add_argument("--jobs", type=int, default=2, help="transients at once, one ngspice thread each")
    args = parser.parse_args(argv)
    try:
        if args.jobs < 1:
            raise MeasurementError(f"--jobs must be at least 1, not {args.jobs}")
        known = runner.corners()
        names = args.corners.split(",")
        unknown = [name for name in names if name not in known]
        if unknown:
            raise MeasurementError(f"unknown corner {', '.join(unknown)}; known: {', '.join(known)}")
        powers = sorted(numbers(args.powers, "input powers in dBm"))
        if len(powers) < 3:
            raise MeasurementError("at least three input powers are needed to check the slopes")
        settle = args.settle * 1e-9
        longer = (args.recheck or 2.5 * args.settle) * 1e-9
        if not 0 < settle < longer:
            raise MeasurementError("the settling time must be positive and the recheck's longer")
        tones = plan(*TONES)
        model = read_model(args.model, names) if args.model else None

        # Extract the drawn core
        folder = Path(args.folder).resolve()
        netlist = sizing.extract_core(folder / "extracted")
        print(f"Two tones at {TONES[0] / 1e9:g} and {TONES[1] / 1e9:g} GHz, third-order products at "
              f"{tones['low'][0] / 1e9:g} and {tones['high'][0] / 1e9:g} GHz; extracted core {netlist}")
        print(f"DFT over the last {WINDOW * 1e9:g} ns after {args.settle:g} ns of settling; Pout into 50 ohm, "
              f"Pin available per tone; IIP3 where lines of slope 1 and 3 through the points meet", flush=True)

        # Run every point, then recheck the settling at the highest power
        # The recheck uses the highest power because its IM3 stands furthest above the simulator's own error.
        highest = powers[-1]
        jobs = [(name, pin, settle) for name in names for pin in powers] + [(name, highest, longer) for name in names]

        def run(job):
            name, pin, wait = job
            place = folder / name / f"pin{pin:g}_settle{wait * 1e9:g}ns"
            result = simulate(place, known[name], netlist, tones, pin, wait)
            print(f"  done: {name} at {pin:g} dBm, {wait * 1e9:g} ns settling, {result[1]:.0f} s", flush=True)
            return result

        # Drop the queued runs on the first failure instead of waiting for them
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            futures = [pool.submit(run, job) for job in jobs]
            try:
                results = {job: future.result() for job, future in zip(jobs, futures)}
            except BaseException:
                for future in futures:
                    future.cancel()
                raise

        # Report each corner
        found = {}
        for name in names:
            points = [results[(name, pin, settle)] for pin in powers]
            recheck = (results[(name, highest, settle)], (*results[(name, highest, longer)], longer))
            found[name] = report_corner(name, known[name], points, settle, recheck)
    except (runner.SimulationError, MeasurementError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1

    # Compare with the model
    if model:
        print(f"{'corner':8s} {'two-tone dBm':>12} {'model dBm':>10} {'model - two-tone dB':>20}")
        for name in names:
            print(f"{name:8s} {found[name]:12.2f} {model[name]:10.2f} {model[name] - found[name]:+20.2f}")
    else:
        print(f"{'corner':8s} {'two-tone dBm':>12}")
        for name in names:
            print(f"{name:8s} {found[name]:12.2f}")
        print("model: not given")
    lowest = min(found, key=found.get)
    print(f"Lowest two-tone IIP3: {lowest} at {found[lowest]:.2f} dBm")
    return 0


if __name__ == "__main__":
    sys.exit(main())
