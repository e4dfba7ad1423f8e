# Pelvane linearity sweeps

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

from pelvane import measure, post
from pelvane.measure import MeasurementError
from pelvane.record import NETLISTS, bench_folder, record, simulate

CONFIG = "sweeps/linearity.toml"
TYPICAL = "tt_027C_1v80"
LONG_CORNERS = ("tt_027C_1v80", "ss_n40C_1v71")

# differential resistance of the mixer-input model, 2 kohm a side
LOAD = 4000.0

# the bias holds where every bias net ends the tone this close to rest
HOLD_BIAS_MV = 1.0

# the tones of a corner are held alike, within this share
HOLD_SPREAD = 1e-3


# compression curve

def compression_curve(folder):
    """Input power, output power into the mixer model and gain of each point of a power sweep,
    in order of input power."""
    files = sorted(Path(folder).glob("p1db_*.txt"))
    if len(files) < 3:
        raise MeasurementError(f"{folder}: {len(files)} sweep files, expected at least 3")
    points = []
    for path in files:
        vout, vsrc, _ = post.tone(Path(folder), path.name, cycles=10)
        pout = 10 * np.log10(abs(vout) ** 2 / (2 * LOAD) / 1e-3)
        points.append((float(measure.available_power_dbm(abs(vsrc))), float(pout),
                       float(measure.voltage_gain_db(vout, vsrc))))
    return sorted(points)


def write_curve(path, corner, points):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "pin_dbm", "pout_dbm", "gain_db"])
        for pin, pout, gain in points:
            writer.writerow([corner, f"{pin:.3f}", f"{pout:.3f}", f"{gain:.4f}"])
    print(f"wrote {path}")


def read_curve(path):
    """Corner and points of a curve file written by write_curve."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such curve file")
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    if len(rows) < 3:
        raise MeasurementError(f"{path}: {len(rows)} points, expected at least 3")
    try:
        points = [(float(row["pin_dbm"]), float(row["pout_dbm"]), float(row["gain_db"]))
                  for row in rows]
    except (KeyError, TypeError, ValueError):
        raise MeasurementError(f"{path}: not a curve of pin_dbm, pout_dbm and gain_db") from None
    return rows[0]["corner"], points


def plot_curve(curve_path, png_path):
    """Output power and gain against input power, with the 1 dB point marked."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    corner, points = read_curve(curve_path)
    pin, pout, gain = np.array(points).T
    p1db = measure.input_p1db(pin, gain)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(5, 5))
    top.plot(pin, pout, "o-", markersize=3, label="simulated")
    top.plot(pin, pout[0] + (pin - pin[0]), "--", color="gray", label="small-signal slope")
    top.set_ylabel("output power into 4 kohm (dBm)")
    top.legend(loc="upper left", fontsize=8)
    bottom.plot(pin, gain, "o-", markersize=3)
    bottom.axhline(gain[0] - 1, color="gray", linestyle=":")
    bottom.axvline(p1db, color="gray", linestyle="--")
    bottom.annotate(f"input P1dB {p1db:.2f} dBm", (p1db, gain[0] - 1),
                    xytext=(-8, -14), textcoords="offset points", ha="right", fontsize=8)
    bottom.set_xlabel("available input power (dBm)")
    bottom.set_ylabel("gain (dB)")
    for axes in (top, bottom):
        axes.grid(True, alpha=0.3)
    top.set_title(f"Pelvane compression at 2.44 GHz, {corner}, extracted core", fontsize=9)
    figure.tight_layout()
    figure.savefig(png_path, dpi=80)
    plt.close(figure)
    print(f"wrote {png_path}")


# sweep-linearity

