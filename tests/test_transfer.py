# Device transfer fit

import numpy as np
import pytest

from pelvane import transfer
from pelvane.measure import MeasurementError

CURRENT, GM = 1.2e-3, 20e-3


def sweep(alpha, x, points=161):
    span = transfer.sweep_range(CURRENT, GM)
    v = np.linspace(-span, span, points)
    return v, transfer.channel(v, CURRENT, GM, alpha, x)


def test_channel_passes_the_operating_point_and_stays_above_zero():
    print("the transfer's current, slope and floor")
    for alpha, x in ((1.0, 25.0), (1.3, -0.3), (2.0, 8.0)):
        assert transfer.channel(0.0, CURRENT, GM, alpha, x) == pytest.approx(CURRENT, rel=1e-12)
        slope = (transfer.channel(1e-6, CURRENT, GM, alpha, x)
                 - transfer.channel(-1e-6, CURRENT, GM, alpha, x)) / 2e-6
        assert slope == pytest.approx(GM, rel=1e-6)
        assert transfer.channel(-5.0, CURRENT, GM, alpha, x) >= 0


def test_square_law_is_the_limit_of_a_large_x():
    print("alpha 2 far above the knee: Id (1 + v gm / 2 Id)^2")
    v = np.array([-0.05, 0.0, 0.05, 0.1])
    square = CURRENT * (1 + v * GM / (2 * CURRENT)) ** 2
    assert transfer.channel(v, CURRENT, GM, 2.0, 25.0) == pytest.approx(square, rel=1e-3)


def test_fit_recovers_a_known_transfer():
    print("fitting transfers made by the form itself")
    for alpha, x in ((1.25, -0.3), (1.8, 2.0), (1.1, 6.0)):
        v, current = sweep(alpha, x)
        fitted = transfer.fit(v, current, CURRENT, GM)
        assert fitted["alpha"] == pytest.approx(alpha, rel=1e-3)
        assert fitted["x"] == pytest.approx(x, abs=1e-3)
        assert fitted["worst"] < 1e-6


def test_fit_reports_its_misfit():
    print("a transfer off the form by a known bump")
    v, current = sweep(1.5, 1.0)
    bumped = current + 0.02 * CURRENT * np.exp(-((v - 0.1) / 0.02) ** 2)
    fitted = transfer.fit(v, bumped, CURRENT, GM)
    assert 0.005 < fitted["worst"] < 0.03
    assert fitted["rms"] < fitted["worst"]


def test_fit_fails_on_a_bad_sweep():
    v, current = sweep(1.5, 1.0)
    with pytest.raises(MeasurementError, match="falls"):
        transfer.fit(v, current[::-1], CURRENT, GM)
    with pytest.raises(MeasurementError, match="operating point"):
        transfer.fit(v, 2 * current, CURRENT, GM)
    with pytest.raises(MeasurementError, match="NaN"):
        transfer.fit(v, np.where(v > 0.1, np.nan, current), CURRENT, GM)
    with pytest.raises(MeasurementError, match="at least 10"):
        transfer.fit(v[:5], current[:5], CURRENT, GM)
    with pytest.raises(MeasurementError, match="span"):
        transfer.fit(v[v > 0.01], current[v > 0.01], CURRENT, GM)
    with pytest.raises(MeasurementError, match="positive"):
        transfer.fit(v, current, CURRENT, -GM)


def test_shift_error_of_a_known_shift():
    print("a transfer moved along the gate by 12 mV, against 12, 24 and -12 mV predicted")
    v, base = sweep(1.4, 0.5)
    moved = transfer.channel(v + 0.012, CURRENT, GM, 1.4, 0.5)
    assert transfer.shift_error(v, moved, v, base, CURRENT, 0.012) < 1e-3
    assert transfer.shift_error(v, moved, v, base, CURRENT, 0.024) == pytest.approx(0.5, abs=1e-3)
    assert transfer.shift_error(v, moved, v, base, CURRENT, -0.012) == pytest.approx(2.0, abs=1e-3)


def test_shift_error_fails_on_a_bad_family():
    v, base = sweep(1.4, 0.5)
    with pytest.raises(MeasurementError, match="no shift"):
        transfer.shift_error(v, base, v, base, CURRENT, 0.0)
    with pytest.raises(MeasurementError, match="does not rise"):
        transfer.shift_error(v, base[::-1], v, base, CURRENT, 0.01)
    with pytest.raises(MeasurementError, match="finite"):
        transfer.shift_error(v, np.full_like(v, np.nan), v, base, CURRENT, 0.01)
    with pytest.raises(MeasurementError, match="too few"):
        transfer.shift_error(v, base + 10 * CURRENT, v, base, CURRENT, 0.01)
