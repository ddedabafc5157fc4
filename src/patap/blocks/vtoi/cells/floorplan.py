"""Where everything of the V-to-I sits, computed once from sizing.json; every cell of the V-to-I reads it here.

Two rows of devices round one routing channel, inside a p+ tap ring (vss):

    row P (top)     the pfets, in one n-well with an n+ ring to vdd: the vbp mirror (pdio and the OTA's tail in one
                    diffusion, one gate bar: a matched mirror) and the input pair as two stacks, AABBBBAA beside
                    BBAAAABB (a common centroid in two dimensions: each device's fingers balance round the same
                    point); every column runs down into the channel
    channel         one met2 bus a net (BUS_ORDER), a met1 column from every terminal to its bus, a via where
                    they meet; vdd, iref, vin, iout and vbp end in pins at the left, vss runs on to the ring
    row N (bottom)  the nfets (the iref -> vbp mirror nref/nmir, the OTA's load ld/lo, the 8-finger output nfet,
                    the MOS capacitor) and R_vi's row of res_high_po units with a dummy at each end; their columns
                    run up. R_vi's bottom heads (vss) go down to the ring.

Row N is shifted against row P by the smallest step that keeps every column clear of every other net's column
(a column of row P runs from the top of the channel down to its bus, one of row N from the bottom up to its).
The internal nets x, gate, tail and d1 carry text labels (no pin shapes) on their buses: the extracted netlists
name them, and the benches read v(x) and v(gate) through them.

Without its own ring (sizing["own_ring"] false: a parent's p+ ring encloses the cell, patap.layout.own_ring) the
plan is the same and `ring` is the box the parent's ring (or a neighbour) keeps out of; the guard strip then ends
in its own psdm and takes its vss from the vss columns that cross it (an mcon each), and vss leaves the cell
rightwards (top.py).
"""
from __future__ import annotations

from dataclasses import dataclass, field

from patap.layout import layers as L
from patap.layout import own_ring
from patap.layout import rules as R
from patap.layout.geom import Port, Primitive, bbox, centred, cut_row, rect
from patap.layout.primitives.mos_stack import Device, mos_stack
from patap.layout.primitives.resistor_row import resistor_row, strap
from patap.layout.primitives.tap_ring import corners, nwell_ring
from patap.layout.primitives.via_stack import via

# channel buses, top to bottom: the nets of row P only first, those both rows use, then those of row N only
BUS_ORDER = ("vdd", "vin", "tail", "vbp", "d1", "gate", "x", "iref", "iout", "vss")
LABELS = ("x", "gate", "tail", "d1")                           # internal nets named in the layout


@dataclass
class Column:
    """A met1 column from a device terminal (x, y_port) to the bus of `net`."""
    net: str
    x: float
    y_port: float
    row: str


@dataclass
class Plan:
    pmos: Primitive
    nmos: Primitive
    rvi: Primitive
    columns: list[Column]
    bus_y: dict[str, float]
    y_top: float                     # row P's edge line: the channel's top
    y_bottom: float                  # row N's edge line: the channel's bottom
    ring: tuple                      # inner box of the p+ tap ring
    bus_x0: float                    # where the pin buses start (left)
    shift: float                     # row N's x offset against row P
    vss_links: list = field(default_factory=list)   # (x, y_from) met1 drops from R_vi's bottom strap to the ring
    own_ring: bool = True            # False: no ring of its own; `ring` is the box a parent's ring keeps out of


def _devices(sizing: dict) -> dict:
    return sizing["devices"]


def pair_fingers(m: int) -> tuple[list[str], list[str]]:
    """Finger orders of the input pair's two stacks, m fingers of each device in all (A = inp, B = inn): stack 1
    A^(k/2) B^k A^(k/2), stack 2 B^(k/2) A^k B^(k/2), k = m/2. Every run of one device is even, so each device
    change falls on a tail (source) stripe."""
    if m % 4:
        raise ValueError(f"vtoi layout: the input pair has m={m} fingers a device; the two-stack common centroid "
                         f"needs a multiple of 4")
    k = m // 2
    half = k // 2
    return (["inp"] * half + ["inn"] * k + ["inp"] * half, ["inn"] * half + ["inp"] * k + ["inn"] * half)


def stripes_for(fingers: list[str], devices: dict[str, Device], first: str) -> list[str]:
    """The stripe nets a finger order needs, starting from `first`: each finger flips to its other terminal."""
    out = [first]
    for f in fingers:
        d = devices[f]
        if out[-1] not in (d.d, d.s):
            raise ValueError(f"vtoi layout: finger {f} cannot follow a {out[-1]!r} stripe (d={d.d}, s={d.s})")
        out.append(d.s if out[-1] == d.d else d.d)
    return out


