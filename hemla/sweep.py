"""NF and S21 of the whole amplifier in 5 C steps"""

import argparse
import sys
from pathlib import Path

from hemla import runner
from hemla.ngspice import MeasurementError
from hemla.typ import run_bench


def main(argv=None):
    parser = argparse.ArgumentParser(description="Record NF and S21 from -40 to 105 C at one process corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default="build/sweep-temp")
    parser.add_argument("--step", type=int, default=5)
    parser.add_argument("--output", default="build/sweep-temp/sweep_temp.csv")
    args = parser.parse_args(argv)
    corner = runner.corners()[args.corner]
    print(f"Corner {args.corner}: {corner['process']}, {corner['vdd']} V, schematic; NF at 5.25 GHz, S21 lowest in band")
    lines = ["temp_c,nf_db,s21_min_db,s11_max_db"]
    try:
        for temp in range(-40, 106, args.step):
            folder = Path(args.folder) / f"t{temp}"
            noise = dict(run_bench("noise", corner, folder / "noise", temp=temp))
            sp = dict(run_bench("sp", corner, folder / "sp", temp=temp))
            lines.append(f"{temp},{noise['nf_db']:.3f},{sp['s21_min_db']:.3f},{sp['s11_max_db']:.3f}")
            print(f"  {temp:4d} C  NF {noise['nf_db']:.2f} dB  S21 {sp['s21_min_db']:.2f} dB  S11 {sp['s11_max_db']:.2f} dB", flush=True)
    except (runner.SimulationError, MeasurementError) as error:
        print(f"Error: {error}")
        return 1
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text("\n".join(lines) + "\n")
    print(f"Wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
