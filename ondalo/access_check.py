"""The RF access of the drawn term cell from Magic's resistance extraction, beside spice/access.sp."""

import math
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from .model import logical_lines, read_access, spice_number
from .wrdata import DataError

ROOT = Path(__file__).resolve().parent.parent
ACCESS = ROOT / "spice/access.sp"

DEVICE = "sg13_lv_nmos"
RESISTOR = "rppd"
GROUND = "vss"
TERMINATIONS = {"A": "da", "B": "db"}

# Poly contacts of an rppd head in the kit's Magic rules at the high corner (hrhc):
# 20 ohm a cut, 0.16 um cuts at 0.18 um spacing, 0.07 um of poly beside the row.
# The rppd model carries its own end resistance, so these are taken out of the head.
HEAD_CUT_OHM = 20.0
CUT_UM = 0.16
CUT_SPACE_UM = 0.18
CUT_ENCLOSURE_UM = 0.07


class Device(NamedTuple):
    name: str
    model: str
    nodes: tuple
    parameters: dict


class Network(NamedTuple):
    resistors: list
    devices: list


class Termination(NamedTuple):
    drain: float
    source: float
    ground: float


# Reading

def read_network(path):
    """Resistors (node, node, ohm) and devices of a flat netlist that Magic's ext2spice wrote."""
    resistors = []
    devices = []
    for number, line in logical_lines(path):
        words = line.split()
        kind = words[0][0].lower()
        if kind == "." or kind == "c":
            continue
        if kind == "r":
            if len(words) != 4:
                raise DataError(f"{path}:{number}: a resistor needs two nodes and a value: {line}")
            try:
                ohm = spice_number(words[3])
            except ValueError:
                raise DataError(f"{path}:{number}: '{words[3]}' is not a resistance") from None
            if not math.isfinite(ohm) or ohm < 0:
                raise DataError(f"{path}:{number}: resistance {words[3]} is negative or not finite")
            resistors.append((words[1], words[2], ohm))
        elif kind in "xm":
            positional = [word for word in words[1:] if "=" not in word]
            if len(positional) < 3:
                raise DataError(f"{path}:{number}: a device needs two nodes and a model: {line}")
            parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            devices.append(Device(words[0], positional[-1].lower(), tuple(positional[:-1]), parameters))
        else:
            raise DataError(f"{path}:{number}: not a resistor, capacitor or device: {line}")

    if not resistors:
        raise DataError(f"{path}: no resistors; was the netlist written with extresist on?")
    return Network(resistors, devices)


def net(node):
    """The net that a node of the extracted network belongs to (da.t0 and da.n4 are on da)."""
    return node.split(".")[0]


# Solving

