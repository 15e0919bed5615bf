"""Operating point of every transistor at one corner"""

import argparse
import re
import sys
from pathlib import Path

from hemla import runner
from hemla.ngspice import MeasurementError

TOP = "lna"
FILES = ("lna_core", "cascode", "bias_mirror", "cgm_ref", "out_match", "lna")


def hierarchy(root=None):
    """{subcircuit: [(instance, model)]} read from the cell files."""
    found, inside = {}, None
    for name in FILES:
        for line in (Path(root or runner.ROOT) / "cells" / f"{name}.sp").read_text().split("\n"):
            words = line.split(" $ ")[0].split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                inside = words[1].lower()
                found[inside] = []
            elif words[0].lower().startswith(".ends"):
                inside = None
            elif inside and words[0][0] in "Xx":
                model = next((word for word in reversed(words) if "=" not in word), "").lower()
                found[inside].append((words[0].lower(), model))
    return found


def transistors(tree, cell=TOP, path="xdut"):
    """(instance path, device kind) of every MOS below cell."""
    for instance, model in tree.get(cell, []):
        if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            yield f"{path}.{instance}", model
        elif model in tree:
            yield from transistors(tree, model, f"{path}.{instance}")


QUANTITIES = ("vds", "vdss", "vgs", "ids", "gm", "gds")
PASSIVES = ("res", "cap", "hbt")
HEADING = f"{'device':42s} {'Id uA':>9} {'Vgs':>7} {'Vds':>7} {'Vdsat':>7} {'Vds/Vdsat':>9} {'gm mS':>8} {'gds mS':>8}"


def describe(corner):
    """Process, supply, temperature and passive corners in words."""
    passives = ", ".join(f"{name} {corner.get(name, 'typ')}" for name in PASSIVES)
    return f"{corner['process']}, {corner['vdd']} V, {corner['temp']} C, {passives}"


def operating_point(corner, folder, root=None):
    """{instance path: {quantity: value}} of every transistor of the amplifier at a corner, magnitudes for PMOS."""
    root = runner.ROOT if root is None else Path(root).resolve()
    devices = list(transistors(hierarchy(root)))
    probes = [f"@n.{path}.n{model}[{quantity}]" for path, model in devices for quantity in QUANTITIES]
    body = f""".include {root}/cells/lna.sp
.include {root}/models/pad.sp
.include {root}/models/package.sp
.param vdd=1.2
{runner.packaged()}.control
op
""" + "".join(f"print {probe}\n" for probe in probes) + ".endc\n"
    log = runner.run(folder, "operating point", body, corner)
    values = {name.lower(): float(value) for name, value in re.findall(r"^(@\S+)\s*=\s*(\S+)", log, re.M)}
    found = {}
    for path, model in devices:
        try:
            found[path] = {quantity: abs(values[f"@n.{path}.n{model}[{quantity}]"]) for quantity in QUANTITIES}
        except KeyError as missing:
            raise MeasurementError(f"ngspice printed no {missing}") from None
    return found


def table(found):
    """One line a transistor, flagged where Vds is below Vdsat."""
    lines = [HEADING]
    for path, read in found.items():
        flag = "" if read["vds"] >= read["vdss"] else "  below Vdsat"
        lines.append(f"{path:42s} {read['ids'] * 1e6:9.2f} {read['vgs']:7.3f} {read['vds']:7.3f} {read['vdss']:7.3f} "
                     f"{read['vds'] / read['vdss']:9.2f} {read['gm'] * 1e3:8.3f} {read['gds'] * 1e3:8.4f}{flag}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print Id, Vgs, Vds, Vdsat, gm and gds of every transistor at one corner")
    parser.add_argument("--corner", default="ss_hot")
    parser.add_argument("--vdd", type=float, help="a supply other than the corner's")
    parser.add_argument("--temp", type=float, help="a temperature other than the corner's")
    for name in PASSIVES:
        parser.add_argument(f"--{name}", choices=("typ", "bcs", "wcs"), help=f"a {name} corner other than the corner's")
    parser.add_argument("--folder", default="build/oppoint")
    args = parser.parse_args(argv)
    corner = dict(runner.corners()[args.corner])
    corner |= {name: value for name, value in (("vdd", args.vdd), ("temp", args.temp)) if value is not None}
    corner |= {name: getattr(args, name) for name in PASSIVES if getattr(args, name)}
    try:
        found = operating_point(corner, Path(args.folder) / args.corner)
    except (runner.SimulationError, MeasurementError) as error:
        print(f"Error: {error}")
        return 1
    print(f"Corner {args.corner} at {describe(corner)}, schematic; PMOS values are magnitudes")
    print("\n".join(table(found)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
