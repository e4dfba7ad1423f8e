# Terminal voltages and headroom

import io
import shutil

import numpy as np
import pytest

from pelvane import headroom, measure, netlist, post
from pelvane.measure import MeasurementError

F0 = post.F0

# twelve cycles, 400 points a cycle, so that every peak and trough is a point
TIME = np.arange(12 * 400 + 1) / (400 * F0)


def write_wrdata(path, columns):
    names = list(columns)
    rows = np.array([np.asarray(columns[name], dtype=float) for name in names]).T
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def post_lines(function, folder):
    out = io.StringIO()
    function(folder, out)
    text = out.getvalue()
    return post.figures(text), text


def source(power_dbm, time):
    """Differential source voltage of a tone of the given available power."""
    return measure.source_voltage_peak(power_dbm) * np.cos(2 * np.pi * F0 * time)


# overload

OVERLOAD_CELLS = """* cells of a small amplifier
.subckt pelvane_core D1 G1 D2 G2 VDD VSS
X0 D1 G1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X1 VSS G1 D1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X2 D2 G2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
.ends pelvane_core
.subckt pelvane_buffer G3 OUT VDD VSS
XM3 VDD G3 OUT VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2
C1 OUT VSS 10f
.ends pelvane_buffer
"""

OVERLOAD_RUN = """* run of a small amplifier
.include cells.spice
.subckt pelvane D1 G1 D2 G2 G3 OUT VDD VSS
Xcore D1 G1 D2 G2 VDD VSS pelvane_core
Xbuffer G3 OUT VDD VSS pelvane_buffer
.ends pelvane
Xdut D1 G1 D2 G2 G3 OUT VDD 0 pelvane
.control
tran 2p 100n
.endc
"""


def write_overload_netlist(folder):
    (folder / "cells.spice").write_text(OVERLOAD_CELLS)
    (folder / "run.sp").write_text(OVERLOAD_RUN)


def overload_nodes(time, nfet_peak, pfet_low):
    """Node voltages in which the nfet's drain D1 swings to nfet_peak and the pfet's drain
    D2 down to pfet_low, each once, at different instants."""
    phase = 2 * np.pi * F0 * time
    return {
        "d1": 1.0 + (nfet_peak - 1.0) * np.cos(phase),
        "g1": np.full_like(time, 0.6),
        "d2": 0.9 - (0.9 - pfet_low) * np.cos(phase + np.pi / 2),
        "g2": np.full_like(time, 0.9),
        "g3": np.full_like(time, 1.5),
        "out": np.full_like(time, 0.9),
        "vdd": np.full_like(time, 1.8),
    }


def write_overload_record(path, power, nodes, time):
    write_wrdata(path, {"time": time, "vsrc": source(power, time),
                        **{f"v({node})": value for node, value in nodes.items()}})


def test_overload_takes_the_nfet_drain_swing(tmp_path):
    print("an nfet drain swinging to 2.1 V over a pfet whose drain falls 1.7 V below its source")
    write_overload_netlist(tmp_path)
    time = TIME
    write_overload_record(tmp_path / "overload_0.txt", -10, overload_nodes(time, 2.1, 0.1), time)
    write_overload_record(tmp_path / "overload_1.txt", 0, overload_nodes(time, 1.5, -0.4), time)
    found, text = post_lines(post.post_overload, tmp_path)
    assert found["overload_v"] == pytest.approx(2.1, abs=1e-9)
    assert found["overload_0dbm_v"] == pytest.approx(2.2, abs=1e-9)
    assert found["overload_transistors"] == 4
    assert "overload_v: 2.1000 V, drain d1 to source 0, of xdut.xcore.x0" in text
    assert "2 instances on these nodes" in text
    assert "overload_0dbm_v: 2.2000 V, drain d2 to source vdd, of xdut.xcore.x2" in text


def test_overload_takes_the_pfet_when_it_is_worse(tmp_path):
    print("the same amplifier with the pfet's drain swinging further")
    write_overload_netlist(tmp_path)
    time = TIME
    write_overload_record(tmp_path / "overload_0.txt", -10, overload_nodes(time, 1.7, -0.2), time)
    write_overload_record(tmp_path / "overload_1.txt", 0, overload_nodes(time, 1.7, -0.2), time)
    found, text = post_lines(post.post_overload, tmp_path)
    assert found["overload_v"] == pytest.approx(2.0, abs=1e-9)
    assert "overload_v: 2.0000 V, drain d2 to source vdd, of xdut.xcore.x2" in text


