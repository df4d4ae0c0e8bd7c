"""Layout script helpers: netlist reader, arrays, wiring and checks"""

import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import arrays  # noqa: E402
import devices  # noqa: E402
import netlist  # noqa: E402
import route  # noqa: E402
import shapes  # noqa: E402

CELLS = [ROOT / "circuits" / name for name in ("integrator1.sp", "ota1.sp", "capbank1.sp", "dac1.sp")]


def test_integrator1_flattens_to_its_devices():
    devices = netlist.flatten(CELLS, "integrator1")
    kinds = {}
    for device in devices:
        kinds[device.kind] = kinds.get(device.kind, 0) + 1
    # 72 R1 and 294 DAC1 segments, six op-amp resistors; 2 x 16 bank units, the fixed caps and five in the op-amp
    assert kinds["rppd"] == 72 + 14 * 21 + 6
    assert kinds["cmim"] == 2 * 16 + 5
    pair = {device.name: device for device in devices}["xota.xm1a"]
    assert pair.nets == {"d": "xota.d1a", "g": "xn", "s": "xota.tail", "b": "vss"}
    assert (pair.w, pair.l, pair.ng) == (144, 2.5, 16)
    switch = {device.name: device for device in devices}["xbankn.xsp3"]
    assert switch.nets["b"] == "xn" and switch.nets["d"] == "xbankn.s3"


def test_flatten_refuses_garbled_and_missing_input(tmp_path):
    bad = tmp_path / "bad.sp"
    bad.write_text(".subckt top a b\nxm1 a b b b sg13_lv_nmos w=2q l=0.13u\n.ends top\n")
    with pytest.raises(netlist.NetlistError):
        netlist.flatten([bad], "top")
    bad.write_text(".subckt top a b\nxr1 a b rppd w=1u l=2u\n.ends top\n")
    with pytest.raises(netlist.NetlistError):
        netlist.flatten([bad], "top")
    bad.write_text(".subckt top a b\nxc1 a b cparasitic c=2f\n.ends top\n")
    with pytest.raises(netlist.NetlistError):
        netlist.flatten([bad], "top")
    with pytest.raises(netlist.NetlistError):
        netlist.flatten([tmp_path / "missing.sp"], "top")


def test_string_order_is_mirrored_and_balanced():
    lengths = {name: 12 for name in ("r1p_1", "r1p_2", "r1p_3", "r1n_1", "r1n_2", "r1n_3")}
    lengths.update({f"p{side}{unit}": 21 for side in "pn" for unit in range(7)})
    order = arrays.string_order(lengths)
    assert len(order) == 20 and set(order) == set(lengths)
    assert [arrays.mirror(name) for name in reversed(order)] == order
    centroids = arrays.centroids(order, lengths)
    assert centroids["pp"] == pytest.approx(-centroids["pn"]) and abs(centroids["pp"]) < 0.25
    assert abs(centroids["r1p"] - centroids["r1n"]) <= 4
    with pytest.raises(ValueError):
        arrays.string_order({**lengths, "pp7": 21})


def test_unit_map_gives_binary_bits_about_one_centre():
    cells = arrays.unit_map()
    assert len(cells) == 16
    for bit in range(4):
        places = [place for place, value in cells.items() if value == bit]
        assert len(places) == 2 ** bit
        if bit:
            assert sum(row for row, _ in places) / len(places) == pytest.approx(1.5)
            assert sum(column for _, column in places) / len(places) == pytest.approx(1.5)
    assert list(cells.values()).count("dummy") == 1


