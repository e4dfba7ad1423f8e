# Pelvane device transfer fit

import numpy as np
from scipy.optimize import least_squares

from pelvane.measure import MeasurementError

# swing of the sweep either side of the operating point, in units of id/gm
SPAN = 4.0

# bounds of the fit: the power alpha, and the operating point x in knee widths
ALPHA = (1.0, 4.0)
POSITION = (-10.0, 25.0)

# starting points of the fit, tried in turn so that the result does not hang on one
STARTS = [(alpha, x) for alpha in (1.2, 1.6, 2.0, 2.6) for x in (-3.0, 0.0, 3.0, 8.0)]

# largest share of the bias current by which the sweep may miss it at the operating point
CENTRE = 0.01


def softplus(x):
    return np.logaddexp(0.0, x)


def knee(current, gm, alpha, x):
    """Knee width s that gives the slope gm at the operating point."""
    return alpha * current / (gm * (1 + np.exp(-x)) * softplus(x))


def channel(v, current, gm, alpha, x):
    """Channel current against the gate-source swing v: current (softplus(x + v/s) /
    softplus(x))^alpha. It passes through the bias current with slope gm at v = 0 and never
    falls below zero."""
    s = knee(current, gm, alpha, x)
    return current * (softplus(x + np.asarray(v) / s) / softplus(x)) ** alpha


def sweep_range(current, gm):
    """Gate-source swing of the sweep, either side of the operating point."""
    if not (current > 0 and gm > 0):
        raise MeasurementError(f"a sweep needs a positive current and gm, not {current:.4g} A "
                               f"and {gm:.4g} S")
    return SPAN * current / gm


def fit(v, measured, current, gm):
    """alpha and x of the transfer through the operating point (current, gm) that fits the
    swept currents best, with the rms and the largest misfit as shares of the current."""
    v = np.asarray(v, dtype=float)
    measured = np.asarray(measured, dtype=float)
    if v.ndim != 1 or v.shape != measured.shape or len(v) < 10:
        raise MeasurementError("a transfer needs at least 10 points of voltage and current")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(measured))):
        raise MeasurementError("NaN or infinite value in the transfer")
    if np.any(np.diff(v) <= 0):
        raise MeasurementError("the transfer's voltages do not rise")
    sweep_range(current, gm)
    if not (v[0] < 0 < v[-1]):
        raise MeasurementError("the transfer does not span the operating point")
    centre = np.interp(0.0, v, measured)
    if abs(centre - current) > CENTRE * current:
        raise MeasurementError(f"the transfer gives {centre:.4g} A at the operating point, "
                               f"the device {current:.4g} A")
    slope = np.polyfit(v[np.abs(v) <= 0.25 * v[-1]], measured[np.abs(v) <= 0.25 * v[-1]], 1)[0]
    if not slope > 0:
        raise MeasurementError("the transfer falls as the gate rises")

    # fit in the log of alpha, from each start, and keep the best
    def misfit(parameters):
        return (channel(v, current, gm, np.exp(parameters[0]), parameters[1]) - measured) / current

    lower = [np.log(ALPHA[0]), POSITION[0]]
    upper = [np.log(ALPHA[1]), POSITION[1]]
    best = None
    for alpha, x in STARTS:
        result = least_squares(misfit, [np.log(alpha), x], bounds=(lower, upper))
        if best is None or result.cost < best.cost:
            best = result
    errors = misfit(best.x)
    return {"alpha": float(np.exp(best.x[0])), "x": float(best.x[1]),
            "rms": float(np.sqrt(np.mean(errors ** 2))), "worst": float(np.abs(errors).max())}


# currents, as shares of the bias, over which a drain or body step is compared with its shift
SHIFT_CURRENTS = (0.1, 3.0)


def shift_error(v, measured, base_v, base_measured, current, shift):
    """Largest error of a predicted shift of the gate drive, as a share of it, against the
    shift that turns a transfer swept at another drain or body voltage into the one at the
    operating point, over currents of 0.1 to 3 times the bias."""
    curves = [np.asarray(values, dtype=float) for values in (v, measured, base_v, base_measured)]
    for values in curves:
        if values.ndim != 1 or len(values) < 10 or not np.all(np.isfinite(values)):
            raise MeasurementError("a transfer needs at least 10 finite points")
    v, measured, base_v, base_measured = curves
    if v.shape != measured.shape or base_v.shape != base_measured.shape:
        raise MeasurementError("a transfer's voltages and currents differ in length")
    if not (np.isfinite(shift) and shift != 0 and current > 0):
        raise MeasurementError(f"no shift to compare: {shift!r} V at {current!r} A")
    if np.any(np.diff(base_measured) <= 0) or np.any(np.diff(measured) <= 0):
        raise MeasurementError("a transfer's current does not rise with the gate")
    low, high = (share * current for share in SHIFT_CURRENTS)
    inside = (measured >= max(low, base_measured[0])) & (measured <= min(high, base_measured[-1]))
    if inside.sum() < 5:
        raise MeasurementError("the transfers share too few points between 0.1 and 3 times the bias")
    found = np.interp(measured[inside], base_measured, base_v) - v[inside]
    return float(np.abs(found - shift).max() / abs(shift))
