#!/usr/bin/env python3
"""Renders a GDS with the kit's layer colours to a PNG."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
WIDTH = 900

# Implants, markers and pins only hide the devices at this scale
HIDDEN = {(93, 44), (94, 20), (95, 20), (125, 44), (86, 20), (66, 13),
          (68, 16), (69, 16), (70, 16), (67, 44), (66, 44)}


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "0.9")
    view.set_config("text-font", "1")
    view.set_config("text-color", "#000000")
    view.load_layout(gds, True)
    view.load_layer_props(LYP)
    view.max_hier()
    layout = view.cellview(0).layout()
    for node in view.each_layer():
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        if info is None or (info.layer, info.datatype) in HIDDEN:
            node.visible = False
    box = layout.top_cell().dbbox().enlarged(1.0, 1.0)
    height = int(WIDTH * box.height() / box.width())
    view.zoom_box(box)
    view.save_image_with_options(png, WIDTH, height, 0, 0, 0, db.DBox(), False)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