def test_overload_gate_to_body_is_information_only(tmp_path):
    print("a follower gate 2.3 V above the body, with its channel near the gate")
    write_overload_netlist(tmp_path)
    time = TIME
    nodes = overload_nodes(time, 2.1, 0.1)
    nodes["g3"], nodes["out"] = np.full_like(time, 2.3), np.full_like(time, 1.7)
    write_overload_record(tmp_path / "overload_0.txt", -10, nodes, time)
    write_overload_record(tmp_path / "overload_1.txt", 0, nodes, time)
    found, text = post_lines(post.post_overload, tmp_path)
    assert found["overload_v"] == pytest.approx(2.1, abs=1e-9)
    assert found["overload_gate_body_v"] == pytest.approx(2.3, abs=1e-9)
    assert found["overload_drain_body_v"] == pytest.approx(2.1, abs=1e-9)
    assert "overload_gate_body_v: 2.3000 V, gate g3 to body 0, of xdut.xbuffer.xm3" in text
    assert "overload_drain_body_v: 2.1000 V, drain d1 to body 0, reverse, of xdut.xcore.x0" in text


def one_device(kind, first, gate, second, body):
    nodes = ("a", "g", "b", "body")
    device = headroom.Transistor("x1", f"sky130_fd_pr__{kind}fet_01v8", kind, ("a", "b"), "g",
                                 "body")
    voltages = {node: np.atleast_1d(np.asarray(value, dtype=float))
                for node, value in zip(nodes, (first, gate, second, body))}
    return device, voltages


@pytest.mark.parametrize("kind, terminals, expected", [
    # channel at 2.2 V over the body: the source junction is reversed by 2.2 V
    ("n", (2.2, 2.2, 2.2, 0.0), {"vsb": 2.2, "vdb": 2.2, "vds": 0.0, "vgb": 2.2}),
    # a pfet whose body sits 2 V below its channel is forward biased, not reversed
    ("p", (2.0, 2.0, 2.0, 0.0), {"vsb": -2.0, "vdb": -2.0, "vgb": 2.0}),
    # the lower channel terminal is the nfet's source, whichever is listed first
    ("n", (0.3, 1.0, 1.5, 0.0), {"vds": 1.2, "vgs": 0.7, "vgd": 0.5, "vsb": 0.3, "vdb": 1.5}),
    ("n", (1.5, 1.0, 0.3, 0.0), {"vds": 1.2, "vgs": 0.7, "vgd": 0.5, "vsb": 0.3, "vdb": 1.5}),
    # and the higher is the pfet's
    ("p", (0.2, 0.5, 1.8, 1.8), {"vds": 1.6, "vgs": 1.3, "vgd": 0.3, "vsb": 0.0, "vdb": 1.6}),
])
def test_terminal_voltages_of_one_device(kind, terminals, expected):
    print(f"{kind}fet at {terminals}: {expected}")
    device, voltages = one_device(kind, *terminals)
    values, _ = headroom.stresses(device, voltages)
    for name, value in expected.items():
        assert values[name][0] == pytest.approx(value, abs=1e-12), name


def test_forward_junction_never_sets_the_figure():
    print("a forward-biased pfet body of 2 V beside an nfet with 1.2 V across it")
    forward, forward_voltages = one_device("p", 2.0, 2.0, 2.0, 0.0)
    normal = headroom.Transistor("x2", "sky130_fd_pr__nfet_01v8", "n", ("c", "d"), "e", "body")
    voltages = dict(forward_voltages, c=np.array([1.2]), d=np.array([0.0]), e=np.array([0.7]))
    best = headroom.worst_stresses([forward, normal], [0.0], voltages, headroom.RATED_STRESSES)
    worst = headroom.largest_rated(best)
    assert (worst.device.path, worst.name, worst.value) == ("x2", "vds", pytest.approx(1.2))


def test_overload_without_a_saved_node_fails(tmp_path):
    print("a record that lacks the voltage of a transistor's net")
    write_overload_netlist(tmp_path)
    time = TIME
    nodes = overload_nodes(time, 2.1, 0.1)
    del nodes["g2"]
    write_overload_record(tmp_path / "overload_0.txt", -10, nodes, time)
    write_overload_record(tmp_path / "overload_1.txt", 0, nodes, time)
    with pytest.raises(MeasurementError, match="no voltage of node g2"):
        post.post_overload(tmp_path, io.StringIO())


