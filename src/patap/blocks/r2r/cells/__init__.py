"""The r2r DAC's cells, built and merged by one Makefile (targets all, core, buffer, vtoi):

    resistor core  the ladder subcircuit and R_ref in one matched row (floorplan.py, part.py: row and switches,
                   top.py: r2r_rcore_b<bits>)
    rail buffer    the bias copy, the buffer's OTA, follower, bleed, MOS capacitor (buffer_plan.py, buffer_part.py,
                   buffer.py: r2r_buffer_b<bits>)
    the DAC's top  dac.py: the core, the buffer and the V-to-I's own cell placed as references, the channel, one p+
                   ring, the DAC's pins (sizing["cell"])
"""
