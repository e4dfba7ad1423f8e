# Pelvane long sweeps

import argparse
import json
import os
import re
import subprocess
import sys
import tempfile
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from pelvane import cncorners, measure, variant, wideband
from pelvane.measure import MeasurementError
from pelvane.record import NETLISTS, commit, record

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "sweeps/pelvane.toml"
SIGNOFF_CONFIG = "signoff/pelvane.toml"
LIMITS = ROOT / "signoff" / "pelvane.limits.toml"
OUT = Path("build/sweeps")
CORES = 2
TYPICAL = "tt_027C_1v80"
NOISE_CORNER = "ss_085C_1v71"
COLD_CORNER = "ss_n40C_1v71"
SAMPLES = 20
DOC = ROOT / "doc"



@dataclass
class Run:
    command: list
    folder: Path
    status: int
    output: str

    def run_folder(self, bench, corner):
        return self.folder / "spec" / bench / corner


def simulate(name, benches, corners, samples=0):
    """Run signoff sim on the sweep configuration, printing its output as it comes."""
    folder = OUT / name
    command = ["signoff", "sim", CONFIG, *benches, "--corner", ",".join(corners),
               "--samples", str(samples), "-j", str(CORES), "--out", str(folder)]
    print("running " + " ".join(command), flush=True)
    lines = []
    with subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True) as process:
        for line in process.stdout:
            print(line, end="", flush=True)
            lines.append(line)
    output = "".join(lines)
    (ROOT / OUT).mkdir(parents=True, exist_ok=True)
    (ROOT / OUT / f"{name}.log").write_text(output)
    return Run(command, ROOT / folder, process.returncode, output)


def provenance(target, run):
    """Opening lines of a section: the target, the run and where its figures come from."""
    folder = run.folder.relative_to(ROOT) if run.folder.is_relative_to(ROOT) else run.folder
    lines = [f"Made by `make {target}` on commit {commit()}, from the run",
             "", "```", " ".join(run.command), "```", "",
             f"with its folders in `{folder}`. {NETLISTS}"]
    if run.status != 0:
        faults = [line.strip() for line in run.output.splitlines()
                  if re.search(r"error|fail|missed|no line", line, re.I)]
        lines += ["", f"The run failed (signoff sim exit status {run.status}).", ""]
        if faults:
            lines += ["```", *faults[:12], "```"]
    return "\n".join(lines)


@dataclass
class Row:
    name: str
    figure: str
    sense: str
    bound: float
    unit: str = ""

    def holds(self, value):
        return value >= self.bound if self.sense == "min" else value <= self.bound

    def describe(self):
        unit = f" {self.unit}" if self.unit else ""
        return f"{'at least' if self.sense == 'min' else 'at most'} {self.bound:g}{unit}"


def binding_rows(names):
    """Locked rows by name, each with the figure that its bench prints and its one bound."""
    try:
        with open(LIMITS, "rb") as handle:
            rows = {row["name"]: row for row in tomllib.load(handle).get("spec", [])}
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasurementError(f"{LIMITS}: not readable ({error})") from None
    found = {}
    for name in names:
        row = rows.get(name, {})
        senses = [sense for sense in ("min", "max") if sense in row]
        if "figure" not in row or len(senses) != 1:
            raise MeasurementError(f"{LIMITS}: no row {name!r} with one bound")
        found[name] = Row(name, row["figure"].partition(".")[2], senses[0], float(row[senses[0]]),
                          row.get("unit", ""))
    return found


def limits():
    """Bounds of the binding gain, noise figure and S11 rows."""
    return {name: row.bound for name, row in binding_rows(["gain", "nf", "s11"]).items()}


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def fixed(value, digits=2):
    return "failed" if value is None else f"{value:.{digits}f}"


def significant(value, digits=3):
    if value is None:
        return "failed"
    if abs(value) >= 10 ** digits:
        return f"{value:.0f}"
    return f"{value:.{digits}g}"


def ghz(freq):
    return f"{freq / 1e9:g}"


# frequency

