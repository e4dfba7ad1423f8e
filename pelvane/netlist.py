# Pelvane netlist lookup

import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy import sparse
from scipy.sparse.linalg import spsolve

from pelvane.measure import MeasurementError
from pelvane.neutralize import parse_value

TOP = ""


# a parameter assignment, spaces around = allowed, its value a word, {expression} or 'expression'
ASSIGNMENT = re.compile(r"""\w+\s*=\s*(\{[^}]*\}|'[^']*'|"[^"]*"|\S+)""")


@dataclass
class Instance:
    name: str
    nets: list
    model: str
    line: str = ""
    parameters: list = field(default_factory=list)


@dataclass
class Cell:
    name: str
    ports: list
    instances: dict = field(default_factory=dict)


def logical_lines(text):
    """SPICE lines with continuations joined and comments removed."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise MeasurementError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def instance(fields):
    """Name, nets and model of an element line; None for sources and other elements."""
    name = fields[0].lower()
    line = " ".join(fields)
    rest = ASSIGNMENT.sub(" ", " ".join(fields[1:]))
    words = [word for word in rest.split() if "=" not in word and not word.startswith("{")]
    kind = name[0]
    if kind == "x":
        if len(words) < 2:
            raise MeasurementError(f"subcircuit call without nets or cell: {line}")
        parameters = [re.sub(r"\s+", "", match.group(0))
                      for match in ASSIGNMENT.finditer(" ".join(fields[1:]))]
        return Instance(name, [net.lower() for net in words[:-1]], words[-1].lower(), line,
                        parameters)
    if kind in "rcl":
        if len(words) < 2:
            raise MeasurementError(f"two-terminal element without two nets: {line}")
        return Instance(name, [net.lower() for net in words[:2]], kind, line)
    if kind == "d":
        if len(words) < 3:
            raise MeasurementError(f"diode line without two nets and a model: {line}")
        return Instance(name, [net.lower() for net in words[:2]], words[2].lower(), line)
    if kind == "m":
        if len(words) < 5:
            raise MeasurementError(f"MOS line without four nets and a model: {line}")
        return Instance(name, [net.lower() for net in words[:4]], words[4].lower(), line)
    return None


class Netlist:
    """Subcircuits and top-level elements of a run's SPICE files."""

    def __init__(self, paths):
        self.cells = {TOP: Cell(TOP, [])}
        self.terminals = {}
        for path in paths:
            path = Path(path)
            if not path.is_file():
                raise MeasurementError(f"{path}: no such netlist")
            self.read(path.read_text(errors="replace"), path)

    def read(self, text, path):
        current = self.cells[TOP]
        control = False
        for line in logical_lines(text):
            fields = line.split()
            keyword = fields[0].lower()
            if keyword in (".control", ".endc"):
                control = keyword == ".control"
            elif control:
                continue
            elif keyword == ".subckt":
                if len(fields) < 2:
                    raise MeasurementError(f"{path}: .subckt without a name")
                ports = [word.lower() for word in fields[2:] if "=" not in word]
                current = self.cells.setdefault(fields[1].lower(), Cell(fields[1].lower(), ports))
            elif keyword == ".ends":
                current = self.cells[TOP]
            elif not keyword.startswith("."):
                element = instance(fields)
                if element is not None:
                    current.instances[element.name] = element

    def resolve(self, path):
        """Cell, instance and the cell's own instance path of a device path such as
        xdut.xcore.x12.msky130_fd_pr__nfet_01v8.

        The walk stops at the first instance that is not one of the netlist's own
        subcircuits: a kit device or a plain element."""
        cell = self.cells[TOP]
        for depth, name in enumerate(path):
            element = cell.instances.get(name.lower())
            if element is None:
                raise MeasurementError(
                    f"no instance {name!r} in {cell.name or 'the top level'} for {'.'.join(path)}")
            if element.name[0] == "x" and element.model in self.cells:
                cell = self.cells[element.model]
                continue
            return cell.name, element, [word.lower() for word in path[:depth]]
        raise MeasurementError(f"{'.'.join(path)} names a subcircuit, not a device")

    def leaves(self, cell=TOP, where=()):
        """Every element below a cell that is not one of the netlist's own subcircuits, with
        the cell that holds it and its instance path, walking down from the top level."""
        if len(where) > 20:
            raise MeasurementError(f"subcircuits nested over 20 deep at {'.'.join(where)}")
        for element in self.cells[cell].instances.values():
            if element.name[0] == "x" and element.model in self.cells:
                yield from self.leaves(element.model, where + (element.name,))
            else:
                yield cell, element, list(where)

    def node(self, where, net):
        """Simulator name of a net of the cell reached by the instance path where."""
        net = net.lower()
        cell = self.cells[TOP]
        parents = []
        for name in where:
            element = cell.instances[name]
            parents.append((cell, element))
            cell = self.cells[element.model]

        # climb while the net is a port of the cell
        while parents and net in cell.ports:
            parent, element = parents.pop()
            net = element.nets[cell.ports.index(net)]
            cell = parent
        return ".".join([element.name for _, element in parents] + [net])

    def touches(self, cell):
        """Element terminals on each net of a cell, wiring capacitors left out, built once."""
        if cell not in self.terminals:
            touches = {}
            for other in self.cells[cell].instances.values():
                if other.model == "c":
                    continue
                for index, net in enumerate(other.nets):
                    touches.setdefault(net, []).append((other, index))
            self.terminals[cell] = touches
        return self.terminals[cell]

    def path_to(self, cell):
        """Instance path from the top level to the one instance of a cell."""
        paths, todo = [], [(self.cells[TOP], [])]
        while todo:
            current, where = todo.pop()
            for element in current.instances.values():
                if element.name[0] != "x" or element.model not in self.cells:
                    continue
                if element.model == cell:
                    paths.append(where + [element.name])
                else:
                    todo.append((self.cells[element.model], where + [element.name]))
        if len(paths) != 1:
            raise MeasurementError(f"{len(paths)} instances of {cell} in the netlist, expected one")
        return paths[0]

    def fingers(self, cell, drain, gate, source):
        """MOS devices of a cell on the given nets, each with its nets in drain, gate, source,
        body order. Extraction splits a device into fingers and lists alternate ones with
        drain and source swapped."""
        if cell not in self.cells:
            raise MeasurementError(f"no subcircuit {cell} in the netlist")
        found = []
        for element in self.cells[cell].instances.values():
            if is_mos(element):
                nets = channel_nets(element, drain, gate, source)
                if nets:
                    found.append((element, nets))
        if not found:
            raise MeasurementError(
                f"no MOS device of {cell} with drain {drain}, gate {gate} and source {source}")
        return found

    def chain_ends(self, cell, element):
        """End nets of the series chain of resistors that holds element.

        Extraction can split one resistor into pieces joined by nets that touch
        nothing else but wiring capacitance; the chain stands for the schematic's
        one resistor."""
        touches = self.touches(cell)

        def inner(net):
            slots = touches.get(net, [])
            return len(slots) == 2 and all(is_resistor(other) and index < 2 for other, index in slots)

        ends, seen, todo = set(), {element.name}, [element]
        while todo:
            current = todo.pop()
            for net in current.nets[:2]:
                if not inner(net):
                    ends.add(net)
                    continue
                for other, _ in touches[net]:
                    if other.name not in seen:
                        seen.add(other.name)
                        todo.append(other)
        return ends


