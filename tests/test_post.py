# Bench post-processing

import io
import math

import numpy as np
import pytest

from pelvane import measure, netlist, post
from pelvane.measure import MeasurementError

K_T0 = measure.BOLTZMANN * measure.T0


def write_wrdata(path, columns):
    """Write name -> vector as ngspice's wrdata does, a complex vector as two columns."""
    names, table = [], []
    for name, vector in columns.items():
        vector = np.asarray(vector)
        if np.iscomplexobj(vector):
            names += [name, name]
            table += [vector.real, vector.imag]
        else:
            names.append(name)
            table.append(vector)
    rows = np.array(table).T
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def figures(text):
    return {line.split("=")[0].strip(): float(line.split("=")[1]) for line in text.splitlines()}


def run_post(function, folder):
    out = io.StringIO()
    function(folder, out)
    return figures(out.getvalue())


# S-parameters

def single_ended(sdd, scc):
    """4-port S (P1, N1, P2, N2) with the given mode matrices and no mode conversion."""
    smm = np.zeros((4, 4), dtype=complex)
    smm[:2, :2], smm[2:, 2:] = sdd, scc
    return measure.MODES.T @ smm @ measure.MODES


def sp_columns(freq, s):
    columns = {"frequency": freq}
    for i in range(4):
        for j in range(4):
            columns[f"S_{i + 1}_{j + 1}"] = s[:, i, j]
    return columns


def test_sp_figures_of_known_modes(tmp_path):
    print("S11, S12 and K of a known mixed-mode amplifier")
    sdd = np.array([[0.1, 0.01], [5.0, 0.2]])
    scc = np.array([[0.3, 0.002], [0.5, 0.3]])
    s = single_ended(sdd, scc)
    band = np.linspace(2.39e9, 2.4935e9, 11)
    wide = np.geomspace(0.1e9, 10e9, 21)
    write_wrdata(tmp_path / "sp_band.txt", sp_columns(band, np.repeat(s[None], len(band), 0)))
    write_wrdata(tmp_path / "sp_wide.txt", sp_columns(wide, np.repeat(s[None], len(wide), 0)))
    write_wrdata(tmp_path / "sp_high.txt", sp_columns(HIGH, np.repeat(s[None], len(HIGH), 0)))
    result = run_post(post.post_sp, tmp_path)
    assert result["s11_max_db"] == pytest.approx(-20.0, abs=1e-4)
    assert result["s12_max_db"] == pytest.approx(-40.0, abs=1e-4)
    assert result["s21_min_db"] == pytest.approx(20 * math.log10(5.0), abs=1e-4)
    # delta = 0.1*0.2 - 0.01*5 = -0.03, K = (1 - 0.01 - 0.04 + 0.0009) / (2 * 0.05)
    assert result["k_min_dm"] == pytest.approx(9.509, rel=1e-5)
    assert result["delta_max_dm"] == pytest.approx(0.03, rel=1e-5)
    # delta = 0.09 - 0.001, K = (1 - 0.09 - 0.09 + 0.089**2) / (2 * 0.001)
    assert result["k_min_cm"] == pytest.approx((0.82 + 0.089 ** 2) / 0.002, rel=1e-5)
    for mode in ("dm", "cm"):
        for figure in ("k_min", "delta_max"):
            assert result[f"{figure}_{mode}_20g"] == pytest.approx(result[f"{figure}_{mode}"], rel=1e-9)


def test_sp_worst_point_is_taken(tmp_path):
    print("the worst S11 in the band, wherever it lies")
    band = np.linspace(2.39e9, 2.4935e9, 11)
    for worst in (2, 8):
        amplifier = np.array([[0.1, 0.01], [5.0, 0.1]])
        s = np.repeat(single_ended(amplifier, np.diag([0.1, 0.1]))[None], len(band), 0)
        s[worst] = single_ended(amplifier + np.diag([0.4, 0.0]), np.diag([0.1, 0.1]))
        write_wrdata(tmp_path / "sp_band.txt", sp_columns(band, s))
        write_wrdata(tmp_path / "sp_wide.txt", sp_columns(np.geomspace(0.1e9, 10e9, 5), s[:5]))
        write_wrdata(tmp_path / "sp_high.txt", sp_columns(HIGH[::5], s[:5]))
        result = run_post(post.post_sp, tmp_path)
        assert result["s11_max_db"] == pytest.approx(20 * math.log10(0.5), abs=1e-4)


