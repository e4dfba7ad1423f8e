# Pelvane neutralization capacitor

import argparse
import math
import os
import re
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from pelvane import measure
from pelvane.measure import MeasurementError

F0 = 2.44e9
GATE_P, GATE_N, DRAIN_P, DRAIN_N = range(4)
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)\s*$", re.IGNORECASE)


def parse_value(text):
    """Read a number with a SPICE scale suffix (25f, 2.44G, 1meg)."""
    match = NUMBER.match(text)
    if not match:
        raise MeasurementError(f"not a number: {text!r}")
    value, suffix = float(match.group(1)), match.group(2).lower()
    if not suffix:
        return value
    if suffix.startswith("meg"):
        return value * SCALES["meg"]
    if suffix[0] not in SCALES:
        raise MeasurementError(f"unknown scale in {text!r}")
    return value * SCALES[suffix[0]]


# pair and cross-coupled network

def pair_admittance(network, freq=F0):
    """4-port Y of the pair at freq, linearly interpolated between file points."""
    f = network.f
    if not f[0] <= freq <= f[-1]:
        raise MeasurementError(
            f"{freq / 1e9:.4g} GHz is outside the file's {f[0] / 1e9:.4g} to {f[-1] / 1e9:.4g} GHz")
    y = measure.s_to_y(network.s, network.z0)
    i = min(np.searchsorted(f, freq, side="right") - 1, len(f) - 1)
    if f[i] == freq:
        return y[i]
    weight = (freq - f[i]) / (f[i + 1] - f[i])
    return (1 - weight) * y[i] + weight * y[i + 1]


def network_admittance(cn, freq=F0, bottom_fraction=0.05, bottom_side="gate"):
    """4-port Y of Cn from drain P to gate N and drain N to gate P, bottom plates to ground."""
    if bottom_side not in ("gate", "drain"):
        raise MeasurementError(f"bottom side must be 'gate' or 'drain', got {bottom_side!r}")
    y = np.zeros((4, 4), dtype=complex)
    admittance = 2j * math.pi * freq * cn

    # stamp the two cross-coupled MIMs
    for drain, gate in ((DRAIN_P, GATE_N), (DRAIN_N, GATE_P)):
        y[drain, drain] += admittance
        y[gate, gate] += admittance
        y[drain, gate] -= admittance
        y[gate, drain] -= admittance

    # stamp one bottom plate per MIM
    plates = (GATE_N, GATE_P) if bottom_side == "gate" else (DRAIN_P, DRAIN_N)
    for node in plates:
        y[node, node] += bottom_fraction * admittance
    return y


def differential_admittance(y4):
    """Half-circuit Ydd of a 4-port Y, ports gate P, gate N, drain P, drain N."""
    return measure.modes(y4)[..., :2, :2]


def effective_cgd(y_pair, freq=F0):
    return -differential_admittance(y_pair)[0, 1].imag / (2 * math.pi * freq)


def cancelling_cn(y_pair, freq=F0, bottom_fraction=0.05, bottom_side="gate"):
    """Cn that nulls Im(Ydd12); exact because Ydd12 is linear in Cn."""
    base = differential_admittance(y_pair)[0, 1].imag
    slope = differential_admittance(
        network_admittance(1.0, freq, bottom_fraction, bottom_side))[0, 1].imag
    cn = -base / slope
    if cn <= 0:
        raise MeasurementError(
            f"no positive Cn cancels Im(Ydd12) = {base:.3e} S; the pair shows no feedback to cancel")
    return cn


def differential_sparameters(y_pair, cn, freq=F0, bottom_fraction=0.05, bottom_side="gate"):
    """Sdd (100 ohm) of the pair with its cross-coupled network."""
    y_total = y_pair + network_admittance(cn, freq, bottom_fraction, bottom_side)
    sdd, _ = measure.mixed_mode(measure.y_to_s(y_total[np.newaxis]))
    return sdd[0]


def stability(y_pair, cn, freq=F0, bottom_fraction=0.05, bottom_side="gate"):
    """K and Gmax (dB) of the differential two-port at one Cn."""
    sdd = differential_sparameters(y_pair, cn, freq, bottom_fraction, bottom_side)
    k, _ = measure.rollett(sdd)
    return float(k), float(measure.gmax_db(sdd))


