# Prints the TopMetal2 and Metal4 area over each unit plate of a CapArray GDS: $PYTHON_EXE doc/figures/cap_wiring_area.py build/gds/cap_int.gds
import sys, klayout.db as db
# TopMetal2 (134/0) and Metal4 (50/0) area over each MIM (36/0) plate footprint (MIM grown by 0.6 um)
layout = db.Layout(); layout.read(sys.argv[1])
top = layout.top_cell()
region = lambda l, d: db.Region(top.begin_shapes_rec(layout.layer(l, d))).merged()
mim, tm2, m4 = region(36, 0), region(134, 0), region(50, 0)
rows = []
for poly in mim.each():
    box = poly.bbox().enlarged(600, 600)
    window = db.Region(box)
    rows.append((box.left, box.bottom, (tm2 & window).area() / 1e6, (m4 & window).area() / 1e6))
for label, index in (("TopMetal2", 2), ("Metal4", 3)):
    values = sorted(set(round(r[index], 3) for r in rows))
    print(f"{label}: {len(rows)} units, area over a plate footprint (um2): {values}")
