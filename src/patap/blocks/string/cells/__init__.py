"""The string DAC's cells, built and merged by one Makefile (target all):

    row     the 34 res_high_po_0p35 units of the string in one matched row, with the taps' straps
            (floorplan.py, part.py, row.py)
    tree    the transmission-gate tree, its p+ strip, n-well and n+ ring, the pfet copy and the core's routing
            (floorplan.py, part.py, tree.py)
    the DAC's top  dac.py: the row and the tree (drawn in one frame, placed at the origin), the V-to-I's own cell
            placed right of them, the channel between, one p+ ring round everything and the DAC's pins
"""
