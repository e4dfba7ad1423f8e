# Cn of the drawn pairs

import argparse
import re
import subprocess
import sys
from pathlib import Path

from pelvane import measure, netlist, neutralize
from pelvane.measure import MeasurementError

F0 = 2.44e9
ROOT = Path(__file__).resolve().parent.parent
CORE = "pelvane_core"
PORTS = ["gp", "gn", "d1p", "d1n", "d2p", "d2n"]

# Cn MIMs by their plates: top on a gate, bottom on the opposite drain
PLATES = {
    "cn1a": ("gn", "d1p"),
    "cn1b": ("gp", "d1n"),
    "cn2a": ("d1n", "d2p"),
    "cn2b": ("d1p", "d2n"),
}

# pairs by the ports of the 6-port: gate P, gate N, drain P, drain N
PAIRS = {"1": [0, 1, 2, 3], "2": [2, 3, 4, 5]}

# largest difference between the plates of one pair
PLATE_MISMATCH = 0.01

DECK = """Pelvane core pairs without Cn
.include {header}
.include {core}
.include {root}/cells/pelvane_coils.spice
.include {root}/cells/pelvane_bias.spice

* supply, bias and coils
VDD VDD 0 {{vdd}}
VPD PD 0 0
Xbias PD IB1 IB2 IB3 VDD 0 pelvane_bias
XM4rd IB3 IB3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcoils 0 0 0 0 S1P S1N D2P D2N VDD 0 pelvane_coils

* core with its stage-1 drains brought out
Xcore GP GN S1P S1N D2P D2N IB1 IB2 VDD 0 D1P D1N {cell}

* lone plates of the Cn MIMs, for their value at this corner
{plates}

* ports through bias tees
{ports}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
{echo}
sp lin 61 2.14e9 2.74e9
wrdata {stem}_sp.txt {vectors}
.endc
.end
"""


def mim_lines(text):
    """Logical lines of a netlist with the physical line numbers that make each one up."""
    lines, numbers = [], []
    for number, raw in enumerate(text.splitlines()):
        stripped = raw.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
            numbers[-1].append(number)
        else:
            lines.append(stripped)
            numbers.append([number])
    return lines, numbers


def cell_elements(lines, cell):
    """The index of the cell's .subckt line, or None, and the index and fields of each element
    line inside that subcircuit."""
    header, elements, inside = None, [], False
    for index, line in enumerate(lines):
        fields = line.split("$")[0].split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == cell:
            header, inside = index, True
        elif keyword == ".ends":
            inside = False
        elif inside and not keyword.startswith("."):
            elements.append((index, fields))
    return header, elements


def take_out_cn(text, cell=CORE, drains=True):
    """The netlist without its Cn MIMs, with D1P and D1N as two more ports of the cell
    where drains is set, and the size of each Cn plate found, by its nets."""
    lines, numbers = mim_lines(text)
    physical = text.splitlines()
    found = {name: [] for name in PLATES}
    drop = set()
    header, elements = cell_elements(lines, cell)
    for index, fields in elements:
        if not fields[0].lower().startswith("x"):
            continue
        line = lines[index]
        element = netlist.instance(fields)
        if element is None or "cap_mim" not in element.model:
            continue
        for name, (top, bottom) in PLATES.items():
            if element.nets[:2] == [top, bottom]:
                sizes = dict(re.findall(r"\b([wl])=([^\s]+)", line.lower()))
                if set(sizes) != {"w", "l"}:
                    raise MeasurementError(f"Cn MIM without w and l: {line}")
                found[name].append((neutralize.parse_value(sizes["w"]),
                                    neutralize.parse_value(sizes["l"])))
                drop.update(numbers[index])
    if header is None:
        raise MeasurementError(f"no subcircuit {cell} in the netlist")
    missing = [name for name, plates in found.items() if not plates]
    if missing:
        raise MeasurementError(f"no Cn MIM found on the nets of {', '.join(missing)}")

    # add the stage-1 drains to the ports
    first = numbers[header][-1]
    kept = [line for number, line in enumerate(physical) if number not in drop]
    if drains:
        shift = sum(1 for number in drop if number < first)
        kept[first - shift] += " D1P D1N"
    return "\n".join(kept) + "\n", found


