"""Kit PCells with their straps and access points"""

import math

import klayout.db as db

from route import COLUMN
from shapes import CUT, LAYERS, TOP_CUT, Element, stack

LIBRARY = "SG13_dev"

# Straps of a transistor: source and drain bars on Metal2 inside the active
# area, a poly bar that joins the gates above it
BAR = 380
SOURCE_Y = 350
DRAIN_INSET = 350
GATE_GAP = 180
GATE_BAR = 300
GATE_METAL_GAP = 185
BARRED_WIDTH = 1290
LATERAL = 800
TAIL = 600
TAIL_JOG = 745
WELL_MARGIN = 1300
# LU.a and LU.b: every part of an active area within 20 um of a tap of its well
TAP_REACH = 20000
TAP_SIZE = 1000


def um_text(value):
    """A PCell parameter string, '2.5u'."""
    return f"{value:g}u"


class Kit:
    """PCell variants of the SG13_dev library, made once each."""

    def __init__(self, layout):
        self.layout = layout
        self.cells = {}

    def cell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            cell = self.layout.create_cell(name, LIBRARY, params)
            if cell is None:
                raise RuntimeError(f"the {LIBRARY} library has no PCell {name}; run inside klayout with KLAYOUT_PATH set")
            self.cells[key] = cell
        return self.cells[key]


def boxes(cell, layer):
    """Boxes of one layer in a cell and its children, unique and sorted by x."""
    index = cell.layout().find_layer(*LAYERS[layer])
    found = set()
    if index is not None:
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            if not shapes.shape().is_text():
                found.add(shapes.shape().bbox().transformed(shapes.trans()))
            shapes.next()
    return sorted(found, key=lambda box: (box.left, box.bottom))