@pytest.mark.parametrize("worst", [1, 3])
def test_sp_worst_common_mode_point_is_taken(tmp_path, worst):
    print(f"common-mode K dips at point {worst} of five, differential K stays")
    amplifier = np.array([[0.1, 0.01], [5.0, 0.2]])
    wide = np.geomspace(0.1e9, 10e9, 5)
    s = np.repeat(single_ended(amplifier, amplifier)[None], len(wide), 0)
    s[worst] = single_ended(amplifier, np.array([[0.1, 0.1], [5.0, 0.2]]))
    write_wrdata(tmp_path / "sp_band.txt", sp_columns(np.linspace(2.39e9, 2.4935e9, 5), s))
    write_wrdata(tmp_path / "sp_wide.txt", sp_columns(wide, s))
    write_wrdata(tmp_path / "sp_high.txt", sp_columns(HIGH[::5], np.repeat(s[:1], 5, 0)))
    result = run_post(post.post_sp, tmp_path)
    assert result["k_min_dm"] == pytest.approx(9.509, rel=1e-4)
    assert result["k_min_cm"] == pytest.approx(1.1804, rel=1e-4)
    assert result["k_min_cm_ghz"] == pytest.approx(wide[worst] / 1e9, rel=1e-4)
    assert result["delta_max_dm"] == pytest.approx(0.03, rel=1e-4)
    assert result["delta_max_cm"] == pytest.approx(0.48, rel=1e-4)
    assert result["delta_max_cm_ghz"] == pytest.approx(wide[worst] / 1e9, rel=1e-4)
    assert result["k_min_cm_20g"] == pytest.approx(1.1804, rel=1e-4)
    assert result["k_min_cm_20g_ghz"] == pytest.approx(wide[worst] / 1e9, rel=1e-4)


# the sweep above 10 GHz, with a common-mode dip placed at some point of it
HIGH = np.linspace(10e9, 20e9, 21)
AMPLIFIER = np.array([[0.1, 0.01], [5.0, 0.2]])
DIP = np.array([[0.1, 0.1], [5.0, 0.2]])


def write_stability(folder, wide_dip=None, high_dip=None, high=HIGH):
    """Band, decade and high sweeps of a steady amplifier, with the common-mode dip at the
    given point of the decade or of the high sweep."""
    wide = np.geomspace(0.1e9, 10e9, 81)
    steady = single_ended(AMPLIFIER, AMPLIFIER)
    sweeps = {"sp_band.txt": np.linspace(2.39e9, 2.4935e9, 5), "sp_wide.txt": wide,
              "sp_high.txt": high}
    for name, freq in sweeps.items():
        s = np.repeat(steady[None], len(freq), 0)
        dip = {"sp_wide.txt": wide_dip, "sp_high.txt": high_dip}.get(name)
        if dip is not None:
            s[dip] = single_ended(AMPLIFIER, DIP)
        write_wrdata(folder / name, sp_columns(freq, s))
    return wide


@pytest.mark.parametrize("dip", [7, 20])
def test_k_above_10ghz_only_in_the_20ghz_figures(tmp_path, dip):
    print(f"common-mode K dips at {HIGH[dip] / 1e9:g} GHz: the 10 GHz figures do not see it")
    write_stability(tmp_path, high_dip=dip)
    result = run_post(post.post_sp, tmp_path)
    assert result["k_min_cm"] == pytest.approx(9.509, rel=1e-4)
    assert result["delta_max_cm"] == pytest.approx(0.03, rel=1e-4)
    assert result["k_min_cm_20g"] == pytest.approx(1.1804, rel=1e-4)
    assert result["k_min_cm_20g_ghz"] == pytest.approx(HIGH[dip] / 1e9, rel=1e-9)
    assert result["delta_max_cm_20g"] == pytest.approx(0.48, rel=1e-4)
    assert result["delta_max_cm_20g_ghz"] == pytest.approx(HIGH[dip] / 1e9, rel=1e-9)
    assert result["k_min_dm_20g"] == pytest.approx(9.509, rel=1e-4)


@pytest.mark.parametrize("dip", [0, 80])
def test_k_below_10ghz_in_both_figures(tmp_path, dip):
    print("common-mode K dips at an end of the decade sweep: both windows see it")
    wide = write_stability(tmp_path, wide_dip=dip)
    result = run_post(post.post_sp, tmp_path)
    for suffix in ("", "_20g"):
        assert result[f"k_min_cm{suffix}"] == pytest.approx(1.1804, rel=1e-4)
        assert result[f"k_min_cm{suffix}_ghz"] == pytest.approx(wide[dip] / 1e9, rel=1e-9)


def test_high_sweep_point_at_10ghz_is_the_decade_sweeps(tmp_path):
    print("the high sweep's first point repeats 10 GHz, and the decade sweep's value holds")
    write_stability(tmp_path, high_dip=0)
    result = run_post(post.post_sp, tmp_path)
    assert result["k_min_cm_20g"] == pytest.approx(9.509, rel=1e-4)


@pytest.mark.parametrize("high, message", [
    (np.linspace(10e9, 19.5e9, 20), "does not cover 0.1 to 20 GHz"),
    (np.linspace(10.5e9, 20e9, 20), "gap from 10 to 10.5 GHz"),
    (HIGH[:1], "fewer than two points"),
    (HIGH[[0, 1, 3, 2, *range(4, 21)]], "not strictly increasing"),
])
def test_high_sweep_short_or_apart_fails(tmp_path, high, message):
    print(f"a high sweep of {high[0] / 1e9:g} to {high[-1] / 1e9:g} GHz")
    write_stability(tmp_path, high=high)
    with pytest.raises(MeasurementError, match=message):
        post.post_sp(tmp_path, io.StringIO())