def corner_curves(run, corner):
    """Gain, noise figure, S11, S12 and K of one corner from the wide-band runs."""
    folder = run.run_folder("ac_wide", corner)
    freq, gain = wideband.gain_curve(measure.read_wrdata(folder / "ac_wide.txt"))
    noise_freq, nf = wideband.noise_curve(
        measure.read_wrdata(run.run_folder("noise_wide", corner) / "noise_wide.txt"))
    sp_freq, s = measure.s_from_wrdata(
        measure.read_wrdata(run.run_folder("sp_wide", corner) / "sp_span.txt"))
    sp_freq, curves = wideband.sp_curves(sp_freq, s)
    return {"gain": (freq, gain), "nf": (noise_freq, nf), "s11": (sp_freq, curves["s11_db"]),
            "s12": (sp_freq, curves["s12_db"]), "k": (sp_freq, curves["k"])}


def pyplot():
    # keep matplotlib's cache out of HOME
    os.environ.setdefault(
        "MPLCONFIGDIR", os.path.join(tempfile.gettempdir(), f"pelvane-matplotlib-{os.getuid()}"))
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def plot_frequency(curves, bounds):
    """gain_nf.png, s11.png and k.png in doc/, one line per corner."""
    plt = pyplot()

    def save(figure, axes, name, title):
        for axis in axes:
            axis.axvspan(wideband.BAND[0] / 1e9, wideband.BAND[1] / 1e9, color="0.9")
            axis.grid(True, linewidth=0.3)
        axes[0].set_title(f"{title}, extracted core. Shaded: 2.400 to 2.4835 GHz", fontsize=8)
        axes[-1].set_xlabel("frequency (GHz)")
        axes[0].legend(fontsize=7)
        figure.tight_layout()
        figure.savefig(DOC / name)
        plt.close(figure)
        print(f"wrote {DOC / name}", flush=True)

    # gain and noise figure
    figure, (axis_gain, axis_nf) = plt.subplots(2, 1, sharex=True, figsize=(6, 5), dpi=100)
    for corner, found in curves.items():
        axis_gain.plot(found["gain"][0] / 1e9, found["gain"][1], label=corner)
        axis_nf.plot(found["nf"][0] / 1e9, found["nf"][1], label=corner)
    axis_gain.axhline(bounds["gain"], color="black", linewidth=0.8)
    axis_nf.axhline(bounds["nf"], color="black", linewidth=0.8)
    axis_gain.set_ylabel("gain (dB)")
    axis_nf.set_ylabel("NF (dB)")
    axis_nf.set_ylim(0, 15)
    save(figure, [axis_gain, axis_nf], "gain_nf.png", "Gain and NF, black: in-band limits")

    # input match
    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    for corner, found in curves.items():
        axis.plot(found["s11"][0] / 1e9, found["s11"][1], label=corner)
    axis.axhline(bounds["s11"], color="black", linewidth=0.8)
    axis.set_ylabel("differential S11 (dB)")
    save(figure, [axis], "s11.png", "S11, black: in-band limit")

    # stability and isolation
    figure, (axis_k, axis_s12) = plt.subplots(2, 1, sharex=True, figsize=(6, 5), dpi=100)
    for corner, found in curves.items():
        axis_k.semilogy(found["k"][0] / 1e9, found["k"][1], label=corner)
        axis_s12.plot(found["s12"][0] / 1e9, found["s12"][1], label=corner)
    axis_k.axhline(1.0, color="black", linewidth=0.8)
    axis_k.set_ylabel("differential K")
    axis_s12.set_ylabel("differential S12 (dB)")
    save(figure, [axis_k, axis_s12], "k.png", "Rollett K and S12, black: K = 1")


