# Measurement functions

import math
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad
from scipy.optimize import brentq

from pelvane import measure
from pelvane.measure import MeasurementError

CASES = Path(__file__).parent / "cases"
BOLTZMANN = 1.380649e-23


# wrdata

def test_wrdata_reads_real_run():
    data = measure.read_wrdata(CASES / "sp_real.txt")
    assert list(data) == ["frequency", "S_1_1", "S_2_1"]
    assert data["frequency"].dtype == float
    assert data["frequency"][0] == pytest.approx(1e9)
    assert np.iscomplexobj(data["S_1_1"])
    assert data["S_1_1"][0] == pytest.approx(0.323076923)
    assert data["S_2_1"][0] == pytest.approx(0.0307692308)


def test_wrdata_complex_keeps_imaginary_sign(tmp_path):
    path = tmp_path / "v.txt"
    path.write_text(" time v(outp) v(outn) v(outn)\n 0 1.5 2.0 -3.0\n 1e-9 1.0 -2.0 4.0\n")
    data = measure.read_wrdata(path)
    np.testing.assert_allclose(data["v(outp)"], [1.5, 1.0])
    np.testing.assert_allclose(data["v(outn)"], [2 - 3j, -2 + 4j])


@pytest.mark.parametrize("case, message", [
    ("ragged.txt", "ragged"),
    ("nonnumeric.txt", "non-numeric"),
    ("absent.txt", "no such"),
])
def test_wrdata_kept_faults(case, message):
    with pytest.raises(MeasurementError, match=message):
        measure.read_wrdata(CASES / case)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" frequency S_1_1 S_1_1\n", "no data"),
    (" frequency S_1_1 S_1_1\n 1e9 0.5\n 2e9 0.4\n", "header names 3"),
    (" frequency S_1_1 S_1_1\n 1e9 0.5 nan\n", "nan"),
    (" frequency a a a\n 1e9 1 2 3\n", "more than two"),
    (" frequency a b a\n 1e9 1 2 3\n", "repeated"),
])
def test_wrdata_faults(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        measure.read_wrdata(path)


def test_s_from_wrdata(tmp_path):
    freq = np.array([1e9, 2e9])
    s = np.arange(32).reshape(2, 4, 4) * (0.01 + 0.02j)
    names = ["frequency"]
    columns = [freq]
    for i in range(4):
        for j in range(4):
            names += [f"S_{i + 1}_{j + 1}"] * 2
            columns += [s[:, i, j].real, s[:, i, j].imag]
    path = tmp_path / "sp.txt"
    rows = [" ".join(f"{value:.8e}" for value in row) for row in np.array(columns).T]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")

    freq_read, s_read = measure.s_from_wrdata(measure.read_wrdata(path))
    np.testing.assert_allclose(freq_read, freq)
    np.testing.assert_allclose(s_read, s, atol=1e-9)

    # drop one vector
    del_data = measure.read_wrdata(path)
    del del_data["S_3_2"]
    with pytest.raises(MeasurementError, match="S_3_2"):
        measure.s_from_wrdata(del_data)


# Touchstone

def test_touchstone_round_trip(tmp_path):
    freq = np.array([2.0e9, 2.5e9])
    s = np.random.default_rng(7).normal(size=(2, 4, 4)) * (0.3 + 0.1j)
    path = measure.write_touchstone(tmp_path / "pair.s4p", freq, s)
    network = measure.read_touchstone(path, ports=4)
    np.testing.assert_allclose(network.f, freq)
    np.testing.assert_allclose(network.s, s, atol=1e-12)


def test_touchstone_faults(tmp_path):
    good = tmp_path / "good.s4p"
    measure.write_touchstone(good, [1e9, 2e9], np.zeros((2, 4, 4)))
    lines = good.read_text().splitlines()

    with pytest.raises(MeasurementError, match="garbled.s4p: not a readable Touchstone"):
        measure.read_touchstone(CASES / "garbled.s4p")
    with pytest.raises(MeasurementError, match="no such Touchstone"):
        measure.read_touchstone(tmp_path / "absent.s4p")

    # cut the last line
    truncated = tmp_path / "truncated.s4p"
    truncated.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(MeasurementError, match="not a readable"):
        measure.read_touchstone(truncated)

    # keep the option line only
    header = tmp_path / "header.s4p"
    header.write_text("# Hz S RI R 50\n")
    with pytest.raises(MeasurementError, match="no frequency points"):
        measure.read_touchstone(header)

    # put a NaN in
    s = np.zeros((2, 4, 4))
    s[1, 2, 0] = np.nan
    nan = measure.write_touchstone(tmp_path / "nan.s4p", [1e9, 2e9], s)
    with pytest.raises(MeasurementError, match="NaN"):
        measure.read_touchstone(nan)

    # ask for the wrong port count
    two = tmp_path / "two.s2p"
    measure.write_touchstone(two, [1e9], np.zeros((1, 2, 2)))
    with pytest.raises(MeasurementError, match="expected 4"):
        measure.read_touchstone(two, ports=4)


# mixed mode

def test_mixed_mode_through_and_crossover():
    through = np.zeros((4, 4))
    through[0, 2] = through[2, 0] = through[1, 3] = through[3, 1] = 1
    sdd, scc = measure.mixed_mode(through)
    np.testing.assert_allclose(sdd, [[0, 1], [1, 0]], atol=1e-15)
    np.testing.assert_allclose(scc, [[0, 1], [1, 0]], atol=1e-15)

    crossover = np.zeros((4, 4))
    crossover[0, 3] = crossover[3, 0] = crossover[1, 2] = crossover[2, 1] = 1
    sdd, scc = measure.mixed_mode(crossover)
    np.testing.assert_allclose(sdd, [[0, -1], [-1, 0]], atol=1e-15)
    np.testing.assert_allclose(scc, [[0, 1], [1, 0]], atol=1e-15)


def test_mixed_mode_reference_impedances():
    # a floating 300 ohm across ports 1 and 2, ports 3 and 4 open
    r = 300.0
    s = np.zeros((4, 4))
    s[0, 0] = s[1, 1] = r / (r + 100)
    s[0, 1] = s[1, 0] = 100 / (r + 100)
    s[2, 2] = s[3, 3] = 1
    sdd, scc = measure.mixed_mode(s)
    assert sdd[0, 0] == pytest.approx((r - 100) / (r + 100))
    assert scc[0, 0] == pytest.approx(1.0)

    # ports 1 and 2 tied, 50 ohm to ground
    s = np.zeros((4, 4))
    s[0, 0] = s[1, 1] = (25 - 50) / (25 + 50)
    s[0, 1] = s[1, 0] = 2 * 25 / (25 + 50)
    s[2, 2] = s[3, 3] = 1
    sdd, scc = measure.mixed_mode(s)
    assert sdd[0, 0] == pytest.approx(-1.0)
    assert scc[0, 0] == pytest.approx((50 - 25) / (50 + 25))


def test_mixed_mode_agrees_with_skrf():
    import skrf
    s = np.random.default_rng(3).normal(size=(3, 4, 4)) * (0.2 - 0.4j)
    network = skrf.Network(frequency=skrf.Frequency.from_f([1e9, 2e9, 3e9], unit="hz"),
                           s=s.copy(), z0=50)
    network.se2gmm(p=2)
    sdd, scc = measure.mixed_mode(s)
    np.testing.assert_allclose(sdd, network.s[:, :2, :2], atol=1e-14)
    np.testing.assert_allclose(scc, network.s[:, 2:, 2:], atol=1e-14)
    np.testing.assert_allclose(network.z0[0], [100, 100, 25, 25])


# stability and gain

def test_rollett_hand_case():
    s = np.array([[0.5, 0.1j], [2.0, 0.3]])
    k, abs_delta = measure.rollett(s)
    assert abs_delta == pytest.approx(0.25)
    assert k == pytest.approx(0.7225 / 0.4)

    # K above 1 gives MAG, below 1 gives MSG
    assert measure.gmax_db(s) == pytest.approx(
        10 * math.log10(20 * (1.80625 - math.sqrt(1.80625 ** 2 - 1))))
    unstable = np.array([[0.9, 0.2], [3.0, 0.8]])
    assert measure.rollett(unstable)[0] < 1
    assert measure.gmax_db(unstable) == pytest.approx(10 * math.log10(15))


def test_gmax_unilateral_limit():
    s = np.array([[0.6, 0.0], [2.0, 0.5]])
    expected = 4 / ((1 - 0.36) * (1 - 0.25))
    assert measure.gmax_db(s) == pytest.approx(10 * math.log10(expected))


# noise

def pi_pad_noise(loss_db, z0=100.0, t=290.0):
    """Input-referred noise of a matched pi pad between z0 source and noiseless z0 load."""
    ratio = 10 ** (loss_db / 20)
    shunt = z0 * (ratio + 1) / (ratio - 1)
    series = z0 * (ratio ** 2 - 1) / (2 * ratio)

    # nodal analysis, nodes pad input and pad output
    g_source, g_shunt, g_series, g_load = 1 / z0, 1 / shunt, 1 / series, 1 / z0
    conductance = np.array([[g_source + g_shunt + g_series, -g_series],
                            [-g_series, g_series + g_shunt + g_load]])
    impedance = np.linalg.inv(conductance)
    gain = impedance[1, 0] * g_source

    # noise currents of the source and the pad resistors
    sources = [(0, g_source), (0, g_shunt), (1, g_shunt)]
    output = sum(4 * BOLTZMANN * t * g * impedance[1, node] ** 2 for node, g in sources)
    series_transfer = impedance[1, 0] - impedance[1, 1]
    output += 4 * BOLTZMANN * t * g_series * series_transfer ** 2
    return math.sqrt(output) / abs(gain)


def test_noise_figure_of_matched_attenuator():
    inoise = pi_pad_noise(10 * math.log10(2))
    assert measure.noise_figure_db(inoise) == pytest.approx(3.0103, abs=1e-3)
    assert measure.noise_figure_db(pi_pad_noise(6.0)) == pytest.approx(6.0, abs=1e-3)


def test_noise_figure_of_source_alone():
    inoise = math.sqrt(4 * BOLTZMANN * 290 * 100)
    assert measure.noise_figure_db(inoise) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(MeasurementError):
        measure.noise_figure_db([1e-9, float("nan")])


# power

def test_available_power():
    assert measure.source_voltage_peak(-40) == pytest.approx(8.944e-3, abs=1e-6)
    assert measure.available_power_dbm(8.944e-3) == pytest.approx(-40, abs=1e-3)
    assert measure.source_voltage_peak(-22) / 2 == pytest.approx(35.5e-3, abs=0.1e-3)
    assert measure.voltage_gain_db(1.0, 2.0) == pytest.approx(0.0)


# fundamental

def nonuniform_time(f0, cycles, points_per_cycle, seed):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3, 1.7, size=int(cycles * points_per_cycle))
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t * cycles / f0 / t[-1]