def test_decade_sweep_short_of_10ghz_fails(tmp_path):
    print("a decade sweep that stops at 9 GHz")
    write_stability(tmp_path)
    data = (tmp_path / "sp_wide.txt").read_text().splitlines()
    (tmp_path / "sp_wide.txt").write_text("\n".join(data[:-2]) + "\n")
    with pytest.raises(MeasurementError, match="gap from 8.91251 to 10 GHz"):
        post.post_sp(tmp_path, io.StringIO())


@pytest.mark.parametrize("garble", ["missing", "text", "truncated", "no_column"])
def test_garbled_or_missing_high_sweep_fails(tmp_path, garble):
    print(f"high sweep {garble}")
    write_stability(tmp_path)
    path = tmp_path / "sp_high.txt"
    lines = path.read_text().splitlines()
    if garble == "missing":
        path.unlink()
    elif garble == "text":
        path.write_text("\n".join(lines[:3] + [lines[3].replace("e", "x", 1)] + lines[4:]) + "\n")
    elif garble == "truncated":
        path.write_text("\n".join(lines[:-1] + [lines[-1][:40]]) + "\n")
    else:
        path.write_text("\n".join(line.rsplit(" ", 2)[0] for line in lines) + "\n")
    with pytest.raises(MeasurementError):
        post.post_sp(tmp_path, io.StringIO())


def test_sp_missing_file_fails(tmp_path):
    print("a missing S-parameter file")
    with pytest.raises(MeasurementError, match="no such wrdata file"):
        post.post_sp(tmp_path, io.StringIO())


# netlists of a run folder

CELLS = """* cells of a small run
.subckt pelvane_core GP GN S1P D2P IB1 VDD VSS
XM1a D1P GP S1P VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X7 D1P GP S1P VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X8 S1P GP D1P VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X9 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
XR1a1 VDD D1P VSS sky130_fd_pr__res_high_po w=5.73 l=4
X3 D2P D1P S2P VSS sky130_fd_pr__nfet_01v8 w=4
+ l=0.15
XM1r IB1 G1R VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15
XRba G1R GP VSS sky130_fd_pr__res_high_po w=0.35 l=40
X20 GN NET_A VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=20
X21 NET_A G1R VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=20
C5 NET_A VSS 0.1f
XRd1 DEC VSS VSS sky130_fd_pr__res_high_po w=5.73 l=1
.ends pelvane_core
.subckt pelvane_coils PADP S1P VDD VSS1
Rlga LGXP PADP 1
Rlsa S1P VSS1 1
.ends pelvane_coils
.subckt pelvane_package VDDB VSSB VDD VSS
RVDD VDDB VDD 0.1
RVSS VSSB VSS 0.1
.ends pelvane_package
.subckt pelvane_buffer D2P OUTP VSS
XM3a VDDF D2P OUTP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
.ends pelvane_buffer
"""

RUN = """* run of a small top level
.subckt pelvane GP S1P D2P OUTP VDD VSS VSS1
Xcore GP GN S1P D2P IB1 VDD VSS pelvane_core
Xcoils PADP S1P VDD VSS1 pelvane_coils
Xbuffer D2P OUTP VSS pelvane_buffer
.ends pelvane
Xpackage VDDB 0 VDD VSS pelvane_package
Xdut G S D2 OUT VDD VSS VSS1 pelvane
.control
meas ac gain_db find gain at=2.44e9
.endc
"""


def write_netlist(folder):
    (folder / "cells.spice").write_text(CELLS)
    (folder / "run.sp").write_text(RUN)


def test_device_paths_resolve_to_cells_and_nets(tmp_path):
    print("device vectors resolve to their cell, nets and simulator node names")
    write_netlist(tmp_path)
    circuit = netlist.run_netlist(tmp_path)
    cell, element, where = circuit.resolve(
        netlist.device_path("i(@m.xdut.xcore.x3.msky130_fd_pr__nfet_01v8[id])"))
    assert (cell, element.name, element.nets) == ("pelvane_core", "x3", ["d2p", "d1p", "s2p", "vss"])
    assert [circuit.node(where, net) for net in element.nets] == [
        "d2", "xdut.xcore.d1p", "xdut.xcore.s2p", "vss"]
    cell, element, _ = circuit.resolve(netlist.device_path("onoise.r.xdut.xcoils.rlga"))
    assert (cell, element.nets) == ("pelvane_coils", ["lgxp", "padp"])


def test_unknown_device_path_fails(tmp_path):
    print("a device path that names no instance")
    write_netlist(tmp_path)
    circuit = netlist.run_netlist(tmp_path)
    with pytest.raises(MeasurementError, match="no instance"):
        circuit.resolve(netlist.device_path("onoise.r.xdut.xnew.rx"))
    with pytest.raises(MeasurementError, match="not a device vector"):
        netlist.device_path("frequency")


