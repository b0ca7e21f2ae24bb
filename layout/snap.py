#!/usr/bin/env python3
"""PNG of a GDS drawn with the kit's layer colours: snap.py GDS PNG [x0 y0 x1 y1] [width_px]."""
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
view.max_hier()
view.set_config("text-visible", "true")
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
width = int(sys.argv[7]) if len(sys.argv) > 7 else 1600
import klayout.db as db
if len(sys.argv) > 6:
    box = db.DBox(*map(float, sys.argv[3:7]))
else:
    box = view.cellview(0).cell.dbbox().enlarged(2.0, 2.0)
height = int(width * box.height() / box.width())
view.resize(width, height)
view.zoom_box(box)
view.save_image(png, width, height)