def test_overload_without_the_0dbm_record_fails(tmp_path):
    print("only the -10 dBm record, and then two of them")
    write_overload_netlist(tmp_path)
    time = TIME
    write_overload_record(tmp_path / "overload_0.txt", -10, overload_nodes(time, 2.1, 0.1), time)
    with pytest.raises(MeasurementError, match="0 records of a 0 dBm tone"):
        post.post_overload(tmp_path, io.StringIO())
    write_overload_record(tmp_path / "overload_1.txt", -10, overload_nodes(time, 2.1, 0.1), time)
    with pytest.raises(MeasurementError, match="2 records of a -10 dBm tone"):
        post.post_overload(tmp_path, io.StringIO())


def test_overload_garbled_record_fails(tmp_path):
    print("a record cut off in a row")
    write_overload_netlist(tmp_path)
    time = TIME
    write_overload_record(tmp_path / "overload_0.txt", -10, overload_nodes(time, 2.1, 0.1), time)
    write_overload_record(tmp_path / "overload_1.txt", 0, overload_nodes(time, 2.1, 0.1), time)
    text = (tmp_path / "overload_1.txt").read_text()
    (tmp_path / "overload_1.txt").write_text(text[:-40])
    with pytest.raises(MeasurementError, match="ragged row"):
        post.post_overload(tmp_path, io.StringIO())


def test_overload_without_transistors_fails(tmp_path):
    print("a netlist with no MOS device, and one with a device of another rating")
    (tmp_path / "cells.spice").write_text(".subckt pelvane_core A B\nR1 A B 1k\n.ends\n")
    (tmp_path / "run.sp").write_text("* run\nXdut a b pelvane_core\n")
    with pytest.raises(MeasurementError, match="no MOS device"):
        headroom.transistors(netlist.run_netlist(tmp_path))
    (tmp_path / "cells.spice").write_text(
        ".subckt pelvane_core A B\nX1 A B 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5\n.ends\n")
    with pytest.raises(MeasurementError, match="no 1.8 V rating"):
        headroom.transistors(netlist.run_netlist(tmp_path))


# headroom at -22 dBm

HEADROOM_CELLS = """* cells with tails and followers
.subckt pelvane_core S2P S2N B2 T2P T2N VSS
X0 T2P B2 S2P VSS test_nfet w=2 l=1
X1 S2P B2 T2P VSS test_nfet w=2 l=1
X2 S2N B2 T2N VSS test_nfet w=2 l=1
X3 T2N B2 S2N VSS test_nfet w=2 l=1
.ends pelvane_core
.subckt pelvane_buffer D2P D2N OUTP OUTN VDD VSS
XM3a VDD D2P OUTP VSS test_nfet w=4 l=1
XM3b VDD D2N OUTN VSS test_nfet w=4 l=1
XM4a OUTP B3 VSS VSS test_nfet w=1 l=1
XM4b OUTN B3 VSS VSS test_nfet w=1 l=1
.ends pelvane_buffer
"""

# a square-law nfet in the kit's form, a subcircuit around a device named m and its model,
# included by the header as the kit's models are
SQUARE_LAW = """* square-law nfet
.subckt test_nfet d g s b w=1 l=1
mtest_nfet d g s b square w={w} l={l}
.ends test_nfet
.model square nmos level=1 vto=0.5 kp=200u lambda=0 gamma=0
"""

HEADROOM_HEADER = """* run with a square-law nfet
.include square.spice
"""

HEADROOM_TOP = """.include cells.spice
Xcore S2P S2N B2 T2P T2N 0 pelvane_core
Xbuffer D2P D2N OUTP OUTN VDD 0 pelvane_buffer
"""


def write_headroom_run(folder, nodes, time, power=-22.0):
    (folder / "cells.spice").write_text(HEADROOM_CELLS)
    (folder / "square.spice").write_text(SQUARE_LAW)
    (folder / "run.sp").write_text(HEADROOM_HEADER + HEADROOM_TOP)
    write_wrdata(folder / "headroom.txt", {"time": time, "vsrc": source(power, time),
                                           **{f"v({node})": value for node, value in nodes.items()}})


