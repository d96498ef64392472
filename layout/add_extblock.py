"""Adds the EXTBlock layer over every rppd in a GDS that Magic wrote.

Usage: $PYTHON_EXE layout/add_extblock.py build/layout/lipcom_core.gds
"""

import sys

import klayout.db as db

PSD, POLYRES, EXTBLOCK = (14, 0), (128, 0), (111, 0)

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
psd, polyres, extblock = (layout.layer(*pair) for pair in (PSD, POLYRES, EXTBLOCK))

# Magic leaves EXTBlock out. The pSD that it draws around each resistor encloses the
# body and heads by the margin that EXTBlock needs, so it is copied.
for cell in layout.each_cell():
    bodies = db.Region(cell.shapes(polyres))
    if not bodies.is_empty():
        cell.shapes(extblock).insert(db.Region(cell.shapes(psd)).interacting(bodies))

layout.write(path)