def device_path(vector):
    """Instance path of a device vector: @m.xdut.x1.mdev[id], onoise.r.xdut.r3 and the like."""
    name = vector.lower()
    name = re.sub(r"^i\((.*)\)$", r"\1", name)
    name = re.sub(r"^onoise[._]", "", name)
    name = re.sub(r"\[\w+\]$", "", name).lstrip("@")
    parts = name.split(".")
    if len(parts) < 2 or len(parts[0]) != 1:
        raise MeasurementError(f"not a device vector: {vector!r}")
    return parts[1:]


def run_netlist(folder):
    """The netlist of a signoff run folder: its leaf cells and the deck with the top level."""
    folder = Path(folder)
    return Netlist([folder / "cells.spice", folder / "run.sp"])


def command_run(supply=False):
    """Run folder, header and netlist of a signoff command bench, and the supply voltage when
    asked for, from the environment that signoff sets; fails when one is missing."""
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"] + (["SIGNOFF_VDD"] if supply else [])
    for variable in names:
        if not os.environ.get(variable):
            raise MeasurementError(f"{variable} is not set")
    source = Path(os.environ["SIGNOFF_NETLIST"])
    if not source.is_file():
        raise MeasurementError(f"{source}: no netlist")
    vdd = None
    if supply:
        try:
            vdd = float(os.environ["SIGNOFF_VDD"])
        except ValueError:
            raise MeasurementError(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}")
    return Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], source, vdd


