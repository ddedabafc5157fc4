"""What the V-to-I's three part cells share: each draws one piece of floorplan.plan (in the top cell's
coordinates; the top references each at the origin) as a cell of its own.

    pmos   row P: the vbp mirror and the input pair's two stacks in one n-well with its n+ ring to vdd
    nmos   row N's nfets (the iref mirror, the OTA's load, the output nfet, the MOS capacitor) and the guard strip
    rvi    R_vi's row of res_high_po_0p35 units under the output nfet, a dummy at each end, its straps
"""
from functools import partial

import gdstk

from patap.layout.cell_cli import run
from .floorplan import plan

PARTS = ("pmos", "nmos", "rvi")


def cell_name(sizing: dict, part: str) -> str:
    return f"{sizing['cell']}_{part}"


def draw(sizing: dict, part: str) -> gdstk.Cell:
    if part not in PARTS:
        raise ValueError(f"vtoi layout: no part {part!r}; the parts are {', '.join(PARTS)}")
    return getattr(plan(sizing), part).to_cell(cell_name(sizing, part))


def main(part: str, argv: list[str] | None = None) -> int:
    return run(f"Draw the V-to-I's {part} cell.", partial(draw, part=part), None, argv)
