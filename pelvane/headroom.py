# Pelvane terminal voltages and headroom

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pelvane import measure, netlist
from pelvane.measure import MeasurementError

# the kit's 1.8 V devices, the only ones whose rating the overload figures judge
RATED = re.compile(r"sky130_fd_pr__([np])fet_01v8(_lvt|_hvt)?$")

# terminal voltages of the rating, and two more given for information
RATED_STRESSES = ("vds", "vgs", "vgd", "vsb")
JUNCTION_STRESSES = ("vdb", "vgb")
LABELS = {
    "vds": "drain {drain} to source {source}",
    "vgs": "gate {gate} to source {source}",
    "vgd": "gate {gate} to drain {drain}",
    "vsb": "source {source} to body {body}, reverse",
    "vdb": "drain {drain} to body {body}, reverse",
    "vgb": "gate {gate} to body {body}",
}

# record points per line of a replayed PWL source
PWL_PAIRS = 8


@dataclass
class Transistor:
    """MOS fingers on the same simulator nodes, known by the first of them."""
    path: str
    model: str
    kind: str
    channel: tuple
    gate: str
    body: str
    fingers: int = 1


@dataclass
class Stress:
    """Largest value of one terminal voltage over a record, where it was set and when."""
    value: float
    name: str
    device: Transistor
    time: float
    terminals: dict

    def describe(self):
        where = LABELS[self.name].format(**self.terminals)
        more = f", {self.device.fingers} instances on these nodes" if self.device.fingers > 1 else ""
        return (f"{self.value:.4f} V, {where}, of {self.device.path} "
                f"({self.device.model}{more}) at {self.time * 1e9:.3f} ns")


def transistors(circuit):
    """Every MOS device below the top level, by simulator nodes, fingers on the same nodes
    taken together. Fails when there is none or when one is not a 1.8 V device of the kit."""
    found = {}
    for _, element, where in circuit.leaves():
        if not netlist.is_mos(element):
            continue
        path = ".".join(where + [element.name])
        match = RATED.search(element.model)
        if not match:
            raise MeasurementError(
                f"{path} is a {element.model}, which has no 1.8 V rating to judge it by")
        nodes = [circuit.node(where, net) for net in element.nets[:4]]
        if len(nodes) != 4:
            raise MeasurementError(f"{path} has {len(nodes)} terminals, not four")
        drain, gate, source, body = nodes
        key = (match.group(1), frozenset((drain, source)), gate, body)
        if key in found:
            found[key].fingers += 1
        else:
            found[key] = Transistor(path, element.model, match.group(1), (drain, source), gate, body)
    if not found:
        raise MeasurementError("no MOS device in the netlist")
    return list(found.values())


def node_voltages(data, nodes, where):
    """Voltage of each simulator node from a record's vectors, named v(node) or node."""
    lookup = {re.sub(r"^v\((.*)\)$", r"\1", name.lower()): vector for name, vector in data.items()}
    voltages = {}
    for node in nodes:
        if node == "0":
            continue
        if node not in lookup:
            raise MeasurementError(f"{where}: no voltage of node {node}; save it in the deck")
        voltages[node] = np.real(lookup[node])
    voltages["0"] = np.zeros(len(next(iter(data.values()))))
    return voltages


def stresses(device, voltages):
    """Terminal voltages of a device over a record: |Vds|, |Vgs|, |Vgd|, the source-to-body
    and drain-to-body reverse voltages and |Vgb|, with the source the lower channel terminal
    of an nfet and the higher of a pfet at each instant. Also whether the first channel node
    is the drain at each instant."""
    first, second = (voltages[node] for node in device.channel)
    gate, body = voltages[device.gate], voltages[device.body]
    high, low = np.maximum(first, second), np.minimum(first, second)
    if device.kind == "n":
        source, drain, reverse = low, high, 1.0
        first_is_drain = first >= second
    else:
        source, drain, reverse = high, low, -1.0
        first_is_drain = first < second
    values = {
        "vds": high - low,
        "vgs": np.abs(gate - source),
        "vgd": np.abs(gate - drain),
        "vsb": reverse * (source - body),
        "vdb": reverse * (drain - body),
        "vgb": np.abs(gate - body),
    }
    return values, first_is_drain