def test_members_out_of_reach_of_the_row_taps_are_refused():
    # The input quad, 51.2 um by 20.6 um, once stood between two ptaps only
    quad = shapes.Element("quad")
    quad.box("activ", 0, 0, 51200, 20600)
    with pytest.raises(ValueError, match="quad"):
        devices.reach_check(quad, "ptap1", 600)
    # With a tap of its own it is accepted, and a tap of the other well does not count
    layout = db.Layout()
    holder = quad.transformed(db.Trans())
    holder.instance(layout.create_cell("ptap1"), db.Trans(25000, 0))
    devices.reach_check(holder, "ptap1", 600)
    with pytest.raises(ValueError):
        devices.reach_check(holder, "ntap1", 600)
    # A 36.5 um by 6.8 um PMOS between its ntaps is reached
    wide = shapes.Element("wide")
    wide.box("activ", 0, 0, 36500, 6800)
    devices.reach_check(wide, "ntap1", 600)


def test_stack_pads_and_cuts():
    element = shapes.Element("stack")
    shapes.stack(element, 1000, 2000, 2, 4, "a", base=False)
    layers = [layer for layer, _, _ in element.shapes]
    assert layers.count("via2") == 1 and layers.count("via3") == 1 and "metal2" not in layers
    pad = next(box for layer, box, _ in element.shapes if layer == "metal4")
    cut = next(box for layer, box, _ in element.shapes if layer == "via3")
    # The Metal4 pad encloses the cut by the 0.05 um end cap on every side
    assert cut.left - pad.left >= 50 and pad.top - cut.top >= 50


def test_access_side_follows_a_mirror():
    element = shapes.Element("device")
    element.access("g", 100, 500, 2, "up")
    assert element.transformed(db.Trans(db.Trans.M0)).accesses[0].side == "down"
    assert element.transformed(db.Trans(db.Trans.M90)).accesses[0].side == "up"


def test_block_wires_two_rows_through_one_channel_and_a_spine():
    lower = route.Row("lower")
    upper = route.Row("upper")
    top = route.Row("top")
    for row, net, x, side in ((lower, "a", 0, "up"), (lower, "b", 2000, "up"), (upper, "a", 5000, "down"),
                              (upper, "b", 8000, "up"), (top, "b", 9000, "down")):
        element = shapes.Element(f"{row.name}_{net}")
        element.box("metal2", x - 190, 0, x + 190, 380, net)
        element.access(net, x, 190, 2, side)
        row.place(element)
    block = route.Block([lower, route.Channel("middle"), upper, route.Channel("high"), top], ports=["a"])
    wiring = block.wire()
    middle = block.bands[1]
    assert middle.nets == ["a", "b"] and block.bands[3].nets == ["b"]
    assert list(block.spines) == ["b"]
    tracks = [box for layer, box, net in wiring.shapes if layer == "metal3" and net == "a" and box.width() > 1000]
    assert tracks and tracks[0].left <= 0 and tracks[0].right >= 5000


def test_stubs_closer_than_a_column_are_refused():
    with pytest.raises(route.RouteError):
        route.check_stubs([(0, 0, 5000, "a"), (500, 1000, 6000, "b")])
    route.check_stubs([(0, 0, 5000, "a"), (500, 6000, 9000, "b"), (1300, 0, 9000, "c")])


def test_canvas_reports_shorts_and_near_misses():
    layout = db.Layout()
    cell = layout.create_cell("top")
    canvas = shapes.Canvas(layout, cell)
    element = shapes.Element("wires")
    element.box("metal3", 0, 0, 1000, 300, "a")
    element.box("metal3", 900, 0, 2000, 300, "b")
    element.box("metal3", 0, 400, 1000, 700, "c")
    canvas.emit(element)
    found = canvas.conflicts()
    assert any(net == "a" and other == "b" for _, net, other, _ in found)
    assert any(layer == "metal3" and net == "spacing" for layer, net, _, _ in found)
    clean = shapes.Canvas(layout, layout.create_cell("clean"))
    element = shapes.Element("apart")
    element.box("metal3", 0, 0, 1000, 300, "a")
    element.box("metal3", 0, 600, 1000, 900, "b")
    clean.emit(element)
    assert clean.conflicts() == []
