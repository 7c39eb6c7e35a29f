#!/usr/bin/env python3
# =============================================================================
# gds_fixup.py  -  kit layers that Magic leaves out of its GDS
# =============================================================================
import argparse
import sys

import klayout.db as db

RESISTOR = (128, 0)
EXT_BLOCK = (111, 0)
PSD = (14, 0)
SAL_BLOCK = (28, 0)

parser = argparse.ArgumentParser()
parser.add_argument("source")
parser.add_argument("target")
parser.add_argument("top")
options = parser.parse_args()

layout = db.Layout()
layout.read(options.source)
if not layout.has_cell(options.top):
    sys.exit(f"{options.source} has no cell {options.top}")

# -----------------------------------------------------------------------------
# EXTBlock over each rppd
# -----------------------------------------------------------------------------
# The kit's own rppd covers its pSD and SalBlock with EXTBlock, and the kit's
# extraction finds no resistor without it. Cells read from the kit keep
# theirs.

layers = {key: layout.layer(*key) for key in (RESISTOR, EXT_BLOCK, PSD, SAL_BLOCK)}
added = 0
for cell in layout.each_cell():
    bodies = db.Region(cell.shapes(layers[RESISTOR]))
    if bodies.is_empty() or not cell.shapes(layers[EXT_BLOCK]).is_empty():
        continue
    around = db.Region(cell.shapes(layers[PSD])) + db.Region(cell.shapes(layers[SAL_BLOCK]))
    for body in bodies.each_merged():
        box = body.bbox()
        for shape in around.interacting(db.Region(body)).each():
            box += shape.bbox()
        cell.shapes(layers[EXT_BLOCK]).insert(box)
        added += 1

layout.write(options.target)
print(f"{options.target}: EXTBlock on {added} resistor bodies")