def _stack(kind: str, dev: dict, stripes, fingers, devices, toward: str, x_left: float, edge_y: float) -> Primitive:
    """A finger stack whose drawn extent starts at x_left and whose columns end on the line edge_y."""
    probe = mos_stack(kind, dev["w"], dev["l"], stripes, fingers, devices, toward=toward)
    dx = x_left - probe.ports["ll"].x
    dy = edge_y - next(p.y for k, p in probe.ports.items() if k.startswith("sd:"))
    return mos_stack(kind, dev["w"], dev["l"], stripes, fingers, devices, x_um=R.snap(dx), y_um=R.snap(dy),
                     toward=toward)


def _right(stack: Primitive) -> float:
    """Where the next stack's drawn extent may start: STACK_GAP right of this one's."""
    return R.snap(bbox(stack.polygons)[2] + R.STACK_GAP)


def _check_same(a: dict, b: dict, what: str) -> None:
    if abs(a["w"] - b["w"]) > 1e-9 or abs(a["l"] - b["l"]) > 1e-9:
        raise ValueError(f"vtoi layout: {what} share one diffusion and must have one size, got {a} and {b}")


def pmos_row(sizing: dict) -> Primitive:
    """Row P at x from 0, its edge line at y = 0."""
    d = _devices(sizing)
    bias, tail, pair = d["bias_p_diode"], d["ota_tail"], d["ota_in"]
    _check_same(bias, tail, "the vbp diode and the OTA's tail")
    if tail["m"] != 1 or bias["m"] != 1:
        raise ValueError("vtoi layout: the vbp mirror is drawn as one finger each (pdio, tail)")
    mirror = {"pdio": Device("pdio", "vbp", "vbp", "vdd", "vdd"), "tail": Device("tail", "tail", "vbp", "vdd", "vdd")}
    inputs = {"inp": Device("inp", "d1", "vin", "tail", "vdd"), "inn": Device("inn", "gate", "x", "tail", "vdd")}
    groups = [("pfet", bias, ["vbp", "vdd", "tail"], ["pdio", "tail"], mirror)]
    for order in pair_fingers(pair["m"]):
        groups.append(("pfet", pair, stripes_for(order, inputs, "tail"), order, inputs))
    return well_row(groups)


def well_row(groups: list) -> Primitive:
    """Finger stacks left to right (each group: kind, device size, stripes, fingers, devices), their columns
    down, in one n-well with its n+ ring (body landing at the lower-left corner, to vdd); the row at x from 0, its
    edge line (where every column ends) at y = 0. Ports "<stack>.sd:<net>", "<stack>.g:<net>" and "body"."""
    # the stacks' own edge line first sits at 0; the row's edge line is moved below the well afterwards
    stacks, x = [], 0.0
    for kind, dev, stripes, fingers, devices in groups:
        s = _stack(kind, dev, stripes, fingers, devices, "down", x, 0.0)
        stacks.append(s)
        x = s.ports["ur"].x + R.STACK_GAP
    x0 = min(s.ports["ll"].x for s in stacks)
    y0 = min(s.ports["ll"].y for s in stacks)
    x1 = max(s.ports["ur"].x for s in stacks)
    y1 = max(s.ports["ur"].y for s in stacks)
    c, t = R.WELL_RING_CLEARANCE, R.TAP_RING_WIDTH
    body = corners(R.snap(x0 - c), R.snap(y0 - c), R.snap(x1 + c), R.snap(y1 + c), t, "nring")["nring_ll"]
    well = nwell_ring(x0, y0, x1, y1, landings={"body": body})
    out = Primitive()
    for s in stacks:
        out.add(s)
    out.add(well, "well.")
    edge = R.snap(well.ports["ll"].y - R.WELL_RING_CLEARANCE)
    half = R.TRACK_WIDTH / 2
    ports = {}
    for i, s in enumerate(stacks):
        for key, port in s.ports.items():
            if key.startswith(("sd:", "g:")):
                out.polygons.append(rect(port.x - half, edge, port.x + half, port.y, L.MET1))
                ports[f"{i}.{key}"] = Port(port.name, port.x, edge, L.MET1)
    bx, by = body
    out.polygons.append(rect(bx - half, edge, bx + half, by + R.MCON / 2 + R.MET1_MCON_ENC_END, L.MET1))
    ports["body"] = Port("vdd", bx, edge, L.MET1)
    # the whole row moved so that its edge line is y = 0
    moved = Primitive()
    for p in out.polygons:
        moved.polygons.append(p.copy().translate(0.0, -edge))
    moved.spice = out.spice
    moved.ports = {k: p.moved(0.0, -edge) for k, p in ports.items()}
    return moved


