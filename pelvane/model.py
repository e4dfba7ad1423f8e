# Pelvane model fit and agreement

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pelvane import measure, netlist, neutralize, post, transfer
from pelvane.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "pelvane.va"

# devices of the P half by cell and nets: drain, gate, source
DEVICES = {
    "m1": ("pelvane_core", "d1p", "gp", "s1p"),
    "m2": ("pelvane_core", "d2p", "d1p", "s2p"),
    "mt": ("pelvane_core", "s2p", "b2", "t2p"),
    "m3": ("pelvane_buffer", "vddf", "d2p", "outp"),
    "m4": ("pelvane_buffer", "outp", "b3", "vss"),
    "m5": ("pelvane_buffer", "vddf", "pd", "vdd"),
}

# devices whose channel current the model bends, by the suffix of their parameters
COMPRESSED = {"m1": "1", "m2": "2", "m3": "3"}

# resistor networks of the core by the nets at their ends, P half
RESISTORS = {"r1": ("vdd", "d1p"), "rb": ("g1r", "gp"), "rdeg": ("s2p", "s2n"),
             "rts": ("t2p", "vss"), "rq": ("vdd", "d2p"), "rdec": ("dec", "vss")}

# MIMs by cell and plate nets; a name takes every plate on its nets
MIMS = {"cn1": ("pelvane_core", "gn", "d1p"), "cn2": ("pelvane_core", "d1n", "d2p"),
        "cdec": ("pelvane_core", "vdd", "dec"), "cb": ("pelvane_match", "gxp", "padp"),
        "cx": ("pelvane_buffer", "d2p", "d2n"), "cgnd": ("pelvane_match", "vss1", "vss")}

# elements read by name
COILS = {"lg": "l.xdut.xcoils.lga", "rlg": "r.xdut.xcoils.rlga",
         "ls": "l.xdut.xcoils.lsa", "rls": "r.xdut.xcoils.rlsa",
         "ld": "l.xdut.xcoils.lda", "rld": "r.xdut.xcoils.rlda"}
FIXED = {"cgx": "c.xdut.xmatch.cw_gxp", "rg": "r.xdut.xmatch.rga", "cout": "c.xdut.xbuffer.cw_outp"}

# nets outside the core whose capacitors and diodes to a rail the model sums, by cell and
# net, with the parameters for those to VSS and to VDD
SHUNTS = {("pelvane_match", "padp"): ("cpad", "cpad_vdd"),
          ("pelvane_buffer", "d2p"): ("cload", "cload_vdd"),
          ("pelvane_buffer", "vddf"): ("c_vddf", None)}

# parameter for capacitance between VDD and VSS outside the core
ACROSS = "c_vdd"

# core nets of the model, by half
SIGNAL_NETS = ["g", "s1", "d1", "s2", "t2", "d2"]

# nets outside the core that come in halves
HALVED = ["out", "pad", "gx"]

# wiring the model carries; any other coupling goes to AC ground at both ends
WIRING = ["c_g", "c_s1", "c_d1", "c_s2", "c_t2", "c_d2",
          "c_g_s1", "c_g_d1", "c_s1_d1", "c_d1_s2", "c_d1_d2", "c_s2_d2", "c_s2_t2",
          "c_g_gx", "c_s1_s1x", "c_d1_d1x", "c_s2_s2x", "c_d2_d2x",
          "c_g_s1x", "c_g_d1x", "c_s1_d1x", "c_d1_s2x", "c_d1_d2x", "c_s2_d2x"]

# core capacitance between the rails and the decoupling node, by the pair of nets
SUPPLY = {frozenset(("vdd", "vss")): "c_vdd", frozenset(("vdd", "dec")): "cdec",
          frozenset(("dec", "vss")): "c_dec"}

# largest difference of a device's current alone and in the amplifier
CURRENT_MATCH = 1e-3

# frequency at which a device's admittances give its capacitances
LOW_FREQUENCY = 10e6

# least capacitance taken for zero; a device capacitance below it is a swapped sign
CAPACITANCE_FLOOR = -0.1e-15

