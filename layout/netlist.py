"""Flat device list of a hand-written SPICE cell"""

import re
from pathlib import Path

PRIMITIVES = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "rppd": "rppd", "cap_cmim": "cmim"}
TERMINALS = {"nmos": ("d", "g", "s", "b"), "pmos": ("d", "g", "s", "b"), "rppd": ("a", "b", "bulk"),
             "cmim": ("top", "bottom")}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


class NetlistError(Exception):
    pass


class Device:
    """One primitive of the flattened cell; sizes in um."""

    def __init__(self, name, kind, nets, params):
        self.name = name
        self.kind = kind
        self.nets = dict(zip(TERMINALS[kind], nets))
        self.w = params["w"]
        self.l = params["l"]
        self.ng = int(params.get("ng", 1))

    def __repr__(self):
        return f"Device({self.name}, {self.kind}, {self.nets}, w={self.w:g}, l={self.l:g}, ng={self.ng})"


def value(text):
    """A SPICE number in um for sizes: 2.5u -> 2.5, 0.13u -> 0.13."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?", text.lower())
    if not match:
        raise NetlistError(f"unreadable number '{text}'")
    number = float(match.group(1)) * SCALE.get(match.group(2), 1.0)
    return round(number * 1e6, 6)


def logical_lines(text, source):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{source}: continuation with nothing above it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuits(paths):
    """Every .subckt of the files, as name -> (ports, instance lines)."""
    found = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise NetlistError(f"missing netlist {path}")
        current = None
        for line in logical_lines(path.read_text(), path):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if current:
                    raise NetlistError(f"{path}: .subckt {words[1]} inside {current}")
                current = words[1].lower()
                if current in found:
                    raise NetlistError(f"{path}: {current} defined twice")
                found[current] = ([word.lower() for word in words[2:]], [])
            elif keyword == ".ends":
                if not current:
                    raise NetlistError(f"{path}: .ends without .subckt")
                current = None
            elif current:
                found[current][1].append(line)
            else:
                raise NetlistError(f"{path}: line outside a subcircuit: '{line}'")
        if current:
            raise NetlistError(f"{path}: {current} has no .ends")
    return found


def flatten(paths, top):
    """The primitives of a cell with hierarchical names (xota.xm1a) and nets (xota.tail)."""
    cells = subcircuits(paths)
    if top not in cells:
        raise NetlistError(f"no subcircuit {top}")
    devices = []
    walk(cells, top, "", {port: port for port in cells[top][0]}, devices)
    return devices


def walk(cells, name, prefix, mapping, devices):
    for line in cells[name][1]:
        words = line.split()
        if words[0][0].lower() != "x":
            raise NetlistError(f"{name}: only subcircuit instances are allowed, got '{line}'")
        params = {}
        positional = []
        for word in words[1:]:
            if "=" in word:
                key, text = word.split("=", 1)
                params[key.lower()] = text
            else:
                positional.append(word.lower())
        cell = positional[-1]
        nets = [mapping.get(net, prefix + net) for net in positional[:-1]]
        instance = prefix + words[0].lower()
        if cell in PRIMITIVES:
            kind = PRIMITIVES[cell]
            if len(nets) != len(TERMINALS[kind]):
                raise NetlistError(f"{instance}: {cell} needs {len(TERMINALS[kind])} nets, got {len(nets)}")
            try:
                sizes = {key: value(params[key]) for key in ("w", "l")}
            except KeyError as missing:
                raise NetlistError(f"{instance}: no {missing} given") from None
            if "ng" in params:
                sizes["ng"] = params["ng"]
            devices.append(Device(instance, kind, nets, sizes))
        elif cell in cells:
            ports = cells[cell][0]
            if len(ports) != len(nets):
                raise NetlistError(f"{instance}: {cell} has {len(ports)} ports, got {len(nets)} nets")
            walk(cells, cell, instance + ".", dict(zip(ports, nets)), devices)
        else:
            raise NetlistError(f"{instance}: unknown cell {cell}")
