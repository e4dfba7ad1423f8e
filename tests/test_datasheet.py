# Datasheet results table

import pytest

from pelvane import datasheet
from pelvane.measure import MeasurementError

VALUES = """row,where,value,unit,netlist
gain,tt_027C_1v80,23.35,dB,schematic
gain,ss_085C_1v71,22.98,dB,schematic
power,tt_027C_1v80,13.18,mW,schematic
"""


def test_values_are_read_by_row_and_corner(tmp_path):
    print("reading a values table")
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    values = datasheet.read_values(path)
    assert values["gain"]["ss_085C_1v71"] == (22.98, "dB")
    assert values["power"] == {"tt_027C_1v80": (13.18, "mW")}


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(MeasurementError):
        datasheet.read_values(tmp_path / "none.csv")
    path = tmp_path / "values.csv"
    path.write_text(VALUES.replace("22.98", "n/a"))
    with pytest.raises(MeasurementError):
        datasheet.read_values(path)
    path.write_text("figure,corner\ngain,tt\n")
    with pytest.raises(MeasurementError):
        datasheet.read_values(path)


def test_table_places_each_value_under_its_corner(monkeypatch, tmp_path):
    print("a table with a row measured at one corner only")
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    runs = {"pelvane": datasheet.read_values(path)}
    monkeypatch.setattr(datasheet, "ROWS", [("pelvane", "gain", "Gain", 2),
                                            ("pelvane", "power", "Power", 1)])
    text = datasheet.table(runs, {"gain": "at least 16 dB"}, ["ss_085C_1v71", "tt_027C_1v80"])
    lines = text.splitlines()
    assert lines[2] == "| Gain (dB) | at least 16 dB | 22.98 | 23.35 |"
    assert lines[3] == "| Power (mW) |  |  | 13.2 |"
    monkeypatch.setattr(datasheet, "ROWS", [("pelvane", "nf", "NF", 2)])
    with pytest.raises(MeasurementError):
        datasheet.table(runs, {}, ["tt_027C_1v80"])