# points of a transfer sweep
SWEEP_POINTS = 161

# largest misfit of a transfer, as a share of the bias current
FIT_WORST = 0.1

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

DEVICE_DECK = """{name} alone at its operating point
.include {header}
{fingers}
VG G 0 dc {vgs:.9g} ac 0
VD DX 0 dc {vds:.9g} ac 0
VSENSE DX D 0
VS S 0 dc 0 ac 0
VB B 0 dc {vbs:.9g} ac 0
HSENSE SENSE 0 VSENSE 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let id = i(vsense)
echo "id = $&id"
alter @VG[acmag] = 1
noise v(sense) VG lin 1 2.44e9 2.44e9 1
setplot noise1
let sid = onoise_spectrum^2
echo "sid = $&sid"
alter @VG[acmag] = 0
{admittances}
{sweep}
.endc
.end
"""

# current into each terminal of a device alone
TERMINAL_CURRENTS = {"d": "i(vsense)", "g": "-i(vg)", "s": "-i(vs)", "b": "-i(vb)"}
EXCITED = {"g": "VG", "d": "VD", "b": "VB"}

SWEEP = """alter @VD[dc] = {vds:.9g}
alter @VB[dc] = {vbs:.9g}
dc VG {start:.9g} {stop:.9g} {step:.9g}
let current = i(vsense)
wrdata {file} current
"""

# steps of the drain and body voltage at which the transfer is swept again, to check that
# they act as shifts of the gate drive by gds/gm and gmb/gm
FAMILY = {"transfer": (0.0, 0.0), "drain_low": (-0.3, 0.0), "drain_high": (0.3, 0.0),
          "body_low": (0.0, -0.2), "body_high": (0.0, 0.2)}


# netlists

def cell_pattern(cell):
    return re.compile(rf"^\.subckt\s+{re.escape(cell)}\b.*?^\.ends\b[^\n]*\n?", re.S | re.M | re.I)


def cell_text(text, cell, where="the netlist"):
    """One subcircuit of a netlist, .subckt to .ends."""
    match = cell_pattern(cell).search(text)
    if not match:
        raise MeasurementError(f"no subcircuit {cell} in {where}")
    return match.group(0)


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


def plain_capacitors(text, cell="pelvane_core"):
    """Plain capacitors of a cell as (net, net, farads)."""
    found = []
    for line in cell_lines(text, cell):
        fields = line.split()
        if fields[0][0].lower() != "c":
            continue
        if len(fields) < 4:
            raise MeasurementError(f"capacitor without two nets and a value: {line}")
        value = neutralize.parse_value(fields[3])
        if not value > 0:
            raise MeasurementError(f"capacitor with no positive value: {line}")
        found.append((fields[1].lower(), fields[2].lower(), value))
    return found


def split_net(net):
    """Model net and half of a core net, or None for an AC ground."""
    if len(net) > 1 and net[-1] in "pn" and net[:-1] in SIGNAL_NETS:
        return net[:-1], net[-1]
    return None


def twin(net):
    """The net of the other half, or the net itself where it has none."""
    if split_net(net) or net[:-1] in HALVED and net[-1:] in ("p", "n"):
        return net[:-1] + {"p": "n", "n": "p"}[net[-1]]
    return net


def wiring(capacitors):
    """Capacitance of each wiring class of the model, one half's share, and of the supply
    classes, from a core's capacitors given as (net, net, farads); couplings the model has no
    place for go to ground at both ends. Returns the classes and the capacitance so lumped."""
    values = {name: 0.0 for name in WIRING + sorted(set(SUPPLY.values()))}
    lumped = 0.0
    for net_a, net_b, value in capacitors:
        if not (math.isfinite(value) and value >= 0):
            raise MeasurementError(f"capacitor of {value} F between {net_a} and {net_b}")
        ends = [split_net(net) for net in (net_a, net_b)]
        if ends[0] is None and ends[1] is None:
            name = SUPPLY.get(frozenset((net_a, net_b)))
            if name:
                values[name] += value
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


# the amplifier's elements