def frequency():
    bounds = limits()
    corners = cncorners.corners(SIGNOFF_CONFIG)
    run = simulate("frequency", ["ac_wide", "noise_wide", "sp_wide"], corners)

    curves, failures = {}, []
    for corner in corners:
        try:
            curves[corner] = corner_curves(run, corner)
        except MeasurementError as error:
            failures.append(f"{corner}: {error}")
    spots = [ghz(spot) for spot in wideband.SPOTS]

    # figures at the spot frequencies
    gain_rows, nf_rows, s11_rows, reverse_rows = [], [], [], []
    for corner, found in curves.items():
        try:
            peak_freq, peak_gain = wideband.peak(*found["gain"])
            gain_rows.append([corner] + [fixed(wideband.at(*found["gain"], spot))
                                         for spot in wideband.SPOTS]
                             + [fixed(wideband.band_least(*found["gain"])),
                                f"{peak_freq / 1e9:.3f}", fixed(peak_gain)])
            nf_rows.append([corner] + [fixed(wideband.at(*found["nf"], spot))
                                       for spot in wideband.SPOTS])
            s11_rows.append([corner] + [fixed(wideband.at(*found["s11"], spot))
                                        for spot in wideband.SPOTS])
            k_freq, k = found["k"]
            reverse_rows.append([corner, fixed(found["s12"][1].max(), 1),
                                 significant(k.min()), f"{k_freq[np.argmin(k)] / 1e9:.2f}"])
        except MeasurementError as error:
            failures.append(f"{corner}: {error}")
    if curves:
        plot_frequency(curves, bounds)

    text = ["## Frequency", "", provenance("sweep-frequency", run), "",
            "Gain is the differential voltage at the mixer input over half the source voltage. "
            "NF is from .noise with the source at 290 K, and S11, S12 and K are differential, "
            "with 100-ohm ports. Each bench sweeps 1 to 4 GHz in steps of 0.5 MHz, so that "
            "both band edges are points of the sweep, and a figure between two points is "
            "interpolated linearly. The corners are those of the sign-off configuration.", "",
            "### Gain (dB)", "",
            table(["corner"] + spots + ["least in band", "peak (GHz)", "peak"], gain_rows), "",
            "### Noise figure (dB)", "", table(["corner"] + spots, nf_rows), "",
            "### S11 (dB)", "", table(["corner"] + spots, s11_rows), "",
            "### S12 and K from 1 to 4 GHz", "",
            table(["corner", "greatest S12 (dB)", "least K", "at (GHz)"], reverse_rows), "",
            "![Gain and noise figure](gain_nf.png)", "", "![S11](s11.png)", "",
            "![K and S12](k.png)"]
    return finish("frequency", text, failures, run)


def finish(section, text, failures, run):
    """Record the section with its failures; the exit status of the target."""
    if failures:
        text += ["", "### Failures", ""] + [f"- {failure}" for failure in failures]
    record(section, "\n".join(text))
    return 1 if failures or run.status != 0 else 0


# mismatch

FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(?:\s|$)", re.I)


def run_figures(folder, names):
    """Figures printed by a run of a bench and its post, from run.log and post.log."""
    found = {}
    for log in ("run.log", "post.log"):
        path = folder / log
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line)
            if match and match.group(1) in names:
                if match.group(1) in found:
                    raise MeasurementError(f"{folder}: {match.group(1)} printed twice")
                found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"{folder}: no {', '.join(missing)}")
    return found


def run_seed(folder):
    """Seed of a run and whether its mismatch is on, from the run's deck."""
    path = folder / "run.sp"
    if not path.is_file():
        raise MeasurementError(f"{path}: no deck")
    text = path.read_text(errors="replace")
    seed = re.findall(r"^\.option\s+seed=(\d+)", text, re.I | re.M)
    switch = re.findall(r"^\.param\s+MC_MM_SWITCH=(\d+)", text, re.I | re.M)
    if not seed or not switch or len(set(switch)) != 1:
        raise MeasurementError(f"{path}: no single seed and mismatch switch")
    return int(seed[0]), switch[0] == "1"


# figure, bench, printed name, column, worst sense (None for none), digits
MISMATCH_FIGURES = [
    ("gain", "ac", "gain_min_db", "gain (dB)", "min", 2),
    ("nf", "noise", "nf_db", "NF (dB)", "max", 2),
    ("s11", "sp", "s11_max_db", "S11 (dB)", "max", 2),
    ("m1", "ac", "id_m1_ma", "M1 current (mA)", None, 3),
    ("m2", "ac", "id_m2_ma", "M2 current (mA)", None, 3),
]