# kit subcircuits

INCLUDE = re.compile(r"^\s*\.inc(?:lude)?\s+[\"']?([^\"'\s]+)", re.M | re.I)
SUBCIRCUIT = re.compile(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", re.M | re.S | re.I)


class Kit:
    """Subcircuits of the kit, from the files that a simulation header includes."""

    def __init__(self, header):
        self.texts = {}
        self.library = Netlist([])
        seen, todo = set(), [Path(header)]
        while todo:
            path = todo.pop()
            if path in seen:
                continue
            seen.add(path)
            if not path.is_file():
                raise MeasurementError(f"{path}: included file not found")
            text = path.read_text(errors="replace")
            for match in SUBCIRCUIT.finditer(text):
                self.texts.setdefault(match.group(1).lower(), match.group(0))
            todo.extend(path.parent / name for name in INCLUDE.findall(text))

    def cell(self, name):
        name = name.lower()
        if name not in self.library.cells:
            if name not in self.texts:
                raise MeasurementError(f"no subcircuit {name} in the kit")
            self.library.read(self.texts[name], name)
        return self.library.cells[name]

    def primitives(self, element, where, nets=None):
        """Simulator elements that an instance stands for, as (simulator name, kind, nets).
        Nets are those of the cell that holds the instance, or the instance's own name
        followed by the kit's net for nets inside it."""
        nets = element.nets if nets is None else nets
        prefix = ".".join(where + [element.name])
        if element.name[0] != "x":
            return [(f"{element.name[0]}.{prefix}", element.name[0], nets)]
        cell = self.cell(element.model)
        if len(cell.ports) != len(nets):
            raise MeasurementError(
                f"{element.name} gives {len(nets)} nets to {cell.name}, which has {len(cell.ports)}")
        ports = dict(zip(cell.ports, nets))
        found = []
        for inner in cell.instances.values():
            inner_nets = [ports.get(net, f"{prefix}.{net}") for net in inner.nets]
            found += self.primitives(inner, where + [element.name], inner_nets)
        return found


# device kinds

def channel_nets(element, drain, gate, source):
    """Nets of a MOS device in drain, gate, source, body order when it sits on the given
    gate and source, and on the drain unless that is None; None otherwise. Drain and
    source may be listed either way round, as the channel conducts both ways."""
    if element.nets[1] != gate:
        return None
    for d, s in ((element.nets[0], element.nets[2]), (element.nets[2], element.nets[0])):
        if s == source and drain in (None, d):
            return [d, gate, s] + element.nets[3:]
    return None


def is_mos(element):
    return "fet" in element.model


def is_resistor(element):
    return element.model == "r" or "__res_" in element.model


# resistance-extracted wiring

# least resistance kept as a resistor; a smaller one joins its two nodes
SHORT_OHMS = 1e-6


def net_of(node):
    """Net of a node of a resistance-extracted netlist: GP.t42 and GP.n3 lie on GP."""
    return node.split(".")[0].lower()


@dataclass
class Wiring:
    """Wiring resistors, devices and ports of one resistance-extracted cell."""
    ports: list
    resistors: list
    devices: list

    def port(self, net):
        """Node at which a port's network is rooted."""
        net = net.lower()
        if net not in self.ports:
            raise MeasurementError(f"no port {net} in the extracted cell")
        if not any(net in (node_a.lower(), node_b.lower()) for node_a, node_b, _ in self.resistors):
            raise MeasurementError(f"no resistor reaches port {net}")
        return net

    def terminals(self, net, kind, gated_by=None, not_gated_by=None):
        """Nodes of the MOS terminals on a net: kind gate or channel, of the devices whose gate
        lies on gated_by, or off not_gated_by, when given."""
        net = net.lower()
        slots = {"gate": [1], "channel": [0, 2]}[kind]
        found = []
        for element in self.devices:
            if not is_mos(element):
                continue
            gate = net_of(element.nets[1])
            if gated_by is not None and gate != gated_by.lower():
                continue
            if not_gated_by is not None and gate == not_gated_by.lower():
                continue
            found += [element.nets[slot] for slot in slots if net_of(element.nets[slot]) == net]
        if not found:
            chosen = (f" gated by {gated_by.lower()}" if gated_by
                      else f" not gated by {not_gated_by.lower()}" if not_gated_by else "")
            raise MeasurementError(f"no MOS {kind} terminal on {net}{chosen}")
        return found

    def feeds(self, nodes):
        """The nodes behind each terminal node, across the resistors that reach it: the ends of
        the wiring before a finger's own poly, one for a finger fed from one end and two for a
        finger fed from both."""
        found = []
        for node in nodes:
            node = node.lower()
            across = [{node_a.lower(), node_b.lower()} - {node} for node_a, node_b, _ in self.resistors
                      if node in (node_a.lower(), node_b.lower())]
            if len(across) not in (1, 2) or any(len(ends) != 1 for ends in across):
                raise MeasurementError(f"{len(across)} resistors reach {node}, expected one or two")
            found += [end for ends in across for end in ends]
        return found

    def network(self, net):
        """Resistors of one net's network; a resistor that leaves the net is an error."""
        net = net.lower()
        found = []
        for node_a, node_b, ohms in self.resistors:
            inside = [net_of(node) == net for node in (node_a, node_b)]
            if all(inside):
                found.append((node_a.lower(), node_b.lower(), ohms))
            elif any(inside):
                raise MeasurementError(f"resistor from {node_a} to {node_b} leaves net {net}")
        if not found:
            raise MeasurementError(f"no resistor on {net}")
        return found

    def resistance(self, net, sources, sinks):
        """Energy-equivalent resistance of a net between two groups of its nodes."""
        return spread_resistance(self.network(net), [node.lower() for node in sources],
                                 [node.lower() for node in sinks])


def element_value(path, line, fields, kind, ends):
    """The value of a two-terminal element's line, which must be a number of at least 0."""
    if len(fields) < 4:
        raise MeasurementError(f"{path}: {kind} without two {ends} and a value: {line}")
    try:
        value = parse_value(fields[3])
    except MeasurementError:
        raise MeasurementError(f"{path}: {kind} value is no number: {line}") from None
    if not value >= 0:
        raise MeasurementError(f"{path}: negative {kind}: {line}")
    return value


def read_wiring(path):
    """Resistors, devices and ports of the one subcircuit of a Magic netlist written with
    extresist on."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such netlist")
    cells = 0
    wiring = Wiring([], [], [])
    for line in logical_lines(path.read_text(errors="replace")):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            cells += 1
            wiring.ports = [word.lower() for word in fields[2:] if "=" not in word]
        elif keyword.startswith("."):
            continue
        elif keyword[0] == "r":
            ohms = element_value(path, line, fields, "resistor", "nodes")
            wiring.resistors.append((fields[1], fields[2], ohms))
        elif keyword[0] in "xm":
            wiring.devices.append(instance(fields))
        elif keyword[0] != "c":
            raise MeasurementError(f"{path}: unexpected line: {line}")
    if cells != 1:
        raise MeasurementError(f"{path}: {cells} subcircuits, expected one")
    if not wiring.resistors:
        raise MeasurementError(f"{path}: no resistors; was it written with extresist on?")
    return wiring


def spread_resistance(resistors, sources, sinks):
    """Resistance between two groups of nodes of a network of (node, node, ohms), each source
    node giving and each sink node taking an equal share of 1 A. It is the energy-equivalent
    R = sum(v * i), the figure whose i^2 R the distributed network dissipates."""
    if not sources or not sinks:
        raise MeasurementError("a resistance needs nodes at both ends")

    # merge the nodes of shorts
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    kept = []
    for node_a, node_b, ohms in resistors:
        if not (math.isfinite(ohms) and ohms >= 0):
            raise MeasurementError(f"resistor of {ohms} ohm between {node_a} and {node_b}")
        if ohms < SHORT_OHMS:
            parent[root(node_a)] = root(node_b)
        else:
            kept.append((node_a, node_b, ohms))
    nodes = sorted({root(node) for node_a, node_b, _ in resistors for node in (node_a, node_b)})
    for node in sources + sinks:
        if node not in parent:
            raise MeasurementError(f"no resistor reaches {node}")

    # keep the part that the first sink reaches
    neighbours = {node: set() for node in nodes}
    for node_a, node_b, _ in kept:
        neighbours[root(node_a)].add(root(node_b))
        neighbours[root(node_b)].add(root(node_a))
    reference = root(sinks[0])
    reached, pending = {reference}, [reference]
    while pending:
        for other in neighbours[pending.pop()] - reached:
            reached.add(other)
            pending.append(other)
    for node in sources + sinks:
        if root(node) not in reached:
            raise MeasurementError(f"{node} is not connected to {sinks[0]}")

    # equal shares out of the sources and into the sinks
    index = {node: number for number, node in enumerate(sorted(reached))}
    current = np.zeros(len(index))
    for group, sign in ((sources, 1.0), (sinks, -1.0)):
        for node in group:
            current[index[root(node)]] += sign / len(group)
    if len(index) == 1:
        return 0.0
    rows, columns, values = [], [], []
    for node_a, node_b, ohms in kept:
        a, b = index.get(root(node_a)), index.get(root(node_b))
        if a is None or a == b:
            continue
        rows += [a, b, a, b]
        columns += [a, b, b, a]
        values += [1 / ohms, 1 / ohms, -1 / ohms, -1 / ohms]
    conductance = sparse.csc_matrix((values, (rows, columns)), shape=(len(index), len(index)))

    # solve with the first sink grounded
    free = [number for number in range(len(index)) if number != index[reference]]
    voltages = np.zeros(len(index))
    voltages[free] = spsolve(conductance[free][:, free], current[free])
    if not np.all(np.isfinite(voltages)):
        raise MeasurementError(f"the network between {sources[0]} and {sinks[0]} cannot be solved")
    return float(voltages @ current)


# wiring capacitance of the P and N halves

def capacitances(path, cell):
    """Plain capacitors of a cell summed by the pair of nets, names in lower case, and the
    pairs of nets of its MIM devices."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such netlist")
    couplings, mims, inside, found = {}, set(), False, False
    for line in logical_lines(path.read_text(errors="replace")):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == cell.lower()
            found = found or inside
        elif keyword == ".ends":
            inside = False
        elif not inside or keyword.startswith("."):
            continue
        elif keyword[0] == "c":
            farads = element_value(path, line, fields, "capacitor", "nets")
            nets = frozenset(net.lower() for net in fields[1:3])
            if len(nets) == 2:
                couplings[nets] = couplings.get(nets, 0.0) + farads
        else:
            element = instance(fields)
            if element is not None and "cap_mim" in element.model:
                mims.add(frozenset(element.nets[:2]))
    if not found:
        raise MeasurementError(f"{path}: no subcircuit {cell}")
    if not couplings:
        raise MeasurementError(f"{path}: no capacitors in {cell}")
    return couplings, mims


