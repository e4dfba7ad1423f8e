# Pelvane measurements

import math
from pathlib import Path

import numpy as np
import skrf
from scipy.interpolate import CubicSpline

BOLTZMANN = 1.380649e-23
T0 = 290.0
Z0 = 50.0

# single-ended (P1, N1, P2, N2) to modes (D1, D2, C1, C2)
MODES = np.array([
    [1.0, -1.0, 0.0, 0.0],
    [0.0, 0.0, 1.0, -1.0],
    [1.0, 1.0, 0.0, 0.0],
    [0.0, 0.0, 1.0, 1.0],
]) / math.sqrt(2.0)


class MeasurementError(ValueError):
    """Simulator output that cannot be measured as asked."""


# ngspice wrdata

def read_wrdata(path):
    """Read a wrdata file into name -> array, two same-named columns making one complex vector."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such wrdata file")
    text = path.read_text(errors="replace")
    rows = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    rows = [(number, fields) for number, fields in rows if fields]
    if not rows:
        raise MeasurementError(f"{path}: empty file")
    header = rows[0][1]
    body = rows[1:]
    if not body:
        raise MeasurementError(f"{path}: header but no data rows")

    # group header into vectors
    groups = []
    for column, name in enumerate(header):
        if groups and groups[-1][0] == name:
            if groups[-1][2] == 2:
                raise MeasurementError(f"{path}: vector {name!r} spans more than two columns")
            groups[-1][2] = 2
        else:
            groups.append([name, column, 1])
    names = [group[0] for group in groups]
    if len(set(names)) != len(names):
        repeated = sorted({name for name in names if names.count(name) > 1})
        raise MeasurementError(f"{path}: vector names repeated apart: {', '.join(repeated)}")

    # parse the numbers
    widths = {len(fields) for _, fields in body}
    if len(widths) == 1 and widths != {len(header)}:
        raise MeasurementError(
            f"{path}: header names {len(header)} columns, data rows have {widths.pop()}")
    table = np.empty((len(body), len(header)))
    for row, (number, fields) in enumerate(body):
        if len(fields) != len(header):
            raise MeasurementError(
                f"{path}:{number}: ragged row of {len(fields)} values, header names {len(header)}")
        for column, field in enumerate(fields):
            try:
                table[row, column] = float(field)
            except ValueError:
                raise MeasurementError(f"{path}:{number}: non-numeric value {field!r}") from None
    if not np.all(np.isfinite(table)):
        row, column = np.argwhere(~np.isfinite(table))[0]
        raise MeasurementError(
            f"{path}:{body[row][0]}: {header[column]} is {table[row, column]}")

    data = {}
    for name, column, width in groups:
        if width == 2:
            data[name] = table[:, column] + 1j * table[:, column + 1]
        else:
            data[name] = table[:, column].copy()
    return data


def read_raw(path):
    """Read one plot of an ngspice ASCII raw file into name -> array (complex where flagged)."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such raw file")
    lines = path.read_text(errors="replace").splitlines()
    header = {}
    index = 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, separator, value = lines[index].partition(":")
        if separator:
            header[key.strip().lower()] = value.strip()
        index += 1
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise MeasurementError(f"{path}: not an ngspice ASCII raw file") from None
    flags = header.get("flags", "").lower()
    if "binary" in flags or index + count + 1 >= len(lines):
        raise MeasurementError(f"{path}: truncated or binary raw file")

    # variable names
    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split()
        if len(fields) < 2:
            raise MeasurementError(f"{path}: bad variable line {line!r}")
        names.append(fields[1])
    if not lines[index + 1 + count].startswith("Values:"):
        raise MeasurementError(f"{path}: no Values section after {count} variables")

    # values, point by point, each point led by its index
    words = " ".join(lines[index + 2 + count:]).split()
    if len(words) != points * (count + 1):
        raise MeasurementError(
            f"{path}: {len(words)} values, expected {points * (count + 1)} for {points} points")
    complex_values = "complex" in flags
    table = np.empty((points, count), dtype=complex if complex_values else float)
    for point in range(points):
        row = words[point * (count + 1) + 1:(point + 1) * (count + 1)]
        for column, word in enumerate(row):
            try:
                if complex_values:
                    real, _, imaginary = word.partition(",")
                    table[point, column] = complex(float(real), float(imaginary))
                else:
                    table[point, column] = float(word)
            except ValueError:
                raise MeasurementError(f"{path}: non-numeric value {word!r}") from None
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: NaN or infinite value")
    return {name: table[:, column] for column, name in enumerate(names)}


