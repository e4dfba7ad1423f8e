# Pelvane recovery after a strong tone

import argparse
import sys

from pelvane.measure import MeasurementError
from pelvane.post import (NET_BAND, RECOVERY_AFTER, RECOVERY_NETS, RECOVERY_TONE, SUPPLY_BAND,
                          corner_records, slowest)
from pelvane.record import bench_folder, record, simulate

CONFIG = "sweeps/overload.toml"
BENCH = "overload_recovery"
CORNERS = ("tt_027C_1v80", "ff_n40C_1v89")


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
    for net in RECOVERY_NETS:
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
             f"A tone at 2.44 GHz is held for {RECOVERY_TONE * 1e6:g} us from rest, at each power "
             f"in turn, and the amplifier then runs {RECOVERY_AFTER * 1e6:g} us without it. The "
             f"supply current is taken as recovered once it stays within {100 * SUPPLY_BAND:g}% "
             f"of rest, and GP, "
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
