"""S11 and NF with M1 and M2 in the kit's extracted-device view"""

import argparse
import re
import shutil
import sys
from pathlib import Path

from hemla import runner
from hemla.ngspice import MeasurementError
from hemla.typ import run_bench

FOLDERS = ("cells", "models", "benches")


def copy_project(target, gate_wiring):
    """Copy the circuit with M1 and M2 at pre_layout=0 and an estimate of the drawn gate wiring."""
    target = Path(target)
    if target.exists():
        shutil.rmtree(target)
    for folder in FOLDERS:
        shutil.copytree(runner.ROOT / folder, target / folder)
    cascode = target / "cells" / "cascode.sp"
    text = cascode.read_text()
    text, count = re.subn(r"(?m)^(XM[12] [^$\n]*sg13_lv_nmos[^$\n]*?)( +\$ .*)?$", r"\1 pre_layout=0\2", text)
    if count != 2:
        raise MeasurementError(f"expected M1 and M2 in {cascode}, found {count}")
    text = text.replace(".ends cascode", f"XCwgate gate vss cparasitic c={gate_wiring}\n.ends cascode")
    cascode.write_text(text)
    return target


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the default and pre_layout=0 views of M1 and M2")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--gate-wiring", default="20f", help="estimated gate wiring of the drawn pair")
    parser.add_argument("--lgate", help="an Lg other than the one in cells/lna.sp, such as 2.8n")
    parser.add_argument("--folder", default="build/views")
    args = parser.parse_args(argv)
    corner = runner.corners()[args.corner]
    copy = copy_project(Path(args.folder).resolve() / "project", args.gate_wiring)
    print(f"Corner {args.corner}, schematic; M1 and M2 at pre_layout=0 get {args.gate_wiring} of gate wiring"
          + (f"; Lg {args.lgate}" if args.lgate else ""))
    for view, root in (("default", runner.ROOT), ("pre_layout=0", copy)):
        try:
            figures = {}
            for bench in ("sp", "noise"):
                folder = Path(args.folder).resolve() / view.replace("=", "") / bench
                figures |= dict(run_bench(bench, corner, folder, params=(("lgate", args.lgate),) if args.lgate else (), root=root))
        except (runner.SimulationError, MeasurementError) as error:
            print(f"Error: {view}: {error}")
            return 1
        print(f"  {view:13s} S11 {figures['s11_max_db']:.2f} dB at {figures['s11_max_ghz']:.3f} GHz, "
              f"S21 {figures['s21_min_db']:.2f} dB, S22 {figures['s22_max_db']:.2f} dB, NF {figures['nf_db']:.2f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
