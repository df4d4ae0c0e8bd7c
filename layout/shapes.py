"""Layers, rules and placed elements of the SG13G2 layouts"""

import klayout.db as db

# GDS layers of the kit
LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "nsd": (7, 0), "metal1": (8, 0), "psd": (14, 0),
    "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0),
    "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0), "nwell": (31, 0),
    "mim": (36, 0), "vmim": (129, 0), "text": (63, 0),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1"]
VIAS = ["via1", "via2", "via3", "via4", "topvia1"]
PIN = 2
LABEL = 25

# Rules used by the drawing, in nm (a 5 nm grid)
SPACE = {"metal1": 180, "metal2": 210, "metal3": 210, "metal4": 210, "metal5": 210, "topmetal1": 1640}
WIDE_SPACE = {"metal1": 220, "metal2": 240, "metal3": 240, "metal4": 240, "metal5": 240}
CUT = 190
PAD = 380
TOP_CUT = 420
TOP_PAD = 1640


class Element:
    """Shapes, PCell instances and access points in local coordinates.

    An access is a point where the wiring may start: the net, the point and
    the metal that is there (1 to 5), and the side of the element (up or down)
    whose channel it goes to. A riser access is wired on Metal1 instead of
    Metal4 (the resistor array's heads).
    """

    def __init__(self, name):
        self.name = name
        self.shapes = []
        self.instances = []
        self.accesses = []
        self.labels = []

    def box(self, layer, x1, y1, x2, y2, net=None):
        self.shapes.append((layer, db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)), net))

    def instance(self, cell, trans, nets=None):
        """A PCell, with the nets of its Metal1 shapes where they are known (for the checks)."""
        self.instances.append((cell, trans, nets or []))

    def access(self, net, x, y, metal, side="up", riser=False):
        self.accesses.append(Access(net, x, y, metal, side, riser))

    def add(self, other, trans):
        """Copies another element into this one."""
        for layer, box, net in other.shapes:
            self.shapes.append((layer, box.transformed(trans), net))
        for cell, inner, nets in other.instances:
            self.instances.append((cell, trans * inner, [(box.transformed(trans), net) for box, net in nets]))
        for access in other.accesses:
            self.accesses.append(access.transformed(trans))
        for text, layer, point in other.labels:
            self.labels.append((text, layer, trans * point))

    def bbox(self):
        result = db.Box()
        for _, box, _ in self.shapes:
            result += box
        for cell, trans, _ in self.instances:
            result += cell.bbox().transformed(trans)
        return result

    def transformed(self, trans, name=None):
        result = Element(name or self.name)
        result.add(self, trans)
        return result


class Access:
    def __init__(self, net, x, y, metal, side, riser):
        self.net = net
        self.x = x
        self.y = y
        self.metal = metal
        self.side = side
        self.riser = riser

    def transformed(self, trans):
        point = trans * db.Point(self.x, self.y)
        side = self.side
        if (trans * db.Vector(0, 1)).y < 0:
            side = {"up": "down", "down": "up"}[side]
        return Access(self.net, point.x, point.y, self.metal, side, self.riser)

    def __repr__(self):
        return f"Access({self.net} {self.x},{self.y} m{self.metal} {self.side})"


def stack(element, x, y, low, high, net, pad=PAD, base=True):
    """Vias from metal low to metal high (1 to 5) at one point, with square pads.

    With base False the lowest metal is already there (a strap or a head)
    and gets no pad.
    """
    half = pad // 2
    cut = CUT // 2
    for metal in range(low if base else low + 1, high + 1):
        element.box(METALS[metal - 1], x - half, y - half, x + half, y + half, net)
    for level in range(low, high):
        element.box(VIAS[level - 1], x - cut, y - cut, x + cut, y + cut, net)


def label(element, text, metal, x, y, size=PAD):
    """A port label on a metal's pin and text layers."""
    layer = LAYERS[METALS[metal - 1]][0]
    half = size // 2
    element.shapes.append(((layer, PIN), db.Box(x - half, y - half, x + half, y + half), None))
    element.labels.append((text, (layer, LABEL), db.Point(x, y)))


class Canvas:
    """The top cell: emits elements and keeps every drawn box with its net for the checks."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.indexes = {}
        self.drawn = {}

    def layer(self, key):
        pair = LAYERS[key] if isinstance(key, str) else key
        if pair not in self.indexes:
            self.indexes[pair] = self.layout.layer(*pair)
        return self.indexes[pair]

    def emit(self, element):
        for layer, box, net in element.shapes:
            self.cell.shapes(self.layer(layer)).insert(box)
            if isinstance(layer, str) and layer in METALS:
                self.drawn.setdefault(layer, []).append((box, net))
        for cell, trans, nets in element.instances:
            self.cell.insert(db.CellInstArray(cell.cell_index(), trans))
            for box, net in nets:
                self.drawn.setdefault("metal1", []).append((box, net))
        for text, layer, point in element.labels:
            self.cell.shapes(self.layer(layer)).insert(db.Text(text, db.Trans(point)))

    def conflicts(self):
        """Shorts and near misses on the drawn metals, as (layer, net, other net, box).

        Every pair of different nets is checked, and the merged layer for its
        own spacing and notches.
        """
        found = []
        for layer, entries in self.drawn.items():
            merged = db.Region([box for box, _ in entries])
            merged.merge()
            for pair in merged.space_check(SPACE[layer]).each():
                found.append((layer, "spacing", "", pair.bbox()))
            regions = {}
            for box, net in entries:
                if net is None:
                    continue
                regions.setdefault(net, db.Region()).insert(box)
            for region in regions.values():
                region.merge()
            everything = db.Region()
            for region in regions.values():
                everything += region
            names = sorted(regions)
            for index, net in enumerate(names):
                others = db.Region()
                for other in names[index + 1:]:
                    others += regions[other]
                if others.is_empty():
                    continue
                near = regions[net].separation_check(others, SPACE[layer])
                touch = regions[net] & others
                for pair in near.each():
                    found.append((layer, net, nearest(regions, names[index + 1:], pair.bbox()), pair.bbox()))
                for polygon in touch.each():
                    found.append((layer, net, nearest(regions, names[index + 1:], polygon.bbox()), polygon.bbox()))
        return found


def nearest(regions, names, box):
    probe = db.Region(box.enlarged(SPACE["topmetal1"], SPACE["topmetal1"]))
    for name in names:
        if not (regions[name] & probe).is_empty():
            return name
    return "?"