def take_out_plates(text, cell=CORE):
    """The netlist without the extracted coupling between the two plate nets of each Cn,
    and that coupling by Cn."""
    lines, numbers = mim_lines(text)
    physical = text.splitlines()
    couplings = {name: [] for name in PLATES}
    drop = set()
    header, elements = cell_elements(lines, cell)
    for index, fields in elements:
        if not fields[0].lower().startswith("c"):
            continue
        line = lines[index]
        element = netlist.instance(fields)
        for name, plates in PLATES.items():
            if sorted(element.nets) != sorted(plates):
                continue
            if len(fields) < 4 or "=" in fields[3]:
                raise MeasurementError(
                    f"coupling between the plates of {name} without a value: {line}")
            couplings[name].append(neutralize.parse_value(fields[3]))
            drop.update(numbers[index])
    if header is None:
        raise MeasurementError(f"no subcircuit {cell} in the netlist")

    # fail on a Cn with no coupling, since Magic always extracts one across the plates
    missing = [f"{name} ({', '.join(PLATES[name])})" for name, values in couplings.items()
               if not values]
    if missing:
        raise MeasurementError(f"no coupling between the plate nets of {'; '.join(missing)}")
    totals = {name: sum(values) for name, values in couplings.items()}
    for name, total in totals.items():
        if total <= 0:
            raise MeasurementError(f"coupling between the plates of {name} is {total:g} F")

    kept = [line for number, line in enumerate(physical) if number not in drop]
    return "\n".join(kept) + "\n", totals


def write_deck(folder, header, core, found, vdd, stem="core"):
    plates, echo = [], []
    for name, sizes in found.items():
        for index, (width, length) in enumerate(sizes):
            node = f"ref_{name}_{index}"
            plates.append(f"X{node} {node} 0 sky130_fd_pr__cap_mim_m3_1 w={width:g} l={length:g}")
            plates.append(f"V{node} {node} 0 0")
            echo.append(f"let plate = @c.x{node}.c1[capacitance]*1e15")
            echo.append(f'echo "plate_{name}_{index}_ff = $&plate"')
    ports = []
    for index, net in enumerate(PORTS, 1):
        ports.append(f"VP{index} P{index} 0 dc 0 ac {1 if index == 1 else 0} portnum {index} z0 50")
        ports.append(f"CT{index} P{index} {net.upper()} 1n")
    vectors = " ".join(f"S_{i}_{j}" for i in range(1, 7) for j in range(1, 7))
    deck = DECK.format(header=header, core=core, root=ROOT, cell=CORE, plates="\n".join(plates),
                       ports="\n".join(ports), echo="\n".join(echo), stem=stem, vectors=vectors)
    path = folder / f"{stem}.sp"
    path.write_text(deck.replace("{vdd}", f"{vdd:g}"))
    return path


def simulate(folder, deck):
    print(f"simulating {deck.name}", flush=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / deck.with_suffix(".log").name).write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if re.match(r"^\s*error", line, re.I)]
    if result.returncode != 0 or errors:
        raise MeasurementError(f"ngspice failed on {deck}: {errors[:3] or result.returncode}")
    return result.stdout


def plate_values(log, found):
    values = {}
    for name, sizes in found.items():
        total = 0.0
        for index in range(len(sizes)):
            match = re.search(rf"^plate_{name}_{index}_ff = (\S+)", log, re.M)
            if not match:
                raise MeasurementError(f"no plate value of {name} in the log")
            total += float(match.group(1)) * 1e-15
        values[name] = total
    return values