def transistors(out, curve_path, png_path):
    """Input P1dB and IIP3 of the amplifier at the typical corner; the record's text."""
    command, revision, status, minutes = simulate(["p1db_curve", "iip3"], [TYPICAL], out, CONFIG)
    lines = ["## Linearity on the transistors", "",
             f"Made by `make sweep-linearity` with `{command}` at commit {revision}, in "
             f"{minutes:.1f} minutes. {NETLISTS} The input power is the available power from "
             "the 100-ohm source, of one tone in the two-tone run.", ""]
    failures = []
    rows = []

    # compression
    try:
        points = compression_curve(bench_folder(out, "p1db_curve", TYPICAL))
        pin, pout, gain = np.array(points).T
        p1db = measure.input_p1db(pin, gain)
        rows += [("small-signal gain, -40 dBm", f"{gain[0]:.2f} dB"),
                 ("input P1dB", f"{p1db:.2f} dBm"),
                 ("output power at P1dB, into 4 kohm", f"{np.interp(p1db, pin, pout):.2f} dBm")]
        write_curve(curve_path, TYPICAL, points)
        plot_curve(curve_path, png_path)
    except MeasurementError as error:
        failures.append(f"The compression curve gave no P1dB: {error}.")
        p1db = None

    # two tones
    try:
        figures = post.post_figures(post.post_iip3, bench_folder(out, "iip3", TYPICAL))
        rows += [("IIP3, worse side", f"{figures['iip3_dbm']:.2f} dBm"),
                 ("IIP3 from the product at 2.43 GHz", f"{figures['iip3_low_dbm']:.2f} dBm"),
                 ("IIP3 from the product at 2.46 GHz", f"{figures['iip3_high_dbm']:.2f} dBm"),
                 ("slope of the products, dB a dB",
                  f"{figures['slope_im3_low']:.3f} and {figures['slope_im3_high']:.3f}"),
                 ("slope of the fundamental, dB a dB", f"{figures['slope_fundamental']:.3f}"),
                 (f"third-order products at {figures['pin_1_dbm']:.0f} and "
                  f"{figures['pin_2_dbm']:.0f} dBm a tone",
                  f"{figures['im3_1_dbc']:.1f} and {figures['im3_2_dbc']:.1f} dBc")]
        if p1db is not None:
            rows.append(("IIP3 less input P1dB", f"{figures['iip3_dbm'] - p1db:.2f} dB"))
    except MeasurementError as error:
        failures.append(f"The two-tone run gave no IIP3: {error}.")
    if status != 0:
        failures.append(f"The simulation command exited with status {status}.")

    lines += [f"Figures at {TYPICAL}:", "", "| figure | value |", "|---|---|"]
    lines += [f"| {name} | {value} |" for name, value in rows]
    lines += ["", f"The compression curve, 1 dB steps from -40 to -6 dBm with a 10 ns record at "
              f"each, is kept in `{curve_path}` and drawn in `{png_path}`. The output power is "
              "the power of the differential fundamental in the mixer model's 4 kohm.", ""]
    lines += failures or ["Both runs gave their figures."]
    lines += ["", "The Verilog-A model's P1dB and IIP3 at every corner are in the section The "
              "model against the transistors."]
    return "\n".join(lines), not failures


# sweep-p1db-long

def long_corner(folder):
    """Long tones of one corner, in order of input power."""
    files = sorted(Path(folder).glob("long_*.txt"))
    if len(files) < 3:
        raise MeasurementError(f"{folder}: {len(files)} long-tone files, expected at least 3")
    tones = sorted((post.long_tone(Path(folder), path.name) for path in files),
                   key=lambda tone: tone["pin"])
    holds = [tone["hold"] for tone in tones]
    if max(holds) - min(holds) > HOLD_SPREAD * max(holds):
        raise MeasurementError(f"{folder}: tones held for {min(holds) * 1e9:.1f} to "
                               f"{max(holds) * 1e9:.1f} ns, not all alike")
    return tones


