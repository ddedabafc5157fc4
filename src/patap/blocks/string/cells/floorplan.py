"""Where everything of the resistor string's core sits, computed once from the string sizing; every cell file reads
it here.

The core is the schematic's string-and-tree subcircuit (patap.blocks.string.core_netlist: segments, dummies, the
transmission-gate tree) and the top's pfet copy (Xcopy0..) that feeds the string. Coordinates: the resistor row's
poly starts at x = 0 (dum0's left edge) and y = 0 (every column's bottom), the tree hangs below it.

    the row      34 vertical res_high_po_0p35 units in one rpm/psdm/npc: dum0, seg0..seg31, dum1, all at the
                 segment's length. A serpentine: seg k runs from tap k to tap k+1, tap 0 (vss) at seg0's top head and
                 the string's top (the copy's drain) at seg31's top head; the even taps are straps of neighbouring top
                 heads, the odd ones of bottom heads. Every tap leaves the row at the middle of its gap (tap k between
                 the columns of seg k-1 and seg k), the even ones down a gap track from their strap: the taps stand on
                 a grid g(i) = g0 + i * pitch / 2, tap k at g(2k), the top at g(64).
    the tree     ten rows of pass pairs (patap.layout.primitives.pass_pair), channel along x, pitch row_pitch_um:
                 the nfet rows N0..N4 under the row, a p+ tap strip, then in ONE n-well inside its n+ ring the pfet
                 rows P4..P1, P0 and the copy. Level l's pair j has its inputs and output on the grid: the output
                 at g(2^(l+2) j + 2^(l+1) - 1), the inputs at the outputs of level l-1 (level 0: beside taps 2j and
                 2j+1, moved out by `level0_shift` so that a gate fits between stripe and output); every net of the
                 tree has its own grid column, so each one is ONE vertical met1 track through every row it reaches,
                 an mcon where it meets its own stripes. Gate a (the even input) runs down to the row's lower bus,
                 gate b up to its upper bus: nfet rows db<l> below and d<l> above, pfet rows d<l> below and db<l>
                 above. Each bus ends on a poly contact: levels 1-4 at the left (x_left), level 0 at the right
                 (x_right), each with a via up to met2; a met2 stub runs from there to the net's met2 column, the
                 columns ordered so that no stub crosses another net's column (db4 d4 .. db1 d1 left, d0 db0 right).
    the copy     the pfet copy of the V-to-I's bias (patap.blocks.string.sizing: devices["bias_copy"], n_copy of
                 them, one finger each) at the bottom right of the n-well: source stripe below (vdd, its li on the
                 n+ ring), drain on top (the top net: the top's track comes down and jogs onto it), gate bar left.
    exits        under P0, three met2 tracks run right to the core's edge: vin (level 4's output), vbp (the copy's
                 gate) and vdd (the copy's source and the n-well); the DAC's channel takes them on. tap 0 (vss) of
                 P0's first pair leaves left on met1 to the ring.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from patap.layout import layers as L
from patap.layout import rules as R
from patap.layout.geom import Primitive, bbox, centred, cut_row, rect
from patap.layout.primitives.contact import poly_contact, poly_contact_size
from patap.layout.primitives.mos_stack import Device, mos_stack
from patap.layout.primitives.pass_pair import implant_layer, pass_pair, stripe_pitch
from patap.layout.primitives.res_high_po import poly_length
from patap.layout.primitives.resistor_row import pitch as row_pitch, resistor_row, strap
from patap.layout.primitives.tap_ring import nwell_ring
from patap.layout.primitives.via_stack import mcon, via

BITS = 5                          # the grid and the bus order below are the 5-bit tree's
EXITS = ("vin", "vdd", "vbp")     # top to bottom under P0, each a met2 track to the core's right edge
TRACK = R.GAP_TRACK_WIDTH         # every vertical met1 track of the tree: it runs down the resistors' gaps


def core_cell(sizing: dict) -> str:
    return f"string_core_b{sizing['bits']}"


def tap_net(k: int, taps: int) -> str:
    """The schematic's name of tap k (patap.blocks.string.schematic: tap 0 is vss, tap 2^N the top)."""
    return "vss" if k == 0 else ("top" if k == taps else f"t{k}")


