# Pelvane model fit and agreement

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from pelvane import measure, netlist, neutralize, post
from pelvane.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "pelvane.va"
NMOS = "sky130_fd_pr__nfet_01v8"

# devices of the P half, by cell instance and name in the schematic
DEVICES = {
    "m1": ("xcore", "xm1a"),
    "m2": ("xcore", "xm2a"),
    "mt": ("xcore", "xm2ta"),
    "m3": ("xbuffer", "xm3a"),
    "m4": ("xbuffer", "xm4a"),
}
MOS_FIGURES = ["id", "gm", "gds", "gmbs", "cgs", "cgd", "cgb", "cdb",
               "csb", "capbd", "capbs", "cgso", "cgdo", "cgbo"]

# passives of the P half: model name, then the elements whose value it is
COILS = {"lg": "l.xdut.xcoils.lga", "rlg": "r.xdut.xcoils.rlga",
         "ls": "l.xdut.xcoils.lsa", "rls": "r.xdut.xcoils.rlsa",
         "ld": "l.xdut.xcoils.lda", "rld": "r.xdut.xcoils.rlda"}
FIXED = {"cpad": ["c.xdut.xmatch.cpada", "c.xdut.xmatch.cbpa"],
         "cgx": ["c.xdut.xmatch.cw_gxp"],
         "rg": ["r.xdut.xmatch.rga"],
         "cout": ["c.xdut.xbuffer.cw_outp"]}
MIMS = {"cb": "xdut.xmatch.xcba", "cn1": "xdut.xcore.xcn1a", "cn2": "xdut.xcore.xcn2a"}
KIT_RESISTORS = {"r1": ["xdut.xcore.xr1a1", "xdut.xcore.xr1a2"], "rb": ["xdut.xcore.xrba"],
                 "rdeg": ["xdut.xcore.xrdeg"], "rts": ["xdut.xcore.xrtsa"],
                 "rq": ["xdut.xcore.xrqa"]}

# own capacitance of kit resistors, by the model net that the end sits on
RESISTOR_ENDS = {"d1": ["xdut.xcore.xr1a1.xc1", "xdut.xcore.xr1a2.xc1"],
                 "d2": ["xdut.xcore.xrqa.xc1"],
                 "s2": ["xdut.xcore.xrdeg.xc0"],
                 "t2": ["xdut.xcore.xrtsa.xc0"],
                 "g": ["xdut.xcore.xrba.xc1"]}

# core nets of the model, by half
SIGNAL_NETS = ["g", "s1", "d1", "s2", "t2", "d2"]

# wiring the model carries; any other coupling goes to AC ground at both ends
WIRING = ["c_g", "c_s1", "c_d1", "c_s2", "c_t2", "c_d2",
          "c_g_s1", "c_g_d1", "c_s1_d1", "c_d1_s2", "c_d1_d2", "c_s2_d2", "c_s2_t2",
          "c_g_gx", "c_s1_s1x", "c_d1_d1x", "c_s2_s2x", "c_d2_d2x",
          "c_g_s1x", "c_g_d1x", "c_s1_d1x", "c_d1_s2x", "c_d1_d2x", "c_s2_d2x"]

# largest difference of a device's current alone and in the amplifier
CURRENT_MATCH = 1e-3

POWERS = [-40, -30, -26, -24, -22, -20, -18, -16, -14, -12, -10, -8]

CIRCUIT = """{title}
.include {header}
{body}

* supply on the board, through the package; power-down off
VDD VDDB 0 {vdd:g}
Xpackage VDDB 0 VDD VSS VSS1 pelvane_package
VPD PD VSS 0

* 100-ohm differential source
{source}

* amplifier and mixer-input model, on the chip's ground
{dut} RFINP RFINN OUTP OUTN PD VDD VSS VSS1 {cell}
RMP OUTP VSS 2k noisy=0
CMP OUTP VSS 100f
RMN OUTN VSS 2k noisy=0
CMN OUTN VSS 100f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{load}
{analyses}
.endc
.end
"""

