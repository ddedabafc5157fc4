"""Where everything of the r2r rail buffer sits (cell r2r_buffer_b<bits>), computed once from the r2r sizing; the
buffer's cell files (buffer_part.py, buffer.py) read it here. The V-to-I's floorplan is reused: its finger stacks
(`_stack`), its one-well pfet row (`well_row`), its guard strip and its channel's column-collision search.

The circuit is the r2r schematic's rail buffer (patap.blocks.r2r.schematic): the bias copy (pfet, gate vbp, drain
vr), the buffer's own OTA (r2r_bufota_b<bits>, drawn flat: pair inp = vr, inn = rail, out = gf), the nfet follower
(drain vdd, gate gf, source rail), the bleed (nfets in series from the rail to vss, gates on vdd) and the MOS
capacitor on gf. Two rows round one routing channel, inside a p+ tap ring (vss), as the V-to-I:

    row P (top)     the pfets in one n-well with an n+ ring to vdd: the bias copy, the OTA's tail, the input pair
                    as two stacks (the V-to-I's two-stack common centroid); every column runs down to the channel
    channel         one met2 bus a net (BUS_ORDER), a met1 column from every terminal to its bus, a via where
                    they meet; vdd, vbp, vr and rail end in pins at the left, vss runs on to the ring
    row N (bottom)  the nfets under a p+ guard strip: the OTA's load (ld, lo), the follower (one finger, vdd
                    stripe at the bottom), the MOS capacitor; the bleed lies under the follower, its two devices
                    turned so that their channels run along x, one above the other: bleed0 (rail | gate | bl1) and
                    bleed1 (vss | gate | bl1), bl1 joined on li at the right; their gates reach the follower's vdd
                    stripe on li, bleed0's rail end the follower's rail column (run on down in met1), bleed1's vss
                    end drops on met1 to the ring.

Without its own ring (sizing["own_ring"] false, as the DAC's top draws it) `ring` is the box the parent's ring
keeps out of, the guard strip takes its vss from the vss columns that cross it (the V-to-I's), the vss bus runs
right to the box's edge and bleed1's drop still ends where the ring's bottom side was: the parent puts its ring's
bottom side there.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from patap.layout import layers as L
from patap.layout import own_ring
from patap.layout import rules as R
from patap.layout.geom import Port, Primitive, bbox, rect
from patap.layout.primitives.contact import diff_contact_li_span
from patap.layout.primitives.mos_stack import Device, mos_stack
from patap.layout.primitives.nfet import Nets, nfet
from patap.layout.primitives.via_stack import mcon
from patap.blocks.vtoi.cells.floorplan import (Column, _right, _stack, collisions, guard_room, guard_strip,
                                               pair_fingers, strip_ties, stripes_for, well_row)

PINS = ("vdd", "vss", "vbp", "vr", "rail")      # the cell's pins, in the order of its .subckt line
LABELS = ("tail", "d1", "gf")                   # internal nets named by a text label on their bus
# channel buses, top to bottom: the nets of row P only, those both rows use, then row N's only
BUS_ORDER = ("vbp", "vr", "tail", "vdd", "rail", "d1", "gf", "vss")
PFET = "sky130_fd_pr__pfet_01v8"
NFET = "sky130_fd_pr__nfet_01v8"
FOLLOWER_RAIL_COLUMN = 0.5      # the follower's rail column from its diffusion's left edge (bleed0's rail end under it)
BLEED_UNDER_FOLLOWER = R.BLEED_UNDER_FOLLOWER
BLEED_ROW_GAP = R.BLEED_ROW_GAP


def cell(sizing: dict) -> str:
    return f"r2r_buffer_b{sizing['bits']}"


@dataclass
class Plan:
    pmos: Primitive
    nmos: Primitive
    columns: list[Column]
    bus_y: dict[str, float]
    y_top: float
    y_bottom: float
    ring: tuple
    bus_x0: float
    shift: float
    vss_links: list = field(default_factory=list)     # (x, y_from) met1 drops onto the ring's bottom side
    own_ring: bool = True                             # False: `ring` is the box a parent's ring keeps out of


def _check(sizing: dict) -> None:
    d = sizing["devices"]
    want = {"bias_copy": PFET, "buf_ota_in": PFET, "buf_ota_tail": PFET, "buf_ota_load": NFET, "follower": NFET,
            "bleed": NFET, "comp_cap": NFET}
    for key, model in want.items():
        if d[key]["model"] != model:
            raise ValueError(f"r2r buffer layout: {key} must be {model}, not {d[key]['model']}")
    for key in ("buf_ota_tail", "buf_ota_load", "comp_cap"):
        if d[key].get("m", 1) != 1:
            raise ValueError(f"r2r buffer layout: {key} is drawn as one finger a device")
    if d["bleed"].get("series", 1) != 2:
        raise ValueError("r2r buffer layout: the bleed is drawn as two nfets in series")


def pmos_row(sizing: dict) -> Primitive:
    """Row P: the bias copies, the OTA's tail, the pair's two stacks, in one n-well (V-to-I's well_row)."""
    d = sizing["devices"]
    copy, tail, pair = d["bias_copy"], d["buf_ota_tail"], d["buf_ota_in"]
    groups = []
    for j in range(sizing["n_copy"]):
        name = f"copy{j}"
        groups.append(("pfet", copy, ["vdd", "vr"], [name], {name: Device(name, "vr", "vbp", "vdd", "vdd")}))
    groups.append(("pfet", tail, ["vdd", "tail"], ["tail"], {"tail": Device("tail", "tail", "vbp", "vdd", "vdd")}))
    inputs = {"inp": Device("inp", "d1", "vr", "tail", "vdd"), "inn": Device("inn", "gf", "rail", "tail", "vdd")}
    for order in pair_fingers(pair["m"]):
        groups.append(("pfet", pair, stripes_for(order, inputs, "tail"), order, inputs))
    return well_row(groups)


def _turned(p: Primitive) -> Primitive:
    """A primitive turned a quarter clockwise about the origin, (x, y) -> (y, -x): every shape is a rectangle."""
    out = Primitive(spice=list(p.spice))
    for poly in p.polygons:
        (x0, y0), (x1, y1) = poly.bounding_box()
        out.polygons.append(rect(R.snap(y0), R.snap(-x1), R.snap(y1), R.snap(-x0), (poly.layer, poly.datatype)))
    out.ports = {k: Port(v.name, R.snap(v.y), R.snap(-v.x), v.layer) for k, v in p.ports.items()}
    return out


def _moved(p: Primitive, dx: float, dy: float) -> Primitive:
    return Primitive(polygons=[q.copy().translate(dx, dy) for q in p.polygons], spice=list(p.spice),
                     ports={k: v.moved(dx, dy) for k, v in p.ports.items()})


def bleed_device(sizing: dict, j: int, x_left: float, y_top: float) -> Primitive:
    """Bleed nfet j turned so that its channel runs along x: its diffusion from x_left (the left S/D stripe) with
    its top edge at y_top, the gate pad above. Ports: "left", "right" (the S/D contacts' li), "gate" (the pad)."""
    b = sizing["devices"]["bleed"]
    left = "rail" if j == 0 else "vss"
    nets = Nets(left, "vdd", "bl1", "vss") if j == 0 else Nets("bl1", "vdd", "vss", "vss")
    upright = nfet(b["w"], b["l"], name=f"bleed{j}", nets=nets, gate_contact="left")
    turned = _turned(upright)
    # upright: the bottom S/D (the `left` net after the turn) at y = 0, diffusion x in [0, w]
    out = _moved(turned, x_left, y_top)
    out.ports = {"left": out.ports["bottom"], "right": out.ports["top"], "gate": out.ports["gate"]}
    return out


def spread_columns(nets: list[str], w_um: float) -> dict[str, float]:
    """Column x of each stripe net (from the diffusion's left edge) spread over the whole li strap, the first and
    last an mcon's half in from its ends: a narrow stack (the OTA's 1.0 um load) then still holds three columns
    at the track pitch."""
    lo, hi = diff_contact_li_span(0.0, w_um)
    lo, hi = lo + R.MCON / 2, hi - R.MCON / 2
    return {net: R.snap(lo + (hi - lo) * i / (len(nets) - 1)) for i, net in enumerate(nets)}


def nmos_row(sizing: dict, shift: float) -> tuple[Primitive, float, tuple]:
    """Row N from x = shift, its columns ending on y = 0 (up): (the nfets with the bleed, where the guard strip
    ends, bleed1's vss end (x, y) for its drop to the ring)."""
    d = sizing["devices"]
    load, fol, cap = d["buf_ota_load"], d["follower"], d["comp_cap"]
    loads = {"ld": Device("ld", "d1", "d1", "vss", "vss"), "lo": Device("lo", "gf", "d1", "vss", "vss")}
    fol_dev = {"fol": Device("fol", "vdd", "gf", "rail", "vss")}
    cap_dev = {"cc": Device("cc", "vss", "gf", "vss", "vss")}
    groups = [(load, ["d1", "vss", "gf"], ["ld", "lo"], loads, spread_columns(["d1", "vss", "gf"], load["w"])),
              (fol, ["vdd", "rail"], ["fol"], fol_dev,
               {"rail": FOLLOWER_RAIL_COLUMN, "vdd": R.snap(fol["w"] - FOLLOWER_RAIL_COLUMN)}),
              (cap, ["vss", "vss"], ["cc"], cap_dev, None)]
    nfets, x = Primitive(), shift
    room = guard_room()
    half = R.TRACK_WIDTH / 2
    vss_end = None
    for i, (dev, stripes, fingers, devices, column_x) in enumerate(groups):
        if column_x is None:
            s = _stack("nfet", dev, stripes, fingers, devices, "up", x, R.WELL_RING_CLEARANCE - room)
        else:
            probe = mos_stack("nfet", dev["w"], dev["l"], stripes, fingers, devices, toward="up", column_x=column_x)
            dx = x - probe.ports["ll"].x
            dy = R.WELL_RING_CLEARANCE - room - next(p.y for k, p in probe.ports.items() if k.startswith("sd:"))
            s = mos_stack("nfet", dev["w"], dev["l"], stripes, fingers, devices, x_um=R.snap(dx), y_um=R.snap(dy),
                          toward="up", column_x=column_x)
        ports = {f"{i}.{k}": p for k, p in s.ports.items() if k.startswith(("sd:", "g:"))}
        if devices is fol_dev:
            vss_end = _bleed_under(sizing, s, nfets)
        s.ports = {}
        nfets.add(s)
        nfets.ports.update({k: Port(p.name, p.x, 0.0, L.MET1) for k, p in ports.items()})
        for p in ports.values():          # the columns run on across the strip to y = 0
            nfets.polygons.append(rect(p.x - half, p.y - R.GRID, p.x + half, 0.0, L.MET1))
        x = _right(s)
    return nfets, x - R.STACK_GAP, vss_end


def _bleed_under(sizing: dict, fol: Primitive, out: Primitive) -> tuple[float, float]:
    """The bleed under the follower stack `fol` (drawn into `out`): see the module's text. Returns bleed1's vss
    contact (x, y)."""
    x_rail = fol.ports["sd:rail"].x
    diff = [p for p in fol.polygons if (p.layer, p.datatype) == L.DIFF][0]
    (fx0, fy0), (fx1, _) = diff.bounding_box()
    bottom = fol.ports["stripe0"]                       # the vdd stripe's li strap
    x_left = R.snap(x_rail - R.SD_STRIPE / 2)
    y0 = R.snap(fy0 - BLEED_UNDER_FOLLOWER)
    b0 = bleed_device(sizing, 0, x_left, y0)
    w = sizing["devices"]["bleed"]["w"]
    y1 = R.snap(y0 - w - BLEED_ROW_GAP)
    b1 = bleed_device(sizing, 1, x_left, y1)
    if b0.ports["right"].x + R.SD_STRIPE / 2 > fx1 + 1e-9:
        raise ValueError("r2r buffer layout: the bleed is longer than the follower it lies under")
    for b in (b0, b1):                                  # shapes and device lines, no ports
        out.polygons += b.polygons
        out.spice += b.spice
    half = R.TRACK_WIDTH / 2
    # gates: one li run from bleed1's pad through bleed0's to the follower's vdd strap
    g0, g1 = b0.ports["gate"], b1.ports["gate"]
    pad = R.LICON + 2 * R.LI_LICON_ENC_END
    out.polygons.append(rect(g1.x - pad / 2, g1.y, g1.x + pad / 2, bottom.y, L.LI))
    if abs(g0.x - g1.x) > 1e-9:
        raise ValueError("r2r buffer layout: the bleed's gate pads are not in one column")
    # bl1: the two right ends joined on li
    r0, r1 = b0.ports["right"], b1.ports["right"]
    out.polygons.append(rect(r1.x - R.LICON / 2, r1.y, r1.x + R.LICON / 2, r0.y, L.LI))
    # rail: bleed0's left end under the follower's rail column, which runs on down to it
    l0 = b0.ports["left"]
    out.polygons += mcon(l0.x, l0.y).polygons
    top_stripe = fol.ports[f"stripe{len([k for k in fol.ports if k.startswith('stripe')]) - 1}"]
    out.polygons.append(rect(x_rail - half, l0.y - R.MCON / 2 - R.MET1_MCON_ENC_END, x_rail + half, top_stripe.y,
                             L.MET1))
    # vss: bleed1's left end, an mcon; the top cell drops it onto the ring
    l1 = b1.ports["left"]
    out.polygons += mcon(l1.x, l1.y).polygons
    return (l1.x, l1.y)


def plan(sizing: dict) -> Plan:
    _check(sizing)
    pmos = pmos_row(sizing)
    height = len(BUS_ORDER) * R.BUS_PITCH
    bus_y = {net: R.snap(height - R.BUS_PITCH / 2 - i * R.BUS_PITCH) for i, net in enumerate(BUS_ORDER)}
    y_top = R.snap(height)
    p_cols = [Column(p.name, p.x, y_top, "P") for p in pmos.ports.values()]
    steps = int(round(R.CHANNEL_SHIFT_MAX / R.CHANNEL_SHIFT_STEP))
    for k in range(2 * steps + 1):
        shift = R.snap((k + 1) // 2 * R.CHANNEL_SHIFT_STEP * (1 if k % 2 else -1))
        nfets, x_strip_end, vss_end = nmos_row(sizing, shift)
        columns = p_cols + [Column(p.name, p.x, 0.0, "N") for p in nfets.ports.values()]
        if not collisions(columns, bus_y):
            break
    else:
        raise ValueError(f"r2r buffer layout: no shift of row N within +-{R.CHANNEL_SHIFT_MAX} um keeps the "
                         f"channel's columns apart")
    pmos_up = Primitive(polygons=[p.copy().translate(0.0, y_top) for p in pmos.polygons], spice=pmos.spice,
                        ports={k: p.moved(0.0, y_top) for k, p in pmos.ports.items()})
    x0, y0, x1, y1 = bbox(pmos_up.polygons + nfets.polygons)
    ring = tuple(R.snap(v) for v in (x0 - R.RING_TO_DIFF, y0 - R.RING_TO_DIFF, x1 + R.RING_TO_DIFF,
                                     y1 + R.RING_TO_DIFF))
    # the strip stops a stack gap short of the last nfet; where that leaves its psdm nearer the ring's than their
    # spacing (row N the widest: a large MOS capacitor), it runs on into the ring's tap (or, drawn without a ring
    # of its own, to the cell's box), as it starts from it
    if ring[2] - x_strip_end < 2 * R.PSDM_ENC_TAP + R.PSDM_SPACE:
        x_strip_end = ring[2]
    ringed = own_ring(sizing)
    ties = () if ringed else strip_ties(columns, ring[0], x_strip_end)
    nfets.polygons += guard_strip(ring[0], x_strip_end, ties).polygons
    return Plan(pmos=pmos_up, nmos=nfets, columns=columns, bus_y=bus_y, y_top=y_top, y_bottom=0.0, ring=ring,
                bus_x0=R.snap(ring[0] + R.ROUTE_CLEARANCE), shift=shift, vss_links=[vss_end], own_ring=ringed)
