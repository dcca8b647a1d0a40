import sys

import klayout.db as db

# magic writes no EXTBlock (111/0) over rppd, and without it the extraction sees no resistor.
# it is added over the resistor body and heads, grown by 0.18 um.
path = sys.argv[1]
layout = db.Layout()
layout.read(path)
top = layout.top_cell()
poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0)))
body = db.Region(top.begin_shapes_rec(layout.layer(52, 0)))
if body.is_empty():
    sys.exit(0)
block = (poly.interacting(body) + body).merged().sized(180)
top.shapes(layout.layer(111, 0)).insert(block)
layout.write(path)
