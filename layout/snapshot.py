# ==============================================================================
# snapshot.py : PNG picture of a drawn cell's GDS
# ==============================================================================
# Run by KLayout in batch mode, with the GDS, the cell and the PNG as variables:
#   klayout -zz -rd gds=GDS -rd cell=CELL -rd png=PNG -r layout/snapshot.py

import os
import sys

import pya

WIDTH = 800
LAYER_TABLE = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
SHOWN = {"diff", "tap", "poly", "li1", "met1", "via", "met2", "via2", "met3", "via3", "met4", "capm"}


def snapshot(gds, cell, png):
    view = pya.LayoutView()
    view.load_layout(gds, True)
    layout = view.cellview(0).layout()
    if not layout.has_cell(cell):
        sys.exit(f"error: {gds} holds no cell {cell}")
    top = layout.cell(cell)
    view.select_cell(top.cell_index(), 0)
    if not os.path.exists(LAYER_TABLE):
        sys.exit(f"error: no layer table at {LAYER_TABLE}")
    view.load_layer_props(LAYER_TABLE)

    # Drawing layers only, so that implants and markers don't hide the wiring
    for layer in view.each_layer():
        name, _, purpose = layer.name.partition(" ")[0].partition(".")
        layer.visible = name in SHOWN and purpose == "drawing"

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    view.save_image(png, WIDTH, max(1, round(WIDTH * box.height() / box.width())))


try:
    arguments = (gds, cell, png)
except NameError:
    sys.exit("usage: klayout -zz -rd gds=GDS -rd cell=CELL -rd png=PNG -r layout/snapshot.py")
snapshot(*arguments)
