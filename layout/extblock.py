"""Resistor blocks for Magic's GDS"""

import sys

import klayout.db as db

# Magic writes an rppd with no EXTBlock (111/0), which the kit's deck needs over the
# body and the heads, so cover the pSD and SalBlock that touch each PolyRes body.
POLYRES, PSD, SALBLOCK, EXTBLOCK = (128, 0), (14, 0), (28, 0), (111, 0)

source = sys.argv[1]
target = sys.argv[2] if len(sys.argv) > 2 else source

layout = db.Layout()
layout.read(source)
top = layout.top_cell()


def flat(pair):
    return db.Region(top.begin_shapes_rec(layout.layer(*pair))).merged()


# Cover every resistor in the top cell
bodies = flat(POLYRES)
cover = (flat(PSD) + flat(SALBLOCK)).merged().interacting(bodies)
top.shapes(layout.layer(*EXTBLOCK)).insert(cover)
print(f"extblock: {source}: {bodies.count()} PolyRes bodies under {cover.count()} EXTBlock shapes")
layout.write(target)
