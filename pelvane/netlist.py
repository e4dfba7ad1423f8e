# Pelvane netlist lookup

import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from pelvane.measure import MeasurementError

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
