# integrator1 layout

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

import klayout.db as db

from arrays import SEGMENT_PITCH, cap_bank, resistor_array, string_order
from devices import TAP_SIZE, Kit, capacitor, mos, pack, resistor, substrate, tap, well, well_box
from netlist import flatten, subcircuits
from route import COLUMN, Block, Channel, Row
from shapes import Canvas, Element, label

ROOT = os.path.dirname(HERE)
CIRCUITS = [os.path.join(ROOT, "circuits", name) for name in ("integrator1.sp", "ota1.sp", "capbank1.sp", "dac1.sp")]
OUTPUT = os.path.join(ROOT, "build", "gds", "integrator1.gds")
TOP = "integrator1"

# Gaps between groups in a row; NWells of different nets need 1.8 um of PWell
# beyond the margins that their ntaps get
GROUP_GAP = 4600
ROW_GAP = 1200

# The input quad: its lower half's shift, and the gap between the devices of
# a half. Both gaps overlap over QUAD_GAP - QUAD_SHIFT = 2.2 um, which holds
# the 1 um ptap strip 0.6 um clear of each side.
QUAD_SHIFT = 1600
QUAD_GAP = 3800


class Drawing:
    """The devices of the netlist, each drawn exactly once."""

    def __init__(self, kit, devices):
        self.kit = kit
        self.devices = devices
        self.used = set()

    def device(self, name):
        if name in self.used:
            raise RuntimeError(f"{name} is drawn twice")
        if name not in self.devices:
            raise RuntimeError(f"{name} is not in the netlist")
        self.used.add(name)
        return self.devices[name]

    def mos(self, name, parts=1, sides=None):
        device = self.device(name)
        if parts == 1:
            return mos(self.kit, device, 1, sides)
        return [rename(mos(self.kit, device, parts, sides), f"{name}#{part}") for part in range(parts)]

    def resistor(self, name):
        return resistor(self.kit, self.device(name))

    def capacitor(self, name):
        return capacitor(self.kit, self.device(name))

    def missing(self):
        return sorted(set(self.devices) - self.used)


def rename(element, name):
    element.name = name
    return element


def stacked(name, lines, offset=1600, spacing=1400):
    """Horizontal resistors one above the other, each line shifted so that no two heads share a column."""
    element = Element(name)
    y = 0
    for number, line in enumerate(lines):
        x = number * offset
        for item in line:
            box = item.bbox()
            element.add(item, db.Trans(x - box.left, y - box.bottom))
            x += box.width() + 3 * offset
        y += max(item.bbox().height() for item in line) + spacing
    return element


def resistor_rows(draw):
    """The array of equal segments: R1 of both sides and the 14 DAC1 units."""
    devices = draw.devices
    segment = devices["xr1p.xr1_1"]
    strings = {}
    for side, vg in (("p", "xp"), ("n", "xn")):
        for string in (1, 2, 3):
            names = [f"xr1{side}.xr{string}_{index}" for index in range(1, 13)]
            for name in names:
                draw.device(name)
            strings[f"r1{side}_{string}"] = (12, f"in{side}", vg, "top")
    dac_sides = (("p", "xn"), ("n", "xp"))
    for side, output in dac_sides:
        for unit in range(7):
            names = [name for name in devices if name.startswith(f"xdac.xr{side}{unit}_")]
            for name in names:
                draw.device(name)
            if any(devices[name].w != segment.w or devices[name].l != segment.l for name in names):
                raise RuntimeError(f"DAC unit {side}{unit} is not made of the R1 segment")
            strings[f"p{side}{unit}"] = (len(names), f"xdac.t{side}{unit}", output, "bottom")
    order = string_order(strings)
    array, first = resistor_array(draw.kit, segment.w, segment.l, strings, order)

    # Switches of each DAC unit under its string: PMOS to VREFP in one NWell, NMOS to VREFN below
    pmos_items = []
    nmos_items = []
    for side, _ in dac_sides:
        for unit in range(7):
            left = first[f"p{side}{unit}"] * SEGMENT_PITCH
            sides = {"d": "up", "s": "down", "g": "down"}
            pmos = draw.mos(f"xdac.xs{side}p{unit}", sides=sides)
            nmos = draw.mos(f"xdac.xs{side}n{unit}", sides=sides)
            pmos_items.append((pmos, left + 1500))
            nmos_items.append((nmos, left + 8000))
            pmos_items.append((tap(draw.kit, "ntap1", "vdd", "down"), left + 12000))
            nmos_items.append((tap(draw.kit, "ptap1", "vss", "down"), left + 5200))
    upper = Row("dac_pmos", ROW_GAP)
    lower = Row("dac_nmos", ROW_GAP)
    for items, row in ((pmos_items, upper), (nmos_items, lower)):
        for element, x in items:
            row.place(element, db.Trans(x - element.bbox().left, 0))
    merged = Element("dac_well")
    for element in upper.items:
        merged.add(element, db.Trans())
    upper.items[0].box("nwell", *well_box(merged))
    top = Row("array", ROW_GAP)
    top.place(array)
    return lower, upper, top


