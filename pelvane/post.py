# Pelvane bench post-processing

import argparse
import io
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from pelvane import headroom, measure, netlist, wideband
from pelvane.measure import MeasurementError

F0 = 2.44e9
BAND = (2.400e9, 2.4835e9)

# stability windows by figure suffix: the locked rows read 0.1 to 10 GHz
STABILITY = {"": (0.1e9, 10e9), "_20g": (0.1e9, 20e9)}
CYCLES = 20

# two tones, their third-order products and the beat period that holds all four whole
TONE_LOW, TONE_HIGH = 2.44e9, 2.45e9
PRODUCT_LOW, PRODUCT_HIGH = 2 * TONE_LOW - TONE_HIGH, 2 * TONE_HIGH - TONE_LOW
BEAT = 1 / (TONE_HIGH - TONE_LOW)

# long tones: the first cycles end where the p1db bench's record does
LONG_CYCLES = 10
FIRST_END = 10e-9
SETTLE = 200e-9
BIAS_NETS = ("ib1", "ib2", "g1r", "b2")

# slopes in dB a dB that show both powers on the small-signal part of the curves
SLOPE_FUNDAMENTAL = (0.9, 1.1)
SLOPE_PRODUCT = (2.8, 3.2)

# noise groups of the core, by the nets a device touches
GATE_BIAS_NETS = {"g1r", "ib1"}
STAGE2_NETS = {"s2p", "s2n", "t2p", "t2n", "t2r", "b2", "ib2"}
GROUPS = ["lg", "ls", "m1", "gate_bias", "r1", "stage2", "load", "buffer", "bias", "supply", "other"]

# unplaced devices may hold this share of the output noise
UNPLACED_LIMIT = 0.01
NOISE_PARTS = re.compile(
    r"(\.(1overf|id|igs|igd|igb|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs|corl)|_1overf|_thermal)$")


def emit(name, value, out):
    print(f"{name} = {value:.6g}", file=out)


