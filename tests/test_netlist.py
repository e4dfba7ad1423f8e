# Netlist lookup and kit subcircuits

from pathlib import Path

import pytest

from pelvane import netlist
from pelvane.measure import MeasurementError

CASES = Path(__file__).parent / "cases"

KIT = """* kit resistors and capacitors
.subckt  sky130_fd_pr__res_high_po r0 r1 b mult=1
+ w=1 l=1
.param  weff = {w+0.01}
rhead r0 rb rhead_model w = {weff+0.1558} l = 1
rbody rb r1 rbody_model w = {weff} l = {l+0.247}
xc0 r0 b sky130_fd_pr__model__parasitic__cap_p2ps w = {weff} l = {l+2.08} m = 0.5
xc1 r1 b sky130_fd_pr__model__parasitic__cap_p2ps w = {weff} l = {l+2.08} m = 0.5
.ends sky130_fd_pr__res_high_po
.subckt  sky130_fd_pr__model__parasitic__cap_p2ps r0 sub mult=1
c0 r0 sub  c = {l*w*1e-16}
.ends sky130_fd_pr__model__parasitic__cap_p2ps
.include "fixed.spice"
"""

FIXED = """* fixed-width resistors
.subckt sky130_fd_pr__res_high_po_5p73 r0 r1 sub mult=1 l=1
x0 r0 r1 sub sky130_fd_pr__res_high_po l=l w=5.73 mult=mult
.ends sky130_fd_pr__res_high_po_5p73
.subckt  sky130_fd_pr__diode_pw2nd_05v5 a c mult=1
+ area=1 perim=1
Dsky130_fd_pr__diode_pw2nd_05v5 a c ndiode area = {area} pj = {perim}
.ends
"""

CORE = """* an extracted-style core
.subckt pelvane_core GP GN S1P S1N D1P VDD VSS
X0 D1P GP S1P VSS sky130_fd_pr__nfet_01v8 ad=0.66 w=4 l=0.15
X1 S1P GP D1P VSS sky130_fd_pr__nfet_01v8 ad=0.66 w=4 l=0.15
X2 D1N GN S1N VSS sky130_fd_pr__nfet_01v8 ad=0.66 w=4 l=0.15
X3 S1P GN D1P VSS sky130_fd_pr__nfet_01v8 ad=0.66 w=4 l=0.15
X4 VSS dec VSS sky130_fd_pr__res_high_po_5p73 l=1
.ends pelvane_core
Xcore GP GN S1P S1N D1P VDD VSS pelvane_core
"""


def write_kit(folder):
    (folder / "kit.spice").write_text(KIT)
    (folder / "fixed.spice").write_text(FIXED)
    header = folder / "header.spice"
    header.write_text(f"* header\n.include {folder / 'kit.spice'}\n")
    return header


def test_instance_reads_spaced_parameters_and_diodes():
    print("element lines with spaced parameters, expressions and a diode")
    element = netlist.instance("xc0 r0 b sky130_fd_pr__model__parasitic__cap_p2ps w = {weff} l = {l+2.08} m = 0.5".split())
    assert (element.nets, element.model) == (["r0", "b"], "sky130_fd_pr__model__parasitic__cap_p2ps")
    diode = netlist.instance("XDNa PADP VSS sky130_fd_pr__diode_pw2nd_05v5 area=10 perim=100".split())
    assert diode.nets == ["padp", "vss"] and diode.line.startswith("XDNa PADP")
    inner = netlist.instance("Dsky130_fd_pr__diode_pw2nd_05v5 a c ndiode area = {area} pj = {perim}".split())
    assert (inner.nets, inner.model) == (["a", "c"], "ndiode")
    with pytest.raises(MeasurementError):
        netlist.instance("D1 a".split())


def test_kit_primitives_through_a_fixed_width_resistor(tmp_path):
    print("a fixed-width resistor down to its head, body and end capacitors")
    kit = netlist.Kit(write_kit(tmp_path))
    element = netlist.instance("X4 VSS dec VSS sky130_fd_pr__res_high_po_5p73 l=1".split())
    found = kit.primitives(element, ["xdut", "xcore"])
    assert found == [
        ("r.xdut.xcore.x4.x0.rhead", "r", ["vss", "xdut.xcore.x4.x0.rb"]),
        ("r.xdut.xcore.x4.x0.rbody", "r", ["xdut.xcore.x4.x0.rb", "dec"]),
        ("c.xdut.xcore.x4.x0.xc0.c0", "c", ["vss", "vss"]),
        ("c.xdut.xcore.x4.x0.xc1.c0", "c", ["dec", "vss"]),
    ]
    diode = netlist.instance("XDNa PADP VSS sky130_fd_pr__diode_pw2nd_05v5 area=10".split())
    assert kit.primitives(diode, ["xdut", "xmatch"]) == [
        ("d.xdut.xmatch.xdna.dsky130_fd_pr__diode_pw2nd_05v5", "d", ["padp", "vss"])]


