# Bounding box of the core's GDS, all layers, in um.
# Usage: klayout -zz -r doc/runs/core_box.py -rd gds=build/layout/mixer_core.gds
import sys

import pya

layout = pya.Layout()
layout.read(gds)
tops = layout.top_cells()
if len(tops) != 1:
    sys.exit(f"core_box: {gds} has {len(tops)} top cells, not one")
box = tops[0].dbbox()
if box.empty():
    sys.exit(f"core_box: {gds} draws nothing")
print(f"{tops[0].name}: width_um = {box.width():.3f}, height_um = {box.height():.3f}, "
      f"area_um2 = {box.width() * box.height():.4f}")
