"""The string DAC's top cell (sizing["cell"], string_dac_b<bits>): the core's two parts (the row and the tree, drawn
in this cell's frame and placed at the origin), the V-to-I's own cell right of them, the channel between, ONE p+ tap
ring (vss) round everything, and the DAC's pins.

    the core     floorplan.plan: the schematic's Xcore (segments, dummies, tree) and Xcopy0; its box (what a ring
                 encloses) on the left
    the V-to-I   the V-to-I's own cell (sizing["vtoi"]["cell"], vtoi_b5), drawn without its ring by the V-to-I's
                 generators (`vtoi_sizing`): the schematic's Xvi, its ring box's top level with the core's

The channel holds one vertical met1 track a net that crosses (CHANNEL_NETS): the core's exits (met2 tracks at its
right edge) and the V-to-I's pins (the left ends of its met2 buses) reach it on met2 stubs, a via at the track.
vss: the core's dummies, P0's vss input and the p+ strip land on the ring's left side, dum1 on its top; the V-to-I's
vss bus (met2) and R_vi's bottom heads (met1), which end at its box's right edge, run on right onto the ring.

Pins (created in the DAC interface's order, patap.blocks.string.pins: vdd vss iref iout d<i> db<i>): vss on the
ring's met1 (bottom side); vdd, iref and iout on the V-to-I's own pins (met2); d<i> and db<i> on the core's met2
columns (floorplan.Plan.pins), each drawn over the cell's metal with its drawing layer as well.
"""
from __future__ import annotations

from dataclasses import dataclass

import gdstk

from patap.layout import OWN_RING
from patap.layout import layers as L
from patap.layout import rules as R
from patap.layout.cell_cli import run
from patap.layout.channel import bus_onto_ring, channel, tracks as channel_tracks
from patap.layout.geom import Primitive, bbox, rect
from patap.layout.primitives.pin import pin
from patap.layout.primitives.tap_ring import tap_ring
from patap.blocks.vtoi.cells import top as vtoi_top
from .. import pins as dac_pins
from . import floorplan, part

CHANNEL_NETS = ("vin", "vdd", "vbp")       # left to right


@dataclass
class Plan:
    core: floorplan.Plan
    vtoi_origin: tuple[float, float]
    vtoi_box: tuple[float, float, float, float]      # its ring box, in this cell's coordinates
    ring: tuple[float, float, float, float]
    tracks: dict[str, float]
    routing: Primitive
    pins: Primitive


def vtoi_sizing(sizing: dict) -> dict:
    """The V-to-I's sizing as the DAC draws it: the string sizing's "vtoi" part without a ring of its own."""
    return {**sizing["vtoi"], OWN_RING: False}


def _moved(box, dx, dy):
    return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)


def plan(sizing: dict) -> Plan:
    core = floorplan.plan(sizing)
    vs = vtoi_sizing(sizing)
    vt_shapes, vp = vtoi_top.top(vs)
    vt_box = bbox(vt_shapes.polygons + vp.pmos.polygons + vp.nmos.polygons + vp.rvi.polygons)
    # the channel: the first track on the core box's edge (nothing of the core's met1 comes within m1.2 of it)
    core_met1 = bbox(core.tree.on(L.MET1) + core.row.on(L.MET1))
    x_track0 = R.snap(max(core.box[2], core_met1[2] + R.MET1_SPACE) + R.TRACK_WIDTH / 2)
    tracks = channel_tracks(x_track0, CHANNEL_NETS)
    x_col = R.snap(tracks[CHANNEL_NETS[-1]] + R.TRACK_WIDTH / 2 + R.TOP_CHANNEL_CLEARANCE)
    vdx, vdy = R.snap(x_col - vt_box[0]), R.snap(core.box[3] - vp.ring[3])
    vbox = _moved(vp.ring, vdx, vdy)
    ring = (core.box[0], R.snap(min(core.box[1], vbox[1])), vbox[2], core.box[3])

    stubs = {net: [core.exits[net], (vp.bus_x0 + vdx, vp.bus_y[net] + vdy)] for net in CHANNEL_NETS}
    out = channel(tracks, stubs)

    # vss of the V-to-I: its vss bus (met2) and R_vi's bottom heads (met1) on right onto the ring's right side
    t = R.TAP_RING_WIDTH
    half = R.TRACK_WIDTH / 2
    x_side = ring[2] + t / 2
    bus_y = vp.bus_y["vss"] + vdy
    out.add(bus_onto_ring(vbox[2], bus_y, x_side))
    for _, y in vp.vss_links:
        y = y + vdy
        out.polygons.append(rect(vbox[2] - R.PIN_LENGTH, y - half, ring[2] + t, y + half, L.MET1))

    pins = Primitive()
    r = tap_ring(*ring).ports["ring"]
    own = {}
    for net in ("vdd", "iref", "iout"):
        y = vp.bus_y[net] + vdy
        x = vp.bus_x0 + vdx
        own[net] = (x, y - R.BUS_WIDTH / 2, x + R.PIN_LENGTH, y + R.BUS_WIDTH / 2, "met2")
    own.update(core.pins)
    for net in dac_pins(sizing):
        if net == "vss":
            pins.add(pin("vss", r.x - R.PIN_LENGTH / 2, r.y - t / 2, r.x + R.PIN_LENGTH / 2, r.y + t / 2, "met1"))
            continue
        a, b, c, d, layer = own[net]
        pins.polygons.append(rect(a, b, c, d, L.DRAWING[layer]))
        pins.add(pin(net, a, b, c, d, layer))
    return Plan(core, (vdx, vdy), vbox, ring, tracks, out, pins)


def top(sizing: dict) -> tuple[Primitive, Plan]:
    p = plan(sizing)
    out = Primitive(polygons=list(p.routing.polygons))
    out.polygons += tap_ring(*p.ring).polygons
    out.add(p.pins)
    return out, p


def drawn_area_um2(sizing: dict) -> dict:
    """The drawn extent (the ring's psdm outside) and its split: the core's bands (floorplan's split), the V-to-I's
    box, the rest of the ring's inside (the channel and the white space under the core) and the ring's band."""
    shapes, p = top(sizing)
    x0, y0, x1, y1 = bbox(shapes.polygons)
    total = (x1 - x0) * (y1 - y0)
    inner = (p.ring[2] - p.ring[0]) * (p.ring[3] - p.ring[1])
    vt = (p.vtoi_box[2] - p.vtoi_box[0]) * (p.vtoi_box[3] - p.vtoi_box[1])
    core = {f"core: {k}": v for k, v in p.core.split.items()}
    split = {"V-to-I (its box)": vt, **core,
             "wiring: channel and the space beside the shorter column": inner - vt - sum(core.values()),
             "the ring (tap and psdm)": total - inner}
    return {"width_um": round(x1 - x0, 3), "height_um": round(y1 - y0, 3), "total_um2": round(total, 1),
            "split_um2": {k: round(v, 1) for k, v in split.items()}}


def draw(sizing: dict) -> gdstk.Cell:
    shapes, p = top(sizing)
    out = shapes.to_cell(sizing["cell"])
    for name in part.PARTS:
        out.add(gdstk.Reference(part.cell_name(sizing, name), (0.0, 0.0)))
    out.add(gdstk.Reference(sizing["vtoi"]["cell"], p.vtoi_origin))
    return out


def main(argv: list[str] | None = None) -> int:
    return run("Draw the string DAC's top cell: the core's parts and the V-to-I placed, the channel, the ring, "
               "the pins.", draw, None, argv)


if __name__ == "__main__":
    raise SystemExit(main())
