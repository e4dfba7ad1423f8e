# Cn of the drawn pairs

import io

import numpy as np
import pytest

from pelvane import corecn, measure
from pelvane.measure import MeasurementError
from tests.test_post import write_wrdata

EXTRACTED = """* extracted core
.subckt pelvane_core GP GN S1P S1N D2P D2N IB1 IB2 VDD VSS
X0 D1P GP S1P VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X1 GN D1P sky130_fd_pr__cap_mim_m3_1 w=4 l=4
X2 GP D1N sky130_fd_pr__cap_mim_m3_1
+ w=4 l=4
X3 D1N D2P sky130_fd_pr__cap_mim_m3_1 w=4 l=4.25
X4 D1P D2N sky130_fd_pr__cap_mim_m3_1 w=4 l=4.25
X5 IB1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
C0 D1P VSS 2.5f
C1 GN D1P 0.3f
.ends
"""

# couplings between the plate nets, in both orders and across a continuation, beside
# capacitors that touch only one plate net or sit outside the core
COUPLED = EXTRACTED.replace(".ends\n", """C2 D1N GP 1.7f
C3 D2P D1N 1.9e-15
C4 D1P D2N
+ 2.1f
C5 GN VSS 4f
C6 GN D1PX 0.9f
C7 GP D1P 0.5f
.ends
.subckt other GN D1P
C8 GN D1P 7f
.ends
""")


def test_cn_mims_taken_out_by_nets():
    print("four Cn MIMs found by their plates and taken out, wiring kept")
    text, found = corecn.take_out_cn(EXTRACTED)
    assert found == {"cn1a": [(4.0, 4.0)], "cn1b": [(4.0, 4.0)],
                     "cn2a": [(4.0, 4.25)], "cn2b": [(4.0, 4.25)]}
    lines = text.splitlines()
    assert ".subckt pelvane_core GP GN S1P S1N D2P D2N IB1 IB2 VDD VSS D1P D1N" in lines
    assert not any(line.startswith(("X1 ", "X2 ", "+ w=4", "X3 ", "X4 ")) for line in lines)
    assert "X5 IB1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30" in lines
    assert "C1 GN D1P 0.3f" in lines and "C0 D1P VSS 2.5f" in lines


def test_cn_taken_out_with_the_ports_kept():
    print("the core without Cn for the whole amplifier keeps its ten ports")
    text, found = corecn.take_out_cn(EXTRACTED, drains=False)
    lines = text.splitlines()
    assert ".subckt pelvane_core GP GN S1P S1N D2P D2N IB1 IB2 VDD VSS" in lines
    assert not any(line.startswith(("X1 ", "X2 ", "+ w=4", "X3 ", "X4 ")) for line in lines)
    assert "X5 IB1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30" in lines
    assert len(found) == 4


def test_cn_with_its_plates_swapped_is_not_found():
    print("a Cn with its top plate on the drain is no Cn")
    swapped = EXTRACTED.replace("X1 GN D1P", "X1 D1P GN")
    with pytest.raises(MeasurementError, match="no Cn MIM found on the nets of cn1a"):
        corecn.take_out_cn(swapped)


def test_core_without_cn_fails():
    print("a netlist without the core")
    with pytest.raises(MeasurementError, match="no subcircuit pelvane_core"):
        corecn.take_out_cn(EXTRACTED.replace("pelvane_core", "other"))


def test_pair_blocks_of_the_six_port(tmp_path):
    print("the Y-matrix blocks of both pairs come out of the 6-port unchanged")
    generator = np.random.default_rng(7)
    y6 = (generator.normal(size=(6, 6)) + 1j * generator.normal(size=(6, 6))) * 1e-3
    y6 += np.eye(6) * 0.05
    freq = np.linspace(2.14e9, 2.74e9, 3)
    s6 = measure.y_to_s(np.repeat(y6[None], len(freq), 0))
    columns = {"frequency": freq}
    for i in range(6):
        for j in range(6):
            columns[f"S_{i + 1}_{j + 1}"] = s6[:, i, j]
    write_wrdata(tmp_path / "core_sp.txt", columns)
    files = corecn.pair_files(tmp_path)
    for pair, ports in corecn.PAIRS.items():
        network = measure.read_touchstone(files[pair], ports=4)
        y4 = measure.s_to_y(network.s)[1]
        assert np.allclose(y4, y6[np.ix_(ports, ports)], rtol=1e-6, atol=1e-12)