def nmos_row(sizing: dict, shift: float) -> tuple[Primitive, Primitive, float]:
    """Row N from x = shift, its columns ending on y = 0 (up): (the nfets, R_vi's row, where the guard strip
    ends)."""
    d = _devices(sizing)
    bn, bm, load, outd, cap = d["bias_n_diode"], d["bias_n_mirror"], d["ota_load"], d["out"], d["comp_cap"]
    _check_same(bn, bm, "the iref diode and its mirror")
    if load["m"] != 1 or cap["m"] != 1 or bn["m"] != 1:
        raise ValueError("vtoi layout: the load pair, the iref mirror and the capacitor are drawn one finger each")
    bias = {"nref": Device("nref", "iref", "iref", "vss", "vss"), "nmir": Device("nmir", "vbp", "iref", "vss", "vss")}
    loads = {"ld": Device("ld", "d1", "d1", "vss", "vss"), "lo": Device("lo", "gate", "d1", "vss", "vss")}
    out_dev = {"out": Device("out", "iout", "gate", "x", "vss")}
    cap_dev = {"cc": Device("cc", "vss", "gate", "vss", "vss")}
    out_fingers = ["out"] * outd["m"]
    groups = [(bn, ["iref", "vss", "vbp"], ["nref", "nmir"], bias),
              (load, ["d1", "vss", "gate"], ["ld", "lo"], loads),
              (outd, stripes_for(out_fingers, out_dev, "x"), out_fingers, out_dev),
              (cap, ["vss", "vss"], ["cc"], cap_dev)]
    nfets, x = Primitive(), shift
    # the stacks' columns end on y = 0; their drawn extent stops GUARD_ROOM below it, where a p+ tap strip runs
    # between them and the channel (no nfet is then more than LU.2's 15 um from a p+ tap)
    room = guard_room()
    drop, left_of_out = None, shift
    for i, (dev, stripes, fingers, devices) in enumerate(groups):
        s = _stack("nfet", dev, stripes, fingers, devices, "up", x, R.WELL_RING_CLEARANCE - room)
        if devices is out_dev:
            # R_vi hangs under the output nfet: its top is x, reached from the bottom of the nfet's x column
            drop = (s.ports["sd:x"].x, s.ports["stripe0"].y, s.ports["ll"].y)
        ports = {f"{i}.{k}": p for k, p in s.ports.items() if k.startswith(("sd:", "g:"))}
        s.ports = {}
        nfets.add(s)
        nfets.ports.update({k: Port(p.name, p.x, 0.0, L.MET1) for k, p in ports.items()})
        half = R.TRACK_WIDTH / 2
        for p in ports.values():          # the columns run on across the strip to y = 0
            nfets.polygons.append(rect(p.x - half, p.y - R.GRID, p.x + half, 0.0, L.MET1))
        if drop is None:
            left_of_out = bbox(s.polygons)[2]
        x = _right(s)
    x_strip_end = x - R.STACK_GAP
    rvi = rvi_row(sizing, drop)
    if rvi.ports["rpm_ll"].x < left_of_out + R.RES_ROW_GAP - 1e-9:
        raise ValueError(f"vtoi layout: R_vi's row under the output nfet reaches {rvi.ports['rpm_ll'].x:.2f} um, "
                         f"within {R.RES_ROW_GAP} um of the stack left of it ({left_of_out:.2f} um)")
    return nfets, rvi, x_strip_end


def guard_room() -> float:
    """From the nfet stacks' drawn extent up to the channel (y = 0): the clearance to the strip, the strip (a p+
    tap as wide as the ring, in its psdm) and the clearance above it."""
    return R.snap(2 * R.GUARD_STRIP_SPACE + R.TAP_RING_WIDTH)


def strip_y() -> tuple[float, float]:
    """(bottom, top) of the guard strip's tap."""
    return (R.snap(-R.GUARD_STRIP_SPACE - R.TAP_RING_WIDTH), R.snap(-R.GUARD_STRIP_SPACE))


