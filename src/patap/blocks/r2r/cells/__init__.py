"""The R-2R resistor core's cells (the ladder subcircuit and R_ref in one matched row; the DAC's top is not drawn yet):
floorplan.py computes everything, part.py draws the row and the switches as cells of their own, top.py the core's
top cell; merged by make (Makefile)."""
