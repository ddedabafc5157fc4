"""The r2r DAC's top cell (sizing["cell"], r2r_dac_b<bits>): the three drawn cells placed as references, the
channel that wires them as the schematic's top does, one p+ tap ring (vss) round everything and the DAC's pins.

    the resistor core   floorplan.core_cell (r2r_rcore_b5): the schematic's Xlad and Xref0..5, on the left
    the V-to-I          the V-to-I's own cell (sizing["vtoi"]["cell"], vtoi_b5, drawn by patap.blocks.vtoi.cells
                        from the r2r sizing's "vtoi" part): the schematic's Xvi, top right, level with the core's top
    the rail buffer     buffer_plan.cell (r2r_buffer_b5): Xcopy, Xbuf, Xfol, Xbleed, Xcc; bottom right, level with
                        the core's bottom, or right under the V-to-I where the core is shorter than the two

The channel between the core and the right column holds one vertical met1 track a net that crosses between cells
(CHANNEL_NETS: vin, vr, rail from the core, vbp and vdd between the V-to-I and the buffer). Every cell pin of these
nets reaches its track on a met2 stub at its own bus's height: the V-to-I's and the buffer's pins are at the left
ends of their buses (the stubs run on left over their rings' met1), the core's vin and vr buses run on right across
the core's ring (vin's bus is the only met2 at its height), and the core's rail pin (met1 on the rail trunk among
the switches, where the core has no met2) takes a via and a met2 stub out to the right. gf does not cross: the
buffer holds its OTA, follower and capacitor.

vss: each cell's ring joins the top ring by a met1 bridge (the core's on its left side, the V-to-I's and the
buffer's on their right sides), away from the channel.

Pins (created in the DAC interface's order, patap.blocks.r2r.pins: vdd vss iref iout d<i> db<i>): vss on the top
ring's met1 (bottom side); vdd, iref and iout on the V-to-I's own pins (met2), d<i> and db<i> on the core's own
pins (met1, the switches' gate landings), each drawn over the cell's metal with its drawing layer as well.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import gdstk

from patap.layout import layers as L
from patap.layout import rules as R
from patap.layout.cell_cli import run
from patap.layout.geom import Primitive, bbox, rect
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
VIA_HALF_ALONG = R.VIA / 2 + R.MET2_VIA_ENC_END
TRACK_END = R.VIA / 2 + R.MET1_VIA_ENC_END


@dataclass
class Cell:
    name: str
    origin: tuple[float, float]
    box: tuple[float, float, float, float]        # drawn extent in the top's coordinates
    ring: tuple[float, float, float, float]       # its own ring's inner box, top coordinates


@dataclass
class Plan:
    cells: dict[str, Cell]
    ring: tuple[float, float, float, float]
    tracks: dict[str, float]
    routing: Primitive
    pins: Primitive
    split: dict[str, float] = field(default_factory=dict)


def _extent(shapes: Primitive, *parts: Primitive) -> tuple[float, float, float, float]:
    return bbox(shapes.polygons + [q for p in parts for q in p.polygons])


def _moved(box, dx, dy):
    return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)


def plan(sizing: dict) -> Plan:
    vs = sizing["vtoi"]
    core_shapes, cp = core_top.top(sizing)
    buf_shapes, bp = buffer_top.top(sizing)
    vt_shapes, vp = vtoi_top.top(vs)
    core_box = _extent(core_shapes, cp.ladder, cp.switches)
    buf_box = _extent(buf_shapes, bp.pmos, bp.nmos)
    vt_box = _extent(vt_shapes, vp.pmos, vp.nmos, vp.rvi)

    # the channel: one track a net, right of the core
    x_track0 = R.snap(core_box[2] + R.TOP_CHANNEL_CLEARANCE + R.TRACK_WIDTH / 2)
    tracks = {net: R.snap(x_track0 + i * R.TRACK_PITCH) for i, net in enumerate(CHANNEL_NETS)}
    x_col = R.snap(tracks[CHANNEL_NETS[-1]] + R.TRACK_WIDTH / 2 + R.TOP_CHANNEL_CLEARANCE)
    # the right column: the V-to-I level with the core's top, the buffer level with the core's bottom, or, where
    # the core is the shorter, TOP_CELL_GAP under the V-to-I
    vdx, vdy = R.snap(x_col - vt_box[0]), R.snap(core_box[3] - vt_box[3])
    bdx = R.snap(x_col - buf_box[0])
    bdy = R.snap(min(core_box[1] - buf_box[1], vt_box[1] + vdy - R.TOP_CELL_GAP - buf_box[3]))
    cells = {
        "core": Cell(floorplan.core_cell(sizing), (0.0, 0.0), core_box, cp.ring),
        "vtoi": Cell(vs["cell"], (vdx, vdy), _moved(vt_box, vdx, vdy), _moved(vp.ring, vdx, vdy)),
        "buffer": Cell(buffer_plan.cell(sizing), (bdx, bdy), _moved(buf_box, bdx, bdy), _moved(bp.ring, bdx, bdy)),
    }
    x0 = min(c.box[0] for c in cells.values()) - R.TOP_CELL_RING_SPACE
    y0 = min(c.box[1] for c in cells.values()) - R.TOP_CELL_RING_SPACE
    x1 = max(c.box[2] for c in cells.values()) + R.TOP_CELL_RING_SPACE
    y1 = max(c.box[3] for c in cells.values()) + R.TOP_CELL_RING_SPACE
    ring = (R.snap(x0), R.snap(y0), R.snap(x1), R.snap(y1))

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
    for net, ends in stubs.items():
        x = tracks[net]
        ys = [y for _, y in ends]
        out.polygons.append(rect(x - R.TRACK_WIDTH / 2, min(ys) - TRACK_END, x + R.TRACK_WIDTH / 2,
                                 max(ys) + TRACK_END, L.MET1))
        for x_end, y in ends:
            if x_end < x:          # the core's metal, left of its track
                out.polygons.append(rect(x_end, y - R.BUS_WIDTH / 2, x + VIA_HALF_ALONG, y + R.BUS_WIDTH / 2, L.MET2))
            else:                  # a right-column pin: the stub overlaps the pin's length of its bus
                out.polygons.append(rect(x - VIA_HALF_ALONG, y - R.BUS_WIDTH / 2, x_end + R.PIN_LENGTH,
                                         y + R.BUS_WIDTH / 2, L.MET2))
            out.add(via(x, y))

    # vss: each cell's ring to the top ring, away from the channel
    t = R.TAP_RING_WIDTH
    hw = R.VSS_BRIDGE_WIDTH / 2
    c = cells["core"]
    ym = R.snap((c.ring[1] + c.ring[3]) / 2)
    out.polygons.append(rect(ring[0] - t / 2, ym - hw, c.ring[0], ym + hw, L.MET1))
    for key in ("vtoi", "buffer"):
        c = cells[key]
        ym = R.snap((c.ring[1] + c.ring[3]) / 2)
        out.polygons.append(rect(c.ring[2], ym - hw, ring[2] + t / 2, ym + hw, L.MET1))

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


def top(sizing: dict) -> tuple[Primitive, Plan]:
    p = plan(sizing)
    out = Primitive(polygons=list(p.routing.polygons))
    out.polygons += tap_ring(*p.ring).polygons
    out.add(p.pins)
    return out, p


def drawn_area_um2(sizing: dict) -> dict:
    """The drawn extent (the top ring's psdm outside) and its split: each placed cell's own drawn extent, the top
    ring's band (ring and its space to the cells) and the rest (the channel and the white space beside the
    shorter column)."""
    shapes, p = top(sizing)
    x0, y0, x1, y1 = bbox(shapes.polygons)
    total = (x1 - x0) * (y1 - y0)
    cells = {k: (c.box[2] - c.box[0]) * (c.box[3] - c.box[1]) for k, c in p.cells.items()}
    inner = (p.ring[2] - p.ring[0] - 2 * R.TOP_CELL_RING_SPACE) * (p.ring[3] - p.ring[1] - 2 * R.TOP_CELL_RING_SPACE)
    split = {"V-to-I (vtoi_b5, its own ring included)": cells["vtoi"],
             "resistor core (r2r_rcore_b5, its own ring included)": cells["core"],
             "rail buffer (r2r_buffer_b5, its own ring included)": cells["buffer"],
             "wiring: channel and the space between the cells": inner - sum(cells.values()),
             "top ring and its space to the cells": total - inner}
    return {"width_um": round(x1 - x0, 3), "height_um": round(y1 - y0, 3), "total_um2": round(total, 1),
            "split_um2": {k: round(v, 1) for k, v in split.items()}}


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