def test_plate_couplings_taken_out_by_nets():
    print("the coupling between the plate nets of each Cn found and taken out, nothing else")
    text, couplings = corecn.take_out_plates(COUPLED)
    assert couplings == pytest.approx({"cn1a": 0.3e-15, "cn1b": 1.7e-15,
                                       "cn2a": 1.9e-15, "cn2b": 2.1e-15}, rel=1e-9)
    lines = text.splitlines()
    assert not any(line.startswith(("C1 ", "C2 ", "C3 ", "C4 ", "+ 2.1f")) for line in lines)
    for kept in ("C5 GN VSS 4f", "C6 GN D1PX 0.9f", "C7 GP D1P 0.5f", "C8 GN D1P 7f",
                 "X1 GN D1P sky130_fd_pr__cap_mim_m3_1 w=4 l=4", "C0 D1P VSS 2.5f"):
        assert kept in lines


def test_plate_couplings_after_cn_taken_out():
    print("the couplings found in the core that has lost its Cn and gained its drain ports")
    without_cn, _ = corecn.take_out_cn(COUPLED)
    text, couplings = corecn.take_out_plates(without_cn)
    assert couplings["cn1a"] == pytest.approx(0.3e-15, rel=1e-9)
    assert ".subckt pelvane_core GP GN S1P S1N D2P D2N IB1 IB2 VDD VSS D1P D1N" in text.splitlines()


def test_unequal_plate_couplings_in_both_orders():
    print("unequal couplings of the two sides of stage 1, each order")
    for first, second in (("0.3f", "1.7f"), ("1.7f", "0.3f")):
        netlist = COUPLED.replace("C1 GN D1P 0.3f", f"C1 GN D1P {first}").replace(
            "C2 D1N GP 1.7f", f"C2 D1N GP {second}")
        _, couplings = corecn.take_out_plates(netlist)
        print(f"  {first} and {second}: {couplings['cn1a']:.3g} and {couplings['cn1b']:.3g} F")
        assert couplings["cn1a"] == pytest.approx(corecn.neutralize.parse_value(first), rel=1e-9)
        assert couplings["cn1b"] == pytest.approx(corecn.neutralize.parse_value(second), rel=1e-9)


def test_couplings_on_one_pair_of_nets_add():
    print("two capacitors between the plate nets of one Cn")
    _, couplings = corecn.take_out_plates(COUPLED.replace("C5 GN VSS 4f", "C5 D1P GN 0.2f"))
    assert couplings["cn1a"] == pytest.approx(0.5e-15, rel=1e-9)


def test_missing_plate_coupling_fails():
    print("a Cn without a coupling between its plate nets")
    with pytest.raises(MeasurementError, match=r"no coupling between the plate nets of cn2a"):
        corecn.take_out_plates(COUPLED.replace("C3 D2P D1N 1.9e-15\n", ""))
    with pytest.raises(MeasurementError, match="no coupling between the plate nets of cn1a"):
        corecn.take_out_plates(EXTRACTED.replace("C1 GN D1P 0.3f", "C1 GN D1PX 0.3f"))


def test_zero_or_garbled_plate_coupling_fails():
    print("a coupling of zero and one without a number")
    with pytest.raises(MeasurementError, match="coupling between the plates of cn2b is 0"):
        corecn.take_out_plates(COUPLED.replace("+ 2.1f", "+ 0"))
    with pytest.raises(MeasurementError, match="not a number"):
        corecn.take_out_plates(COUPLED.replace("C2 D1N GP 1.7f", "C2 D1N GP {cc}"))
    with pytest.raises(MeasurementError, match="without a value"):
        corecn.take_out_plates(COUPLED.replace("C2 D1N GP 1.7f", "C2 D1N GP"))


def test_plate_couplings_outside_the_core_fail():
    print("a netlist without the core")
    with pytest.raises(MeasurementError, match="no subcircuit pelvane_core"):
        corecn.take_out_plates(COUPLED.replace("pelvane_core", "other_core"))


def test_unequal_plates_fail(tmp_path):
    print("Cn plates of one pair 5% apart")
    plates = {"cn1a": 35e-15, "cn1b": 36.75e-15, "cn2a": 36e-15, "cn2b": 36e-15}
    with pytest.raises(MeasurementError, match="Cn1 plates differ"):
        corecn.report(plates, {}, {}, {}, io.StringIO())