def test_fundamental_of_sine():
    f0 = 2.44e9
    t = nonuniform_time(f0, 10.37, 40, seed=1)
    v = 0.3 + 0.25 * np.cos(2 * np.pi * f0 * t + 0.7)
    phasor = measure.fundamental(t, v, f0, cycles=8)
    assert abs(phasor) == pytest.approx(0.25, rel=1e-4)
    assert np.angle(phasor) == pytest.approx(0.7, abs=1e-4)


def test_fundamental_with_harmonic_and_repeats():
    f0 = 2.44e9
    t = nonuniform_time(f0, 6.2, 60, seed=2)
    t = np.sort(np.concatenate([t, t[100:105]]))
    v = 0.1 * np.sin(2 * np.pi * f0 * t) + 0.08 * np.cos(3 * 2 * np.pi * f0 * t - 1.1)
    phasor = measure.fundamental(t, v, f0, cycles=5)
    assert abs(phasor) == pytest.approx(0.1, rel=1e-3)
    assert np.angle(phasor) == pytest.approx(-np.pi / 2, abs=1e-3)


def test_fundamental_short_record():
    f0 = 2.44e9
    t = nonuniform_time(f0, 3.5, 40, seed=3)
    with pytest.raises(MeasurementError, match="shorter than 4"):
        measure.fundamental(t, np.sin(2 * np.pi * f0 * t), f0, cycles=4)


