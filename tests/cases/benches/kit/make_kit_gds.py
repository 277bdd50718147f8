import sys

import klayout.db as db

# A stand-in for the kit's IO GDS, whose one cell is 4 by 20 um on Metal1
path, name = sys.argv[1:]
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell(name)
cell.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 4000, 20000))
layout.write(path)
