"""Where the drawn core's wiring resistance costs NF and S21"""

import argparse
import re
import sys
from pathlib import Path

from hemla import post, runner
from hemla.ngspice import MeasurementError

# Magic names each wiring resistor Rw<n> and each piece of a net <net>__<piece>
WIRE = re.compile(r"^(Rw\d+)\s+(\S+)\s+(\S+)\s+(\S+)(.*)$", re.IGNORECASE)
SHORT = "1e-3"


def net_of(node):
    return node.split("__", 1)[0]


def short_nets(netlist, nets):
    """The netlist with every wiring resistor inside one of nets set to SHORT ohm; returns it and the count."""
    lines = []
    count = 0
    for line in netlist.split("\n"):
        match = WIRE.match(line)
        if match and (net_of(match[2]) in nets or net_of(match[3]) in nets):
            line = f"{match[1]} {match[2]} {match[3]} {SHORT}{match[5]}"
            count += 1
        lines.append(line)
    return "\n".join(lines), count


def wires_by_net(netlist):
    """Count of wiring resistors on each net."""
    counts = {}
    for line in netlist.split("\n"):
        match = WIRE.match(line)
        if match:
            for node in {net_of(match[2]), net_of(match[3])}:
                counts[node] = counts.get(node, 0) + 1
    return counts


def figures(bench, folder):
    values = dict(post.sp(folder) if bench == "sp" else post.noise_bench(folder))
    name = "s21_min_db" if bench == "sp" else "nf_db"
    if name not in values:
        raise MeasurementError(f"the {bench} post-processing gave no {name}")
    return name, float(values[name])


def rerun(source, folder, nets):
    """Copy a signoff run folder, short the named nets' wiring and run its deck again."""
    netlist, count = short_nets((Path(source) / "cells.spice").read_text(), nets)
    if nets and not count:
        raise MeasurementError(f"no wiring resistor on {', '.join(sorted(nets))} in {source}")
    runner.rerun(source, folder, netlist)
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(description="Rerun an sp or noise run of the core extracted with resistance, "
                                                 "with each named net's wiring shorted in turn")
    parser.add_argument("bench", choices=["sp", "noise"])
    parser.add_argument("run", help="run folder of that bench at one corner, with parasitics = \"rc\" on the core")
    parser.add_argument("--nets", required=True, help="groups of nets, a comma between nets and a space between groups")
    parser.add_argument("--out", default="build/wiring")
    arguments = parser.parse_args(argv)
    source = Path(arguments.run)
    try:
        if not (source / "run.sp").is_file() or not (source / "cells.spice").is_file():
            raise MeasurementError(f"{source} is not a run folder with run.sp and cells.spice")
        counts = wires_by_net((source / "cells.spice").read_text())
        if not counts:
            raise MeasurementError(f"{source}/cells.spice holds no wiring resistor: extract with parasitics = \"rc\"")
        groups = [set(group.split(",")) for group in arguments.nets.split()]
        out = Path(arguments.out)
        print(f"rerunning {source} with no net shorted", flush=True)
        rerun(source, out / "none", set())
        name, base = figures(arguments.bench, out / "none")
        print(f"{'nets shorted':<24} {'wires':>6} {name:>12} {'change':>8}")
        print(f"{'none':<24} {0:>6} {base:12.3f} {0:8.3f}")
        for group in [*groups, set(counts)]:
            label = "all" if group == set(counts) else ",".join(sorted(group))
            count = rerun(source, out / label.replace(",", "_"), group)
            value = figures(arguments.bench, out / label.replace(",", "_"))[1]
            print(f"{label:<24} {count:>6} {value:12.3f} {value - base:8.3f}", flush=True)
    except (MeasurementError, runner.SimulationError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
