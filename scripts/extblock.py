# ---------------------------------------------------------------------------
# extblock.py          Add EXTBlock over the rppd bodies of a GDS
# ---------------------------------------------------------------------------

import sys

import klayout.db as db

GATPOLY  = (5, 0)
POLYRES  = (128, 0)
EXTBLOCK = (111, 0)
ENCLOSE  = 0.2

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
top = layout.top_cell()


def region(layer):
    return db.Region(top.begin_shapes_rec(layout.layer(*layer)))


# Magic draws the body as PolyRes alone and GatPoly only at its heads.
# Rppd.d asks 0.18 um of EXTBlock around both.
bodies = region(POLYRES)
heads = region(GATPOLY).interacting(bodies)
grow = int(round(ENCLOSE / layout.dbu))
blocks = (bodies + heads).merged().sized(grow).merged()
top.shapes(layout.layer(*EXTBLOCK)).insert(blocks)
layout.write(path)
print(f"{path}: EXTBlock over {bodies.count()} rppd bodies")
