"""What the resistor core's two part cells share: each draws one piece of floorplan.plan (in the top cell's
coordinates; the top references each at the origin) as a cell of its own.

    row        the res_high_po_0p35 row: legs, termination, series pairs, R_ref, dummies, one rpm/psdm/npc, straps
    switches   the five bands of switch pairs with their li plates, contacts, rail trunk and gate landings
"""
from functools import partial

import gdstk

from patap.layout.cell_cli import run
from .floorplan import core_cell, plan

PARTS = {"row": "ladder", "switches": "switches"}


def cell_name(sizing: dict, part: str) -> str:
    return f"{core_cell(sizing)}_{part}"


def draw(sizing: dict, part: str) -> gdstk.Cell:
    if part not in PARTS:
        raise ValueError(f"r2r ladder layout: no part {part!r}; the parts are {', '.join(PARTS)}")
    return getattr(plan(sizing), PARTS[part]).to_cell(cell_name(sizing, part))


def main(part: str, argv: list[str] | None = None) -> int:
    return run(f"Draw the R-2R resistor core's {part} cell.", partial(draw, part=part), None, argv)