def test_missing_netlist_fails(tmp_path):
    print("a run folder without cells.spice")
    (tmp_path / "run.sp").write_text(RUN)
    with pytest.raises(MeasurementError, match="no such netlist"):
        netlist.run_netlist(tmp_path)


# device figures

def write_raw(path, vectors):
    """Write one operating point as an ngspice ASCII raw file."""
    names = list(vectors)
    lines = ["Title: test", "Plotname: Operating Point", "Flags: real",
             f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines += ["Values:", f" 0\t{vectors[names[0]]:.15e}"]
    lines += [f"\t{vectors[name]:.15e}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")


def linear_devices(gm, gds, gmb):
    """Node voltages and drain currents of a point and its probe steps, for devices
    with the given small-signal parameters, all at 1 mA."""
    base = {"xdut.xcore.d1p": 1.6, "g": 0.7, "s": 0.0, "xdut.xcore.s2p": 0.8, "d2": 1.75,
            "out": 1.0, "xdut.xbuffer.vddf": 1.8, "vss": 0.0}
    moves = {"ipgp": {"g": 2e-3, "xdut.xcore.d1p": -5e-3, "xdut.xcore.s2p": -3e-3},
             "ips1p": {"s": 4e-5, "xdut.xcore.d1p": 1e-4},
             "ipd1p": {"xdut.xcore.d1p": 2e-3, "xdut.xcore.s2p": 1.4e-3, "d2": -1e-4},
             "ips2p": {"xdut.xcore.s2p": 1.4e-3, "d2": 8e-4},
             "ipd2p": {"d2": 2e-3, "xdut.xcore.s2p": 7e-5}}
    devices = {"xm1a": ("xdut.xcore.d1p", "g", "s"), "x7": ("xdut.xcore.d1p", "g", "s"),
               "x8": ("xdut.xcore.d1p", "g", "s"), "x3": ("d2", "xdut.xcore.d1p", "xdut.xcore.s2p")}

    def point(shift):
        nodes = {node: value + shift.get(node, 0.0) for node, value in base.items()}
        vectors = {f"v({node})": value for node, value in nodes.items()}
        for name, (drain, gate, source) in devices.items():
            vgs = nodes[gate] - nodes[source] - (base[gate] - base[source])
            vds = nodes[drain] - nodes[source] - (base[drain] - base[source])
            vbs = -nodes[source] + base[source]
            vectors[f"i(@m.xdut.xcore.{name}.msky130_fd_pr__nfet_01v8[id])"] = (
                1e-3 + gm * vgs + gds * vds + gmb * vbs)
        vectors["i(@m.xdut.xcore.x9.msky130_fd_pr__nfet_01v8[id])"] = 0.0
        vectors["i(@m.xdut.xbuffer.xm3a.msky130_fd_pr__nfet_01v8[id])"] = 0.8e-3
        return vectors

    steps = {"op.raw": point({})}
    for probe, move in moves.items():
        steps[f"step_{probe}_1.raw"] = point(move)
        steps[f"step_{probe}_-1.raw"] = point({node: -value for node, value in move.items()})
    return steps


def write_ac_run(folder, gm=20e-3, gds=0.6e-3, gmb=4e-3):
    write_netlist(folder)
    for name, vectors in linear_devices(gm, gds, gmb).items():
        write_raw(folder / name, vectors)


def test_ac_device_figures_of_known_devices(tmp_path):
    print("gm and current of devices found by nets, renumbered and listed source first")
    write_ac_run(tmp_path)
    result = run_post(post.post_ac, tmp_path)
    assert result["m1_devices"] == 3
    assert result["id_m1_ma"] == pytest.approx(3.0, rel=1e-9)
    assert result["gm_m1_ms"] == pytest.approx(60.0, rel=1e-6)
    assert result["gds_m1_ms"] == pytest.approx(1.8, rel=1e-5)
    assert result["gm_m2_ms"] == pytest.approx(20.0, rel=1e-6)
    assert result["gds_m2_ms"] == pytest.approx(0.6, rel=1e-5)
    assert result["id_m3_ma"] == pytest.approx(0.8, rel=1e-9)


def test_ac_gm_is_not_taken_from_gds(tmp_path):
    print("gm and gds kept apart, and a negative gm kept negative")
    write_ac_run(tmp_path, gm=-5e-3, gds=10e-3, gmb=0.0)
    result = run_post(post.post_ac, tmp_path)
    assert result["gm_m2_ms"] == pytest.approx(-5.0, rel=1e-6)
    assert result["gds_m2_ms"] == pytest.approx(10.0, rel=1e-6)


def test_ac_without_the_device_fails(tmp_path):
    print("no device of the core on M1's nets")
    write_ac_run(tmp_path)
    (tmp_path / "cells.spice").write_text(
        CELLS.replace("D1P GP S1P", "D1P GN S1P").replace("S1P GP D1P", "S1P GN D1P"))
    with pytest.raises(MeasurementError, match="no MOS device of pelvane_core with gate GP"):
        post.post_ac(tmp_path, io.StringIO())


def test_ac_missing_step_fails(tmp_path):
    print("a missing probe step")
    write_ac_run(tmp_path)
    (tmp_path / "step_ipd1p_-1.raw").unlink()
    with pytest.raises(MeasurementError, match="no such raw file"):
        post.post_ac(tmp_path, io.StringIO())


def test_raw_file_with_too_few_values_fails(tmp_path):
    print("a raw file cut short")
    write_raw(tmp_path / "op.raw", {"v(a)": 1.0, "v(b)": 2.0})
    text = (tmp_path / "op.raw").read_text().splitlines()
    (tmp_path / "op.raw").write_text("\n".join(text[:-1]) + "\n")
    with pytest.raises(MeasurementError, match="1 values|2 values"):
        measure.read_raw(tmp_path / "op.raw")


# noise

def noise_columns(inoise, devices):
    total = math.sqrt(sum(devices.values()))
    columns = {"frequency": np.array([2.44e9]), "inoise_spectrum": np.array([inoise]),
               "onoise_spectrum": np.array([total])}
    for name, power in devices.items():
        columns[f"onoise.{name}"] = np.array([math.sqrt(power)])
        columns[f"onoise.{name}.id"] = np.array([math.sqrt(power)])
    return columns


def test_noise_figure_and_shares(tmp_path):
    print("amplifier noise equal to the source's gives 3.01 dB, shared 3:1")
    write_netlist(tmp_path)
    transfer = 40.0
    source = 4 * K_T0 * 100 * transfer
    devices = {"m.xdut.xcore.xm1a.msky130_fd_pr__nfet_01v8": 0.5 * source,
               "m.xdut.xcore.x7.msky130_fd_pr__nfet_01v8": 0.25 * source,
               "r.xdut.xcore.xr1a1.rbody": 0.25 * source}
    inoise = math.sqrt(sum(devices.values()) / transfer)
    write_wrdata(tmp_path / "noise.txt", noise_columns(inoise, devices))
    result = run_post(post.post_noise, tmp_path)
    assert result["nf_db"] == pytest.approx(10 * math.log10(2), abs=1e-6)
    assert result["f1_m1"] == pytest.approx(0.75, rel=1e-5)
    assert result["f1_r1"] == pytest.approx(0.25, rel=1e-5)
    assert result["f1_other"] == 0


def test_noise_groups_by_nets(tmp_path):
    print("renumbered devices placed by their nets: M1 source first, stage 2, gate bias in pieces, supply damping and package")
    write_netlist(tmp_path)
    source = 4 * K_T0 * 100
    devices = {"m.xdut.xcore.x3.msky130_fd_pr__nfet_01v8": 0.3 * source,
               "m.xdut.xcore.x8.msky130_fd_pr__nfet_01v8": 0.15 * source,
               "r.xdut.xcore.xrba.rbody": 0.1 * source,
               "r.xdut.xcore.x20.x0.rbody": 0.05 * source,
               "r.xdut.xcore.x21.x0.rbody": 0.05 * source,
               "r.xdut.xcoils.rlga": 0.1 * source,
               "r.xdut.xcoils.rlsa": 0.05 * source,
               "r.xdut.xcore.xrd1.rbody": 0.02 * source,
               "r.xpackage.rvdd": 0.01 * source}
    write_wrdata(tmp_path / "noise.txt",
                 noise_columns(math.sqrt(sum(devices.values())), devices))
    result = run_post(post.post_noise, tmp_path)
    assert result["f1_supply"] == pytest.approx(0.03, rel=1e-5)
    assert result["f1_stage2"] == pytest.approx(0.3, rel=1e-5)
    assert result["f1_m1"] == pytest.approx(0.15, rel=1e-5)
    assert result["f1_gate_bias"] == pytest.approx(0.2, rel=1e-5)
    assert result["f1_lg"] == pytest.approx(0.1, rel=1e-5)
    assert result["f1_ls"] == pytest.approx(0.05, rel=1e-5)


def test_noise_of_unplaced_devices(tmp_path):
    print("unplaced devices: 0.5% of the noise goes to other, 2% fails")
    write_netlist(tmp_path)
    source = 4 * K_T0 * 100
    for share, fails in ((0.005, False), (0.02, True)):
        devices = {"m.xdut.xcore.x9.msky130_fd_pr__nfet_01v8": share * source,
                   "r.xdut.xcoils.rlga": (1 - share) * source}
        write_wrdata(tmp_path / "noise.txt",
                     noise_columns(math.sqrt(sum(devices.values())), devices))
        if fails:
            with pytest.raises(MeasurementError, match="placed in no group hold 2.0%"):
                post.post_noise(tmp_path, io.StringIO())
        else:
            assert run_post(post.post_noise, tmp_path)["f1_other"] == pytest.approx(share, rel=1e-5)


def test_noise_that_does_not_add_up_fails(tmp_path):
    print("device noise that misses the total")
    write_netlist(tmp_path)
    columns = noise_columns(1e-9, {"r.xdut.xcore.xr1a1.rbody": 1e-18})
    columns["onoise_spectrum"] = columns["onoise_spectrum"] * 2
    write_wrdata(tmp_path / "noise.txt", columns)
    with pytest.raises(MeasurementError, match="adds to"):
        post.post_noise(tmp_path, io.StringIO())


# transient

def tone_columns(t, vout, vsrc, power):
    return {"time": t, "vout": vout, "vsrc": vsrc, "psupply": np.full_like(t, power)}


def test_tran_gain_and_power(tmp_path):
    print("a 10x output over half the source is 20 dB, 12 mW of supply")
    t = np.linspace(0, 18e-9, 9001)
    vsrc = 0.01 * np.sin(2 * np.pi * post.F0 * t)
    vout = 0.05 * np.sin(2 * np.pi * post.F0 * t + 0.3) + 0.02 * np.sin(4 * np.pi * post.F0 * t)
    write_wrdata(tmp_path / "tran.txt", tone_columns(t, vout, vsrc, 12e-3))
    result = run_post(post.post_tran, tmp_path)
    assert result["gain_db"] == pytest.approx(20.0, abs=0.01)
    assert result["pdc_mw"] == pytest.approx(12.0, rel=1e-5)
    assert result["pin_dbm"] == pytest.approx(
        10 * math.log10(0.01 ** 2 / 800 / 1e-3), abs=0.01)


def test_p1db_of_a_tanh_stage(tmp_path):
    print("1 dB point of a tanh stage against its describing function")
    t = np.linspace(0, 10e-9, 5001)
    gain, vsat = 10.0, 0.2
    powers = np.concatenate(([-60.0], np.arange(-40, -5, 2.0)))
    for index, p_dbm in enumerate(powers):
        vs = measure.source_voltage_peak(p_dbm)
        vin = vs / 2 * np.sin(2 * np.pi * post.F0 * t)
        vout = vsat * np.tanh(gain * vin / vsat)
        write_wrdata(tmp_path / f"p1db_{index}.txt",
                     tone_columns(t, vout, vs * np.sin(2 * np.pi * post.F0 * t), 1e-3))
    result = run_post(post.post_p1db, tmp_path)

    # reference: the tanh describing function falls to -1 dB at x = a*gain/vsat of 0.5985
    x = np.linspace(0.3, 1.0, 7001)
    phase = np.linspace(0, 2 * np.pi, 4001)[:-1]
    describing = np.array([2 * np.mean(np.tanh(a * np.sin(phase)) * np.sin(phase)) / a for a in x])
    a_1db = np.interp(-1.0, 20 * np.log10(describing[::-1]), x[::-1])
    vin_peak = a_1db * vsat / gain
    reference = float(measure.available_power_dbm(2 * vin_peak))
    assert result["ip1db_dbm"] == pytest.approx(reference, abs=0.3)


def test_p1db_needs_a_sweep(tmp_path):
    print("a sweep of one point")
    t = np.linspace(0, 10e-9, 2001)
    write_wrdata(tmp_path / "p1db_0.txt",
                 tone_columns(t, np.sin(2 * np.pi * post.F0 * t), np.sin(2 * np.pi * post.F0 * t), 0))
    with pytest.raises(MeasurementError, match="sweep files"):
        post.post_p1db(tmp_path, io.StringIO())


def test_missing_run_folder_fails(monkeypatch):
    print("no run folder")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["tran"]) == 1


