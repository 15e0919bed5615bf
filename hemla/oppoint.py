"""Drain voltage and saturation voltage of every transistor at one corner"""

import argparse
import re
import sys
from pathlib import Path

from hemla import runner
from hemla.ngspice import MeasurementError

TOP = "lna"
FILES = ("lna_core", "cascode", "bias_mirror", "cgm_ref", "out_match", "lna")


def hierarchy():
    """{subcircuit: [(instance, model)]} read from the cell files."""
    found, inside = {}, None
    for name in FILES:
        for line in (runner.ROOT / "cells" / f"{name}.sp").read_text().split("\n"):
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


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print Vds, Vdsat and Vgs of every transistor at one corner")
    parser.add_argument("--corner", default="ss_hot")
    parser.add_argument("--vdd", type=float, help="a supply other than the corner's")
    parser.add_argument("--temp", type=float, help="a temperature other than the corner's")
    parser.add_argument("--folder", default="build/oppoint")
    args = parser.parse_args(argv)
    corner = runner.corners()[args.corner]
    devices = list(transistors(hierarchy()))
    probes = [f"@n.{path}.n{model}[{quantity}]" for path, model in devices for quantity in ("vds", "vdss", "vgs", "ids")]
    body = f""".include {runner.ROOT}/cells/lna.sp
.include {runner.ROOT}/models/pad.sp
.param vdd=1.2
Vsupply vdd 0 {{vdd}}
Xpadin rfin vdd 0 pad
Xpadout rfout vdd 0 pad
Xdut rfin rfout vdd 0 lna
Rsource rfin 0 50
Rload rfout 0 50
.control
op
""" + "".join(f"print {probe}\n" for probe in probes) + ".endc\n"
    try:
        log = runner.run(Path(args.folder) / args.corner, "operating point", body, corner, temp=args.temp, vdd=args.vdd)
    except runner.SimulationError as error:
        print(f"Error: {error}")
        return 1
    values = {name.lower(): float(value) for name, value in re.findall(r"^(@\S+)\s*=\s*(\S+)", log, re.M)}
    vdd = corner["vdd"] if args.vdd is None else args.vdd
    temp = corner["temp"] if args.temp is None else args.temp
    print(f"Corner {args.corner} at {vdd} V, {temp} C, schematic; PMOS values are magnitudes")
    print(f"{'device':42s} {'Id uA':>9} {'Vgs':>7} {'Vds':>7} {'Vdsat':>7} {'Vds/Vdsat':>9}")
    try:
        for path, model in devices:
            read = {quantity: values[f"@n.{path}.n{model}[{quantity}]"] for quantity in ("vds", "vdss", "vgs", "ids")}
            vds, vdsat = abs(read["vds"]), abs(read["vdss"])
            flag = "" if vds >= vdsat else "  below Vdsat"
            print(f"{path:42s} {abs(read['ids']) * 1e6:9.2f} {abs(read['vgs']):7.3f} {vds:7.3f} {vdsat:7.3f} {vds / vdsat:9.2f}{flag}")
    except KeyError as missing:
        print(f"Error: ngspice printed no {missing}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
