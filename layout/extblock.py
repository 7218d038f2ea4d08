"""Add EXTBlock (111/0) over every rppd of a GDS that Magic wrote (Magic omits it; the kit's
extraction needs it). The block covers the resistor's poly (GatPoly touching PolyRes, and the
PolyRes body) grown by 0.18 um, in the resistor's own cell.

Usage: $PYTHON_EXE layout/extblock.py build/layout/bmx_core.gds   (rewrites the file in place)
"""
import sys

import klayout.db as db

GATPOLY, POLYRES, EXTBLOCK = (5, 0), (128, 0), (111, 0)

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
poly = layout.layer(*GATPOLY)
polyres = layout.layer(*POLYRES)
extblock = layout.layer(*EXTBLOCK)
grow = int(round(0.18 / layout.dbu))
count = 0
for cell in layout.each_cell():
    body = db.Region(cell.shapes(polyres))
    if body.is_empty():
        continue
    heads = db.Region(cell.shapes(poly)).interacting(body)
    block = (body + heads).merged().sized(grow)
    cell.shapes(extblock).insert(block)
    count += 1
if count == 0:
    sys.exit(f"{path}: no rppd found (no PolyRes 128/0)")
layout.write(path)
print(f"extblock: EXTBlock added in {count} resistor cells of {path}")