def bank_parts(draw, side):
    """One capacitor bank: the cap array, and its switches and inverters as three groups."""
    bank = f"xbank{side}"
    vg = f"x{side}"
    unit = draw.devices[f"{bank}.xc0_1"]
    fixed = draw.devices[f"{bank}.xcfix"]
    for name in [name for name in draw.devices if name.startswith(f"{bank}.xc")]:
        draw.device(name)
    nets = {"out": f"out{side}", "vg": vg, **{f"s{bit}": f"{bank}.s{bit}" for bit in range(4)}}
    array = cap_bank(draw.kit, bank, fixed.w, unit.w, nets)
    nmos = [draw.mos(f"{bank}.x{kind}{bit}") for bit in range(4) for kind in ("sn", "in")]
    switches = [draw.mos(f"{bank}.xsp{bit}") for bit in range(4)]
    inverters = [draw.mos(f"{bank}.xip{bit}") for bit in range(4)]
    groups = {
        "nmos": ("substrate", f"{bank}_nmos", nmos, "vss"),
        "switches": ("well", f"{bank}_switches", switches, vg),
        "inverters": ("well", f"{bank}_inverters", inverters, "vdd"),
    }
    return array, groups


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    cell = layout.create_cell(TOP)
    devices = {device.name: device for device in flatten(CIRCUITS, TOP)}
    ports = subcircuits(CIRCUITS)[TOP][0]
    draw = Drawing(Kit(layout), devices)
    kit = draw.kit

    # Draw the resistor array and the DAC switches under it
    dac_nmos, dac_pmos, array = resistor_rows(draw)

    # Place both banks outside and the op-amp's capacitors between them
    bank_p, groups_p = bank_parts(draw, "p")
    bank_n, groups_n = bank_parts(draw, "n")
    flip = db.Trans(db.Trans.M0)
    caps = Row("caps", ROW_GAP)
    cap_items = [bank_p.transformed(flip)]
    for name in ("xota.xcca", "xota.xcsa", "xota.xcdeg", "xota.xcsb", "xota.xccb"):
        cap_items.append(draw.capacitor(name).transformed(flip))
    cap_items.append(bank_n.transformed(flip * db.Trans(db.Trans.M90)))
    place_spread(caps, cap_items, array.bbox())

    # Stack the op-amp's resistors in three lines below the capacitors
    res = Row("resistors", ROW_GAP)
    lines = [[draw.resistor("xota.xrsa")], [draw.resistor("xota.xrsb")],
             [draw.resistor(name) for name in ("xota.xr_cas", "xota.xrdeg", "xota.xrza", "xota.xrzb")]]
    place_spread(res, [stacked("ota_resistors", lines)], array.bbox(), avoid=columns(caps, "down"))

    # Put the bank switches, the op-amp's loads and second stage next to the bank channel
    load_a = draw.mos("xota.xm5fa", 2)
    load_b = draw.mos("xota.xm5fb", 2)
    loads = [draw.mos("xota.xm6a"), load_a[0], load_b[0], load_b[1], load_a[1], draw.mos("xota.xm6b")]
    specs = {kind: group_spec(kit, *group) for kind, group in groups_p.items()}
    mirrored = {kind: group_spec(kit, *group) for kind, group in groups_n.items()}
    near = Row("pmos_near", ROW_GAP)
    place_groups(near, [specs["nmos"], specs["switches"], group_spec(kit, "well", "ota_loads", loads, "vdd"),
                        mirrored["switches"], mirrored["nmos"]], array.bbox(), columns(caps, "up"), flip)

    # Put the other PMOS and the bank inverters behind them, facing a channel of their own
    pmos_rest = [
        draw.mos("xota.xm16"), draw.mos("xota.xm14"), draw.mos("xota.xm12a"), draw.mos("xota.xm12b"),
        draw.mos("xota.xm18"), draw.mos("xota.xsw_o1a"), draw.mos("xota.xsw_o1b"), draw.mos("xota.xsw_cmc"),
        draw.mos("xota.xsw_cmd"), draw.mos("xota.xsw_pb"), draw.mos("xota.xpdi_p"), draw.mos("xpdinvp"),
        draw.mos("xrstpp"), draw.mos("xrstpn"),
    ]
    far = Row("pmos_far", ROW_GAP)
    place_groups(far, [specs["inverters"], group_spec(kit, "well", "ota_pmos", pmos_rest, "vdd"),
                       mirrored["inverters"]], array.bbox(), ())

    # Give the output stage, bias and CMFB one NMOS row, and the input pair and cascodes another
    nmos_one = [
        draw.mos("xota.xm7a"), draw.mos("xota.xft_7a"), draw.mos("xota.xm0"), draw.mos("xota.xsw_ibn"),
        draw.mos("xota.xm15"), draw.mos("xota.xft_pb"), draw.mos("xota.xm17"), draw.mos("xota.xsw_cas"),
        draw.mos("xota.xm11a"), draw.mos("xota.xm11b"), draw.mos("xota.xm13a"), draw.mos("xota.xm13b"),
        draw.mos("xota.xft_cm"), draw.mos("xota.xm19"), draw.mos("xota.xcl_cmn"), draw.mos("xota.xpdi_n"),
        draw.mos("xpdinvn"), draw.mos("xrstnp"), draw.mos("xrstnn"), draw.mos("xota.xft_7b"),
        draw.mos("xota.xm7b"),
    ]

    # Draw the input pair as a cross-coupled quad, its lower half shifted so that its stubs pass the upper half
    quad = input_quad(draw)
    nmos_two = [
        draw.mos("xota.xm3a"), quad, draw.mos("xota.xm3b"), draw.mos("xota.xmt"),
        draw.mos("xota.xmc"), draw.mos("xota.xft_t"),
    ]
    pair_row = Row("pair", ROW_GAP)
    place_groups(pair_row, [group_spec(kit, "substrate", "ota_pair", nmos_two, "vss")], array.bbox(), ())
    nmos_row = Row("nmos", ROW_GAP)
    place_groups(nmos_row, [group_spec(kit, "substrate", "ota_nmos", nmos_one, "vss")], array.bbox(), ())

    missing = draw.missing()
    if missing:
        raise RuntimeError(f"devices not drawn: {missing[:8]} and {max(0, len(missing) - 8)} more")

    # Stack the bands from the bottom and wire them
    bands = [
        res, Channel("resistors"), caps, Channel("banks"), near, far, Channel("stage"), nmos_row, Channel("bias"),
        pair_row, Channel("pair"), Channel("references"), dac_nmos, dac_pmos, Channel("dac"), array, Channel("inputs"),
    ]
    single = [net for net in ports if len(accesses_of(bands).get(net, [])) == 1]
    block = Block(bands, ports, single=single)
    wiring = block.wire()
    for band in bands:
        if isinstance(band, Channel):
            print(f"channel {band.name:10s} {band.bottom / 1000:6.1f} to {band.top / 1000:6.1f} um, "
                  f"{len(band.nets)} tracks")
        else:
            print(f"row     {band.name:10s} {band.bbox().bottom / 1000:6.1f} to {band.bbox().top / 1000:6.1f} um, "
                  f"{band.bbox().width() / 1000:.1f} um wide")
    print(f"{len(block.spines)} spines")

    # Emit, label the ports and check the drawn metals
    canvas = Canvas(layout, cell)
    for band in bands:
        if isinstance(band, Row):
            for element in band.items:
                canvas.emit(element)
    accesses = accesses_of(bands)
    for port in ports:
        place_label(wiring, block, accesses, port)
    canvas.emit(wiring)
    conflicts = canvas.conflicts()
    for layer, net, other, box in conflicts[:30]:
        print(f"conflict on {layer}: {net} / {other} at {box}")
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)
    print(f"wrote {OUTPUT}: {cell.bbox().width() / 1000:.1f} x {cell.bbox().height() / 1000:.1f} um, "
          f"{len(devices)} devices, {len(conflicts)} conflicts")
    if conflicts:
        sys.exit(1)


