# Makes doc/plots/main_dac_layout.png and doc/plots/cal_dac_layout.png from the GDS of make layout.
# Run: klayout -zz -r scripts/layout_png.py
import os
import sys

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# Metal3 to TopMetal2, the MIM and its via: the layers that the arrays use
SHOWN = {(30, 0), (49, 0), (50, 0), (66, 0), (67, 0), (36, 0), (129, 0), (125, 0), (126, 0), (133, 0),
         (134, 0)}


def render(cell, width):
    gds = os.path.join(ROOT, "build/layout", cell + ".gds")
    if not os.path.isfile(gds):
        sys.exit(f"layout_png: {gds} is missing; run make layout first")
    view = pya.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        layer.next()
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(2.0, 2.0)
    height = int(width * box.height() / box.width())
    view.resize(width, height)
    view.zoom_box(box)
    path = os.path.join(ROOT, "doc/plots", cell + "_layout.png")
    view.save_image(path, width, height)
    print(f"{path}: {width} x {height}, {os.path.getsize(path)} bytes")


render("main_dac", 1200)
render("cal_dac", 900)