def test_kit_fails_on_a_missing_file_or_subcircuit(tmp_path):
    header = write_kit(tmp_path)
    (tmp_path / "fixed.spice").unlink()
    with pytest.raises(MeasurementError, match="not found"):
        netlist.Kit(header)
    kit = netlist.Kit(write_kit(tmp_path))
    with pytest.raises(MeasurementError, match="no subcircuit"):
        kit.primitives(netlist.instance("X9 a b sky130_fd_pr__res_xhigh_po l=1".split()), [])
    with pytest.raises(MeasurementError, match="nets"):
        kit.primitives(netlist.instance("X9 a sky130_fd_pr__res_high_po_5p73 l=1".split()), [])


def test_fingers_found_in_either_order(tmp_path):
    print("fingers of M1 on the P side, two of them listed drain and source swapped")
    circuit = netlist.Netlist([])
    circuit.read(CORE, "core")
    found = circuit.fingers("pelvane_core", "d1p", "gp", "s1p")
    assert [element.name for element, _ in found] == ["x0", "x1"]
    assert all(nets == ["d1p", "gp", "s1p", "vss"] for _, nets in found)
    assert circuit.path_to("pelvane_core") == ["xcore"]
    with pytest.raises(MeasurementError, match="no MOS device"):
        circuit.fingers("pelvane_core", "d2p", "d1p", "s2p")
    with pytest.raises(MeasurementError, match="no subcircuit"):
        circuit.fingers("pelvane_buffer", "vddf", "d2p", "outp")
    with pytest.raises(MeasurementError, match="0 instances"):
        circuit.path_to("pelvane_buffer")


def test_channel_nets_keep_gate_and_order():
    element = netlist.instance("X3 S1P GN D1P VSS sky130_fd_pr__nfet_01v8 w=4".split())
    assert netlist.channel_nets(element, "d1p", "gn", "s1p") == ["d1p", "gn", "s1p", "vss"]
    assert netlist.channel_nets(element, None, "gn", "d1p") == ["s1p", "gn", "d1p", "vss"]
    assert netlist.channel_nets(element, "d1p", "gp", "s1p") is None
    assert netlist.channel_nets(element, "d2p", "gn", "s1p") is None


# resistance-extracted wiring

def test_series_chain_takes_equal_currents_out_of_each_gate():
    print("port, 10, 20 and 30 ohm in series, gates after the 20 and the 30 ohm pieces")
    wiring = netlist.read_wiring(CASES / "wiring_chain.spice")
    assert wiring.ports == ["gp", "vss"]
    gates = wiring.terminals("GP", "gate")
    assert gates == ["gp.n2", "gp.t3"]

    # half an ampere through the last piece: 0.5 * 30 + 0.5 * 45
    assert wiring.resistance("GP", gates, [wiring.port("GP")]) == pytest.approx(37.5)
    assert wiring.resistance("gp", ["GP.t3"], [wiring.port("gp")]) == pytest.approx(60.0)
    assert wiring.feeds(["GP.t3"]) == ["gp.n2"]


def test_finger_fed_from_both_ends():
    print("port, 10 ohm, two 4 ohm bar pieces, a finger of two 100 ohm halves between them")
    wiring = netlist.read_wiring(CASES / "wiring_both_ends.spice")
    gates = wiring.terminals("GP", "gate")
    port = wiring.port("GP")
    assert sorted(wiring.feeds(gates)) == ["gp.n2", "gp.n3"]

    # half an ampere through each half of the finger and each bar piece
    assert wiring.resistance("GP", gates, [port]) == pytest.approx(62.0)
    assert wiring.resistance("GP", wiring.feeds(gates), [port]) == pytest.approx(12.0)
    with pytest.raises(MeasurementError, match="3 resistors reach"):
        wiring.feeds(["GP.n1"])


def test_uniform_ladder_of_fingers():
    print("four taps on a strap of 2 ohm pieces, each feeding a 100 ohm finger, and a source star")
    wiring = netlist.read_wiring(CASES / "wiring_ladder.spice")
    gates = wiring.terminals("GP", "gate")
    port = wiring.port("GP")

    # strap 2 * (1 + 9/16 + 1/4 + 1/16), fingers 100 / 4
    assert wiring.resistance("GP", gates, [port]) == pytest.approx(28.75)
    assert wiring.resistance("GP", wiring.feeds(gates), [port]) == pytest.approx(3.75)

    # two channel terminals on each leg of the star, a zero-ohm piece among them
    sources = wiring.terminals("S1P", "channel")
    assert len(sources) == 4
    assert wiring.resistance("S1P", sources, [wiring.port("S1P")]) == pytest.approx(1.0)
    assert wiring.terminals("S1P", "channel", gated_by="GP") == sources
    with pytest.raises(MeasurementError, match="not gated by gp"):
        wiring.terminals("S1P", "channel", not_gated_by="GP")


