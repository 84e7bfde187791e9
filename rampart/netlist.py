"""SPICE netlists: subcircuits, nodes and broken nets."""

import re
from pathlib import Path

from rampart.tables import MeasurementError

# nodes of each primitive, by the first letter of its name
PRIMITIVE_NODES = {"r": 2, "c": 2, "l": 2, "d": 2, "v": 2, "i": 2, "b": 2,
                   "e": 4, "g": 4, "f": 2, "h": 2, "s": 4, "w": 2, "m": 4, "j": 3, "q": 3}


def logical_lines(text):
    """Lines of a netlist with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise MeasurementError("a netlist begins with a continuation line")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def tokens(line):
    """Fields of an element line, with 'key = value' joined into one field."""
    return re.sub(r"\s*=\s*", "=", line).split()


def element_nodes(line):
    """Name, node positions and fields of an element line.

    A subcircuit call's nodes are the fields between its name and the last
    field before its parameters, which is the subcircuit's name.
    """
    fields = tokens(line)
    kind = fields[0][0].lower()
    if kind == "x":
        plain = [k for k, field in enumerate(fields) if "=" not in field]
        last = plain[-1]
        if last < 2:
            raise MeasurementError(f"a subcircuit call without nodes: {line}")
        return fields[0], list(range(1, last)), fields
    if kind not in PRIMITIVE_NODES:
        raise MeasurementError(f"an element of unknown kind: {line}")
    count = PRIMITIVE_NODES[kind]
    if len(fields) <= count:
        raise MeasurementError(f"an element with too few fields: {line}")
    return fields[0], list(range(1, count + 1)), fields


def read_subcircuits(paths):
    """Subcircuits of the given files, by lower-case name, as (ports, body lines)."""
    found = {}
    for path in paths:
        lines = logical_lines(Path(path).read_text())
        current = None
        for line in lines:
            head = line.split()[0].lower()
            if head == ".subckt":
                fields = tokens(line)
                name = fields[1].lower()
                ports = [field for field in fields[2:] if "=" not in field]
                current = (name, ports, [])
            elif head == ".ends":
                if current is None:
                    raise MeasurementError(f"{path}: .ends without .subckt")
                found[current[0]] = (current[1], current[2])
                current = None
            elif current is not None:
                current[2].append(line)
        if current is not None:
            raise MeasurementError(f"{path}: .subckt {current[0]} has no .ends")
    return found


def included_files(text, base):
    """Files named by the .include lines of a netlist."""
    paths = []
    for line in logical_lines(text):
        fields = line.split(None, 1)
        if fields[0].lower() == ".include" and len(fields) == 2:
            path = Path(fields[1].strip().strip("\"'"))
            paths.append(path if path.is_absolute() else Path(base) / path)
    return paths


def netlist_cells(path):
    """Subcircuits of a netlist and of the files that it includes.

    A drawn cell's extraction is written into the netlist itself, and the
    schematic cells are included from their own files.
    """
    path = Path(path)
    return read_subcircuits([path] + included_files(path.read_text(), path.parent))


def split_net(body, net, toward, new_net):
    """Move to new_net the `net` terminal of every element that also touches `toward`.

    Returns the new body and the names of the moved elements. Elements are
    found by their nets, so renumbered or split devices are all moved.
    """
    net, toward = net.lower(), toward.lower()
    moved, result = [], []
    for line in body:
        if line.startswith("."):
            result.append(line)
            continue
        name, positions, fields = element_nodes(line)
        nodes = [fields[k].lower() for k in positions]
        if net in nodes and toward in nodes:
            for k in positions:
                if fields[k].lower() == net:
                    fields[k] = new_net
            moved.append(name)
            result.append(" ".join(fields))
        else:
            result.append(line)
    if not moved:
        raise MeasurementError(f"no element joins nets {net} and {toward}")
    return result, moved


def has_net(body, net):
    """Whether any element of a body touches the net."""
    net = net.lower()
    for line in body:
        if line.startswith("."):
            continue
        _, positions, fields = element_nodes(line)
        if any(fields[k].lower() == net for k in positions):
            return True
    return False


def write_subcircuit(name, ports, body):
    """Text of a subcircuit."""
    return "\n".join([f".subckt {name} {' '.join(ports)}", *body, f".ends {name}", ""])
