"""Where everything of the R-2R ladder core sits, computed once from the r2r sizing; every cell file reads it here.

The circuit is the area study's (docs/r2r-area-study.md, recommendation): res_high_po_0p35 units at L = 29.85 um,
each 2R leg and the 2R termination ONE unit of the length whose resistance is twice a unit's (60.67 um: the heads'
963 ohm counted once), a dummy at each end; per bit an nfet_01v8 to the rail (gate d<i>) and one to vss (gate
db<i>). The sizing (patap.blocks.r2r.sizing) still draws 2R as two units in series at its full-scale-tuned length:
the unit length and the 2R length are parameters here (`plan(sizing, unit_l_um=..., two_r_l_um=...)`) with the
study's values as defaults (the study's unit is the sizing's matching length, sizing["design"]["l_for_matching_um"],
29.85 um today). The unit's model and the switches' W and L come from the sizing.

    top channel   one met2 bus a ladder node (n0 n1 n2 n3 vin, vin on top, its pin at the left end); a met1
                  riser from every top head and every gap track to its bus, a via where they meet
    the row       ten columns of vertical bodies, one rpm/psdm/npc over all, left to right:
                      dum0 | term | A | leg0 leg1 leg2 leg3 leg4 | B | dum1
                  dum0, dum1, term and the legs are one 2R unit each; A and B hold two series units end to end
                  (A: ser1 under ser0, n2 - n1 - n0 bottom to top; B: ser2 under ser3, n2 - n3 - vin). Each leg has
                  its node n<i> (vin for the MSB) on top and its switch node s<i> at the bottom. A's and B's middle
                  and bottom nodes rise to the channel on met1 tracks in the gaps beside them. The dummies' heads
                  run on met1 to the ring; term's bottom head (vss) is strapped to dum0's.
    switches      under the row, RES_ROW_GAP below its rpm, one bit a band, bit 0 on top. A band, bottom up: the
                  rail switch as two fingers (swr<i>b: s<i> stripe, gate, rail stripe; swr<i>a: gate, s<i> stripe,
                  sharing the rail stripe), SWITCH_GAP, the vss switch (swg<i>: s<i> stripe, gate, vss stripe). An
                  li plate joins the rail switch's top s stripe to the vss switch's bottom one; s<i> drops from leg
                  i's bottom head on met1 straight down onto that plate and on to the bottom s stripe (an mcon on
                  each). The rail stripes join one met1 trunk right of the drops (the rail pin); each vss stripe runs
                  on li left to the ring. d<i> is the rail switch's gate pad (left), db<i> the vss switch's (right),
                  each with its met1 pin.
    ring          a p+ tap ring round it all (vss, its met1 carries the vss pin).
"""
from __future__ import annotations

from dataclasses import dataclass, field

from patap.layout import layers as L
from patap.layout import rules as R
from patap.layout.geom import Port, Primitive, bbox, centred, rect
from patap.layout.primitives.contact import poly_contact_size
from patap.layout.primitives.nfet import Nets, gate_contact_offset, nfet
from patap.layout.primitives.res_high_po import MODEL as RES_MODEL, implant_rects, poly_length, res_high_po
from patap.layout.primitives.resistor_row import pitch as row_pitch, strap
from patap.layout.primitives.via_stack import mcon, via
from patap.sizing import resistor

STUDY_UNIT = "l_for_matching_um"  # the area study's unit length (29.85 um): the sizing's own matching length, the
                                  # shortest its resistor share of the major-carry sigma allows (sizing["design"])
BITS = 5                         # the column order below is the 5-bit ladder's
BUS_ORDER = ("n0", "n1", "n2", "n3", "vin")   # bottom to top above the row
REF_FINGERS = 2                  # the rail switch in two fingers: the band fits under the row's width
NFET = "sky130_fd_pr__nfet_01v8"


def two_r_length(unit_l_um: float) -> float:
    """Body length of ONE unit whose resistance is twice a unit's at tt/27 C (the heads counted once)."""
    return resistor.l_um_for(2 * resistor.r_ohm(unit_l_um))


