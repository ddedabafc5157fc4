"""The R-2R ladder core's top cell (named patap.blocks.r2r.ladder_cell: r2r_ladder_b5): the row and the switches
(references), the channel, the gap tracks, the drops, the dummies' links, the p+ tap ring and the pins.

Pins, in the order the r2r schematic's ladder subcircuit gives them (patap.blocks.r2r.ladder_pins): rail (met1, on
the rail trunk), vss (met1, on the ring), vin (met2, at the left end of its bus), d<i> and db<i> (met1, on each
switch's gate landing).
"""
import gdstk

from patap.layout import rules as R
from patap.layout.cell_cli import run
from patap.layout.geom import Primitive, bbox
from patap.layout.primitives.pin import pin
from patap.layout.primitives.tap_ring import tap_ring
from .. import ladder_cell, ladder_pins
from . import part
from .floorplan import Plan, plan


def top(sizing: dict, **kw) -> tuple[Primitive, Plan]:
    p = plan(sizing, **kw)
    out = Primitive(polygons=list(p.routing.polygons))
    out.polygons += tap_ring(*p.ring).polygons
    for name, (x0, y0, x1, y1, layer) in p.pins.items():
        out.add(pin(name, x0, y0, x1, y1, layer))
    return out, p


def expected_devices(sizing: dict, **kw) -> list[str]:
    """The device lines the drawn cell must extract to, from the primitives' own SPICE."""
    p = plan(sizing, **kw)
    return p.ladder.spice + p.switches.spice


def expected_netlist(sizing: dict, **kw) -> str:
    """The subcircuit the drawn ladder core should extract to: its pins in the schematic's order and the
    primitives' device lines."""
    cell = ladder_cell(sizing)
    lines = [f".subckt {cell} {' '.join(ladder_pins(sizing))}"] + expected_devices(sizing, **kw) + [f".ends {cell}"]
    return "\n".join(lines) + "\n"


def drawn_area_um2(sizing: dict, **kw) -> dict:
    """The drawn extent of the whole cell (the ring's outside) and its split in horizontal bands."""
    shapes, p = top(sizing, **kw)
    x0, y0, x1, y1 = bbox(shapes.polygons + p.ladder.polygons + p.switches.polygons)
    return {"width_um": round(x1 - x0, 3), "height_um": round(y1 - y0, 3), "total_um2": round((x1 - x0) * (y1 - y0), 1),
            "split_um2": {k: round(v, 1) for k, v in p.split.items()}, "unit_l_um": p.unit_l,
            "two_r_l_um": p.two_r_l}


def draw(sizing: dict, **kw) -> gdstk.Cell:
    shapes, _ = top(sizing, **kw)
    cell = shapes.to_cell(ladder_cell(sizing))
    for name in part.PARTS:
        cell.add(gdstk.Reference(part.cell_name(sizing, name), (0.0, 0.0)))
    return cell


def library(sizing: dict, **kw) -> gdstk.Library:
    """The top cell and its two parts in one library, drawn in this process with the plan's parameters (`kw`:
    unit_l_um, two_r_l_um); make draws the defaults, one cell a file."""
    p = plan(sizing, **kw)
    lib = gdstk.Library(unit=R.GDS_UNIT_M, precision=R.GDS_PRECISION_M)
    lib.add(draw(sizing, **kw))
    for name, attr in part.PARTS.items():
        lib.add(getattr(p, attr).to_cell(part.cell_name(sizing, name)))
    return lib


def main(argv: list[str] | None = None) -> int:
    return run("Draw the R-2R ladder core's top cell: channel, tracks, drops, ring, pins.", draw, None, argv)


if __name__ == "__main__":
    raise SystemExit(main())