def net_capacitances(couplings, net, rails, own_half, other_half, twin):
    """Capacitance of a net to each rail, to its twin, to the other half's other nets, to its
    own half's other nets and in all, from couplings summed by the pair of nets."""
    net = net.lower()
    touching = {next(iter(pair - {net})): farads for pair, farads in couplings.items() if net in pair}
    if not touching:
        raise MeasurementError(f"no capacitor on {net}")
    for other in [*rails, twin, *own_half, *other_half]:
        if not any(other.lower() in pair for pair in couplings):
            raise MeasurementError(f"no capacitor on {other.lower()}")
    values = {rail.lower(): touching.get(rail.lower(), 0.0) for rail in rails}
    values["twin"] = touching.get(twin.lower(), 0.0)
    values["across"] = sum(touching.get(other.lower(), 0.0) for other in other_half
                           if other.lower() != twin.lower())
    values["half"] = sum(touching.get(other.lower(), 0.0) for other in own_half
                         if other.lower() != net)
    values["total"] = sum(touching.values())
    return values


def twin_capacitances(couplings, twins, rails=("vss", "vdd")):
    """Net capacitances of each P net and its N twin, as ((P, N), P values, N values)."""
    halves = [[pair[side] for pair in twins] for side in (0, 1)]
    rows = []
    for p, n in twins:
        values = [net_capacitances(couplings, net, rails, halves[side], halves[1 - side], twin)
                  for side, (net, twin) in enumerate(((p, n), (n, p)))]
        rows.append(((p, n), *values))
    return rows


def plate_capacitance(couplings, mims, net_a, net_b):
    """Plain capacitance between the nets of a MIM device, beside the device itself."""
    pair = frozenset((net_a.lower(), net_b.lower()))
    if pair not in mims:
        raise MeasurementError(f"no MIM between {net_a} and {net_b}")
    if pair not in couplings:
        raise MeasurementError(f"no capacitance between the plates {net_a} and {net_b}")
    return couplings[pair]


def relative_difference(p, n):
    """N less P over the mean of the two; nothing on either side is no difference."""
    if not (p >= 0 and n >= 0):
        raise MeasurementError(f"no relative difference between {p} and {n}")
    if p == n:
        return 0.0
    return (n - p) / ((p + n) / 2)
