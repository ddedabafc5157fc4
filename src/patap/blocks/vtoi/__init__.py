"""vtoi: the V-to-I that the r2r and string rivals end in: iout = v(vin) / R_vi, an OTA holding the top of R_vi at
the input voltage through an output nfet. Its hooks: hand sizing (sizing.py, equations in equations.py and
patap.sizing.mos), the schematic (schematic.spice.j2: the OTA subcircuit and the V-to-I cell; also the LVS
reference), the layout cells (cells/: two rows of finger stacks round one routing channel, R_vi's row, a p+
ring) and the benches of its sign-off (bench.py, templates in netlist/templates/vtoi/; signoff.py says what
the sign-off keeps and misses).

    .subckt <ota_cell> vdd vss vbp inp inn out
    .subckt <cell> vdd vss iref vin iout vbp
"""
from __future__ import annotations

from pathlib import Path

from patap.blocks import Block
from patap.netlist.render import render

from . import sizing as _sizing

PINS = ("vdd", "vss", "iref", "vin", "iout", "vbp")
OTA_PINS = ("vdd", "vss", "vbp", "inp", "inn", "out")
# The loop-gain bench's copy of the cell adds these two pins: the OTA's output and the output nfet's gate.
LOOP_PINS = ("gate_drive", "gate")


def pins(sizing: dict) -> list[str]:
    return list(PINS)


def subcell_pins(sizing: dict) -> dict[str, list[str]]:
    """The OTA, which the V-to-I and r2r's reference buffer instance by position."""
    return {sizing["ota_cell"]: list(OTA_PINS)}


def schematic(sizing: dict, loop_break: bool = False) -> str:
    """Both subcircuits. loop_break: instead, the loop-gain bench's copy of the V-to-I cell alone,
    <cell>_loop (LOOP_PINS added: the gate net split in two), to be appended to the schematic."""
    cell_pins = pins(sizing) + (list(LOOP_PINS) if loop_break else [])
    return render("vtoi/schematic.spice.j2", s=sizing, loop_break=loop_break, cell_pins=cell_pins,
                  ota_pins=subcell_pins(sizing)[sizing["ota_cell"]])


BLOCK = Block(
    name="vtoi", kind="cell", what="V-to-I: pfet-input OTA, output nfet and res_high_po R_vi (iout = v(vin) / R_vi)",
    default_bits=5, size=_sizing.size, pins=pins, schematic=schematic, cells=Path(__file__).parent / "cells",
    subcell_pins=subcell_pins,
    bits_range=_sizing.SUPPORTED_BITS, signoff_module="patap.blocks.vtoi.signoff",
    # vss and vdd carry at most the 40 uA full scale and the 6 uA bias: their ring and rail mesh is 5200 of the
    # 5400 resistors of a full R-C netlist and made every DC point 3x slower (measured), for a drop of under
    # 1 mV (the full netlist's gain error was 0.07-0.2 % lower, of a 3 % gate); they keep their capacitance
    rc_lumped=("vss", "vdd"),
)