# gain over half the source voltage, as the ac bench gives it
SMALL_SIGNAL = """ac lin 1 2.44e9 2.44e9
let gain = db((v(outp) - v(outn))/0.5)
echo "gain_db = $&gain"
noise v(outp,outn) VS lin 1 2.44e9 2.44e9 1
setplot noise1
let inoise = inoise_spectrum
echo "inoise = $&inoise"
"""

LARGE_SIGNAL = """save v(outp) v(outn) v(sp) v(sn) i(VDD) v(VDDB)
let index = 0
foreach pin {powers}
  alterparam pin_dbm = $pin
  reset
  tran 2p 10n 0 5p
  let vout = v(outp) - v(outn)
  let vsrc = v(sp) - v(sn)
  let psupply = -v(VDDB)*i(VDD)
  set file = p1db_{{$&index}}.txt
  wrdata $file vout vsrc psupply
  let index = index + 1
  destroy
end
"""

# two tones of equal available power a side, as the iip3 bench has them
TWO_TONE_SOURCE = """.param pin_dbm=-40
.param vtone={sqrt(8*100*1e-3*pow(10, pin_dbm/10))}
VSP1 SP1 0 dc 0 sin(0 {vtone/2} 2.44e9)
VSP2 SP SP1 dc 0 sin(0 {vtone/2} 2.45e9)
VSN1 SN1 0 dc 0 sin(0 {-vtone/2} 2.44e9)
VSN2 SN SN1 dc 0 sin(0 {-vtone/2} 2.45e9)
RSP SP RFINP 50
RSN SN RFINN 50"""

TWO_TONES = """save v(outp) v(outn) v(sp) v(sn)
let index = 0
foreach pin {powers}
  alterparam pin_dbm = $pin
  reset
  tran 2p 120n 19n 5p
  let vout = v(outp) - v(outn)
  let vsrc = v(sp) - v(sn)
  set file = iip3_{{$&index}}.txt
  wrdata $file vout vsrc
  let index = index + 1
  destroy
end
"""

# powers of one tone for the intercept, on the slopes of 1 and 3 as in the iip3 bench
TONE_POWERS = [-40, -34]

# sources as the noise bench has them: noiseless, the source's noise at 290 K added after
NOISELESS_SOURCE = """VS SP SN dc 0 ac 1
RSP SP RFINP 50 noisy=0
RSN SN RFINN 50 noisy=0
RREF SN 0 1g noisy=0"""

# sources as the p1db bench has them: one to ground a side, so that the common mode is held
TONE_SOURCE = """.param pin_dbm=-40
.param vpeak={sqrt(8*100*1e-3*pow(10, pin_dbm/10))}
VSP SP 0 dc 0 sin(0 {vpeak/2} 2.44e9)
VSN SN 0 dc 0 sin(0 {-vpeak/2} 2.44e9)
RSP SP RFINP 50
RSN SN RFINN 50"""

DEVICE_DECK = """{name} drain noise at its operating point
.include {header}
XM D G 0 B {model} {sizes}
VG G 0 {vgs:.9g} ac 1
VB B 0 {vbs:.9g}
VD DX 0 {vds:.9g}
VSENSE D DX 0
HSENSE SENSE 0 VSENSE 1

.control
set num_threads=1
op
let id = @m.xm.m{model}[id]
echo "id = $&id"
noise v(sense) VG lin 1 2.44e9 2.44e9 1
setplot noise1
let sid = onoise_spectrum^2
echo "sid = $&sid"
.endc
.end
"""


# netlists

def cell_pattern(cell):
    return re.compile(rf"^\.subckt\s+{re.escape(cell)}\b.*?^\.ends\b[^\n]*\n?", re.S | re.M | re.I)


def cell_text(text, cell, where="the netlist"):
    """One subcircuit of a netlist, .subckt to .ends."""
    match = cell_pattern(cell).search(text)
    if not match:
        raise MeasurementError(f"no subcircuit {cell} in {where}")
    return match.group(0)


