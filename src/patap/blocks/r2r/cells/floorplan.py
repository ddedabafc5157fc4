"""Where everything of the R-2R resistor core sits, computed once from the r2r sizing; every cell file reads it here.

The resistor core is the schematic's ladder subcircuit (patap.blocks.r2r.ladder_netlist) and R_ref (the top's
Xref lines: n_ref_units units in series from vr to vss) in ONE matched row: one rpm/psdm/npc and one dummy at each
end for both, so that the ladder's units match each other and R_ref sits in the same implant and etch
surroundings. Every length and size is the sizing's own key: the series units at devices["unit"]["l"], each 2R leg
and the termination one resistor of devices["two_r"]["l"], R_ref's units at devices["ref_unit"]["l"], the
n_dummy_units dummies at the unit's length (as the schematic draws them), the switches at devices["sw_ref"] and
devices["sw_gnd"] W/L. The schematic keeps R_ref outside the ladder subcircuit, so the drawn cell is named
`core_cell` (r2r_rcore_b5), not the ladder's, and has the ladder's pins and vr (`core_pins`).

    top channel   one met2 bus a net (n0 n1 n2 n3 vin vr, vr on top; the vin pin at the left end of its bus, the vr
                  pin at the right end of its); a met1 riser from every top head and gap track on a bus net to its
                  bus, a via where they meet
    the row       thirteen columns of vertical bodies, one rpm/psdm/npc over all, left to right:
                      dum0 | term | A | leg0 leg1 leg2 leg3 leg4 | B | R0 R1 R2 | dum1
                  term and the legs are one 2R resistor each; A and B hold two series units end to end (A: ser1 under
                  ser0, n2 - n1 - n0 bottom to top; B: ser2 under ser3, n2 - n3 - vin); R0 R1 .. hold R_ref's units,
                  as many a column as fit the height of a 2R leg (`ref_per_column`: one at today's lengths, so the
                  2R legs, not R_ref, set the row's height), a serpentine from vr (R0's top head) down R0, up R1, ..
                  to vss at the last column's bottom head (an odd column count) or its top head (even), strapped to
                  dum1's head at that end; the dummies are one unit each, bottom-aligned. Each leg has its
                  node n<i> (vin for the MSB) on top and its switch node s<i> at the bottom. A's and B's middle and
                  bottom nodes rise to the channel on met1 tracks in the gaps beside them. The dummies' heads run on
                  met1 to the ring; term's bottom head (vss) is strapped to dum0's.
    switches      under the row, RES_ROW_GAP below its rpm, one bit a band, bit 0 on top. A band, bottom up: the
                  rail switch as two fingers (swr<i>b: s<i> stripe, gate, rail stripe; swr<i>a: gate, s<i> stripe,
                  sharing the rail stripe), SWITCH_GAP, the vss switch (swg<i>: s<i> stripe, gate, vss stripe). An
                  li plate joins the rail switch's top s stripe to the vss switch's bottom one; s<i> drops from leg
                  i's bottom head on met1 straight down onto that plate and on to the bottom s stripe (an mcon on
                  each). The rail stripes join one met1 trunk right of the drops (the rail pin); each vss stripe runs
                  on li left to the ring. d<i> is the rail switch's gate pad (left), db<i> the vss switch's (right),
                  each with its met1 pin.
    ring          a p+ tap ring round it all (vss, its met1 carries the vss pin).

Without its own ring (sizing["own_ring"] false, as the DAC's top draws it; patap.layout.own_ring) `ring` is the
box the parent's ring keeps out of: the parent's ring takes the place of this one's left, bottom and top sides,
so that dum0's links and the vss stripes land on it as they land on the cell's own. dum1's two heads, which ran
to the ring's right side, meet on a met1 strap in the RES_HPO_RING_SPACE right of the rpm, and a met2 strap
along the row's bottom heads (a via on dum0's bottom head and one on dum1's) takes them to dum0's links. The vss
pin is then on dum0's bottom link, inside the box.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from patap.layout import layers as L
from patap.layout import own_ring
from patap.layout import rules as R
from patap.layout.geom import Port, Primitive, bbox, centred, rect
from patap.layout.primitives.contact import poly_contact_size
from patap.layout.primitives.nfet import Nets, gate_contact_offset, nfet
from patap.layout.primitives.res_high_po import MODEL as RES_MODEL, implant_rects, poly_length, res_high_po
from patap.layout.primitives.resistor_row import pitch as row_pitch, strap
from patap.layout.primitives.via_stack import mcon, via
from .. import ladder_pins

BITS = 5                         # the column order below is the 5-bit ladder's
DUMMIES = 2                      # one dummy at each end of the row (the sizing's n_dummy_units)
BUS_ORDER = ("n0", "n1", "n2", "n3", "vin", "vr")   # bottom to top above the row
LEFT_PIN, RIGHT_PIN = "vin", "vr"                   # the buses whose pin is at their left / right end
REF_TOP, REF_BOTTOM = "vr", "vss"                   # R_ref's ends, as the schematic's Xref lines name them
REF_FINGERS = 2                  # the rail switch in two fingers: the band fits under the row's width
NFET = "sky130_fd_pr__nfet_01v8"


def core_cell(sizing: dict) -> str:
    """The drawn cell: the ladder subcircuit and R_ref in one matched row (a "resistor core")."""
    return f"r2r_rcore_b{sizing['bits']}"


def core_pins(sizing: dict) -> list[str]:
    """The resistor core's pins in order: the ladder subcircuit's (patap.blocks.r2r.ladder_pins), then vr (R_ref's
    top; its bottom is vss)."""
    return ladder_pins(sizing) + [REF_TOP]


@dataclass(frozen=True)
class Lengths:
    unit: float                  # series units and dummies (devices["unit"]["l"])
    two_r: float                 # each 2R leg and the termination (devices["two_r"]["l"])
    ref: float                   # R_ref's units (devices["ref_unit"]["l"])
    n_ref: int                   # R_ref's unit count (n_ref_units)


def lengths(sizing: dict) -> Lengths:
    d = sizing["devices"]
    return Lengths(R.snap(d["unit"]["l"]), R.snap(d["two_r"]["l"]), R.snap(d["ref_unit"]["l"]),
                   int(sizing["n_ref_units"]))


def _ref_nodes(j: int, n: int) -> tuple[str, str]:
    """R_ref unit j's two nodes as the schematic's Xref<j> line gives them (toward vr, toward vss)."""
    return (REF_TOP if j == 0 else f"rr{j}"), (REF_BOTTOM if j == n - 1 else f"rr{j + 1}")


def ref_per_column(ls: Lengths) -> int:
    """R_ref's units end to end in a column: as many as fit the height of a 2R leg (at least one, and a divisor of
    the unit count), so that R_ref never makes the row taller than the ladder needs."""
    fit = int((poly_length(ls.two_r) + R.RES_HPO_END_GAP) // (poly_length(ls.ref) + R.RES_HPO_END_GAP))
    per = max(1, min(fit, ls.n_ref))
    while ls.n_ref % per:
        per -= 1
    return per


def ref_columns(ls: Lengths) -> list[list[tuple[str, str, str, float]]]:
    """R_ref's columns, left to right, each `ref_per_column` units bottom to top: a serpentine from vr at the first
    column's top head, down the even columns and up the odd ones, to vss at the last column's bottom head (an odd
    number of columns) or top head (even)."""
    per = ref_per_column(ls)
    out = []
    for c in range(ls.n_ref // per):
        units = [(f"ref{j}", *_ref_nodes(j, ls.n_ref), ls.ref) for j in range(c * per, (c + 1) * per)]
        if c % 2 == 0:           # down: the first unit (toward vr) on top, each unit's vss side at its bottom
            out.append([(name, b, a, length) for name, a, b, length in reversed(units)])
        else:                    # up: the first unit at the bottom, its vr side at its bottom
            out.append(units)
    return out


def columns(ls: Lengths) -> list[list[tuple[str, str, str, float]]]:
    """The row's columns, left to right; each a list of units bottom to top as (name, r0 net (bottom head), r1 net
    (top head), body length)."""
    legs = [[(f"leg{i}", f"s{i}", "vin" if i == BITS - 1 else f"n{i}", ls.two_r)] for i in range(BITS)]
    return ([[("dum0", "vss", "vss", ls.unit)], [("term", "vss", "n0", ls.two_r)],
             [("ser1", "n2", "n1", ls.unit), ("ser0", "n1", "n0", ls.unit)]]
            + legs
            + [[("ser2", "n2", "n3", ls.unit), ("ser3", "n3", "vin", ls.unit)]]
            + ref_columns(ls)
            + [[("dum1", "vss", "vss", ls.unit)]])


# (column of a stacked pair, which of its heads, net, side of the gap its track runs in: -1 left, +1 right)
TRACKS = (("A", "bottom", "n2", -1), ("A", "mid", "n1", +1), ("B", "mid", "n3", -1), ("B", "bottom", "n2", +1))
STACKED = {"A": 2, "B": 8}
FIRST_REF_COLUMN = STACKED["B"] + 1


@dataclass
class Plan:
    ladder: Primitive                # the resistors (ladder and R_ref), their implants and the straps inside the row
    switches: Primitive              # the switch bands with their plates, contacts, rail trunk and gate landings
    routing: Primitive               # top cell: channel, tracks, drops, links to the ring (not the ring)
    ring: tuple                      # inner box of the p+ tap ring
    pins: dict = field(default_factory=dict)       # name -> (x0, y0, x1, y1, layer name)
    lengths: Lengths | None = None
    split: dict = field(default_factory=dict)      # um2 by horizontal band (they add up to the drawn area)
    row_split: dict = field(default_factory=dict)  # the resistor row's band by what its columns hold
    own_ring: bool = True            # False: no ring of its own; `ring` is the box a parent's ring keeps out of


def _moved(p: Primitive, dx: float, dy: float) -> Primitive:
    out = Primitive(polygons=[q.copy().translate(dx, dy) for q in p.polygons],
                    labels=[q.copy() for q in p.labels], spice=list(p.spice),
                    ports={k: v.moved(dx, dy) for k, v in p.ports.items()})
    for q in out.labels:
        q.origin = (q.origin[0] + dx, q.origin[1] + dy)
    return out


def _check(sizing: dict, ls: Lengths) -> None:
    if sizing.get("bits") != BITS:
        raise ValueError(f"r2r ladder layout: drawn for {BITS} bits only, the sizing has {sizing.get('bits')}")
    d = sizing["devices"]
    for key in ("unit", "two_r", "ref_unit"):
        if d[key]["model"] != RES_MODEL:
            raise ValueError(f"r2r ladder layout: {key} must be {RES_MODEL}, not {d[key]['model']}")
    for key in ("sw_ref", "sw_gnd"):
        if d[key]["model"] != NFET:
            raise ValueError(f"r2r ladder layout: {key} must be {NFET}, not {d[key]['model']}")
    if not ls.two_r > ls.unit:
        raise ValueError(f"r2r ladder layout: the 2R unit ({ls.two_r} um) must be longer than the unit ({ls.unit} um)")
    if sizing.get("n_dummy_units") != DUMMIES:
        raise ValueError(f"r2r ladder layout: drawn with {DUMMIES} dummies (one an end), the sizing has "
                         f"{sizing.get('n_dummy_units')}")
    if ls.n_ref < 1:
        raise ValueError(f"r2r ladder layout: R_ref needs at least one unit, the sizing has {ls.n_ref}")


def row(ls: Lengths) -> Primitive:
    """The resistor row with the bottom of every column's poly at y = 0, column 0's poly at x = 0. Ports: every
    unit's "<name>.r0"/".r1", "col<k>" (x of column k's centre), "gap<k>" (x of the gap right of column k),
    "rpm_ll"/"rpm_ur", and the stacked ladder pairs' "A.mid"/"B.mid" (their middle node) and "A.bottom"/"B.bottom"."""
    step = row_pitch()
    cols = columns(ls)
    out = Primitive()
    for k, col in enumerate(cols):
        y = 0.0
        x = R.snap(k * step)
        for name, r0, r1, length in col:
            unit = res_high_po(length, name=name, r0=r0, r1=r1, body="vss", x_um=x, y_um=y, vertical=True,
                               implants=False)
            for port in ("r0", "r1"):
                out.ports[f"{name}.{port}"] = unit.ports[port].moved(0, 0, f"{name}.{port}")
            unit.ports = {}
            out.add(unit)
            y = R.snap(y + poly_length(length) + R.RES_HPO_END_GAP)
        out.ports[f"col{k}"] = Port(f"col{k}", R.snap(x + R.RES_HPO_W / 2), 0.0, L.POLY)
        out.ports[f"gap{k}"] = Port(f"gap{k}", R.snap(x + R.RES_HPO_W + R.RES_HPO_SPACE / 2), 0.0, L.POLY)
    x0, y0, x1, y1 = bbox(out.on(L.POLY))
    implants = implant_rects(x0, y0, x1, y1)
    out.add(implants)
    (rx0, ry0), (rx1, ry1) = implants.on(L.RPM)[0].bounding_box()
    out.ports["rpm_ll"] = Port("rpm_ll", R.snap(rx0), R.snap(ry0), L.RPM)
    out.ports["rpm_ur"] = Port("rpm_ur", R.snap(rx1), R.snap(ry1), L.RPM)
    # every stacked column: its two middle heads joined
    for col in cols:
        if len(col) == 2:
            out.add(strap(out.ports[f"{col[0][0]}.r1"], out.ports[f"{col[1][0]}.r0"]))
    # the ladder pairs' middle and bottom ports
    for pair, (low, high) in (("A", ("ser1", "ser0")), ("B", ("ser2", "ser3"))):
        a, b = out.ports[f"{low}.r1"], out.ports[f"{high}.r0"]
        out.ports[f"{pair}.mid"] = Port(f"{pair}.mid", a.x, R.snap((a.y + b.y) / 2), L.MET1)
        out.ports[f"{pair}.bottom"] = out.ports[f"{low}.r0"].moved(0, 0, f"{pair}.bottom")
    # R_ref's serpentine: column to column at the bottom after a down column, at the top after an up one; the last
    # column's free head (vss) onto dum1's head at the same end (dum1 is one unit, bottom-aligned: its top head
    # sits lower than a taller column's, and the strap takes the step)
    refs = ref_columns(ls)
    for c, col in enumerate(refs):
        if c + 1 == len(refs) and c % 2 == 1:
            # the last column ends on top, above dum1's top head: the plan runs this head to the ring on met1
            out.ports["ref_vss"] = out.ports[f"{col[-1][0]}.r1"].moved(0, 0, "ref_vss")
            continue
        nxt = refs[c + 1] if c + 1 < len(refs) else [("dum1",)]
        if c % 2 == 0:
            out.add(strap(out.ports[f"{col[0][0]}.r0"], out.ports[f"{nxt[0][0]}.r0"]))
        else:
            out.add(strap(out.ports[f"{col[-1][0]}.r1"], out.ports[f"{nxt[-1][0]}.r1"]))
    # term's bottom head (vss) onto dum0's, which runs on to the ring
    out.add(strap(out.ports["dum0.r0"], out.ports["term.r0"]))
    return out