# compression

def tanh_fundamental(u):
    """Fundamental amplitude of tanh(u sin theta)."""
    value, _ = quad(lambda theta: math.tanh(u * math.sin(theta)) * math.sin(theta), 0, math.pi)
    return 2 / math.pi * value


def test_input_p1db_of_tanh_stage():
    amplitude, knee = 2.0, 0.05
    f0 = 2.44e9

    # reference from the fundamental of tanh
    u = brentq(lambda u: tanh_fundamental(u) / u - 10 ** (-1 / 20), 0.1, 5)
    reference = float(measure.available_power_dbm(2 * u * knee))

    # sweep the stage in transient
    pin = np.arange(-45.0, -5.0, 0.5)
    gain = []
    for index, power in enumerate(pin):
        port = measure.source_voltage_peak(power) / 2
        t = nonuniform_time(f0, 4.3, 80, seed=index)
        v = amplitude * np.tanh(port * np.sin(2 * np.pi * f0 * t) / knee)
        output = measure.fundamental(t, v, f0, cycles=4)
        gain.append(20 * math.log10(abs(output) / port))
    gain = np.array(gain)
    assert gain[0] == pytest.approx(20 * math.log10(amplitude / knee), abs=0.01)

    p1db = measure.input_p1db(pin, gain)
    print(f"tanh stage: P1dB {p1db:.3f} dBm, reference {reference:.3f} dBm")
    assert p1db == pytest.approx(reference, abs=0.05)


