"""Matched arrays: the rppd segment array and the capacitor banks"""

import klayout.db as db

from devices import boxes, um_text
from shapes import TOP_CUT, Element, stack

# Resistor array
SEGMENT_PITCH = 680
DUMMIES = 2

# Capacitor banks
UNIT_PITCH = 7600
LINE_PITCH = 1200
LINE_OFFSET = 700
LINE = 300
BUS_PITCH = 700
BITS = 4


def string_order(strings):
    """Strings left to right: the left half, then its mirror image with the sides swapped."""
    order = LEFT_HALF + [mirror(name) for name in reversed(LEFT_HALF)]
    missing = set(strings) - set(order)
    extra = set(order) - set(strings)
    if missing or extra or len(order) != len(set(order)):
        raise ValueError(f"string order: missing {sorted(missing)}, unknown {sorted(extra)}")
    return order


def mirror(name):
    """The same string on the other side: pp3 <-> pn3, r1p_2 <-> r1n_2."""
    if name.startswith("r1"):
        return "r1" + {"p": "n", "n": "p"}[name[2]] + name[3:]
    return "p" + {"p": "n", "n": "p"}[name[1]] + name[2:]


# DAC units pp0..pp6 (p side) and pn0..pn6 (n side), R1 strings r1p_1..3 and
# r1n_1..3. The right half mirrors the left with the sides swapped. This left
# half, the best of a seeded random search, puts the two sides' DAC centroids
# 0.2 segments apart and the R1 centroids 4 segments apart.
LEFT_HALF = ["r1n_2", "pn3", "pn5", "pp0", "r1p_3", "pp1", "r1p_1", "pp2", "pp4", "pp6"]


def centroids(order, lengths):
    """Segment centroid of each group ('pp', 'pn', 'r1p', 'r1n') in segment pitches from the array's middle."""
    position = DUMMIES
    sums = {}
    for name in order:
        group = name.split("_")[0] if name.startswith("r1") else name[:2]
        count = lengths[name]
        total, segments = sums.get(group, (0.0, 0))
        sums[group] = (total + count * (position + (count - 1) / 2), segments + count)
        position += count
    middle = (position + DUMMIES - 1) / 2
    return {group: total / segments - middle for group, (total, segments) in sums.items()}


def resistor_array(kit, width, length, strings, order, vss="vss"):
    """One row of equal rppd segments, every string a serpentine of its own.

    Every segment is width by length um. strings maps a string's name to
    (segments, start net, end net, start side);
    start side is 'bottom' for a DAC unit (its switch is below) and 'top' for
    an R1 string, whose both ends go to the channel above. Two dummy segments
    at each end are joined at the bottom and tied to vss at the top.
    """
    segment = kit.cell("rppd", w=um_text(width), l=um_text(length), b="0", ps="0.18u")
    element = Element("resistor_array")
    names = ["dummy"] * DUMMIES + [name for name in order for _ in range(strings[name][0])] + ["dummy"] * DUMMIES
    first = {}
    for index, name in enumerate(names):
        first.setdefault(name, index)
    for index, name in enumerate(names):
        element.instance(segment, db.Trans(index * SEGMENT_PITCH, 0))
    heads = boxes(segment, "metal1")
    bottom, top = heads[0], heads[1]

    def head(index, which):
        box = bottom if which == "bottom" else top
        return box.moved(index * SEGMENT_PITCH, 0)

    def joint(index, which, net):
        left, right = head(index, which), head(index + 1, which)
        element.box("metal1", left.left, left.bottom, right.right, left.top, net)

    def end(index, which, net):
        box = head(index, which)
        x = box.center().x // 5 * 5
        y = box.center().y // 5 * 5
        element.box("metal1", box.left, box.bottom, box.right, box.top, net)
        element.access(net, x, y, 1, "up" if which == "top" else "down", riser=True)

    # Dummies: pairs joined at the bottom, tops on vss
    total = len(names)
    for start in (0, total - DUMMIES):
        for pair in range(start, start + DUMMIES, 2):
            joint(pair, "bottom", f"{vss}_dummy{pair}")
            end(pair, "top", vss)
            end(pair + 1, "top", vss)

    # Strings, each joined alternately at the bottom and the top
    for name in order:
        count, start_net, end_net, start_side = strings[name]
        index = first[name]
        side = start_side
        end(index, side, start_net)
        for step in range(count - 1):
            side = "top" if side == "bottom" else "bottom"
            joint(index + step, side, f"{name}.{step + 1}")
        side = "top" if side == "bottom" else "bottom"
        end(index + count - 1, side, end_net)
    return element, first


def unit_map():
    """Bit of each unit cell in a 4 x 4 array, (row, column) -> bit, 'dummy' for the spare cell.

    Bit 3 takes the corners and the middle four, bit 2 and bit 1 sit point
    symmetric about the centre, so bits 1 to 3 share the array's centroid.
    """
    cells = {}
    for row, column in ((0, 0), (0, 3), (3, 0), (3, 3), (1, 1), (1, 2), (2, 1), (2, 2)):
        cells[(row, column)] = 3
    for row, column in ((0, 1), (3, 2), (2, 0), (1, 3)):
        cells[(row, column)] = 2
    for row, column in ((0, 2), (3, 1)):
        cells[(row, column)] = 1
    cells[(1, 0)] = 0
    cells[(2, 3)] = "dummy"
    return cells


