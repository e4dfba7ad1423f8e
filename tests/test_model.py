# Model fitting

import math
import os
import subprocess
from pathlib import Path

import pytest

from pelvane import model, netlist, post
from pelvane.measure import MeasurementError

KIT = """* kit devices as the simulator expands them
.subckt sky130_fd_pr__nfet_01v8 d g s b mult=1
Msky130_fd_pr__nfet_01v8 d g s b nshort_model l = {l} w = {w}
.ends
.subckt sky130_fd_pr__pfet_01v8_hvt d g s b mult=1
Msky130_fd_pr__pfet_01v8_hvt d g s b phvt_model l = {l} w = {w}
.ends
.subckt sky130_fd_pr__res_high_po r0 r1 b mult=1
rhead r0 rb rhead_model w = {w} l = 1
rbody rb r1 rbody_model w = {w} l = {l}
xc0 r0 b sky130_fd_pr__model__parasitic__cap_p2ps w = {w} l = {l} m = 0.5
xc1 r1 b sky130_fd_pr__model__parasitic__cap_p2ps w = {w} l = {l} m = 0.5
.ends
.subckt sky130_fd_pr__res_high_po_5p73 r0 r1 sub mult=1 l=1
x0 r0 r1 sub sky130_fd_pr__res_high_po l=l w=5.73 mult=mult
.ends
.subckt sky130_fd_pr__res_high_po_0p35 r0 r1 sub mult=1 l=1
x0 r0 r1 sub sky130_fd_pr__res_high_po l=l w=0.35 mult=mult
.ends
.subckt sky130_fd_pr__model__parasitic__cap_p2ps r0 sub mult=1
c0 r0 sub c = {l*w*1e-16}
.ends
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 mult=1
c1 c0 c1 c = {w*l*2e-15}
.ends
.subckt sky130_fd_pr__diode_pw2nd_05v5 a c mult=1
Dsky130_fd_pr__diode_pw2nd_05v5 a c ndiode area = {area} pj = {perim}
.ends
.subckt sky130_fd_pr__diode_pw2nd_05v5_esd c0 c1 mult=1
xd1 a1 c1 sky130_fd_pr__diode_pw2nd_05v5 area = {area*1.54} perim = {perim}
Rsky130_fd_pr__diode_pw2nd_05v5_esd c0 a1 r = 1.1101
.ends
.subckt sky130_fd_pr__diode_pd2nw_05v5 a c mult=1
Dsky130_fd_pr__diode_pd2nw_05v5 a c pdiode area = {area} pj = {perim}
.ends
"""