def worst_stresses(devices, time, voltages, names):
    """Largest of each named terminal voltage over every device and instant, as a Stress."""
    time = np.asarray(time, dtype=float)
    best = {}
    for device in devices:
        values, first_is_drain = stresses(device, voltages)
        for name in names:
            index = int(np.argmax(values[name]))
            value = float(values[name][index])
            if name in best and best[name].value >= value:
                continue
            first, second = device.channel
            drain, source = (first, second) if first_is_drain[index] else (second, first)
            terminals = {"drain": drain, "source": source, "gate": device.gate,
                         "body": device.body}
            best[name] = Stress(value, name, device, float(time[index]), terminals)
    if len(best) != len(names):
        raise MeasurementError("no device to judge")
    return best


def largest_rated(best):
    """The largest of the rated terminal voltages."""
    return max((best[name] for name in RATED_STRESSES), key=lambda stress: stress.value)


# replay of single devices

@dataclass
class Finger:
    """One MOS instance of a cell, with its drain and source as the measurement names them."""
    path: str
    element: netlist.Instance
    where: list
    drain: str
    source: str


def fingers_by_nets(circuit, cell, drain, gate, source):
    """MOS instances of a cell on the given nets, drain and source in either order (drain None
    for any), over every instance of the cell. Fails when there is none."""
    found = []
    for where_cell, element, where in circuit.leaves():
        if where_cell != cell or not netlist.is_mos(element) or element.nets[1] != gate:
            continue
        for d, s in ((element.nets[0], element.nets[2]), (element.nets[2], element.nets[0])):
            if s == source and drain in (None, d):
                found.append(Finger(".".join(where + [element.name]), element, where, d, s))
                break
    if not found:
        raise MeasurementError(
            f"no MOS device of {cell} with gate {gate.upper()} and source {source.upper()}")
    return found


def run_header(folder):
    """The lines of a run folder's deck that come ahead of its cells: the corner's models,
    temperature, seed and parameters."""
    path = Path(folder) / "run.sp"
    if not path.is_file():
        raise MeasurementError(f"{path}: no deck")
    lines = path.read_text().splitlines()
    for index, line in enumerate(lines):
        if line.split() == [".include", "cells.spice"]:
            return "\n".join(lines[:index])
    raise MeasurementError(f"{path}: no .include cells.spice line")


def pwl(name, node, time, voltage):
    pairs = [f"{t:.6e} {v:.9e}" for t, v in zip(time, voltage)]
    lines = [f"V{name} {node} 0 PWL("]
    for start in range(0, len(pairs), PWL_PAIRS):
        lines.append("+ " + " ".join(pairs[start:start + PWL_PAIRS]))
    lines.append("+ )")
    return "\n".join(lines)


def oriented(parameters, swapped):
    """Instance parameters with the drain and source ones exchanged where the finger is
    listed source first."""
    if not swapped:
        return list(parameters)
    twins = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd", "nrd": "nrs", "nrs": "nrd"}
    result = []
    for word in parameters:
        key, _, value = word.partition("=")
        result.append(f"{twins.get(key.lower(), key)}={value}")
    return result


def replay_deck(header, fingers, circuit, time, voltages):
    """Deck that drives copies of the fingers, alone, with their recorded terminal voltages,
    and writes each one's drain current and Vdsat at rest and over the record. Each copy is
    listed drain first, as the measurement names its drain and source, so that its drain
    current is positive in normal operation whichever way the netlist listed it."""
    nodes = {}
    for finger in fingers:
        for net in finger.element.nets[:4]:
            node = circuit.node(finger.where, net)
            nodes.setdefault(node, f"n{len(nodes)}")
    sources = [pwl(index, name, time, voltages[node]) if node != "0" else f"V{index} {name} 0 0"
               for index, (node, name) in enumerate(nodes.items())]
    devices, vectors, lets = [], [], []
    for index, finger in enumerate(fingers):
        gate, body = finger.element.nets[1], finger.element.nets[3]
        terminals = [nodes[circuit.node(finger.where, net)]
                     for net in (finger.drain, gate, finger.source, body)]
        swapped = finger.element.nets[0] != finger.drain
        devices.append(" ".join([f"XR{index}", *terminals, finger.element.model,
                                 *oriented(finger.element.parameters, swapped)]))
        probe = f"@m.xr{index}.m{finger.element.model}"
        vectors += [f"{probe}[id]", f"{probe}[vdsat]"]
        lets += [f"let id_{index} = {probe}[id]", f"let vdsat_{index} = {probe}[vdsat]"]
    columns = " ".join([f"v({name})" for name in nodes.values()]
                       + [f"{kind}_{index}" for index in range(len(fingers))
                          for kind in ("id", "vdsat")])
    step = float(np.median(np.diff(time)))
    lines = ["Pelvane device replay", header, "", "* recorded terminal voltages", *sources, "",
             "* devices alone", *devices, "", ".control", "set num_threads=1",
             "set wr_singlescale", "set wr_vecnames",
             "save " + " ".join([f"v({name})" for name in nodes.values()] + vectors),
             "op", *lets, f"wrdata replay_rest.txt {columns}", "destroy",
             f"tran {step:.4e} {time[-1]:.6e} 0 {step:.4e}", *lets,
             f"wrdata replay.txt {columns}", ".endc", ".end"]
    return "\n".join(lines) + "\n", nodes


