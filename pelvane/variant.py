# Benches on variant circuits

import argparse
import json
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from pelvane import corecn, netlist, post
from pelvane.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
TOP = "cells/pelvane.spice"
SCHEMATICS = ["pelvane_coils", "pelvane_match", "pelvane_buffer", "pelvane_bias", "pelvane_package"]
RESULTS = "variants.json"

# coil conditions
Q_FACTORS = {"low": 0.7, "high": 1.3}
# 120 fF across 9 nH is a self-resonance at 4.8 GHz
COIL_CAPACITANCES = (40e-15, 80e-15, 120e-15)
COIL_BENCHES = ("ac_wide", "noise")

NEUTRALIZATION_BENCHES = ("ac_wide", "sp", "noise")


# variant cells

def coil_parameters(text):
    """Values of q_gate and q_coil in pelvane_coils."""
    values = {}
    for name in ("q_gate", "q_coil"):
        found = re.findall(rf"\b{name}=([-+.\deE]+)(?=\s|$)", text, re.M)
        if len(found) != 1:
            raise MeasurementError(f"pelvane_coils sets {name} {len(found)} times, not once")
        values[name] = float(found[0])
    return values


def coils_variant(text, q_gate=None, q_coil=None, c_coil=0.0):
    """pelvane_coils with other Q values and a capacitor across each Ld and its loss."""
    coil_parameters(text)
    for name, value in (("q_gate", q_gate), ("q_coil", q_coil)):
        if value is not None:
            if value <= 0:
                raise MeasurementError(f"{name} must be positive, got {value}")
            text = re.sub(rf"\b{name}=[-+.\deE]+(?=\s|$)", f"{name}={value:g}", text, flags=re.M)
    if c_coil < 0:
        raise MeasurementError(f"coil capacitance must not be negative, got {c_coil}")
    if c_coil == 0:
        return text

    # the coil's own capacitance spans its terminals, so it goes across Ld and its loss
    for coil, drain, loss in (("lda", "d2p", "rlda"), ("ldb", "d2n", "rldb")):
        for element, nets in ((coil, drain), (loss, "vdd")):
            if not re.search(rf"^{element}\s.*\b{nets}\b", text, re.I | re.M):
                raise MeasurementError(f"pelvane_coils has no {element.upper()} on {nets.upper()}")
    ends = re.findall(r"^\.ends\b.*$", text, re.I | re.M)
    if len(ends) != 1:
        raise MeasurementError(f"pelvane_coils has {len(ends)} .ends lines, not one")
    capacitors = f"* coil capacitance\nCcda D2P VDD {c_coil:g}\nCcdb D2N VDD {c_coil:g}\n"
    return text.replace(ends[0], capacitors + ends[0], 1)


def schematic(name):
    path = ROOT / "cells" / f"{name}.spice"
    if not path.is_file():
        raise MeasurementError(f"{path}: no such cell")
    return path.read_text()


# runs

def prepare(folder, bench, cells, header):
    """Run folder of a bench from benches/ on the given cell texts: cells.spice with the
    top level and the cells, and run.sp with the corner's header, as signoff lays them."""
    deck = ROOT / "benches" / f"{bench}.sp"
    if not deck.is_file():
        raise MeasurementError(f"{deck}: no such bench")
    lines = deck.read_text().splitlines()
    includes = [index for index, line in enumerate(lines) if line.split() == [".include", TOP]]
    if len(includes) != 1:
        raise MeasurementError(f"{deck}: includes {TOP} {len(includes)} times, not once")
    lines[includes[0]] = ".include cells.spice"

    if not any(line.split() == ["set", "num_threads=1"] for line in lines):
        raise MeasurementError(f"{deck}: no set num_threads=1 in its .control")

    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(schematic("pelvane") + "".join(cells))
    (folder / "run.sp").write_text("\n".join([lines[0], f".include {header}"] + lines[1:]) + "\n")
    return folder / "run.sp"


def simulate(folder):
    """Run ngspice on the folder's run.sp; any error line fails the run."""
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"^\s*error", line, re.I)]
    if result.returncode != 0 or errors:
        raise MeasurementError(f"ngspice failed in {folder}: {errors[:3] or result.returncode}")
    return log


def run_variant(folder, benches, cells, header):
    """Figures of each bench on one variant, from the bench's post."""
    found = {}
    for bench in benches:
        if bench not in post.POSTS:
            raise MeasurementError(f"bench {bench} has no post")
        where = folder / bench
        prepare(where, bench, cells, header)
        print(f"simulating {where}", flush=True)
        simulate(where)
        for name, value in post.post_figures(post.POSTS[bench], where).items():
            if name in found:
                raise MeasurementError(f"figure {name} comes from two benches")
            found[name] = value
    return found


@dataclass
class Condition:
    name: str
    q_gate: float
    q_coil: float
    c_coil: float = 0.0


def coil_conditions(text):
    """Conditions of the coil sweep from the cell's own Q values, nominal first."""
    nominal = coil_parameters(text)
    conditions = [Condition("nominal", **nominal)]
    for name in ("q_gate", "q_coil"):
        for side, factor in Q_FACTORS.items():
            conditions.append(Condition(f"{name}_{side}", **{**nominal, name: nominal[name] * factor}))
    for capacitance in COIL_CAPACITANCES:
        conditions.append(Condition(f"c_coil_{capacitance * 1e15:g}f", c_coil=capacitance, **nominal))
    conditions.append(Condition("all_low", nominal["q_gate"] * Q_FACTORS["low"],
                                nominal["q_coil"] * Q_FACTORS["low"], max(COIL_CAPACITANCES)))
    return conditions


def sweep(kind, folder, header, core):
    """Figures of every variant of one sweep, or the error that stopped a variant."""
    others = {name: schematic(name) for name in SCHEMATICS}
    if kind == "coils":
        benches = COIL_BENCHES
        coils = others.pop("pelvane_coils")
        variants = [(condition.name, [core, coils_variant(coils, condition.q_gate, condition.q_coil,
                                                          condition.c_coil), *others.values()])
                    for condition in coil_conditions(coils)]
    else:
        benches = NEUTRALIZATION_BENCHES
        without, _ = corecn.take_out_cn(core, drains=False)
        variants = [(name, [text, *others.values()])
                    for name, text in (("cn_in_place", core), ("cn_removed", without))]

    results = {}
    for name, cells in variants:
        try:
            results[name] = {"figures": run_variant(folder / name, benches, cells, header)}
        except MeasurementError as error:
            print(f"{name}: error: {error}", file=sys.stderr, flush=True)
            results[name] = {"error": str(error)}
    (folder / RESULTS).write_text(json.dumps(results, indent=1) + "\n")
    return results


def main(argv=None, out=None):
    out = out or sys.stdout
    parser = argparse.ArgumentParser(
        prog="python3 -m pelvane.variant",
        description="Benches on variant circuits of the amplifier, as a signoff command bench.")
    parser.add_argument("sweep", choices=["coils", "neutralization"])
    args = parser.parse_args(argv)
    try:
        folder, header, source, _ = netlist.command_run()
        results = sweep(args.sweep, folder, header, source.read_text())
    except MeasurementError as error:
        print(f"variant: error: {error}", file=sys.stderr)
        return 1

    # print every figure for the run's log
    failed = False
    for name, result in results.items():
        if "error" in result:
            failed = True
            continue
        for figure, value in result["figures"].items():
            print(f"{name}_{figure} = {value:.6g}", file=out)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
