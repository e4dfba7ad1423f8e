# Pelvane recovery after a strong tone

import argparse
import sys
from pathlib import Path

import numpy as np

from pelvane import measure
from pelvane.linearity import bench_folder, simulate
from pelvane.measure import MeasurementError
from pelvane.post import F0
from pelvane.record import record

CONFIG = "sweeps/overload.toml"
BENCH = "overload_recovery"
CORNERS = ("tt_027C_1v80", "ff_n40C_1v89")
POWERS = (-10.0, 0.0)
POWER_TOLERANCE_DB = 0.05

# the tone ends after 1 us, and the record runs a microsecond more
TONE = 1e-6
AFTER = 1e-6
CYCLES = 10

# recovered: the supply current within 1% of rest, each bias net within 1 mV
SUPPLY_BAND = 0.01
NET_BAND = 1e-3
NETS = ("gp", "gn", "ib1", "ib2", "g1r", "b2")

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
    for vector in ("time", "vsrc", "idd") + NETS:
        if vector not in data:
            raise MeasurementError(f"{path}: no vector {vector!r}")
    t = np.real(data["time"])
    if t[0] != 0 or t[-1] < TONE + AFTER * (1 - 1e-9):
        raise MeasurementError(f"{path}: record of {t[0] * 1e9:g} to {t[-1] * 1e9:.1f} ns, "
                               f"not a tone of {TONE * 1e9:g} ns from rest and "
                               f"{AFTER * 1e9:g} ns after it")

    # the tone, and that it is gone afterwards
    vsrc = np.real(data["vsrc"])
    tone = t <= TONE * (1 + 1e-9)
    peak = abs(measure.fundamental(t[tone], vsrc[tone], F0, CYCLES))
    if np.abs(vsrc[t > TONE * (1 + 1e-6)]).max() > TONE_LEFT * peak:
        raise MeasurementError(f"{path}: the tone goes on after {TONE * 1e9:g} ns")
    figures = {"power": float(measure.available_power_dbm(peak)), "end": float(t[-1] - TONE)}

    # each quantity against its own rest
    for name in ("idd",) + NETS:
        v = np.real(data[name])
        rest = float(v[0])
        band = SUPPLY_BAND * abs(rest) if name == "idd" else NET_BAND
        figures[name] = {
            "rest": rest,
            "tone": float(measure.window_means(t, v, [TONE - CYCLES / F0, TONE])[0]),
            "end": float(v[-1]),
            "settle": settling_time(t, v, rest, band, TONE),
        }
    return figures


def slowest(figures):
    """The bias net that comes back last, and its time; a net that does not come back is the
    slowest."""
    def key(net):
        settle = figures[net]["settle"]
        return (settle is None, settle or 0.0)
    net = max(NETS, key=key)
    return net, figures[net]["settle"]


def corner_records(folder):
    """Recovery figures of each tone power at one corner."""
    paths = sorted(Path(folder).glob("recovery_*.txt"))
    records = [recovery(path) for path in paths]
    found = {}
    for power in POWERS:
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
        farthest = max(NETS, key=lambda name: abs(figures[name]["end"] - figures[name]["rest"]))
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


def after(settle, end):
    return f"not within {end * 1e9:.0f} ns" if settle is None else f"{settle * 1e9:.1f} ns"


def millivolts(value):
    return f"{value * 1e3:+.2f} mV"


def detail_table(corner, power, figures):
    end = figures["end"]
    idd = figures["idd"]
    lines = ["", f"### {corner}, {power:g} dBm", "",
             "| quantity | rest | last cycles of the tone, from rest | end of the record, from rest "
             "| within its band after the tone |", "|---|---|---|---|---|",
             f"| supply current | {idd['rest'] * 1e3:.3f} mA | "
             f"{100 * (idd['tone'] / idd['rest'] - 1):+.2f}% | "
             f"{100 * (idd['end'] / idd['rest'] - 1):+.3f}% | {after(idd['settle'], end)} |"]
    for net in NETS:
        values = figures[net]
        lines.append(f"| {net.upper()} | {values['rest']:.4f} V | "
                     f"{millivolts(values['tone'] - values['rest'])} | "
                     f"{millivolts(values['end'] - values['rest'])} | "
                     f"{after(values['settle'], end)} |")
    return lines


def sweep(out):
    """Recovery after a 1 us tone at each power and corner; the record's text and whether
    every quantity came back within the record."""
    command, revision, status, minutes = simulate([BENCH], list(CORNERS), out, CONFIG)
    lines = ["## Recovery after a strong tone", "",
             f"Made by `make sweep-overload` with `{command}` at commit {revision}, in "
             f"{minutes:.1f} minutes. The core is drawn and extracted, and the other four blocks "
             "are schematics.", "",
             f"A tone at 2.44 GHz is held for {TONE * 1e6:g} us from rest, at each power in turn, "
             f"and the amplifier then runs {AFTER * 1e6:g} us without it. The supply current is "
             f"taken as recovered once it stays within {100 * SUPPLY_BAND:g}% of rest, and GP, "
             f"GN, IB1, IB2, G1R and B2 once each stays within {NET_BAND * 1e3:g} mV of rest. "
             "Times are counted from the end of the tone. The amplifier has no gain step yet, "
             "so both tones meet the high-gain mode.", "",
             "| corner | tone | supply current at rest | in the last cycles of the tone | supply "
             "current recovered after | slowest bias net | recovered after |",
             "|---|---|---|---|---|---|---|"]
    details, failures = [], []
    for corner in CORNERS:
        try:
            records = corner_records(bench_folder(out, BENCH, corner))
        except MeasurementError as error:
            failures.append(f"At {corner} the recovery run gave no figures: {error}.")
            lines.append(f"| {corner} | failed | | | | | |")
            continue
        for power, figures in records.items():
            idd, end = figures["idd"], figures["end"]
            net, settle = slowest(figures)
            lines.append(f"| {corner} | {power:g} dBm | {idd['rest'] * 1e3:.3f} mA | "
                         f"{idd['tone'] * 1e3:.3f} mA | {after(idd['settle'], end)} | "
                         f"{net.upper()} | {after(settle, end)} |")
            if idd["settle"] is None:
                failures.append(f"At {corner} the supply current is not within "
                                f"{100 * SUPPLY_BAND:g}% of rest {end * 1e9:.0f} ns after the "
                                f"{power:g} dBm tone.")
            if settle is None:
                failures.append(f"At {corner} {net.upper()} is not within "
                                f"{NET_BAND * 1e3:g} mV of rest {end * 1e9:.0f} ns after the "
                                f"{power:g} dBm tone.")
            details += detail_table(corner, power, figures)
    if status != 0:
        failures.append(f"The simulation command exited with status {status}.")
    lines += [""] + (failures or ["Every quantity came back within the record."])
    return "\n".join(lines + details), not failures


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m pelvane.overload",
        description="Recovery of Pelvane after a strong tone, recorded in doc/sweeps.md.")
    parser.add_argument("--out", default="build/overload")
    args = parser.parse_args(argv)
    try:
        text, passed = sweep(args.out)
        record("overload_recovery", text)
    except MeasurementError as error:
        print(f"overload: error: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
