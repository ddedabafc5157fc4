"""The r2r DAC's top cell (sizing["cell"], r2r_dac_b<bits>): the three drawn cells placed as references, the
channel that wires them as the schematic's top does, ONE p+ tap ring (vss) round everything and the DAC's pins.

    the resistor core   floorplan.core_cell (r2r_rcore_b5): the schematic's Xlad and Xref0..5, on the left
    the V-to-I          the V-to-I's own cell (sizing["vtoi"]["cell"], vtoi_b5, drawn by patap.blocks.vtoi.cells
                        from the r2r sizing's "vtoi" part): the schematic's Xvi, top right, level with the core's top
    the rail buffer     buffer_plan.cell (r2r_buffer_b5): Xcopy, Xbuf, Xfol, Xbleed, Xcc; bottom right, level with
                        the core's bottom

The three cells are drawn without their own p+ rings (`cell_sizing`: sizing["own_ring"] false, in the r2r sizing
and in its "vtoi" part; the cells' stand-alone versions keep theirs). Each cell's plan still gives the box its ring
had inside it (devices RING_TO_DIFF from it, rpm RES_HPO_RING_SPACE): the top ring's inner edge runs along the
core's box on the left, bottom and top (the V-to-I's top and the buffer's bottom on the same lines) and along the
wider right-column cell's box on the right. Every n-well keeps its n+ ring and the V-to-I and the buffer keep
their p+ guard strips (tied to vss by their vss columns).

The channel between the core and the right column holds one vertical met1 track a net that crosses between cells
(CHANNEL_NETS: vin, vr, rail from the core, vbp and vdd between the V-to-I and the buffer). Every cell pin of these
nets reaches its track on a met2 stub at its own bus's height: the V-to-I's and the buffer's pins are at the left
ends of their buses, the core's vin and vr buses run on right to the channel (vin's bus is the only met2 at its
height), and the core's rail pin (met1 on the rail trunk among the switches, where the core has no met2) takes a
via and a met2 stub out to the right. gf does not cross: the buffer holds its OTA, follower and capacitor.

vss: the core's dummies' links and vss stripes land on the ring's left side (its own ring's place) and the
buffer's bleed drop on its bottom side; the V-to-I's and the buffer's vss buses (met2) and R_vi's bottom heads
(met1), which end at their boxes' right edges, run on right onto the ring's right side (a via for each bus).

Pins (created in the DAC interface's order, patap.blocks.r2r.pins: vdd vss iref iout d<i> db<i>): vss on the top
ring's met1 (bottom side); vdd, iref and iout on the V-to-I's own pins (met2), d<i> and db<i> on the core's own
pins (met1, the switches' gate landings), each drawn over the cell's metal with its drawing layer as well.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import gdstk

from patap.layout import OWN_RING
from patap.layout import layers as L
from patap.layout import rules as R
from patap.layout.cell_cli import run
from patap.layout.channel import VIA_HALF_ALONG, bus_onto_ring, channel, tracks as channel_tracks
from patap.layout.geom import Primitive, bbox, centred, cut_row, rect
from patap.layout.primitives.pin import pin
from patap.layout.primitives.tap_ring import tap_ring
from patap.layout.primitives.via_stack import via
from patap.blocks.vtoi.cells import top as vtoi_top
from .. import pins as dac_pins
from . import buffer as buffer_top
from . import buffer_plan, floorplan
from . import top as core_top

CHANNEL_NETS = ("vin", "vr", "rail", "vbp", "vdd")   # left to right: the core's nets first (their stubs come from
                                                     # the left), the right column's own last


@dataclass
class Cell:
    name: str
    origin: tuple[float, float]
    box: tuple[float, float, float, float]        # drawn extent in the top's coordinates
    ring: tuple[float, float, float, float]       # the box its own ring would enclose, top coordinates


@dataclass
class Plan:
    cells: dict[str, Cell]
    ring: tuple[float, float, float, float]
    tracks: dict[str, float]
    routing: Primitive
    pins: Primitive
    split: dict[str, float] = field(default_factory=dict)


def cell_sizing(sizing: dict) -> dict:
    """The sizing the DAC's three cells are drawn from: the r2r sizing with own_ring false, at its top (the core and
    the buffer) and in its "vtoi" part (the V-to-I)."""
    out = dict(sizing)
    out[OWN_RING] = False
    out["vtoi"] = {**sizing["vtoi"], OWN_RING: False}
    return out


def _extent(shapes: Primitive, *parts: Primitive) -> tuple[float, float, float, float]:
    return bbox(shapes.polygons + [q for p in parts for q in p.polygons])


def _moved(box, dx, dy):
    return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)


def plan(sizing: dict) -> Plan:
    cs = cell_sizing(sizing)
    vs = cs["vtoi"]
    core_shapes, cp = core_top.top(cs)
    buf_shapes, bp = buffer_top.top(cs)
    vt_shapes, vp = vtoi_top.top(vs)
    # drawn extents: the channel keeps its clearance from them; the links that run onto the ring are left out
    # (they end on the ring's tap, outside the boxes)
    core_box = _extent(core_shapes, cp.ladder, cp.switches)
    core_box = (max(core_box[0], cp.ring[0]), max(core_box[1], cp.ring[1]), core_box[2], core_box[3])
    buf_box = _extent(buf_shapes, bp.pmos, bp.nmos)
    buf_box = (buf_box[0], max(buf_box[1], bp.ring[1]), buf_box[2], buf_box[3])
    vt_box = _extent(vt_shapes, vp.pmos, vp.nmos, vp.rvi)

    # the channel: one track a net, right of the core
    x_track0 = R.snap(core_box[2] + R.TOP_CHANNEL_CLEARANCE + R.TRACK_WIDTH / 2)
    tracks = channel_tracks(x_track0, CHANNEL_NETS)
    x_col = R.snap(tracks[CHANNEL_NETS[-1]] + R.TRACK_WIDTH / 2 + R.TOP_CHANNEL_CLEARANCE)
    # the right column: the V-to-I's ring box level with the core's top, the buffer's with its bottom
    vdx, vdy = R.snap(x_col - vt_box[0]), R.snap(cp.ring[3] - vp.ring[3])
    bdx, bdy = R.snap(x_col - buf_box[0]), R.snap(cp.ring[1] - bp.ring[1])
    if buf_box[3] + bdy + R.TOP_CELL_GAP > vt_box[1] + vdy:
        raise ValueError("r2r DAC layout: the V-to-I and the buffer do not fit one above the other beside the core")
    cells = {
        "core": Cell(floorplan.core_cell(sizing), (0.0, 0.0), core_box, cp.ring),
        "vtoi": Cell(vs["cell"], (vdx, vdy), _moved(vt_box, vdx, vdy), _moved(vp.ring, vdx, vdy)),
        "buffer": Cell(buffer_plan.cell(sizing), (bdx, bdy), _moved(buf_box, bdx, bdy), _moved(bp.ring, bdx, bdy)),
    }
    # the one ring: round every cell's ring box (the core's sets the left, bottom and top sides)
    ring = tuple(R.snap(f(c.ring[i] for c in cells.values())) for i, f in enumerate((min, min, max, max)))
    core = cells["core"].ring
    if (ring[0], ring[1], ring[3]) != (core[0], core[1], core[3]):
        raise ValueError("r2r DAC layout: the ring must run along the core's box on the left, bottom and top (its "
                         "dummies' links and vss stripes land there)")
    if abs(cells["buffer"].ring[1] - ring[1]) > 1e-9:
        raise ValueError("r2r DAC layout: the buffer's box must sit on the ring's bottom side (its bleed drop lands "
                         "there)")

    # where each channel net leaves its cells: (x of the cell's metal end, y), the stub runs from there to the track
    core_pin = cp.pins
    stubs: dict[str, list[tuple[float, float]]] = {net: [] for net in CHANNEL_NETS}
    vin = core_pin["vin"]
    stubs["vin"].append((vin[0], (vin[1] + vin[3]) / 2))
    vr = core_pin["vr"]
    stubs["vr"].append((vr[2] - R.PIN_LENGTH, (vr[1] + vr[3]) / 2))
    rail = core_pin["rail"]
    rail_at = ((rail[0] + rail[2]) / 2, (rail[1] + rail[3]) / 2)
    stubs["rail"].append((rail_at[0] - VIA_HALF_ALONG, rail_at[1]))
    for net in ("vin", "vbp", "vdd"):
        stubs[net].append((vp.bus_x0 + vdx, vp.bus_y[net] + vdy))
    for net in ("vr", "rail", "vbp", "vdd"):
        stubs[net].append((bp.bus_x0 + bdx, bp.bus_y[net] + bdy))

    out = Primitive()
    out.add(via(*rail_at))                                  # the core's rail trunk up to met2
    out.add(channel(tracks, stubs))

    # vss: the right column's vss buses (met2) and R_vi's bottom heads (met1) on from their boxes' right edges onto
    # the ring's right side
    t = R.TAP_RING_WIDTH
    half = R.TRACK_WIDTH / 2
    x_side = ring[2] + t / 2
    for key, bus_y in (("vtoi", vp.bus_y["vss"] + vdy), ("buffer", bp.bus_y["vss"] + bdy)):
        out.add(bus_onto_ring(cells[key].ring[2], bus_y, x_side))
    for _, y in vp.vss_links:
        y = y + vdy
        out.polygons.append(rect(cells["vtoi"].ring[2] - R.PIN_LENGTH, y - half, ring[2] + t, y + half, L.MET1))
    out.add(tap_bar(cells["vtoi"].ring[0], cells["vtoi"].ring[1], ring[2]))
    if cells["vtoi"].ring[1] - t - R.PSDM_ENC_TAP < cells["buffer"].box[3] + R.RING_TO_DIFF - 1e-9:
        raise ValueError("r2r DAC layout: the ring's bar under the V-to-I comes within RING_TO_DIFF of the buffer")

    # pins, in the DAC interface's order
    pins = Primitive()
    r = tap_ring(*ring).ports["ring"]
    own = {}
    for net in ("vdd", "iref", "iout"):
        y = vp.bus_y[net] + vdy
        x = vp.bus_x0 + vdx
        own[net] = (x, y - R.BUS_WIDTH / 2, x + R.PIN_LENGTH, y + R.BUS_WIDTH / 2, "met2")
    for net, (a, b, c_, d, layer) in core_pin.items():
        if net[0] == "d":
            own[net] = (a, b, c_, d, layer)
    for net in dac_pins(sizing):
        if net == "vss":
            pins.add(pin("vss", r.x - R.PIN_LENGTH / 2, r.y - t / 2, r.x + R.PIN_LENGTH / 2, r.y + t / 2, "met1"))
            continue
        a, b, c_, d, layer = own[net]
        pins.polygons.append(rect(a, b, c_, d, L.DRAWING[layer]))
        pins.add(pin(net, a, b, c_, d, layer))
    return Plan(cells, ring, tracks, out, pins)


def tap_bar(x0: float, y_top: float, x_ring: float) -> Primitive:
    """The ring's bar under the V-to-I: a p+ tap (tap, psdm, licons under li) as wide as the ring, from x0 to the
    ring's right side at x_ring (joined to its tap there), its top edge at y_top, where the bottom side of the
    V-to-I's own ring was. The V-to-I's nfets reach down to 18 um under its guard strip, and its bottom faces
    the white space above the buffer, not the ring: Magic's LU.2 (n-diffusion within 15 um of a p+ tap) needs a
    p+ tap below them."""
    t, e = R.TAP_RING_WIDTH, R.PSDM_ENC_TAP
    y0 = y_top - t
    out = Primitive()
    out.polygons.append(rect(x0, y0, x_ring, y_top, L.TAP))
    out.polygons.append(rect(x0, y0, x_ring, y_top, L.LI))
    out.polygons.append(rect(x0 - e, y0 - e, x_ring, y_top + e, L.PSDM))
    for x in cut_row(x0, x_ring, R.LICON, R.LICON_SPACE, R.TAP_LICON_ENC_END):
        out.polygons.append(centred(x, y_top - t / 2, R.LICON, R.LICON, L.LICON))
    return out


def top(sizing: dict) -> tuple[Primitive, Plan]:
    p = plan(sizing)
    out = Primitive(polygons=list(p.routing.polygons))
    out.polygons += tap_ring(*p.ring).polygons
    out.add(p.pins)
    return out, p


def drawn_area_um2(sizing: dict) -> dict:
    """The drawn extent (the ring's psdm outside) and its split: each placed cell's box (what its own ring would
    enclose: its drawing and its clearance to a ring), the rest of the ring's inside (the channel and the white
    space beside the shorter column) and the ring's band (its tap and psdm)."""
    shapes, p = top(sizing)
    x0, y0, x1, y1 = bbox(shapes.polygons)
    total = (x1 - x0) * (y1 - y0)
    cells = {k: (c.ring[2] - c.ring[0]) * (c.ring[3] - c.ring[1]) for k, c in p.cells.items()}
    inner = (p.ring[2] - p.ring[0]) * (p.ring[3] - p.ring[1])
    split = {"V-to-I (vtoi_b5, its box)": cells["vtoi"],
             "resistor core (r2r_rcore_b5, its box)": cells["core"],
             "rail buffer (r2r_buffer_b5, its box)": cells["buffer"],
             "wiring: channel and the space between the cells": inner - sum(cells.values()),
             "the ring (tap and psdm)": total - inner}
    return {"width_um": round(x1 - x0, 3), "height_um": round(y1 - y0, 3), "total_um2": round(total, 1),
            "split_um2": {k: round(v, 1) for k, v in split.items()},
            "cell_boxes_um": {k: [round(c.ring[2] - c.ring[0], 3), round(c.ring[3] - c.ring[1], 3)]
                              for k, c in p.cells.items()}}


def draw(sizing: dict) -> gdstk.Cell:
    shapes, p = top(sizing)
    out = shapes.to_cell(sizing["cell"])
    for c in p.cells.values():
        out.add(gdstk.Reference(c.name, c.origin))
    return out


def main(argv: list[str] | None = None) -> int:
    return run("Draw the r2r DAC's top cell: the three cells placed, the channel, the ring, the pins.", draw, None,
               argv)


if __name__ == "__main__":
    raise SystemExit(main())
