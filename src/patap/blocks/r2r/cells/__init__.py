"""The R-2R ladder core's cells (the DAC's top is not drawn yet): floorplan.py computes everything, part.py draws the
row and the switches as cells of their own, top.py the ladder core's top cell; merged by make (Makefile)."""