def columns(unit_l: float, two_r_l: float) -> list[list[tuple[str, str, str, float]]]:
    """The row's columns, left to right; each a list of units bottom to top as (name, r0 net (bottom head), r1 net
    (top head), body length)."""
    legs = [[(f"leg{i}", f"s{i}", "vin" if i == BITS - 1 else f"n{i}", two_r_l)] for i in range(BITS)]
    return ([[("dum0", "vss", "vss", two_r_l)], [("term", "vss", "n0", two_r_l)],
             [("ser1", "n2", "n1", unit_l), ("ser0", "n1", "n0", unit_l)]]
            + legs
            + [[("ser2", "n2", "n3", unit_l), ("ser3", "n3", "vin", unit_l)], [("dum1", "vss", "vss", two_r_l)]])


# (column of a stacked pair, which of its heads, net, side of the gap its track runs in: -1 left, +1 right)
TRACKS = (("A", "bottom", "n2", -1), ("A", "mid", "n1", +1), ("B", "mid", "n3", -1), ("B", "bottom", "n2", +1))
STACKED = {"A": 2, "B": 8}


@dataclass
class Plan:
    ladder: Primitive                # the resistors, their implants and the straps inside the row
    switches: Primitive              # the switch bands with their plates, contacts, rail trunk and gate landings
    routing: Primitive               # top cell: channel, tracks, drops, links to the ring (not the ring)
    ring: tuple                      # inner box of the p+ tap ring
    pins: dict = field(default_factory=dict)       # name -> (x0, y0, x1, y1, layer name)
    unit_l: float = 0.0
    two_r_l: float = 0.0
    split: dict = field(default_factory=dict)      # um2 by horizontal band (they add up to the drawn area)


def _moved(p: Primitive, dx: float, dy: float) -> Primitive:
    out = Primitive(polygons=[q.copy().translate(dx, dy) for q in p.polygons],
                    labels=[q.copy() for q in p.labels], spice=list(p.spice),
                    ports={k: v.moved(dx, dy) for k, v in p.ports.items()})
    for q in out.labels:
        q.origin = (q.origin[0] + dx, q.origin[1] + dy)
    return out


def _check(sizing: dict, unit_l: float, two_r_l: float) -> None:
    if sizing.get("bits") != BITS:
        raise ValueError(f"r2r ladder layout: drawn for {BITS} bits only, the sizing has {sizing.get('bits')}")
    d = sizing["devices"]
    if d["unit"]["model"] != RES_MODEL:
        raise ValueError(f"r2r ladder layout: the unit must be {RES_MODEL}, not {d['unit']['model']}")
    for key in ("sw_ref", "sw_gnd"):
        if d[key]["model"] != NFET:
            raise ValueError(f"r2r ladder layout: {key} must be {NFET}, not {d[key]['model']}")
    if not two_r_l > unit_l:
        raise ValueError(f"r2r ladder layout: the 2R unit ({two_r_l} um) must be longer than the unit ({unit_l} um)")


def row(unit_l: float, two_r_l: float) -> Primitive:
    """The resistor row with the bottom of every column's poly at y = 0, column 0's poly at x = 0. Ports: every
    unit's "<name>.r0"/".r1", "col<k>" (x of column k's centre), "gap<k>" (x of the gap right of column k),
    "rpm_ll"/"rpm_ur", and the stacked pairs' "A.mid"/"B.mid" (their middle node) and "A.bottom"/"B.bottom"."""
    step = row_pitch()
    out = Primitive()
    for k, col in enumerate(columns(unit_l, two_r_l)):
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
    # the stacked pairs: their two middle heads joined; the pair's middle and bottom ports
    for pair, (low, high) in (("A", ("ser1", "ser0")), ("B", ("ser2", "ser3"))):
        a, b = out.ports[f"{low}.r1"], out.ports[f"{high}.r0"]
        out.add(strap(a, b))
        out.ports[f"{pair}.mid"] = Port(f"{pair}.mid", a.x, R.snap((a.y + b.y) / 2), L.MET1)
        out.ports[f"{pair}.bottom"] = out.ports[f"{low}.r0"].moved(0, 0, f"{pair}.bottom")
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