def mismatch():
    bounds = limits()
    benches = sorted({bench for _, bench, _, _, _, _ in MISMATCH_FIGURES})
    run = simulate("mismatch", benches, [TYPICAL], samples=SAMPLES)

    names = ["nominal"] + [f"sample_{index}" for index in range(1, SAMPLES + 1)]
    values = {key: {} for key, *_ in MISMATCH_FIGURES}
    seeds, failures = {}, []
    for name in names:
        corner = TYPICAL if name == "nominal" else f"{TYPICAL}_{name}"
        try:
            seed, drawn = run_seed(run.run_folder(benches[0], corner))
            seeds[name] = str(seed) if drawn else "mismatch off"
        except MeasurementError as error:
            failures.append(str(error))
            seeds[name] = "unknown"
        for key, bench, printed, _, _, _ in MISMATCH_FIGURES:
            try:
                values[key][name] = run_figures(run.run_folder(bench, corner), [printed])[printed]
            except MeasurementError as error:
                failures.append(str(error))
                values[key][name] = None

    # each sample, then the statistics of the samples
    rows = [[name.replace("_", " "), seeds[name]]
            + [fixed(values[key][name], digits) for key, _, _, _, _, digits in MISMATCH_FIGURES]
            for name in names]
    statistics = {}
    for key, _, _, _, sense, _ in MISMATCH_FIGURES:
        drawn = {name: value for name, value in values[key].items() if name != "nominal"}
        try:
            statistics[key] = measure.sample_statistics(drawn, sense or "min")
        except MeasurementError as error:
            failures.append(f"{key}: {error}")
    if len(statistics) == len(MISMATCH_FIGURES):
        rows.append(["mean", ""] + [fixed(statistics[key]["mean"], digits)
                                    for key, _, _, _, _, digits in MISMATCH_FIGURES])
        rows.append(["sigma", ""] + [fixed(statistics[key]["sigma"], digits + 1)
                                     for key, _, _, _, _, digits in MISMATCH_FIGURES])
        rows.append(["worst", ""] + [
            f"{fixed(statistics[key]['worst'], digits)} ({statistics[key]['at'].replace('_', ' ')})"
            if sense else "" for key, _, _, _, sense, digits in MISMATCH_FIGURES])

    # the binding rows in every sample
    held = []
    for key, label in (("gain", "gain"), ("nf", "NF"), ("s11", "S11")):
        sense = next(entry[4] for entry in MISMATCH_FIGURES if entry[0] == key)
        drawn = [value for name, value in values[key].items() if name != "nominal" and value is not None]
        bound = bounds[key]
        misses = sum(1 for value in drawn if (value < bound if sense == "min" else value > bound))
        limit = f"at least {bound:g}" if sense == "min" else f"at most {bound:g}"
        held.append(f"{label} {limit} dB: {len(drawn) - misses} of {SAMPLES} samples hold")

    text = ["## Mismatch", "", provenance("sweep-mismatch", run), "",
            f"Each of the {SAMPLES} samples is one fixed-seed draw of the kit's mismatch models "
            f"at {TYPICAL}, with the seed that its deck sets, and the nominal run has mismatch "
            "off. Gain is the least over 2.400 to 2.4835 GHz from the ac bench, NF is at "
            "2.44 GHz from the noise bench, and S11 is the greatest in the band from the sp "
            "bench. The drain currents of M1 and M2 are those of one side, from the ac bench's "
            "operating point. Sigma is that of the samples (n - 1), and worst is the least gain "
            "and the greatest NF and S11.", "",
            table(["run", "seed"] + [column for _, _, _, column, _, _ in MISMATCH_FIGURES], rows),
            "", "Against the binding rows:", ""] + [f"- {line}" for line in held]
    return finish("mismatch", text, failures, run)


# coils

def variant_results(run, bench, corner):
    """Figures of each variant of a command bench at one corner, or its error."""
    path = run.run_folder(bench, corner) / variant.RESULTS
    if not path.is_file():
        raise MeasurementError(f"{path}: no results")
    try:
        results = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path}: not readable ({error})") from None
    if not isinstance(results, dict) or not results:
        raise MeasurementError(f"{path}: no variants")
    return results


def corner_results(run, bench, corners):
    """Variant results of a command bench at each corner, empty where a corner has none, and
    the failures: a corner without results and every variant that stopped."""
    results, failures = {}, []
    for corner in corners:
        try:
            results[corner] = variant_results(run, bench, corner)
        except MeasurementError as error:
            failures.append(f"{corner}: {error}")
            results[corner] = {}
        for name, result in results[corner].items():
            if "error" in result:
                failures.append(f"{corner}, {name}: {result['error']}")
    return results, failures


def figure(results, name, key):
    """One figure of one variant; None where the variant failed or lacks it."""
    return results.get(name, {}).get("figures", {}).get(key)


