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

# package conditions
PACKAGE_WIRES = ("l_vdd", "l_vss", "l_vss1")
WIRE_INDUCTANCES = (0.0, 0.5e-9, 1e-9, 1.5e-9, 2e-9)
PACKAGE_BENCHES = ("ac_wide", "sp", "noise")

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", re.I)


# variant cells

def spice_value(text):
    """A SPICE number with its scale suffix (1n, 0.5e-9, 2meg)."""
    match = SPICE_NUMBER.fullmatch(text)
    if not match:
        raise MeasurementError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1.0)


def cell_parameters(text, cell, names):
    """Values of the named parameters of a cell, each set exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"\b{name}=(\S+)", text)
        if len(found) != 1:
            raise MeasurementError(f"{cell} sets {name} {len(found)} times, not once")
        values[name] = spice_value(found[0])
    return values


def set_parameters(text, cell, values):
    """The cell with the named parameters set to other values."""
    cell_parameters(text, cell, values)
    for name, value in values.items():
        text = re.sub(rf"\b{name}=\S+", f"{name}={value:g}", text)
    return text


def coil_parameters(text):
    """Values of q_gate and q_coil in pelvane_coils."""
    return cell_parameters(text, "pelvane_coils", ("q_gate", "q_coil"))


def coils_variant(text, q_gate=None, q_coil=None, c_coil=0.0):
    """pelvane_coils with other Q values and a capacitor across each Ld and its loss."""
    coil_parameters(text)
    values = {name: value for name, value in (("q_gate", q_gate), ("q_coil", q_coil))
              if value is not None}
    for name, value in values.items():
        if value <= 0:
            raise MeasurementError(f"{name} must be positive, got {value}")
    text = set_parameters(text, "pelvane_coils", values)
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


def package_variant(text, inductances):
    """pelvane_package with other bond-wire inductances."""
    for name, value in inductances.items():
        if name not in PACKAGE_WIRES:
            raise MeasurementError(f"pelvane_package has no bond wire {name}")
        if value < 0:
            raise MeasurementError(f"{name} must not be negative, got {value}")
    return set_parameters(text, "pelvane_package", inductances)


def schematic(name):
    path = ROOT / "cells" / f"{name}.spice"
    if not path.is_file():
        raise MeasurementError(f"{path}: no such cell")
    return path.read_text()


# runs

def package_instance(lines, deck, wires):
    """Deck lines with the bond wires set on the package instance."""
    found = [index for index, line in enumerate(lines)
             if line.split() and line.split()[0].lower() == "xpackage"]
    if len(found) != 1:
        raise MeasurementError(f"{deck}: {len(found)} package instances, not one")
    line = lines[found[0]]
    for name, value in wires.items():
        if name not in PACKAGE_WIRES:
            raise MeasurementError(f"pelvane_package has no bond wire {name}")
        setting = f"{name}={value:g}"
        line, count = re.subn(rf"\b{name}=\S+", setting, line)
        if count == 0:
            line += f" {setting}"
    return lines[:found[0]] + [line] + lines[found[0] + 1:]


def prepare(folder, bench, cells, header, wires=None):
    """Run folder of a bench from benches/ on the given cell texts: cells.spice with the
    top level and the cells, and run.sp with the corner's header, as signoff lays them.
    Bond wires given are set on the deck's package instance as well."""
    deck = ROOT / "benches" / f"{bench}.sp"
    if not deck.is_file():
        raise MeasurementError(f"{deck}: no such bench")
    lines = deck.read_text().splitlines()
    includes = [index for index, line in enumerate(lines) if line.split() == [".include", TOP]]
    if len(includes) != 1:
        raise MeasurementError(f"{deck}: includes {TOP} {len(includes)} times, not once")
    lines[includes[0]] = ".include cells.spice"

    # The sp bench passes its wire parameter to the package instance, which outranks the
    # cell's own values, so a package variant's wires are written on the instance too.
    if wires:
        lines = package_instance(lines, deck, wires)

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


def run_variant(folder, benches, cells, header, wires=None):
    """Figures of each bench on one variant, from the bench's post."""
    found = {}
    for bench in benches:
        if bench not in post.POSTS:
            raise MeasurementError(f"bench {bench} has no post")
        where = folder / bench
        prepare(where, bench, cells, header, wires)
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


@dataclass
class PackageCondition:
    name: str
    wire: str
    inductances: dict


def package_conditions(text):
    """Conditions of the package sweep, nominal first, then each wire over the swept
    inductances with the others at the cell's own values. A point equal to the nominal
    is the nominal run, so it is not repeated."""
    nominal = cell_parameters(text, "pelvane_package", PACKAGE_WIRES)
    conditions = [PackageCondition("nominal", "", nominal)]
    for wire in PACKAGE_WIRES:
        for inductance in WIRE_INDUCTANCES:
            if abs(inductance - nominal[wire]) > 1e-15:
                conditions.append(PackageCondition(f"{wire}_{inductance * 1e12:.0f}p", wire,
                                                   {**nominal, wire: inductance}))
    return conditions


def coil_variants(core, others):
    coils = others.pop("pelvane_coils")
    return COIL_BENCHES, [
        (condition.name, [core, coils_variant(coils, condition.q_gate, condition.q_coil,
                                              condition.c_coil), *others.values()], {})
        for condition in coil_conditions(coils)]


def neutralization_variants(core, others):
    without, _ = corecn.take_out_cn(core, drains=False)
    return NEUTRALIZATION_BENCHES, [(name, [text, *others.values()], {})
                                    for name, text in (("cn_in_place", core), ("cn_removed", without))]


def package_variants(core, others):
    package = others.pop("pelvane_package")
    return PACKAGE_BENCHES, [
        (condition.name, [core, *others.values(), package_variant(package, condition.inductances)],
         condition.inductances)
        for condition in package_conditions(package)]


SWEEPS = {
    "coils": coil_variants,
    "neutralization": neutralization_variants,
    "package": package_variants,
}


def sweep(kind, folder, header, core):
    """Figures of every variant of one sweep, or the error that stopped a variant."""
    others = {name: schematic(name) for name in SCHEMATICS}
    benches, variants = SWEEPS[kind](core, others)

    results = {}
    for name, cells, wires in variants:
        try:
            results[name] = {"figures": run_variant(folder / name, benches, cells, header, wires)}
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
    parser.add_argument("sweep", choices=list(SWEEPS))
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
