# Recovery after a strong tone

import io
import math

import numpy as np
import pytest

from pelvane import measure, overload, post
from pelvane.measure import MeasurementError

F0 = post.F0
TONE = post.RECOVERY_TONE
REST = {"idd": 7e-3, "gp": 0.71, "gn": 0.71, "ib1": 1.335, "ib2": 1.19, "g1r": 0.71, "b2": 1.19}


def record_time():
    """Coarse points through most of the tone, 40 a cycle over its last twelve cycles, and
    coarse points again for the microsecond after it."""
    fine_start = TONE - 12 / F0
    coarse = np.arange(0, fine_start, 1e-9)
    fine = fine_start + np.arange(12 * 40) / (40 * F0)
    after = TONE + np.arange(0, post.RECOVERY_AFTER + 0.5e-9, 1e-9)
    return np.concatenate((coarse, fine, after))


def write_record(path, power, decays, tone_goes_on=False):
    """A recovery record: a tone of the given power until 1 us, then each quantity returning
    to rest as rest times (1 + share) for the supply current, or rest plus a step for a net,
    decaying with its own time constant. decays maps a quantity to (step, time constant)."""
    t = record_time()
    later = np.clip(t - TONE, 0, None)
    during = t <= TONE
    vsrc = measure.source_voltage_peak(power) * np.cos(2 * np.pi * F0 * t)
    if not tone_goes_on:
        vsrc = np.where(during, vsrc, 0.0)
    columns = {"time": t, "vsrc": vsrc}
    for name, rest in REST.items():
        step, tau = decays.get(name, (0.0, 1e-9))
        if name == "idd":
            wave = rest * (1 + step * np.exp(-later / tau))
        else:
            wave = rest + step * np.exp(-later / tau)
        columns[name] = np.where(t == 0, rest, wave)
    names = list(columns)
    rows = np.array([columns[name] for name in names]).T
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_settling_time_of_a_decay():
    print("an exponential return of 5 mV with 100 ns, judged at 1 mV")
    t = np.linspace(0, 2e-6, 2001)
    v = 1.2 + np.where(t >= 1e-6, 5e-3 * np.exp(-(t - 1e-6) / 100e-9), 5e-3)
    settle = post.settling_time(t, v, 1.2, 1e-3, 1e-6)
    assert settle == pytest.approx(100e-9 * math.log(5), abs=1e-12)
    print("the same return downwards")
    settle = post.settling_time(t, 2.4 - v, 1.2, 1e-3, 1e-6)
    assert settle == pytest.approx(100e-9 * math.log(5), abs=1e-12)


def test_settling_time_edges():
    print("a quantity that never leaves its band, and one that never comes back")
    t = np.linspace(0, 2e-6, 2001)
    assert post.settling_time(t, np.full_like(t, 1.0), 1.0, 1e-3, 1e-6) == 0.0
    slow = 1.0 + 5e-3 * np.exp(-t / 2e-6)
    assert post.settling_time(t, slow, 1.0, 1e-3, 1e-6) is None
    with pytest.raises(MeasurementError, match="fewer than two points"):
        post.settling_time(t, slow, 1.0, 1e-3, 3e-6)
    with pytest.raises(MeasurementError, match="band must be positive"):
        post.settling_time(t, slow, 1.0, 0.0, 1e-6)


def test_recovery_of_known_decays(tmp_path):
    print("supply current 5% high with 200 ns, IB1 5 mV with 100 ns, B2 -3 mV with 150 ns")
    path = tmp_path / "recovery_0.txt"
    write_record(path, -10, {"idd": (0.05, 200e-9), "ib1": (5e-3, 100e-9),
                             "b2": (-3e-3, 150e-9)})
    figures = post.recovery(path)
    assert figures["power"] == pytest.approx(-10, abs=1e-3)
    assert figures["idd"]["rest"] == pytest.approx(7e-3)
    assert figures["idd"]["settle"] == pytest.approx(200e-9 * math.log(5), abs=1e-11)
    assert figures["ib1"]["settle"] == pytest.approx(100e-9 * math.log(5), abs=1e-11)
    assert figures["b2"]["settle"] == pytest.approx(150e-9 * math.log(3), abs=1e-11)
    assert figures["gp"]["settle"] == 0.0
    assert figures["ib1"]["tone"] == pytest.approx(1.340)
    assert post.slowest(figures) == ("b2", pytest.approx(150e-9 * math.log(3), abs=1e-11))