# corners

@dataclass
class Corner:
    name: str
    path: Path
    cgd: float
    cn_cancel: float
    cn: float
    ratio: float
    k: float
    gmax_db: float
    y_pair: np.ndarray = field(repr=False)


def analyze_corner(name, path, freq=F0, cn_design=None, factor=1.0,
                   bottom_fraction=0.05, bottom_side="gate"):
    """Cgd, cancelling Cn and, at the design Cn (or the cancelling one), K and Gmax."""
    network = measure.read_touchstone(path, ports=4)
    y_pair = pair_admittance(network, freq)
    cgd = effective_cgd(y_pair, freq)
    cn_cancel = cancelling_cn(y_pair, freq, bottom_fraction, bottom_side)
    cn = cn_cancel if cn_design is None else cn_design * factor
    ratio = math.nan if cn_design is None else cn / cgd
    k, gmax = stability(y_pair, cn, freq, bottom_fraction, bottom_side)
    return Corner(name, Path(path), cgd, cn_cancel, cn, ratio, k, gmax, y_pair)


def sweep(corner, cn_values, freq=F0, bottom_fraction=0.05, bottom_side="gate"):
    figures = [stability(corner.y_pair, cn, freq, bottom_fraction, bottom_side)
               for cn in cn_values]
    k, gmax = np.array(figures).T
    return k, gmax


def plot(corners, path, freq=F0, bottom_fraction=0.05, bottom_side="gate", design=False):
    """K and Gmax against Cn, 0 to twice the largest cancelling Cn, to a PNG."""

    # keep matplotlib's cache out of HOME
    os.environ.setdefault(
        "MPLCONFIGDIR", os.path.join(tempfile.gettempdir(), f"pelvane-matplotlib-{os.getuid()}"))
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    cn_values = np.linspace(0, 2 * max(corner.cn_cancel for corner in corners), 201)
    figure, (axis_k, axis_gain) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100)
    for index, corner in enumerate(corners):
        color = f"C{index}"
        k, gmax = sweep(corner, cn_values, freq, bottom_fraction, bottom_side)

        # clip K, which is unbounded where Ydd12 vanishes
        axis_k.semilogy(cn_values * 1e15, np.minimum(k, 1e3), color=color, label=corner.name)
        axis_gain.plot(cn_values * 1e15, gmax, color=color)
        for axis in (axis_k, axis_gain):
            axis.axvline(corner.cn_cancel * 1e15, color=color, linestyle=":")
        if design:
            axis_k.plot(corner.cn * 1e15, min(corner.k, 1e3), "o", color=color)
            axis_gain.plot(corner.cn * 1e15, corner.gmax_db, "o", color=color)

    axis_k.axhline(1.0, color="black", linewidth=0.8)
    axis_k.set_ylabel("K")
    axis_k.legend(fontsize=7, loc="upper left")
    axis_k.set_title(f"Differential pair at {freq / 1e9:.3g} GHz, dotted: cancelling Cn"
                     + (", dot: design Cn" if design else ""), fontsize=8)
    axis_gain.set_ylabel("Gmax (dB)")
    axis_gain.set_xlabel("Cn (fF)")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# report

def format_number(value, digits=3):
    if math.isinf(value):
        return "inf"
    if math.isnan(value):
        return "n/a"
    return f"{value:.{digits}f}"


