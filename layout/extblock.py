"""EXTBlock (111/0) over every rppd of a GDS that Magic wrote."""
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
