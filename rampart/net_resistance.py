"""Wire resistance of nets in an RC extraction."""

import re
from dataclasses import dataclass

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.linalg import splu

from rampart.netlist import element_nodes, logical_lines
from rampart.tables import MeasurementError

NUMBER = re.compile(r"^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt]?)[a-z]*$", re.IGNORECASE)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
         "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}

# Magic ties floating pieces to ground through this much or more.
FLOAT_TIE_OHM = 1e12


@dataclass
class Netlist:
    resistors: list
    terminals: list


@dataclass
class NetResistance:
    net: str
    tied_ohm: float
    worst_ohm: float
    worst_terminal: str
    terminals: int
    nodes: int


def spice_number(text):
    match = NUMBER.match(text)
    if not match:
        raise MeasurementError(f"unreadable value '{text}'")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def read_netlist(text):
    """Wire resistors and device terminals of one flat extracted subcircuit.

    Resistors are (name, node, node, ohm). Terminals are (device, pin, node)
    for every subcircuit call, which is how Magic writes the kit's devices,
    with the device named with its model.
    """
    resistors, terminals = [], []
    for line in logical_lines(text):
        head = line.split()[0].lower()
        if head in (".subckt", ".ends"):
            continue
        kind = head[0]
        if kind not in "rcx":
            raise MeasurementError(f"a line that an RC extraction does not hold: {line}")
        name, positions, fields = element_nodes(line)
        if kind == "r":
            if len(fields) != 4:
                raise MeasurementError(f"a resistor line with {len(fields)} fields: {line}")
            ohm = spice_number(fields[3])
            if not ohm > 0:
                raise MeasurementError(f"a resistor of {fields[3]} ohm: {line}")
            resistors.append((name, fields[1], fields[2], ohm))
        elif kind == "x":
            device = f"{name} ({fields[positions[-1] + 1]})"
            terminals += [(device, pin, fields[k]) for pin, k in enumerate(positions, start=1)]
    if not resistors:
        raise MeasurementError("the netlist holds no resistor, so it is no RC extraction")
    return Netlist(resistors, terminals)


def on_net(node, net):
    """Whether a node is the net's label or one of its pieces (NET__...)."""
    return node == net or node.startswith(net + "__")


def laplacian(size, edges):
    rows, cols, values = [], [], []
    for a, b, conductance in edges:
        rows += [a, b, a, b]
        cols += [a, b, b, a]
        values += [conductance, conductance, -conductance, -conductance]
    return coo_matrix((values, (rows, cols)), shape=(size, size)).tocsc()


def reduced(matrix, keep):
    return matrix[keep, :][:, keep].tocsc()


def net_resistance(netlist, net):
    """Resistance from a net's label to its device terminals.

    The tied figure joins every terminal into one node. The worst figure is
    the largest resistance from the label to one terminal, the others open.
    """
    edges = []
    for name, a, b, ohm in netlist.resistors:
        inside = on_net(a, net), on_net(b, net)
        if all(inside):
            edges.append((a, b, 1.0 / ohm))
        elif any(inside):
            outside = b if inside[0] else a
            if not (outside == "0" and ohm >= FLOAT_TIE_OHM):
                raise MeasurementError(f"{name} joins net {net} to node {outside}")
    pins = [(f"{device} pin {pin}", node) for device, pin, node in netlist.terminals if on_net(node, net)]
    if not pins:
        raise MeasurementError(f"net {net} reaches no device terminal")

    # collect the label's piece of the net
    neighbours = {}
    for a, b, _ in edges:
        neighbours.setdefault(a, []).append(b)
        neighbours.setdefault(b, []).append(a)
    if net not in neighbours and all(node != net for _, node in pins):
        raise MeasurementError(f"net {net} has no label node")
    reached, frontier = {net}, [net]
    while frontier:
        for other in neighbours.get(frontier.pop(), []):
            if other not in reached:
                reached.add(other)
                frontier.append(other)
    cut = [where for where, node in pins if node not in reached]
    if cut:
        raise MeasurementError(f"net {net}: no path from the label to {len(cut)} terminals ({cut[0]} first)")

    # number the nodes and build the conductance matrix
    index = {node: k for k, node in enumerate(sorted(reached))}
    matrix = laplacian(len(index), [(index[a], index[b], g) for a, b, g in edges if a in reached])
    label = index[net]
    terminal_nodes = sorted({index[node] for _, node in pins})

    # tie the terminals to ground and drive 1 A into the label
    if label in terminal_nodes:
        tied = 0.0
    else:
        grounded = set(terminal_nodes)
        free = [k for k in range(len(index)) if k not in grounded]
        drive = np.zeros(len(free))
        drive[free.index(label)] = 1.0
        tied = float(splu(reduced(matrix, free)).solve(drive)[free.index(label)])

    # ground the label and read the diagonal of the inverse at each terminal
    others = [k for k in range(len(index)) if k != label]
    position = {node: k for k, node in enumerate(others)}
    single = {label: 0.0}
    wanted = [node for node in terminal_nodes if node != label]
    if wanted:
        units = np.zeros((len(others), len(wanted)))
        for column, node in enumerate(wanted):
            units[position[node], column] = 1.0
        solved = splu(reduced(matrix, others)).solve(units)
        single.update({node: float(solved[position[node], column]) for column, node in enumerate(wanted)})
    worst_where, worst_node = max(pins, key=lambda pin: single[index[pin[1]]])
    return NetResistance(net, tied, single[index[worst_node]], worst_where, len(pins), len(index))
