# Layout notes of the drawn core

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pelvane import netlist  # noqa: E402
from pelvane.measure import MeasurementError  # noqa: E402

CELL = "pelvane_core"
RESISTANCE = Path("build/resistance/pelvane_core.spice")
EXTRACTED = Path("build/extracted/pelvane_core.spice")
DOC = Path("doc/layout.md")
LAYOUT_SCRIPT = "layout/pelvane_core.tcl"

# rows of the resistance table: key, nets, path
PATHS = [
    ("gate", ("GP", "GN"), "to M1's gates"),
    ("gate_wiring", ("GP", "GN"), "to the poly of M1's fingers"),
    ("source", ("S1P", "S1N"), "to M1's sources"),
    ("drain", ("D2P", "D2N"), "to M2's drains"),
    ("d1", ("D1P", "D1N"), "from M1's drains to M2's gates"),
    ("d1_wiring", ("D1P", "D1N"), "from M1's drains to the poly of M2's fingers"),
    ("s2", ("S2P", "S2N"), "from M2's sources to the tails' drains"),
]

TWINS = [("GP", "GN"), ("D1P", "D1N"), ("D2P", "D2N"), ("S1P", "S1N"), ("S2P", "S2N"), ("T2P", "T2N")]
RAILS = ("VSS", "VDD")
COLUMNS = ["VSS", "VDD", "twin", "across", "half", "total"]

# least capacitance whose difference between the twins is given
DIFFERENCE_FLOOR = 0.1e-15

# Cn plates, the one on the P half's drain first
PLATES = [("Cn1", ("GN", "D1P"), ("GP", "D1N")), ("Cn2", ("D1N", "D2P"), ("D1P", "D2N"))]


def side_paths(wiring, side):
    """Effective resistance of each path of one side, in ohms."""
    gate, source, drain, d1, s2 = (f"{name}{side}" for name in ("G", "S1", "D2", "D1", "S2"))
    gates = wiring.terminals(gate, "gate")
    d1_gates = wiring.terminals(d1, "gate")
    d1_drains = wiring.terminals(d1, "channel")
    return {
        "gate": wiring.resistance(gate, gates, [wiring.port(gate)]),
        "gate_wiring": wiring.resistance(gate, wiring.feeds(gates), [wiring.port(gate)]),
        "source": wiring.resistance(source, wiring.terminals(source, "channel"), [wiring.port(source)]),
        "drain": wiring.resistance(drain, wiring.terminals(drain, "channel"), [wiring.port(drain)]),
        "d1": wiring.resistance(d1, d1_drains, d1_gates),
        "d1_wiring": wiring.resistance(d1, d1_drains, wiring.feeds(d1_gates)),
        "s2": wiring.resistance(s2, wiring.terminals(s2, "channel", gated_by=d1),
                                wiring.terminals(s2, "channel", not_gated_by=d1)),
    }


def resistance_table(path):
    wiring = netlist.read_wiring(path)
    sides = {side: side_paths(wiring, side) for side in "PN"}
    lines = ["| path | P side, ohm | N side, ohm | N less P, ohm |", "|---|---|---|---|"]
    for key, nets, path in PATHS:
        p, n = sides["P"][key], sides["N"][key]
        lines.append(f"| {', '.join(nets)} {path} | {p:.2f} | {n:.2f} | {n - p:+.2f} |")
    return lines


def twin_cell(p, n, key):
    """N net's capacitance in fF, with its difference from P where both are more than noise.
    The twin's coupling is one capacitor, the same from both sides."""
    if key == "twin" or max(p, n) < DIFFERENCE_FLOOR:
        return f"{n * 1e15:.2f}"
    difference = round(netlist.relative_difference(p, n), 3) + 0.0
    return f"{n * 1e15:.2f} ({difference:+.1%})"


def capacitance_table(path):
    couplings, mims = netlist.capacitances(path, CELL)
    twins = [(p.lower(), n.lower()) for p, n in TWINS]
    lines = ["| net | to VSS, fF | to VDD, fF | to the twin, fF | across, fF | own half, fF | total, fF |",
             "|---|---|---|---|---|---|---|"]
    for (p, n), p_values, n_values in netlist.twin_capacitances(couplings, twins, [rail.lower() for rail in RAILS]):
        keys = [rail.lower() for rail in RAILS] + COLUMNS[2:]
        lines.append(f"| {p.upper()} | " + " | ".join(f"{p_values[key] * 1e15:.2f}" for key in keys) + " |")
        lines.append(f"| {n.upper()} | " + " | ".join(twin_cell(p_values[key], n_values[key], key)
                                                       for key in keys) + " |")

    lines += ["", "| Cn plates | on the P drain, fF | on the N drain, fF | N against P |", "|---|---|---|---|"]
    for name, p_nets, n_nets in PLATES:
        p = netlist.plate_capacitance(couplings, mims, *p_nets)
        n = netlist.plate_capacitance(couplings, mims, *n_nets)
        lines.append(f"| {name}, {'-'.join(p_nets)} and {'-'.join(n_nets)} | {p * 1e15:.2f} | "
                     f"{n * 1e15:.2f} | {netlist.relative_difference(p, n):+.1%} |")
    return lines


def commit():
    """Short hash of the checked-out commit, marked when the layout script differs from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True,
                              capture_output=True, text=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", LAYOUT_SCRIPT], cwd=ROOT,
                                 check=True, capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise MeasurementError(f"no commit to name: {error}") from None
    return f"{head}, with uncommitted changes to {LAYOUT_SCRIPT}" if changed else head


def replace_section(text, name, lines):
    """Text with the lines between a section's two marker comments replaced."""
    begin, end = f"<!-- {name} begin -->", f"<!-- {name} end -->"
    pattern = re.compile(re.escape(begin) + r".*?" + re.escape(end), re.S)
    if len(pattern.findall(text)) != 1 or text.count(begin) != 1:
        raise MeasurementError(f"the document needs one {begin} ... {end} pair")
    return pattern.sub(lambda _: "\n".join([begin, *lines, end]), text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Resistance and twin-capacitance tables of the drawn core")
    parser.add_argument("--resistance", type=Path, default=RESISTANCE)
    parser.add_argument("--extracted", type=Path, default=EXTRACTED)
    parser.add_argument("--doc", type=Path, default=DOC)
    args = parser.parse_args(argv)
    try:
        # compute both tables before touching the document
        print(f"notes: reading {args.resistance}", flush=True)
        resistance = resistance_table(args.resistance)
        print(f"notes: reading {args.extracted}", flush=True)
        capacitance = capacitance_table(args.extracted)
        run = commit()
        if not args.doc.is_file():
            raise MeasurementError(f"{args.doc}: no such document")

        # replace the generated sections
        resistance = [f"Generated by `make resistance` at commit {run} from `{args.resistance}`, "
                      "Magic's resistance extraction of the drawn core (extracted layout).", "", *resistance]
        capacitance = [f"Generated by `make resistance` at commit {run} from `{args.extracted}`, "
                       "the sign-off's extraction of the drawn core (extracted layout, capacitance only).",
                       "", *capacitance]
        text = args.doc.read_text()
        text = replace_section(text, "resistance", resistance)
        text = replace_section(text, "capacitance", capacitance)
        args.doc.write_text(text)
    except MeasurementError as error:
        print(f"notes: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(resistance + [""] + capacitance))
    print(f"notes: wrote {args.doc}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