def figures(text):
    """Figures printed as name = number, each name once; other lines are passed over."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([\w.]+)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        name, value = match.groups()
        if name in found:
            raise MeasurementError(f"figure {name} printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise MeasurementError(f"figure {name} is not a number: {value!r}") from None
        if not math.isfinite(found[name]):
            raise MeasurementError(f"figure {name} is {value}")
    return found


def post_figures(function, folder):
    """Figures that a post function prints for a run folder."""
    text = io.StringIO()
    function(folder, text)
    return figures(text.getvalue())


def run_folder(folder):
    folder = Path(folder or os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or not folder.is_dir():
        raise MeasurementError(f"no run folder {str(folder)!r} (set SIGNOFF_DIR or --dir)")
    return folder


def in_range(freq, span):
    """Points of a sweep within a span, which the sweep must reach at both ends."""
    if len(freq) < 2 or freq[0] > span[0] * (1 + 1e-9) or freq[-1] < span[1] * (1 - 1e-9):
        reach = f"{freq[0] / 1e9:g} to {freq[-1] / 1e9:g} GHz" if len(freq) else "no points"
        raise MeasurementError(
            f"the sweep ({reach}) does not cover {span[0] / 1e9:g} to {span[1] / 1e9:g} GHz")
    mask = (freq >= span[0] * (1 - 1e-9)) & (freq <= span[1] * (1 + 1e-9))
    if mask.sum() < 2:
        raise MeasurementError(
            f"fewer than two points in {span[0] / 1e9:g} to {span[1] / 1e9:g} GHz")
    return mask


# device figures

# devices of the P half by cell and nets: drain (None for any), gate, source
DEVICES = {
    "m1": ("pelvane_core", "d1p", "gp", "s1p"),
    "m2": ("pelvane_core", "d2p", "d1p", "s2p"),
    "m3": ("pelvane_buffer", None, "d2p", "outp"),
}
FITTED = ("m1", "m2")
PROBES = ["ipgp", "ips1p", "ipd1p", "ips2p", "ipd2p"]

# least share of the largest step that a terminal must see to be fitted
EXCITED = 1e-3

# largest misfit of the linear device model, as a share of the largest current step
MISFIT = 0.02


def devices_by_nets(circuit, point, cell, drain, gate, source):
    """Drain-current vectors of the MOS devices of a cell on the given nets, with their nets in
    drain, gate, source, body order and their instance path. The devices are found by nets
    because extraction renumbers them."""
    found = []
    for vector in point:
        if not (vector.startswith("i(@m.") and vector.endswith("[id])")):
            continue
        where_cell, element, where = circuit.resolve(netlist.device_path(vector))
        if where_cell != cell:
            continue

        # Extraction lists alternate fingers with drain and source swapped. The
        # simulator's drain current is the channel's in either order.
        nets = netlist.channel_nets(element, drain, gate, source)
        if nets:
            found.append((vector, nets, where))
    if not found:
        raise MeasurementError(
            f"no MOS device of {cell} with gate {gate.upper()} and source {source.upper()}")
    return found


def terminal_voltages(data, circuit, nets, where):
    """Drain, gate, source and body voltages from a raw plot."""
    voltages = []
    for net in nets[:4]:
        node = circuit.node(where, net)
        if node == "0":
            voltages.append(0.0)
            continue
        key = f"v({node})"
        if key not in data:
            raise MeasurementError(f"no voltage of node {node} in the operating point")
        voltages.append(float(np.real(data[key][0])))
    return voltages


def small_signal(steps, vectors, nets, where, circuit):
    """gm, gds and gmb of parallel devices from central-difference steps of the operating point."""
    rows, currents = [], []
    for up, down in steps:
        drain_up, gate_up, source_up, body_up = terminal_voltages(up, circuit, nets, where)
        drain_down, gate_down, source_down, body_down = terminal_voltages(down, circuit, nets, where)
        rows.append([(gate_up - source_up) - (gate_down - source_down),
                     (drain_up - source_up) - (drain_down - source_down),
                     (body_up - source_up) - (body_down - source_down)])
        currents.append(sum(float(np.real(up[vector][0]) - np.real(down[vector][0]))
                            for vector in vectors))
    rows, currents = np.array(rows), np.array(currents)

    # fit only the terminal differences that the steps excite
    scale = np.abs(rows).max(axis=0)
    excited = scale > EXCITED * scale.max()
    if not excited[0]:
        raise MeasurementError("the steps do not move the gate-source voltage")
    solution = np.zeros(3)
    solution[excited], *_ = np.linalg.lstsq(rows[:, excited], currents, rcond=None)
    misfit = np.abs(rows @ solution - currents).max()
    if misfit > MISFIT * np.abs(currents).max():
        raise MeasurementError(
            f"the steps fit a linear device only to {misfit / np.abs(currents).max():.1%}")
    return solution


def post_ac(folder, out):
    """Drain current of M1, M2 and M3, and gm of M1 and M2, with the devices found by nets."""
    circuit = netlist.run_netlist(folder)
    point = measure.read_raw(folder / "op.raw")
    steps = [(measure.read_raw(folder / f"step_{probe}_1.raw"),
              measure.read_raw(folder / f"step_{probe}_-1.raw")) for probe in PROBES]
    for name, (cell, drain, gate, source) in DEVICES.items():
        found = devices_by_nets(circuit, point, cell, drain, gate, source)
        vectors = [vector for vector, _, _ in found]
        emit(f"id_{name}_ma", sum(float(np.real(point[vector][0])) for vector in vectors) * 1e3, out)
        if name in FITTED:
            _, nets, where = found[0]
            gm, gds, _ = small_signal(steps, vectors, nets, where, circuit)
            emit(f"gm_{name}_ms", gm * 1e3, out)
            emit(f"gds_{name}_ms", gds * 1e3, out)
        emit(f"{name}_devices", len(found), out)


# S-parameters

def joined_sweeps(first, second):
    """One sweep from two that meet, the second carrying on where the first ends."""
    (freq, s), (freq_on, s_on) = first, second
    if len(freq) < 2 or len(freq_on) < 2:
        raise MeasurementError("a sweep of fewer than two points")
    if freq_on[0] > freq[-1] * (1 + 1e-9):
        raise MeasurementError(f"the sweeps leave a gap from {freq[-1] / 1e9:g} to "
                               f"{freq_on[0] / 1e9:g} GHz")
    beyond = freq_on > freq[-1] * (1 + 1e-9)
    freq, s = np.concatenate([freq, freq_on[beyond]]), np.concatenate([s, s_on[beyond]])
    if np.any(np.diff(freq) <= 0):
        raise MeasurementError("frequencies not strictly increasing")
    return freq, s


def post_sp(folder, out):
    """Mixed-mode S11, S12 and S21 in the band; K and |delta| in both modes over 0.1 to 10 GHz,
    from the decade sweep alone, and over 0.1 to 20 GHz with the sweep above 10 GHz added."""
    freq, s = measure.s_from_wrdata(measure.read_wrdata(folder / "sp_band.txt"))
    sdd, _ = measure.mixed_mode(s)
    band = in_range(freq, BAND)
    emit("s11_max_db", 20 * np.log10(np.abs(sdd[band, 0, 0]).max()), out)
    emit("s12_max_db", 20 * np.log10(np.abs(sdd[band, 0, 1]).max()), out)
    emit("s21_min_db", 20 * np.log10(np.abs(sdd[band, 1, 0]).min()), out)
    emit("s22_max_db", 20 * np.log10(np.abs(sdd[band, 1, 1]).max()), out)

    wide = measure.s_from_wrdata(measure.read_wrdata(folder / "sp_wide.txt"))
    high = measure.s_from_wrdata(measure.read_wrdata(folder / "sp_high.txt"))
    sweeps = {"": wide, "_20g": joined_sweeps(wide, high)}

    # least K and greatest |delta| of each mode in each window
    for suffix, span in STABILITY.items():
        freq, s = sweeps[suffix]
        inside = in_range(freq, span)
        sdd, scc = measure.mixed_mode(s[inside])
        for mode, two_port in (("dm", sdd), ("cm", scc)):
            k, delta = measure.rollett(two_port)
            least, greatest = int(np.argmin(k)), int(np.argmax(delta))
            emit(f"k_min_{mode}{suffix}", k[least], out)
            emit(f"k_min_{mode}{suffix}_ghz", freq[inside][least] / 1e9, out)
            emit(f"delta_max_{mode}{suffix}", delta[greatest], out)
            emit(f"delta_max_{mode}{suffix}_ghz", freq[inside][greatest] / 1e9, out)


# noise

def noise_contributions(data):
    """Output noise power density of each device, from the vectors of one .noise point."""
    for vector in ("onoise_spectrum", "inoise_spectrum"):
        if vector not in data:
            raise MeasurementError(f"no {vector} vector")
    devices = {}
    for name, value in data.items():
        if not name.startswith("onoise") or name == "onoise_spectrum" or NOISE_PARTS.search(name):
            continue
        device = re.sub(r"^onoise[._]", "", name)
        devices[device] = float(np.real(value[0])) ** 2
    total = float(np.real(data["onoise_spectrum"][0])) ** 2
    if abs(sum(devices.values()) - total) > 0.01 * total:
        raise MeasurementError(
            f"device noise adds to {sum(devices.values()):.4g} V2/Hz, total is {total:.4g}")
    return devices, total


def core_group(element, ends):
    """Noise group of a core device, found by its nets so that renumbered devices place too.
    Drain and source may come in either order, and a resistor is known by the ends of its chain."""
    nets = set(element.nets)
    if netlist.is_mos(element):
        channel = {element.nets[0], element.nets[2]}
        gate = element.nets[1]
        if gate in ("gp", "gn") and channel & {"d1p", "d1n"}:
            return "m1"
        if gate in ("d1p", "d1n"):
            return "stage2"
    if netlist.is_resistor(element):
        nets = ends | set(element.nets[2:])
    if nets & GATE_BIAS_NETS:
        return "gate_bias"
    if netlist.is_resistor(element) and "dec" in nets:
        return "supply"
    if netlist.is_resistor(element) and "vdd" in nets and nets & {"d1p", "d1n"}:
        return "r1"
    if netlist.is_resistor(element) and "vdd" in nets and nets & {"d2p", "d2n"}:
        return "load"
    if nets & STAGE2_NETS:
        return "stage2"
    return None


def device_group(circuit, cell, element):
    """Noise group of any device of the amplifier, or None where it has no place."""
    nets = set(element.nets)
    if cell == "pelvane_core":
        ends = circuit.chain_ends(cell, element) if netlist.is_resistor(element) else set()
        return core_group(element, ends)
    if cell == "pelvane_coils" and netlist.is_resistor(element):
        if nets & {"padp", "padn"}:
            return "lg"
        if "vdd" in nets:
            return "load"
        if "vss1" in nets:
            return "ls"
    if cell == "pelvane_match" and netlist.is_resistor(element) and nets & {"gp", "gn"}:
        return "gate_bias"
    if cell == "pelvane_buffer":
        return "buffer"
    if cell == "pelvane_bias":
        return "bias"
    if cell == "pelvane_package":
        return "supply"
    return None


def group_noise(devices, circuit):
    """Output noise of each group; devices that place nowhere go to other."""
    groups = {name: 0.0 for name in GROUPS}
    for device, power in devices.items():
        try:
            cell, element = circuit.resolve(netlist.device_path(device))[:2]
            group = device_group(circuit, cell, element)
        except MeasurementError:
            group = None
        groups[group or "other"] += power
    return groups


def post_noise(folder, out):
    """Noise figure at 2.44 GHz, and F - 1 of each group of devices.

    The source resistors are noiseless in the deck, so onoise and inoise are the
    amplifier's own; the source's noise at 290 K is added here."""
    data = measure.read_wrdata(folder / "noise.txt")
    devices, total = noise_contributions(data)
    groups = group_noise(devices, netlist.run_netlist(folder))
    if groups["other"] > UNPLACED_LIMIT * total:
        raise MeasurementError(
            f"devices placed in no group hold {groups['other'] / total:.1%} of the output noise")
    inoise = float(np.real(data["inoise_spectrum"][0]))
    if inoise <= 0:
        raise MeasurementError("the amplifier makes no noise")
    emit("nf_db", float(measure.added_noise_figure_db(inoise)), out)

    # F - 1 of a group is its output noise over that of the source at 290 K
    transfer = total / inoise ** 2
    source = 4 * measure.BOLTZMANN * measure.T0 * 100.0 * transfer
    for name, power in groups.items():
        emit(f"f1_{name}", power / source, out)


# transient

def tone(folder, name, cycles=CYCLES):
    """Phasors of the output and the source voltage, and the mean supply power."""
    data = measure.read_wrdata(folder / name)
    for vector in ("time", "vout", "vsrc", "psupply"):
        if vector not in data:
            raise MeasurementError(f"{folder / name}: no vector {vector!r}")
    t = np.real(data["time"])
    vout = measure.fundamental(t, np.real(data["vout"]), F0, cycles)
    vsrc = measure.fundamental(t, np.real(data["vsrc"]), F0, cycles)
    window = t >= t[-1] - cycles / F0
    power = np.trapezoid(np.real(data["psupply"])[window], t[window]) / (t[window][-1] - t[window][0])
    return vout, vsrc, power


def post_tran(folder, out):
    """Gain of the tone at 2.44 GHz and the supply power, over whole cycles."""
    vout, vsrc, power = tone(folder, "tran.txt")
    emit("gain_db", float(measure.voltage_gain_db(vout, vsrc)), out)
    emit("pin_dbm", float(measure.available_power_dbm(abs(vsrc))), out)
    emit("pdc_mw", power * 1e3, out)


def post_p1db(folder, out):
    """Input 1 dB compression point from a power sweep of whole-cycle phasors."""
    files = sorted(folder.glob("p1db_*.txt"))
    if len(files) < 3:
        raise MeasurementError(f"{folder}: {len(files)} sweep files, expected at least 3")
    points = []
    for path in files:
        vout, vsrc, _ = tone(folder, path.name, cycles=10)
        points.append((float(measure.available_power_dbm(abs(vsrc))),
                       float(measure.voltage_gain_db(vout, vsrc))))
    points.sort()
    pin, gain = np.array(points).T
    emit("gain_small_db", gain[0], out)
    emit("ip1db_dbm", measure.input_p1db(pin, gain), out)


# 1 to 4 GHz

def post_ac_wide(folder, out):
    """Gain at the spot frequencies, least in the band, and the peak of the gain."""
    freq, gain = wideband.gain_curve(measure.read_wrdata(folder / "ac_wide.txt"))
    for spot in wideband.SPOTS:
        emit(f"gain_{wideband.spot_name(spot)}_db", wideband.at(freq, gain, spot), out)
    emit("gain_min_db", wideband.band_least(freq, gain), out)
    peak_freq, peak_gain = wideband.peak(freq, gain)
    emit("peak_ghz", peak_freq / 1e9, out)
    emit("peak_db", peak_gain, out)


def post_noise_wide(folder, out):
    """Noise figure at the spot frequencies."""
    freq, nf = wideband.noise_curve(measure.read_wrdata(folder / "noise_wide.txt"))
    for spot in wideband.SPOTS:
        emit(f"nf_{wideband.spot_name(spot)}_db", wideband.at(freq, nf, spot), out)


def post_sp_wide(folder, out):
    """S11 at the spot frequencies; greatest S12 and least K over the sweep."""
    freq, s = measure.s_from_wrdata(measure.read_wrdata(folder / "sp_span.txt"))
    freq, curves = wideband.sp_curves(freq, s)
    for spot in wideband.SPOTS:
        emit(f"s11_{wideband.spot_name(spot)}_db", wideband.at(freq, curves["s11_db"], spot), out)
    emit("s12_max_db", curves["s12_db"].max(), out)
    emit("k_min_dm", curves["k"].min(), out)


def two_tone(folder, name):
    """Available power of one tone, and the output phasors of the low and high tones and of
    the low and high third-order products, over the last period of the beat."""
    data = measure.read_wrdata(folder / name)
    for vector in ("time", "vout", "vsrc"):
        if vector not in data:
            raise MeasurementError(f"{folder / name}: no vector {vector!r}")
    t = np.real(data["time"])
    source = measure.tone_phasors(t, np.real(data["vsrc"]), [TONE_LOW, TONE_HIGH], BEAT)[-1]
    output = measure.tone_phasors(t, np.real(data["vout"]),
                                  [TONE_LOW, TONE_HIGH, PRODUCT_LOW, PRODUCT_HIGH], BEAT)[-1]
    powers = measure.available_power_dbm(np.abs(source))
    if abs(powers[0] - powers[1]) > 0.05:
        raise MeasurementError(
            f"{folder / name}: tones of {powers[0]:.2f} and {powers[1]:.2f} dBm, not equal")
    return float(powers[0]), abs(source[0]), np.abs(output)


def post_iip3(folder, out):
    """Input IP3 from two-tone runs at two powers, with the slopes and gains that show the
    powers lie where the fundamental rises 1 dB a dB and the products 3 dB a dB.

    The input power is the available power of one tone from the 100-ohm source, and each
    product is referred to the tone beside it. The lowest of the intercepts of the two sides
    at the two powers is taken."""
    files = sorted(folder.glob("iip3_*.txt"))
    if len(files) != 2:
        raise MeasurementError(f"{folder}: {len(files)} two-tone files, expected 2")
    points = sorted((two_tone(folder, path.name) for path in files), key=lambda point: point[0])
    pin = np.array([point[0] for point in points])
    output = np.array([point[2] for point in points])
    if pin[1] - pin[0] < 3:
        raise MeasurementError(f"powers of {pin[0]:.2f} and {pin[1]:.2f} dBm lie under 3 dB apart")

    # fundamental and products at each power
    for index, (power, source, tones) in enumerate(points, 1):
        emit(f"pin_{index}_dbm", power, out)
        emit(f"gain_{index}_db", float(measure.voltage_gain_db(tones[0], source)), out)
        emit(f"im3_{index}_dbc", 20 * np.log10(max(tones[2] / tones[0], tones[3] / tones[1])), out)

    # slopes between the powers
    slopes = {name: measure.slope_db_per_db(pin, output[:, column])
              for name, column in (("fundamental", 0), ("im3_low", 2), ("im3_high", 3))}
    for name, slope in slopes.items():
        emit(f"slope_{name}", slope, out)
    for name, slope in slopes.items():
        low, high = SLOPE_FUNDAMENTAL if name == "fundamental" else SLOPE_PRODUCT
        if not low <= slope <= high:
            raise MeasurementError(
                f"{name} rises {slope:.3f} dB a dB, outside {low:g} to {high:g}: "
                f"move the powers onto the small-signal slopes")

    # intercept of each side at each power
    sides = {"low": (0, 2), "high": (1, 3)}
    intercepts = {}
    for side, (tone, product) in sides.items():
        intercepts[side] = min(measure.input_intercept_dbm(power, tones[tone], tones[product])
                               for power, _, tones in points)
        emit(f"iip3_{side}_dbm", intercepts[side], out)
    emit("iip3_dbm", min(intercepts.values()), out)


def long_tone(folder, name):
    """Figures of one long tone: its available power and how long it is held, the supply
    current and bias nets at rest (the operating point that the transient starts from), over
    the first and the last whole cycles the gain, the supply current and the mean of each bias
    net, and the mean of each over the cycles that end 200 ns before the last."""
    data = measure.read_wrdata(folder / name)
    for vector in ("time", "vout", "vsrc", "idd") + BIAS_NETS:
        if vector not in data:
            raise MeasurementError(f"{folder / name}: no vector {vector!r}")
    t = np.real(data["time"])
    span = LONG_CYCLES / F0
    if t[0] != 0 or t[-1] < FIRST_END + SETTLE + span:
        raise MeasurementError(
            f"{folder / name}: record of {t[0] * 1e9:g} to {t[-1] * 1e9:.1f} ns, "
            f"not a long tone from rest")
    first = t <= FIRST_END * (1 + 1e-9)
    figures = {"pin": float(measure.available_power_dbm(
        abs(measure.fundamental(t[first], np.real(data["vsrc"])[first], F0, LONG_CYCLES)))),
        "hold": float(t[-1])}
    for vector in ("idd",) + BIAS_NETS:
        figures[f"{vector}_rest"] = float(np.real(data[vector][0]))

    # gain, current and bias over the first and the last cycles
    for label, mask in (("first", first), ("last", np.ones_like(t, dtype=bool))):
        vout = measure.fundamental(t[mask], np.real(data["vout"])[mask], F0, LONG_CYCLES)
        vsrc = measure.fundamental(t[mask], np.real(data["vsrc"])[mask], F0, LONG_CYCLES)
        figures[f"gain_{label}"] = float(measure.voltage_gain_db(vout, vsrc))
        end = t[mask][-1]
        for vector in ("idd",) + BIAS_NETS:
            figures[f"{vector}_{label}"] = float(
                measure.window_means(t, np.real(data[vector]), [end - span, end])[0])
    for vector in ("idd",) + BIAS_NETS:
        figures[f"{vector}_settle"] = float(measure.window_means(
            t, np.real(data[vector]), [t[-1] - SETTLE - span, t[-1] - SETTLE])[0])
    return figures


def largest(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    return float(values[np.argmax(np.abs(values))])


def post_p1db_long(folder, out):
    """Input P1dB from the first and from the last whole cycles of a long tone at each power,
    the largest change of gain and supply current between them, the largest departure of each
    bias net from rest over the first and over the last cycles, and its largest change over
    the last 200 ns."""
    files = sorted(folder.glob("long_*.txt"))
    if len(files) < 3:
        raise MeasurementError(f"{folder}: {len(files)} long-tone files, expected at least 3")
    tones = sorted((long_tone(folder, path.name) for path in files), key=lambda tone: tone["pin"])
    pin = np.array([tone["pin"] for tone in tones])
    emit("gain_small_db", tones[0]["gain_first"], out)
    emit("gain_shift_db", largest([tone["gain_last"] - tone["gain_first"] for tone in tones]), out)
    emit("idd_shift_pct", largest([100 * (tone["idd_last"] / tone["idd_first"] - 1)
                                   for tone in tones]), out)
    for net in BIAS_NETS:
        for label in ("first", "last"):
            emit(f"{net}_{label}_mv", largest([1e3 * (tone[f"{net}_{label}"] - tone[f"{net}_rest"])
                                               for tone in tones]), out)
        emit(f"{net}_settle_mv", largest([1e3 * (tone[f"{net}_last"] - tone[f"{net}_settle"])
                                          for tone in tones]), out)
    for label in ("first", "last"):
        gain = np.array([tone[f"gain_{label}"] for tone in tones])
        emit(f"ip1db_{label}_dbm", measure.input_p1db(pin, gain), out)


# overload and headroom

OVERLOAD_POWERS = {"overload": -10.0, "overload_0dbm": 0.0}
HEADROOM_DBM = -22.0
POWER_TOLERANCE_DB = 0.05
RECORD_CYCLES = 10

# stage-2 tails and followers of each side by cell and nets: drain (None for any), gate, source
TAILS = {"P": ("pelvane_core", "s2p", "b2", "t2p"), "N": ("pelvane_core", "s2n", "b2", "t2n")}
FOLLOWERS = {"P": ("pelvane_buffer", None, "d2p", "outp"),
             "N": ("pelvane_buffer", None, "d2n", "outn")}
SINKS = {"P": ("pelvane_buffer", "outp", "b3", "vss"), "N": ("pelvane_buffer", "outn", "b3", "vss")}


def record_power(path, data):
    """Available power of the source over the last whole cycles of a record."""
    for vector in ("time", "vsrc"):
        if vector not in data:
            raise MeasurementError(f"{path}: no vector {vector!r}")
    vsrc = measure.fundamental(np.real(data["time"]), np.real(data["vsrc"]), F0, RECORD_CYCLES)
    return float(measure.available_power_dbm(abs(vsrc)))


def record_at(paths, power):
    """The one record among paths whose tone has the given available power, and its vectors."""
    found = []
    for path in paths:
        data = measure.read_wrdata(path)
        if abs(record_power(path, data) - power) <= POWER_TOLERANCE_DB:
            found.append((path, data))
    if len(found) != 1:
        raise MeasurementError(f"{len(found)} records of a {power:g} dBm tone, expected one")
    return found[0]


def post_overload(folder, out):
    """Largest terminal voltage of any transistor of the amplifier with a -10 dBm and a 0 dBm
    tone: the largest of |Vds|, |Vgs|, |Vgd| and the source-to-body reverse voltage, and for
    information the largest drain-to-body and gate-to-body voltages, each with the device and
    terminals that set it."""
    circuit = netlist.run_netlist(folder)
    devices = headroom.transistors(circuit)
    nodes = {node for device in devices for node in (*device.channel, device.gate, device.body)}
    paths = sorted(folder.glob("overload_*.txt"))
    if not paths:
        raise MeasurementError(f"{folder}: no overload records")
    described = []
    for label, power in OVERLOAD_POWERS.items():
        path, data = record_at(paths, power)
        voltages = headroom.node_voltages(data, nodes, path)
        best = headroom.worst_stresses(devices, np.real(data["time"]), voltages,
                                       headroom.RATED_STRESSES + headroom.JUNCTION_STRESSES)
        rated = headroom.largest_rated(best)
        emit(f"{label}_v", rated.value, out)
        emit(f"{label}_drain_body_v", best["vdb"].value, out)
        emit(f"{label}_gate_body_v", best["vgb"].value, out)
        described += [f"{label}_v: {rated.describe()}",
                      f"{label}_drain_body_v: {best['vdb'].describe()}",
                      f"{label}_gate_body_v: {best['vgb'].describe()}"]
    emit("overload_transistors", sum(device.fingers for device in devices), out)
    for line in described:
        print(line, file=out)


def post_headroom(folder, out):
    """Least Vds - Vdsat of the stage-2 tails and least drain current of the followers over the
    last whole cycles of a -22 dBm tone, and both at rest, with the devices found by nets. The
    sink ratio of a side is its sink's current at rest over the load's peak current, which is
    the follower's dip below rest, since the sink's current barely moves."""
    path = folder / "headroom.txt"
    data = measure.read_wrdata(path)
    power = record_power(path, data)
    if abs(power - HEADROOM_DBM) > POWER_TOLERANCE_DB:
        raise MeasurementError(f"{path}: a {power:.2f} dBm tone, not {HEADROOM_DBM:g} dBm")
    circuit = netlist.run_netlist(folder)

    # find both sides of both groups, then replay them together
    groups = {}
    for name, table in (("tail", TAILS), ("follower", FOLLOWERS), ("sink", SINKS)):
        for side, (cell, drain, gate, source) in table.items():
            groups[name, side] = headroom.fingers_by_nets(circuit, cell, drain, gate, source)
    fingers = [finger for found in groups.values() for finger in found]
    nodes = {circuit.node(finger.where, net) for finger in fingers
             for net in finger.element.nets[:4]}
    time = np.real(data["time"])
    voltages = headroom.node_voltages(data, nodes, path)
    replay_time, results = headroom.replay(folder, fingers, circuit, time, voltages)
    window = (time[-1] - RECORD_CYCLES / F0, time[-1])

    # least of each side, then of both
    figures = {}
    start = 0
    for (name, side), found in groups.items():
        share = results[start:start + len(found)]
        start += len(found)
        least = headroom.least_margin if name == "tail" else headroom.least_current
        figures[name, side] = least(replay_time, share, window) + (found,)
    for name, unit, scale, figure in (("tail", "mV", 1e3, "tail_margin"),
                                      ("follower", "mA", 1e3, "follower_current")):
        sides = {side: values for (group, side), values in figures.items() if group == name}
        worst = min(sides, key=lambda side: sides[side][1])
        rest, least, when, found = sides[worst]
        emit(f"{figure}_min_{unit.lower()}", least * scale, out)
        emit(f"{figure}_rest_{unit.lower()}",
             min(values[0] for values in sides.values()) * scale, out)
        finger = found[0]
        count = f"{len(found)} instance" + ("s" if len(found) > 1 else "")
        print(f"{figure}_min_{unit.lower()}: {least * scale:.4g} {unit} on the {worst} side "
              f"({count}, drain {finger.drain}, gate {finger.element.nets[1]}, "
              f"source {finger.source}) at {when * 1e9:.3f} ns; at rest "
              + ", ".join(f"{side} {values[0] * scale:.4g} {unit}" for side, values in sides.items()),
              file=out)

    # sink against the load's peak current, worse side
    ratios = {}
    for side in SINKS:
        rest, least = figures["follower", side][:2]
        dip = rest - least
        if not dip > 0:
            raise MeasurementError(f"the follower of the {side} side does not dip under the tone")
        ratios[side] = figures["sink", side][0] / dip
    worst = min(ratios, key=ratios.get)
    emit("sink_current_rest_ma", min(figures["sink", side][0] for side in SINKS) * 1e3, out)
    emit("sink_ratio", ratios[worst], out)
    print(f"sink_ratio: {ratios[worst]:.4g} on the {worst} side, sink "
          f"{figures['sink', worst][0] * 1e3:.4g} mA against a load peak of "
          f"{(figures['follower', worst][0] - figures['follower', worst][1]) * 1e3:.4g} mA",
          file=out)


# recovery after a strong tone

# the tone ends after 1 us, and the record runs a microsecond more
RECOVERY_TONE = 1e-6
RECOVERY_AFTER = 1e-6
RECOVERY_POWERS = (-10.0, 0.0)
RECOVERY_NETS = ("gp", "gn", "ib1", "ib2", "g1r", "b2")

# recovered: the supply current within 1% of rest, each bias net within 1 mV
SUPPLY_BAND = 0.01
NET_BAND = 1e-3

# what is left of the tone once it is taken away, as a share of its peak
TONE_LEFT = 1e-6


def settling_time(t, v, rest, band, start):
    """Time after start from which v stays within band of rest, with the crossing
    interpolated; 0 where it is within band from start on, None where it is outside at the
    end of the record."""
    t, v = measure.checked_record(t, v)
    if not band > 0:
        raise MeasurementError(f"band must be positive, got {band}")
    after = t >= start
    if after.sum() < 2:
        raise MeasurementError(f"fewer than two points after {start * 1e9:g} ns")
    distance = np.abs(v - rest)
    outside = after & (distance > band)
    if outside[-1]:
        return None
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]

    # the band's edge between the last point outside and the first inside for good
    fraction = (distance[last] - band) / (distance[last] - distance[last + 1])
    return float(t[last] + fraction * (t[last + 1] - t[last]) - start)


def recovery(path):
    """Figures of one recovery record: the tone's available power, and for the supply current
    and each bias net its value at rest, its mean over the last cycles of the tone, its value
    at the end of the record and the time after the tone from which it stays within its band
    of rest (None where it does not by the end)."""
    data = measure.read_wrdata(path)
    for vector in ("time", "vsrc", "idd") + RECOVERY_NETS:
        if vector not in data:
            raise MeasurementError(f"{path}: no vector {vector!r}")
    t = np.real(data["time"])
    if t[0] != 0 or t[-1] < RECOVERY_TONE + RECOVERY_AFTER * (1 - 1e-9):
        raise MeasurementError(f"{path}: record of {t[0] * 1e9:g} to {t[-1] * 1e9:.1f} ns, "
                               f"not a tone of {RECOVERY_TONE * 1e9:g} ns from rest and "
                               f"{RECOVERY_AFTER * 1e9:g} ns after it")

    # the tone, and that it is gone afterwards
    vsrc = np.real(data["vsrc"])
    tone = t <= RECOVERY_TONE * (1 + 1e-9)
    peak = abs(measure.fundamental(t[tone], vsrc[tone], F0, RECORD_CYCLES))
    if np.abs(vsrc[t > RECOVERY_TONE * (1 + 1e-6)]).max() > TONE_LEFT * peak:
        raise MeasurementError(f"{path}: the tone goes on after {RECOVERY_TONE * 1e9:g} ns")
    figures = {"power": float(measure.available_power_dbm(peak)),
               "end": float(t[-1] - RECOVERY_TONE)}

    # each quantity against its own rest
    for name in ("idd",) + RECOVERY_NETS:
        v = np.real(data[name])
        rest = float(v[0])
        band = SUPPLY_BAND * abs(rest) if name == "idd" else NET_BAND
        figures[name] = {
            "rest": rest,
            "tone": float(measure.window_means(
                t, v, [RECOVERY_TONE - RECORD_CYCLES / F0, RECOVERY_TONE])[0]),
            "end": float(v[-1]),
            "settle": settling_time(t, v, rest, band, RECOVERY_TONE),
        }
    return figures


def slowest(figures):
    """The bias net that comes back last, and its time; a net that does not come back is the
    slowest."""
    def key(net):
        settle = figures[net]["settle"]
        return (settle is None, settle or 0.0)
    net = max(RECOVERY_NETS, key=key)
    return net, figures[net]["settle"]


def corner_records(folder):
    """Recovery figures of each tone power at one corner."""
    paths = sorted(Path(folder).glob("recovery_*.txt"))
    records = [recovery(path) for path in paths]
    found = {}
    for power in RECOVERY_POWERS:
        matches = [figures for figures in records
                   if abs(figures["power"] - power) <= POWER_TOLERANCE_DB]
        if len(matches) != 1:
            raise MeasurementError(
                f"{folder}: {len(matches)} recovery records of a {power:g} dBm tone, expected one")
        found[power] = matches[0]
    return found


def post_recovery(folder, out):
    """Time after each tone at which the supply current and the slowest bias net are back
    within their bands of rest, where they are, and their departures from rest at the end of
    the record."""
    for power, figures in corner_records(folder).items():
        label = f"m{-power:g}dbm" if power < 0 else f"{power:g}dbm"
        idd = figures["idd"]
        net, settle = slowest(figures)
        farthest = max(RECOVERY_NETS,
                       key=lambda name: abs(figures[name]["end"] - figures[name]["rest"]))
        print(f"supply_end_{label}_pct = {100 * (idd['end'] / idd['rest'] - 1):.6g}", file=out)
        print(f"bias_end_{label}_mv = "
              f"{1e3 * (figures[farthest]['end'] - figures[farthest]['rest']):.6g}", file=out)
        for quantity, value in (("supply", idd["settle"]), ("bias", settle)):
            if value is None:
                print(f"{quantity}_recovered_{label}: not within its band by the end of the record",
                      file=out)
            else:
                print(f"{quantity}_recovered_{label}_ns = {value * 1e9:.6g}", file=out)
        print(f"bias_recovered_{label}: slowest net {net.upper()}, farthest at the end "
              f"{farthest.upper()}", file=out)


def post_p1db_bench(folder, out):
    """Input P1dB, and the headroom of the tails and the followers at -22 dBm."""
    post_p1db(folder, out)
    post_headroom(folder, out)


POSTS = {
    "ac": post_ac,
    "sp": post_sp,
    "noise": post_noise,
    "tran": post_tran,
    "p1db": post_p1db_bench,
    "p1db_curve": post_p1db,
    "overload": post_overload,
    "overload_recovery": post_recovery,
    "ac_wide": post_ac_wide,
    "noise_wide": post_noise_wide,
    "sp_wide": post_sp_wide,
    "iip3": post_iip3,
    "p1db_long": post_p1db_long,
}


def main(argv=None, out=None):
    out = out or sys.stdout
    parser = argparse.ArgumentParser(prog="python3 -m pelvane.post",
                                     description="Figures of a Pelvane bench run.")
    parser.add_argument("bench", choices=sorted(POSTS))
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        POSTS[args.bench](run_folder(args.dir), out)
    except MeasurementError as error:
        print(f"post {args.bench}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
