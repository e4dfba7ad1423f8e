# Linearity sweeps

import math

import numpy as np
import pytest

from pelvane import linearity, measure, post
from pelvane.measure import MeasurementError
from test_post import long_record, write_wrdata


def tone_record(path, p_dbm, stage):
    t = np.linspace(0, 10e-9, 5001)
    vsrc = measure.source_voltage_peak(p_dbm) * np.sin(2 * np.pi * post.F0 * t)
    write_wrdata(path, {"time": t, "vout": stage(vsrc / 2), "vsrc": vsrc,
                        "psupply": np.full_like(t, 12e-3)})


def test_curve_of_a_linear_stage(tmp_path):
    print("a gain of 10 into 4 kohm: output power is input power + 20 dB - 10 log(40)")
    for index, p_dbm in enumerate((-30.0, -40.0, -35.0)):
        tone_record(tmp_path / f"p1db_{index}.txt", p_dbm, lambda x: 10 * x)
    points = linearity.compression_curve(tmp_path)
    assert [point[0] for point in points] == pytest.approx([-40.0, -35.0, -30.0], abs=1e-3)
    for pin, pout, gain in points:
        assert gain == pytest.approx(20.0, abs=1e-3)
        assert pout == pytest.approx(pin + 20 - 10 * math.log10(40), abs=1e-3)


def test_curve_round_trip_and_plot(tmp_path):
    print("a tanh stage's curve kept, read back and drawn")
    for index, p_dbm in enumerate(np.arange(-40.0, -5.0, 2.0)):
        tone_record(tmp_path / f"p1db_{index}.txt", p_dbm, lambda x: 0.4 * np.tanh(10 * x / 0.4))
    points = linearity.compression_curve(tmp_path)
    linearity.write_curve(tmp_path / "curve.csv", "tt_027C_1v80", points)
    corner, kept = linearity.read_curve(tmp_path / "curve.csv")
    assert corner == "tt_027C_1v80"
    assert np.array(kept) == pytest.approx(np.array(points), abs=1e-3)
    linearity.plot_curve(tmp_path / "curve.csv", tmp_path / "curve.png")
    assert (tmp_path / "curve.png").read_bytes()[:4] == b"\x89PNG"


def test_curve_faults(tmp_path):
    print("a missing curve, a garbled curve, a sweep of two points")
    with pytest.raises(MeasurementError, match="no such curve"):
        linearity.read_curve(tmp_path / "curve.csv")
    (tmp_path / "curve.csv").write_text("corner,pin_dbm,pout_dbm,gain_db\n"
                                        + "tt,-40,x,20\n" * 3)
    with pytest.raises(MeasurementError, match="not a curve"):
        linearity.read_curve(tmp_path / "curve.csv")
    for index, p_dbm in enumerate((-40.0, -30.0)):
        tone_record(tmp_path / f"p1db_{index}.txt", p_dbm, lambda x: 10 * x)
    with pytest.raises(MeasurementError, match="2 sweep files"):
        linearity.compression_curve(tmp_path)


def tones(first_gains, last_gains, powers=(-40.0, -30.0, -20.0, -10.0)):
    return [{"pin": pin, "gain_first": first, "gain_last": last}
            for pin, first, last in zip(powers, first_gains, last_gains)]


@pytest.mark.parametrize("order", [1, -1])
def test_bias_verdict(order):
    print("the bias holds with the gain kept, and drifts when the gain falls early")
    first = [20.0, 19.9, 19.5, 17.0]
    held = linearity.bias_verdict(tones(first, [20.0, 19.95, 19.5, 17.0])[::order])
    assert held[3]
    assert held[2] == pytest.approx(0.05)
    drifted = linearity.bias_verdict(tones(first, [20.0, 19.9, 19.2, 16.0])[::order])
    assert not drifted[3]
    assert drifted[2] == pytest.approx(0.3)
    assert drifted[1] < drifted[0]


def test_sweep_without_runs_fails(tmp_path, monkeypatch):
    print("a sweep whose simulations left no run folders records failures")
    monkeypatch.setattr(linearity, "simulate", lambda *args: ("signoff sim", 1, 0.1))
    text, passed = linearity.transistors(tmp_path, tmp_path / "curve.csv", tmp_path / "p1db.png")
    assert not passed
    assert "gave no P1dB" in text and "gave no IIP3" in text and "status 1" in text
    text, passed = linearity.long_sweep(tmp_path)
    assert not passed
    assert text.count("gave no figures") == len(linearity.LONG_CORNERS)


def test_long_sweep_records_a_drift(tmp_path, monkeypatch):
    print("a corner whose gain falls 0.5 dB after 50 ns is recorded as drifting")
    monkeypatch.setattr(linearity, "simulate", lambda *args: ("signoff sim", 0, 0.1))
    for corner, late in zip(linearity.LONG_CORNERS, (1.0, 10 ** (-0.5 / 20))):
        folder = tmp_path / "spec" / "p1db_long" / corner
        folder.mkdir(parents=True)
        for index, p_dbm in enumerate((-40.0, -26.0, -20.0, -16.0, -12.0)):
            long_record(folder / f"long_{index}.txt", p_dbm, late_gain=late)
    text, passed = linearity.long_sweep(tmp_path)
    assert not passed
    held, drifted = linearity.LONG_CORNERS
    assert f"| {held} |" in text and f"At {drifted} the bias drifts" in text
    assert f"At {held} the bias drifts" not in text