def mos(kit, device, parts=1, sides=None):
    """One transistor (or one of parts equal parts) with its gate on top.

    Access points: source on the left, drain on the right, gate in the
    middle above the device, all facing up unless sides says otherwise
    ({"s": "down"}). Single-finger devices too short for two bars
    bring source and drain out below the device on Metal1.
    """
    sides = {"d": "up", "g": "up", "s": "up", **(sides or {})}
    ng = device.ng // parts
    if ng * parts != device.ng:
        raise ValueError(f"{device.name}: {device.ng} fingers do not split into {parts}")
    width = device.w / parts
    cell = kit.cell(device.kind, model=f"sg13_lv_{device.kind}", w=um_text(width), l=um_text(device.l), ng=str(ng))
    strips = []
    for box in boxes(cell, "metal1"):
        if not strips or box.center().x != strips[-1].center().x:
            strips.append(box)
    fingers = []
    for box in boxes(cell, "gatpoly"):
        if not fingers or box.left != fingers[-1].left:
            fingers.append(box)
    active = db.Box()
    for box in boxes(cell, "activ"):
        active += box
    finger = active.height()
    if len(strips) != ng + 1 or len(fingers) != ng:
        raise RuntimeError(f"{device.name}: PCell drew {len(strips)} strips and {len(fingers)} gates for {ng} fingers")

    element = Element(device.name)
    nets = device.nets
    element.instance(cell, db.Trans(), [(box, nets["s"] if index % 2 == 0 else nets["d"])
                                        for index, box in enumerate(strips)])

    # Gate bar, contacts and Metal1 above the active area
    left, right = fingers[0].left, fingers[-1].right
    if right - left < GATE_BAR:
        middle = (left + right) // 2
        left, right = middle - GATE_BAR // 2, middle + GATE_BAR // 2
    bottom = finger + GATE_GAP
    element.box("gatpoly", left, bottom, right, bottom + GATE_BAR)
    count = max(1, (right - left - 300) // 500 + 1)
    pitch = (right - left - 300) // max(1, count - 1) // 5 * 5 if count > 1 else 0
    contacts = [left + 70 + index * pitch for index in range(count)]
    for x in contacts:
        element.box("cont", x, bottom + 70, x + 160, bottom + 230)
    metal = finger + GATE_METAL_GAP
    gate_x = (left + right) // 2 // 5 * 5
    element.box("metal1", min(contacts[0] - 50, gate_x - 160), metal, max(contacts[-1] + 210, gate_x + 160),
                metal + GATE_BAR, nets["g"])
    gate_y = metal + GATE_BAR // 2
    stack(element, gate_x, gate_y, 1, 2, nets["g"], base=False)
    element.access(nets["g"], gate_x, gate_y, 2, sides["g"])

    centers = [box.center().x for box in strips]
    sources = centers[0::2]
    drains = centers[1::2]
    if finger >= BARRED_WIDTH:
        drain_y = finger - DRAIN_INSET
        for x in sources:
            via1(element, x, SOURCE_Y, nets["s"])
        for x in drains:
            via1(element, x, drain_y, nets["d"])
        source_x = sources[0] - LATERAL
        drain_x = drains[-1] + LATERAL
        half = BAR // 2
        element.box("metal2", source_x - half, SOURCE_Y - half, sources[-1] + half, SOURCE_Y + half, nets["s"])
        element.box("metal2", drains[0] - half, drain_y - half, drain_x + half, drain_y + half, nets["d"])
        element.access(nets["s"], source_x, SOURCE_Y, 2, sides["s"])
        element.access(nets["d"], drain_x, drain_y, 2, sides["d"])
    elif ng == 1:
        # Tails below the device, source to the left and drain to the right
        for x, side, terminal in ((sources[0], -1, "s"), (drains[0], 1, "d")):
            net = nets[terminal]
            end = x + side * LATERAL
            element.box("metal1", x - 80, -TAIL_JOG, x + 80, 0, net)
            element.box("metal1", min(x - 80, end - 145), -TAIL_JOG, max(x + 80, end + 145), -TAIL_JOG + 290, net)
            stack(element, end, -TAIL, 1, 2, net, base=False)
            element.access(net, end, -TAIL, 2, sides[terminal])
    else:
        raise ValueError(f"{device.name}: fingers of {finger} nm are too short for source and drain bars")
    return element


def via1(element, x, y, net):
    """Via1 on a 0.16 um source or drain strip, the strip widened under it."""
    element.box("metal1", x - 105, y - 145, x + 105, y + 145, net)
    element.box("via1", x - CUT // 2, y - CUT // 2, x + CUT // 2, y + CUT // 2, net)


def resistor(kit, device):
    """An rppd laid along x, with an access at each head."""
    cell = kit.cell("rppd", w=um_text(device.w), l=um_text(device.l), b="0", ps="0.18u")
    heads = boxes(cell, "metal1")
    if len(heads) != 2:
        raise RuntimeError(f"{device.name}: rppd drew {len(heads)} heads")
    element = Element(device.name)
    turn = db.Trans(db.Trans.R270)
    first = heads[0].transformed(turn)
    nets = [device.nets["a"], device.nets["b"]]
    element.instance(cell, turn, [(heads[0].transformed(turn), nets[0]), (heads[1].transformed(turn), nets[1])])
    for head, net in zip([box.transformed(turn) for box in heads], nets):
        x, y = head.center().x // 5 * 5, head.center().y // 5 * 5
        stack(element, x, y, 1, 2, net, base=False)
        element.access(net, x, y, 2)
    return element.transformed(db.Trans(-element.bbox().left, -first.bottom))


def capacitor(kit, device, tab_x=None):
    """A cap_cmim with its plates brought out above it: the bottom plate on a Metal5 tab, the top
    plate through TopMetal1 and TopVia1 to a Metal5 pad. Both end on Metal4 pads."""
    cell = kit.cell("cmim", w=um_text(device.w), l=um_text(device.l))
    element = Element(device.name)
    element.instance(cell, db.Trans())
    plate = boxes(cell, "topmetal1")[0]
    bottom = boxes(cell, "metal5")[0]
    top_x = plate.left + 820 if tab_x is None else tab_x
    bottom_x = top_x + 1400

    # Bottom plate
    element.box("metal5", bottom_x - 190, bottom.top - 10, bottom_x + 190, bottom.top + 600, device.nets["bottom"])
    y = bottom.top + 400
    element.box("via4", bottom_x - 95, y - 95, bottom_x + 95, y + 95)
    element.box("metal4", bottom_x - 190, y - 190, bottom_x + 190, y + 190, device.nets["bottom"])
    element.access(device.nets["bottom"], bottom_x, y, 4)

    # Top plate
    via = bottom.top + 1250
    element.box("topmetal1", top_x - 820, plate.top - 500, top_x + 820, via + 630)
    element.box("topvia1", top_x - TOP_CUT // 2, via - TOP_CUT // 2, top_x + TOP_CUT // 2, via + TOP_CUT // 2)
    element.box("metal5", top_x - 310, via - 310, top_x + 310, via + 310, device.nets["top"])
    element.box("via4", top_x - 95, via - 95, top_x + 95, via + 95)
    element.box("metal4", top_x - 190, via - 190, top_x + 190, via + 190, device.nets["top"])
    element.access(device.nets["top"], top_x, via, 4)
    return element


def tap(kit, kind, net, side="up", size=TAP_SIZE, height=None):
    """A ptap1 or ntap1 size wide and height tall (square unless given), with its access
    in the middle of its top square; the ntap is 1 um wide for NBL.a."""
    height = height or size
    cell = kit.cell(kind, w=um_text(size / 1000), l=um_text(height / 1000))
    element = Element(f"{kind}_{net}")
    metal = boxes(cell, "metal1")
    element.instance(cell, db.Trans(), [(box, net) for box in metal])
    x = size // 2 // 5 * 5
    y = (height - size // 2) // 5 * 5
    stack(element, x, y, 1, 2, net, base=False)
    element.access(net, x, y, 2, side)
    return element


def pack(name, members, gap=600, mirrored=(), avoid=(), origin=0):
    """Elements side by side from x = 0, gap apart; names in mirrored are flipped in x.

    A member moves right until none of its accesses lies within a column of
    the x positions in avoid, given for the pack placed at origin.
    """
    element = Element(name)
    x = 0
    for member in members:
        trans = db.Trans(db.Trans.M90) if member.name in mirrored else db.Trans()
        placed = member.transformed(trans)
        shift = x - placed.bbox().left
        while any(abs(origin + shift + access.x - column) < COLUMN for access in placed.accesses for column in avoid):
            shift += 100
        element.add(placed, db.Trans(shift, 0))
        x = shift + placed.bbox().right + gap
    return element


def well(kit, name, members, net, side="up", gap=600, tap_every=15000, mirrored=(), avoid=(), origin=0):
    """PMOS side by side in one NWell, with ntaps at both ends and every tap_every nm between."""
    return tied(kit, name, members, "ntap1", net, side, gap, tap_every, mirrored, True, avoid, origin)


def substrate(kit, name, members, side="up", gap=600, tap_every=15000, mirrored=(), avoid=(), origin=0,
              net="vss"):
    """NMOS side by side with ptaps at both ends and every tap_every nm between (LU.b asks for 20 um).

    A member that the taps beside it do not reach brings a tap of its own
    inside it (the input pair's quad).
    """
    return tied(kit, name, members, "ptap1", net, side, gap, tap_every, mirrored, False, avoid, origin)


def tied(kit, name, members, kind, net, side, gap, tap_every, mirrored, nwell, avoid, origin):
    items = [tap(kit, kind, net, side)]
    run = 0
    for member in members:
        width = member.bbox().width()
        reach_check(member, kind, gap)
        if run and run + width > tap_every:
            items.append(tap(kit, kind, net, side))
            run = 0
        items.append(member)
        run += width + gap
    items.append(tap(kit, kind, net, side))
    element = pack(name, items, gap, mirrored, avoid, origin)
    if nwell:
        element.box("nwell", *well_box(element))
    return element


def reach_check(member, kind, gap):
    """Refuses a member whose top middle lies beyond TAP_REACH of the 1 um taps beside it,
    which stand gap away at the foot of the row, unless it holds a tap of its own."""
    if any(cell.name.startswith(kind) for cell, _, _ in member.instances):
        return
    box = member.bbox()
    if math.hypot(box.width() / 2 + gap, box.height() - TAP_SIZE) > TAP_REACH:
        raise ValueError(f"{member.name}: {box.width() / 1000:.1f} by {box.height() / 1000:.1f} um "
                         f"is beyond {TAP_REACH / 1000:g} um of the {kind} beside it; give it a tap inside")


def well_box(element):
    """The NWell of a group: its bounding box, and at least WELL_MARGIN around every ntap.

    The deck generates nBuLay 1 um inside every NWell wider than 3 um, and an
    ntap1 brings its own nBuLay 0.24 um around its active area. Where the two
    overlap in part, the union has slivers under 1 um (NBL.a), so the NWell
    is drawn wide enough that the generated layer covers the tap's.
    """
    box = element.bbox()
    for cell, trans, _ in element.instances:
        if cell.name.startswith("ntap1"):
            box += cell.bbox().transformed(trans).enlarged(WELL_MARGIN, WELL_MARGIN)
    return box.left, box.bottom, box.right, box.top