def test_input_p1db_faults():
    pin = np.array([-30.0, -25.0, -20.0])
    with pytest.raises(MeasurementError, match="extend the sweep"):
        measure.input_p1db(pin, [20.0, 19.8, 19.5])
    with pytest.raises(MeasurementError, match="not strictly increasing"):
        measure.input_p1db([-30.0, -20.0, -25.0], [20.0, 19.0, 18.0])
    assert measure.input_p1db(pin, [20.0, 19.5, 18.5]) == pytest.approx(-22.5)


# two tones

def test_window_means_of_a_ramp_under_a_tone():
    print("means of whole cycles of a tone on a ramp, edges between the record's points")
    t = nonuniform_time(2.44e9, 2440, 60, seed=7)
    v = 0.7 + 1e5 * t + 0.3 * np.sin(2 * np.pi * 2.44e9 * t)
    span = 10 / 2.44e9
    edges = [1e-9, 1e-9 + span, 1e-6 - span, 1e-6]
    means = measure.window_means(t, v, edges)
    assert means[0] == pytest.approx(0.7 + 1e5 * (1e-9 + span / 2), abs=1e-5)
    assert means[2] == pytest.approx(0.7 + 1e5 * (1e-6 - span / 2), abs=1e-5)
    assert means[1] == pytest.approx(0.75, abs=1e-4)


def test_window_means_faults():
    t = np.linspace(0, 100e-9, 1001)
    with pytest.raises(MeasurementError, match="outside the record"):
        measure.window_means(t, np.ones_like(t), [50e-9, 120e-9])
    with pytest.raises(MeasurementError, match="increasing"):
        measure.window_means(t, np.ones_like(t), [50e-9, 40e-9])


def test_tone_phasors_of_two_tones_and_a_small_product():
    print("two unit tones 10 MHz apart and a product 80 dB down, each in its own bin")
    t = nonuniform_time(2.44e9, 293, 40, seed=4)
    v = (np.cos(2 * np.pi * 2.44e9 * t + 0.4) + np.cos(2 * np.pi * 2.45e9 * t - 1.2)
         + 1e-4 * np.cos(2 * np.pi * 2.43e9 * t + 2.0))
    phasors = measure.tone_phasors(t, v, [2.44e9, 2.45e9, 2.43e9, 2.46e9], 100e-9)
    assert phasors.shape == (1, 4)
    assert abs(phasors[0, 0]) == pytest.approx(1.0, rel=1e-5)
    assert np.angle(phasors[0, 0]) == pytest.approx(0.4, abs=1e-5)
    assert np.angle(phasors[0, 1]) == pytest.approx(-1.2, abs=1e-5)
    assert abs(phasors[0, 2]) == pytest.approx(1e-4, rel=1e-3)
    assert np.angle(phasors[0, 2]) == pytest.approx(2.0, abs=1e-3)
    assert abs(phasors[0, 3]) < 1e-6