def report(corners, freq, bottom_fraction, bottom_side, design, out):
    print(f"freq_ghz = {freq / 1e9:.4f}", file=out)
    print(f"bottom_plate = {bottom_fraction:g} of Cn, {bottom_side} side", file=out)
    for corner in corners:
        print(f"{corner.name}.cgd_ff = {format_number(corner.cgd * 1e15)}", file=out)
        print(f"{corner.name}.cn_cancel_ff = {format_number(corner.cn_cancel * 1e15)}", file=out)
        if design:
            print(f"{corner.name}.cn_ff = {format_number(corner.cn * 1e15)}", file=out)
            print(f"{corner.name}.cn_over_cgd = {format_number(corner.ratio)}", file=out)
        print(f"{corner.name}.k = {format_number(corner.k)}", file=out)
        print(f"{corner.name}.gmax_db = {format_number(corner.gmax_db, 2)}", file=out)

    # pick the most over-neutralized corner
    if design:
        worst, ratio = measure.pick_worst({corner.name: corner.ratio for corner in corners}, "max")
        print(f"worst_corner = {worst}", file=out)
        print(f"worst_cn_over_cgd = {format_number(ratio)}", file=out)

    width = max(len("corner"), *(len(corner.name) for corner in corners))
    print(file=out)
    print(f"{'corner':<{width}}  {'Cgd/fF':>8}  {'Cn0/fF':>8}  {'Cn/fF':>8}  {'Cn/Cgd':>7}"
          f"  {'K':>8}  {'Gmax/dB':>7}", file=out)
    for corner in corners:
        print(f"{corner.name:<{width}}  {format_number(corner.cgd * 1e15, 2):>8}"
              f"  {format_number(corner.cn_cancel * 1e15, 2):>8}"
              f"  {format_number(corner.cn * 1e15, 2):>8}  {format_number(corner.ratio):>7}"
              f"  {format_number(corner.k):>8}  {format_number(corner.gmax_db, 2):>7}", file=out)


# command line

def parse_pairs(items, what):
    pairs = {}
    for item in items:
        name, separator, value = item.partition("=")
        if not separator or not name or not value:
            raise MeasurementError(f"{what} must be NAME=VALUE, got {item!r}")
        if name in pairs:
            raise MeasurementError(f"{what} {name!r} given twice")
        pairs[name] = value
    return pairs


def parse_files(items):
    files = {}
    for item in items:
        name, separator, path = item.partition("=")
        if not separator:
            name, path = Path(item).stem, item
        if not name or not path:
            raise MeasurementError(f"expected NAME=PATH or PATH, got {item!r}")
        if name in files:
            raise MeasurementError(f"corner {name!r} given twice")
        files[name] = path
    return files


def run(argv=None, out=None):
    out = out or sys.stdout
    parser = argparse.ArgumentParser(
        prog="python3 -m pelvane.neutralize",
        description="Cancelling Cn of a neutralized differential pair from its 4-port "
                    "S-parameters (ports gate P, gate N, drain P, drain N; no Cn).")
    parser.add_argument("files", nargs="+", metavar="[NAME=]PATH", help="Touchstone .s4p per corner")
    parser.add_argument("--freq", default="2.44G", help="frequency (default 2.44G)")
    parser.add_argument("--cn", help="design Cn, e.g. 25f")
    parser.add_argument("--cap-factor", action="append", default=[], metavar="NAME=FACTOR",
                        help="MIM spread at a corner; the design Cn there is cn*factor")
    parser.add_argument("--bottom-fraction", type=float, default=0.05,
                        help="bottom-plate capacitance as a fraction of Cn (default 0.05)")
    parser.add_argument("--bottom-side", choices=("gate", "drain"), default="gate",
                        help="side the bottom plates sit on (default gate)")
    parser.add_argument("--plot", metavar="PNG", help="plot K and Gmax against Cn")
    args = parser.parse_args(argv)

    try:
        freq = parse_value(args.freq)
        cn_design = parse_value(args.cn) if args.cn else None
        if cn_design is not None and cn_design <= 0:
            raise MeasurementError(f"design Cn must be positive, got {args.cn}")
        if args.bottom_fraction < 0:
            raise MeasurementError("bottom-plate fraction must not be negative")
        files = parse_files(args.files)
        factors = {name: float(parse_value(value))
                   for name, value in parse_pairs(args.cap_factor, "--cap-factor").items()}
        unknown = sorted(set(factors) - set(files))
        if unknown:
            raise MeasurementError(f"--cap-factor for unknown corner: {', '.join(unknown)}")
        if factors and cn_design is None:
            raise MeasurementError("--cap-factor needs --cn")

        corners = [analyze_corner(name, path, freq, cn_design, factors.get(name, 1.0),
                                  args.bottom_fraction, args.bottom_side)
                   for name, path in files.items()]
        report(corners, freq, args.bottom_fraction, args.bottom_side, cn_design is not None, out)
        if args.plot:
            plot(corners, args.plot, freq, args.bottom_fraction, args.bottom_side,
                 cn_design is not None)
            print(f"plot = {args.plot}", file=out)
    except MeasurementError as error:
        print(f"neutralize: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(run())
