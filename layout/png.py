"""A drawn cell's picture for the datasheet: its GDS in KLayout's layer colours, every block
named at its centre and a scale bar under it.

    $PYTHON_EXE layout/png.py build/CELL.gds CELL doc/CELL-layout.png [width_px]

Run from the project root with a Python that has the klayout module (make doc/core-layout.png,
make doc/macro-layout.png). The blocks are the top cell's instances, named by their cells.
"""
import sys

import klayout.db as db
import klayout.lay as lay

gds, cell, png = sys.argv[1:4]
width = int(sys.argv[4]) if len(sys.argv) > 4 else 1000

view = lay.LayoutView()
view.load_layout(gds, True)
view.cellview(0).cell_name = cell
view.set_config("grid-visible", "false")
view.set_config("ruler-color", "#ffffff")
view.max_hier()
top = view.cellview(0).cell
ly = view.cellview(0).layout()
bbox = top.dbbox()

insts = list(top.each_inst())
for inst in insts:
    name = ly.cell(inst.cell_index).name
    box = inst.dbbox()
    centre = box.center()
    # a cell drawn round another (the comparator round the filter): its name near its top
    if any(o is not inst and o.dbbox().area() < box.area() and o.dbbox().contains(centre)
           for o in insts):
        centre = db.DPoint(centre.x, box.top - 0.06 * box.height())
    a = lay.Annotation()
    a.p1 = centre
    a.p2 = centre
    a.fmt = name
    a.style = lay.Annotation.StyleLine
    a.main_position = lay.Annotation.PositionCenter
    view.insert_annotation(a)

# scale bar: the largest of 10, 20, 50, 100 um under a quarter of the width
bar = max(s for s in (10, 20, 50, 100) if s <= bbox.width() / 4)
y = bbox.bottom - 0.03 * bbox.height()
r = lay.Annotation()
r.p1 = db.DPoint(bbox.left, y)
r.p2 = db.DPoint(bbox.left + bar, y)
r.fmt = f"{bar} um"
r.style = lay.Annotation.StyleRuler
view.insert_annotation(r)

frame = bbox.enlarged(bbox.width() * 0.02, bbox.height() * 0.02)
frame += db.DPoint(bbox.left, y - 0.04 * bbox.height())
height = int(width * frame.height() / frame.width()) + 1
view.zoom_box(frame)
view.save_image(png, width, height)
print(f"{png}: {width} x {height} px of {cell} ({bbox.width():.1f} x {bbox.height():.1f} um) from {gds}")