def coils():
    bounds = limits()
    corners = [TYPICAL, NOISE_CORNER]
    run = simulate("coils", ["coils"], corners)

    results, failures = corner_results(run, "coils", corners)

    conditions = variant.coil_conditions(variant.schematic("pelvane_coils"))

    def verdict(corner, name):
        """Whether both rows hold at one corner; None where a figure is missing."""
        gain = figure(results[corner], name, "gain_min_db")
        nf = figure(results[corner], name, "nf_db")
        if gain is None or nf is None:
            return None
        return gain >= bounds["gain"] and nf <= bounds["nf"]

    def holds(name):
        verdicts = [verdict(corner, name) for corner in corners]
        return None if None in verdicts else all(verdicts)

    # one table for each corner
    tables = []
    for corner in corners:
        rows = []
        for condition in conditions:
            rows.append([condition.name.replace("_", " "), f"{condition.q_gate:g}",
                         f"{condition.q_coil:g}", f"{condition.c_coil * 1e15:g}",
                         fixed(figure(results[corner], condition.name, "gain_min_db")),
                         fixed(figure(results[corner], condition.name, "nf_db")),
                         fixed(figure(results[corner], condition.name, "peak_ghz"), 3),
                         {True: "yes", False: "no", None: "failed"}[verdict(corner, condition.name)]])
        tables += [f"### {corner}", "",
                   table(["condition", "Q of Lg", "Q of Ls and Ld", "C across each Ld (fF)",
                          "gain (dB)", "NF (dB)", "peak (GHz)", "rows hold"], rows), ""]

    # least margin to either row
    margins = []
    for corner in corners:
        for condition in conditions:
            gain = figure(results[corner], condition.name, "gain_min_db")
            nf = figure(results[corner], condition.name, "nf_db")
            if gain is not None:
                margins.append((gain - bounds["gain"], "gain", corner, condition.name))
            if nf is not None:
                margins.append((bounds["nf"] - nf, "NF", corner, condition.name))

    # limits over the swept conditions, each walked from the nominal outwards
    by_name = {condition.name: condition for condition in conditions}
    walks = [
        ("coil capacitance", "up to", " fF across each Ld", "largest",
         [(condition.c_coil * 1e15, condition.name) for condition in conditions
          if condition.name == "nominal" or condition.name.startswith("c_coil_")]),
        ("Q of Lg", "down to", "", "lowest",
         [(by_name[name].q_gate, name) for name in ("nominal", "q_gate_low")]),
        ("Q of Ls and Ld", "down to", "", "lowest",
         [(by_name[name].q_coil, name) for name in ("nominal", "q_coil_low")]),
    ]
    limits_text = []
    for label, direction, unit, extreme, walk in walks:
        verdicts = [(point, holds(name)) for point, name in walk]
        if any(verdict is None for _, verdict in verdicts):
            limits_text.append(f"The {extreme} {label} at which the rows hold is not known, as "
                               "a condition of its walk was not measured.")
            continue
        value = measure.last_holding(verdicts)
        if value is None:
            limits_text.append(f"The rows do not hold in the nominal condition, so no "
                               f"{extreme} {label} is given.")
        elif value == walk[-1][0]:
            limits_text.append(f"The rows hold at every {label} swept, {direction} "
                               f"{value:g}{unit}, so the {extreme} allowed lies beyond the sweep.")
        else:
            limits_text.append(f"The {extreme} {label} at which the rows still hold at both "
                               f"corners is {value:g}{unit}.")
    limits_text.append(
        "With both Q values 30% low and the largest capacitance across each Ld at once "
        "(all low), the rows "
        + {True: "still hold.", False: "do not all hold.", None: "were not measured."}[holds("all_low")])
    if margins:
        margin, row, corner, name = min(margins)
        limits_text.append(f"The least margin is {margin:.2f} dB of {row}, at {corner} "
                           f"in the condition {name.replace('_', ' ')}.")

    text = ["## Coils", "", provenance("sweep-coils", run), "",
            "Each condition is a variant of pelvane_coils made at run time in the run folder, "
            "with q_gate (the Q of Lg), q_coil (the Q of Ls and Ld together, which share it) or "
            "a capacitor from D2P and from D2N to VDD, across each Ld and its series loss. The "
            "Q values are 30% below and above the cell's. Gain is the least over 2.400 to "
            "2.4835 GHz from the ac_wide bench, NF is at 2.44 GHz from the noise bench, and "
            f"peak is the frequency of the greatest gain. {NOISE_CORNER} is the noise corner. "
            f"The rows are gain at least {bounds['gain']:g} dB and NF at most "
            f"{bounds['nf']:g} dB, at both corners.", "",
            *tables, " ".join(limits_text)]
    return finish("coils", text, failures, run)


