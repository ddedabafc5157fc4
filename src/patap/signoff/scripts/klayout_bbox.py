# KLayout (klayout -b -r): print the bounding box of the top cell, the independent check of patap's drawn area.
# Variables: -rd input=<gds> -rd top_cell=<name>
import pya

layout = pya.Layout()
layout.read(input)  # noqa: F821  (set by -rd)
cell = layout.cell(top_cell)  # noqa: F821
if cell is None:
    print("BBOX_ERROR no cell named", top_cell)  # noqa: F821
else:
    box = cell.dbbox()
    print(f"BBOX {box.left:.4f} {box.bottom:.4f} {box.right:.4f} {box.top:.4f}")
