# Figures over frequency

import io
import math

import numpy as np
import pytest

from pelvane import measure, post, wideband
from pelvane.measure import MeasurementError
from tests.test_post import figures, single_ended, sp_columns, write_wrdata

GRID = np.linspace(1e9, 4e9, 601)


def test_spot_names():
    print("figure names of the spot frequencies")
    assert [wideband.spot_name(spot) for spot in wideband.SPOTS] == [
        "1g", "2g", "2g4", "2g44", "2g4835", "3g", "4g"]


def test_value_between_grid_points():
    print("a straight line read between its points")
    values = 3.0 * GRID / 1e9 - 2.0
    assert wideband.at(GRID, values, 2.4835e9) == pytest.approx(3 * 2.4835 - 2, abs=1e-9)
    assert wideband.at(GRID, values, 1e9) == pytest.approx(1.0)


@pytest.mark.parametrize("freq, values, point, message", [
    (GRID, np.zeros(601), 4.5e9, "outside"),
    (GRID[::-1], np.zeros(601), 2e9, "not strictly increasing"),
    (GRID, np.full(601, np.nan), 2e9, "NaN"),
    (GRID[:1], np.zeros(1), 1e9, "at least 2"),
    (GRID, np.zeros(600), 2e9, "equal length"),
])
def test_bad_sweeps_fail(freq, values, point, message):
    with pytest.raises(MeasurementError, match=message):
        wideband.at(freq, values, point)


def test_least_in_band_at_either_edge():
    print("a slope across the band, both ways: the least lies on the edge between points")
    rising = (GRID - 2.4e9) / 1e8
    assert wideband.band_least(GRID, rising) == pytest.approx(0.0, abs=1e-9)
    falling = -rising
    assert wideband.band_least(GRID, falling) == pytest.approx(-0.835, abs=1e-9)


def test_least_in_band_inside():
    print("a dip inside the band, and one just outside it that does not count")
    for inside in (2.41e9, 2.475e9):
        values = np.zeros_like(GRID)
        values[np.argmin(abs(GRID - inside))] = -3.0
        values[np.argmin(abs(GRID - 2.39e9))] = -9.0
        assert wideband.band_least(GRID, values) == pytest.approx(-3.0)


def test_peak_between_points():
    print("a parabola whose top lies between two points")
    top = 2.2772e9
    values = 23.8 - ((GRID - top) / 0.5e9) ** 2
    freq, value = wideband.peak(GRID, values)
    assert freq == pytest.approx(top, rel=1e-9)
    assert value == pytest.approx(23.8, abs=1e-9)


def test_peak_at_the_end_fails():
    print("a gain that rises to the end of the sweep has no peak in it")
    with pytest.raises(MeasurementError, match="end of the sweep"):
        wideband.peak(GRID, GRID / 1e9)
    with pytest.raises(MeasurementError, match="end of the sweep"):
        wideband.peak(GRID, -GRID / 1e9)


def test_gain_curve():
    print("a gain of 10 with any phase is 20 dB")
    freq, gain = wideband.gain_curve({"frequency": GRID, "gain": 10 * np.exp(1j * GRID / 1e9)})
    np.testing.assert_allclose(gain, 20.0)
    with pytest.raises(MeasurementError, match="no gain"):
        wideband.gain_curve({"frequency": GRID})
    with pytest.raises(MeasurementError, match="zero"):
        wideband.gain_curve({"frequency": GRID, "gain": np.zeros(601)})


def test_noise_curve():
    print("added noise equal to the source's own is an NF of 3.01 dB; twice it, 4.77 dB")
    source = math.sqrt(4 * measure.BOLTZMANN * measure.T0 * 100.0)
    inoise = np.where(GRID < 2.5e9, source, math.sqrt(2) * source)
    _, nf = wideband.noise_curve({"frequency": GRID, "inoise_spectrum": inoise})
    assert nf[0] == pytest.approx(10 * math.log10(2), abs=1e-9)
    assert nf[-1] == pytest.approx(10 * math.log10(3), abs=1e-9)
    with pytest.raises(MeasurementError, match="no noise"):
        wideband.noise_curve({"frequency": GRID, "inoise_spectrum": np.zeros(601)})
    with pytest.raises(MeasurementError, match="no inoise_spectrum"):
        wideband.noise_curve({"frequency": GRID})