# neutralization

NEUTRALIZATION_FIGURES = [
    ("gain_min_db", "gain, least in band (dB)", 2),
    ("s11_max_db", "S11, greatest in band (dB)", 2),
    ("s12_max_db", "S12, greatest in band (dB)", 1),
    ("k_min_dm", "K, least over 0.1 to 10 GHz", None),
    ("k_min_dm_ghz", "at (GHz)", 2),
    ("nf_db", "NF at 2.44 GHz (dB)", 2),
]


def neutralization():
    corners = [TYPICAL, NOISE_CORNER, COLD_CORNER]
    run = simulate("neutralization", ["neutralization"], corners)

    failures, rows, changes = [], [], {key: [] for key in ("gain_min_db", "nf_db", "s12_max_db")}
    for corner in corners:
        try:
            results = variant_results(run, "neutralization", corner)
        except MeasurementError as error:
            failures.append(f"{corner}: {error}")
            continue
        for name, label in (("cn_in_place", "in place"), ("cn_removed", "removed")):
            result = results.get(name, {"error": "not run"})
            if "error" in result:
                failures.append(f"{corner}, Cn {label}: {result['error']}")
            row = [corner, label]
            for key, _, digits in NEUTRALIZATION_FIGURES:
                value = figure(results, name, key)
                row.append(significant(value) if digits is None else fixed(value, digits))
            rows.append(row)
        for key, found in changes.items():
            before, after = figure(results, "cn_in_place", key), figure(results, "cn_removed", key)
            if before is not None and after is not None:
                found.append(after - before)

    # what taking Cn out does, over the corners that ran
    summary = []
    if all(len(found) == len(corners) for found in changes.values()):
        def span(found, digits):
            low, high = min(found), max(found)
            return f"{low:+.{digits}f} to {high:+.{digits}f} dB"
        summary = ["", f"Over the three corners, taking Cn out changes the least gain by "
                   f"{span(changes['gain_min_db'], 2)}, the NF by {span(changes['nf_db'], 2)} "
                   f"and the greatest S12 by {span(changes['s12_max_db'], 1)}."]

    text = ["## Neutralization", "", provenance("sweep-neutralization", run), "",
            "The four Cn MIMs are taken out of the extracted core by their nets (top plate on "
            "one gate, bottom plate on the opposite drain), and their wiring and its extracted "
            "capacitance stay. The same benches then run on the core as extracted and on the "
            "core without Cn: gain from the ac_wide bench, S11, S12 and K (differential) from "
            "the sp bench and NF from the noise bench.", "",
            table(["corner", "Cn"] + [label for _, label, _ in NEUTRALIZATION_FIGURES], rows),
            *summary]
    return finish("neutralization", text, failures, run)


# package

PACKAGE_CORNERS = [TYPICAL, "ff_n40C_1v89"]

# row, suffix of its figure, column, digits (None for three significant)
PACKAGE_ROWS = [
    ("k_dm", "_20g", "K, differential", None),
    ("delta_dm", "_20g", "abs(delta), differential", 3),
    ("k_cm", "_20g", "K, common mode", None),
    ("delta_cm", "_20g", "abs(delta), common mode", 3),
    ("s11", "", "S11 (dB)", 2),
    ("gain", "", "gain (dB)", 2),
    ("nf", "", "NF (dB)", 2),
]
PACKAGE_K_CM_GHZ = "k_min_cm_20g_ghz"
WIRE_PINS = {"l_vdd": "VDD", "l_vss": "VSS", "l_vss1": "VSS1"}


def judged(results, name, rows):
    """Each row's figure for one variant, whether it holds, and the rows missed. A missing
    figure holds nothing and is no miss, so the verdict is None."""
    figures, misses = {}, []
    for key, row in rows.items():
        value = figure(results, name, row.figure)
        figures[key] = value
        if value is not None and not row.holds(value):
            misses.append(key)
    verdict = None if None in figures.values() else not misses
    return figures, misses, verdict