@dataclass
class Probe:
    """A value read from the simulator: its key in the run's figures, the expression that
    gives it and the nets it sits on."""
    key: str
    expression: str
    nets: tuple = ()


def value_of(kind, name):
    """Simulator expression for the value of a primitive element."""
    quantity = {"r": "resistance", "c": "capacitance", "l": "inductance", "d": "cd"}.get(kind)
    if quantity is None:
        raise MeasurementError(f"{name} is no resistor, capacitor, inductor or diode")
    return f"@{name}[{quantity}]"


class Amplifier:
    """The amplifier as simulated: its netlist, the kit's subcircuits, and the elements and
    devices that the model's parameters come from."""

    def __init__(self, text, header):
        self.circuit = netlist.Netlist([])
        self.circuit.read(text, "amplifier")
        self.kit = netlist.Kit(header)

    def where(self, cell):
        return self.circuit.path_to(cell)

    def node(self, cell, net):
        return self.circuit.node(self.where(cell), net)

    def device(self, cell, drain, gate, source):
        """Fingers of a device as (element, nets in block order), with its cell's path."""
        return self.circuit.fingers(cell, drain, gate, source), self.where(cell)

    def finger_current(self, element, where):
        """Simulator expression for a finger's drain current."""
        devices = [name for name, kind, _ in self.kit.primitives(element, where) if kind == "m"]
        if len(devices) != 1:
            raise MeasurementError(f"{element.name} holds {len(devices)} MOS devices, expected one")
        return f"@{devices[0]}[id]"

    def resistors(self, cell, ends):
        """Resistor primitives of the chains in a cell that end on two nets, each as
        (simulator name, kind, nets)."""
        where = self.where(cell)
        chains = [element for element in self.circuit.cells[cell].instances.values()
                  if netlist.is_resistor(element) and self.circuit.chain_ends(cell, element) == set(ends)]
        if not chains:
            raise MeasurementError(f"no resistor of {cell} between {ends[0]} and {ends[1]}")
        return [(name, kind, nets[:2]) for element in chains
                for name, kind, nets in self.kit.primitives(element, where) if kind == "r"]

    def mims(self, cell, top, bottom):
        """Capacitor primitives of the MIMs of a cell on two plate nets."""
        where = self.where(cell)
        found = [element for element in self.circuit.cells[cell].instances.values()
                 if "cap_mim" in element.model and set(element.nets[:2]) == {top, bottom}]
        if not found:
            raise MeasurementError(f"no MIM of {cell} between {top} and {bottom}")
        return [(name, nets) for element in found
                for name, kind, nets in self.kit.primitives(element, where) if kind == "c"]

    def named(self, name):
        """Check that an element read by name is in the netlist; its instance path."""
        kind, *path = name.split(".")
        _, element, _ = self.circuit.resolve(path)
        if element.name[0] != kind:
            raise MeasurementError(f"{name} is a {element.name[0]} element")
        return tuple(path)

    def elements_outside_core(self):
        """Every element of the cells outside the core, with its cell, path and nodes."""
        found = []
        for instance in self.circuit.cells["pelvane"].instances.values():
            if instance.model not in self.circuit.cells or instance.model == "pelvane_core":
                continue
            where = self.where(instance.model)
            for element in self.circuit.cells[instance.model].instances.values():
                nodes = [self.circuit.node(where, net) for net in element.nets]
                found.append((instance.model, where, element, nodes))
        return found


def is_capacitor(kit, element, where):
    """True for a plain capacitor, and for a kit instance of capacitors and diodes, with or
    without their own series resistance, which the model leaves out."""
    kinds = {kind for _, kind, _ in kit.primitives(element, where)}
    return bool(kinds & {"c", "d"}) and kinds <= {"c", "d", "r"}


