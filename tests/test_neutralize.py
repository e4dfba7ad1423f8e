# Cn tool

import math
import os
import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from pelvane import measure, neutralize
from pelvane.measure import MeasurementError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
F0 = 2.44e9
FET = dict(gm=25e-3, gds=1.5e-3, cgs=80e-15, cgd=21e-15, cds=18e-15)


def fet_pair_admittance(freq, gm, gds, cgs, cgd, cds, g_bias=0.0):
    """4-port Y of two identical FETs, ports gate P, gate N, drain P, drain N."""
    w = 2 * np.pi * np.atleast_1d(freq)
    y = np.zeros((len(w), 4, 4), dtype=complex)
    for gate, drain in ((0, 2), (1, 3)):
        y[:, gate, gate] = g_bias + 1j * w * (cgs + cgd)
        y[:, gate, drain] = -1j * w * cgd
        y[:, drain, gate] = gm - 1j * w * cgd
        y[:, drain, drain] = gds + 1j * w * (cds + cgd)
    return y


def write_fet_pair(folder, name, g_bias=0.0, **overrides):
    """Write the analytic pair into folder on a grid that skips 2.44 GHz."""
    values = {**FET, **overrides}
    freq = np.linspace(1e9, 4e9, 16)
    s = measure.y_to_s(fet_pair_admittance(freq, g_bias=g_bias, **values))
    return measure.write_touchstone(folder / f"{name}.s4p", freq, s)


def parse_lines(text):
    lines = (line.split(" = ", 1) for line in text.splitlines() if " = " in line)
    return {name.strip(): value.strip() for name, value in lines}


# lone FET

def test_differential_y12_of_lone_fet():
    y_pair = fet_pair_admittance(F0, **FET)[0]
    w = 2 * math.pi * F0
    for cn in (0.0, 10e-15, 30e-15):
        y_total = y_pair + neutralize.network_admittance(cn, F0)
        y12 = neutralize.differential_admittance(y_total)[0, 1]
        assert y12 == pytest.approx(-1j * w * (FET["cgd"] - cn), abs=1e-12)


def test_bottom_plate_loads_one_side():
    y_pair = fet_pair_admittance(F0, **FET)[0]
    w, cn, fraction = 2 * math.pi * F0, 20e-15, 0.2
    base = neutralize.differential_admittance(y_pair + neutralize.network_admittance(cn, F0, 0.0))
    for side, port in (("gate", 0), ("drain", 1)):
        ydd = neutralize.differential_admittance(
            y_pair + neutralize.network_admittance(cn, F0, fraction, side))
        step = ydd - base
        assert step[port, port] == pytest.approx(1j * w * fraction * cn)
        assert abs(step[1 - port, 1 - port]) < 1e-15
        assert abs(step[0, 1]) < 1e-15 and abs(step[1, 0]) < 1e-15


# cancelling Cn from a Touchstone file

@pytest.mark.parametrize("fraction, side", [(0.0, "gate"), (0.05, "gate"), (0.05, "drain")])
def test_cancelling_cn_equals_cgd(fraction, side, tmp_path):
    path = write_fet_pair(tmp_path, "fet_pair")
    corner = neutralize.analyze_corner("tt", path, F0, None, 1.0, fraction, side)
    print(f"{side} {fraction}: Cn {corner.cn_cancel * 1e15:.3f} fF, Cgd {corner.cgd * 1e15:.3f} fF")
    assert corner.cn_cancel == pytest.approx(FET["cgd"], rel=0.01)
    assert corner.cgd == pytest.approx(FET["cgd"], rel=0.01)


def test_cancelling_cn_follows_cgd(tmp_path):
    path = write_fet_pair(tmp_path, "fet_pair_large_cgd", cgd=42e-15)
    corner = neutralize.analyze_corner("tt", path)
    assert corner.cn_cancel == pytest.approx(42e-15, rel=0.01)