def headroom_nodes(time, tail_swing=(0.3, 0.1), gate_swing=(0.2, 0.1)):
    """Tail drains swinging by the given amounts on the P and N sides, and follower gates
    swinging against a steady source."""
    phase = 2 * np.pi * F0 * time
    return {
        "s2p": 1.0 + tail_swing[0] * np.sin(phase),
        "s2n": 1.0 - tail_swing[1] * np.sin(phase),
        "b2": np.full_like(time, 0.8),
        "t2p": np.full_like(time, 0.1),
        "t2n": np.full_like(time, 0.1),
        "d2p": 1.6 + gate_swing[0] * np.sin(phase),
        "d2n": 1.6 - gate_swing[1] * np.sin(phase),
        "outp": np.full_like(time, 0.9),
        "outn": np.full_like(time, 0.9),
        "xbuffer.b3": np.full_like(time, 0.7),
        "vdd": np.full_like(time, 1.8),
    }


@pytest.fixture
def start_up(tmp_path, monkeypatch):
    folder = tmp_path / "init"
    folder.mkdir()
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(folder))
    return folder


needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not found")


@needs_ngspice
def test_replay_of_square_law_tails_and_followers(tmp_path, start_up):
    print("tails and followers of a square-law model replayed from their terminal voltages")
    time = TIME
    write_headroom_run(tmp_path, headroom_nodes(time), time)
    found, text = post_lines(post.post_headroom, tmp_path)

    # Vds - Vdsat = (S2 - T2) - (B2 - T2 - 0.5): 0.7 V at rest, 0.4 V at the P side's trough
    assert found["tail_margin_rest_mv"] == pytest.approx(700.0, abs=0.01)
    assert found["tail_margin_min_mv"] == pytest.approx(400.0, abs=0.01)
    assert "on the P side (2 instances, drain s2p, gate b2, source t2p)" in text

    # one follower of W/L 4: 100 uA/V2 times 4 times (1.6 - 0.9 - 0.5)^2 at rest
    assert found["follower_current_rest_ma"] == pytest.approx(0.016, rel=1e-3)
    assert found["follower_current_min_ma"] == pytest.approx(0.0, abs=1e-6)
    assert "on the P side (1 instance, drain vdd, gate d2p, source outp)" in text

    # one sink of W/L 1 at 0.2 V of overdrive: 4 uA against the follower's dip of 16 uA
    assert found["sink_current_rest_ma"] == pytest.approx(0.004, rel=1e-3)
    assert found["sink_ratio"] == pytest.approx(0.25, rel=1e-3)


@needs_ngspice
def test_replay_takes_the_n_side_when_it_is_worse(tmp_path, start_up):
    print("the same tails and followers with the N side swinging further")
    time = TIME
    write_headroom_run(tmp_path, headroom_nodes(time, (0.1, 0.25), (0.05, 0.15)), time)
    found, text = post_lines(post.post_headroom, tmp_path)
    assert found["tail_margin_min_mv"] == pytest.approx(450.0, abs=0.01)
    assert "tail_margin_min_mv: 450 mV on the N side" in text
    # 400 uA/V2 times (0.2 - 0.15)^2
    assert found["follower_current_min_ma"] == pytest.approx(0.001, rel=1e-4)
    assert "follower_current_min_ma: 0.001 mA on the N side" in text


def test_headroom_at_another_power_fails(tmp_path, start_up):
    print("a headroom record of a -20 dBm tone")
    time = TIME
    write_headroom_run(tmp_path, headroom_nodes(time), time, power=-20.0)
    with pytest.raises(MeasurementError, match="not -22 dBm"):
        post.post_headroom(tmp_path, io.StringIO())


def test_headroom_without_a_tail_fails(tmp_path, start_up):
    print("a core whose tails have moved to other nets")
    time = TIME
    write_headroom_run(tmp_path, headroom_nodes(time), time)
    cells = (tmp_path / "cells.spice").read_text().replace("T2P B2 S2P", "T2R B2 S2P")
    (tmp_path / "cells.spice").write_text(cells.replace("S2P B2 T2P", "S2P B2 T2R"))
    with pytest.raises(MeasurementError, match="gate B2 and source T2P"):
        post.post_headroom(tmp_path, io.StringIO())


def test_replay_without_the_start_up_file_fails(tmp_path, monkeypatch):
    print("a replay with no start-up file of the run")
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    time = TIME
    write_headroom_run(tmp_path, headroom_nodes(time), time)
    with pytest.raises(MeasurementError, match="start-up file"):
        post.post_headroom(tmp_path, io.StringIO())


