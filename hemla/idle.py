"""Start-up at rest after the reference runs"""

import argparse
import sys
from pathlib import Path

from hemla import crossings, oppoint, runner
from hemla.ngspice import MeasurementError, read_wrdata

REFERENCE = "xdut.xref"
DEVICES = {"xms1": "nsg13_lv_nmos", "xms2": "nsg13_lv_nmos", "xms3": "nsg13_lv_pmos", "xmp2": "nsg13_lv_pmos"}
RESULTS = "idle.txt"
# The start-up counts as off while XMS1 adds under 1 % to the reference's branch, well inside the core current's 3.7 % spread
OFF_SHARE = 0.01


def probe(device):
    return f"@n.{REFERENCE}.{device}.{DEVICES[device]}[ids]"


def deck(root=runner.ROOT):
    """The startup bench's ramp run, saving kick, the die's vss and the start-up's currents."""
    vectors = ["i(vsupply)", f"v({REFERENCE}.kick)", "v(vss)", *map(probe, DEVICES)]
    return f""".include {root}/cells/lna.sp
.include {root}/models/pad.sp
.include {root}/models/package.sp
.param vdd=1.2
{runner.packaged("pwl(0 0 10u {vdd})")}.control
save {' '.join(vectors)}
tran 5n 30u
set wr_singlescale
set wr_vecnames
wrdata {RESULTS} {' '.join(vectors)}
.endc
"""


def at_rest(folder):
    """Kick above the die's vss, the supply current, and each device's drain current, at the end of the run."""
    data = read_wrdata(Path(folder) / RESULTS, ["i(vsupply)", f"v({REFERENCE}.kick)", "v(vss)", *map(probe, DEVICES)])
    found = {"kick": data[f"v({REFERENCE}.kick)"][-1] - data["v(vss)"][-1], "supply": -data["i(vsupply)"][-1]}
    found |= {device: abs(data[probe(device)][-1]) for device in DEVICES}
    return {name: float(value) for name, value in found.items()}


def switched_off(found):
    """Whether XMS1 adds under OFF_SHARE to the branch that XMP2 carries."""
    if not found["xmp2"] > 0:
        raise MeasurementError(f"XMP2 carries {found['xmp2']:g} A, so the reference is not running")
    return bool(found["xms1"] / found["xmp2"] < OFF_SHARE)


def report(name, found):
    share = found["xms1"] / found["xmp2"]
    state = "off" if switched_off(found) else "still on"
    return [f"{name}: supply {found['supply'] * 1e3:.3f} mA, kick {found['kick'] * 1e3:.1f} mV above the die's vss",
            f"  XMS1 {found['xms1'] * 1e9:.4g} nA against XMP2's {found['xmp2'] * 1e6:.2f} uA ({share:.2e} of it)",
            f"  kick held by XMS2 {found['xms2'] * 1e6:.3f} uA against XMS3 {found['xms3'] * 1e6:.3f} uA",
            f"  start-up {state}"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Kick and XMS1's current after the ramp run, at crossings or corners")
    parser.add_argument("names", nargs="+", help="crossings, or locked corners")
    parser.add_argument("--folder", default="build/idle")
    args = parser.parse_args(argv)
    failed = []
    for name in args.names:
        try:
            corner = crossings.corner_of(name)
            print(f"Running the ramp at {name} ({oppoint.describe(corner)}), schematic", flush=True)
            folder = Path(args.folder) / name
            runner.run(folder, f"start-up at rest, {name}", deck(), corner)
            found = at_rest(folder)
            print("\n".join(report(name, found)), flush=True)
            if not switched_off(found):
                failed.append(name)
        except (runner.SimulationError, MeasurementError, OSError) as error:
            print(f"Error: {name}: {error}")
            return 1
    print(f"Start-up still on at: {', '.join(failed) or 'none'}")
    return int(bool(failed))


if __name__ == "__main__":
    sys.exit(main())
