# ----------------------------------------------------------------------
# plot.py   Picture of a layout for the documents
# ----------------------------------------------------------------------
# Writes a PNG that is generated from the GDS and must be remade with it:
# python layout/plot.py build/layout/div2_quad.gds doc/div2_quad_layout.png
import os
import sys
from pathlib import Path

import klayout.lay as lay

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
PROPERTIES = PDK / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
WIDTH = 1000

# Wells, implants and markers hide the wiring, so only these are drawn.
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (128, 0), (31, 0)}


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(PROPERTIES))
    view.max_hier()

    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current().dup()
        properties.visible = (properties.source_layer, properties.source_datatype) in SHOWN
        view.set_layer_properties(layer, properties)
        layer.next()

    box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
    height = round(WIDTH * box.height() / box.width())
    view.save_image_with_options(str(png), WIDTH, height, 0, 0, 0.0, box, False)


if __name__ == "__main__":
    main(Path(sys.argv[1]), Path(sys.argv[2]))