def test_tone_phasors_window_by_window():
    print("a tone that steps from 0.2 to 0.5 between two windows, oldest first")
    t = nonuniform_time(2.44e9, 488, 30, seed=5)
    amplitude = np.where(t < 100e-9, 0.2, 0.5)
    phasors = measure.tone_phasors(t, amplitude * np.sin(2 * np.pi * 2.44e9 * t), [2.44e9],
                                   100e-9, windows=2)
    assert abs(phasors[0, 0]) == pytest.approx(0.2, abs=2e-3)
    assert abs(phasors[1, 0]) == pytest.approx(0.5, abs=2e-3)
    assert np.angle(phasors[1, 0]) == pytest.approx(-np.pi / 2, abs=1e-3)


def test_tone_phasors_faults():
    t = nonuniform_time(2.44e9, 250, 30, seed=6)
    v = np.cos(2 * np.pi * 2.44e9 * t)
    print("a window that holds no whole number of cycles")
    with pytest.raises(MeasurementError, match="not a whole number"):
        measure.tone_phasors(t, v, [2.44e9, 2.45e9], 100.5e-9)
    print("a record shorter than the windows asked for")
    with pytest.raises(MeasurementError, match="shorter than 2 windows"):
        measure.tone_phasors(t, v, [2.44e9], 100e-9, windows=2)
    with pytest.raises(MeasurementError, match="positive"):
        measure.tone_phasors(t, v, [2.44e9], 0.0)
    with pytest.raises(MeasurementError, match="NaN"):
        measure.tone_phasors(t, np.where(t > 50e-9, np.nan, v), [2.44e9], 100e-9)


def test_input_intercept_known_answers():
    print("a product 60 dB under the fundamental at -40 dBm: IP3 -10 dBm, IP2 +20 dBm")
    assert measure.input_intercept_dbm(-40.0, 1.0, 1e-3) == pytest.approx(-10.0)
    assert measure.input_intercept_dbm(-40.0, 2.0, -2e-3) == pytest.approx(-10.0)
    assert measure.input_intercept_dbm(-40.0, 1.0, 1e-3, order=2) == pytest.approx(20.0)
    with pytest.raises(MeasurementError, match="above zero"):
        measure.input_intercept_dbm(-40.0, 1.0, 0.0)


def test_slope_of_a_cubic_product():
    pin = np.array([-40.0, -34.0])
    assert measure.slope_db_per_db(pin, 1e-3 * 10 ** (3 * pin / 20)) == pytest.approx(3.0)
    assert measure.slope_db_per_db(pin[::-1], 10 ** (pin[::-1] / 20)) == pytest.approx(1.0)
    with pytest.raises(MeasurementError, match="all the same"):
        measure.slope_db_per_db([-40.0, -40.0], [1.0, 2.0])
    with pytest.raises(MeasurementError, match="positive"):
        measure.slope_db_per_db(pin, [1.0, 0.0])


# worst case

@pytest.mark.parametrize("values", [{"tt": 1.02, "ss": 1.16}, {"ss": 1.16, "tt": 1.02}])
def test_pick_worst(values):
    assert measure.pick_worst(values, "max") == ("ss", 1.16)
    assert measure.pick_worst(values, "min") == ("tt", 1.02)


def test_pick_worst_faults():
    with pytest.raises(MeasurementError, match="no values"):
        measure.pick_worst({}, "max")
    with pytest.raises(MeasurementError, match="ff"):
        measure.pick_worst({"tt": 1.0, "ff": float("nan")}, "min")
    with pytest.raises(MeasurementError, match="sense"):
        measure.pick_worst({"tt": 1.0}, "worst")


