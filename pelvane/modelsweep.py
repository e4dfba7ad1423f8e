# Model records over the corners

import argparse
import subprocess
import sys
from pathlib import Path

from pelvane import cncorners, model, post
from pelvane.measure import MeasurementError
from pelvane.record import record

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "sweeps/model.toml"
OUT = ROOT / "build" / "sweeps" / "model"
LIMIT_DB = 1.0

# benches of the record: the model as it is, then with one term left out
TERMS = {
    "model_linearity": "in place",
    "model_no_cn2": "without Cn2",
    "model_no_cn2_wiring": "without Cn2 and its wiring across",
    "model_no_cn1": "without Cn1",
    "model_no_wiring": "without the extracted wiring",
}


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


def agreement_table(results, names):
    lines = ["| corner | gain, model | gain, transistors | NF, model | NF, transistors "
             "| input P1dB, model | input P1dB, transistors | IIP3, model |", "|---" * 8 + "|"]
    for corner in names:
        values = results["model_linearity"][corner]
        model.need(values, ["nf_model_db", "nf_transistors_db", "ip1db_model_dbm",
                            "ip1db_transistors_dbm", "iip3_model_dbm"], f"model at {corner}")
        lines.append(
            f"| {corner} | {values['gain_model_db']:.2f} dB | {values['gain_transistors_db']:.2f} dB "
            f"| {values['nf_model_db']:.2f} dB | {values['nf_transistors_db']:.2f} dB "
            f"| {values['ip1db_model_dbm']:.1f} dBm | {values['ip1db_transistors_dbm']:.1f} dBm "
            f"| {values['iip3_model_dbm']:.1f} dBm |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pelvane.modelsweep",
                                     description="Run and record the model at every corner.")
    parser.add_argument("--reuse", action="store_true",
                        help="record the runs already in build/sweeps/model")
    args = parser.parse_args(argv)
    try:
        names = cncorners.corners("signoff/pelvane.toml")
        command = ["signoff", "sim", CONFIG, *TERMS, "--corner", ",".join(names),
                   "--out", str(OUT.relative_to(ROOT))]
        if not args.reuse:
            print("running", " ".join(command), flush=True)
            subprocess.run(command, cwd=ROOT, check=False)
        results = {bench: {corner: bench_figures(OUT, bench, corner) for corner in names}
                   for bench in TERMS}
        run = f"`make sweep-model`, from the run\n\n```\n{' '.join(command)}\n```\n"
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

{agreement_table(results, names)}
""")
    except MeasurementError as error:
        print(f"modelsweep: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
