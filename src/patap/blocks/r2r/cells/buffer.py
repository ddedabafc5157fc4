"""The r2r rail buffer's top cell (r2r_buffer_b<bits>): the two rows (references), the routing channel (the
V-to-I's `channel`, with this cell's pins and labels), the p+ tap ring, bleed1's vss drop onto it, the pins.

Pins, in the order of the reference's .subckt line (buffer_plan.PINS): vdd, vbp, vr, rail (met2, at the left end of
their buses), vss (met1, on the ring; without a ring of the cell's own, met2 at the right end of the vss bus, which
runs to the ring box's edge). Labels without pin shapes name tail, d1 and gf on their buses.

reference_netlist() takes the devices from the r2r schematic itself (patap.blocks.r2r.schematic): the top cell's
lines of the bias copies, the follower, the bleed and the capacitor, and the buffer OTA's instance flattened
through its subcircuit's lines, so that the drawing is held against the schematic's own sizes and nets.
"""
import gdstk

from patap import spice
from patap.layout import rules as R
from patap.layout.cell_cli import run
from patap.layout.geom import Primitive, bbox, rect
from patap.layout.primitives.pin import pin
from patap.layout.primitives.tap_ring import tap_ring
from patap.layout import layers as L
from patap.blocks.vtoi.cells.top import channel, vss_pin_on_bus
from .. import buffer_ota_cell, schematic
from . import buffer_part as part
from .buffer_plan import LABELS, PINS, Plan, cell, plan

BUFFER_DEVICES = ("Xcopy", "Xbuf", "Xfol", "Xbleed", "Xcc")   # the schematic top's lines that are the buffer's


def top(sizing: dict) -> tuple[Primitive, Plan]:
    p = plan(sizing)
    pin_nets = tuple(n for n in PINS if n != "vss")
    out = channel(p, pins=pin_nets, labels=LABELS)
    ring = tap_ring(*p.ring)
    if p.own_ring:
        out.polygons += ring.polygons
    half = R.TRACK_WIDTH / 2
    for x, y in p.vss_links:                       # onto the ring's bottom side (the parent's, without its own)
        out.polygons.append(rect(x - half, p.ring[1] - R.TAP_RING_WIDTH / 2, x + half, y, L.MET1))
    r = ring.ports["ring"]
    t = R.TAP_RING_WIDTH
    for net in PINS:                               # created in the .subckt order
        if net == "vss" and not p.own_ring:
            out.add(vss_pin_on_bus(p))
        elif net == "vss":
            out.add(pin("vss", r.x - R.PIN_LENGTH / 2, r.y - t / 2, r.x + R.PIN_LENGTH / 2, r.y + t / 2, "met1"))
        else:
            y = p.bus_y[net]
            out.add(pin(net, p.bus_x0, y - R.BUS_WIDTH / 2, p.bus_x0 + R.PIN_LENGTH, y + R.BUS_WIDTH / 2, "met2"))
    return out, p


def expected_devices(sizing: dict) -> list[str]:
    """The device lines the primitives draw (flat)."""
    p = plan(sizing)
    return p.pmos.spice + p.nmos.spice


def reference_devices(sizing: dict) -> list[str]:
    """The buffer's device lines as the r2r schematic writes them, the OTA's instance flattened (its internal nets
    keep their names: tail, d1)."""
    cells = spice.subckts(schematic(sizing))
    ota = cells[buffer_ota_cell(sizing)]
    top_lines = cells[sizing["cell"]].body
    out = []
    for line in top_lines:
        words = line.split()
        if not words[0].startswith(BUFFER_DEVICES):
            continue
        if words[-1] == buffer_ota_cell(sizing):
            nets = dict(zip(ota.pins, words[1:-1]))
            clash = {n for n in ota_internal(ota) if n in nets.values()}
            if clash:
                raise ValueError(f"r2r buffer reference: the OTA's internal nets {sorted(clash)} clash with the top's")
            for inner in ota.body:
                w = inner.split()
                model_at = next(i for i, x in enumerate(w) if x.startswith("sky130_fd_pr__"))
                out.append(" ".join([w[0]] + [nets.get(n, n) for n in w[1:model_at]] + w[model_at:]))
        else:
            out.append(line)
    return out


def ota_internal(ota) -> set:
    nets = set()
    for inner in ota.body:
        w = inner.split()
        model_at = next(i for i, x in enumerate(w) if x.startswith("sky130_fd_pr__"))
        nets |= set(w[1:model_at])
    return nets - set(ota.pins)


def reference_netlist(sizing: dict) -> str:
    """The LVS reference of the drawn cell: its pins (PINS) and the schematic's own device lines."""
    name = cell(sizing)
    return "\n".join([f".subckt {name} {' '.join(PINS)}"] + reference_devices(sizing) + [f".ends {name}"]) + "\n"


def drawn_area_um2(sizing: dict) -> dict:
    """The drawn extent of the whole cell (the ring's psdm outside) and its split in horizontal bands."""
    shapes, p = top(sizing)
    x0, y0, x1, y1 = bbox(shapes.polygons + p.pmos.polygons + p.nmos.polygons)
    iw = x1 - x0
    nwell = [q for q in p.pmos.polygons if (q.layer, q.datatype) == L.NWELL]
    wy0 = min(q.bounding_box()[0][1] for q in nwell)
    ny1 = max(q.bounding_box()[1][1] for q in p.nmos.polygons if (q.layer, q.datatype) == L.DIFF)
    split = {"row P (n-well to the ring's top)": iw * (y1 - wy0),
             "channel (well to the nfets' top diffusion)": iw * (wy0 - ny1),
             "row N (to the ring's bottom)": iw * (ny1 - y0)}
    return {"width_um": round(x1 - x0, 3), "height_um": round(y1 - y0, 3),
            "total_um2": round((x1 - x0) * (y1 - y0), 1), "split_um2": {k: round(v, 1) for k, v in split.items()}}


def draw(sizing: dict) -> gdstk.Cell:
    shapes, _ = top(sizing)
    out = shapes.to_cell(cell(sizing))
    for name in part.PARTS:
        out.add(gdstk.Reference(part.cell_name(sizing, name), (0.0, 0.0)))
    return out


def library(sizing: dict) -> gdstk.Library:
    """The top cell and its two parts in one library, drawn in this process."""
    p = plan(sizing)
    lib = gdstk.Library(unit=R.GDS_UNIT_M, precision=R.GDS_PRECISION_M)
    lib.add(draw(sizing))
    for name in part.PARTS:
        lib.add(getattr(p, name).to_cell(part.cell_name(sizing, name)))
    return lib


def main(argv: list[str] | None = None) -> int:
    return run("Draw the r2r rail buffer's top cell: channel, ring, pins.", draw, None, argv)


if __name__ == "__main__":
    raise SystemExit(main())
