# Model fitting

import math

import pytest

from pelvane import model, post
from pelvane.measure import MeasurementError

CORE = """* core
.subckt pelvane_core GP GN S1P S1N D2P D2N IB1 IB2 VDD VSS
X0 d1p GP S1P VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
C1 GP VSS 10f
C2 GN VSS 10f
C3 GP d1p 4f
C4 d1n GN 4f
C5 GN d1p 3f
C6 GP d1n 3f
C7 D2P D2N 6f
C8 GP D2P 1f
C9 IB1 VDD 50f
.ends
"""


def femto(value):
    return value * 1e15


def test_wiring_sums_each_class():
    print("summing a core's wiring by class")
    values, lumped = model.wiring(CORE)
    assert femto(values["c_g"]) == pytest.approx(10.5)
    assert femto(values["c_g_d1"]) == pytest.approx(4.0)
    assert femto(values["c_g_d1x"]) == pytest.approx(3.0)
    assert femto(values["c_d2_d2x"]) == pytest.approx(6.0)
    assert femto(values["c_d2"]) == pytest.approx(0.5)
    assert femto(lumped) == pytest.approx(1.0)
    assert femto(sum(values.values())) == pytest.approx(24.0)


def test_wiring_fails_on_a_missing_cell_or_a_garbled_value():
    with pytest.raises(MeasurementError):
        model.wiring(CORE.replace("pelvane_core", "pelvane_other"))
    with pytest.raises(MeasurementError):
        model.wiring(CORE.replace("C3 GP d1p 4f", "C3 GP d1p four"))
    with pytest.raises(MeasurementError):
        model.wiring(CORE.replace("C3 GP d1p 4f", "C3 GP d1p"))


def operating_point(**changes):
    point = {"m1.id": 1.2e-3, "m1.gm": 20e-3, "m1.gds": 0.6e-3, "m1.gmbs": 3e-3,
             "m1.cgs": -80e-15, "m1.cgd": 0.2e-15, "m1.cgb": -40e-15, "m1.cdb": -7e-15,
             "m1.csb": -10e-15, "m1.capbd": 40e-15, "m1.capbs": 80e-15, "m1.cgso": 43e-15,
             "m1.cgdo": 43e-15, "m1.cgbo": 0.0}
    point.update(changes)
    return point


def test_device_capacitances_add_overlap_to_intrinsic():
    print("terminal capacitances from the operating point")
    values = model.mos_parameters(operating_point(), "m1", "1")
    assert femto(values["cgs1"]) == pytest.approx(123.0)
    assert femto(values["cgd1"]) == pytest.approx(42.8)
    assert femto(values["cdb1"]) == pytest.approx(47.0)
    assert femto(values["csb1"]) == pytest.approx(90.0)
    assert values["gm1"] == pytest.approx(20e-3)


def test_device_with_a_swapped_sign_fails():
    with pytest.raises(MeasurementError):
        model.mos_parameters(operating_point(**{"m1.cgs": 80e-15, "m1.cgso": 43e-15}), "m1", "1")
    with pytest.raises(MeasurementError):
        model.mos_parameters(operating_point(**{"m1.gm": -20e-3}), "m1", "1")
    with pytest.raises(MeasurementError):
        model.mos_parameters(operating_point(**{"m1.cgs": math.nan}), "m1", "1")
    point = operating_point()
    del point["m1.capbd"]
    with pytest.raises(MeasurementError):
        model.mos_parameters(point, "m1", "1")


def test_figures_read_and_fail_on_garbled_lines():
    values = post.figures("Doing analysis\nm1.gm = 0.0197\ngain_db = 23.5\n")
    assert values == {"m1.gm": 0.0197, "gain_db": 23.5}
    with pytest.raises(MeasurementError):
        post.figures("m1.gm = 1.2.3\n")
    with pytest.raises(MeasurementError):
        model.need({"gain_db": 23.5}, ["gain_db", "inoise"], "a run")


def test_replace_cell_swaps_one_subcircuit():
    schematic = ".subckt pelvane_core A B\nR1 A B 1k\n.ends pelvane_core\n"
    text = model.replace_cell(CORE + ".subckt pelvane_bias X\n.ends\n", "pelvane_core", schematic)
    assert "R1 A B 1k" in text and "C9 IB1" not in text and "pelvane_bias" in text
    with pytest.raises(MeasurementError):
        model.replace_cell(CORE, "pelvane_buffer", schematic)


def test_model_bench_fails_without_its_run(monkeypatch, tmp_path, capsys):
    print("the bench without its environment, then with a garbled netlist")
    for variable in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(variable, raising=False)
    assert model.main([]) == 1
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells here\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert model.main([]) == 1
    assert "no subcircuit pelvane_core" in capsys.readouterr().err


def amplifier_point():
    """An operating point with round values for every figure the fit reads."""
    point = {}
    for name in model.DEVICES:
        for key, value in operating_point().items():
            point[key.replace("m1.", f"{name}.")] = value
    point.update({"lg": 9.4e-9, "rlg": 7.2, "ls": 1.6e-9, "rls": 2.0, "ld": 20e-9, "rld": 25.6})
    point.update({"cpad.0": 150e-15, "cpad.1": 40e-15, "cgx.0": 5e-15, "rg.0": 3.0,
                  "cout.0": 10e-15, "cb": 5e-12, "cn1": 38e-15, "cn2": 34e-15})
    for name, paths in model.KIT_RESISTORS.items():
        for index in range(len(paths)):
            point[f"{name}.{index}.head"] = 50.0
            point[f"{name}.{index}.body"] = 350.0
    for net, paths in model.RESISTOR_ENDS.items():
        for index in range(len(paths)):
            point[f"end_{net}.{index}"] = 2e-15
    return point


def test_parameters_of_a_known_amplifier():
    print("model parameters from a round operating point")
    densities = {name: 1e-22 for name in model.DEVICES}
    wires, _ = model.wiring(CORE)
    values = model.parameters(amplifier_point(), densities, wires)
    assert values["r1"] == pytest.approx(200.0)
    assert values["rq"] == pytest.approx(400.0)
    assert femto(values["cpad"]) == pytest.approx(190.0)
    assert femto(values["cgd3"]) == pytest.approx(42.8 + 40.0)
    assert femto(values["cd4"]) == pytest.approx(42.8 + 47.0)
    assert femto(values["cst"]) == pytest.approx(123.0 + 90.0)
    assert femto(values["c_d1"]) == pytest.approx(4.0)
    assert femto(values["c_g"]) == pytest.approx(12.5)
    assert values["id1"] == pytest.approx(1.2e-3) and values["sidt"] == 1e-22
    assert "cgb3" not in values and "cdb3" not in values


def test_parameters_fail_on_a_missing_figure():
    point = amplifier_point()
    del point["rq.0.body"]
    with pytest.raises(MeasurementError):
        model.parameters(point, {name: 1e-22 for name in model.DEVICES}, model.wiring(CORE)[0])
