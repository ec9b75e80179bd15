# ---------------------------------------------------------------------------
# extblock.py: adds EXTBlock over rppd bodies to the GDS
# ---------------------------------------------------------------------------
import sys

import klayout.db as db

POLYRES = (128, 0)
EXTBLOCK = (111, 0)
GROW_UM = 0.18
CLOSE_UM = 0.16

source, target = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.read(source)
top = layout.top_cell()

# Magic writes rppd with no EXTBlock, so LVS would find no resistor.
polyres = layout.layer(*POLYRES)
bodies = db.Region(top.begin_shapes_rec(polyres))
# close the gaps between neighbouring bars, which EXTB.b would refuse
close = int(round(CLOSE_UM / layout.dbu))
grown = bodies.sized(int(round(GROW_UM / layout.dbu))).sized(close).sized(-close).merged()
top.shapes(layout.layer(*EXTBLOCK)).insert(grown)

layout.write(target)
print(f"extblock: {bodies.count()} rppd bodies, {grown.count()} EXTBlock shapes in {target}")