def pair_files(folder, stem="core", suffix=""):
    """4-port Touchstone files of both pairs, from the Y-matrix of the 6-port."""
    freq, s = measure.s_from_wrdata(measure.read_wrdata(folder / f"{stem}_sp.txt"), ports=6)
    y = measure.s_to_y(s)
    files = {}
    for pair, ports in PAIRS.items():
        block = y[:, ports][:, :, ports]
        files[pair] = measure.write_touchstone(folder / f"pair{pair}{suffix}.s4p", freq, measure.y_to_s(block))
    return files


def report(plates, couplings, files, bare_files, out):
    """Figures of both pairs: Cn/Cgd with the plate coupling left in the wiring, and
    with it counted in Cn and taken out of the pair."""
    for pair in PAIRS:
        side_a, side_b = plates[f"cn{pair}a"], plates[f"cn{pair}b"]
        if abs(side_a - side_b) > PLATE_MISMATCH * max(side_a, side_b):
            raise MeasurementError(
                f"Cn{pair} plates differ: {side_a * 1e15:.2f} and {side_b * 1e15:.2f} fF")
        cn = (side_a + side_b) / 2
        corner = neutralize.analyze_corner(f"pair{pair}", files[pair], F0, cn, 1.0,
                                           bottom_fraction=0.0, bottom_side="drain")
        print(f"cn{pair}_ff = {cn * 1e15:.4g}", file=out)
        print(f"cgd{pair}_ff = {corner.cgd * 1e15:.4g}", file=out)
        print(f"cn{pair}_cancel_ff = {corner.cn_cancel * 1e15:.4g}", file=out)
        print(f"cn{pair}_over_cgd = {corner.ratio:.4g}", file=out)
        print(f"k{pair} = {corner.k:.4g}", file=out)
        print(f"gmax{pair}_db = {corner.gmax_db:.4g}", file=out)

        # count the mean coupling of both sides, which is what the differential mode sees
        coupling_a, coupling_b = couplings[f"cn{pair}a"], couplings[f"cn{pair}b"]
        plate = (coupling_a + coupling_b) / 2
        bare = neutralize.analyze_corner(f"pair{pair}_without_plate", bare_files[pair], F0,
                                         cn + plate, 1.0, bottom_fraction=0.0, bottom_side="drain")
        print(f"cn{pair}a_plate_ff = {coupling_a * 1e15:.4g}", file=out)
        print(f"cn{pair}b_plate_ff = {coupling_b * 1e15:.4g}", file=out)
        print(f"cn{pair}_with_plate_ff = {bare.cn * 1e15:.4g}", file=out)
        print(f"cgd{pair}_without_plate_ff = {bare.cgd * 1e15:.4g}", file=out)
        print(f"cn{pair}_with_plate_over_cgd = {bare.ratio:.4g}", file=out)


def main(argv=None, out=None):
    out = out or sys.stdout
    parser = argparse.ArgumentParser(
        prog="python3 -m pelvane.corecn",
        description="Cn over Cgd of both pairs of the drawn core, Cn taken out by its nets, "
                    "without and with the coupling between its plate nets counted in Cn.")
    parser.parse_args(argv)
    try:
        folder, header, source, vdd = netlist.command_run(supply=True)

        # take out the Cn MIMs, then the coupling between their plate nets too
        text, found = take_out_cn(source.read_text())
        bare_text, couplings = take_out_plates(text)
        core = folder / "core_without_cn.spice"
        core.write_text(text)
        bare_core = folder / "core_without_plate.spice"
        bare_core.write_text(bare_text)

        # simulate the pairs with the coupling and without it
        log = simulate(folder, write_deck(folder, header, core, found, vdd))
        simulate(folder, write_deck(folder, header, bare_core, found, vdd,
                                    stem="core_without_plate"))

        report(plate_values(log, found), couplings, pair_files(folder),
               pair_files(folder, "core_without_plate", "_without_plate"), out)
    except MeasurementError as error:
        print(f"corecn: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
