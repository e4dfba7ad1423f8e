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


def test_unequal_plates_fail(tmp_path):
    print("Cn plates of one pair 5% apart")
    plates = {"cn1a": 35e-15, "cn1b": 36.75e-15, "cn2a": 36e-15, "cn2b": 36e-15}
    with pytest.raises(MeasurementError, match="Cn1 plates differ"):
        corecn.report(plates, {}, io.StringIO())


def test_ratio_of_an_analytic_pair(tmp_path):
    print("Cn/Cgd of an analytic pair with Cgd of 40 fF, in both pairs")
    cgd, cn = 40e-15, 30e-15
    omega = 2 * np.pi * corecn.F0
    y = np.zeros((4, 4), dtype=complex)
    for gate, drain in ((0, 2), (1, 3)):
        y[gate, gate] += 1e-3 + 1j * omega * (100e-15 + cgd)
        y[drain, drain] += 5e-3 + 1j * omega * cgd
        y[gate, drain] -= 1j * omega * cgd
        y[drain, gate] += 20e-3 - 1j * omega * cgd
    freq = np.array([2.4e9, 2.44e9, 2.48e9])
    path = measure.write_touchstone(tmp_path / "pair.s4p", freq,
                                    measure.y_to_s(np.repeat(y[None], 3, 0)))
    out = io.StringIO()
    plates = {"cn1a": cn, "cn1b": cn, "cn2a": 2 * cn, "cn2b": 2 * cn}
    corecn.report(plates, {"1": path, "2": path}, out)
    figures = {line.split("=")[0].strip(): float(line.split("=")[1])
               for line in out.getvalue().splitlines()}
    assert figures["cgd1_ff"] == pytest.approx(40.0, rel=1e-3)
    assert figures["cn1_over_cgd"] == pytest.approx(0.75, rel=1e-3)
    assert figures["cn2_over_cgd"] == pytest.approx(1.5, rel=1e-3)