CELLS = """* cells as a run gives them, the core extracted
.subckt pelvane_core GP GN S1P S1N D2P D2N IB1 IB2 VDD VSS
X0 d1p GP S1P VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X1 S1P GP d1p VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X2 d1n GN S1N VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X3 S1N GN d1n VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X4 D2P d1p s2p VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X5 D2N d1n s2n VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X6 t2p b2 s2p VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
X7 s2n b2 t2n VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
X8 g1r g1r VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X10 VDD d1p VSS sky130_fd_pr__res_high_po_5p73 l=5.8
X11 d1p VDD VSS sky130_fd_pr__res_high_po_5p73 l=5.8
X12 VDD d1n VSS sky130_fd_pr__res_high_po_5p73 l=5.8
X13 VDD d1n VSS sky130_fd_pr__res_high_po_5p73 l=5.8
X14 g1r net_a VSS sky130_fd_pr__res_high_po_0p35 l=13
X15 net_a net_b VSS sky130_fd_pr__res_high_po_0p35 l=13
X16 net_b GP VSS sky130_fd_pr__res_high_po_0p35 l=13
X17 g1r GN VSS sky130_fd_pr__res_high_po_0p35 l=40
X18 s2p s2n VSS sky130_fd_pr__res_high_po_5p73 l=1.6
X19 t2p VSS VSS sky130_fd_pr__res_high_po_5p73 l=2.24
X20 t2n VSS VSS sky130_fd_pr__res_high_po_5p73 l=2.24
X21 VDD D2P VSS sky130_fd_pr__res_high_po_5p73 l=2.2
X22 VDD D2N VSS sky130_fd_pr__res_high_po_5p73 l=2.2
X23 VSS dec VSS sky130_fd_pr__res_high_po_5p73 l=1
X24 dec VSS VSS sky130_fd_pr__res_high_po_5p73 l=1
X25 VDD dec sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X26 VDD dec sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X27 GN d1p sky130_fd_pr__cap_mim_m3_1 l=4.4 w=4
X28 GP d1n sky130_fd_pr__cap_mim_m3_1 l=4.4 w=4
X29 d1n D2P sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X30 d1p D2N sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X31 IB1 VSS sky130_fd_pr__cap_mim_m3_1 l=30 w=30
Cw1 GP VSS 10f
Cw2 GN VSS 10f
Cw3 VDD VSS 40f
Cw4 VDD dec 100f
Cw5 dec VSS 20f
.ends pelvane_core
.subckt pelvane_coils RFINP RFINN PADP PADN S1P S1N D2P D2N VDD VSS1
Lga RFINP LGXP 9.4n
Rlga LGXP PADP 7.2
Lgb RFINN LGXN 9.4n
Rlgb LGXN PADN 7.2
Lsa S1P LSXP 1.6n
Rlsa LSXP VSS1 2
Lsb S1N LSXN 1.6n
Rlsb LSXN VSS1 2
Lda D2P LDXP 20n
Rlda LDXP VDD 25.6
Ldb D2N LDXN 20n
Rldb LDXN VDD 25.6
.ends pelvane_coils
.subckt pelvane_match PADP PADN GP GN VDD VSS VSS1
Cpada PADP VSS 100f
Cpadb PADN VSS 100f
XCba GXP PADP sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCbb GXN PADN sky130_fd_pr__cap_mim_m3_1 w=50 l=50
Cbpa PADP VSS 40f
Cbpb PADN VSS 40f
XDNa VSS PADP sky130_fd_pr__diode_pw2nd_05v5 area=10 perim=100
XDNb VSS PADN sky130_fd_pr__diode_pw2nd_05v5 area=10 perim=100
XDPa PADP VDD sky130_fd_pr__diode_pd2nw_05v5 area=10 perim=100
XDPb PADN VDD sky130_fd_pr__diode_pd2nw_05v5 area=10 perim=100
XCg VSS1 VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32
Rga GXP GP 3
Rgb GXN GN 3
Cw_gxp GXP VSS 5f
Cw_gxn GXN VSS 5f
.ends pelvane_match
.subckt pelvane_buffer D2P D2N OUTP OUTN IB3 PD VDD VSS
XM5 VDDF PD VDD VDD sky130_fd_pr__pfet_01v8_hvt w=240 l=0.15
XCdf VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCxa D2P D2N sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
XCxb D2N D2P sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
XM3a VDDF D2P OUTP VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15
XM3b VDDF D2N OUTN VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15
XM4a OUTP B3 VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5
XM4b OUTN B3 VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5
Cw_vddf VDDF VSS 10f
Cw_outp OUTP VSS 10f
Cw_outn OUTN VSS 10f
.ends pelvane_buffer
.subckt pelvane_bias PD IB1 IB2 IB3 VDD VSS
Cw_vdd VDD VSS 20f
Cw_ib1 IB1 VSS 10f
.ends pelvane_bias
.subckt pelvane_package VDDB VSSB VDD VSS VSS1
LVDD VDDB VDD 1n
.ends pelvane_package
"""

# the top cell with VDD brought to the match for its diodes
TOP = """.subckt pelvane RFINP RFINN OUTP OUTN PD VDD VSS VSS1
Xcoils RFINP RFINN PADP PADN S1P S1N D2P D2N VDD VSS1 pelvane_coils
Xmatch PADP PADN GP GN VDD VSS VSS1 pelvane_match
Xcore GP GN S1P S1N D2P D2N IB1 IB2 VDD VSS pelvane_core
Xbuffer D2P D2N OUTP OUTN IB3 PD VDD VSS pelvane_buffer
Xbias PD IB1 IB2 IB3 VDD VSS pelvane_bias
.ends pelvane
"""


def femto(value):
    return value * 1e15


def amplifier(tmp_path, cells=CELLS):
    (tmp_path / "kit.spice").write_text(KIT)
    header = tmp_path / "header.spice"
    header.write_text(f".include {tmp_path / 'kit.spice'}\n")
    deck = model.operating_point_deck(header, 1.8, [])
    return model.Amplifier("\n".join([cells, TOP, deck]), header)


def keyed(found):
    return {probe.key: probe for probe in found}