def resistance(resistors, start, end):
    """Resistance in ohm between two sets of nodes, the nodes of each set tied together."""
    start, end = set(start), set(end)
    if not start or not end:
        raise DataError("a resistance needs nodes at both ends")
    if start & end:
        raise DataError(f"{', '.join(sorted(start & end))} is at both ends")
    known = {node for a, b, _ in resistors for node in (a, b)}
    missing = sorted((start | end) - known)
    if missing:
        raise DataError(f"no node {', '.join(missing)} in the resistor network")

    # Zero-ohm resistors and each tied set merge into one node.
    parent = {node: node for node in known}

    def find(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    def join(a, b):
        parent[find(a)] = find(b)

    for group in (start, end):
        first = next(iter(group))
        for node in group:
            join(node, first)
    for a, b, ohm in resistors:
        if ohm == 0:
            join(a, b)
    source, sink = find(next(iter(start))), find(next(iter(end)))
    if source == sink:
        raise DataError("the two ends are joined by zero-ohm resistors")

    neighbours = {}
    for a, b, ohm in resistors:
        a, b = find(a), find(b)
        if ohm > 0 and a != b:
            neighbours.setdefault(a, []).append((b, 1 / ohm))
            neighbours.setdefault(b, []).append((a, 1 / ohm))
    reached = {source}
    frontier = [source]
    while frontier:
        node = frontier.pop()
        for other, _ in neighbours.get(node, []):
            if other not in reached:
                reached.add(other)
                frontier.append(other)
    if sink not in reached:
        raise DataError(f"no resistive path from {', '.join(sorted(start))} to {', '.join(sorted(end))}")

    free = sorted(reached - {sink})
    index = {node: position for position, node in enumerate(free)}
    conductance = np.zeros((len(free), len(free)))
    for node in free:
        row = index[node]
        for other, value in neighbours[node]:
            conductance[row, row] += value
            if other != sink:
                conductance[row, index[other]] -= value
    current = np.zeros(len(free))
    current[index[source]] = 1.0
    return float(np.linalg.solve(conductance, current)[index[source]])


# The term cell

def head_contacts(width_um):
    """Resistance of the poly contact row of one rppd head of the given width."""
    cuts = math.floor((width_um - 2 * CUT_ENCLOSURE_UM + CUT_SPACE_UM) / (CUT_UM + CUT_SPACE_UM) + 1e-9)
    if cuts < 1:
        raise DataError(f"an rppd of {width_um:g} um has no room for a head contact")
    return HEAD_CUT_OHM / cuts


def without_head_contacts(resistors, heads):
    """The resistors with each rppd head's poly contacts taken out of the one resistor at its end.

    heads maps an rppd end node to the head's contact resistance.
    """
    resistors = list(resistors)
    for head, contacts in heads.items():
        attached = [position for position, (a, b, _) in enumerate(resistors) if head in (a, b)]
        if len(attached) != 1:
            raise DataError(f"rppd end {head} has {len(attached)} resistors, not one")
        a, b, ohm = resistors[attached[0]]
        if ohm < contacts - 1e-6:
            raise DataError(f"rppd end {head}: {ohm:.4f} ohm is less than its {contacts:.4f} ohm of contacts")
        resistors[attached[0]] = (a, b, max(ohm - contacts, 0.0))
    return resistors


def width_um(device):
    if "w" not in device.parameters:
        raise DataError(f"{device.name} has no width")
    try:
        return spice_number(device.parameters["w"]) * 1e6
    except ValueError:
        raise DataError(f"{device.name}: w={device.parameters['w']} is not a number") from None


def termination(network, pin):
    """Drain, source and ground resistance of the termination whose drain is on the pin.

    The drain runs from the devices' drain terminals to the pin, the source from
    their source terminals to the rppd heads, and the ground from the rppd's other
    heads to the ground pins, the terminals of each end tied together.
    """
    drains, sources = set(), set()
    for device in network.devices:
        if device.model != DEVICE or len(device.nodes) != 4:
            continue
        first, _, second, _ = device.nodes
        if net(first) == pin:
            drains.add(first)
            sources.add(second)
        elif net(second) == pin:
            drains.add(second)
            sources.add(first)
    if not drains:
        raise DataError(f"no {DEVICE} terminal on {pin}")
    source_nets = {net(node) for node in sources}
    if len(source_nets) != 1:
        raise DataError(f"the devices on {pin} have sources on {', '.join(sorted(source_nets))}, not one net")
    source_net = source_nets.pop()

    source_heads, ground_heads = {}, {}
    for device in network.devices:
        if device.model != RESISTOR or len(device.nodes) < 2:
            continue
        ends = device.nodes[:2]
        if net(ends[1]) == source_net:
            ends = ends[::-1]
        if net(ends[0]) != source_net:
            continue
        if net(ends[1]) != GROUND:
            raise DataError(f"{device.name} runs from {source_net} to {net(ends[1])}, not to {GROUND}")
        contacts = head_contacts(width_um(device))
        source_heads[ends[0]] = contacts
        ground_heads[ends[1]] = contacts
    if not source_heads:
        raise DataError(f"no {RESISTOR} on {source_net}")

    resistors = without_head_contacts(network.resistors, {**source_heads, **ground_heads})
    return Termination(drain=resistance(network.resistors, drains, [pin]),
                       source=resistance(resistors, sources, source_heads),
                       ground=resistance(resistors, ground_heads, [GROUND]))


def compare(network, access):
    """Rows (termination, part, extracted ohm, access file name, access file ohm)."""
    rows = []
    grounds = []
    for name, pin in TERMINATIONS.items():
        parts = termination(network, pin)
        key = f"r_{pin}"
        rows += [(name, "drain", parts.drain, "", None),
                 (name, "source", parts.source, "", None),
                 (name, "drain and source", parts.drain + parts.source, key, getattr(access, key))]
        grounds.append((name, parts.ground))
    for name, ground in grounds:
        rows.append((name, "return", ground, "", None))
    rows.append(("larger", "return", max(ground for _, ground in grounds), "r_return", access.r_return))
    return rows


def report(rows):
    lines = [f"{'':8}{'':18}{'extracted':>10}   access file"]
    for name, part, extracted, key, value in rows:
        line = f"{name:8}{part:18}{extracted:10.3f}"
        if key:
            line += f"   {key} {value:.3f}"
        lines.append(line)
    return "\n".join(lines)


def main():
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: python3 -m ondalo.access_check NETLIST [ACCESS_FILE]")
    netlist = Path(sys.argv[1])
    access_path = Path(sys.argv[2]) if len(sys.argv) == 3 else ACCESS
    try:
        network = read_network(netlist)
        access = read_access(access_path)
    except DataError as error:
        sys.exit(f"error: {error}")
    try:
        rows = compare(network, access)
    except DataError as error:
        sys.exit(f"error: {netlist}: {error}")
    print(f"Resistance of the term cell in ohm, {netlist} against {access_path}")
    print(report(rows))


if __name__ == "__main__":
    main()