# two tones

def two_tone_record(path, p_dbm, stage, extra_low=0.0, extra_high=0.0, floor=0.0):
    """A two-tone run through a memoryless stage of the port voltage, written as the bench does,
    with extra third-order products that scale as the cube of the tone, and a floor of fixed
    products."""
    t = np.arange(20e-9, 120e-9 + 1e-15, 5e-12)
    tone = measure.source_voltage_peak(p_dbm)
    vsrc = tone * (np.cos(2 * np.pi * post.TONE_LOW * t) + np.cos(2 * np.pi * post.TONE_HIGH * t))
    cube = (tone / 2) ** 3
    vout = (stage(vsrc / 2) + extra_low * cube * np.cos(2 * np.pi * post.PRODUCT_LOW * t)
            + extra_high * cube * np.cos(2 * np.pi * post.PRODUCT_HIGH * t)
            + floor * (np.cos(2 * np.pi * post.PRODUCT_LOW * t)
                       + np.cos(2 * np.pi * post.PRODUCT_HIGH * t)))
    write_wrdata(path, {"time": t, "vout": vout, "vsrc": vsrc})


def cubic_intercept(a1, a3, powers):
    """Lowest input IP3 that the bench's arithmetic gives on y = a1 x + a3 x^3 at these powers,
    from the closed form of the tone and the product, and the asymptotic IP3."""
    found = []
    for p_dbm in powers:
        amplitude = measure.source_voltage_peak(p_dbm) / 2
        fundamental = abs(a1 * amplitude + 9 / 4 * a3 * amplitude ** 3)
        product = 3 / 4 * abs(a3) * amplitude ** 3
        found.append(p_dbm + 10 * math.log10(fundamental / product))
    return min(found), float(measure.available_power_dbm(2 * math.sqrt(4 / 3 * abs(a1 / a3))))