def test_added_noise_figure_known_answer():
    print("amplifier noise equal to the 290 K source's gives 3.01 dB; a noiseless one 0 dB")
    source = math.sqrt(4 * measure.BOLTZMANN * 290.0 * 100.0)
    assert measure.added_noise_figure_db(source) == pytest.approx(3.0103, abs=1e-4)
    assert measure.added_noise_figure_db(source * math.sqrt(3)) == pytest.approx(6.0206, abs=1e-4)
    assert measure.added_noise_figure_db(0.0) == 0.0


@pytest.mark.parametrize("bad", [-1e-9, math.nan, math.inf])
def test_added_noise_figure_rejects_bad_input(bad):
    print(f"added noise of {bad}")
    with pytest.raises(MeasurementError):
        measure.added_noise_figure_db(bad)


# sample statistics and walks

def test_sample_statistics_known_answer():
    print("mean, sigma (n - 1) and worst of four samples")
    values = {"sample_1": 1.0, "sample_2": 2.0, "sample_3": 3.0, "sample_4": 4.0}
    result = measure.sample_statistics(values, "min")
    assert result["mean"] == pytest.approx(2.5)
    assert result["sigma"] == pytest.approx(math.sqrt(5 / 3))
    assert (result["at"], result["worst"]) == ("sample_1", 1.0)
    assert measure.sample_statistics(values, "max")["at"] == "sample_4"


def test_sample_statistics_worst_in_either_order():
    print("the worst sample found first or last")
    for values in ({"a": 21.85, "b": 23.4}, {"b": 23.4, "a": 21.85}):
        assert measure.sample_statistics(values, "min")["at"] == "a"
        assert measure.sample_statistics(values, "max")["at"] == "b"


@pytest.mark.parametrize("values, message", [
    ({"a": 1.0}, "at least 2"),
    ({"a": 1.0, "b": None}, "no value"),
    ({"a": 1.0, "b": float("nan")}, "no value"),
])
def test_sample_statistics_bad_input(values, message):
    with pytest.raises(MeasurementError, match=message):
        measure.sample_statistics(values, "min")


def test_last_holding_walks():
    print("a walk stops at its first miss, whatever follows")
    assert measure.last_holding([(0, True), (20, True), (40, False), (60, True)]) == 20
    assert measure.last_holding([(0, True), (20, True), (40, True), (60, True)]) == 60
    assert measure.last_holding([(20, True), (14, False)]) == 20
    assert measure.last_holding([(20, False), (14, True)]) is None


def test_last_holding_bad_walks():
    with pytest.raises(MeasurementError, match="no verdict"):
        measure.last_holding([(0, True), (20, None)])
    with pytest.raises(MeasurementError, match="empty"):
        measure.last_holding([])


# resistor networks

def test_network_resistance_of_series_and_parallel_pieces():
    print("three pieces in series, two strips in parallel, and a bridge, from either end")
    series = [("a", "m1", 100.0), ("m1", "m2", 200.0), ("m2", "b", 300.0)]
    assert measure.network_resistance(series, "a", "b") == pytest.approx(600.0)
    assert measure.network_resistance(series[::-1], "b", "a") == pytest.approx(600.0)
    strips = [("vdd", "d1p", 400.0), ("d1p", "vdd", 400.0)]
    assert measure.network_resistance(strips, "vdd", "d1p") == pytest.approx(200.0)
    bridge = [("a", "x", 100.0), ("a", "y", 200.0), ("x", "b", 200.0), ("y", "b", 100.0),
              ("x", "y", 50.0)]
    assert measure.network_resistance(bridge, "a", "b") == pytest.approx(137.5)


def test_network_resistance_fails_on_a_bad_network():
    with pytest.raises(MeasurementError, match="reaches"):
        measure.network_resistance([("a", "m", 100.0)], "a", "b")
    with pytest.raises(MeasurementError, match="floating"):
        measure.network_resistance([("a", "m", 100.0), ("n", "b", 100.0)], "a", "b")
    with pytest.raises(MeasurementError, match="ohm"):
        measure.network_resistance([("a", "b", -100.0)], "a", "b")
    with pytest.raises(MeasurementError, match="both ends"):
        measure.network_resistance([("a", "b", 100.0)], "a", "a")