def band(sizing: dict, bit: int, x_ref: float, x_gnd: float, y: float, drop_x: float,
         rail_x: float) -> Primitive:
    """Bit `bit`'s switches with the rail switch's diffusion bottom at y. Ports: "d", "db" (gate pads), "s_bottom"
    (the drop's lowest mcon), "rail" (the trunk's mcon on the rail stripe), "vss" (the vss stripe's li strap,
    with its x extent)."""
    d = sizing["devices"]
    w_ref = R.snap(d["sw_ref"]["w"] / REF_FINGERS)
    l_ref, w_gnd, l_gnd = d["sw_ref"]["l"], d["sw_gnd"]["w"], d["sw_gnd"]["l"]
    if abs(w_ref * REF_FINGERS - d["sw_ref"]["w"]) > 1e-9:
        raise ValueError(f"r2r ladder layout: sw_ref w={d['sw_ref']['w']} does not split into {REF_FINGERS} "
                         f"fingers on the {R.GRID} um grid")
    s, g_on, g_off = f"s{bit}", f"d{bit}", f"db{bit}"
    pad = poly_contact_size()
    reach = gate_contact_offset() + pad / 2
    out = Primitive()
    low = nfet(w_ref, l_ref, name=f"swr{bit}b", nets=Nets(s, g_on, "rail", "vss"), x_um=x_ref, y_um=y,
               gate_contact="left", implant=False)
    y_a = R.snap(y + 2 * R.SD_STRIPE + l_ref)
    high = nfet(w_ref, l_ref, name=f"swr{bit}a", nets=Nets(s, g_on, "rail", "vss"), x_um=x_ref, y_um=y_a,
                bottom_contact=False, gate_contact=None, gate_ext_left_um=reach, implant=False)
    out.add(low, "b.").add(high, "a.")
    # both rail-switch gates on the one pad: a poly bar in the pad column
    col = x_ref - gate_contact_offset()
    g_b = y + R.SD_STRIPE
    g_a = y_a + l_ref
    out.polygons.append(rect(col - pad / 2, g_b, col + pad / 2, g_a, L.POLY))
    y_g = R.snap(y_a + l_ref + R.SD_STRIPE + R.SWITCH_GAP)
    gnd = nfet(w_gnd, l_gnd, name=f"swg{bit}", nets=Nets(s, g_off, "vss", "vss"), x_um=x_gnd, y_um=y_g,
               gate_contact="right", implant=False)
    out.add(gnd, "g.")
    # the li plate: the rail switch's top s strap to the vss switch's bottom s strap
    top_s, bottom_s = out.ports["a.top"], out.ports["g.bottom"]
    x0, x1 = top_s.x_span
    out.polygons.append(rect(x0, top_s.y - R.LICON / 2, x1, bottom_s.y + R.LICON / 2, L.LI))
    lo_s = out.ports["b.bottom"]
    for name, (span, yc) in {"s_plate": ((x0, x1), R.snap((top_s.y + bottom_s.y) / 2)),
                             "s_bottom": (lo_s.x_span, lo_s.y)}.items():
        if not (span[0] <= drop_x - R.MCON / 2 + 1e-9 and drop_x + R.MCON / 2 <= span[1] + 1e-9):
            raise ValueError(f"r2r ladder layout: bit {bit}'s drop at x={drop_x} lies off its s strap {span}")
        out.add(mcon(drop_x, yc, name=name))
    rail = out.ports["b.top"]
    if not (rail.x_span[0] <= rail_x - R.MCON / 2 + 1e-9 and rail_x + R.MCON / 2 <= rail.x_span[1] + 1e-9):
        raise ValueError(f"r2r ladder layout: the rail trunk at x={rail_x} lies off bit {bit}'s rail strap")
    out.add(mcon(rail_x, rail.y, name="rail"))
    # gate landings: an mcon and a met1 pad PIN_LENGTH tall (m1.6) for each gate pin
    for key, port in (("d", out.ports["b.gate"]), ("db", out.ports["g.gate"])):
        out.polygons.append(centred(port.x, port.y, R.MCON, R.MCON, L.MCON))
        out.polygons.append(centred(port.x, port.y, R.TRACK_WIDTH, R.PIN_LENGTH, L.MET1))
        out.ports[key] = Port(key, port.x, port.y, L.MET1)
    out.ports["vss"] = out.ports["g.top"]
    return out


