"""Resistor blocks for Magic's GDS"""

import sys

import klayout.db as db

# Magic writes rppd and rhigh without the EXTBlock (111/0) that the kit's deck and Magic's
# own GDS input need over the body and heads, and writes rhigh without its nSD (7/0).
# Each resistor is its own generator cell, so mark it there by the cell's name.
PSD, NSD, SALBLOCK, EXTBLOCK = (14, 0), (7, 0), (28, 0), (111, 0)

source = sys.argv[1]
target = sys.argv[2] if len(sys.argv) > 2 else source

layout = db.Layout()
layout.read(source)


def own(cell, pair):
    return db.Region(cell.shapes(layout.layer(*pair))).merged()


# Cover every resistor cell
counts = {"rppd": 0, "rhigh": 0}
for cell in layout.each_cell():
    kind = cell.name.split("_")[0]
    if kind not in counts:
        continue
    implant = own(cell, PSD)
    cell.shapes(layout.layer(*EXTBLOCK)).insert((implant + own(cell, SALBLOCK)).merged())
    if kind == "rhigh":
        cell.shapes(layout.layer(*NSD)).insert(implant)
    counts[kind] += 1
print(f"extblock: {source}: {counts['rppd']} rppd and {counts['rhigh']} rhigh cells marked")
layout.write(target)
