"""Add EXTBlock (111/0) around every rppd body in the GDS that Magic writes, which leaves it out.

Run by make as: klayout -b -r layout/add_extblock.py -rd gds=build/layout/core_bjt.gds
"""
import sys

import pya as db

POLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
# the kit's own rppd cell keeps EXTBlock 0.2 um outside the poly
MARGIN_UM = 0.2

path = gds  # noqa: F821, set by klayout -rd
layout = db.Layout()
layout.read(path)
poly = layout.layer(*POLY)
polyres = layout.layer(*POLYRES)
extblock = layout.layer(*EXTBLOCK)
margin = int(round(MARGIN_UM / layout.dbu))

marked = 0
for cell in layout.each_cell():
    body = db.Region(cell.shapes(polyres))
    if body.is_empty():
        continue
    heads = db.Region(cell.shapes(poly)).interacting(body)
    cell.shapes(extblock).insert((body + heads).merged().sized(margin))
    marked += 1

if marked == 0:
    sys.exit(f"{path}: no rppd body found")
layout.write(path)
print(f"{path}: EXTBlock added in {marked} cell(s)")
