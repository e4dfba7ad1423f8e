# Model records over the corners

import argparse
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from pelvane import cncorners, model, post
from pelvane.measure import MeasurementError
from pelvane.record import commit, record

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "sweeps/model.toml"
OUT = Path("build") / "sweeps" / "model"
FAULT_OUT = Path("build") / "sweeps" / "model_fault"
FAULT = "ib1_mirror_width_slip"
LIMIT_DB = 1.0

# simulations at once; the machine is shared
JOBS = 4

# benches of the record: the model as it is, then with one term left out
TERMS = {
    "model_linearity": "in place",
    "model_no_cn2": "without Cn2",
    "model_no_cn2_wiring": "without Cn2 and its wiring across",
    "model_no_cn1": "without Cn1",
    "model_no_wiring": "without the extracted wiring",
}

AGREEMENT = ["gain_model_db", "gain_transistors_db", "nf_model_db", "nf_transistors_db",
             "ip1db_model_dbm", "ip1db_transistors_dbm"]


def command(benches, names, out):
    return ["signoff", "sim", CONFIG, *benches, "--corner", ",".join(names), "-j", str(JOBS),
            "--out", str(out)]


def bench_figures(out, bench, corner):
    log = Path(out) / "spec" / bench / corner / "command.log"
    if not log.is_file():
        raise MeasurementError(f"{log}: no run of {bench} at {corner}")
    values = post.figures(log.read_text())
    model.need(values, ["gain_err_db", "gain_model_db", "gain_transistors_db"], f"{bench} at {corner}")
    return values


def terms_table(results, names):
    head = "| corner | " + " | ".join(TERMS.values()) + " |"
    lines = [head, "|---" * (len(TERMS) + 1) + "|"]
    for corner in names:
        cells = []
        for bench in TERMS:
            error = results[bench][corner]["gain_err_db"]
            cells.append(f"{error:.2f}" + (" (fails)" if error > LIMIT_DB else ""))
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def agreement_table(results, names, intercept=True):
    """Gain, NF and input P1dB of the model and the transistors at each corner, the P1dB
    error, and the model's IIP3 where the run has it."""
    head = ("| corner | gain, model | gain, transistors | NF, model | NF, transistors "
            "| input P1dB, model | input P1dB, transistors | P1dB, model less transistors |")
    lines = [head + (" IIP3, model |" if intercept else ""),
             "|---" * (8 + intercept) + "|"]
    for corner in names:
        values = results[corner]
        model.need(values, AGREEMENT + (["iip3_model_dbm"] if intercept else []),
                   f"model at {corner}")
        error = values["ip1db_model_dbm"] - values["ip1db_transistors_dbm"]
        line = (f"| {corner} | {values['gain_model_db']:.2f} dB | {values['gain_transistors_db']:.2f} dB "
                f"| {values['nf_model_db']:.2f} dB | {values['nf_transistors_db']:.2f} dB "
                f"| {values['ip1db_model_dbm']:.1f} dBm | {values['ip1db_transistors_dbm']:.1f} dBm "
                f"| {error:+.1f} dB |")
        if intercept:
            line += f" {values['iip3_model_dbm']:.1f} dBm |"
        lines.append(line)
    return "\n".join(lines)


def fit_table(results, names):
    """The fit of each device's transfer, and how far the drain and body steps stray from the
    shifts that the model gives them, at each corner."""
    lines = ["| corner | device | alpha | x | rms misfit | worst misfit | drain -0.3 V, +0.3 V "
             "| body -0.2 V, +0.2 V |", "|---" * 8 + "|"]
    for corner in names:
        values = results[corner]
        for name in model.COMPRESSED:
            keys = [f"fit_{name}_{label}" for label in
                    ("alpha", "x", "rms_pct", "worst_pct", "drain_low_pct", "drain_high_pct",
                     "body_low_pct", "body_high_pct")]
            alpha, x, rms, worst, drain_low, drain_high, body_low, body_high = model.need(
                values, keys, f"model at {corner}")
            lines.append(f"| {corner} | {name.upper()} | {alpha:.3f} | {x:.2f} | {rms:.2f}% "
                         f"| {worst:.2f}% | {drain_low:.0f}%, {drain_high:.0f}% "
                         f"| {body_low:.0f}%, {body_high:.0f}% |")
    return "\n".join(lines)