def device_probes(amplifier):
    """Terminal voltages and each finger's drain current of every device, and the fingers of
    both halves as claimed paths."""
    found, claimed = [], set()
    for name, (cell, drain, gate, source) in DEVICES.items():
        fingers, where = amplifier.device(cell, drain, gate, source)
        nets = fingers[0][1]
        if any(other != nets for _, other in fingers):
            raise MeasurementError(f"the fingers of {name} sit on different nets")
        for terminal, net in zip("dgsb", nets):
            node = amplifier.circuit.node(where, net)
            found.append(Probe(f"{name}.v{terminal}", "0" if node == "0" else f"v({node})"))
        for index, (element, _) in enumerate(fingers):
            found.append(Probe(f"{name}.id.{index}", amplifier.finger_current(element, where)))
        for half in (fingers, amplifier.circuit.fingers(cell, twin(drain), twin(gate), twin(source))):
            claimed.update(tuple(where + [element.name]) for element, _ in half)
    return found, claimed


def named_probes(amplifier):
    """Values of the elements read by name, and their paths as claimed."""
    found, claimed = [], set()
    for name, element in {**COILS, **FIXED}.items():
        claimed.add(amplifier.named(element))
        found.append(Probe(name, value_of(element[0], element)))
    return found, claimed


def core_probes(amplifier, claimed):
    """Pieces of the core's resistor networks, and the capacitance inside its resistors and
    of its kit capacitors other than the claimed MIMs, each with its nets."""
    found = []
    for name, ends in RESISTORS.items():
        for index, (element, kind, nets) in enumerate(amplifier.resistors("pelvane_core", ends)):
            found.append(Probe(f"{name}.{index}", value_of(kind, element), tuple(nets)))
    where = amplifier.where("pelvane_core")
    index = 0
    for element in amplifier.circuit.cells["pelvane_core"].instances.values():
        kit_capacitor = "__cap_" in element.model and tuple(where + [element.name]) not in claimed
        if element.name[0] == "x" and (netlist.is_resistor(element) or kit_capacitor):
            for primitive, kind, nets in amplifier.kit.primitives(element, where):
                if kind == "c":
                    found.append(Probe(f"inside.{index}", value_of(kind, primitive), tuple(nets[:2])))
                    index += 1
    return found


def mim_probes(amplifier):
    """Plates of the MIMs that the model names, and the MIMs of both halves as claimed."""
    found, claimed = [], set()
    for name, (cell, top, bottom) in MIMS.items():
        for index, (element, nets) in enumerate(amplifier.mims(cell, top, bottom)):
            found.append(Probe(f"{name}.{index}", value_of("c", element), tuple(nets)))
        where = amplifier.where(cell)
        claimed.update(tuple(where + [element.name])
                       for element in amplifier.circuit.cells[cell].instances.values()
                       if "cap_mim" in element.model and set(element.nets[:2]) in
                       ({top, bottom}, {twin(top), twin(bottom)}))
    return found, claimed


def shunt_probes(amplifier, claimed):
    """Capacitors and diodes outside the core from a shunt net to a rail, and across the
    rails, each under its parameter. An element on a shunt net that is neither claimed nor
    such a shunt fails, as the model has no place for it."""
    shunts = {amplifier.node(cell, net): names for (cell, net), names in SHUNTS.items()}
    found, counts = [], {}
    for cell, where, element, nodes in amplifier.elements_outside_core():
        path = tuple(where + [element.name])
        if path in claimed:
            continue
        if set(nodes) == {"vdd", "vss"} and is_capacitor(amplifier.kit, element, where):
            name = ACROSS
        else:
            on_shunt = [node for node in nodes if node in shunts]
            if not on_shunt:
                continue
            node = on_shunt[0]
            others = [other for other in nodes if other != node]
            if not (len(nodes) == 2 and len(others) == 1 and others[0] in ("vss", "vdd")
                    and is_capacitor(amplifier.kit, element, where)):
                raise MeasurementError(f"{'.'.join(path)} on {node} is no capacitor or diode to "
                                       "a rail, and the model has no place for it")
            name = shunts[node][0 if others[0] == "vss" else 1]
            if name is None:
                raise MeasurementError(f"{'.'.join(path)} ties {node} to VDD, and the model has "
                                       "no place for it")
        for primitive, kind, _ in amplifier.kit.primitives(element, where):
            if kind == "r":
                continue
            index = counts.get(name, 0)
            counts[name] = index + 1
            found.append(Probe(f"{name}.{index}", value_of(kind, primitive)))
    return found