def test_sp_curves_keep_forward_and_reverse_apart():
    print("S11, S21, S12 and K of a known amplifier, forward and reverse unequal")
    sdd = np.array([[0.1, 0.01], [5.0, 0.2]])
    s = np.repeat(single_ended(sdd, np.diag([0.1, 0.1]))[None], 3, 0)
    _, curves = wideband.sp_curves(GRID[:3], s)
    np.testing.assert_allclose(curves["s11_db"], -20.0, atol=1e-9)
    np.testing.assert_allclose(curves["s12_db"], -40.0, atol=1e-9)
    np.testing.assert_allclose(curves["s21_db"], 20 * math.log10(5.0), atol=1e-9)
    np.testing.assert_allclose(curves["k"], 9.509, rtol=1e-6)


def test_sp_curves_of_a_dead_network_fail():
    print("a network of all zeros gives no dB figure; a 2-port is no 4-port")
    with pytest.raises(MeasurementError, match="s11_db"):
        wideband.sp_curves(GRID[:3], np.zeros((3, 4, 4), dtype=complex))
    with pytest.raises(MeasurementError, match="4-port"):
        wideband.sp_curves(GRID[:3], np.zeros((3, 2, 2), dtype=complex))


# posts of the wide-band benches

def run_post(function, folder):
    out = io.StringIO()
    function(folder, out)
    return figures(out.getvalue())


def test_wide_posts(tmp_path):
    print("spot figures and the peak from the files of the three wide-band benches")
    gain = 10 ** ((23.8 - ((GRID - 2.3e9) / 0.5e9) ** 2) / 20)
    write_wrdata(tmp_path / "ac_wide.txt", {"frequency": GRID, "gain": gain + 0j})
    result = run_post(post.post_ac_wide, tmp_path)
    assert result["peak_ghz"] == pytest.approx(2.3, abs=1e-6)
    assert result["peak_db"] == pytest.approx(23.8, abs=1e-4)
    assert result["gain_2g44_db"] == pytest.approx(23.8 - 0.28 ** 2, abs=1e-4)
    assert result["gain_min_db"] == pytest.approx(23.8 - (0.1835 / 0.5) ** 2, abs=1e-3)

    source = math.sqrt(4 * measure.BOLTZMANN * measure.T0 * 100.0)
    write_wrdata(tmp_path / "noise_wide.txt",
                 {"frequency": GRID, "inoise_spectrum": np.full(601, source)})
    result = run_post(post.post_noise_wide, tmp_path)
    assert result["nf_2g44_db"] == pytest.approx(10 * math.log10(2), abs=1e-5)

    s = np.repeat(single_ended(np.array([[0.1, 0.01], [5.0, 0.2]]), np.diag([0.1, 0.1]))[None],
                  601, 0)
    s[300] = single_ended(np.array([[0.1, 0.02], [5.0, 0.2]]), np.diag([0.1, 0.1]))
    write_wrdata(tmp_path / "sp_span.txt", sp_columns(GRID, s))
    result = run_post(post.post_sp_wide, tmp_path)
    assert result["s11_2g4835_db"] == pytest.approx(-20.0, abs=1e-5)
    assert result["s12_max_db"] == pytest.approx(20 * math.log10(0.02), abs=1e-5)
    assert result["k_min_dm"] < 9.509


def test_wide_post_missing_file_fails(tmp_path):
    print("a wide-band run that wrote nothing")
    for function in (post.post_ac_wide, post.post_noise_wide, post.post_sp_wide):
        with pytest.raises(MeasurementError, match="no such wrdata file"):
            function(tmp_path, io.StringIO())
