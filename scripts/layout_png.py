#!/usr/bin/env python3
"""Draw a GDS cell to a PNG with the kit's layer colours.

usage: layout_png.py LAYOUT.gds CELL OUTPUT.png [PIXELS]
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(arguments):
    if len(arguments) not in (3, 4):
        sys.exit(__doc__.strip())
    gds, cell, output = arguments[:3]
    pixels = int(arguments[3]) if len(arguments) == 4 else 900
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.isfile(gds):
        sys.exit(f"no layout at {gds}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    top = layout.cell(cell)
    if top is None:
        sys.exit(f"{gds} holds no cell {cell}")
    view.cellview(index).cell = top
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()

    box = top.dbbox()
    height = max(1, round(pixels * box.height() / box.width()))
    view.save_image(output, pixels, height)


if __name__ == "__main__":
    main(sys.argv[1:])