def level_net(level: int, j: int, bits: int) -> str:
    return "vin" if level == bits - 1 else f"l{level}_{j}"


def row_pitch_um(w_um: float) -> float:
    """Diffusion to diffusion of two rows: each row's buses BUS_REACH outside it, BUS_PAD_SPACE between buses."""
    return R.snap(w_um + 2 * (R.BUS_REACH + R.POLY_WIDTH / 2) + R.BUS_PAD_SPACE)


@dataclass
class Plan:
    row: Primitive                  # the resistors, their implants and the straps in the row
    tree: Primitive                 # the pass pairs, buses and contacts, strip, n-well and ring, the copy, all routing
    box: tuple[float, float, float, float]       # what a p+ ring round the core encloses (its inner edge)
    exits: dict[str, tuple[float, float]]        # net -> (x of the met2 track's right end, y)
    pins: dict[str, tuple[float, float, float, float, str]]   # d<i>/db<i>: on their met2 columns
    grid: list[float] = field(default_factory=list)
    split: dict[str, float] = field(default_factory=dict)


def _check(sizing: dict) -> None:
    if sizing["bits"] != BITS:
        raise ValueError(f"string layout: drawn for {BITS} bits, not {sizing['bits']}")
    if sizing["n_dummy_units"] != 2:
        raise ValueError(f"string layout: one dummy at each end of the row, not {sizing['n_dummy_units']}")
    d = sizing["devices"]
    if d["tg_n"]["w"] != d["tg_p"]["w"] or d["tg_n"]["l"] != d["tg_p"]["l"]:
        raise ValueError("string layout: the tree's nfet and pfet rows share one grid; give them one W and L")


def _grid(x0: float, half: float, n: int) -> list[float]:
    return [R.snap(x0 + i * half) for i in range(n)]


