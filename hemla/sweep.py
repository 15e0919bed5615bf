"""NF and S21 of the whole amplifier in 5 C steps"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

from hemla import values
from hemla.ngspice import MeasurementError

CONFIG = "signoff/hemla.toml"
ROWS = {"nf": "nf_db", "s21": "s21_min_db", "s11": "s11_max_db"}
WHERE = re.compile(r"^(?P<corner>\S+) temp=(?P<temp>-?\d+(\.\d*)?)$")


def temperatures(step):
    return list(range(-40, 106, step))


def read_values(path, corner, temps):
    """{temp: {figure: value}} from signoff's values.csv; every row at every temperature."""
    found = values.read_values(path, ROWS)
    table = {temp: {} for temp in temps}
    for where, figures in found.items():
        place = WHERE.match(where or "")
        if not place or place["corner"] != corner:
            raise MeasurementError(f"{path}: unexpected place {where!r}")
        temp = float(place["temp"])
        if temp not in table:
            raise MeasurementError(f"{path}: temperature {temp} was not asked for")
        table[temp].update({ROWS[row]: value for row, value in figures.items()})
    for temp, figures in table.items():
        if missing := set(ROWS.values()) - set(figures):
            raise MeasurementError(f"{path}: no {', '.join(sorted(missing))} at {temp} C")
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description="Record NF and S21 from -40 to 105 C through signoff sim")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--step", type=int, default=5)
    parser.add_argument("--out", default="build/sweep-temp")
    parser.add_argument("--cores", default="2")
    args = parser.parse_args(argv)
    temps = temperatures(args.step)

    # Run both benches at every temperature
    command = ["signoff", "sim", CONFIG, "noise", "sp", "--corner", args.corner, "--samples", "0", "-j", args.cores,
               "--out", str(Path(args.out) / "signoff"), "--at", "temp=" + ",".join(str(temp) for temp in temps)]
    print("Running " + " ".join(command), flush=True)
    if subprocess.run(command, stdout=subprocess.DEVNULL).returncode:
        print("Error: signoff sim failed")
        return 1

    # Tabulate the figures
    try:
        table = read_values(Path(args.out) / "signoff" / "spec" / "values.csv", args.corner, temps)
    except MeasurementError as error:
        print(f"Error: {error}")
        return 1
    print(f"Corner {args.corner}, lna_core as its {values.core_view(CONFIG)}; NF at 5.25 GHz, S21 lowest and S11 highest in the band")
    lines = ["temp_c,nf_db,s21_min_db,s11_max_db"]
    for temp, figures in table.items():
        lines.append(f"{temp},{figures['nf_db']:.3f},{figures['s21_min_db']:.3f},{figures['s11_max_db']:.3f}")
        print(f"  {temp:4d} C  NF {figures['nf_db']:.2f} dB  S21 {figures['s21_min_db']:.2f} dB  S11 {figures['s11_max_db']:.2f} dB")
    s21 = [figures["s21_min_db"] for figures in table.values()]
    print(f"S21 change across the range: {max(s21) - min(s21):.2f} dB")
    output = Path(args.out) / "sweep_temp.csv"
    output.write_text("\n".join(lines) + "\n")
    print(f"Wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