def replace_cell(text, cell, replacement):
    """The netlist with the subcircuit cell swapped for replacement's."""
    cell_text(text, cell)
    new = cell_text(replacement, cell, "its schematic")
    return cell_pattern(cell).sub(lambda match: new, text, count=1)


def cell_lines(text, cell):
    """Logical lines of one subcircuit."""
    lines, inside, found = [], False, False
    for line in netlist.logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == cell
            found = found or inside
        elif keyword == ".ends":
            inside = False
        elif inside:
            lines.append(line)
    if not found:
        raise MeasurementError(f"no subcircuit {cell} in the netlist")
    return lines


def split_net(net):
    """Model net and half of a core net, or None for an AC ground."""
    if len(net) > 1 and net[-1] in "pn" and net[:-1] in SIGNAL_NETS:
        return net[:-1], net[-1]
    return None


def wiring(text, cell="pelvane_core"):
    """Capacitance of each wiring class of the model, one half's share, from the plain
    capacitors of a cell; couplings the model has no place for go to ground at both ends.
    Returns the classes and the capacitance so lumped."""
    values = {name: 0.0 for name in WIRING}
    lumped = 0.0
    for line in cell_lines(text, cell):
        fields = line.split()
        if fields[0][0].lower() != "c":
            continue
        if len(fields) < 4:
            raise MeasurementError(f"capacitor without two nets and a value: {line}")
        value = neutralize.parse_value(fields[3])
        if not value > 0:
            raise MeasurementError(f"capacitor with no positive value: {line}")
        ends = [split_net(net.lower()) for net in fields[1:3]]
        if ends[0] is None and ends[1] is None:
            continue
        if ends[0] is None or ends[1] is None:
            net = (ends[0] or ends[1])[0]
            values[f"c_{net}"] += value / 2
            continue
        (net_a, half_a), (net_b, half_b) = sorted(ends, key=lambda end: SIGNAL_NETS.index(end[0]))
        if half_a == half_b:
            name = f"c_{net_a}_{net_b}" if net_a != net_b else None
            share = value / 2
        elif net_a == net_b:
            name, share = f"c_{net_a}_{net_a}x", value
        else:
            name, share = f"c_{net_a}_{net_b}x", value / 2
        if name in values:
            values[name] += share
        else:
            values[f"c_{net_a}"] += share
            values[f"c_{net_b}"] += share
            lumped += value
    return values, lumped


# simulation

