# Datasheet results table

import csv
import sys
import tomllib
from pathlib import Path

from pelvane import cncorners, measure
from pelvane.measure import MeasurementError
from pelvane.record import record

ROOT = Path(__file__).resolve().parent.parent
DATASHEET = ROOT / "doc" / "datasheet.md"
RUNS = {"pelvane": ROOT / "build" / "signoff" / "pelvane" / "spec" / "values.csv",
        "pelvane_core": ROOT / "build" / "signoff" / "pelvane_core" / "spec" / "values.csv",
        "pelvane_schematic": ROOT / "build" / "signoff" / "pelvane_schematic" / "spec" / "values.csv"}

# rows of the table: configuration, row, label, digits
ROWS = [
    ("pelvane", "gain", "Gain, least in 2.400 to 2.4835 GHz", 2),
    ("pelvane", "nf", "Noise figure at 2.44 GHz", 2),
    ("pelvane", "s11", "S11, greatest in the band", 2),
    ("pelvane", "s12", "S12, greatest in the band", 1),
    ("pelvane", "s12_mismatch", "S12, worst of 20 mismatch samples", 1),
    ("pelvane", "k_dm", "K, differential, least over 0.1 to 10 GHz", 0),
    ("pelvane", "delta_dm", "abs(delta), differential, greatest", 3),
    ("pelvane", "k_cm", "K, common mode, least", 2),
    ("pelvane", "delta_cm", "abs(delta), common mode, greatest", 3),
    ("pelvane", "ip1db", "Input P1dB at 2.44 GHz", 2),
    ("pelvane_schematic", "ip1db_schematic", "Input P1dB at 2.44 GHz, core's schematic", 2),
    ("pelvane", "iip3", "Input IP3, two tones at 2.44 and 2.45 GHz", 2),
    ("pelvane", "power", "Supply power", 2),
    ("pelvane", "function", "Gain of a -40 dBm tone in transient", 2),
    ("pelvane", "startup", "Supply current after a 0 to VDD ramp, less the mixer model's current", 2),
    ("pelvane", "pd_current", "Supply current with PD high", 3),
    ("pelvane", "pd_settled", "Supply current 100 us after PD rises", 3),
    ("pelvane", "model_gain", "Model gain against the transistors", 2),
    ("pelvane", "overload_v", "Largest terminal voltage of any transistor at -10 dBm", 3),
    ("pelvane", "tail_margin", "Stage-2 tails' least Vds - Vdsat at -22 dBm", 0),
    ("pelvane", "sink_ratio", "Sink current over the load's peak current at -22 dBm", 2),
    ("pelvane", "ib1_mirror_margin", "IB1 mirror's Vsd - Vdsat", 0),
    ("pelvane", "bias_core_margin", "Beta multiplier's least Vds - Vdsat", 0),
    ("pelvane", "pad_cap", "Capacitance of each RF pad at 2.44 GHz", 1),
    ("pelvane", "esd_gate_v", "M1's peak gate voltage, 1 kV HBM, worst of 12 cases", 2),
    ("pelvane", "esd_clamp", "Bench rail clamp alone under 1 kV HBM", 3),
    ("pelvane", "k_dm_package", "K, differential, to 20 GHz, 2 nH wires", 0),
    ("pelvane", "delta_dm_package", "abs(delta), differential, to 20 GHz, 2 nH wires", 3),
    ("pelvane", "k_cm_package", "K, common mode, to 20 GHz, 2 nH wires", 3),
    ("pelvane", "delta_cm_package", "abs(delta), common mode, to 20 GHz, 2 nH wires", 3),
    ("pelvane_core", "cn_ratio", "Stage 1's Cn over its Cgd", 2),
    ("pelvane_core", "cn2_ratio", "Stage 2's Cn over its Cgd", 2),
]


def read_values(path):
    """Row -> corner -> list of (value, unit) from a sign-off values.csv, mismatch samples of a
    corner ("tt_027C_1v80 sample 3") and a row's conditions ("tt_027C_1v80 wire=2n") under
    their corner."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no figures; run signoff run on its configuration first")
    values = {}
    with path.open() as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise MeasurementError(f"{path}: not a values table")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise MeasurementError(f"{path}: row {line['row']} has no number: {line['value']!r}")
            corner = line["where"].split()[0] if line["where"] else ""
            values.setdefault(line["row"], {}).setdefault(corner, []).append((value, line["unit"]))
    if not values:
        raise MeasurementError(f"{path}: no rows")
    return values


def limits():
    """Row -> limit text and the sense of its worst value, from the locked limits and the
    configuration."""
    found = {}
    for path in ("signoff/pelvane.limits.toml", "signoff/pelvane.toml", "signoff/pelvane_core.toml",
                 "signoff/pelvane_schematic.toml"):
        with open(ROOT / path, "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                bounds = []
                if "min" in spec:
                    bounds.append(f"at least {spec['min']:g}")
                if "max" in spec:
                    bounds.append(f"at most {spec['max']:g}")
                text = " and ".join(bounds) + f" {spec.get('unit', '')}".rstrip()
                sense = None if len(bounds) != 1 else ("min" if "min" in spec else "max")
                found[spec["name"]] = (text + (" (stretch)" if spec.get("stretch") else ""), sense)
    return found


def table(runs, bounds, corners):
    lines = ["| figure | limit | " + " | ".join(corners) + " |", "|---" * (len(corners) + 2) + "|"]
    for config, row, label, digits in ROWS:
        found = runs[config].get(row)
        if found is None:
            raise MeasurementError(f"the {config} run has no row {row}")
        limit, sense = bounds.get(row, ("", None))
        cells = []
        for corner in corners:
            if corner not in found:
                cells.append("")
                continue
            entries = found[corner]
            if len(entries) > 1 and sense is None:
                raise MeasurementError(f"row {row} has {len(entries)} values at {corner} "
                                       "and no single limit to pick the worst by")
            _, worst = measure.pick_worst({index: value for index, (value, _) in
                                           enumerate(entries)}, sense or "max")
            cells.append(f"{worst:.{digits}f}")
        unit = next(iter(found.values()))[0][1]
        label = f"{label} ({unit})" if unit else label
        lines.append(f"| {label} | {limit} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv=None):
    try:
        runs = {config: read_values(path) for config, path in RUNS.items()}
        record("results", table(runs, limits(), cncorners.corners("signoff/pelvane.toml")), DATASHEET)
    except (MeasurementError, OSError) as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