@pytest.mark.parametrize("sign", [-1.0, 1.0])
def test_iip3_of_a_cubic_stage(tmp_path, sign):
    print(f"IP3 of y = a1 x + a3 x^3, a3 of sign {sign:+g}, against the closed form")
    a1 = 10.0
    intercept = measure.source_voltage_peak(-10.0) / 2
    a3 = sign * 4 / 3 * a1 / intercept ** 2
    for index, p_dbm in enumerate((-40.0, -34.0)):
        two_tone_record(tmp_path / f"iip3_{index}.txt", p_dbm, lambda x: a1 * x + a3 * x ** 3)
    result = run_post(post.post_iip3, tmp_path)
    expected, asymptote = cubic_intercept(a1, a3, (-40.0, -34.0))
    assert asymptote == pytest.approx(-10.0, abs=1e-9)
    assert result["iip3_dbm"] == pytest.approx(expected, abs=0.01)
    assert result["iip3_dbm"] == pytest.approx(-10.0, abs=0.1)
    assert result["pin_1_dbm"] == pytest.approx(-40.0, abs=0.01)
    assert result["pin_2_dbm"] == pytest.approx(-34.0, abs=0.01)
    assert result["gain_1_db"] == pytest.approx(20.0, abs=0.05)
    assert result["slope_im3_low"] == pytest.approx(3.0, abs=0.01)
    assert result["slope_fundamental"] == pytest.approx(1.0, abs=0.02)
    assert result["im3_1_dbc"] == pytest.approx(-60.0, abs=0.1)