def input_quad(draw):
    """The input pair as a cross-coupled quad with a ptap strip down its middle.

    The lower half sits QUAD_SHIFT to the right, so that its stubs pass
    the upper half. The quad is about 54 um wide, and its middle would lie
    26 um from the taps at its ends (LU.b asks for 20 um), so a 1 um ptap
    runs up both halves between their devices. The halves are QUAD_GAP
    apart, so that the strip clears both by 0.6 um and its stub clears
    their nearest stubs by more than a column. The strip is in the middle
    of both pairs, so it leaves their common centroid where it was.
    """
    pair_a = draw.mos("xota.xm1a", 2)
    pair_b = draw.mos("xota.xm1b", 2)
    quad = Element("input_pair")
    lower = pack("pair_lower", [pair_b[0], pair_a[0]], QUAD_GAP)
    upper = pack("pair_upper", [pair_a[1], pair_b[1]], QUAD_GAP)
    rise = lower.bbox().height() + 1200
    quad.add(lower, db.Trans(QUAD_SHIFT, 0))
    quad.add(upper, db.Trans(0, rise))
    height = (quad.bbox().top - 500) // 10 * 10
    strip = tap(draw.kit, "ptap1", "vss", height=height)
    left = QUAD_SHIFT + pair_b[0].bbox().width()
    right = pair_a[1].bbox().width() + QUAD_GAP
    quad.add(strip, db.Trans(((left + right) // 2 - TAP_SIZE // 2) // 5 * 5, 0))
    return quad


def place_spread(row, items, span, gap=GROUP_GAP, avoid=()):
    """Items side by side, centred on span, each moved right until its stubs clear the columns to avoid.

    avoid holds the columns of the stubs that enter the same channel from the
    other side.
    """
    width = sum(item.bbox().width() for item in items) + gap * (len(items) - 1)
    x = (span.left + span.right - width) // 2 // 5 * 5
    for item in items:
        box = item.bbox()
        shift = x - box.left
        while any(abs(access.x + shift - column) < COLUMN for access in item.accesses for column in avoid):
            shift += 100
        row.place(item, db.Trans(shift, 0))
        x = shift + box.right + gap


def group_spec(kit, kind, name, members, net):
    """A tied group, built once its place and the columns to avoid are known."""
    builder = well if kind == "well" else substrate

    def build(avoid=(), origin=0):
        return builder(kit, name, members, net=net, avoid=avoid, origin=origin)
    return build


def place_groups(row, specs, span, avoid, trans=None):
    """Groups side by side, centred on span; each member clears the columns to avoid."""
    trans = trans or db.Trans()
    width = sum(spec().bbox().width() for spec in specs) + GROUP_GAP * (len(specs) - 1)
    x = (span.left + span.right - width) // 2 // 5 * 5
    for spec in specs:
        group = spec(avoid, x).transformed(trans)
        box = group.bbox()
        row.place(group, db.Trans(x, 0))
        x += box.right + GROUP_GAP


def accesses_of(bands):
    found = {}
    for band in bands:
        if isinstance(band, Row):
            for element in band.items:
                for access in element.accesses:
                    found.setdefault(access.net, []).append(access)
    return found


def columns(row, side):
    return [access.x for element in row.items for access in element.accesses if access.side == side]


def place_label(wiring, block, accesses, port):
    """A port's label at the left end of its first track, or on the Metal3 pad of its only access."""
    for band in block.bands:
        if isinstance(band, Channel) and port in band.tracks:
            label(wiring, port, 3, band.spans[port][0], band.tracks[port], 300)
            return
    if port in accesses and len(accesses[port]) == 1:
        access = accesses[port][0]
        label(wiring, port, 3, access.x, access.y, 300)
        return
    raise RuntimeError(f"port {port} has no wiring to label")


main()