def cap_bank(kit, name, fixed, unit, nets):
    """The trimmed capacitor of one integrator side.

    fixed and unit are the cap_cmim sizes in um; nets gives 'out' (the top
    plates), 'vg' (the fixed cap's bottom plate) and 's0' to 's3'. Every
    column of unit cells has one Metal4 line per bit under it; the lines,
    the vg tab and the out tab end below the fixed cap, facing down.
    """
    element = Element(name)
    cell = kit.cell("cmim", w=um_text(unit), l=um_text(unit))
    plate = boxes(cell, "metal5")[0]
    top_plate = boxes(cell, "topmetal1")[0]
    cells = unit_map()
    lines = {}
    for (row, column), bit in cells.items():
        x, y = column * UNIT_PITCH, row * UNIT_PITCH
        net = nets["out"] if bit == "dummy" else nets[f"s{bit}"]
        element.instance(cell, db.Trans(x, y))
        element.box("metal5", x + plate.left, y + plate.bottom, x + plate.right, y + plate.top, net)
        slot = BITS if bit == "dummy" else bit
        line_x = x + LINE_OFFSET + slot * LINE_PITCH
        via_y = y + plate.bottom + 300
        element.box("via4", line_x - 95, via_y - 95, line_x + 95, via_y + 95)
        lines.setdefault((column, slot), [line_x, via_y, net])
        lines[(column, slot)][1] = max(lines[(column, slot)][1], via_y)

    # Top plates joined by one TopMetal1 sheet
    span = 3 * UNIT_PITCH
    element.box("topmetal1", top_plate.left, top_plate.bottom, span + top_plate.right, span + top_plate.top,
                nets["out"])

    # Fixed capacitor below, its top plate joined to the sheet
    big = kit.cell("cmim", w=um_text(fixed), l=um_text(fixed))
    big_plate = boxes(big, "metal5")[0]
    big_top = boxes(big, "topmetal1")[0]
    middle = (plate.left + span + plate.right) // 2
    fixed_x = (middle - big_plate.width() // 2 - big_plate.left) // 5 * 5
    fixed_y = plate.bottom - 300 - big_plate.top
    element.instance(big, db.Trans(fixed_x, fixed_y))
    element.box("metal5", fixed_x + big_plate.left, fixed_y + big_plate.bottom, fixed_x + big_plate.right,
                fixed_y + big_plate.top, nets["vg"])
    strap_x = UNIT_PITCH + (top_plate.left + top_plate.right) // 2
    element.box("topmetal1", strap_x - 820, fixed_y + big_top.top - 500, strap_x + 820, top_plate.bottom + 500,
                nets["out"])

    # Tabs below the fixed capacitor, in the gaps between the line groups
    bottom_edge = fixed_y + big_plate.bottom
    vg_x = LINE_OFFSET + BITS * LINE_PITCH + (UNIT_PITCH - BITS * LINE_PITCH) // 2 // 5 * 5
    out_x = vg_x + UNIT_PITCH
    element.box("metal5", vg_x - 190, bottom_edge - 600, vg_x + 190, bottom_edge + 10, nets["vg"])
    stack(element, vg_x, bottom_edge - 400, 4, 5, nets["vg"])
    via = bottom_edge - 1210
    element.box("topmetal1", out_x - 820, fixed_y + big_top.bottom + 500, out_x + 820, via - 630, nets["out"])
    element.box("topvia1", out_x - TOP_CUT // 2, via - TOP_CUT // 2, out_x + TOP_CUT // 2, via + TOP_CUT // 2)
    element.box("metal5", out_x - 310, via - 310, out_x + 310, via + 310, nets["out"])
    stack(element, out_x, via, 4, 5, nets["out"])

    # One Metal3 bus per bit and one for out below the tabs, each with one access
    bus_y = {slot: via - 1000 - slot * BUS_PITCH for slot in range(BITS + 1)}
    access_y = bus_y[BITS] - 900
    occupied = [vg_x, out_x] + [line_x for line_x, _, _ in lines.values()]
    spans = {slot: [] for slot in range(BITS + 1)}
    for (column, slot), (line_x, top_y, net) in sorted(lines.items()):
        element.box("metal4", line_x - LINE // 2, bus_y[slot], line_x + LINE // 2, top_y + 190, net)
        element.box("metal4", line_x - 190, top_y - 190, line_x + 190, top_y + 190, net)
        stack(element, line_x, bus_y[slot], 3, 4, net)
        spans[slot].append(line_x)
    element.box("metal4", out_x - LINE // 2, access_y, out_x + LINE // 2, via, nets["out"])
    stack(element, out_x, bus_y[BITS], 3, 4, nets["out"])
    spans[BITS].append(out_x)
    element.box("metal4", vg_x - LINE // 2, access_y, vg_x + LINE // 2, bottom_edge - 400, nets["vg"])
    element.access(nets["out"], out_x, access_y, 4, "down")
    element.access(nets["vg"], vg_x, access_y, 4, "down")
    for slot in range(BITS):
        net = nets[f"s{slot}"]
        x = free_column(occupied, min(spans[slot]) - 2 * LINE_PITCH)
        occupied.append(x)
        spans[slot].append(x)
        stack(element, x, bus_y[slot], 3, 4, net)
        element.box("metal4", x - LINE // 2, access_y, x + LINE // 2, bus_y[slot], net)
        element.access(net, x, access_y, 4, "down")
    for slot, xs in spans.items():
        net = nets["out"] if slot == BITS else nets[f"s{slot}"]
        element.box("metal3", min(xs) - 190, bus_y[slot] - 150, max(xs) + 190, bus_y[slot] + 150, net)
    return element


def free_column(occupied, start, pitch=800):
    """The first x from start, in steps of 100 nm, at least pitch from every occupied column."""
    x = start // 100 * 100
    while any(abs(x - other) < pitch for other in occupied):
        x += 100
    return x