def test_probes_find_every_element(tmp_path):
    print("probes of an extracted-style amplifier with ESD diodes at the pads and tank plates across D2")
    found = keyed(model.probes(amplifier(tmp_path)))
    assert [key for key in found if key.startswith("m1.id.")] == ["m1.id.0", "m1.id.1"]
    assert found["m1.id.1"].expression == "@m.xdut.xcore.x1.msky130_fd_pr__nfet_01v8[id]"
    assert found["m1.vd"].expression == "v(xdut.xcore.d1p)"
    assert found["m4.vs"].expression == "0" or found["m4.vs"].expression == "v(vss)"
    assert len(model.grouped(found, "r1")) == 4 and len(model.grouped(found, "rb")) == 6
    assert found["rb.0"].expression == "@r.xdut.xcore.x14.x0.rhead[resistance]"
    assert len(model.grouped(found, "cdec")) == 2 and len(model.grouped(found, "cn1")) == 1
    assert [found[key].expression for key in found if key.startswith("cx.")] == [
        "@c.xdut.xbuffer.xcxa.c1[capacitance]", "@c.xdut.xbuffer.xcxb.c1[capacitance]"]
    assert [found[key].expression for key in found if key.startswith("cgnd.")] == [
        "@c.xdut.xmatch.xcg.c1[capacitance]"]
    pads = [found[key].expression for key in found if key.startswith("cpad.")]
    assert pads == ["@c.xdut.xmatch.cpada[capacitance]", "@c.xdut.xmatch.cbpa[capacitance]",
                    "@d.xdut.xmatch.xdna.dsky130_fd_pr__diode_pw2nd_05v5[cd]"]
    assert [found[key].expression for key in found if key.startswith("cpad_vdd.")] == [
        "@d.xdut.xmatch.xdpa.dsky130_fd_pr__diode_pd2nw_05v5[cd]"]
    assert [found[key].expression for key in found if key.startswith("c_vddf.")] == [
        "@c.xdut.xbuffer.xcdf.c1[capacitance]", "@c.xdut.xbuffer.cw_vddf[capacitance]"]
    assert [found[key].expression for key in found if key.startswith("c_vdd.")] == [
        "@c.xdut.xbias.cw_vdd[capacitance]"]
    assert not [key for key in found if key.startswith("cload")]


def test_capacitor_at_the_load_is_read(tmp_path):
    print("a capacitor across Ld and one from D2 to VSS")
    cells = CELLS.replace("Rlda LDXP VDD 25.6", "Rlda LDXP VDD 25.6\nCda D2P VDD 30f\nCdb2 D2P 0 5f")
    with pytest.raises(MeasurementError, match="cdb2"):
        model.probes(amplifier(tmp_path, cells))
    cells = CELLS.replace("Rlda LDXP VDD 25.6", "Rlda LDXP VDD 25.6\nCda D2P VDD 30f\nCdg D2P VSS1 5f")
    with pytest.raises(MeasurementError, match="cdg"):
        model.probes(amplifier(tmp_path, cells))
    cells = CELLS.replace("Rlda LDXP VDD 25.6", "Rlda LDXP VDD 25.6\nCda D2P VDD 30f")
    cells = cells.replace("Cw_outn OUTN VSS 10f", "Cw_outn OUTN VSS 10f\nCd2 D2P VSS 8f")
    found = keyed(model.probes(amplifier(tmp_path, cells)))
    assert found["cload_vdd.0"].expression == "@c.xdut.xcoils.cda[capacitance]"
    assert found["cload.0"].expression == "@c.xdut.xbuffer.cd2[capacitance]"


def test_diode_with_its_series_resistance_and_a_core_capacitor_are_read(tmp_path):
    print("an ESD diode with its own series resistor at the pad, a MIM from each D2 to VDD in the core")
    cells = CELLS.replace("XDNb VSS PADN", "XESDa VSS PADP sky130_fd_pr__diode_pw2nd_05v5_esd area=10 perim=100\nXDNb VSS PADN")
    cells = cells.replace("Cw1 GP VSS 10f", "X40 D2P VDD sky130_fd_pr__cap_mim_m3_1 l=5 w=5\n"
                          "X41 VDD D2N sky130_fd_pr__cap_mim_m3_1 l=5 w=5\nCw1 GP VSS 10f")
    found = model.probes(amplifier(tmp_path, cells))
    keyed_found = keyed(found)
    assert keyed_found["cpad.3"].expression == (
        "@d.xdut.xmatch.xesda.xd1.dsky130_fd_pr__diode_pw2nd_05v5[cd]")
    assert "cpad.4" not in keyed_found
    devices = {name: device_figures() for name in model.DEVICES}
    values, _ = model.parameters(point_for(found), devices, found, model.plain_capacitors(cells))
    plain, _ = model.parameters(point_for(model.probes(amplifier(tmp_path))), devices,
                                model.probes(amplifier(tmp_path)), model.plain_capacitors(CELLS))
    assert femto(values["c_d2"] - plain["c_d2"]) == pytest.approx(10.0)
    assert femto(values["cpad"] - plain["cpad"]) == pytest.approx(10.0)


