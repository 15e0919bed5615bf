"""Two-tone IIP3 of the whole amplifier"""

import argparse
import resource
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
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
CORNERS = "tt,ss_hot,ss_cold,ff_hot,ff_cold"
# Below -30 dBm IM3 nears the floor at some corners, and at -15 dBm terms above the fifth order spoil the fit
POWERS = "-30,-27,-24,-21,-18"
# The benches run at reltol=1e-4; the floor run of each point repeats it at this reltol
FLOOR_RELTOL = 1e-5
FLOOR_MARGIN_DB = 20.0
# Two complex coefficients leave a residual from three points on
LEAST_POINTS = 3
# A point's misfit may be as large as its floor allows
WORST_RESIDUAL = 10 ** (-FLOOR_MARGIN_DB / 20)
# Largest move of a point's IIP3 when the settling time is lengthened
SETTLING_TOLERANCE = 0.1
SOURCE_TOLERANCE_DB = 0.05
SIDES = {"low": "f1", "high": "f2"}


@dataclass
class SideFit:
    """The fit of one product: which points it used, its coefficients, residual and IIP3, or why it is unmet."""
    kept: list
    gain: complex = None
    cubic: complex = None
    quintic: complex = None
    residual: float = None
    iip3: float = None
    unmet: str = None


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


def phasors(time, values, tones, window=WINDOW):
    """Complex amplitude of each planned frequency over the record's last window."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1:
        raise MeasurementError("the record needs one column of times and as many values")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasurementError("the record holds nan or inf")
    if time.size < 4 or time[-1] - time[0] < window * (1 - 1e-9):
        raise MeasurementError(f"the record spans {(time[-1] - time[0]) * 1e9 if time.size else 0:.3f} ns, "
                               f"the window {window * 1e9:g} ns")
    return {name: tone_amplitude(time, values, frequency, cycles) for name, (frequency, cycles) in tones.items()}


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


def referred(source, output):
    """Output phasors with the tones' phases taken out, so that points at other powers compare.

    Each tone is referred to its own source, the product at 2 f1 - f2 to 2 phi1 - phi2 and the one at 2 f2 - f1 to
    2 phi2 - phi1.
    """
    if not (abs(source["f1"]) > 0 and abs(source["f2"]) > 0):
        raise MeasurementError("a source tone is missing, so the products have no phase reference")
    first, second = source["f1"] / abs(source["f1"]), source["f2"] / abs(source["f2"])
    return {"f1": output["f1"] / first, "f2": output["f2"] / second,
            "low": output["low"] / (first ** 2 * np.conj(second)),
            "high": output["high"] / (second ** 2 * np.conj(first))}


def fit_odd(amplitudes, phasors, order):
    """Complex c and d of c A^order + d A^(order + 2) through the points, and the largest relative misfit."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    phasors = np.asarray(phasors, dtype=complex)
    if amplitudes.shape != phasors.shape or amplitudes.ndim != 1:
        raise MeasurementError("the fit needs as many phasors as amplitudes")
    if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(phasors))):
        raise MeasurementError("the points hold nan or inf")
    if np.any(amplitudes <= 0):
        raise MeasurementError("an amplitude is not positive")
    if np.any(phasors == 0):
        raise MeasurementError("a phasor is zero")
    if np.unique(amplitudes).size < LEAST_POINTS:
        raise MeasurementError(f"the fit has {np.unique(amplitudes).size} distinct amplitudes, "
                               f"{LEAST_POINTS} are needed")

    # Weight each point by its own size, so the lowest tone counts as much as the highest
    ratio = phasors / amplitudes ** order
    scale = amplitudes.max() ** 2
    weight = 1 / np.abs(ratio)
    matrix = np.column_stack([np.ones_like(amplitudes), amplitudes ** 2 / scale]) * weight[:, None]
    solution = np.linalg.lstsq(matrix.astype(complex), ratio * weight, rcond=None)[0]
    leading, following = complex(solution[0]), complex(solution[1] / scale)

    fitted = (leading + following * amplitudes ** 2) * amplitudes ** order
    residual = float(np.max(np.abs(phasors - fitted) / np.abs(phasors)))
    return leading, following, residual


