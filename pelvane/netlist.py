# Pelvane netlist lookup

import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from pelvane.measure import MeasurementError

TOP = ""


@dataclass
class Instance:
    name: str
    nets: list
    model: str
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
    words = [word for word in fields[1:] if "=" not in word and not word.startswith("{")]
    kind = name[0]
    if kind == "x":
        if len(words) < 2:
            raise MeasurementError(f"subcircuit call without nets or cell: {' '.join(fields)}")
        parameters = [word for word in fields[1:] if "=" in word]
        return Instance(name, [net.lower() for net in words[:-1]], words[-1].lower(), parameters)
    if kind in "rcl":
        if len(words) < 2:
            raise MeasurementError(f"two-terminal element without two nets: {' '.join(fields)}")
        return Instance(name, [net.lower() for net in words[:2]], kind)
    if kind == "m":
        if len(words) < 5:
            raise MeasurementError(f"MOS line without four nets and a model: {' '.join(fields)}")
        return Instance(name, [net.lower() for net in words[:4]], words[4].lower())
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


# device kinds

def is_mos(element):
    return "fet" in element.model


def is_resistor(element):
    return element.model == "r" or "__res_" in element.model