def s_from_wrdata(data, ports=4, scale=None):
    """Frequency and S array (n, ports, ports) from the S_i_j vectors of read_wrdata."""
    if not data:
        raise MeasurementError("no vectors")
    lookup = {name.lower(): name for name in data}
    scale = scale if scale is not None else next(iter(data))
    if scale.lower() not in lookup:
        raise MeasurementError(f"no scale vector {scale!r}")
    freq = np.asarray(data[lookup[scale.lower()]])
    if np.iscomplexobj(freq):
        if np.any(freq.imag != 0):
            raise MeasurementError(f"scale {scale!r} is complex")
        freq = freq.real
    s = np.empty((len(freq), ports, ports), dtype=complex)
    missing = []
    for i in range(ports):
        for j in range(ports):
            name = f"s_{i + 1}_{j + 1}"
            if name not in lookup:
                missing.append(name.upper())
                continue
            s[:, i, j] = data[lookup[name]]
    if missing:
        raise MeasurementError(f"missing S vectors: {', '.join(missing)}")
    return freq, s


# Touchstone

def write_touchstone(path, freq, s, z0=Z0):
    """Write S (n, p, p) to a Touchstone file; the suffix must be .sNp for p ports."""
    path = Path(path)
    s = np.asarray(s, dtype=complex)
    suffix = f".s{s.shape[-1]}p"
    if path.suffix.lower() != suffix:
        raise MeasurementError(f"{path}: a {s.shape[-1]}-port file needs the suffix {suffix}")
    frequency = skrf.Frequency.from_f(np.asarray(freq, dtype=float), unit="hz")
    network = skrf.Network(frequency=frequency, s=s, z0=z0, name=path.stem)
    text = network.write_touchstone(return_string=True, skrf_comment=False)
    path.write_text(text)
    return path


