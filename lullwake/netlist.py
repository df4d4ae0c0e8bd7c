"""Netlist reading shared by the benches"""

import re
from pathlib import Path

from .signals import MeasurementError

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
NODESET = re.compile(r"^\.nodeset\s+v\(([^()\s]+)\)\s*=\s*\S+$")


def logical_lines(text):
    """Netlist lines with continuations joined, comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasurementError(f"continuation line with nothing above it: '{raw}'")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def expanded(text, depth=0):
    """Netlist lines with every .include replaced by the lines of its file."""
    if depth > 8:
        raise MeasurementError("includes nested more than 8 deep")
    lines = []
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".include" and len(words) == 2:
            path = Path(words[1].strip("'\""))
            if not path.is_file():
                raise MeasurementError(f"missing include {path}")
            lines += expanded(path.read_text(), depth + 1)
        else:
            lines.append(line)
    return lines


def definitions(lines):
    """Ports and body of every subcircuit, and the lines outside them."""
    cells = {}
    top = []
    current = None
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            if len(words) < 2:
                raise MeasurementError(f"subcircuit without a name: '{line}'")
            ports = []
            for word in words[2:]:
                if word == "params:" or "=" in word:
                    break
                ports.append(word)
            current = words[1]
            cells[current] = (ports, [])
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            cells[current][1].append(line)
        else:
            top.append(line)
    return cells, top


def element_nets(line):
    """The called cell (None for a primitive) and the nets of one element line."""
    words = line.lower().split()
    kind = words[0][0]
    if kind == ".":
        return None, []
    if kind == "x":
        names = [word for word in words[1:] if "=" not in word]
        if len(names) < 2:
            raise MeasurementError(f"instance without nets or cell: '{line}'")
        return names[-1], names[:-1]
    count = 4 if kind in "egm" else 3 if kind == "q" else 2
    return None, words[1:1 + count]


def transistor_nets(lines):
    """Nets, by hierarchical name, that reach a terminal of a transistor."""
    cells, top = definitions(lines)
    found = set()

    def visit(body, names, prefix, depth):
        if depth > 16:
            raise MeasurementError("subcircuits nested more than 16 deep")
        for line in body:
            cell, nets = element_nets(line)
            nets = ["0" if net in ("0", "gnd") else names.get(net, prefix + net) for net in nets]
            if cell in cells:
                ports, inner = cells[cell]
                if len(ports) != len(nets):
                    raise MeasurementError(f"{line.split()[0]}: {len(nets)} nets on {cell}, which has {len(ports)} ports")
                visit(inner, dict(zip(ports, nets)), f"{prefix}{line.split()[0].lower()}.", depth + 1)
            elif cell in MOS:
                found.update(nets)

    visit(top, {}, "", 0)
    return found


def klu_nodesets(nodesets, lines):
    """The nodeset lines on transistor nets, the only ones the main session needs.

    KLU cannot add the diagonal entry that a nodeset needs, and the rppd
    model leaves none on its end nodes, so a nodeset on a net between two
    rppd segments stops the run with 'out of memory'. Every nodeset also
    costs a pass over the matrix at each load of the first iterations, so
    nets that reach no transistor get none.
    """
    wanted = transistor_nets(lines)
    kept = []
    for line in nodesets.splitlines():
        match = NODESET.match(line)
        if not match:
            raise MeasurementError(f"unreadable nodeset '{line}'")
        if match.group(1).lower() in wanted:
            kept.append(line)
    if not kept:
        raise MeasurementError("no nodeset on a transistor net")
    return "\n".join(kept)