def guard_strip(x0: float, x1: float, ties: tuple = ()) -> Primitive:
    """A p+ tap strip (tap, psdm, licons under li; no met1, so the columns cross it) from x0 to x1.

    Without ties it is joined to the ring's tap at x0 (the ring's inner edge): its substrate contact is the ring's
    vss. With ties (the x of the vss columns that cross it; a cell without its own ring) it stands alone: its psdm
    encloses both ends and an mcon under each of those columns puts it on vss."""
    y0, y1 = strip_y()
    out = Primitive()
    out.polygons.append(rect(x0, y0, x1, y1, L.TAP))
    out.polygons.append(rect(x0, y0, x1, y1, L.LI))
    e = R.PSDM_ENC_TAP
    out.polygons.append(rect(x0 - (e if ties else 0.0), y0 - e, x1 + e, y1 + e, L.PSDM))
    yc = (y0 + y1) / 2
    for x in cut_row(x0, x1, R.LICON, R.LICON_SPACE, R.TAP_LICON_ENC_END):
        out.polygons.append(centred(x, yc, R.LICON, R.LICON, L.LICON))
    for x in ties:
        if not x0 + R.MCON / 2 <= x <= x1 - R.MCON / 2:
            raise ValueError(f"guard strip: a vss column at x={x} does not cross the strip ({x0} .. {x1})")
        out.polygons.append(centred(x, yc, R.MCON, R.MCON, L.MCON))
    return out


def strip_ties(columns: list[Column], x0: float, x1: float) -> tuple[float, ...]:
    """The x of row N's vss columns over a guard strip from x0 to x1 (they cross it on their way up)."""
    ties = tuple(sorted({c.x for c in columns if c.row == "N" and c.net == "vss" and x0 < c.x < x1}))
    if not ties:
        raise ValueError("guard strip: no vss column crosses it; without a ring it would float")
    return ties


def rvi_row(sizing: dict, drop: tuple) -> Primitive:
    """R_vi's row under the output nfet: bodies along x, the units stacked (a dummy at the bottom and at the top),
    the x heads on the left, every right head on vss (one strap, ports `bottom.0` down to the ring). The left
    heads of the active units sit under the output nfet's x column (drop: its x, the y of its lowest mcon, the
    stack's bottom): the column runs on below the stack, and a met2 jumper takes it past the top
    dummy's head to the top unit's head (one via each end). A dummy's left head joins its right head over its own
    body in met1: every terminal of a dummy is vss."""
    r, dummy = _devices(sizing)["r_vi"], _devices(sizing)["r_vi_dummy"]
    if dummy["m"] % 2 or dummy["l"] != r["l"]:
        raise ValueError("vtoi layout: R_vi's dummies come in pairs (one each end) at the units' length")
    units = [(name, "x", "vss") for name in r["instances"]]
    n_end = dummy["m"] // 2
    x_col, y_col, y_stack = drop
    probe = resistor_row(r["l"], units, body="vss", prefix="rvi", n_dummy_each_end=n_end, vertical=False)
    names = [k[:-3] for k in probe.ports if k.endswith(".r1")]
    top_active = [n for n in names if n in r["instances"]][-1]
    # the row drawn at the origin, then moved: the top active unit's x head under the x column, the rpm
    # RES_ROW_GAP below the stack
    dx = x_col - probe.ports[f"{top_active}.r0"].x
    dy = y_stack - R.RES_ROW_GAP - probe.ports["rpm_ur"].y
    row = resistor_row(r["l"], units, body="vss", prefix="rvi", n_dummy_each_end=n_end, x_um=R.snap(dx),
                       y_um=R.snap(dy), vertical=False)
    out = Primitive(polygons=list(row.polygons), spice=list(row.spice))
    actives = [n for n in names if n in r["instances"]]
    out.add(strap(row.ports[f"{actives[0]}.r0"], row.ports[f"{actives[-1]}.r0"]))
    out.add(strap(row.ports[f"{names[0]}.r1"], row.ports[f"{names[-1]}.r1"]))
    for n in names:
        if n not in r["instances"]:
            out.add(strap(row.ports[f"{n}.r0"], row.ports[f"{n}.r1"]))
    head = row.ports[f"{top_active}.r0"]
    y_via = R.snap((y_stack + row.ports["rpm_ur"].y) / 2)
    half = R.TRACK_WIDTH / 2
    out.polygons.append(rect(x_col - half, y_via - R.VIA / 2 - R.MET1_VIA_ENC_END, x_col + half, y_col, L.MET1))
    out.add(via(x_col, y_via))
    out.add(via(head.x, head.y, vertical=False))
    m2 = R.VIA / 2 + R.MET2_VIA_ENC
    out.polygons.append(rect(x_col - m2, head.y, x_col + m2, y_via, L.MET2))
    low = row.ports[f"{names[0]}.r1"]
    out.ports["bottom.0"] = Port("vss", low.x, low.y, L.MET1)
    out.ports["rpm_ll"], out.ports["rpm_ur"] = row.ports["rpm_ll"], row.ports["rpm_ur"]
    return out