def simulate(folder, deck, name):
    """Run a deck in folder; its log's figures as name -> value."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    print(f"simulating {path.name}", flush=True)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"^\s*error", line, re.I)]
    if result.returncode != 0 or errors:
        raise MeasurementError(f"ngspice failed on {path}: {errors[:3] or result.returncode}")
    return post.figures(log)


def need(values, names, where):
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasurementError(f"{where} gave no {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(values[name])]
    if bad:
        raise MeasurementError(f"{where} gave a value that is not finite: {', '.join(bad)}")
    return [values[name] for name in names]


def echo(key, expression):
    return f"let value = {expression}\necho \"{key} = $&value\""


def terminal_nodes(schematic, deck):
    """Simulator nodes of the drain, gate, source and body of each device."""
    circuit = netlist.Netlist([])
    circuit.read(schematic, "schematic")
    circuit.read(deck, "deck")
    nodes = {}
    for name, (block, device) in DEVICES.items():
        _, element, where = circuit.resolve(["xdut", block, device])
        nodes[name] = [circuit.node(where, net) for net in element.nets[:4]]
    return nodes


def operating_point_deck(header, body, vdd, nodes=None):
    lines = []
    for name, (block, device) in DEVICES.items():
        for terminal, node in zip("dgsb", (nodes or {}).get(name, [])):
            lines.append(echo(f"{name}.v{terminal}", "0" if node == "0" else f"v({node})"))
        for figure in MOS_FIGURES:
            lines.append(echo(f"{name}.{figure}", f"@m.xdut.{block}.{device}.m{NMOS}[{figure}]"))
    for name, element in COILS.items():
        quantity = "inductance" if element.startswith("l.") else "resistance"
        lines.append(echo(name, f"@{element}[{quantity}]"))
    for name, elements in FIXED.items():
        for index, element in enumerate(elements):
            quantity = "capacitance" if element.startswith("c.") else "resistance"
            lines.append(echo(f"{name}.{index}", f"@{element}[{quantity}]"))
    for name, path in MIMS.items():
        lines.append(echo(name, f"@c.{path}.c1[capacitance]"))
    for name, paths in KIT_RESISTORS.items():
        for index, path in enumerate(paths):
            lines.append(echo(f"{name}.{index}.head", f"@r.{path}.rhead[resistance]"))
            lines.append(echo(f"{name}.{index}.body", f"@r.{path}.rbody[resistance]"))
    for net, paths in RESISTOR_ENDS.items():
        for index, path in enumerate(paths):
            lines.append(echo(f"end_{net}.{index}", f"@c.{path}.c0[capacitance]"))
    analyses = "op\n" + "\n".join(lines)
    return CIRCUIT.format(title="Pelvane operating point of the schematic", header=header,
                          body=body, vdd=vdd, source=NOISELESS_SOURCE, dut="Xdut", cell="pelvane", load="",
                          analyses=analyses)


def device_line(schematic, block, device):
    """Sizes of a schematic device, as written in its cell."""
    cell = {"xcore": "pelvane_core", "xbuffer": "pelvane_buffer"}[block]
    for line in cell_lines(schematic, cell):
        fields = line.split()
        if fields[0].lower() == device:
            if fields[5].lower() != NMOS:
                raise MeasurementError(f"{device} of {cell} is no {NMOS}")
            return " ".join(fields[6:])
    raise MeasurementError(f"no device {device} in {cell}")


def device_noise(folder, header, schematic, point):
    """Drain noise current density of each device alone at its operating point, A2/Hz."""
    densities = {}
    for name, (block, device) in DEVICES.items():
        drain, gate, source, body, current = need(
            point, [f"{name}.{figure}" for figure in ("vd", "vg", "vs", "vb", "id")],
            "the operating point")
        deck = DEVICE_DECK.format(name=name, header=header, model=NMOS,
                                  sizes=device_line(schematic, block, device),
                                  vgs=gate - source, vds=drain - source, vbs=body - source)
        (folder / name).mkdir(exist_ok=True)
        result = simulate(folder / name, deck, "device")
        alone, density = need(result, ["id", "sid"], f"the {name} noise run")
        if abs(alone - current) > CURRENT_MATCH * abs(current):
            raise MeasurementError(
                f"{name} alone draws {alone * 1e3:.4g} mA, {current * 1e3:.4g} mA in the amplifier")
        if not density > 0:
            raise MeasurementError(f"{name} alone makes no noise")
        densities[name] = density
    return densities


# parameters

def mos_parameters(point, name, suffix):
    """gm, gds, gmb, current and terminal capacitances of one device from its operating point.
    The simulator gives the intrinsic charge derivatives, negative off the diagonal, and the
    overlap capacitances apart."""
    (current, gm, gds, gmbs, cgs, cgd, cgb, cdb, csb, capbd, capbs, cgso, cgdo,
     cgbo) = need(point, [f"{name}.{figure}" for figure in
                          ("id", "gm", "gds", "gmbs", "cgs", "cgd", "cgb", "cdb", "csb", "capbd",
                           "capbs", "cgso", "cgdo", "cgbo")], "the operating point")
    values = {f"id{suffix}": current, f"gm{suffix}": gm, f"gds{suffix}": gds,
              f"gmb{suffix}": gmbs,
              f"cgs{suffix}": cgso - cgs, f"cgd{suffix}": cgdo - cgd, f"cgb{suffix}": cgbo - cgb,
              f"cdb{suffix}": capbd - cdb, f"csb{suffix}": capbs - csb}
    for key, value in values.items():
        if key.startswith(("id", "gm")) and not value > 0:
            raise MeasurementError(f"{name}: {key} = {value:.4g}, expected above zero")
        if value < 0:
            raise MeasurementError(f"{name}: {key} = {value:.4g} is negative")
    return values


def parameters(point, densities, wires):
    """Model parameters at one corner."""
    values = {}
    for name, suffix in (("m1", "1"), ("m2", "2"), ("m3", "3")):
        values.update(mos_parameters(point, name, suffix))

    # follower: drain at AC ground, so its gate-bulk capacitance joins Cgd
    values["cgd3"] += values.pop("cgb3")
    values.pop("cdb3")

    # tail: drain on S2, gate at AC ground, source on T2
    tail = mos_parameters(point, "mt", "t")
    values.update(gmt=tail["gmt"], gdst=tail["gdst"], gmbt=tail["gmbt"],
                  cdt=tail["cgdt"] + tail["cdbt"], cst=tail["cgst"] + tail["csbt"])
    sink = mos_parameters(point, "m4", "4")
    values.update(gds4=sink["gds4"], cd4=sink["cgd4"] + sink["cdb4"])
    for name, suffix in (("m1", "1"), ("m2", "2"), ("mt", "t"), ("m3", "3"), ("m4", "4")):
        values[f"sid{suffix}"] = densities[name]

    # passives
    for name in COILS:
        values[name], = need(point, [name], "the operating point")
    for name, elements in FIXED.items():
        values[name] = sum(need(point, [f"{name}.{index}" for index in range(len(elements))],
                                "the operating point"))
    for name in MIMS:
        values[name], = need(point, [name], "the operating point")
    for name, paths in KIT_RESISTORS.items():
        strips = [sum(need(point, [f"{name}.{index}.head", f"{name}.{index}.body"],
                           "the operating point")) for index in range(len(paths))]
        values[name] = 1 / sum(1 / strip for strip in strips)

    # wiring, with the resistors' own capacitance on their nets
    values.update(wires)
    for net, paths in RESISTOR_ENDS.items():
        for index in range(len(paths)):
            values[f"c_{net}"] += need(point, [f"end_{net}.{index}"], "the operating point")[0]

    for key, value in values.items():
        if not (math.isfinite(value) and value >= 0):
            raise MeasurementError(f"model parameter {key} = {value}")
    return values


def model_card(values):
    words = [f"{key}={value:.6g}" for key, value in sorted(values.items())]
    lines = [".model pelvane_model pelvane"]
    for start in range(0, len(words), 6):
        lines.append("+ " + " ".join(words[start:start + 6]))
    return "\n".join(lines)


# runs

def compile_model(folder):
    target = Path(folder) / "pelvane.osdi"
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)],
                            capture_output=True, text=True, env={**os.environ, "NO_COLOR": "1"})
    if result.returncode != 0 or not target.is_file():
        raise MeasurementError(f"openvaf failed on {SOURCE}: {result.stderr.strip()[-400:]}")
    return target


def amplifier_runs(folder, header, body, vdd, dut, cell, load, linearity, intercept=False):
    """Gain and NF at 2.44 GHz, input P1dB and, if asked, input IP3 of one form of the
    amplifier."""
    folder.mkdir(parents=True, exist_ok=True)
    small = CIRCUIT.format(title=f"Pelvane {cell} at 2.44 GHz", header=header, body=body,
                           vdd=vdd, source=NOISELESS_SOURCE, dut=dut, cell=cell, load=load,
                           analyses=SMALL_SIGNAL)
    gain, inoise = need(simulate(folder, small, "small_signal"), ["gain_db", "inoise"],
                        f"the {cell} small-signal run")
    if not inoise > 0:
        raise MeasurementError(f"the {cell} run makes no noise")
    result = {"gain_db": gain, "nf_db": float(measure.added_noise_figure_db(inoise))}
    runs = []
    if linearity:
        runs.append(("compression", TONE_SOURCE, LARGE_SIGNAL, POWERS, post.post_p1db, "ip1db_dbm"))
    if intercept:
        runs.append(("two_tones", TWO_TONE_SOURCE, TWO_TONES, TONE_POWERS, post.post_iip3,
                     "iip3_dbm"))
    for name, source, analyses, powers, measure_run, figure in runs:
        deck = CIRCUIT.format(title=f"Pelvane {cell} {name}", header=header, body=body, vdd=vdd,
                              source=source, dut=dut, cell=cell, load=load,
                              analyses=analyses.format(powers=" ".join(map(str, powers))))
        simulate(folder, deck, name)
        result[figure], = need(post.post_figures(measure_run, folder), [figure],
                               f"the {cell} {name} run")
    return result


def run(folder, header, netlist_path, vdd, drop=(), linearity=True, intercept=False,
        out=sys.stdout):
    folder = Path(folder)
    simulated = Path(netlist_path).read_text()
    schematic = replace_cell(simulated, "pelvane_core",
                             (ROOT / "cells" / "pelvane_core.spice").read_text())
    top = (ROOT / "cells" / "pelvane.spice").read_text()

    # fit the parameters: operating point of the schematic, devices alone, extracted wiring
    (folder / "schematic.spice").write_text(schematic + "\n" + top)
    nodes = terminal_nodes(schematic + "\n" + top, operating_point_deck(header, "", vdd))
    point = simulate(folder, operating_point_deck(header, ".include schematic.spice", vdd, nodes),
                     "operating_point")
    densities = device_noise(folder, header, schematic, point)
    wires, lumped = wiring(simulated)
    values = parameters(point, densities, wires)
    for name in [term for name in drop for term in (WIRING if name == "wiring" else [name])]:
        if name not in values:
            raise MeasurementError(f"the model has no term {name}")
        values[name] = 0.0
    (folder / "parameters.txt").write_text(
        "\n".join(f"{key} = {value:.6g}" for key, value in sorted(values.items())) + "\n")

    # run the model and the transistors
    osdi = compile_model(folder)
    package = cell_text(simulated, "pelvane_package")
    model = amplifier_runs(folder / "model", header, model_card(values) + "\n" + package, vdd,
                           "Ndut", "pelvane_model", f"pre_osdi {osdi}", linearity, intercept)
    (folder / "amplifier.spice").write_text(simulated + "\n" + top)
    transistors = amplifier_runs(folder / "transistors", header, ".include ../amplifier.spice",
                                 vdd, "Xdut", "pelvane", "", linearity)

    for key, value in model.items():
        print(f"{key.replace('_', '_model_', 1)} = {value:.6g}", file=out)
    for key, value in transistors.items():
        print(f"{key.replace('_', '_transistors_', 1)} = {value:.6g}", file=out)
    print(f"wiring_lumped_ff = {lumped * 1e15:.4g}", file=out)
    print(f"gain_err_db = {abs(model['gain_db'] - transistors['gain_db']):.4g}", file=out)


def main(argv=None, out=None):
    out = out or sys.stdout
    parser = argparse.ArgumentParser(
        prog="python3 -m pelvane.model",
        description="Fit the Verilog-A model at a corner and compare it with the transistors.")
    parser.add_argument("--drop", action="append", default=[],
                        help="run the model with this term at zero (cn2, or wiring for all the wiring)")
    parser.add_argument("--no-linearity", action="store_true",
                        help="leave out the compression runs")
    parser.add_argument("--iip3", action="store_true",
                        help="add a two-tone run of the model for its input IP3")
    args = parser.parse_args(argv)
    try:
        folder, header, source, vdd = netlist.command_run(supply=True)
        run(folder, header, source, vdd, args.drop, not args.no_linearity, args.iip3, out)
    except (MeasurementError, OSError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
