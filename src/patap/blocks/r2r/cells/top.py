"""The R-2R resistor core's top cell (floorplan.core_cell: r2r_rcore_b5): the row and the switches (references), the
channel, the gap tracks, the drops, the dummies' links, the p+ tap ring and the pins.

Pins (floorplan.core_pins): the schematic's ladder subcircuit's, in its order (patap.blocks.r2r.ladder_pins: rail
vss vin d<i> db<i>), then vr. rail (met1, on the rail trunk), vss (met1, on the ring), vin (met2, at the left end of
its bus), d<i> and db<i> (met1, on each switch's gate landing), vr (met2, at the right end of its bus).

Two references for LVS: `expected_netlist` (the primitives' own device lines: what the drawing must extract to) and
`schematic_netlist` (the schematic's own ladder subcircuit and its own Xref lines, wired as the DAC's top will wire
the core: Xlad on rail vss vin d<i> db<i>, R_ref from vr to vss).
"""
import gdstk

from patap import spice
from patap.layout import rules as R
from patap.layout.cell_cli import run
from patap.layout.geom import Primitive, bbox
from patap.layout.primitives.pin import pin
from patap.layout.primitives.tap_ring import tap_ring
from .. import ladder_cell, ladder_netlist, ladder_pins, schematic
from . import part
from .floorplan import REF_BOTTOM, REF_TOP, Plan, core_cell, core_pins, plan

LADDER_INSTANCE = "Xlad"         # the schematic top's instance of the ladder subcircuit
REF_INSTANCE = "Xref"            # ... and its R_ref units, Xref0..


def top(sizing: dict) -> tuple[Primitive, Plan]:
    p = plan(sizing)
    out = Primitive(polygons=list(p.routing.polygons))
    if p.own_ring:
        out.polygons += tap_ring(*p.ring).polygons
    for name, (x0, y0, x1, y1, layer) in p.pins.items():
        out.add(pin(name, x0, y0, x1, y1, layer))
    return out, p


def expected_devices(sizing: dict) -> list[str]:
    """The device lines the drawn cell must extract to, from the primitives' own SPICE."""
    p = plan(sizing)
    return p.ladder.spice + p.switches.spice


def expected_netlist(sizing: dict) -> str:
    """The subcircuit the drawn resistor core should extract to: its pins in order and the primitives' device
    lines."""
    cell = core_cell(sizing)
    lines = [f".subckt {cell} {' '.join(core_pins(sizing))}"] + expected_devices(sizing) + [f".ends {cell}"]
    return "\n".join(lines) + "\n"


def schematic_ref_lines(sizing: dict) -> list[str]:
    """R_ref's lines as the schematic's top (sizing["cell"]) draws them, from vr to vss."""
    body = spice.subckts(schematic(sizing))[sizing["cell"]].body
    lines = [line for line in body if line.split()[0].startswith(REF_INSTANCE)]
    nets = {net for line in lines for net in line.split()[1:3]}
    if len(lines) != sizing["n_ref_units"] or not {REF_TOP, REF_BOTTOM} <= nets:
        raise ValueError(f"r2r resistor core: the schematic's R_ref is not {sizing['n_ref_units']} units from "
                         f"{REF_TOP} to {REF_BOTTOM}: {lines}")
    return lines


def schematic_netlist(sizing: dict) -> str:
    """The resistor core as the schematic has it: the schematic's own ladder subcircuit (ladder_netlist, unchanged)
    instanced as the top instances it, and the top's own R_ref lines, under the core's name and pins. netgen
    flattens the ladder subcircuit (the drawing has no such cell) and compares device by device."""
    cell = core_cell(sizing)
    lad = f"{LADDER_INSTANCE} {' '.join(ladder_pins(sizing))} {ladder_cell(sizing)}"
    lines = [f".subckt {cell} {' '.join(core_pins(sizing))}", lad] + schematic_ref_lines(sizing) + [f".ends {cell}"]
    return ladder_netlist(sizing).rstrip() + "\n\n" + "\n".join(lines) + "\n"


def drawn_area_um2(sizing: dict) -> dict:
    """The drawn extent of the whole cell (the ring's outside) and its split in horizontal bands, the resistor
    row's band split by what its columns hold."""
    shapes, p = top(sizing)
    x0, y0, x1, y1 = bbox(shapes.polygons + p.ladder.polygons + p.switches.polygons)
    ls = p.lengths
    return {"width_um": round(x1 - x0, 3), "height_um": round(y1 - y0, 3), "total_um2": round((x1 - x0) * (y1 - y0), 1),
            "split_um2": {k: round(v, 1) for k, v in p.split.items()}, "unit_l_um": ls.unit,
            "two_r_l_um": ls.two_r, "ref_l_um": ls.ref, "n_ref": ls.n_ref}


def draw(sizing: dict) -> gdstk.Cell:
    shapes, _ = top(sizing)
    cell = shapes.to_cell(core_cell(sizing))
    for name in part.PARTS:
        cell.add(gdstk.Reference(part.cell_name(sizing, name), (0.0, 0.0)))
    return cell


def library(sizing: dict) -> gdstk.Library:
    """The top cell and its two parts in one library, drawn in this process (make draws one cell a file)."""
    p = plan(sizing)
    lib = gdstk.Library(unit=R.GDS_UNIT_M, precision=R.GDS_PRECISION_M)
    lib.add(draw(sizing))
    for name, attr in part.PARTS.items():
        lib.add(getattr(p, attr).to_cell(part.cell_name(sizing, name)))
    return lib


def main(argv: list[str] | None = None) -> int:
    return run("Draw the R-2R resistor core's top cell: channel, tracks, drops, ring, pins.", draw, None, argv)


if __name__ == "__main__":
    raise SystemExit(main())