@needs_ngspice
def test_replay_with_a_broken_device_fails(tmp_path, start_up):
    print("a finger whose model the run's header does not define")
    time = TIME
    write_headroom_run(tmp_path, headroom_nodes(time), time)
    cells = (tmp_path / "cells.spice").read_text()
    (tmp_path / "cells.spice").write_text(cells.replace("XM3b VDD D2N OUTN VSS test_nfet",
                                                        "XM3b VDD D2N OUTN VSS other_nfet"))
    with pytest.raises(MeasurementError, match="ngspice failed"):
        post.post_headroom(tmp_path, io.StringIO())


def test_swapped_fingers_keep_their_junctions():
    print("a finger listed source first keeps ad and pd on its drain")
    assert headroom.oriented(["ad=1", "as=2", "PD=3", "ps=4", "w=8"], True) == [
        "as=1", "ad=2", "ps=3", "pd=4", "w=8"]
    assert headroom.oriented(["ad=1", "as=2"], False) == ["ad=1", "as=2"]


def fake_results(time, margins, currents):
    """Replay results of fingers with the given margin and current waveforms."""
    results = []
    for margin, current in zip(margins, currents):
        record = {"vds": margin + 0.2, "vdsat": np.full_like(time, 0.2), "id": current}
        rest = {key: value[:1] for key, value in record.items()}
        results.append({"rest": rest, "record": record})
    return results


def test_least_values_keep_to_the_window():
    print("a deeper dip before the window is left out, a shallower one inside is taken")
    time = np.linspace(0, 10e-9, 1001)
    dip = np.where(time < 5e-9, -0.5, 0.0) + np.where(np.abs(time - 8e-9) < 5e-12, -0.1, 0.0)
    margin = 0.3 + dip
    results = fake_results(time, [margin, margin + 0.05], [1e-3 + dip * 1e-3] * 2)
    rest, least, when = headroom.least_margin(time, results, (6e-9, 10e-9))
    assert (rest, least, when) == (pytest.approx(-0.2), pytest.approx(0.2), pytest.approx(8e-9))
    rest, least, when = headroom.least_current(time, results, (6e-9, 10e-9))
    assert (rest, least) == (pytest.approx(1e-3), pytest.approx(1.8e-3))
    with pytest.raises(MeasurementError, match="fewer than two"):
        headroom.least_margin(time, results, (10.5e-9, 11e-9))


def test_headroom_picks_the_worse_side_in_both_orders(tmp_path, monkeypatch):
    print("tails and followers whose worse side is P, then N, with the replay stood in")
    time = TIME
    write_headroom_run(tmp_path, headroom_nodes(time), time)
    window = time >= time[-1] - 10 / F0

    for worse in ("P", "N"):
        def replay(folder, fingers, circuit, record_time, voltages):
            margins, currents = [], []
            for finger in fingers:
                side = "P" if "p" in (finger.source[-1], finger.drain[-1]) else "N"
                depth = 0.12 if side == worse else 0.04
                wave = np.where(window, -depth * np.sin(2 * np.pi * F0 * time) ** 2, 0.0)
                margins.append(0.25 + wave)
                currents.append(0.8e-3 + wave * 1e-2)
            return time, fake_results(time, margins, currents)

        monkeypatch.setattr(headroom, "replay", replay)
        found, text = post_lines(post.post_headroom, tmp_path)
        assert found["tail_margin_min_mv"] == pytest.approx(130.0, abs=0.5)
        assert found["tail_margin_rest_mv"] == pytest.approx(250.0)
        assert found["follower_current_min_ma"] == pytest.approx(-0.4, abs=5e-3)
        assert found["follower_current_rest_ma"] == pytest.approx(0.8)
        assert f"tail_margin_min_mv: 130 mV on the {worse} side" in text
        assert f"follower_current_min_ma: -0.4 mA on the {worse} side" in text
        assert found["sink_ratio"] == pytest.approx(0.8 / 1.2, rel=1e-2)
        assert f"sink_ratio: 0.66" in text and f"on the {worse} side" in text


def test_p1db_bench_post_gives_both(tmp_path, monkeypatch):
    print("the p1db bench's post runs the compression and the headroom figures")
    calls = []
    monkeypatch.setattr(post, "post_p1db", lambda folder, out: calls.append("p1db"))
    monkeypatch.setattr(post, "post_headroom", lambda folder, out: calls.append("headroom"))
    post.POSTS["p1db"](tmp_path, io.StringIO())
    assert calls == ["p1db", "headroom"]
    assert post.POSTS["p1db_curve"] is not post.POSTS["p1db"]
