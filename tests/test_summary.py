# Figures at one corner

import pytest

from pelvane import summary
from pelvane.measure import MeasurementError

CORNER = "tt_027C_1v80"
FIGURES = {"ac": ("gain", 20.82, "dB"), "noise": ("nf", 2.91, "dB"), "sp": ("s11", -13.25, "dB"),
           "tran": ("power", 13.74, "mW")}
SP_ROWS = ("s12", "k_dm", "k_cm")


def cells(extracted):
    """Cells of a run in the order the sign-off writes them, the extracted ones first."""
    text = ["* The cells of bench ac"]
    names = ["pelvane_core", "pelvane_package", "pelvane_coils", "pelvane_match",
             "pelvane_buffer", "pelvane_bias"]
    names.sort(key=lambda name: name not in extracted)
    for name in names:
        heading = f"* {name}, extracted by Magic" if name in extracted else f"* {name}"
        text += [heading, f".subckt {name} A B", "R1 A B 1k", f".ends {name}", ""]
    return "\n".join(text)


def write_runs(build, extracted=(), cells_missing=None):
    """Run folders of the four benches as the sign-off leaves them. Its values table says
    schematic whatever ran, as the sign-off labels the rows."""
    for bench, (row, value, unit) in FIGURES.items():
        spec = build / f"pelvane.sim.{bench}" / "spec"
        (spec / bench / CORNER).mkdir(parents=True)
        rows = [(row, value, unit)]
        if bench == "sp":
            rows += [(name, 1.5, "") for name in SP_ROWS]
        (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(
            f"{name},{CORNER},{number},{units},schematic\n" for name, number, units in rows))
        if bench != cells_missing:
            (spec / bench / CORNER / "cells.spice").write_text(cells(extracted))


def test_extracted_core_is_named(tmp_path, capsys):
    print("a run with the core extracted and the other cells as schematics")
    write_runs(tmp_path, extracted=("pelvane_core",))
    assert summary.netlist_label(tmp_path, "ac", CORNER) == "core extracted"
    capsys.readouterr()
    assert summary.main([str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 1 + len(summary.ROWS)
    assert all(line.endswith(f"{CORNER}  core extracted") for line in lines[1:])
    assert "supply power" in lines[-1] and "13.740" in lines[-1]


def test_schematic_run_is_named(tmp_path, capsys):
    print("a --schematic run, every cell from its schematic")
    write_runs(tmp_path)
    assert summary.netlist_label(tmp_path, "noise", CORNER) == "schematic"
    capsys.readouterr()
    assert summary.main([str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert all(line.endswith(f"{CORNER}  schematic") for line in lines[1:])


def test_two_extracted_cells_are_both_named(tmp_path):
    write_runs(tmp_path, extracted=("pelvane_core", "pelvane_buffer"))
    assert summary.netlist_label(tmp_path, "tran", CORNER) == "core and buffer extracted"


def test_missing_or_garbled_cells_fail(tmp_path):
    print("a run folder without its cells, and cells without their headings")
    write_runs(tmp_path, extracted=("pelvane_core",), cells_missing="noise")
    with pytest.raises(MeasurementError, match="no cells"):
        summary.netlist_label(tmp_path, "noise", CORNER)
    assert summary.main([str(tmp_path)]) == 1
    path = tmp_path / "pelvane.sim.ac" / "spec" / "ac" / CORNER / "cells.spice"
    path.write_text("\n".join(line for line in cells(()).splitlines() if line[:1] != "*"))
    with pytest.raises(MeasurementError, match="no cell headed by its name"):
        summary.netlist_label(tmp_path, "ac", CORNER)