def replay(folder, fingers, circuit, time, voltages):
    """Time of the replay, and the drain current, Vdsat and drain-to-source voltage of each
    finger over it and at rest, from copies of the fingers alone driven by their recorded
    terminal voltages.

    A renumbered device's Vdsat is no node voltage, so each finger is simulated again by
    itself, with the run's models, temperature and parameters, on the voltages that its
    terminals had in the run. The drain current and Vdsat of the quasi-static model depend only
    on those voltages, so they are the run's own."""
    folder = Path(folder)

    # The start-up file sets the simulator's compatibility mode, which changes how the kit's
    # devices take nf; a replay without the run's own would simulate other devices.
    init = os.environ.get("SPICE_USERINIT_DIR", "")
    if not init or not (Path(init) / ".spiceinit").is_file():
        raise MeasurementError(
            "SPICE_USERINIT_DIR names no .spiceinit; the replay needs the run's start-up file")

    time = np.asarray(time, dtype=float)
    if len(time) < 4 or time[0] != 0 or np.any(np.diff(time) < 0):
        raise MeasurementError("the record to replay does not run forward from 0")
    keep = np.append(np.diff(time) > 0, True)
    time = time[keep]
    voltages = {node: np.asarray(value)[keep] for node, value in voltages.items()}
    deck, nodes = replay_deck(run_header(folder), fingers, circuit, time, voltages)
    path = folder / "replay.sp"
    path.write_text(deck)
    print(f"replaying {len(fingers)} fingers in {path}", file=sys.stderr, flush=True)
    environment = {**os.environ, "SPICE_USERINIT_DIR": str(Path(init).resolve())}
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                            text=True, env=environment)
    log = result.stdout + result.stderr
    (folder / "replay.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"^\s*error", line, re.I)]
    if result.returncode != 0 or errors:
        raise MeasurementError(f"ngspice failed on {path}: {errors[:3] or result.returncode}")

    rest = measure.read_wrdata(folder / "replay_rest.txt")
    record = measure.read_wrdata(folder / "replay.txt")
    results = []
    for index, finger in enumerate(fingers):
        drain = nodes[circuit.node(finger.where, finger.drain)]
        source = nodes[circuit.node(finger.where, finger.source)]
        values = {}
        for label, data in (("rest", rest), ("record", record)):
            values[label] = {
                "id": column(data, f"id_{index}"),
                "vdsat": column(data, f"vdsat_{index}"),
                "vds": column(data, f"v({drain})") - column(data, f"v({source})"),
            }
        results.append(values)
    return column(record, "time"), results


def column(data, name):
    if name not in data:
        raise MeasurementError(f"the replay wrote no vector {name}")
    return np.real(data[name])


def least_margin(time, results, window):
    """Least Vds - Vdsat of parallel fingers at rest and over a window of the replay, with the
    time of the least. Vds runs from the finger's named drain to its named source."""
    rest = min(float(finger["rest"]["vds"][0] - finger["rest"]["vdsat"][0]) for finger in results)
    margin = np.min([finger["record"]["vds"] - finger["record"]["vdsat"] for finger in results],
                    axis=0)
    return (rest,) + least_in(time, margin, window)


def least_current(time, results, window):
    """Total drain current of parallel fingers at rest and its least over a window of the
    replay, with the time of the least."""
    rest = float(sum(finger["rest"]["id"][0] for finger in results))
    total = np.sum([finger["record"]["id"] for finger in results], axis=0)
    return (rest,) + least_in(time, total, window)


def least_in(time, values, window):
    start, end = window
    inside = (time >= start) & (time <= end * (1 + 1e-12))
    if inside.sum() < 2:
        raise MeasurementError(
            f"fewer than two replayed points from {start * 1e9:g} to {end * 1e9:g} ns")
    index = int(np.argmin(np.where(inside, values, np.inf)))
    return float(values[index]), float(time[index])