def faulted_tree(patch):
    """A temporary copy of the tracked files as they stand, with the fault's patch applied."""
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True,
                           check=True).stdout.split()
    copy = Path(tempfile.mkdtemp(prefix="pelvane_fault_"))
    for name in files:
        target = copy / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target)
    applied = subprocess.run(["patch", "-p1", "--batch", "--input", str(ROOT / patch)], cwd=copy,
                             capture_output=True, text=True)
    if applied.returncode != 0:
        shutil.rmtree(copy, ignore_errors=True)
        raise MeasurementError(f"{patch} does not apply: {applied.stdout.strip()[-300:]}")
    return copy


def fault_runs(names):
    """The model bench at every corner on a copy of the tree with the fault planted; its
    figures by corner and the command that made them."""
    copy = faulted_tree(f"tests/faults/{FAULT}.patch")
    try:
        print(f"planted {FAULT} in {copy}", flush=True)
        subprocess.run(["make", "layout"], cwd=copy, check=True, capture_output=True)
        line = command(["model"], names, FAULT_OUT)
        print("running", " ".join(line), "in the copy", flush=True)
        subprocess.run(line, cwd=copy, check=False)
        results = {corner: bench_figures(copy / FAULT_OUT, "model", corner) for corner in names}
        (ROOT / FAULT_OUT).parent.mkdir(parents=True, exist_ok=True)
        shutil.rmtree(ROOT / FAULT_OUT, ignore_errors=True)
        shutil.copytree(copy / FAULT_OUT, ROOT / FAULT_OUT)
    finally:
        shutil.rmtree(copy, ignore_errors=True)
    return results, " ".join(line)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pelvane.modelsweep",
                                     description="Run and record the model at every corner.")
    parser.add_argument("--reuse", action="store_true",
                        help="record the runs already in build/sweeps")
    args = parser.parse_args(argv)
    try:
        names = cncorners.corners("signoff/pelvane.toml")
        revision = commit()
        line = command(TERMS, names, OUT)
        if not args.reuse:
            print("running", " ".join(line), flush=True)
            subprocess.run(line, cwd=ROOT, check=False)
            fault, fault_line = fault_runs(names)
        else:
            fault = {corner: bench_figures(ROOT / FAULT_OUT, "model", corner) for corner in names}
            fault_line = " ".join(command(["model"], names, FAULT_OUT))
        results = {bench: {corner: bench_figures(ROOT / OUT, bench, corner) for corner in names}
                   for bench in TERMS}
        run = f"`make sweep-model` on commit {revision}, from the run\n\n```\n{' '.join(line)}\n```\n"
        record("model_terms", f"""## Model terms left out

Made by {run}
The model bench with the model's IIP3 added, and the same bench with one term of the model set
to zero, each at every corner, against the transistors with the extracted core. The figure is
the row model_gain's, |model gain - transistor gain| at 2.44 GHz in dB, with a limit of
{LIMIT_DB:g} dB.

{terms_table(results, names)}
""")
        record("linearity_model", f"""## The model against the transistors

Made by {run}
Gain and NF at 2.44 GHz and input P1dB of the model and of the transistors (extracted core),
each at every corner, from the model bench, and the model's input IP3 from
two tones at 2.44 and 2.45 GHz of -40 and -34 dBm each, as the iip3 bench drives the
transistors. The transistors' IIP3 at tt_027C_1v80 is in the section Linearity on the
transistors.

{agreement_table(results["model_linearity"], names)}

The transfer of each compressed device, fitted from its own sweep at the same run: the power
alpha and the operating point x in knee widths, the misfit over the sweep as a share of the
bias current, and the largest error of the gate-drive shift by which the model moves the
transfer for a drain or body step, as a share of that shift, over currents of 0.1 to 3 times
the bias.

{fit_table(results["model_linearity"], names)}
""")
        record("model_fault", f"""## The model under a planted fault

Made by `make sweep-model` on commit {revision}, on a temporary copy of the tree with
tests/faults/{FAULT}.patch applied, from the run

```
{fault_line}
```

The second IB1 mirror unit of the bias block is written w=13.6 in place of w=136. The model is
fitted again from the faulted circuit at each corner and run against its transistors.

{agreement_table(fault, names, intercept=False)}
""")
    except (MeasurementError, OSError, subprocess.CalledProcessError) as error:
        print(f"modelsweep: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
