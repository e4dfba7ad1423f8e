# Model fitting

import math

import numpy as np
import pytest

from pelvane import model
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


def tanh_device(bias_gate=0.8, vlin=0.1, gm=20e-3):
    """A device whose current is the bias plus gm vlin tanh of the gate step."""
    gate = np.arange(bias_gate - 0.6, bias_gate + 0.6, 0.005)
    bias = gm * vlin
    return gate, bias + gm * vlin * np.tanh((gate - bias_gate) / vlin), bias


@pytest.mark.parametrize("pairing", ["pseudo", "tail"])
def test_linear_range_of_a_tanh_device(pairing):
    print(f"fitting the linear range of a tanh device, {pairing} pair")
    gate, current, bias = tanh_device()
    vlin = model.linear_range(gate, current, 0.8, bias, 20e-3, pairing)
    assert vlin == pytest.approx(0.1, rel=0.02)


def test_linear_range_catches_a_factor_of_two_in_gm():
    gate, current, bias = tanh_device()
    vlin = model.linear_range(gate, current, 0.8, bias, 10e-3, "pseudo")
    assert not vlin == pytest.approx(0.1, rel=0.3)


def test_linear_range_of_an_expanding_device_is_unlimited():
    print("an exponential device never falls 1 dB below gm v")
    gate = np.arange(0.2, 1.4, 0.005)
    current = 1e-6 * np.exp((gate - 0.8) / 0.05)
    gm = 1e-6 / 0.05
    assert model.linear_range(gate, current, 0.8, 1e-6, gm, "pseudo") == model.VLIN_MAX


def test_linear_range_fails_on_a_falling_or_short_sweep():
    gate, current, bias = tanh_device()
    with pytest.raises(MeasurementError):
        model.linear_range(gate, -current, 0.8, bias, 20e-3, "pseudo")
    with pytest.raises(MeasurementError):
        model.linear_range(gate[:10], current[:10], 0.8, bias, 20e-3, "pseudo")
    with pytest.raises(MeasurementError):
        model.linear_range(gate, current, 0.8, bias, 20e-3, "cascode")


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
    values = model.figures("Doing analysis\nm1.gm = 0.0197\ngain_db = 23.5\n")
    assert values == {"m1.gm": 0.0197, "gain_db": 23.5}
    with pytest.raises(MeasurementError):
        model.figures("m1.gm = 1.2.3\n")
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