def test_stray_element_on_a_shunt_net_fails(tmp_path):
    print("a resistor, a capacitor to another net and a diode to VDD on VDDF")
    for stray in ("Rstray PADP VSS 1k", "Cstray PADP GP 10f"):
        cells = CELLS.replace("Cw_gxn GXN VSS 5f", f"Cw_gxn GXN VSS 5f\n{stray}")
        with pytest.raises(MeasurementError, match="no place"):
            model.probes(amplifier(tmp_path, cells))
    cells = CELLS.replace("Cw_vddf VDDF VSS 10f", "Cw_vddf VDDF VSS 10f\nCtop VDDF VDD 10f")
    with pytest.raises(MeasurementError, match="VDD"):
        model.probes(amplifier(tmp_path, cells))


def test_missing_element_fails(tmp_path):
    print("Ld, Cn2 and the decoupling resistors taken out in turn")
    for line in ("Lda D2P LDXP 20n", "X29 d1n D2P sky130_fd_pr__cap_mim_m3_1 l=4 w=4",
                 "X23 VSS dec VSS sky130_fd_pr__res_high_po_5p73 l=1"):
        cells = CELLS.replace(line + "\n", "")
        if line.startswith("X23"):
            cells = cells.replace("X24 dec VSS VSS sky130_fd_pr__res_high_po_5p73 l=1\n", "")
        with pytest.raises(MeasurementError):
            model.probes(amplifier(tmp_path, cells))


def point_for(found):
    """Round values for every probe: 100 ohm a resistor piece, 10 fF a capacitor or diode."""
    point = {}
    for probe in found:
        if probe.expression.startswith("@r."):
            point[probe.key] = 100.0
        elif probe.expression.startswith(("@c.", "@d.")):
            point[probe.key] = 10e-15
        else:
            point[probe.key] = 1.0
    point.update(lg=9.4e-9, ls=1.6e-9, ld=20e-9)
    return point


def device_figures(**changes):
    figures = {"id": 1.2e-3, "gm": 20e-3, "gds": 0.6e-3, "gmb": 3e-3, "cgs": 120e-15,
               "cgd": 43e-15, "cgb": 40e-15, "cdb": 47e-15, "csb": 90e-15, "sid": 1e-22,
               "alpha": 1.3, "x": -0.3}
    figures.update(changes)
    return figures


def test_parameters_of_a_known_amplifier(tmp_path):
    print("model parameters from round probe values")
    found = model.probes(amplifier(tmp_path))
    devices = {name: device_figures() for name in model.DEVICES}
    values, _ = model.parameters(point_for(found), devices, found, model.plain_capacitors(CELLS))
    assert values["r1"] == pytest.approx(100.0)
    assert values["rb"] == pytest.approx(600.0)
    assert values["rdec"] == pytest.approx(100.0)
    assert femto(values["cpad"]) == pytest.approx(30.0)
    assert femto(values["cpad_vdd"]) == pytest.approx(10.0)
    assert femto(values["cdec"]) == pytest.approx(20.0 + 100.0)
    assert femto(values["c_vdd"]) == pytest.approx(10.0 + 40.0 + 6 * 10.0)
    assert femto(values["c_dec"]) == pytest.approx(20.0 + 2 * 10.0)
    assert femto(values["c_d1"]) == pytest.approx(2 * 10.0)
    assert femto(values["c_vddf"]) == pytest.approx(20.0)
    assert femto(values["cdt"]) == pytest.approx(43.0 + 47.0)
    assert values["alpha1"] == 1.3 and values["x3"] == -0.3
    assert values["gds5"] == pytest.approx(0.6e-3)


