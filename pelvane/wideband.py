# Pelvane figures over frequency

import numpy as np

from pelvane import measure
from pelvane.measure import MeasurementError

BAND = (2.400e9, 2.4835e9)
SPOTS = (1e9, 2e9, 2.4e9, 2.44e9, 2.4835e9, 3e9, 4e9)


def spot_name(freq):
    """Figure-name form of a frequency: 2.4835 GHz is 2g4835, 1 GHz is 1g."""
    whole, _, fraction = f"{freq / 1e9:.6f}".rstrip("0").rstrip(".").partition(".")
    return f"{whole}g{fraction}"


def check_grid(freq, values):
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=float)
    if freq.ndim != 1 or freq.shape != values.shape or len(freq) < 2:
        raise MeasurementError("frequency and values must be 1-D of equal length, at least 2 points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(values))):
        raise MeasurementError("NaN or infinite value in the sweep")
    if np.any(np.diff(freq) <= 0):
        raise MeasurementError("frequencies not strictly increasing")
    return freq, values


def at(freq, values, point):
    """Value at one frequency, linear between grid points."""
    freq, values = check_grid(freq, values)
    if not freq[0] * (1 - 1e-9) <= point <= freq[-1] * (1 + 1e-9):
        raise MeasurementError(
            f"{point / 1e9:g} GHz is outside the sweep's {freq[0] / 1e9:g} to {freq[-1] / 1e9:g} GHz")
    return float(np.interp(point, freq, values))


def band_least(freq, values, span=BAND):
    """Least value over a span, its ends taken between grid points."""
    freq, values = check_grid(freq, values)
    inside = values[(freq > span[0]) & (freq < span[1])]
    ends = [at(freq, values, span[0]), at(freq, values, span[1])]
    return float(min(np.min(inside, initial=np.inf), *ends))


def peak(freq, values):
    """Frequency and value of the greatest point, refined by a parabola through its
    neighbours. A peak at either end of the sweep is no peak, and fails."""
    freq, values = check_grid(freq, values)
    i = int(np.argmax(values))
    if i == 0 or i == len(values) - 1:
        raise MeasurementError(
            f"the greatest value lies at the end of the sweep, {freq[i] / 1e9:g} GHz")
    scale = freq[i + 1] - freq[i - 1]
    a, b, c = np.polyfit((freq[i - 1:i + 2] - freq[i]) / scale, values[i - 1:i + 2], 2)
    if a >= 0:
        return float(freq[i]), float(values[i])
    return float(freq[i] - b / (2 * a) * scale), float(c - b * b / (4 * a))


# curves of the wide-band benches

def gain_curve(data):
    """Frequency and gain in dB from the ac_wide bench's complex gain vector."""
    for vector in ("frequency", "gain"):
        if vector not in data:
            raise MeasurementError(f"no {vector} vector")
    gain = np.abs(np.asarray(data["gain"]))
    if np.any(gain <= 0):
        raise MeasurementError("the gain is zero at some frequency")
    return np.real(data["frequency"]), 20 * np.log10(gain)


def noise_curve(data):
    """Frequency and noise figure from the noise_wide bench's input-referred noise,
    the source being noiseless in the deck."""
    for vector in ("frequency", "inoise_spectrum"):
        if vector not in data:
            raise MeasurementError(f"no {vector} vector")
    inoise = np.real(data["inoise_spectrum"])
    if np.any(inoise <= 0):
        raise MeasurementError("the amplifier makes no noise at some frequency")
    return np.real(data["frequency"]), measure.added_noise_figure_db(inoise)


def sp_curves(freq, s):
    """Differential S11, S21 and S12 in dB, and Rollett K, of a single-ended 4-port."""
    sdd, _ = measure.mixed_mode(s)
    with np.errstate(divide="ignore"):
        curves = {
            "s11_db": 20 * np.log10(np.abs(sdd[:, 0, 0])),
            "s21_db": 20 * np.log10(np.abs(sdd[:, 1, 0])),
            "s12_db": 20 * np.log10(np.abs(sdd[:, 0, 1])),
        }
    curves["k"], _ = measure.rollett(sdd)
    for name, curve in curves.items():
        if not np.all(np.isfinite(curve)):
            raise MeasurementError(f"{name} is not finite at some frequency")
    return np.asarray(freq, dtype=float), curves
