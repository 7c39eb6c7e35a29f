#!/usr/bin/env python3
# =============================================================================
# plot_layout.py  -  PNG of a drawn cell with the kit's colours
# =============================================================================
import argparse
import os
import struct
import sys
import zlib
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

parser = argparse.ArgumentParser()
parser.add_argument("gds")
parser.add_argument("cell")
parser.add_argument("png")
parser.add_argument("--width", type=int, default=900)
parser.add_argument("--hide", default="", help="layers left out, as 36/0,126/0")
parser.add_argument("--note", default="", help="text kept in the PNG as its Description")
options = parser.parse_args()

layer_file = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if not layer_file.exists():
    sys.exit(f"no layer properties at {layer_file}")

# -----------------------------------------------------------------------------
# View
# -----------------------------------------------------------------------------

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(options.gds, True)
layout = view.cellview(index).layout()
if not layout.has_cell(options.cell):
    sys.exit(f"{options.gds} has no cell {options.cell}")
view.cellview(index).cell = layout.cell(options.cell)
view.load_layer_props(str(layer_file))
view.max_hier()

hidden = {tuple(map(int, word.split("/"))) for word in options.hide.split(",") if word}
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) in hidden:
        layer.visible = False
view.add_missing_layers()
view.zoom_fit()

# -----------------------------------------------------------------------------
# Image
# -----------------------------------------------------------------------------
# The image keeps the cell's aspect ratio, so its height follows the width.

box = layout.cell(options.cell).dbbox()
height = max(1, round(options.width * box.height() / box.width()))
view.save_image(options.png, options.width, height)

# The note goes into a tEXt chunk right after the header chunk.
if options.note:
    data = Path(options.png).read_bytes()
    body = b"Description\0" + options.note.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    end = 8 + 8 + struct.unpack(">I", data[8:12])[0] + 4
    Path(options.png).write_bytes(data[:end] + chunk + data[end:])
print(f"{options.png}: {options.width} x {height} pixels, cell {box.width():.2f} x {box.height():.2f} um")
