# Adds the resistor layers that Magic leaves out of its GDS: gds_fixup.py GDS
# EXTBlock (111/0) over every rppd and rhigh, and nSD (7/0) over every rhigh,
# both on the pSD (14/0) that Magic draws around the resistor.
import sys

import klayout.db as db

gds = sys.argv[1]
layout = db.Layout()
layout.read(gds)
psd = layout.layer(14, 0)
extblock = layout.layer(111, 0)
nsd = layout.layer(7, 0)
for cell in layout.each_cell():
    targets = {"rppd": [extblock], "rhigh": [extblock, nsd]}.get(cell.name.split("_")[0], [])
    for target in targets:
        cell.shapes(target).insert(cell.shapes(psd))
layout.write(gds)
