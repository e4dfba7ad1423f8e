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


def tones(first_gains, last_gains, b2_last, powers=(-40.0, -30.0, -20.0, -10.0)):
    """Long tones with given gains, B2 ending b2_last volts from rest, the other nets at rest."""
    found = []
    for pin, first, last, b2 in zip(powers, first_gains, last_gains, b2_last):
        tone = {"pin": pin, "gain_first": first, "gain_last": last}
        for net in post.BIAS_NETS:
            tone.update({f"{net}_rest": 0.8, f"{net}_first": 0.8, f"{net}_last": 0.8,
                         f"{net}_settle": 0.8})
        tone["b2_first"] = 0.8 - 0.005
        tone["b2_last"] = 0.8 + b2
        found.append(tone)
    return found


@pytest.mark.parametrize("order", [1, -1])
def test_bias_verdict(order):
    print("B2 ends 0.4 mV from rest and the bias holds; 1.5 mV below at one power and it drifts")
    first = [20.0, 19.9, 19.5, 17.0]
    held = linearity.bias_verdict(tones(first, [20.0, 19.95, 19.5, 17.5], [0, 0.4e-3, 0.2e-3, 0])[::order])
    assert held["holds"]
    assert held["gain_change"] == pytest.approx(0.05)
    assert held["last"] > held["first"]
    assert held["departure_last"][:2] == ("b2", -30.0)
    assert held["departure_last"][2] == pytest.approx(0.4)
    assert held["departure_first"][0] == "b2"
    assert held["departure_first"][2] == pytest.approx(-5.0)
    assert held["settling"][:2] == ("b2", -30.0)
    assert held["settling"][2] == pytest.approx(0.4)
    drifted = linearity.bias_verdict(tones(first, first, [0.2e-3, 0, -1.5e-3, 0.9e-3])[::order])
    assert not drifted["holds"]
    assert drifted["departure_last"][:2] == ("b2", -20.0)
    assert drifted["departure_last"][2] == pytest.approx(-1.5)


def test_sweep_without_runs_fails(tmp_path, monkeypatch):
    print("a sweep whose simulations left no run folders records failures")
    monkeypatch.setattr(linearity, "simulate", lambda *args: ("signoff sim", "abc1234", 1, 0.1))
    text, passed = linearity.transistors(tmp_path, tmp_path / "curve.csv", tmp_path / "p1db.png")
    assert not passed
    assert "gave no P1dB" in text and "gave no IIP3" in text and "status 1" in text
    text, passed = linearity.long_sweep(tmp_path)
    assert not passed
    assert text.count("gave no figures") == len(linearity.LONG_CORNERS)


def test_long_sweep_records_a_drift(tmp_path, monkeypatch):
    print("a corner whose IB1 ramps 3 mV away from rest is recorded as drifting")
    monkeypatch.setattr(linearity, "simulate", lambda *args: ("signoff sim", "abc1234", 0, 0.1))
    for corner, ramp in zip(linearity.LONG_CORNERS, (0.0, 3e-3)):
        folder = tmp_path / "spec" / "p1db_long" / corner
        folder.mkdir(parents=True)
        for index, p_dbm in enumerate((-40.0, -26.0, -20.0, -16.0, -12.0)):
            long_record(folder / f"long_{index}.txt", p_dbm, ib1_ramp=ramp, b2_dip=-2e-3)
    text, passed = linearity.long_sweep(tmp_path)
    print(text)
    assert not passed
    held, drifted = linearity.LONG_CORNERS
    assert f"At {held} the bias holds" in text
    assert f"At {drifted} the bias drifts: IB1 ends +3.00 mV from rest" in text
    assert "B2 lies -2.00 mV from rest" in text


def test_tones_held_unalike_fail(tmp_path):
    print("one tone of a corner stopped short of the others")
    for index, p_dbm in enumerate((-40.0, -20.0, -12.0)):
        long_record(tmp_path / f"long_{index}.txt", p_dbm, stop=300e-9 if index else 260e-9)
    with pytest.raises(MeasurementError, match="held for 260.0 to 300.0 ns"):
        linearity.long_corner(tmp_path)
    long_record(tmp_path / "long_0.txt", -40.0, stop=300e-9)
    tones = linearity.long_corner(tmp_path)
    assert [tone["pin"] for tone in tones] == pytest.approx([-40.0, -20.0, -12.0], abs=0.01)
    assert tones[0]["hold"] == pytest.approx(300e-9)