def plan(sizing: dict) -> Plan:
    _check(sizing)
    bits = sizing["bits"]
    taps = sizing["n_segments"]
    d = sizing["devices"]
    l_seg = R.snap(d["segment"]["l"])
    w, lg = R.snap(d["tg_n"]["w"]), R.snap(d["tg_n"]["l"])
    step = row_pitch()
    half = R.snap(step / 2)
    g = _grid(R.snap(R.RES_HPO_W + R.RES_HPO_SPACE / 2), half, 2 * taps + 2)   # g(2k): tap k, g(64): top
    ht = TRACK / 2

    # ---- the row ----------------------------------------------------------------------------------------------
    units = []
    for k in range(taps):
        lo, hi = tap_net(k, taps), tap_net(k + 1, taps)
        units.append((f"seg{k}", hi, lo) if k % 2 == 0 else (f"seg{k}", lo, hi))   # (name, bottom, top)
    row = resistor_row(l_seg, units, body="vss")
    p = row.ports
    for k in range(1, taps):
        head = "r1" if k % 2 == 0 else "r0"
        row.add(strap(p[f"seg{k - 1}.{head}"], p[f"seg{k}.{head}"]))
    row.add(strap(p["dum0.r1"], p["seg0.r1"]))                           # tap 0: vss
    y_top_head, y_bottom_head = p["seg0.r1"].y, p["seg1.r0"].y
    rpm = (p["rpm_ll"].x, p["rpm_ll"].y, p["rpm_ur"].x, p["rpm_ur"].y)
    poly_top = R.snap(poly_length(l_seg))

    # ---- the tree's rows ----------------------------------------------------------------------------------------
    pitch = row_pitch_um(w)
    bus_c = R.snap(R.BUS_REACH + R.POLY_WIDTH / 2)          # a bus's centre beyond its row's diffusion
    pad = poly_contact_size()
    pad_npc = max(R.LICON + 2 * R.NPC_ENC_POLY_LICON, R.NPC_WIDTH) / 2
    shift = R.snap(max(0.0, stripe_pitch(lg) - half))       # level 0's inputs moved out from their taps
    # N0's diffusion bottom: its top pads poly.9 clear of the row, with room between for the top's jog
    y_n0 = R.snap(-R.RES_HPO_SPACE - R.TRACK_PITCH - (w + bus_c + pad / 2))
    n_rows = {lv: R.snap(y_n0 - lv * pitch) for lv in range(bits)}

    def pair_x(level: int, j: int) -> tuple[float, float, float, float, int, int, int]:
        """(x_a, x_b, mcon x of a, of b, grid index of out, of a, of b)."""
        io = (1 << (level + 2)) * j + (1 << (level + 1)) - 1
        if level == 0:
            ia, ib = 4 * j, 4 * j + 2
            return g[ia] - shift, g[ib] + shift, g[ia], g[ib], io, ia, ib
        ia, ib = io - (1 << level), io + (1 << level)
        return g[ia], g[ib], g[ia], g[ib], io, ia, ib

    def in_nets(level: int, j: int) -> tuple[str, str]:
        if level == 0:
            return tap_net(2 * j, taps), tap_net(2 * j + 1, taps)
        return level_net(level - 1, 2 * j, bits), level_net(level - 1, 2 * j + 1, bits)

    tree = Primitive()
    stops: dict[int, list[float]] = {}            # grid index -> y of every mcon on it
    nets_at: dict[int, str] = {}
    buses: list[tuple[str, float, float, float, str]] = []   # (net, y centre, x0, x1, side)

    def draw_row(kind: str, level: int, y0: float, prefix: str) -> None:
        gate_a, gate_b = ("db", "d") if kind == "nfet" else ("d", "db")
        body = "vss" if kind == "nfet" else "vdd"
        xs_a, xs_b = [], []
        for j in range(1 << (bits - 1 - level)):
            xa, xb, ma, mb, io, ia, ib = pair_x(level, j)
            a, b = in_nets(level, j)
            out_net = level_net(level, j, bits)
            pp = pass_pair(kind, w, lg, xa, xb, y0, names=(f"{prefix}{level}_{2 * j}", f"{prefix}{level}_{2 * j + 1}"),
                           nets={"a": a, "b": b, "out": out_net, "g_a": f"{gate_a}{level}", "g_b": f"{gate_b}{level}",
                                 "body": body}, a_down=True, bus_reach=R.BUS_REACH, implant=False)
            tree.add(pp)
            yc = pp.ports["a"].y
            if level == 0:        # the li from each input stripe out to its tap's column
                li_h = R.LICON / 2 + R.LI_LICON_ENC_END
                tree.polygons.append(rect(xa - R.LICON / 2, yc - li_h, ma + R.LICON / 2, yc + li_h, L.LI))
                tree.polygons.append(rect(mb - R.LICON / 2, yc - li_h, xb + R.LICON / 2, yc + li_h, L.LI))
            for idx, net, x in ((ia, a, ma), (ib, b, mb), (io, out_net, g[io])):
                if abs(x - g[idx]) > 1e-9:
                    raise ValueError(f"string layout: {net} at x={x} is off its grid column {g[idx]}")
                if nets_at.setdefault(idx, net) != net:
                    raise ValueError(f"string layout: grid column {idx} carries {nets_at[idx]} and {net}")
                stops.setdefault(idx, []).append(yc)
            xs_a.append(xa + R.SD_STRIPE / 2)
            xs_b.append(xb - R.SD_STRIPE / 2 - lg)
        layer, enc = implant_layer(kind)
        dx0, dy0, dx1, dy1 = bbox([q for q in tree.on(L.DIFF) if abs(bbox([q])[1] - y0) < 1e-9])
        tree.polygons.append(rect(dx0 - enc, dy0 - enc, dx1 + enc, dy1 + enc, layer))     # one implant a row
        side = "right" if level == 0 else "left"
        lo_y = R.snap(y0 - bus_c)
        hi_y = R.snap(y0 + w + bus_c)
        x_first, x_last = min(xs_a), max(xs_b) + lg
        buses.append((f"{gate_a}{level}", lo_y, x_first, x_last, side))
        buses.append((f"{gate_b}{level}", hi_y, x_first, x_last, side))

    for lv in range(bits):
        draw_row("nfet", lv, n_rows[lv], "tn")
    n_bottom = min(y for _, y, _, _, _ in buses) - pad_npc
    n_left = min(x for _, _, x, _, _ in buses)

    # contact columns: left of every level-1..4 row, right of level 0's
    x_left = R.snap(min(pair_x(1, 0)[0], pair_x(2, 0)[0]) - R.SD_STRIPE / 2 - R.LICON_GATE_PAD_SPACE - R.LICON / 2)
    # level 0's contacts: right of the top's track down grid column 63 (the one column no net of the tree takes)
    x_top = g[2 * taps - 1]
    x_right = R.snap(max(pair_x(0, (1 << (bits - 1)) - 1)[1] + R.SD_STRIPE / 2 + R.LICON_GATE_PAD_SPACE + R.LICON / 2,
                         x_top + ht + R.MET1_SPACE + R.TRACK_WIDTH / 2))
    if x_left + R.TRACK_WIDTH / 2 + R.MET1_SPACE > g[1] - ht - 1e-9:
        raise ValueError("string layout: the left bus contacts come within m1.2 of grid column 1")

    # the p+ strip under the nfet rows (vss, joined to the ring's left side by the parent's ring)
    strip_top = R.snap(n_bottom - R.ROUTE_CLEARANCE)
    strip_bottom = R.snap(strip_top - R.TAP_RING_WIDTH)
    nwell_top = R.snap(strip_bottom - R.PTAP_NWELL_SPACE)
    ring_in_top = R.snap(nwell_top - R.NWELL_ENC_NTAP - R.TAP_RING_WIDTH)
    p_top = R.snap(ring_in_top - R.WELL_RING_CLEARANCE)       # the pfet rows' drawn extent starts here
    y_p4 = R.snap(p_top - (w + bus_c + pad / 2))
    p_order = list(range(bits - 1, -1, -1))                    # P4 on top .. P0 at the bottom
    p_rows = {lv: R.snap(y_p4 - i * pitch) for i, lv in enumerate(p_order)}
    for lv in p_order:
        draw_row("pfet", lv, p_rows[lv], "tp")
    p_bottom = R.snap(p_rows[0] - bus_c - pad / 2)

    # buses and their contacts (a via on each, the stub on met2 to the net's column)
    for net, y, x0, x1, side in buses:
        xc = x_left if side == "left" else x_right
        tree.polygons.append(rect(min(x0, xc), y - R.POLY_WIDTH / 2, max(x1, xc), y + R.POLY_WIDTH / 2, L.POLY))
        tree.add(poly_contact(xc, y, name=f"pad:{net}"))
        tree.add(mcon(xc, y))
        tree.add(via(xc, y))
    # npc: the pads of neighbouring rows' buses are closer than npc.2 allows between two npc shapes: one npc
    # over each such group
    for xc in (x_left, x_right):
        ys = sorted(y for _, y, _, _, side in buses if (x_left if side == "left" else x_right) == xc)
        groups = [[ys[0]]]
        for y in ys[1:]:
            (groups[-1].append(y) if y - groups[-1][-1] < 2 * pad_npc + R.NPC_SPACE - 1e-9 else groups.append([y]))
        for grp in groups:
            if len(grp) > 1:
                tree.polygons.append(rect(xc - pad_npc, grp[0] - pad_npc, xc + pad_npc, grp[-1] + pad_npc, L.NPC))
    left_nets = [f"{k}{lv}" for lv in range(bits - 1, 0, -1) for k in ("db", "d")]
    right_nets = ["d0", "db0"]
    columns = {net: g[3 + 2 * i] for i, net in enumerate(left_nets)}
    columns.update({net: g[2 * taps - 7 + 2 * i] for i, net in enumerate(right_nets)})
    m2_end = R.VIA / 2 + R.MET2_VIA_ENC_END
    m2 = (R.VIA + 2 * R.MET2_VIA_ENC) / 2
    spans: dict[str, list[float]] = {}
    for net, y, _, _, side in buses:
        xc = x_left if side == "left" else x_right
        xn = columns[net]
        tree.polygons.append(rect(min(xc, xn) - m2_end, y - m2, max(xc, xn) + m2_end, y + m2, L.MET2))
        spans.setdefault(net, []).append(y)
    pins = {}
    y_pin = R.snap((strip_top + strip_bottom) / 2)
    for net, ys in spans.items():
        xn = columns[net]
        tree.polygons.append(rect(xn - m2, min(ys) - m2, xn + m2, max(ys) + m2, L.MET2))
        if not min(ys) < y_pin < max(ys):
            raise ValueError(f"string layout: {net}'s column does not pass the strip, where its pin goes")
        pins[net] = (R.snap(xn - m2), R.snap(y_pin - R.PIN_LENGTH / 2), R.snap(xn + m2),
                     R.snap(y_pin + R.PIN_LENGTH / 2), "met2")

    # ---- the exits under P0 and the copy --------------------------------------------------------------------
    track_gap = R.snap(R.BUS_WIDTH + R.BUS_SPACE)
    y_exit = {net: R.snap(p_bottom - R.ROUTE_CLEARANCE - R.BUS_WIDTH / 2 - i * track_gap)
              for i, net in enumerate(EXITS)}
    y_jog = R.snap(y_exit[EXITS[-1]] - track_gap)              # the top's jog onto the copy's drain column
    copy = d["bias_copy"]
    n_copy = int(sizing["n_copy"])
    cw, cl = R.snap(copy["w"]), R.snap(copy["l"])
    x_top_col = R.snap(x_top - R.TRACK_PITCH)
    x_copy1 = R.snap(x_top_col + R.TRACK_PITCH)                # the copy's diffusion right edge
    x_vdd_col = R.snap(x_top_col - R.TRACK_PITCH)
    if n_copy != 1:
        raise ValueError(f"string layout: drawn for one copy device, not {n_copy}")
    x_c0 = R.snap(x_copy1 - cw)
    copies = Primitive()
    copies.add(mos_stack("pfet", cw, cl, ["vdd", "top"], ["copy0"],
                         {"copy0": Device("copy0", d="top", g="vbp", s="vdd", b="vdd")}, x_um=x_c0, y_um=0.0,
                         toward="up", column_x={"vdd": R.snap(x_vdd_col - x_c0), "top": R.snap(x_top_col - x_c0)}),
               "copy0.")
    edge = copies.ports["copy0.sd:top"].y
    dy = R.snap(y_jog - R.TRACK_WIDTH - R.ROUTE_CLEARANCE - edge)
    copies = _moved(copies, 0.0, dy)
    tree.add(copies)
    cports = copies.ports
    c_diff_bottom = R.snap(bbox(copies.on(L.DIFF))[1])
    # the MOS capacitor on vin (vin to vdd), left of the copy, level with its diffusion's bottom, its gate bar at
    # the n-well's left
    vc = d["vin_cap"]
    x_cap = R.snap(g[2])
    cap = mos_stack("pfet", R.snap(vc["w"]), R.snap(vc["l"]), ["vdd", "vdd"], ["cvin"],
                    {"cvin": Device("cvin", d="vdd", g="vin", s="vdd", b="vdd")}, x_um=x_cap, y_um=c_diff_bottom,
                    toward="up")
    if bbox(cap.polygons)[2] + R.STACK_GAP > bbox(copies.polygons)[0] - 1e-9:
        raise ValueError("string layout: the vin capacitor and the copy overlap")
    tree.add(cap, "cvin.")
    cports.update({k: v for k, v in tree.ports.items() if k.startswith("cvin.")})
    # the n-well and its n+ ring round the pfet rows and the copy
    pbox = bbox([q for q in tree.polygons if bbox([q])[3] < ring_in_top])
    inner = (R.snap(pbox[0] - R.WELL_RING_CLEARANCE), R.snap(pbox[1] - R.WELL_RING_CLEARANCE),
             R.snap(pbox[2] + R.WELL_RING_CLEARANCE), ring_in_top)
    well = nwell_ring(inner[0] + R.WELL_RING_CLEARANCE, inner[1] + R.WELL_RING_CLEARANCE,
                      inner[2] - R.WELL_RING_CLEARANCE, inner[3] - R.WELL_RING_CLEARANCE, landings={})
    tree.add(well, "well.")
    nw = (well.ports["ll"].x, well.ports["ll"].y, well.ports["ur"].x, well.ports["ur"].y)

    # ---- vertical met1 tracks: every grid column from its highest to its lowest stop ------------------------
    for idx, ys in stops.items():
        net = nets_at[idx]
        x = g[idx]
        top = max(ys)
        low = min(ys)
        if net.startswith("t") and net[1:].isdigit() or net == "vss":
            k = 0 if net == "vss" else int(net[1:])
            top = y_top_head if k % 2 == 0 else y_bottom_head
            if net == "vss":
                low = max(ys)                 # tap 0 to N0 only; P0's vss leaves left on met1
        if net == "vin":
            low = y_exit["vin"]
        tree.polygons.append(rect(x - ht, low, x + ht, top, L.MET1))
        for y in ys:
            if net == "vss" and y < low - 1e-9:
                continue
            tree.add(mcon(x, y))
    # P0's vss input: left on met1 over the n+ ring to the p+ ring
    y_vss = min(stops[0])
    tree.add(mcon(g[0], y_vss))
    # the top: from seg31's top head into its gap, down the gap, a jog under the row onto grid column 63, down to
    # the jog under the exits and across onto the copy's drain column
    x_gap = g[2 * taps]
    y_jog_row = R.snap(-R.RES_HPO_SPACE / 2 - R.TRACK_PITCH / 2)
    jw = TRACK / 2
    tree.polygons.append(rect(p[f"seg{taps - 1}.r1"].x - R.TRACK_WIDTH / 2, y_top_head - R.TRACK_WIDTH / 2,
                              x_gap + ht, y_top_head + R.TRACK_WIDTH / 2, L.MET1))
    tree.polygons.append(rect(x_gap - ht, y_jog_row - jw, x_gap + ht, y_top_head, L.MET1))
    tree.polygons.append(rect(x_top - ht, y_jog_row - jw, x_gap + ht, y_jog_row + jw, L.MET1))
    tree.polygons.append(rect(x_top - ht, y_jog - R.TRACK_WIDTH / 2, x_top + ht, y_jog_row + jw, L.MET1))
    tree.polygons.append(rect(min(x_top_col, x_top) - R.TRACK_WIDTH / 2, y_jog - R.TRACK_WIDTH / 2,
                              max(x_top_col, x_top) + R.TRACK_WIDTH / 2, y_jog + R.TRACK_WIDTH / 2, L.MET1))
    top_col = cports["copy0.sd:top"]
    tree.polygons.append(rect(top_col.x - R.TRACK_WIDTH / 2, top_col.y, top_col.x + R.TRACK_WIDTH / 2, y_jog, L.MET1))
    # the copy's vdd and gate columns up to their exits
    x_end = R.snap(max(rpm[2], nw[2]))
    exits = {}
    for net, col in (("vdd", cports["copy0.sd:vdd"]), ("vbp", cports["copy0.g:vbp"]), ("vin", None)):
        x = g[(1 << bits) - 1] if col is None else col.x
        y = y_exit[net]
        if col is not None:
            tree.polygons.append(rect(x - R.TRACK_WIDTH / 2, col.y, x + R.TRACK_WIDTH / 2,
                                      y + R.VIA / 2 + R.MET1_VIA_ENC_END, L.MET1))
        tree.add(via(x, y))
        tree.polygons.append(rect(x - m2_end, y - R.BUS_WIDTH / 2, x_end, y + R.BUS_WIDTH / 2, L.MET2))
        exits[net] = (x_end, y)
    # the copy's source and the capacitor's bottom stripe (vdd) on li down onto the n+ ring's bottom side
    for key in ("copy0.stripe0", "cvin.stripe0"):
        q = cports[key]
        tree.polygons.append(rect(q.x_span[0], inner[1] - R.TAP_RING_WIDTH / 2, q.x_span[1], q.y, L.LI))
    # vin on to the capacitor: its track down to the jog's line, a met2 run left to the capacitor's gate column,
    # which rises to it
    gate = cports["cvin.g:vin"]
    x_vin = g[(1 << bits) - 1]
    tree.polygons.append(rect(x_vin - ht, y_jog, x_vin + ht, y_exit["vin"], L.MET1))
    tree.add(via(x_vin, y_jog)).add(via(gate.x, y_jog))
    tree.polygons.append(rect(gate.x - m2_end, y_jog - R.BUS_WIDTH / 2, x_vin + m2_end, y_jog + R.BUS_WIDTH / 2,
                              L.MET2))
    tree.polygons.append(rect(gate.x - R.TRACK_WIDTH / 2, gate.y, gate.x + R.TRACK_WIDTH / 2, y_jog, L.MET1))
    # the p+ strip
    x_strip1 = R.snap(max(rpm[2], nw[2]) - R.ROUTE_CLEARANCE)
    box_left = R.snap(min(rpm[0] - (R.RES_HPO_TAP_SPACE - R.RES_HPO_RPM_ENC), nw[0] - R.PTAP_NWELL_SPACE,
                          x_left - pad_npc - R.RING_TO_DIFF))
    tree.add(_strip(box_left, strip_bottom, x_strip1, strip_top))
    box = (box_left, R.snap(nw[1] - R.PTAP_NWELL_SPACE), x_end, R.snap(poly_top + R.RES_HPO_TAP_SPACE))
    # vss onto the ring (its met1 side, RING_MID beyond the box): dum0's heads and P0's vss input left, dum1's top
    # head up (its bottom head up a column over its body)
    t = R.TAP_RING_WIDTH
    x_ring, y_ring = R.snap(box[0] - t / 2), R.snap(box[3] + t / 2)
    hw = R.TRACK_WIDTH / 2
    for key in ("dum0.r0", "dum0.r1"):
        q = p[key]
        tree.polygons.append(rect(x_ring, q.y - hw, q.x, q.y + hw, L.MET1))
    tree.polygons.append(rect(x_ring, y_vss - hw, g[0], y_vss + hw, L.MET1))
    # the row's psdm up to the ring's: the gap between them (poly.9 less their enclosures) is below psd.2
    row_psdm = bbox(row.on(L.PSDM))
    tree.polygons.append(rect(row_psdm[0], row_psdm[3] - R.GRID, row_psdm[2], box[3] + R.PSDM_ENC_TAP, L.PSDM))
    a, b = p["dum1.r0"], p["dum1.r1"]
    tree.polygons.append(rect(a.x - hw, a.y, a.x + hw, y_ring, L.MET1))
    split = {"resistor row (rpm, with its space to the ring above)": (box[2] - box[0]) * (box[3] - rpm[1]),
             "nfet rows": (box[2] - box[0]) * (rpm[1] - strip_top),
             "p+ strip and n-well edge": (box[2] - box[0]) * (strip_top - nwell_top),
             "pfet rows": (box[2] - box[0]) * (nwell_top - (p_bottom - R.WELL_RING_CLEARANCE)),
             "exits and the copy, its n-well edge": (box[2] - box[0]) * ((p_bottom - R.WELL_RING_CLEARANCE) - box[1])}
    return Plan(row=row, tree=tree, box=box, exits=exits, pins=pins, grid=g, split=split)


def _strip(x0: float, y0: float, x1: float, y1: float) -> Primitive:
    """A p+ tap strip (tap, psdm, licons under li) from the ring's left side (x0) to x1."""
    out = Primitive()
    e = R.PSDM_ENC_TAP
    out.polygons.append(rect(x0, y0, x1, y1, L.TAP))
    out.polygons.append(rect(x0, y0, x1, y1, L.LI))
    out.polygons.append(rect(x0 - e, y0 - e, x1 + e, y1 + e, L.PSDM))
    for x in cut_row(x0, x1, R.LICON, R.LICON_SPACE, R.TAP_LICON_ENC_END):
        out.polygons.append(centred(x, (y0 + y1) / 2, R.LICON, R.LICON, L.LICON))
    return out


def _moved(p: Primitive, dx: float, dy: float) -> Primitive:
    out = Primitive(spice=list(p.spice))
    for q in p.polygons:
        out.polygons.append(q.copy().translate(dx, dy))
    out.ports = {k: v.moved(dx, dy) for k, v in p.ports.items()}
    return out