def probes(amplifier):
    """Everything that the operating point must give."""
    devices, claimed_devices = device_probes(amplifier)
    named, claimed_names = named_probes(amplifier)
    mims, claimed_mims = mim_probes(amplifier)
    shunts = shunt_probes(amplifier, claimed_devices | claimed_names | claimed_mims)
    return devices + named + core_probes(amplifier, claimed_mims) + mims + shunts


def operating_point_deck(header, vdd, found):
    lines = ["op"]
    for probe in found:
        lines.append(f"let value = {probe.expression}")
        lines.append(f'echo "{probe.key} = $&value"')
    return CIRCUIT.format(title="Pelvane operating point", header=header,
                          body=".include amplifier.spice", vdd=vdd, source=NOISELESS_SOURCE,
                          dut="Xdut", cell="pelvane", load="", analyses="\n".join(lines))


# simulation

def simulate(folder, deck, name):
    """Run a deck in folder; its log's figures as name -> value."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    print(f"simulating {path.parent.name}/{path.name}", flush=True)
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


def grouped(point, name):
    """Values of the figures name.0, name.1 and so on, in order."""
    values = []
    while f"{name}.{len(values)}" in point:
        values.append(point[f"{name}.{len(values)}"])
    return values


# devices alone

def finger_lines(fingers, nets):
    """The fingers' lines with their nets renamed to the terminals of a lone device."""
    drain, gate, source, body = nets
    terminals = {body: "B"}
    terminals.update({drain: "D", gate: "G", source: "S"})
    lines = []
    for element, _ in fingers:
        fields = element.line.split()
        if [field.lower() for field in fields[1:5]] != element.nets[:4]:
            raise MeasurementError(f"cannot rename the nets of {element.line}")
        if any(net not in terminals for net in element.nets[:4]):
            raise MeasurementError(f"{element.name} has a net off the device's terminals")
        lines.append(" ".join([fields[0]] + [terminals[net] for net in element.nets[:4]] + fields[5:]))
    return "\n".join(lines)


def admittance_lines():
    lines = []
    for excited, source in EXCITED.items():
        lines += [f"alter @{source}[acmag] = 1", f"ac lin 1 {LOW_FREQUENCY:g} {LOW_FREQUENCY:g}"]
        for terminal, current in TERMINAL_CURRENTS.items():
            for part in ("real", "imag"):
                lines += [f"let value = {part}({current})",
                          f'echo "y_{terminal}{excited}.{part} = $&value"']
        lines.append(f"alter @{source}[acmag] = 0")
    return "\n".join(lines)


def small_signal(values, name, body_on_source=False):
    """gm, gds, gmb and terminal capacitances of a device from its admittances at a low
    frequency. Each capacitance is the charge drawn at one terminal by another's voltage. A
    body on the source puts the drain's junction between drain and source."""
    omega = 2 * math.pi * LOW_FREQUENCY
    keys = [f"y_{terminal}{excited}.{part}" for excited in EXCITED for terminal in TERMINAL_CURRENTS
            for part in ("real", "imag")]
    need(values, keys, f"the {name} admittances")

    def y(terminal, excited):
        return complex(values[f"y_{terminal}{excited}.real"], values[f"y_{terminal}{excited}.imag"])

    figures = {"gm": y("d", "g").real, "gds": y("d", "d").real, "gmb": y("d", "b").real,
               "cgd": -y("g", "d").imag / omega, "cgb": -y("g", "b").imag / omega,
               "cdb": -y("d", "b").imag / omega, "csb": -y("s", "b").imag / omega}
    figures["cgs"] = y("g", "g").imag / omega - figures["cgd"] - figures["cgb"]
    if body_on_source:
        figures.update(cdb=-y("s", "d").imag / omega, csb=0.0, cgb=0.0, gmb=0.0)
    if not figures["gds"] > 0:
        raise MeasurementError(f"{name}: gds = {figures['gds']:.4g}, expected above zero")
    for key in ("cgs", "cgd", "cgb", "cdb", "csb"):
        if figures[key] < CAPACITANCE_FLOOR:
            raise MeasurementError(f"{name}: {key} = {figures[key]:.4g} F is negative")
        figures[key] = max(figures[key], 0.0)
    return figures