def _column_span(col: Column, bus_y: dict) -> tuple[float, float]:
    end = R.VIA / 2 + R.MET1_VIA_ENC_END
    y_bus = bus_y[col.net]
    return (min(col.y_port, y_bus - end), max(col.y_port, y_bus + end))


def collisions(columns: list[Column], bus_y: dict) -> list[tuple[Column, Column]]:
    """Pairs of columns of different nets closer than a track pitch whose runs overlap (with met1 spacing)."""
    spans = [(c, _column_span(c, bus_y)) for c in columns]
    out = []
    for i, (a, (a0, a1)) in enumerate(spans):
        for b, (b0, b1) in spans[i + 1:]:
            if a.net == b.net or abs(a.x - b.x) >= R.TRACK_PITCH - 1e-9:
                continue
            if a0 < b1 + R.MET1_SPACE and b0 < a1 + R.MET1_SPACE:
                out.append((a, b))
    return out


def plan(sizing: dict) -> Plan:
    """The whole cell: both rows, the channel between them, the columns, the ring."""
    pmos = pmos_row(sizing)
    n_bus = len(BUS_ORDER)
    height = n_bus * R.BUS_PITCH
    bus_y = {net: R.snap(height - R.BUS_PITCH / 2 - i * R.BUS_PITCH) for i, net in enumerate(BUS_ORDER)}
    y_top = R.snap(height)
    p_cols = [Column(p.name, p.x, y_top, "P") for p in pmos.ports.values()]

    def n_columns(nfets: Primitive, rvi: Primitive) -> list[Column]:
        cols = [Column(p.name, p.x, 0.0, "N") for p in nfets.ports.values()]
        return cols

    steps = int(round(R.CHANNEL_SHIFT_MAX / R.CHANNEL_SHIFT_STEP))
    for k in range(2 * steps + 1):
        shift = R.snap((k + 1) // 2 * R.CHANNEL_SHIFT_STEP * (1 if k % 2 else -1))
        nfets, rvi, x_strip_end = nmos_row(sizing, shift)
        columns = p_cols + n_columns(nfets, rvi)
        if not collisions(columns, bus_y):
            break
    else:
        raise ValueError(f"vtoi layout: no shift of row N within +-{R.CHANNEL_SHIFT_MAX} um keeps the channel's "
                         f"columns apart; reorder BUS_ORDER or the rows")
    # row P sits above the channel
    pmos_up = Primitive(polygons=[p.copy().translate(0.0, y_top) for p in pmos.polygons], spice=pmos.spice,
                        ports={k: p.moved(0.0, y_top) for k, p in pmos.ports.items()})
    drawn = pmos_up.polygons + nfets.polygons + [p for p in rvi.polygons if (p.layer, p.datatype) != L.RPM]
    x0, y0, x1, y1 = bbox(drawn)
    ring = [x0 - R.RING_TO_DIFF, y0 - R.RING_TO_DIFF, x1 + R.RING_TO_DIFF, y1 + R.RING_TO_DIFF]
    rx0, ry0, rx1, ry1 = rvi.ports["rpm_ll"].x, rvi.ports["rpm_ll"].y, rvi.ports["rpm_ur"].x, rvi.ports["rpm_ur"].y
    ring = [min(ring[0], rx0 - R.RES_HPO_RING_SPACE), min(ring[1], ry0 - R.RES_HPO_RING_SPACE),
            max(ring[2], rx1 + R.RES_HPO_RING_SPACE), max(ring[3], ry1 + R.RES_HPO_RING_SPACE)]
    ring = [R.snap(v) for v in ring]
    ringed = own_ring(sizing)
    strip = guard_strip(ring[0], x_strip_end, () if ringed else strip_ties(columns, ring[0], x_strip_end))
    bus_x0 = R.snap(ring[0] + R.ROUTE_CLEARANCE)
    vss_links = [(p.x, p.y) for k, p in rvi.ports.items() if k.startswith("bottom.")]
    nfets.polygons += strip.polygons
    return Plan(pmos=pmos_up, nmos=nfets, rvi=rvi, columns=columns, bus_y=bus_y, y_top=y_top, y_bottom=0.0,
                ring=tuple(ring), bus_x0=bus_x0, shift=shift, vss_links=vss_links, own_ring=ringed)
