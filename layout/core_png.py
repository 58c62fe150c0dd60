"""Generates doc/core-layout.png, the picture of core's layout, from build/core.gds.

Run from the project root with a Python that has the klayout module (make doc/core-layout.png).
KLayout's own layer colours, all hierarchy levels shown, about 1000 px wide.
"""
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/core-layout.png"
width = 1000

view = lay.LayoutView()
view.load_layout(gds, True)
view.cellview(0).cell_name = "core"
view.set_config("grid-visible", "false")
view.max_hier()
bbox = view.cellview(0).cell.dbbox()
height = int(width * bbox.height() / bbox.width() * 1.04) + 1
view.zoom_box(bbox.enlarged(bbox.width() * 0.02, bbox.height() * 0.02))
view.save_image(png, width, height)
print(f"{png}: {width} x {height} px from {gds}")
