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
    assert values["gain"]["ss_085C_1v71"] == [(22.98, "dB")]
    assert values["power"] == {"tt_027C_1v80": [(13.18, "mW")]}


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
    text = datasheet.table(runs, {"gain": ("at least 16 dB", "min")},
                           ["ss_085C_1v71", "tt_027C_1v80"])
    lines = text.splitlines()
    assert lines[2] == "| Gain (dB) | at least 16 dB | 22.98 | 23.35 |"
    assert lines[3] == "| Power (mW) |  |  | 13.2 |"
    monkeypatch.setattr(datasheet, "ROWS", [("pelvane", "nf", "NF", 2)])
    with pytest.raises(MeasurementError):
        datasheet.table(runs, {}, ["tt_027C_1v80"])


SAMPLES = """row,where,value,unit,netlist
s12_mismatch,tt_027C_1v80 sample 1,{first},dB,schematic
s12_mismatch,tt_027C_1v80 sample 2,{second},dB,schematic
k_dm,tt_027C_1v80,{first},,schematic
k_dm,tt_027C_1v80 sample 1,{second},,schematic
"""


@pytest.mark.parametrize("first, second", [(-86.4, -80.2), (-80.2, -86.4)])
def test_worst_sample_by_the_limit_in_both_orders(monkeypatch, tmp_path, first, second):
    print(f"samples {first} and {second}: the greater S12 and the smaller K are worst")
    path = tmp_path / "values.csv"
    path.write_text(SAMPLES.format(first=first, second=second))
    runs = {"pelvane": datasheet.read_values(path)}
    monkeypatch.setattr(datasheet, "ROWS", [("pelvane", "s12_mismatch", "S12", 1),
                                            ("pelvane", "k_dm", "K", 1)])
    bounds = {"s12_mismatch": ("at most -25 dB", "max"), "k_dm": ("at least 1", "min")}
    lines = datasheet.table(runs, bounds, ["tt_027C_1v80"]).splitlines()
    assert lines[2] == "| S12 (dB) | at most -25 dB | -80.2 |"
    assert lines[3] == "| K | at least 1 | -86.4 |"
    with pytest.raises(MeasurementError):
        datasheet.table(runs, {"s12_mismatch": ("-25 to 0 dB", None)}, ["tt_027C_1v80"])


CONDITIONS = """row,where,value,unit,netlist
esd_gate_v,ss_n40C_1v71 hbm_v=1000 pin=1 wire=1n,{first},V,schematic
esd_gate_v,ss_n40C_1v71 hbm_v=-1000 pin=3 wire=2n,{second},V,schematic
esd_gate_v,tt_027C_1v80 hbm_v=1000 pin=1 wire=1n,2.5,V,schematic
"""


@pytest.mark.parametrize("first, second", [(3.48, 3.09), (3.09, 3.48)])
def test_conditions_of_a_row_fall_under_their_corner(monkeypatch, tmp_path, first, second):
    print(f"cases at {first} and {second} V: the greater is the corner's worst")
    path = tmp_path / "values.csv"
    path.write_text(CONDITIONS.format(first=first, second=second))
    runs = {"pelvane": datasheet.read_values(path)}
    assert sorted(runs["pelvane"]["esd_gate_v"]) == ["ss_n40C_1v71", "tt_027C_1v80"]
    monkeypatch.setattr(datasheet, "ROWS", [("pelvane", "esd_gate_v", "Gate", 2)])
    lines = datasheet.table(runs, {"esd_gate_v": ("at most 3.6 V", "max")},
                            ["tt_027C_1v80", "ss_n40C_1v71"]).splitlines()
    assert lines[2] == "| Gate (V) | at most 3.6 V | 2.50 | 3.48 |"