def analytic_pair(folder, name, cgd, coupling_a=0.0, coupling_b=0.0):
    """A pair with Cgd on each side and a coupling from gate N to drain P (a) and from
    gate P to drain N (b)."""
    omega = 2 * np.pi * corecn.F0
    y = np.zeros((4, 4), dtype=complex)
    for gate, drain in ((0, 2), (1, 3)):
        y[gate, gate] += 1e-3 + 1j * omega * (100e-15 + cgd)
        y[drain, drain] += 5e-3 + 1j * omega * cgd
        y[gate, drain] -= 1j * omega * cgd
        y[drain, gate] += 20e-3 - 1j * omega * cgd
    for (gate, drain), coupling in (((1, 2), coupling_a), ((0, 3), coupling_b)):
        y[gate, gate] += 1j * omega * coupling
        y[drain, drain] += 1j * omega * coupling
        y[gate, drain] -= 1j * omega * coupling
        y[drain, gate] -= 1j * omega * coupling
    freq = np.array([2.4e9, 2.44e9, 2.48e9])
    return measure.write_touchstone(folder / f"{name}.s4p", freq,
                                    measure.y_to_s(np.repeat(y[None], 3, 0)))


def report_figures(plates, couplings, files, bare_files):
    out = io.StringIO()
    corecn.report(plates, couplings, files, bare_files, out)
    return {line.split("=")[0].strip(): float(line.split("=")[1])
            for line in out.getvalue().splitlines()}


def test_ratio_of_an_analytic_pair(tmp_path):
    print("Cn/Cgd of an analytic pair with Cgd of 40 fF, in both pairs")
    cn = 30e-15
    path = analytic_pair(tmp_path, "pair", 40e-15)
    plates = {"cn1a": cn, "cn1b": cn, "cn2a": 2 * cn, "cn2b": 2 * cn}
    couplings = dict.fromkeys(plates, 1e-15)
    figures = report_figures(plates, couplings, {"1": path, "2": path}, {"1": path, "2": path})
    assert figures["cgd1_ff"] == pytest.approx(40.0, rel=1e-3)
    assert figures["cn1_over_cgd"] == pytest.approx(0.75, rel=1e-3)
    assert figures["cn2_over_cgd"] == pytest.approx(1.5, rel=1e-3)


def test_ratio_with_the_plate_coupling_in_both_orders(tmp_path):
    print("Cn/Cgd with 1 and 3 fF of plate coupling moved from the pair to Cn, each order")
    cn, cgd = 30e-15, 40e-15
    plates = {"cn1a": cn, "cn1b": cn, "cn2a": cn, "cn2b": cn}
    bare = analytic_pair(tmp_path, "bare", cgd)
    for coupling_a, coupling_b in ((1e-15, 3e-15), (3e-15, 1e-15)):
        wired = analytic_pair(tmp_path, f"wired_{coupling_a:g}", cgd, coupling_a, coupling_b)
        couplings = {"cn1a": coupling_a, "cn1b": coupling_b, "cn2a": coupling_a, "cn2b": coupling_b}
        figures = report_figures(plates, couplings, {"1": wired, "2": wired}, {"1": bare, "2": bare})
        print(f"  sides {coupling_a * 1e15:g} and {coupling_b * 1e15:g} fF: "
              f"{figures['cn1_over_cgd']:.4f} without, {figures['cn1_with_plate_over_cgd']:.4f} with")
        assert figures["cn1a_plate_ff"] == pytest.approx(coupling_a * 1e15, rel=1e-6)
        assert figures["cn1b_plate_ff"] == pytest.approx(coupling_b * 1e15, rel=1e-6)
        assert figures["cgd1_ff"] == pytest.approx(38.0, rel=1e-3)
        assert figures["cn1_over_cgd"] == pytest.approx(30 / 38, rel=1e-3)
        assert figures["cn1_with_plate_ff"] == pytest.approx(32.0, rel=1e-6)
        assert figures["cgd1_without_plate_ff"] == pytest.approx(40.0, rel=1e-3)
        assert figures["cn1_with_plate_over_cgd"] == pytest.approx(0.8, rel=1e-3)
        assert figures["cn2_with_plate_over_cgd"] == pytest.approx(0.8, rel=1e-3)