def device_alone(folder, header, amplifier, point, name):
    """A device's fingers alone at their operating point: current, small-signal figures, drain
    noise density and, for a compressed device, its transfer fitted."""
    cell, drain, gate, source = DEVICES[name]
    fingers, _ = amplifier.device(cell, drain, gate, source)
    vd, vg, vs, vb = need(point, [f"{name}.v{terminal}" for terminal in "dgsb"], "the operating point")
    current = sum(need(point, [f"{name}.id.{index}" for index in range(len(fingers))],
                       "the operating point"))
    deck_values = dict(name=name, header=header, fingers=finger_lines(fingers, fingers[0][1]),
                       vgs=vg - vs, vds=vd - vs, vbs=vb - vs, admittances=admittance_lines(),
                       sweep="")
    folder = Path(folder) / name
    folder.mkdir(exist_ok=True)
    result = simulate(folder, DEVICE_DECK.format(**deck_values), "device")
    alone, density = need(result, ["id", "sid"], f"the {name} run")
    # The simulator gives each finger's channel current in the direction it flows, while
    # the lone device's is the current into its drain, negative for a PMOS.
    if abs(abs(alone) - current) > CURRENT_MATCH * current:
        raise MeasurementError(
            f"{name} alone draws {alone * 1e3:.4g} mA, {current * 1e3:.4g} mA in the amplifier")
    if not density > 0:
        raise MeasurementError(f"{name} alone makes no noise")
    figures = small_signal(result, name, body_on_source=fingers[0][1][3] == fingers[0][1][2])
    figures.update(id=alone, sid=density, fingers=len(fingers))
    if name in COMPRESSED:
        if not (alone > 0 and figures["gm"] > 0):
            raise MeasurementError(f"{name}: current {alone:.4g} A and gm {figures['gm']:.4g} S, "
                                   "expected both above zero")
        span = transfer.sweep_range(alone, figures["gm"])
        step = 2 * span / (SWEEP_POINTS - 1)
        deck_values["sweep"] = "\n".join(
            SWEEP.format(vds=vd - vs + drain, vbs=vb - vs + body, start=vg - vs - span,
                         stop=vg - vs + span + step / 2, step=step, file=f"{label}.txt")
            for label, (drain, body) in FAMILY.items())
        simulate(folder, DEVICE_DECK.format(**deck_values), "transfer")
        curves = {}
        for label in FAMILY:
            data = measure.read_wrdata(folder / f"{label}.txt")
            if "current" not in data or "v-sweep" not in data:
                raise MeasurementError(f"{folder / label}.txt: no current against the gate")
            curves[label] = (np.real(data["v-sweep"]) - (vg - vs), np.real(data["current"]))
        fitted = transfer.fit(*curves["transfer"], alone, figures["gm"])
        if fitted["worst"] > FIT_WORST:
            raise MeasurementError(f"{name}: the transfer fits only to {fitted['worst']:.1%} of "
                                   "the bias current")
        for label, (drain, body) in FAMILY.items():
            if label != "transfer":
                shift = (figures["gds"] * drain + figures["gmb"] * body) / figures["gm"]
                fitted[label] = transfer.shift_error(*curves[label], *curves["transfer"], alone,
                                                     shift)
        figures.update(fitted)
    return figures


# parameters