def test_parameters_fail_on_a_missing_figure(tmp_path):
    found = model.probes(amplifier(tmp_path))
    devices = {name: device_figures() for name in model.DEVICES}
    point = point_for(found)
    del point["rq.1"]
    with pytest.raises(MeasurementError):
        model.parameters(point, devices, found, model.plain_capacitors(CELLS))


def test_wiring_sums_each_class():
    print("summing a core's wiring by class, the rails apart")
    capacitors = [("gp", "vss", 10e-15), ("gn", "vss", 11e-15), ("gp", "d1p", 4e-15),
                  ("d1n", "gn", 4e-15), ("gn", "d1p", 3e-15), ("gp", "d1n", 3e-15),
                  ("d2p", "d2n", 6e-15), ("gp", "d2p", 1e-15), ("ib1", "vdd", 50e-15),
                  ("vdd", "vss", 40e-15), ("vdd", "dec", 100e-15), ("dec", "vss", 20e-15)]
    values, lumped = model.wiring(capacitors)
    assert femto(values["c_g"]) == pytest.approx(11.0)
    assert femto(values["c_g_d1"]) == pytest.approx(4.0)
    assert femto(values["c_g_d1x"]) == pytest.approx(3.0)
    assert femto(values["c_d2_d2x"]) == pytest.approx(6.0)
    assert femto(values["c_d2"]) == pytest.approx(0.5)
    assert femto(values["c_vdd"]) == pytest.approx(40.0)
    assert femto(values["cdec"]) == pytest.approx(100.0)
    assert femto(values["c_dec"]) == pytest.approx(20.0)
    assert femto(lumped) == pytest.approx(1.0)


def test_wiring_fails_on_a_garbled_capacitor():
    with pytest.raises(MeasurementError):
        model.plain_capacitors(CELLS.replace("pelvane_core", "pelvane_other"))
    with pytest.raises(MeasurementError):
        model.plain_capacitors(CELLS.replace("Cw1 GP VSS 10f", "Cw1 GP VSS ten"))
    with pytest.raises(MeasurementError):
        model.plain_capacitors(CELLS.replace("Cw1 GP VSS 10f", "Cw1 GP VSS"))
    with pytest.raises(MeasurementError):
        model.wiring([("gp", "vss", math.nan)])


def admittances(gm=20e-3, gds=0.6e-3, gmb=3e-3, cgs=120e-15, cgd=43e-15, cgb=40e-15,
                cdb=47e-15, csb=90e-15):
    """Admittances of a device with these figures at the low frequency, as the run prints
    them: current into each terminal for each of gate, drain and body excited."""
    omega = 2 * math.pi * model.LOW_FREQUENCY
    y = {("d", "g"): complex(gm, -omega * cgd), ("g", "g"): complex(0, omega * (cgs + cgd + cgb)),
         ("s", "g"): complex(-gm, -omega * cgs), ("b", "g"): complex(0, -omega * cgb),
         ("d", "d"): complex(gds, omega * (cgd + cdb)), ("g", "d"): complex(0, -omega * cgd),
         ("s", "d"): complex(-gds, 0), ("b", "d"): complex(0, -omega * cdb),
         ("d", "b"): complex(gmb, -omega * cdb), ("g", "b"): complex(0, -omega * cgb),
         ("s", "b"): complex(-gmb, -omega * csb), ("b", "b"): complex(0, omega * (cgb + cdb + csb))}
    values = {}
    for (terminal, excited), value in y.items():
        values[f"y_{terminal}{excited}.real"] = value.real
        values[f"y_{terminal}{excited}.imag"] = value.imag
    return values


def test_small_signal_of_known_admittances():
    print("gm, gds, gmb and capacitances from a device's admittances")
    figures = model.small_signal(admittances(), "m1")
    assert figures["gm"] == pytest.approx(20e-3) and figures["gmb"] == pytest.approx(3e-3)
    for key, value in (("cgs", 120), ("cgd", 43), ("cgb", 40), ("cdb", 47), ("csb", 90)):
        assert femto(figures[key]) == pytest.approx(value)


def test_small_signal_with_a_swapped_sign_fails():
    with pytest.raises(MeasurementError, match="negative"):
        model.small_signal(admittances(cgd=-43e-15), "m1")
    with pytest.raises(MeasurementError, match="gds"):
        model.small_signal(admittances(gds=-0.6e-3), "m1")
    values = admittances()
    del values["y_sb.imag"]
    with pytest.raises(MeasurementError):
        model.small_signal(values, "m1")


