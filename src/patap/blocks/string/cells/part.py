"""What the string core's two part cells share: each draws one piece of floorplan.plan (in the DAC top's
coordinates; the top references each at the origin) as a cell of its own.

    row    the res_high_po_0p35 row: segments, dummies, one rpm/psdm/npc, the taps' straps
    tree   the pass pairs, buses and contacts, the p+ strip, the n-well and its ring, the copy and every track
"""
from functools import partial

import gdstk

from patap.layout.cell_cli import run
from .floorplan import core_cell, plan

PARTS = {"row": "row", "tree": "tree"}


def cell_name(sizing: dict, part: str) -> str:
    return f"{core_cell(sizing)}_{part}"


def draw(sizing: dict, part: str) -> gdstk.Cell:
    if part not in PARTS:
        raise ValueError(f"string layout: no part {part!r}; the parts are {', '.join(PARTS)}")
    return getattr(plan(sizing), PARTS[part]).to_cell(cell_name(sizing, part))


def main(part: str, argv: list[str] | None = None) -> int:
    return run(f"Draw the string core's {part} cell.", partial(draw, part=part), None, argv)