def plan(sizing: dict, unit_l_um: float | None = None, two_r_l_um: float | None = None) -> Plan:
    """The whole cell. unit_l_um: the units' length (default: the study's, the sizing's matching length, not the
    full-scale-tuned sizing["devices"]["unit"]["l"]); two_r_l_um: the length of a 2R unit (default: twice a unit's
    resistance, `two_r_length`)."""
    unit_l = R.snap(sizing["design"][STUDY_UNIT] if unit_l_um is None else unit_l_um)
    two_r_l = R.snap(two_r_length(unit_l) if two_r_l_um is None else two_r_l_um)
    _check(sizing, unit_l, two_r_l)
    ladder = row(unit_l, two_r_l)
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
    for k, col in enumerate(columns(unit_l, two_r_l)):
        name, _, net, _ = col[-1]
        if net != "vss":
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
    bus_x0 = R.snap(ring[0] + R.ROUTE_CLEARANCE)
    m2 = R.VIA / 2 + R.MET2_VIA_ENC_END
    for net, y in bus_y.items():
        xs = [x for n, x, _, _ in risers if n == net]
        x0 = bus_x0 if net == "vin" else min(xs) - m2
        routing.polygons.append(rect(x0, y - R.BUS_WIDTH / 2, max(xs) + m2, y + R.BUS_WIDTH / 2, L.MET2))
    # the dummies' heads onto the ring's met1 (left and right sides)
    for name, x_ring in (("dum0", ring[0] - t), ("dum1", ring[2] + t)):
        for head in ("r0", "r1"):
            q = p[f"{name}.{head}"]
            routing.polygons.append(rect(min(q.x, x_ring), q.y - half, max(q.x, x_ring), q.y + half, L.MET1))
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
    pins["vin"] = (bus_x0, bus_y["vin"] - R.BUS_WIDTH / 2, bus_x0 + R.PIN_LENGTH, bus_y["vin"] + R.BUS_WIDTH / 2,
                   "met2")
    y_rail = R.snap((min(ys) + max(ys)) / 2)           # the middle of the trunk
    pins["rail"] = (rail_x - half, y_rail - R.PIN_LENGTH / 2, rail_x + half, y_rail + R.PIN_LENGTH / 2, "met1")
    for bit in range(BITS):
        for key in ("d", "db"):
            q = band_ports[bit][key]
            pins[f"{key}{bit}"] = (q.x - half, q.y - R.PIN_LENGTH / 2, q.x + half, q.y + R.PIN_LENGTH / 2, "met1")
    xm = R.snap((ring[0] + ring[2]) / 2)
    pins["vss"] = (xm - R.PIN_LENGTH / 2, ring[1] - t, xm + R.PIN_LENGTH / 2, ring[1], "met1")

    # the drawn area in bands of the ring's inner width, top to bottom, and the ring itself
    iw = ring[2] - ring[0]
    grow = t + R.PSDM_ENC_TAP                          # the ring's psdm is the cell's outer edge
    outer = (iw + 2 * grow) * (ring[3] - ring[1] + 2 * grow)
    split = {"channel (5 met2 buses above the row)": iw * (ring[3] - rpm_y1),
             "resistor row (rpm, RES_HPO_RING_SPACE each side)": iw * (rpm_y1 - rpm_y0),
             "row to switches (RES_ROW_GAP)": iw * (rpm_y0 - sy1),
             "switches (their drawn extent)": iw * (sy1 - sy0),
             "switches to ring (RING_TO_DIFF)": iw * (sy0 - ring[1]),
             "tap ring with its psdm": outer - iw * (ring[3] - ring[1])}
    return Plan(ladder=ladder, switches=switches, routing=routing, ring=ring, pins=pins, unit_l=unit_l,
                two_r_l=two_r_l, split=split)
