# Pelvane figures at one corner

import csv
import re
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


def netlist_label(build, bench, corner):
    """The netlist that a bench ran at a corner, read from the cells of its run folder: the
    cells that ran extracted, or schematic where none did."""
    path = Path(build) / f"pelvane.sim.{bench}" / "spec" / bench / corner / "cells.spice"
    if not path.is_file():
        raise MeasurementError(f"{path}: no cells; run the {bench} bench first")

    # each cell is headed by its name, and by how it was extracted where it was
    lines = [line.strip() for line in path.read_text().splitlines()]
    cells, extracted = [], []
    for heading, line in zip(lines, lines[1:]):
        match = re.fullmatch(r"\*\s*(\w+)(,\s*extracted\b.*)?", heading)
        if match and re.match(rf"\.subckt\s+{match[1]}\b", line, re.I):
            cells.append(match[1])
            if match[2]:
                extracted.append(match[1])
    if not cells:
        raise MeasurementError(f"{path}: no cell headed by its name")
    if not extracted:
        return "schematic"
    return " and ".join(name.removeprefix("pelvane_") for name in extracted) + " extracted"


def main(argv=None):
    build = (argv or sys.argv[1:] or ["build/signoff"])[0]
    try:
        print(f"{'figure':42s} {'value':>10s}  unit  corner        netlist")
        for row, bench, label in ROWS:
            found = read_rows(build, bench).get(row)
            if found is None:
                raise MeasurementError(f"the {bench} bench gave no {row} figure")
            netlist = netlist_label(build, bench, found["where"])
            print(f"{label:42s} {float(found['value']):10.3f}  {found['unit']:4s}  "
                  f"{found['where']}  {netlist}")
    except MeasurementError as error:
        print(f"summary: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