@pytest.mark.parametrize("side", ["low", "high"])
def test_iip3_takes_the_worse_side(tmp_path, side):
    print(f"the {side} product 6 dB above the other sets the IP3")
    a1, a3 = 10.0, -4 / 3 * 10.0 / (measure.source_voltage_peak(-10.0) / 2) ** 2
    extra = {f"extra_{side}": 3 / 4 * a3}
    for index, p_dbm in enumerate((-40.0, -34.0)):
        two_tone_record(tmp_path / f"iip3_{index}.txt", p_dbm, lambda x: a1 * x + a3 * x ** 3,
                        **extra)
    result = run_post(post.post_iip3, tmp_path)
    other = "high" if side == "low" else "low"
    assert result[f"iip3_{other}_dbm"] == pytest.approx(-10.0, abs=0.1)
    assert result[f"iip3_{side}_dbm"] == pytest.approx(-13.0, abs=0.1)
    assert result["iip3_dbm"] == result[f"iip3_{side}_dbm"]
    assert result["im3_1_dbc"] == pytest.approx(-54.0, abs=0.1)


def test_iip3_off_the_slope_fails(tmp_path):
    print("products held at a floor rise 0 dB a dB, and no IP3 is given")
    for index, p_dbm in enumerate((-40.0, -34.0)):
        two_tone_record(tmp_path / f"iip3_{index}.txt", p_dbm, lambda x: 10 * x, floor=1e-5)
    out = io.StringIO()
    with pytest.raises(MeasurementError, match="rises"):
        post.post_iip3(tmp_path, out)
    assert "iip3_dbm" not in out.getvalue()


def test_iip3_needs_two_powers(tmp_path):
    print("one two-tone file, then none")
    two_tone_record(tmp_path / "iip3_0.txt", -40.0, lambda x: 10 * x)
    with pytest.raises(MeasurementError, match="1 two-tone files"):
        post.post_iip3(tmp_path, io.StringIO())
    (tmp_path / "iip3_0.txt").unlink()
    with pytest.raises(MeasurementError, match="0 two-tone files"):
        post.post_iip3(tmp_path, io.StringIO())


def test_iip3_garbled_file_fails(tmp_path):
    print("a run cut short in the middle of a row")
    for index, p_dbm in enumerate((-40.0, -34.0)):
        two_tone_record(tmp_path / f"iip3_{index}.txt", p_dbm, lambda x: 10 * x - 1e3 * x ** 3)
    path = tmp_path / "iip3_1.txt"
    path.write_text(path.read_text()[:-20])
    with pytest.raises(MeasurementError, match="ragged row"):
        post.post_iip3(tmp_path, io.StringIO())


# long tones