def package_condition_label(condition):
    """Wire swept and its inductance in nH; the nominal gives every wire's own."""
    if condition.wire:
        return WIRE_PINS[condition.wire], f"{condition.inductances[condition.wire] * 1e9:g}"
    values = {f"{value * 1e9:g}" for value in condition.inductances.values()}
    if len(values) == 1:
        return "none", f"{values.pop()} each"
    return "none", ", ".join(f"{WIRE_PINS[wire]} {value * 1e9:g}"
                             for wire, value in condition.inductances.items())


def package():
    # K and abs(delta) to 20 GHz, against the bounds of the 10 GHz rows
    rows = binding_rows([key for key, _, _, _ in PACKAGE_ROWS])
    for key, suffix, _, _ in PACKAGE_ROWS:
        rows[key] = replace(rows[key], figure=rows[key].figure + suffix)
    run = simulate("package", ["package"], PACKAGE_CORNERS)
    conditions = variant.package_conditions(variant.schematic("pelvane_package"))

    results, failures = corner_results(run, "package", PACKAGE_CORNERS)

    # one table for each corner, every miss marked
    tables, missed = [], []
    for corner in PACKAGE_CORNERS:
        lines = []
        for condition in conditions:
            figures, misses, verdict = judged(results[corner], condition.name, rows)
            wire, inductance = package_condition_label(condition)
            line = [wire, inductance]
            for key, _, _, digits in PACKAGE_ROWS:
                value = figures[key]
                cell = significant(value) if digits is None else fixed(value, digits)
                line.append(f"**{cell} misses**" if key in misses else cell)
            line.append(fixed(figure(results[corner], condition.name, PACKAGE_K_CM_GHZ), 1))
            line.append({True: "yes", False: "no", None: "failed"}[verdict])
            lines.append(line)
            for key in misses:
                place = "nominal" if not condition.wire else f"{wire} at {inductance} nH"
                missed.append(f"{corner}, {place}: {key} {figures[key]:.4g} "
                              f"(row: {rows[key].describe()})")
        tables += [f"### {corner}", "",
                   table(["wire swept", "L (nH)"] + [label for _, _, label, _ in PACKAGE_ROWS]
                         + ["common-mode K least at (GHz)", "rows hold"], lines), ""]

    bounds = ", ".join(f"{key} {row.describe()}" for key, row in rows.items())
    summary = (["Rows missed:", ""] + [f"- {line}" for line in missed] if missed else
               ["Every row holds in every condition that was measured."])
    points = [f"{inductance * 1e9:g}" for inductance in variant.WIRE_INDUCTANCES]
    text = ["## Package", "", provenance("sweep-package", run), "",
            "Each condition is a variant of pelvane_package made at run time in the run folder, "
            "with one bond wire (VDD, VSS or VSS1, stage 1's own ground) at "
            f"{', '.join(points[:-1])} or {points[-1]} nH and the other two at the cell's own "
            "value, and every wire keeps its series resistance. The 0 nH points are simulated "
            "as written, since ngspice takes an inductor of 0 H. The nominal row has every "
            "wire at the cell's value and stands for that point of each wire's sweep. K and "
            "abs(delta) are the least and greatest from 0.1 to 20 GHz, the span of the package "
            "rows, and S11 the greatest over 2.400 to 2.4835 GHz, from the sp bench. Gain is "
            "the least over the band from the ac_wide bench, and NF is at 2.44 GHz from the "
            "noise bench. A figure that misses its row is marked in bold. The bounds are those "
            f"of the locked limits, with K and abs(delta) taken to 20 GHz: {bounds}.", "",
            *tables, *summary]
    return finish("package", text, failures, run)


SWEEPS = {
    "frequency": frequency,
    "mismatch": mismatch,
    "coils": coils,
    "neutralization": neutralization,
    "package": package,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pelvane.sweeps",
                                     description="Run a long sweep and record its section.")
    parser.add_argument("sweep", choices=list(SWEEPS))
    args = parser.parse_args(argv)
    try:
        return SWEEPS[args.sweep]()
    except MeasurementError as error:
        print(f"sweeps: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