def bias_verdict(tones):
    """P1dB from the first and from the last cycles, the largest change of gain up to the
    P1dB, the farthest departure of a bias net from rest over the first and over the last
    cycles and its largest change over the last 200 ns, each as (net, input power, mV), and
    whether the bias holds by the last cycles."""
    tones = sorted(tones, key=lambda tone: tone["pin"])
    pin = np.array([tone["pin"] for tone in tones])
    verdict = {label: measure.input_p1db(pin, [tone[f"gain_{label}"] for tone in tones])
               for label in ("first", "last")}
    below = [tone for tone in tones if tone["pin"] <= max(verdict.values())]
    verdict["gain_change"] = max(abs(tone["gain_last"] - tone["gain_first"]) for tone in below)
    for label in ("first", "last"):
        departures = [(net, tone["pin"], 1e3 * (tone[f"{net}_{label}"] - tone[f"{net}_rest"]))
                      for tone in tones for net in post.BIAS_NETS]
        verdict[f"departure_{label}"] = max(departures, key=lambda item: abs(item[2]))
    settling = [(net, tone["pin"], 1e3 * (tone[f"{net}_last"] - tone[f"{net}_settle"]))
                for tone in tones for net in post.BIAS_NETS]
    verdict["settling"] = max(settling, key=lambda item: abs(item[2]))
    verdict["holds"] = abs(verdict["departure_last"][2]) <= HOLD_BIAS_MV
    return verdict


def long_table(tones):
    rest = tones[0]
    lines = ["At rest: supply current " + f"{1e3 * rest['idd_rest']:.3f} mA, "
             + ", ".join(f"{net.upper()} {rest[f'{net}_rest']:.4f} V" for net in post.BIAS_NETS)
             + ".", "",
             "| input power | gain, first | gain, last | supply current, first and last | "
             + " | ".join(net.upper() for net in post.BIAS_NETS) + " |",
             "|---|---|---|---|" + "---|" * len(post.BIAS_NETS)]
    for tone in tones:
        cells = [f"{tone['pin']:.1f} dBm", f"{tone['gain_first']:.3f} dB",
                 f"{tone['gain_last']:.3f} dB",
                 f"{1e3 * tone['idd_first']:.3f} and {1e3 * tone['idd_last']:.3f} mA"]
        for net in post.BIAS_NETS:
            cells.append(f"{1e3 * (tone[f'{net}_first'] - tone[f'{net}_rest']):+.2f} and "
                         f"{1e3 * (tone[f'{net}_last'] - tone[f'{net}_rest']):+.2f} mV")
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def corner_sentences(corner, verdict):
    net, pin, departure = verdict["departure_last"]
    onset_net, onset_pin, onset = verdict["departure_first"]
    moving_net, moving_pin, moving = verdict["settling"]
    move = verdict["last"] - verdict["first"]
    if verdict["holds"]:
        text = (f"At {corner} the bias holds: every bias net ends within {HOLD_BIAS_MV:g} mV of "
                f"rest, the farthest being {net.upper()} at {departure:+.2f} mV ({pin:.0f} dBm).")
    else:
        text = (f"At {corner} the bias drifts: {net.upper()} ends {departure:+.2f} mV from rest at "
                f"{pin:.0f} dBm, beyond {HOLD_BIAS_MV:g} mV.")
    text += (f" Over the first cycles {onset_net.upper()} lies {onset:+.2f} mV from rest "
             f"({onset_pin:.0f} dBm), and over the last 200 ns the largest change of a bias net is "
             f"{moving:+.3f} mV ({moving_net.upper()}, {moving_pin:.0f} dBm). The P1dB of the last cycles is {move:+.2f} dB from that of "
             f"the first, and the gain up to the P1dB changes by at most "
             f"{verdict['gain_change']:.3f} dB between them.")
    if move > 0:
        text += (f" The p1db bench, which measures over the first cycles, reads the P1dB "
                 f"{move:.2f} dB low here, on the safe side.")
    elif move < 0:
        text += (f" The p1db bench, which measures over the first cycles, reads the P1dB "
                 f"{-move:.2f} dB high here, on the unsafe side.")
    return text


def powers_text(powers):
    values = [f"{power:.0f}" for power in powers]
    return ", ".join(values[:-1]) + f" and {values[-1]} dBm"