def intercept_dbm(gain, cubic):
    """Available power per tone where |cubic| A^3 meets |gain| A."""
    if not (np.isfinite(gain) and np.isfinite(cubic)):
        raise MeasurementError("the gain or the cubic term is not finite")
    if cubic == 0:
        raise MeasurementError("the cubic term is zero, so IIP3 is unbounded")
    if gain == 0:
        raise MeasurementError("the gain is zero")
    return available_dbm(float(np.sqrt(abs(gain) / abs(cubic))))


def above_floor(products, floors_dbm, margin=FLOOR_MARGIN_DB):
    """Whether each product stands at least margin dB above its floor."""
    if len(products) != len(floors_dbm):
        raise MeasurementError("every product needs its floor")
    return [delivered_dbm(abs(product)) >= floor + margin for product, floor in zip(products, floors_dbm)]


def fit_side(amplitudes, fundamentals, products, floors_dbm):
    """IIP3 of one side from the referred phasors of its tone and its product at each point.

    The tone's gain is fitted over every point, the product over the points that stand clear of their floor.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    products = np.asarray(products, dtype=complex)
    kept = above_floor(products, floors_dbm)
    found = SideFit(kept)
    count = sum(kept)
    if count < LEAST_POINTS:
        found.unmet = (f"{count} of {len(kept)} points stand {FLOOR_MARGIN_DB:g} dB above the floor, "
                       f"{LEAST_POINTS} are needed")
        return found

    found.gain = fit_odd(amplitudes, fundamentals, 1)[0]
    mask = np.array(kept)
    found.cubic, found.quintic, found.residual = fit_odd(amplitudes[mask], products[mask], 3)
    if found.residual > WORST_RESIDUAL:
        found.unmet = f"the residual {found.residual:.3f} exceeds {WORST_RESIDUAL:.3f}"
        return found
    found.iip3 = intercept_dbm(found.gain, found.cubic)
    return found


def worst_side(sides):
    """(name, IIP3) of the side with the lower IIP3."""
    if not sides:
        raise MeasurementError("no side to compare")
    name = min(sides, key=sides.get)
    return name, sides[name]


def read_point(folder, tones, window=WINDOW):
    """Source and output phasors of one run folder."""
    record = read_wrdata(Path(folder) / "twotone.txt", ["v(src)", "v(rfout)"])
    source = phasors(record["time"], record["v(src)"], {name: tones[name] for name in ("f1", "f2")}, window)
    return {"source": source, "output": phasors(record["time"], record["v(rfout)"], tones, window)}


def point_powers(point):
    """Available power of each tone and output power of the tones and products."""
    found = {"pin": available_dbm(abs(point["source"]["f1"])), "pin_f2": available_dbm(abs(point["source"]["f2"]))}
    return found | {name: delivered_dbm(abs(phasor)) for name, phasor in point["output"].items()}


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


def simulate(job):
    """Run the deck for one job; return its phasors, the ngspice CPU seconds and the wall seconds.

    A worker process runs one job at a time, so the CPU time that its children gain over the job is the run's alone.
    """
    folder, corner, netlist, tones, pin, settle, reltol = job
    # Include the extracted core ahead of cells/lna.sp, since ngspice keeps a subcircuit's first definition
    option = f".option reltol={reltol:g}\n" if reltol else ""
    body = f".include {Path(netlist).resolve()}\n{option}" + runner.body_of(DECK)
    params = (("f1", tones["f1"][0]), ("f2", tones["f2"][0]), ("pin", pin), ("settle", settle), ("window", WINDOW))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = time.monotonic()
    runner.run(folder, "two tones", body, corner, params=params)
    wall = time.monotonic() - started
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime

    # Check the source against the power asked
    point = read_point(folder, tones)
    found = point_powers(point)
    if abs(found["pin"] - pin) > SOURCE_TOLERANCE_DB or abs(found["pin_f2"] - pin) > SOURCE_TOLERANCE_DB:
        raise MeasurementError(f"{folder}: the source gives {found['pin']:.2f} and {found['pin_f2']:.2f} dBm, "
                               f"{pin:g} dBm asked")
    return point, cpu, wall


def numbers(text, what):
    try:
        found = [float(word) for word in text.split(",")]
    except ValueError:
        raise MeasurementError(f"{what} must be numbers with commas between them, not {text!r}") from None
    if not all(np.isfinite(found)):
        raise MeasurementError(f"{what} must be finite, not {text!r}")
    return found


def degrees(value):
    return float(np.degrees(np.angle(value)))


def side_line(side, fit):
    count = f"{sum(fit.kept)} of {len(fit.kept)} points {FLOOR_MARGIN_DB:g} dB above the floor"
    if fit.cubic is None:
        return f"  {side:4s} side: unmet, {fit.unmet}"
    # The transducer gain is 4 |g|^2, with g the load's voltage over the source EMF
    text = (f"  {side:4s} side: {count}; gain {20 * np.log10(2 * abs(fit.gain)):.2f} dB; "
            f"a {abs(fit.cubic):.4g} V^-2 at {degrees(fit.cubic):.1f} deg, "
            f"b {abs(fit.quintic):.4g} V^-4 at {degrees(fit.quintic):.1f} deg; residual {fit.residual:.4f}")
    return text + (f"; unmet, {fit.unmet}" if fit.unmet else f"; IIP3 {fit.iip3:.2f} dBm")


def report_corner(name, corner, powers, runs, floors, recheck):
    """Print one corner's points, fits and settling check; return (IIP3, side, points in the fit, residual) or None.

    runs and floors hold each power's (point, CPU s) at the benches' and the floor's reltol, or the error of the run.
    recheck holds (point, CPU s, settling s) at the highest power, or the error, and the shorter settling time.
    """
    print(f"Corner {name}: {corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C")
    longer, settle = recheck

    # Report failed runs
    failures = [(f"{pin:g} dBm", run) for pin, run in zip(powers, runs) if isinstance(run, Exception)]
    failures += [(f"{pin:g} dBm at reltol {FLOOR_RELTOL:g}", floor)
                 for pin, floor in zip(powers, floors) if isinstance(floor, Exception)]
    if isinstance(longer, Exception):
        failures.append((f"{powers[-1]:g} dBm with the longer settling", longer))
    for what, error in failures:
        print(f"  run at {what} failed: {error}")
    reasons = [f"{len(failures)} run{'s' if len(failures) > 1 else ''} failed"] if failures else []

    # Refer the phasors and take each product's floor
    rows = []
    for pin, run, floor in zip(powers, runs, floors):
        if isinstance(run, Exception):
            continue
        point, seconds = run
        row = {"pin": pin, "level": point_powers(point), "phasor": referred(point["source"], point["output"]),
               "amplitude": {"low": abs(point["source"]["f1"]), "high": abs(point["source"]["f2"])},
               "seconds": seconds, "floor": None, "floor_seconds": None}
        if not isinstance(floor, Exception):
            tight = referred(floor[0]["source"], floor[0]["output"])
            row["floor"] = {side: delivered_dbm(abs(row["phasor"][side] - tight[side])) for side in SIDES}
            row["floor_seconds"] = floor[1]
        rows.append(row)

    # Fit each side over the points that have their floor
    complete = [row for row in rows if row["floor"]]
    fits = {}
    for side, tone in SIDES.items():
        try:
            fits[side] = fit_side([row["amplitude"][side] for row in complete],
                                  [row["phasor"][tone] for row in complete],
                                  [row["phasor"][side] for row in complete],
                                  [row["floor"][side] for row in complete])
        except MeasurementError as error:
            fits[side] = SideFit([False] * len(complete), unmet=str(error))
        if fits[side].unmet:
            reasons.append(f"{side} side: {fits[side].unmet}")

    # Tabulate the points
    print(f"  {'Pin dBm':>8} {'Pout f1':>8} {'Pout f2':>8} {'IM3 low':>8} {'IM3 high':>8} {'deg low':>8} "
          f"{'deg high':>8} {'floor lo':>8} {'floor hi':>8} {'IIP3 lo':>8} {'IIP3 hi':>8} {'CPU s':>6} "
          f"{'floor s':>7}  in the fit")
    for pin in powers:
        row = next((row for row in rows if row["pin"] == pin), None)
        if row is None:
            print(f"  {pin:8.2f} run failed")
            continue
        level, phasor, sides = row["level"], row["phasor"], point_iip3(row["level"])
        if row["floor"]:
            index = complete.index(row)
            used = " and ".join(side for side in SIDES if fits[side].kept[index]) or "none"
            floor_text = [f"{row['floor'][side]:.2f}" for side in SIDES] + [f"{row['floor_seconds']:.0f}"]
        else:
            used, floor_text = "none, no floor", ["-", "-", "-"]
        print(f"  {level['pin']:8.2f} {level['f1']:8.2f} {level['f2']:8.2f} {level['low']:8.2f} {level['high']:8.2f} "
              f"{degrees(phasor['low']):8.1f} {degrees(phasor['high']):8.1f} {floor_text[0]:>8} {floor_text[1]:>8} "
              f"{sides['low']:8.2f} {sides['high']:8.2f} {row['seconds']:6.0f} {floor_text[2]:>7}  {used}")
    for side in SIDES:
        print(side_line(side, fits[side]))

    # Compare with a longer settling time at the highest power
    if not isinstance(longer, Exception) and not isinstance(runs[-1], Exception):
        (point, _), (late, seconds, wait) = runs[-1], longer
        before, after = point_powers(point), point_powers(late)
        moves = {side: point_iip3(after)[side] - point_iip3(before)[side] for side in SIDES}
        print(f"  Settling {wait * 1e9:g} ns against {settle * 1e9:g} ns at {before['pin']:.2f} dBm "
              f"(CPU {seconds:.0f} s): Pout f1 {after['f1'] - before['f1']:+.3f} dB, "
              f"IM3 low {after['low'] - before['low']:+.3f} dB, IM3 high {after['high'] - before['high']:+.3f} dB, "
              f"point IIP3 {moves['low']:+.3f} and {moves['high']:+.3f} dB")
        if max(abs(move) for move in moves.values()) > SETTLING_TOLERANCE:
            reasons.append(f"a point's IIP3 moves by more than {SETTLING_TOLERANCE} dB with the longer settling")

    if reasons:
        print(f"  IIP3 unmet: {'; '.join(reasons)}", flush=True)
        return None
    side, worst = worst_side({side: fit.iip3 for side, fit in fits.items()})
    print(f"  IIP3 {worst:.2f} dBm ({side} side)", flush=True)
    return worst, side, f"{sum(fits[side].kept)}/{len(fits[side].kept)}", fits[side].residual


def summary(found, model):
    """Print the table of every corner and the lowest one; return the unmet corners."""
    print(f"{'corner':8s} {'two-tone dBm':>12} {'side':>5} {'points':>6} {'residual':>8} {'model dBm':>9} "
          f"{'model - two-tone dB':>19}")
    for name, result in found.items():
        modelled = f"{model[name]:.2f}" if model else "-"
        if result is None:
            print(f"{name:8s} {'unmet':>12} {'-':>5} {'-':>6} {'-':>8} {modelled:>9} {'-':>19}")
            continue
        iip3, side, count, residual = result
        difference = f"{model[name] - iip3:+.2f}" if model else "-"
        print(f"{name:8s} {iip3:12.2f} {side:>5} {count:>6} {residual:8.4f} {modelled:>9} {difference:>19}")
    met = {name: result[0] for name, result in found.items() if result is not None}
    if met:
        lowest = min(met, key=met.get)
        print(f"Lowest two-tone IIP3: {lowest} at {met[lowest]:.2f} dBm")
    else:
        print("Lowest two-tone IIP3: none, no corner has a fit")
    unmet = [name for name, result in found.items() if result is None]
    print(f"Unmet corners: {', '.join(unmet) or 'none'}")
    if not model:
        print("model: not given")
    return unmet


def main(argv=None):
    parser = argparse.ArgumentParser(description="Two-tone IIP3 of the whole amplifier on the extracted core")
    parser.add_argument("model", nargs="?", help="values.csv of signoff sim model at the same corners")
    parser.add_argument("--corners", default=CORNERS)
    parser.add_argument("--powers", default=POWERS,
                        help="available power per tone in dBm, given as --powers=-30,-25,-20")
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
        if len(set(powers)) < LEAST_POINTS:
            raise MeasurementError(f"at least {LEAST_POINTS} input powers are needed for the fit")
        settle = args.settle * 1e-9
        longer = (args.recheck or 2.5 * args.settle) * 1e-9
        if not 0 < settle < longer:
            raise MeasurementError("the settling time must be positive and the recheck's longer")
        tones = plan(*TONES)
        model = read_model(args.model, names) if args.model else None

        # Extract the drawn core
        folder = Path(args.folder).resolve()
        netlist = sizing.extract_core(folder / "extracted")
    except (runner.SimulationError, MeasurementError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1

    print(f"Two tones at {TONES[0] / 1e9:g} and {TONES[1] / 1e9:g} GHz, third-order products at "
          f"{tones['low'][0] / 1e9:g} and {tones['high'][0] / 1e9:g} GHz; extracted core {netlist}")
    print(f"DFT over the last {WINDOW * 1e9:g} ns after {args.settle:g} ns of settling; Pout into 50 ohm, "
          "Pin available per tone, phases in degrees referred to the tones")
    print(f"Floor: each point is run again at reltol={FLOOR_RELTOL:g} against the benches' 1e-4, and a product's "
          "floor is the size of its phasor's change in dBm. CPU s is each ngspice run's own user and system time.")
    print(f"Fit: each product's phasor to a A^3 + b A^5 (A the tone's EMF) over the points {FLOOR_MARGIN_DB:g} dB "
          f"above their floor, at least {LEAST_POINTS}, with the largest relative misfit (the residual) at most "
          f"{WORST_RESIDUAL:.2f}. g of g A + c A^3 over every point gives the transducer gain 4 |g|^2, and IIP3 is "
          "the available power where |a| A^3 meets |g| A.", flush=True)

    # Run every point and its floor, then the settling recheck at the highest power
    # The recheck uses the highest power because its IM3 stands furthest above the floor.
    highest = powers[-1]
    jobs = {}
    for name in names:
        for pin in powers:
            jobs[name, pin, settle, None] = None
            jobs[name, pin, settle, FLOOR_RELTOL] = None
        jobs[name, highest, longer, None] = None
    results = {}
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        futures = {}
        for key in jobs:
            name, pin, wait, reltol = key
            place = folder / name / f"pin{pin:g}_settle{wait * 1e9:g}ns{f'_reltol{reltol:g}' if reltol else ''}"
            futures[pool.submit(simulate, (place, known[name], netlist, tones, pin, wait, reltol))] = key
        for future in as_completed(futures):
            name, pin, wait, reltol = key = futures[future]
            what = f"{name} at {pin:g} dBm, {wait * 1e9:g} ns settling{f', reltol {reltol:g}' if reltol else ''}"
            try:
                point, cpu, wall = future.result()
            except (runner.SimulationError, MeasurementError) as error:
                results[key] = error
                print(f"  failed: {what}: {error}", flush=True)
                continue
            results[key] = (point, cpu) if wait == settle else (point, cpu, wait)
            print(f"  done: {what}, CPU {cpu:.0f} s, wall {wall:.0f} s", flush=True)

    # Report each corner
    found = {}
    for name in names:
        runs = [results[name, pin, settle, None] for pin in powers]
        floors = [results[name, pin, settle, FLOOR_RELTOL] for pin in powers]
        recheck = (results[name, highest, longer, None], settle)
        try:
            found[name] = report_corner(name, known[name], powers, runs, floors, recheck)
        except MeasurementError as error:
            print(f"  IIP3 unmet: {error}", flush=True)
            found[name] = None
    cpu = sum(result[1] for result in results.values() if not isinstance(result, Exception))
    floor_cpu = sum(result[1] for key, result in results.items()
                    if key[3] == FLOOR_RELTOL and not isinstance(result, Exception))
    print(f"CPU time: {cpu / 60:.0f} min over {len(results)} runs, of which the floor runs took {floor_cpu / 60:.0f} min")

    # Compare with the model
    unmet = summary(found, model)
    return 1 if unmet else 0


if __name__ == "__main__":
    sys.exit(main())