def plan(sizing: dict) -> Plan:
    """The whole cell, every length and size from the sizing's own keys (`lengths`, devices["sw_ref"/"sw_gnd"])."""
    ls = lengths(sizing)
    _check(sizing, ls)
    ladder = row(ls)
    p = ladder.ports
    half, gw = R.TRACK_WIDTH / 2, R.GAP_TRACK_WIDTH / 2
    via_end = R.VIA / 2 + R.MET1_VIA_ENC_END
    rpm_x0, rpm_y0, rpm_x1, rpm_y1 = p["rpm_ll"].x, p["rpm_ll"].y, p["rpm_ur"].x, p["rpm_ur"].y

    # --- the switch bands, bit 0 on top, centred under the legs' drops ---
    drops = {i: p[f"leg{i}.r0"].x for i in range(BITS)}
    centre = (min(drops.values()) + max(drops.values())) / 2
    d = sizing["devices"]
    w_ref = d["sw_ref"]["w"] / REF_FINGERS
    x_ref, x_gnd = R.snap(centre - w_ref / 2), R.snap(centre - d["sw_gnd"]["w"] / 2)
    # the rail trunk: right of the last drop by a track pitch, on the rail strap
    rail_x = R.snap(max(drops.values()) + R.TRACK_PITCH + R.MET1_SPACE / 2)
    pitch_y = R.snap(3 * R.SD_STRIPE + 2 * d["sw_ref"]["l"] + R.SWITCH_GAP + 2 * R.SD_STRIPE + d["sw_gnd"]["l"]
                     + R.SWITCH_GAP)
    bands = Primitive()
    band_ports = {}
    for bit in range(BITS):
        b = band(sizing, bit, x_ref, x_gnd, -bit * pitch_y, drops[bit], rail_x)
        band_ports[bit] = b.ports
        b.ports = {}
        bands.add(b)
    e = R.NSDM_ENC_DIFF
    dx0, dy0, dx1, dy1 = bbox(bands.on(L.DIFF))
    bands.polygons.append(rect(dx0 - e, dy0 - e, dx1 + e, dy1 + e, L.NSDM))
    # move the bands under the row: their drawn extent RES_ROW_GAP below the rpm
    top_extent = bbox(bands.polygons)[3]
    dy = R.snap(rpm_y0 - R.RES_ROW_GAP - top_extent)
    switches = _moved(bands, 0.0, dy)
    band_ports = {bit: {k: v.moved(0.0, dy) for k, v in ports.items()} for bit, ports in band_ports.items()}
    sx0, sy0, sx1, sy1 = bbox(switches.polygons)
    # the rail trunk, from the lowest band's rail mcon to the top one's
    ys = [band_ports[bit]["rail"].y for bit in range(BITS)]
    end = R.MCON / 2 + R.MET1_MCON_ENC_END
    switches.polygons.append(rect(rail_x - half, min(ys) - end, rail_x + half, max(ys) + end, L.MET1))

    # --- the top channel ---
    bus_y = {net: R.snap(rpm_y1 + R.BUS_PITCH / 2 + i * R.BUS_PITCH) for i, net in enumerate(BUS_ORDER)}
    routing = Primitive()
    risers = []                                        # (net, x, y_from, width)
    for k, col in enumerate(columns(ls)):
        name, _, net, _ = col[-1]
        if net in BUS_ORDER:
            risers.append((net, p[f"{name}.r1"].x, p[f"{name}.r1"].y, R.TRACK_WIDTH))
    for pair, head, net, side in TRACKS:
        k = STACKED[pair]
        gx = p[f"gap{k}"].x if side > 0 else p[f"gap{k - 1}"].x
        port = p[f"{pair}.{head}"]
        routing.polygons.append(rect(min(port.x, gx - gw), port.y - half, max(port.x, gx + gw), port.y + half,
                                     L.MET1))
        risers.append((net, gx, port.y - half, R.GAP_TRACK_WIDTH))
    for net, x, y0, width in risers:
        routing.polygons.append(rect(x - width / 2, y0, x + width / 2, bus_y[net] + via_end, L.MET1))
        routing.add(via(x, bus_y[net]))
    # --- the ring (its inner box), then what runs onto it ---
    ring = (R.snap(min(rpm_x0 - R.RES_HPO_RING_SPACE, sx0 - R.RING_TO_DIFF)),
            R.snap(sy0 - R.RING_TO_DIFF),
            R.snap(max(rpm_x1 + R.RES_HPO_RING_SPACE, sx1 + R.RING_TO_DIFF)),
            R.snap(max(rpm_y1 + R.RES_HPO_RING_SPACE, bus_y[BUS_ORDER[-1]] + R.BUS_WIDTH / 2 + R.ROUTE_CLEARANCE)))
    t = R.TAP_RING_WIDTH
    bus_x0, bus_x1 = R.snap(ring[0] + R.ROUTE_CLEARANCE), R.snap(ring[2] - R.ROUTE_CLEARANCE)
    m2 = R.VIA / 2 + R.MET2_VIA_ENC_END
    for net, y in bus_y.items():
        xs = [x for n, x, _, _ in risers if n == net]
        x0 = bus_x0 if net == LEFT_PIN else min(xs) - m2
        x1 = bus_x1 if net == RIGHT_PIN else max(xs) + m2
        routing.polygons.append(rect(x0, y - R.BUS_WIDTH / 2, x1, y + R.BUS_WIDTH / 2, L.MET2))
    # the dummies' heads onto the ring's met1 (left and right sides), and R_ref's vss head with dum1's when it is on
    # top; without a ring of the cell's own, dum1's (and R_ref's) onto a met1 strap right of the rpm, and a met2
    # strap from dum1's bottom head to dum0's
    ringed = own_ring(sizing)
    x_dum1 = ring[2] + t if ringed else R.snap(rpm_x1 + R.RES_HPO_RING_SPACE / 2 + half)
    ends = [(f"{name}.{head}", x_ring) for name, x_ring in (("dum0", ring[0] - t), ("dum1", x_dum1))
            for head in ("r0", "r1")]
    ends += [("ref_vss", x_dum1)] if "ref_vss" in p else []
    for key, x_ring in ends:
        q = p[key]
        routing.polygons.append(rect(min(q.x, x_ring), q.y - half, max(q.x, x_ring), q.y + half, L.MET1))
    if not ringed:
        lo = p["dum1.r0"]
        top = max(p[key].y for key, x_ring in ends if x_ring == x_dum1)
        routing.polygons.append(rect(x_dum1 - 2 * half, lo.y - half, x_dum1, top + half, L.MET1))
        a, b = p["dum0.r0"], p["dum1.r0"]
        if abs(a.y - b.y) > 1e-9:
            raise ValueError("r2r ladder layout: the dummies' bottom heads are not level (the met2 vss strap)")
        routing.add(via(a.x, a.y)).add(via(b.x, b.y))
        routing.polygons.append(rect(a.x - m2, a.y - R.BUS_WIDTH / 2, b.x + m2, a.y + R.BUS_WIDTH / 2, L.MET2))
    # s<i>: leg i's bottom head straight down to its band's lowest mcon
    for bit, x in drops.items():
        q = p[f"leg{bit}.r0"]
        low = band_ports[bit]["s_bottom"].y - end
        routing.polygons.append(rect(x - half, low, x + half, q.y, L.MET1))
    # each vss stripe on li to the ring's left side
    for bit in range(BITS):
        v = band_ports[bit]["vss"]
        switches.polygons.append(rect(ring[0] - t / 2, v.y - R.LICON / 2, v.x_span[0] + R.LI_WIDTH, v.y + R.LICON / 2,
                                      L.LI))

    pins = {}
    pins[LEFT_PIN] = (bus_x0, bus_y[LEFT_PIN] - R.BUS_WIDTH / 2, bus_x0 + R.PIN_LENGTH,
                      bus_y[LEFT_PIN] + R.BUS_WIDTH / 2, "met2")
    pins[RIGHT_PIN] = (bus_x1 - R.PIN_LENGTH, bus_y[RIGHT_PIN] - R.BUS_WIDTH / 2, bus_x1,
                       bus_y[RIGHT_PIN] + R.BUS_WIDTH / 2, "met2")
    y_rail = R.snap((min(ys) + max(ys)) / 2)           # the middle of the trunk
    pins["rail"] = (rail_x - half, y_rail - R.PIN_LENGTH / 2, rail_x + half, y_rail + R.PIN_LENGTH / 2, "met1")
    for bit in range(BITS):
        for key in ("d", "db"):
            q = band_ports[bit][key]
            pins[f"{key}{bit}"] = (q.x - half, q.y - R.PIN_LENGTH / 2, q.x + half, q.y + R.PIN_LENGTH / 2, "met1")
    if ringed:
        xm = R.snap((ring[0] + ring[2]) / 2)
        pins["vss"] = (xm - R.PIN_LENGTH / 2, ring[1] - t, xm + R.PIN_LENGTH / 2, ring[1], "met1")
    else:                                              # on dum0's bottom link, inside the box
        q = p["dum0.r0"]
        pins["vss"] = (ring[0], q.y - half, ring[0] + R.PIN_LENGTH, q.y + half, "met1")

    # the drawn area in bands of the ring's inner width, top to bottom, and the ring itself
    iw = ring[2] - ring[0]
    grow = t + R.PSDM_ENC_TAP                          # the ring's psdm is the cell's outer edge
    outer = (iw + 2 * grow) * (ring[3] - ring[1] + 2 * grow)
    row_band = iw * (rpm_y1 - rpm_y0)
    step = row_pitch()
    n_ref_cols = len(ref_columns(ls))
    groups = {"ladder columns (term, A, legs, B)": len(columns(ls)) - DUMMIES - n_ref_cols,
              "R_ref columns": n_ref_cols, "dummy columns": DUMMIES}
    row_split = {f"row: {name}": n * step * (rpm_y1 - rpm_y0) for name, n in groups.items()}
    row_split["row: rpm edges and RES_HPO_RING_SPACE each side"] = row_band - sum(row_split.values())
    split = {f"channel ({len(BUS_ORDER)} met2 buses above the row)": iw * (ring[3] - rpm_y1),
             **row_split,
             "row to switches (RES_ROW_GAP)": iw * (rpm_y0 - sy1),
             "switches (their drawn extent)": iw * (sy1 - sy0),
             "switches to ring (RING_TO_DIFF)": iw * (sy0 - ring[1]),
             "tap ring with its psdm": outer - iw * (ring[3] - ring[1])}
    return Plan(ladder=ladder, switches=switches, routing=routing, ring=ring, pins=pins, lengths=ls, split=split,
                row_split=row_split, own_ring=ringed)