def test_spread_resistance_between_two_groups():
    print("two sources and two sinks on a square of 1 ohm sides, and the swap of the groups")
    square = [("a", "b", 1.0), ("b", "c", 1.0), ("c", "d", 1.0), ("d", "a", 1.0)]
    assert netlist.spread_resistance(square, ["a", "b"], ["c", "d"]) == pytest.approx(0.5)
    assert netlist.spread_resistance(square, ["c", "d"], ["a", "b"]) == pytest.approx(0.5)
    assert netlist.spread_resistance(square, ["a"], ["c"]) == pytest.approx(1.0)


@pytest.mark.parametrize("ask, message", [
    (lambda wiring: wiring.port("GN"), "no port gn"),
    (lambda wiring: wiring.port("VSS"), "no resistor reaches port vss"),
    (lambda wiring: wiring.terminals("GN", "gate"), "no MOS gate terminal on gn"),
    (lambda wiring: wiring.network("D"), "no resistor on d"),
    (lambda wiring: wiring.resistance("GP", ["GP.t9"], ["GP"]), "no resistor reaches gp.t9"),
])
def test_missing_port_terminal_or_net_fails(ask, message):
    print(f"a path that cannot be found: {message}")
    wiring = netlist.read_wiring(CASES / "wiring_ladder.spice")
    with pytest.raises(MeasurementError, match=message):
        ask(wiring)


def test_bad_wiring_fails(tmp_path):
    print("a garbled resistor, a net split in two, a resistor leaving its net, no subcircuit")
    with pytest.raises(MeasurementError, match="no number"):
        netlist.read_wiring(CASES / "wiring_garbled.spice")
    with pytest.raises(MeasurementError, match="not connected"):
        netlist.spread_resistance([("a", "b", 1.0), ("c", "d", 1.0)], ["c"], ["a"])
    with pytest.raises(MeasurementError, match="-1.0 ohm"):
        netlist.spread_resistance([("a", "b", -1.0)], ["b"], ["a"])
    leaving = netlist.Wiring(["gp"], [("GP", "GP.n1", 1.0), ("GP.n1", "GN.n1", 1.0)], [])
    with pytest.raises(MeasurementError, match="leaves net gp"):
        leaving.network("GP")
    flat = tmp_path / "flat.spice"
    flat.write_text("* no subcircuit\nR0 GP GP.n1 1\n")
    with pytest.raises(MeasurementError, match="0 subcircuits"):
        netlist.read_wiring(flat)
    with pytest.raises(MeasurementError, match="no such netlist"):
        netlist.read_wiring(tmp_path / "absent.spice")


# twin capacitances

def test_twin_capacitances_with_either_side_larger():
    print("GN larger to VSS than GP, D1N smaller than D1P, couplings in both cases")
    couplings, mims = netlist.capacitances(CASES / "twins.spice", "pelvane_core")
    (nets, gp, gn), (nets_1, d1p, d1n) = netlist.twin_capacitances(couplings, [("gp", "gn"), ("d1p", "d1n")])
    assert nets == ("gp", "gn") and nets_1 == ("d1p", "d1n")
    assert gp == pytest.approx({"vss": 10e-15, "vdd": 0.0, "twin": 1e-15, "across": 2.5e-15,
                                "half": 5e-15, "total": 18.5e-15})
    assert gn == pytest.approx({"vss": 12e-15, "vdd": 0.0, "twin": 1e-15, "across": 3e-15,
                                "half": 0.0, "total": 16e-15})
    assert d1p == pytest.approx({"vss": 8e-15, "vdd": 1e-15, "twin": 4e-15, "across": 3e-15,
                                 "half": 5e-15, "total": 21e-15})
    assert d1n == pytest.approx({"vss": 6e-15, "vdd": 0.0, "twin": 4e-15, "across": 2.5e-15,
                                 "half": 0.0, "total": 12.75e-15})

    # N against P over the mean, both signs
    assert netlist.relative_difference(gp["vss"], gn["vss"]) == pytest.approx(2 / 11)
    assert netlist.relative_difference(d1p["vss"], d1n["vss"]) == pytest.approx(-2 / 7)
    assert netlist.relative_difference(0.0, 0.0) == 0.0

    # Cn plates, beside their MIMs
    assert netlist.plate_capacitance(couplings, mims, "GN", "D1P") == pytest.approx(3e-15)
    assert netlist.plate_capacitance(couplings, mims, "d1n", "gp") == pytest.approx(2.5e-15)


def test_missing_or_garbled_twin_fails():
    print("a twin with no capacitor, a plate pair with no MIM, a garbled capacitor, another cell")
    couplings, mims = netlist.capacitances(CASES / "twins.spice", "pelvane_core")
    with pytest.raises(MeasurementError, match="no capacitor on d2[pn]"):
        netlist.twin_capacitances(couplings, [("gp", "gn"), ("d2p", "d2n")])
    with pytest.raises(MeasurementError, match="no MIM between d1n and d2p"):
        netlist.plate_capacitance(couplings, mims, "d1n", "d2p")
    with pytest.raises(MeasurementError, match="no number"):
        netlist.capacitances(CASES / "twins_garbled.spice", "pelvane_core")
    with pytest.raises(MeasurementError, match="no subcircuit pelvane_match"):
        netlist.capacitances(CASES / "twins.spice", "pelvane_match")
