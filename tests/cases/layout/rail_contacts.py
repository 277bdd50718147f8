import sys

import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
contacts = db.Region(top.begin_shapes_rec(layout.layer(6, 0)))
for height in (0.0, 7.56):
    for box in contacts.each():
        centre = box.bbox().center().to_dtype(layout.dbu)
        if abs(centre.y - height) < 1e-6:
            print(f"{centre.x:.3f} {centre.y:.3f}")