def test_neutralization_restores_stability(tmp_path):
    path = write_fet_pair(tmp_path, "fet_pair_biased", g_bias=2e-3)
    network = measure.read_touchstone(path, ports=4)
    y_pair = neutralize.pair_admittance(network, F0)
    k_bare, _ = neutralize.stability(y_pair, 0.0)
    k_half, _ = neutralize.stability(y_pair, 0.5 * FET["cgd"])
    k_near, _ = neutralize.stability(y_pair, 0.95 * FET["cgd"])
    k_over, _ = neutralize.stability(y_pair, 2.0 * FET["cgd"])
    print(f"K at Cn/Cgd 0, 0.5, 0.95, 2: {k_bare:.3f} {k_half:.3f} {k_near:.3f} {k_over:.3f}")
    assert k_bare < k_half < k_near
    assert k_near > 1
    assert k_over == pytest.approx(k_bare, rel=1e-6)

    # A lossless shunt capacitor at a port leaves K and MAG unchanged, so bottom plates
    # move only the match. A lossy bottom plate would need its resistance in the pair file.
    plate = neutralize.stability(y_pair, 0.8 * FET["cgd"], bottom_fraction=0.3)
    clean = neutralize.stability(y_pair, 0.8 * FET["cgd"], bottom_fraction=0.0)
    assert plate == pytest.approx(clean, rel=1e-9)


@pytest.mark.xfail(strict=True, reason="a lossless shunt capacitor at a port leaves K and MAG "
                   "unchanged, so an ideal bottom plate cannot move them")
def test_bottom_plate_changes_k():
    y_pair = fet_pair_admittance(F0, g_bias=2e-3, **FET)[0]
    k_plate, _ = neutralize.stability(y_pair, 0.8 * FET["cgd"], bottom_fraction=0.3)
    k_clean, _ = neutralize.stability(y_pair, 0.8 * FET["cgd"], bottom_fraction=0.0)
    assert k_plate != pytest.approx(k_clean, rel=1e-3)


def test_frequency_outside_file(tmp_path):
    path = write_fet_pair(tmp_path, "fet_pair")
    with pytest.raises(MeasurementError, match="outside"):
        neutralize.analyze_corner("tt", path, freq=5e9)


# command line

def test_cli_corners_and_worst(capsys, tmp_path):
    typical = write_fet_pair(tmp_path, "fet_pair")
    slow = write_fet_pair(tmp_path, "fet_pair_slow", cgd=19e-15)
    plot = tmp_path / "cn.png"
    code = neutralize.run([f"tt={typical}", f"ss={slow}", "--cn", "22f",
                           "--cap-factor", "ss=1.16", "--plot", str(plot)])
    output = capsys.readouterr().out
    print(output)
    assert code == 0
    lines = parse_lines(output)
    assert float(lines["tt.cn_cancel_ff"]) == pytest.approx(21.0, rel=0.01)
    assert float(lines["ss.cn_cancel_ff"]) == pytest.approx(19.0, rel=0.01)
    assert float(lines["ss.cn_ff"]) == pytest.approx(22 * 1.16, rel=1e-3)
    assert float(lines["tt.cn_over_cgd"]) == pytest.approx(22 / 21, rel=0.01)
    assert float(lines["ss.cn_over_cgd"]) == pytest.approx(22 * 1.16 / 19, rel=0.01)
    assert lines["worst_corner"] == "ss"

    # check the PNG is 600 by 400
    header = plot.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    assert struct.unpack(">II", header[16:24]) == (600, 400)


@pytest.mark.parametrize("value, farads", [("25f", 25e-15), ("25fF", 25e-15),
                                           ("0.025p", 25e-15), ("2.5e-14", 25e-15),
                                           ("2.44G", 2.44e9), ("1meg", 1e6)])
def test_parse_value(value, farads):
    assert neutralize.parse_value(value) == pytest.approx(farads)


def test_cli_faults(capsys, tmp_path):
    assert neutralize.run([str(CASES / "absent.s4p")]) == 1
    assert "no such Touchstone file" in capsys.readouterr().err
    assert neutralize.run([str(CASES / "garbled.s4p")]) == 1
    assert "not a readable Touchstone file" in capsys.readouterr().err
    path = write_fet_pair(tmp_path, "fet_pair")
    assert neutralize.run([f"tt={path}", "--cn", "20f", "--cap-factor", "ff=0.9"]) == 1
    assert "unknown corner: ff" in capsys.readouterr().err


def test_cli_module_exit_code(tmp_path):
    environment = dict(os.environ, PYTHONPATH=str(ROOT), PYTHONDONTWRITEBYTECODE="1")
    result = subprocess.run(
        [sys.executable, "-m", "pelvane.neutralize", f"tt={tmp_path / 'absent.s4p'}"],
        capture_output=True, text=True, env=environment, cwd=tmp_path, timeout=60)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert "absent.s4p: no such Touchstone file" in result.stderr
