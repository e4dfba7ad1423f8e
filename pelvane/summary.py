# Pelvane figures at one corner

import csv
import sys
from pathlib import Path

from pelvane.measure import MeasurementError

ROWS = [
    ("gain", "ac", "gain, 2.400 to 2.4835 GHz (least)"),
    ("nf", "noise", "noise figure, 2.44 GHz"),
    ("s11", "sp", "S11 in the band (greatest)"),
    ("s12", "sp", "S12 in the band (greatest)"),
    ("k_dm", "sp", "K, differential, 0.1 to 10 GHz (least)"),
    ("k_cm", "sp", "K, common mode, 0.1 to 10 GHz (least)"),
    ("power", "tran", "supply power"),
]


def read_rows(build, bench):
    path = Path(build) / f"pelvane.sim.{bench}" / "spec" / "values.csv"
    if not path.is_file():
        raise MeasurementError(f"{path}: no figures; run the {bench} bench first")
    with path.open() as handle:
        return {row["row"]: row for row in csv.DictReader(handle)}


def main(argv=None):
    build = (argv or sys.argv[1:] or ["build/signoff"])[0]
    try:
        print(f"{'figure':42s} {'value':>10s}  unit  corner        netlist")
        for row, bench, label in ROWS:
            found = read_rows(build, bench).get(row)
            if found is None:
                raise MeasurementError(f"the {bench} bench gave no {row} figure")
            print(f"{label:42s} {float(found['value']):10.3f}  {found['unit']:4s}  "
                  f"{found['where']}  {found['netlist']}")
    except MeasurementError as error:
        print(f"summary: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