def test_finger_lines_keep_each_finger_the_way_round_it_is_listed(tmp_path):
    circuit = amplifier(tmp_path).circuit
    fingers = circuit.fingers("pelvane_core", "d1p", "gp", "s1p")
    assert model.finger_lines(fingers, fingers[0][1]).splitlines() == [
        "X0 D G S B sky130_fd_pr__nfet_01v8 w=4 l=0.15",
        "X1 S G D B sky130_fd_pr__nfet_01v8 w=4 l=0.15"]
    switch = circuit.fingers("pelvane_buffer", "vddf", "pd", "vdd")
    assert model.finger_lines(switch, switch[0][1]).split()[1:5] == ["D", "G", "S", "S"]


# The kit's files for a run of the real diodes, as a signoff header has them at tt.
KIT_FILES = ["parameters_fet_tt.spice", "parameters_res_nom.spice", "parameters_cap_nom.spice",
             "models_global.spice", "models_diodes.spice", "models_capacitors.spice"]


def test_pad_diodes_read_as_the_pad_admittance(tmp_path):
    print("pad capacitance from the probes against the pad's AC admittance, kit diodes at tt")
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "continuous"
    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 "
                      "mismatch_factor=1\n" + "".join(f".include {kit / name}\n" for name in KIT_FILES))
    cells = """.subckt pelvane_match PADP PADN GP GN VDD VSS
Cpada PADP VSS 150f
XDNa VSS PADP sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=40
XDPa PADP VDD sky130_fd_pr__diode_pd2nw_05v5 area=100 perim=40
.ends pelvane_match
.subckt pelvane_coils RFINP RFINN PADP PADN S1P S1N D2P D2N VDD VSS1
Rlga RFINP PADP 1m
.ends pelvane_coils
.subckt pelvane_buffer D2P D2N OUTP OUTN IB3 PD VDD VSS
.ends pelvane_buffer
.subckt pelvane_top RFINP VDD VSS
Xcoils RFINP RFINN PADP PADN S1P S1N D2P D2N VDD VSS1 pelvane_coils
Xmatch PADP PADN GP GN VDD VSS pelvane_match
Xbuffer D2P D2N OUTP OUTN IB3 PD VDD VSS pelvane_buffer
.ends pelvane_top
""".replace("pelvane_top", "pelvane")
    bench = "Xdut RFINP VDD VSS pelvane\n"
    piece = model.Amplifier(cells + bench, header)
    found = model.shunt_probes(piece, {("xdut", "xcoils", "rlga")})
    assert [probe.key for probe in found] == ["cpad.0", "cpad.1", "cpad_vdd.0"]
    lines = "\n".join(f"let value = {probe.expression}\necho \"{probe.key} = $&value\""
                      for probe in found)
    (tmp_path / "pad.sp").write_text(f"""pad
.include {header}
{cells}
{bench}
VIN RFINP 0 dc 0.2 ac 1
VDD VDD 0 1.8
VSS VSS 0 0
.control
op
{lines}
ac lin 1 2.44e9 2.44e9
let value = imag(-i(vin))/(2*pi*2.44e9)
echo "measured = $&value"
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", "pad.sp"], cwd=tmp_path, capture_output=True, text=True)
    values = post.figures(result.stdout)
    read = values["cpad.0"] + values["cpad.1"] + values["cpad_vdd.0"]
    assert values["cpad.0"] == pytest.approx(150e-15)
    assert 50e-15 < values["cpad.1"] < 150e-15
    assert read == pytest.approx(values["measured"], rel=1e-3)


def test_figures_read_and_fail_on_garbled_lines():
    values = post.figures("Doing analysis\nm1.gm = 0.0197\ngain_db = 23.5\n")
    assert values == {"m1.gm": 0.0197, "gain_db": 23.5}
    with pytest.raises(MeasurementError):
        post.figures("m1.gm = 1.2.3\n")
    with pytest.raises(MeasurementError):
        model.need({"gain_db": 23.5}, ["gain_db", "inoise"], "a run")


def test_model_bench_fails_without_its_run(monkeypatch, tmp_path, capsys):
    print("the bench without its environment, then with a garbled netlist")
    for variable in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(variable, raising=False)
    assert model.main([]) == 1
    cells = tmp_path / "cells.spice"
    cells.write_text("* no cells here\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert model.main([]) == 1
    assert "no subcircuit pelvane_core" in capsys.readouterr().err