def parameters(point, devices, amplifier_probes, wires):
    """Model parameters at one corner."""
    values = {}

    # pairs and follower, with their fitted transfers
    for name, suffix in (("m1", "1"), ("m2", "2"), ("m3", "3")):
        device = devices[name]
        values.update({f"id{suffix}": device["id"], f"gm{suffix}": device["gm"],
                       f"gds{suffix}": device["gds"], f"gmb{suffix}": device["gmb"],
                       f"cgs{suffix}": device["cgs"], f"cgd{suffix}": device["cgd"],
                       f"cgb{suffix}": device["cgb"], f"cdb{suffix}": device["cdb"],
                       f"csb{suffix}": device["csb"], f"sid{suffix}": device["sid"],
                       f"alpha{suffix}": device["alpha"], f"x{suffix}": device["x"]})

    # tail: drain on S2, gate at AC ground, source on T2
    tail = devices["mt"]
    values.update(gmt=tail["gm"], gdst=tail["gds"], gmbt=tail["gmb"], sidt=tail["sid"],
                  cdt=tail["cgd"] + tail["cdb"], cst=tail["cgs"] + tail["csb"])

    # sink: gate and source at AC ground
    sink = devices["m4"]
    values.update(gds4=sink["gds"], cd4=sink["cgd"] + sink["cdb"], sid4=sink["sid"])

    # supply switch: body on its source, so drain to body is drain to source
    switch = devices["m5"]
    values.update(gds5=switch["gds"], sid5=switch["sid"], cgs5=switch["cgs"],
                  cgd5=switch["cgd"], cdb5=switch["cdb"])

    # elements read by name
    for name in list(COILS) + list(FIXED):
        values[name], = need(point, [name], "the operating point")

    # resistor networks, solved between their ends
    for name, ends in RESISTORS.items():
        pieces = [probe for probe in amplifier_probes if probe.key.startswith(f"{name}.")]
        network = [(probe.nets[0], probe.nets[1], need(point, [probe.key], "the operating point")[0])
                   for probe in pieces]
        values[name] = measure.network_resistance(network, *ends)

    # MIMs, each name the sum of its plates
    for name in MIMS:
        plates = grouped(point, name)
        if not plates:
            raise MeasurementError(f"the operating point gave no plate of {name}")
        values[name] = sum(plates)

    # capacitors and diodes on the shunt nets and across the rails
    for parameters_of in list(SHUNTS.values()) + [(ACROSS, None)]:
        for name in parameters_of:
            if name:
                values[name] = values.get(name, 0.0) + sum(grouped(point, name))

    # wiring and the capacitance inside the core's resistors, by class
    inside = [(probe.nets[0], probe.nets[1], need(point, [probe.key], "the operating point")[0])
              for probe in amplifier_probes if probe.key.startswith("inside.")]
    classes, lumped = wiring(wires + inside)
    for name, value in classes.items():
        values[name] = values.get(name, 0.0) + value

    for key, value in values.items():
        if not (math.isfinite(value) and (value >= 0 or key.startswith("x"))):
            raise MeasurementError(f"model parameter {key} = {value}")
    return values, lumped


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
    cell_text(simulated, "pelvane_core")
    top = (ROOT / "cells" / "pelvane.spice").read_text()
    (folder / "amplifier.spice").write_text(simulated + "\n" + top)

    # read the extracted amplifier at its operating point, then each device alone
    amplifier = Amplifier("\n".join([simulated, top, operating_point_deck(header, vdd, [])]), header)
    found = probes(amplifier)
    point = simulate(folder, operating_point_deck(header, vdd, found), "operating_point")
    devices = {name: device_alone(folder, header, amplifier, point, name) for name in DEVICES}
    values, lumped = parameters(point, devices, found, plain_capacitors(simulated))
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
    transistors = amplifier_runs(folder / "transistors", header, ".include ../amplifier.spice",
                                 vdd, "Xdut", "pelvane", "", linearity)

    for name in COMPRESSED:
        device = devices[name]
        print(f"fit_{name}_alpha = {device['alpha']:.4g}", file=out)
        print(f"fit_{name}_x = {device['x']:.4g}", file=out)
        print(f"fit_{name}_rms_pct = {100 * device['rms']:.3g}", file=out)
        print(f"fit_{name}_worst_pct = {100 * device['worst']:.3g}", file=out)
        for label in FAMILY:
            if label != "transfer":
                print(f"fit_{name}_{label}_pct = {100 * device[label]:.3g}", file=out)
    for name in DEVICES:
        print(f"id_{name}_ma = {devices[name]['id'] * 1e3:.5g}", file=out)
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