def long_record(path, p_dbm, late_gain=1.0, ib1_ramp=0.0, b2_dip=0.0, g1r_step=0.0,
                start=0.0, stop=260e-9):
    """A long tone through a tanh stage whose gain takes late_gain times its value after 50 ns,
    with bias nets that ramp slowly, dip at the start of the tone and recover, or step late."""
    t = np.arange(start, stop + 1e-15, 5e-12)
    vs = measure.source_voltage_peak(p_dbm)
    vsrc = vs * np.sin(2 * np.pi * post.F0 * t)
    scale = np.where(t < 50e-9, 1.0, late_gain)
    vout = scale * 0.4 * np.tanh(10 * (vsrc / 2) / 0.4)
    columns = {"time": t, "vout": vout, "vsrc": vsrc,
               "idd": 7e-3 * scale + 1e-4 * np.sin(2 * np.pi * 2 * post.F0 * t),
               "ib1": 0.9 + ib1_ramp * np.clip((t - 20e-9) / 100e-9, 0, 1),
               "ib2": np.full_like(t, 0.7),
               "g1r": 0.6 + g1r_step * (t > 150e-9) + 0.01 * np.sin(2 * np.pi * post.F0 * t),
               "b2": 0.8 + b2_dip * ((t > 2e-9) & (t < 30e-9))}
    write_wrdata(path, columns)


def test_long_tone_finds_drift_of_gain_and_bias(tmp_path):
    print("the gain falls 0.5 dB after 50 ns, IB1 ramps up 3 mV, B2 dips 2 mV and recovers, "
          "G1R steps up 0.5 mV")
    powers = (-40.0, -26.0, -20.0, -16.0, -12.0)
    for index, p_dbm in enumerate(powers):
        long_record(tmp_path / f"long_{index}.txt", p_dbm, late_gain=10 ** (-0.5 / 20),
                    ib1_ramp=3e-3, b2_dip=-2e-3, g1r_step=0.5e-3)
    result = run_post(post.post_p1db_long, tmp_path)

    # tanh x over x falls by x^2 / 4 in the fundamental
    x = 10 * measure.source_voltage_peak(-40.0) / 2 / 0.4
    assert result["gain_small_db"] == pytest.approx(20 + 20 * math.log10(1 - x ** 2 / 4), abs=0.002)
    assert result["gain_shift_db"] == pytest.approx(-0.5, abs=0.01)
    assert result["idd_shift_pct"] == pytest.approx(100 * (10 ** (-0.5 / 20) - 1), abs=0.05)
    expected = {"ib1": (0.0, 3.0), "ib2": (0.0, 0.0), "g1r": (0.0, 0.5), "b2": (-2.0, 0.0)}
    for net, (first, last) in expected.items():
        assert result[f"{net}_first_mv"] == pytest.approx(first, abs=0.01)
        assert result[f"{net}_last_mv"] == pytest.approx(last, abs=0.01)

    # the last 200 ns start at 60 ns, when IB1's ramp is part way and G1R has not stepped
    middle = 60e-9 - post.LONG_CYCLES / post.F0 / 2
    assert result["ib1_settle_mv"] == pytest.approx(3.0 * (1 - (middle - 20e-9) / 100e-9), abs=0.01)
    assert result["g1r_settle_mv"] == pytest.approx(0.5, abs=0.01)
    assert result["b2_settle_mv"] == pytest.approx(0.0, abs=0.01)

    # a gain that falls alike at every power leaves the 1 dB point where it was
    assert result["ip1db_last_dbm"] == pytest.approx(result["ip1db_first_dbm"], abs=0.01)


def test_long_tone_of_a_steady_stage(tmp_path):
    print("nothing moves over the record")
    for index, p_dbm in enumerate((-40.0, -20.0, -12.0)):
        long_record(tmp_path / f"long_{index}.txt", p_dbm)
    result = run_post(post.post_p1db_long, tmp_path)
    assert result["gain_shift_db"] == pytest.approx(0.0, abs=1e-3)
    for net in post.BIAS_NETS:
        assert result[f"{net}_first_mv"] == pytest.approx(0.0, abs=1e-3)
        assert result[f"{net}_last_mv"] == pytest.approx(0.0, abs=1e-3)


def test_long_tone_faults(tmp_path):
    print("two files, a short record, a record that does not start from rest, a missing bias net")
    for index, p_dbm in enumerate((-40.0, -20.0)):
        long_record(tmp_path / f"long_{index}.txt", p_dbm)
    with pytest.raises(MeasurementError, match="2 long-tone files"):
        post.post_p1db_long(tmp_path, io.StringIO())
    long_record(tmp_path / "long_2.txt", -12.0, stop=15e-9)
    with pytest.raises(MeasurementError, match="not a long tone"):
        post.post_p1db_long(tmp_path, io.StringIO())
    long_record(tmp_path / "long_2.txt", -12.0, start=5e-9)
    with pytest.raises(MeasurementError, match="not a long tone from rest"):
        post.post_p1db_long(tmp_path, io.StringIO())
    long_record(tmp_path / "long_2.txt", -12.0)
    data = measure.read_wrdata(tmp_path / "long_2.txt")
    del data["g1r"]
    write_wrdata(tmp_path / "long_2.txt", data)
    with pytest.raises(MeasurementError, match="no vector 'g1r'"):
        post.post_p1db_long(tmp_path, io.StringIO())


@pytest.mark.parametrize("values", [[0.1, -0.3, 0.2], [0.2, -0.3, 0.1]])
def test_largest_keeps_its_sign(values):
    assert post.largest(values) == -0.3
    assert post.largest([-value for value in values]) == 0.3
