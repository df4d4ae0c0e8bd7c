# Layout picture

import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech",
                          "sg13g2.lyp")
# Layers shown, bottom up: wells, active, poly, metals, MIM and the top metal
SHOWN = [(31, 0), (1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0)]


def main(gds, png, width):
    if not os.path.isfile(gds):
        raise SystemExit(f"layout_picture: missing {gds}; run make layout first")
    view = lay.LayoutView()
    index = view.load_layout(gds, True)
    view.max_hier()
    view.load_layer_props(PROPERTIES)
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        layers.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    box = view.cellview(index).cell.dbbox()
    height = int(width * box.height() / box.width()) + 1
    view.save_image(png, width, height)
    print(f"wrote {png}, {width} x {height} pixels, {os.path.getsize(png)} bytes")


gds = globals().get("gds", os.path.join(ROOT, "build", "gds", "integrator1.gds"))
png = globals().get("png", os.path.join(ROOT, "doc", "integrator1.png"))
main(gds, png, int(globals().get("width", 900)))
