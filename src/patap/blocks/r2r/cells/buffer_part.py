"""What the rail buffer's two part cells share: each draws one piece of buffer_plan.plan (in the top cell's
coordinates; the top references each at the origin) as a cell of its own.

    pmos   row P: the bias copy, the OTA's tail and its input pair in one n-well with its n+ ring to vdd
    nmos   row N: the OTA's load, the follower with the bleed under it, the MOS capacitor, the p+ guard strip
"""
from functools import partial

import gdstk

from patap.layout.cell_cli import run
from .buffer_plan import cell, plan

PARTS = ("pmos", "nmos")


def cell_name(sizing: dict, part: str) -> str:
    return f"{cell(sizing)}_{part}"


def draw(sizing: dict, part: str) -> gdstk.Cell:
    if part not in PARTS:
        raise ValueError(f"r2r buffer layout: no part {part!r}; the parts are {', '.join(PARTS)}")
    return getattr(plan(sizing), part).to_cell(cell_name(sizing, part))


def main(part: str, argv: list[str] | None = None) -> int:
    return run(f"Draw the r2r rail buffer's {part} cell.", partial(draw, part=part), None, argv)
