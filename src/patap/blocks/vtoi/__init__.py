"""vtoi: the V-to-I that the r2r and string rivals end in: iout = v(vin) / R_vi, an OTA holding the top of R_vi at
the input voltage through an output nfet. Its hooks: hand sizing (sizing.py, equations in equations.py and
patap.sizing.mos), the schematic (schematic.spice.j2: the OTA subcircuit and the V-to-I cell; also the LVS
reference) and the benches that hold the hand equations against ngspice (netlist/templates/vtoi/). Not drawn
yet (cells=None).

    .subckt <ota_cell> vdd vss vbp inp inn out
    .subckt <cell> vdd vss iref vin iout vbp
"""
from __future__ import annotations

from patap.blocks import Block
from patap.netlist.render import render

from . import sizing as _sizing

PINS = ("vdd", "vss", "iref", "vin", "iout", "vbp")
OTA_PINS = ("vdd", "vss", "vbp", "inp", "inn", "out")
# The loop-gain bench's copy of the cell adds these two pins: the OTA's output and the output nfet's gate.
LOOP_PINS = ("gate_drive", "gate")


def pins(sizing: dict) -> list[str]:
    return list(PINS)


def schematic(sizing: dict, loop_break: bool = False) -> str:
    """Both subcircuits. loop_break: instead, the loop-gain bench's copy of the V-to-I cell alone,
    <cell>_loop (LOOP_PINS added: the gate net split in two), to be appended to the schematic."""
    return render("vtoi/schematic.spice.j2", s=sizing, loop_break=loop_break)


BLOCK = Block(
    name="vtoi", kind="cell", what="V-to-I: pfet-input OTA, output nfet and res_high_po R_vi (iout = v(vin) / R_vi)",
    default_bits=5, size=_sizing.size, pins=pins, schematic=schematic,
)