@pytest.mark.parametrize("order", ["gp slower", "g1r slower"])
def test_slowest_net_in_both_orders(tmp_path, order):
    print(f"two nets coming back at different rates, {order}")
    fast, slow = (2e-3, 50e-9), (2e-3, 300e-9)
    decays = {"gp": slow, "g1r": fast} if order == "gp slower" else {"gp": fast, "g1r": slow}
    path = tmp_path / "recovery_0.txt"
    write_record(path, -10, decays)
    net, settle = post.slowest(post.recovery(path))
    assert net == order.split()[0]
    assert settle == pytest.approx(300e-9 * math.log(2), abs=1e-11)


def test_a_net_that_stays_away_is_the_slowest(tmp_path):
    print("IB2 still 3 mV away at the end, beside a slow supply current")
    path = tmp_path / "recovery_0.txt"
    write_record(path, 0, {"ib2": (5e-3, 2e-6), "idd": (0.05, 300e-9), "gn": (4e-3, 400e-9)})
    figures = post.recovery(path)
    assert post.slowest(figures) == ("ib2", None)
    out = io.StringIO()
    (path.parent / "recovery_1.txt").write_text(path.read_text())
    write_record(path, -10, {"idd": (0.05, 300e-9)})
    post.post_recovery(tmp_path, out)
    found = post.figures(out.getvalue())
    assert found["supply_recovered_0dbm_ns"] == pytest.approx(300 * math.log(5), abs=1e-2)
    assert "bias_recovered_0dbm_ns" not in found
    assert "bias_recovered_0dbm: not within its band" in out.getvalue()
    assert found["bias_end_0dbm_mv"] == pytest.approx(5 * math.exp(-0.5), abs=1e-4)
    assert found["bias_recovered_m10dbm_ns"] == 0.0


def test_recovery_faults(tmp_path):
    print("a tone that goes on, a short record and a missing vector")
    path = tmp_path / "recovery_0.txt"
    write_record(path, -10, {}, tone_goes_on=True)
    with pytest.raises(MeasurementError, match="tone goes on"):
        post.recovery(path)
    write_record(path, -10, {})
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-600]) + "\n")
    with pytest.raises(MeasurementError, match="not a tone of 1000 ns"):
        post.recovery(path)
    write_record(path, -10, {})
    text = path.read_text()
    path.write_text(text.replace(" g1r ", " g1x ", 1))
    with pytest.raises(MeasurementError, match="no vector 'g1r'"):
        post.recovery(path)


def test_corner_needs_both_powers(tmp_path):
    print("a corner with two -10 dBm records and none at 0 dBm")
    write_record(tmp_path / "recovery_0.txt", -10, {})
    write_record(tmp_path / "recovery_1.txt", -10, {})
    with pytest.raises(MeasurementError, match="2 recovery records of a -10 dBm tone"):
        post.corner_records(tmp_path)


def test_sweep_records_a_failed_corner_and_a_slow_net(tmp_path, monkeypatch):
    print("tt recovers but for B2 after 0 dBm; ff_n40C_1v89 did not run")
    folder = tmp_path / "spec" / overload.BENCH / "tt_027C_1v80"
    folder.mkdir(parents=True)
    write_record(folder / "recovery_0.txt", -10, {"idd": (0.05, 100e-9), "b2": (2e-3, 100e-9)})
    write_record(folder / "recovery_1.txt", 0, {"idd": (0.1, 100e-9), "b2": (5e-3, 2e-6)})
    monkeypatch.setattr(overload, "simulate", lambda *args: ("signoff sim", "abc1234", 1, 3.0))
    text, passed = overload.sweep(tmp_path)
    print(text)
    assert not passed
    assert "| tt_027C_1v80 | -10 dBm | 7.000 mA |" in text
    assert f"| {100 * math.log(5):.1f} ns | B2 | {100 * math.log(2):.1f} ns |" in text
    assert "| B2 | not within 1000 ns |" in text
    assert "At tt_027C_1v80 B2 is not within 1 mV of rest 1000 ns after the 0 dBm tone." in text
    assert "| ff_n40C_1v89 | failed |" in text
    assert "At ff_n40C_1v89 the recovery run gave no figures" in text
    assert "exited with status 1" in text