def read_touchstone(path, ports=None):
    """Read a Touchstone file into a skrf.Network, failing on anything incomplete."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such Touchstone file")
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise MeasurementError(f"{path}: not a readable Touchstone file ({error})") from None
    if ports is not None and network.nports != ports:
        raise MeasurementError(f"{path}: {network.nports} ports, expected {ports}")
    if len(network.f) == 0:
        raise MeasurementError(f"{path}: no frequency points")
    if not (np.all(np.isfinite(network.s)) and np.all(np.isfinite(network.f))):
        raise MeasurementError(f"{path}: NaN or infinite values")
    if np.any(np.diff(network.f) <= 0):
        raise MeasurementError(f"{path}: frequencies not strictly increasing")
    return network


# network parameters

def s_to_y(s, z0=Z0):
    return skrf.network.s2y(np.asarray(s, dtype=complex), z0)


def y_to_s(y, z0=Z0):
    return skrf.network.y2s(np.asarray(y, dtype=complex), z0)


def modes(x4):
    """Mixed-mode form (D1, D2, C1, C2) of a 4-port S or Y, ports (P1, N1, P2, N2)."""
    x4 = np.asarray(x4, dtype=complex)
    if x4.shape[-2:] != (4, 4):
        raise MeasurementError(f"expected a 4-port, got shape {x4.shape}")
    return MODES @ x4 @ MODES.T


def mixed_mode(s4):
    """Sdd (100 ohm) and Scc (25 ohm) of a 4-port measured with 50-ohm single-ended ports."""
    smm = modes(s4)
    return smm[..., :2, :2], smm[..., 2:, 2:]


def rollett(s2):
    """Rollett K and |delta| of a two-port S."""
    s2 = np.asarray(s2, dtype=complex)
    s11, s12, s21, s22 = s2[..., 0, 0], s2[..., 0, 1], s2[..., 1, 0], s2[..., 1, 1]
    delta = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore"):
        k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))
    return k, abs(delta)


def gmax_db(s2):
    """MAG where K > 1, else MSG = |S21/S12|, in dB."""
    s2 = np.asarray(s2, dtype=complex)
    s11, s12, s21, s22 = s2[..., 0, 0], s2[..., 0, 1], s2[..., 1, 0], s2[..., 1, 1]
    k, abs_delta = rollett(s2)
    b = 1 - abs(s11) ** 2 - abs(s22) ** 2 + abs_delta ** 2

    # write MAG without K so that it stays finite as S12 goes to zero
    with np.errstate(divide="ignore", invalid="ignore"):
        mag = 2 * abs(s21) ** 2 / (b + np.sqrt(np.maximum(b ** 2 - 4 * abs(s12 * s21) ** 2, 0)))
        msg = abs(s21) / abs(s12)
        gain = np.where(k > 1, mag, msg)
        return 10 * np.log10(gain)


# noise, power and gain

def noise_figure_db(inoise_v_per_rthz, r_source=100.0, t0=T0):
    """IEEE noise figure from input-referred noise of the source voltage."""
    inoise = np.asarray(inoise_v_per_rthz, dtype=float)
    if not np.all(np.isfinite(inoise)) or np.any(inoise <= 0):
        raise MeasurementError("input-referred noise must be finite and positive")
    return 10 * np.log10(inoise ** 2 / (4 * BOLTZMANN * t0 * r_source))


def added_noise_figure_db(inoise_added_v_per_rthz, r_source=100.0, t0=T0):
    """IEEE noise figure from the amplifier's own noise referred to the source voltage,
    the source resistance being noiseless in the simulation and taken at t0 here."""
    added = np.asarray(inoise_added_v_per_rthz, dtype=float)
    if not np.all(np.isfinite(added)) or np.any(added < 0):
        raise MeasurementError("input-referred noise must be finite and not negative")
    return 10 * np.log10(1 + added ** 2 / (4 * BOLTZMANN * t0 * r_source))


def network_resistance(resistors, end_a, end_b):
    """Resistance between two nets of a network of resistors given as (net, net, ohms)."""
    nodes = sorted({net for net_a, net_b, _ in resistors for net in (net_a, net_b)})
    for end in (end_a, end_b):
        if end not in nodes:
            raise MeasurementError(f"no resistor reaches {end}")
    if end_a == end_b:
        raise MeasurementError(f"both ends are {end_a}")
    index = {net: number for number, net in enumerate(nodes)}
    conductance = np.zeros((len(nodes), len(nodes)))
    for net_a, net_b, ohms in resistors:
        if not (math.isfinite(ohms) and ohms > 0):
            raise MeasurementError(f"resistor of {ohms} ohm between {net_a} and {net_b}")
        a, b = index[net_a], index[net_b]
        if a == b:
            continue
        conductance[[a, b], [a, b]] += 1 / ohms
        conductance[a, b] -= 1 / ohms
        conductance[b, a] -= 1 / ohms

    # drive 1 A into one end with the other grounded
    kept = [number for number in range(len(nodes)) if number != index[end_b]]
    reduced = conductance[np.ix_(kept, kept)]
    drive = np.zeros(len(kept))
    drive[kept.index(index[end_a])] = 1.0
    try:
        voltages = np.linalg.solve(reduced, drive)
    except np.linalg.LinAlgError:
        raise MeasurementError(f"the resistors leave a node floating between {end_a} and {end_b}") from None
    if not np.all(np.isfinite(voltages)):
        raise MeasurementError(f"the resistors leave a node floating between {end_a} and {end_b}")
    return float(voltages[kept.index(index[end_a])])


def available_power_dbm(v_source_peak, r_source=100.0):
    """Available power of a sine of peak source voltage into a matched load."""
    v = np.asarray(v_source_peak, dtype=float)
    return 10 * np.log10(v ** 2 / (8 * r_source) / 1e-3)


def source_voltage_peak(p_dbm, r_source=100.0):
    """Peak source voltage that makes the given available power."""
    return np.sqrt(8 * r_source * 1e-3 * 10 ** (np.asarray(p_dbm, dtype=float) / 10))


def voltage_gain_db(v_out, v_source):
    """Output voltage over half the source voltage, in dB."""
    return 20 * np.log10(np.abs(v_out) / (np.abs(v_source) / 2))


def checked_record(t, v):
    """Checked time and value arrays of a transient, repeated time points dropped."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or len(t) < 4:
        raise MeasurementError("time and value must be 1-D of equal length, at least 4 points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("NaN or infinite sample in the record")
    step = np.diff(t)
    if np.any(step < 0):
        raise MeasurementError("time goes backwards in the record")

    # drop repeated time points, keeping the later value
    keep = np.append(step > 0, True)
    return t[keep], v[keep]


def spline_from(t, v, start):
    """Cubic spline of a checked record from just before start, and the median step there."""
    first = max(np.searchsorted(t, start) - 2, 0)
    return CubicSpline(t[first:], v[first:]), np.median(np.diff(t[first:]))


def fundamental(t, v, f0, cycles, points_per_cycle=None):
    """Peak phasor of f0 over the last whole cycles of a transient, cos reference at t = 0."""
    if cycles < 1 or int(cycles) != cycles:
        raise MeasurementError(f"cycles must be a positive whole number, got {cycles}")
    cycles = int(cycles)
    t, v = checked_record(t, v)

    period = 1.0 / f0
    start = t[-1] - cycles * period
    if start < t[0] - 1e-9 * period:
        raise MeasurementError(
            f"record of {(t[-1] - t[0]) / period:.2f} cycles is shorter than {cycles}")

    # resample the window uniformly
    spline, median = spline_from(t, v, start)
    if points_per_cycle is None:
        points_per_cycle = int(np.clip(np.ceil(4 * period / median), 64, 4096))
    samples = cycles * points_per_cycle
    grid = start + np.arange(samples) * (cycles * period / samples)
    resampled = spline(grid)

    return 2.0 / samples * np.sum(resampled * np.exp(-2j * np.pi * f0 * grid))


def window_means(t, v, edges):
    """Mean of a transient between each pair of neighbouring edges, by the trapezoid rule on
    the record's own points with the edges interpolated."""
    t, v = checked_record(t, v)
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(edges) < 2 or np.any(np.diff(edges) <= 0):
        raise MeasurementError("edges must be at least two increasing times")
    tolerance = 1e-9 * (t[-1] - t[0])
    if edges[0] < t[0] - tolerance or edges[-1] > t[-1] + tolerance:
        raise MeasurementError(
            f"windows from {edges[0] * 1e9:g} to {edges[-1] * 1e9:g} ns fall outside the record "
            f"of {t[0] * 1e9:g} to {t[-1] * 1e9:g} ns")
    integral = np.concatenate(([0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)))
    edges = np.clip(edges, t[0], t[-1])

    # integral up to each edge, with the part of its own step added
    index = np.clip(np.searchsorted(t, edges, side="right") - 1, 0, len(t) - 2)
    fraction = (edges - t[index]) / (t[index + 1] - t[index])
    value = v[index] + fraction * (v[index + 1] - v[index])
    at_edges = integral[index] + (edges - t[index]) * (v[index] + value) / 2
    return np.diff(at_edges) / np.diff(edges)


def tone_phasors(t, v, frequencies, window, windows=1):
    """Peak phasors of several tones by single-bin DFT over each of the last whole windows of
    a transient, one row a window with the oldest first, cos reference at t = 0.

    Each tone must make a whole number of cycles in the window, so that no tone leaks into
    another's bin."""
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    if not window > 0:
        raise MeasurementError(f"window must be positive, got {window}")
    if windows < 1 or int(windows) != windows:
        raise MeasurementError(f"windows must be a positive whole number, got {windows}")
    windows = int(windows)
    cycles = frequencies * window
    for frequency, count in zip(frequencies, cycles):
        if frequency <= 0 or abs(count - round(count)) > 1e-6 * max(count, 1.0):
            raise MeasurementError(
                f"{frequency / 1e9:g} GHz makes {count:.4f} cycles in a window of "
                f"{window * 1e9:g} ns, not a whole number")
    t, v = checked_record(t, v)

    start = t[-1] - windows * window
    if start < t[0] - 1e-9 * window:
        raise MeasurementError(
            f"record of {(t[-1] - t[0]) * 1e9:.3f} ns is shorter than {windows} windows "
            f"of {window * 1e9:g} ns")

    # resample uniformly, at least 4 points a simulator step and 32 a cycle of the highest tone
    spline, median = spline_from(t, v, start)
    samples = int(max(np.ceil(4 * window / median), np.ceil(32 * cycles.max())))
    phasors = np.empty((windows, len(frequencies)), dtype=complex)
    for index in range(windows):
        grid = start + index * window + np.arange(samples) * (window / samples)
        resampled = spline(grid)
        phasors[index] = 2.0 / samples * np.exp(
            -2j * np.pi * np.outer(frequencies, grid)) @ resampled
    return phasors


def input_p1db(pin_dbm, gain_db, drop_db=1.0):
    """Input power where the gain first falls drop_db below its value at the lowest power."""
    pin = np.asarray(pin_dbm, dtype=float)
    gain = np.asarray(gain_db, dtype=float)
    if pin.shape != gain.shape or pin.ndim != 1 or len(pin) < 2:
        raise MeasurementError("power and gain must be 1-D of equal length, at least 2 points")
    if not (np.all(np.isfinite(pin)) and np.all(np.isfinite(gain))):
        raise MeasurementError("NaN or infinite value in the power sweep")
    if np.any(np.diff(pin) <= 0):
        raise MeasurementError("power sweep is not strictly increasing")

    target = gain[0] - drop_db
    below = np.nonzero(gain <= target)[0]
    if len(below) == 0:
        raise MeasurementError(
            f"gain falls only {gain[0] - gain.min():.2f} dB up to {pin[-1]:g} dBm; "
            f"extend the sweep to reach {drop_db:g} dB compression")
    i = below[0]
    fraction = (target - gain[i - 1]) / (gain[i] - gain[i - 1])
    return float(pin[i - 1] + fraction * (pin[i] - pin[i - 1]))


def slope_db_per_db(pin_dbm, amplitude):
    """Least-squares slope of an amplitude in dB against input power in dBm."""
    pin = np.asarray(pin_dbm, dtype=float)
    amplitude = np.abs(np.asarray(amplitude))
    if pin.shape != amplitude.shape or pin.ndim != 1 or len(pin) < 2:
        raise MeasurementError("power and amplitude must be 1-D of equal length, at least 2 points")
    if not (np.all(np.isfinite(pin)) and np.all(np.isfinite(amplitude))) or np.any(amplitude <= 0):
        raise MeasurementError("powers must be finite and amplitudes finite and positive")
    if np.ptp(pin) <= 0:
        raise MeasurementError("the powers are all the same")
    return float(np.polyfit(pin, 20 * np.log10(amplitude), 1)[0])


def input_intercept_dbm(pin_dbm, fundamental, product, order=3):
    """Input intercept of an intermodulation product from one input power: the products of
    order n rise n - 1 dB a dB faster than the fundamental, so the intercept lies the ratio
    of the two in dB, over n - 1, above the input power."""
    fundamental, product = abs(fundamental), abs(product)
    if not (np.isfinite(pin_dbm) and np.isfinite(fundamental) and np.isfinite(product)):
        raise MeasurementError("NaN or infinite value in the intercept")
    if fundamental <= 0 or product <= 0:
        raise MeasurementError("the fundamental and the product must both be above zero")
    return float(pin_dbm + 20 * np.log10(fundamental / product) / (order - 1))


# corners

def pick_worst(values, sense):
    """Name and value of the worst entry: the smallest for "min", the largest for "max"."""
    if sense not in ("min", "max"):
        raise MeasurementError(f"sense must be 'min' or 'max', got {sense!r}")
    if not values:
        raise MeasurementError("no values to pick from")
    for name, value in values.items():
        if value is None or math.isnan(value):
            raise MeasurementError(f"{name} has no value (NaN)")
    choose = min if sense == "min" else max
    name = choose(values, key=lambda key: values[key])
    return name, values[name]


def sample_statistics(values, sense):
    """Mean, sigma (n - 1) and worst of named samples, worst by pick_worst's sense."""
    if len(values) < 2:
        raise MeasurementError(f"{len(values)} samples, at least 2 are needed for a sigma")
    at, worst = pick_worst(values, sense)
    drawn = np.array(list(values.values()), dtype=float)
    return {"mean": float(drawn.mean()), "sigma": float(drawn.std(ddof=1)), "worst": worst, "at": at}


def last_holding(walk):
    """Last point of a walk away from the nominal at which a check still holds: the walk is
    (point, verdict) pairs, nominal first, and stops at the first verdict that is not True.
    None where the nominal itself does not hold; a missing verdict (None) fails."""
    if not walk:
        raise MeasurementError("an empty walk")
    last = None
    for point, verdict in walk:
        if verdict is None:
            raise MeasurementError(f"no verdict at {point}")
        if not verdict:
            break
        last = point
    return last
