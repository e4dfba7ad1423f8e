# Netlist lookup and kit subcircuits

import pytest

from pelvane import netlist
from pelvane.measure import MeasurementError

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