def long_sweep(out):
    """P1dB with each power held at the typical and compression corners; the record's text."""
    command, revision, status, minutes = simulate(["p1db_long"], list(LONG_CORNERS), out, CONFIG)
    summary = ["| corner | input P1dB, first cycles | input P1dB, last cycles | largest gain "
               "change up to P1dB | farthest bias net from rest, last cycles | bias |",
               "|---|---|---|---|---|---|"]
    sentences, details, failures, held = [], [], [], {}
    for corner in LONG_CORNERS:
        try:
            tones = long_corner(bench_folder(out, "p1db_long", corner))
            verdict = bias_verdict(tones)
        except MeasurementError as error:
            failures.append(f"At {corner} the long sweep gave no figures: {error}.")
            summary.append(f"| {corner} | failed | failed | | | |")
            continue
        held[corner] = (tones[0]["hold"], [tone["pin"] for tone in tones])
        net, pin, departure = verdict["departure_last"]
        summary.append(f"| {corner} | {verdict['first']:.2f} dBm | {verdict['last']:.2f} dBm | "
                       f"{verdict['gain_change']:.3f} dB | {net.upper()}, {departure:+.2f} mV at "
                       f"{pin:.0f} dBm | {'holds' if verdict['holds'] else 'drifts'} |")
        sentences.append(corner_sentences(corner, verdict))
        if not verdict["holds"]:
            failures.append(f"The bias drifts at {corner}.")
        details += ["", f"### {corner}", ""] + long_table(tones)
    if status != 0:
        failures.append(f"The simulation command exited with status {status}.")

    # what ran, from the records
    if held:
        hold, powers = next(iter(held.values()))
        ran = (f"Each input power ({powers_text(powers)}) is held for {hold * 1e9:.0f} ns from "
               f"the operating point at rest, at {' and '.join(held)}. Each corner runs as one "
               "ngspice process of one thread, and the two corners run at once.")
        end = f"{hold * 1e9:.0f} ns"
    else:
        ran = "No corner left records of its tones."
        end = "the end of the hold"
    lines = ["## Compression under a held tone", "",
             f"Made by `make sweep-p1db-long` with `{command}` at commit {revision}, in "
             f"{minutes:.1f} minutes. {NETLISTS}", "",
             f"{ran} The first cycles are the 10 that end at 10 ns, where the p1db bench "
             f"measures, and the last cycles are the 10 that end at {end}. Gain, supply current "
             "and the mean of each bias net are taken over both. IB1 and IB2 are the bias "
             "block's outputs to the core, G1R is the stage-1 gate bias behind Rb, and B2 is the "
             "stage-2 tail gate. The tables give each bias net's departure from rest over the "
             "first and over the last cycles.", "",
             f"The bias is taken to hold where every bias net ends the tone within "
             f"{HOLD_BIAS_MV:g} mV of rest at every power.", ""]
    lines += summary + [""]
    for sentence in sentences:
        lines += [sentence, ""]
    lines += failures or ["The bias holds at both corners."]
    return "\n".join(lines + details), not failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pelvane.linearity",
                                     description="Linearity sweeps of Pelvane, recorded in doc/sweeps.md.")
    commands = parser.add_subparsers(dest="sweep", required=True)
    sweep = commands.add_parser("transistors", help="input P1dB and IIP3 at tt, extracted core")
    sweep.add_argument("--curve", default="doc/p1db_transistors.csv")
    sweep.add_argument("--plot", default="doc/p1db.png")
    sweep.add_argument("--out", default="build/linearity")
    sweep = commands.add_parser("long", help="P1dB with each power held, and the bias nets")
    sweep.add_argument("--out", default="build/p1db_long")
    sweep = commands.add_parser("plot", help="redraw the plot from a kept curve")
    sweep.add_argument("curve")
    sweep.add_argument("png")
    args = parser.parse_args(argv)

    try:
        if args.sweep == "plot":
            plot_curve(args.curve, args.png)
            return 0
        if args.sweep == "transistors":
            text, passed = transistors(args.out, args.curve, args.plot)
            record("linearity_transistors", text)
        else:
            text, passed = long_sweep(args.out)
            record("p1db_long", text)
    except MeasurementError as error:
        print(f"linearity: error: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
