"""Planted faults of the r2r DAC: each one a minimal edit of a COPY of the signed-off GDS, after which the real
sign-off runs on the copy (`patap signoff r2r --gds COPY`).

    def <fault>(src_gds, dst_gds, sizing) -> str     writes the edited copy, returns what it changed (one line)

The DAC's top cell (sizing["cell"]) places the resistor core (patap.blocks.r2r.cells.floorplan.core_cell), whose two
part cells, the resistor row and the switches (patap.blocks.r2r.cells.part), are drawn in the core's coordinates
and placed at its origin. Every fault edits the core or one of its parts in those coordinates, and finds its place
from the product's own floorplan (floorplan.plan: the row's ports "leg<i>.r0"/".r1" (each leg's heads) and
"rpm_ll"/"rpm_ur", the switches' drawn extent, the gate pins "d<i>"/"db<i>" on the switches' gate landings, the
ring's inner box; patap.blocks.r2r.cells.dac.plan for the DAC's top ring) and from the GDS itself (the shapes
there are). The MSB is bit bits - 1: its leg is the one whose top head is vin. Each fault checks that it lands
where it means to.

FAULTS lists each fault's record (faults.Fault): its edit, the step of the sign-off that catches it, how its copy is
signed off (to its first miss, or at one PVT point for a figure) and what that step must show.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import gdstk

from patap import spec
from patap.blocks.r2r.cells import dac as dac_plan
from patap.blocks.r2r.cells import floorplan as fp
from patap.blocks.r2r.cells import part
from patap.layout import layers as L
from patap.layout import rules as R
from patap.layout.geom import bbox, rect

from . import Fault, clean_drc, extracted, first_miss, only_at, stopped
from . import gds as G
from . import shapes as S

CUT_GAP = 0.10                            # "res-cut-spacing": the head's licon slot split with this gap (licon.2
                                          # asks 0.17)
SPACING_GAP = R.snap(R.MET1_SPACE / 2)    # "spacing": the stray met1 piece sits half of m1.2 (0.07) from a track
SPACING_HEIGHT = 0.35                     # ... a track wide and this tall: 0.091 um2, above m1.6 (0.083)
OPEN_GAP = 0.50                           # "open": the gap cut into the MSB leg's drop to its switches


@dataclass
class Core:
    """The drawn resistor core as the GDS holds it, tied to the product's floorplan."""
    lib: gdstk.Library
    top: gdstk.Cell          # the DAC's top cell
    core: gdstk.Cell         # the resistor core (its channel, drops, ring: its own shapes)
    row: gdstk.Cell          # the resistor row (ladder, R_ref, dummies)
    switches: gdstk.Cell     # the switch bands
    plan: fp.Plan
    msb: int

    def port(self, name: str):
        return self.plan.ladder.ports[name]

    def row_gap(self) -> tuple[float, float]:
        """(bottom, top) of the free band between the switches' drawn extent and the row's rpm."""
        return R.snap(bbox(self.plan.switches.polygons)[3]), self.port("rpm_ll").y


def core(lib: gdstk.Library, sizing: dict) -> Core:
    top = G.cell(lib, sizing["cell"])
    c = G.cell(lib, fp.core_cell(sizing))
    if all(ch is not c for ch in G.children(top)):
        raise ValueError(f"{top.name} does not place the resistor core {c.name}")
    row = G.cell(lib, part.cell_name(sizing, "row"))
    switches = G.cell(lib, part.cell_name(sizing, "switches"))
    for p in (row, switches):
        G.placed_at_origin(c, p)
    msb = sizing["bits"] - 1
    units = {u[0]: u for col in fp.columns(fp.lengths(sizing)) for u in col}
    if f"leg{msb}" not in units or units[f"leg{msb}"][2] != "vin":
        raise ValueError(f"the floorplan draws no leg{msb} from s{msb} to vin: {sorted(units)}")
    return Core(lib, top, c, row, switches, fp.plan(sizing), msb)


def _track(c: gdstk.Cell, x: float, y: float) -> gdstk.Polygon:
    """The met1 track of the cell `c` (its own shapes) through (x, y): the tallest met1 shape there."""
    found = S.on(c.polygons, L.MET1, at=(x, y))
    if not found:
        raise ValueError(f"{c.name}: no met1 track through ({x}, {y})")
    return max(found, key=lambda p: S.box(p)[3] - S.box(p)[1])


def _met1_near(k: Core, b: S.Box, reach: float) -> list[S.Box]:
    """Boxes of the core's met1 (its parts' too, flattened) within `reach` of the box b."""
    return [S.box(p) for p in G.flat(k.core, L.MET1) if S.gap(S.box(p), b) < reach - S.TOL]


def _msb_marker(k: Core) -> gdstk.Polygon:
    """The MSB leg's body (its 66/13 marker) in the row: the one marker of its column; it must run along y from
    above the leg's bottom head."""
    r0 = k.port(f"leg{k.msb}.r0")
    marker = S.one(S.on(k.row.polygons, L.POLY_RES_ID, where=lambda q: S.box(q)[0] < r0.x < S.box(q)[2]),
                   f"the body of leg{k.msb} at x = {r0.x}")
    x0, y0, x1, y1 = S.rectangle(marker)
    if y1 - y0 <= x1 - x0 or not r0.y < y0:
        raise ValueError(f"{k.row.name}: leg{k.msb}'s body {S.box(marker)} is not a vertical body above its bottom "
                         f"head at y = {r0.y}")
    return marker


def _msb_drop(k: Core) -> gdstk.Polygon:
    """The met1 drop from the MSB leg's bottom head (s<msb>) to its switches, where it crosses the row gap."""
    lo, hi = k.row_gap()
    return _track(k.core, k.port(f"leg{k.msb}.r0").x, (lo + hi) / 2)


def _riser(k: Core, bit: int) -> gdstk.Polygon:
    """The met1 riser from leg `bit`'s top head to its bus in the channel."""
    return _track(k.core, k.port(f"leg{bit}.r1").x, k.port("rpm_ur").y)


# ---- the resistor row -----------------------------------------------------------------------------------------
def leg_at_r(src_gds: Path, dst_gds: Path, sizing: dict) -> str:
    """The MSB leg (vin to s<msb>) redrawn at the series unit's length by a stretch: everything of its column above
    its body's middle (the top head: its slot, li, mcons and met1 landing) moves down by two_r - unit, the body's
    poly and marker shorten with it, and the core's met1 riser from that head to the vin bus lengthens down to the
    moved head. The bottom head and the drop to the switches stay: exactly the leg the product would draw at the
    unit's length, bottom-aligned in its column as every column is."""
    def edit(lib):
        k = core(lib, sizing)
        ls = fp.lengths(sizing)
        marker = _msb_marker(k)
        mx0, my0, mx1, my1 = S.box(marker)
        if abs(R.snap(my1 - my0) - ls.two_r) > S.TOL:
            raise ValueError(f"leg-at-r: leg{k.msb}'s marker is {R.snap(my1 - my0)} um long, the sizing's 2R is "
                             f"{ls.two_r}")
        d = R.snap(ls.two_r - ls.unit)
        ym = R.snap((my0 + my1) / 2)
        area = (mx0 - S.TOL, ym, mx1 + S.TOL, k.port("rpm_ur").y)     # the column above the middle, below the buses
        riser = S.box(_riser(k, k.msb))
        n_row = G.stretch(k.row, area, 0.0, -d)
        n_core = G.stretch(k.core, area, 0.0, -d)
        if n_core != 1:
            raise ValueError(f"leg-at-r: {n_core} shapes of {k.core.name} reach into leg{k.msb}'s column, not only "
                             f"its riser {riser}")
        new = S.box(_msb_marker(k))
        if abs(R.snap(new[3] - new[1]) - ls.unit) > S.TOL or new[1] != my0:
            raise ValueError(f"leg-at-r: the marker came out {new}, not {ls.unit} um from y = {my0}")
        return (f"leg{k.msb} in {k.row.name} stretched by -{d} um above y = {ym} ({n_row} shapes; body marker "
                f"{ls.two_r} -> {ls.unit} um) and its vin riser in {k.core.name} lengthened down with it")
    return G.edited_copy(src_gds, dst_gds, edit)


def res_cut_spacing(src_gds: Path, dst_gds: Path, sizing: dict) -> str:
    """The licon slot of the MSB leg's top head (vin) split in two CUT_GAP apart."""
    def edit(lib):
        k = core(lib, sizing)
        mx0, my0, mx1, my1 = S.box(_msb_marker(k))
        slot = S.one(S.on(k.row.polygons, L.LICON, within=(mx0, my1 - S.TOL, mx1, my1 + R.RES_HPO_HEAD)),
                     f"the top head slot of leg{k.msb}")
        before = S.rectangle(slot)
        a, b = G.replace(k.row, slot, S.split(slot, CUT_GAP))
        return (f"licon slot {before} of leg{k.msb}'s top head (in {k.row.name}) split into {S.box(a)} and "
                f"{S.box(b)}, {CUT_GAP} um apart (licon.2 asks {R.LICON_SPACE})")
    return G.edited_copy(src_gds, dst_gds, edit)


# ---- the switches -----------------------------------------------------------------------------------------------
def switch_half_width(src_gds: Path, dst_gds: Path, sizing: dict) -> str:
    """The MSB's vss switch (its gate db<msb>) at half width: its diffusion cut back from the right (its gate
    contact's side) to half its width, the licons left without their licon.5a/5c enclosure on it removed. The
    gate poly runs on to its contact over the field, as a gate's end does."""
    def edit(lib):
        k = core(lib, sizing)
        x0p, y0p, x1p, y1p, _ = k.plan.pins[f"db{k.msb}"]
        yc = (y0p + y1p) / 2
        diff = S.one(S.on(k.switches.polygons, L.DIFF, where=lambda q: S.box(q)[1] < yc < S.box(q)[3]
                          and S.box(q)[2] < x0p),
                     f"the diffusion of the switch gated by db{k.msb}")
        dx0, dy0, dx1, dy1 = S.rectangle(diff)
        w = sizing["devices"]["sw_gnd"]["w"]
        if abs(R.snap(dx1 - dx0) - w) > S.TOL:
            raise ValueError(f"switch-half-width: the diffusion {S.box(diff)} is {R.snap(dx1 - dx0)} um wide, the "
                             f"sizing's sw_gnd is {w}")
        half = R.snap(w / 2)
        if half < R.NFET_W_MIN - S.TOL:
            raise ValueError(f"switch-half-width: half of {w} is {half}, below nfet_01v8's {R.NFET_W_MIN}")
        edge = R.snap(dx0 + half)
        on_diff = S.on(k.switches.polygons, L.LICON, within=(dx0, dy0, dx1, dy1))
        off = [q for q in on_diff if S.box(q)[2] > edge - R.LICON_DIFF_ENC_END + S.TOL]
        if not [q for q in on_diff if all(q is not o for o in off)]:
            raise ValueError("switch-half-width: no licon would be left on the halved diffusion")
        G.replace(k.switches, diff, [S.resized(diff, x1=edge)])
        G.remove(k.switches, off)
        return (f"switch diffusion {(dx0, dy0, dx1, dy1)} of bit {k.msb}'s vss switch (gate db{k.msb}) in "
                f"{k.switches.name} cut to x1 = {edge} ({w} -> {half} um wide), {len(off)} licons off it removed")
    return G.edited_copy(src_gds, dst_gds, edit)


# ---- metal ------------------------------------------------------------------------------------------------------
def spacing(src_gds: Path, dst_gds: Path, sizing: dict) -> str:
    """A floating met1 piece half of m1.2 left of the MSB leg's drop to its switches, in the gap between the row
    and the switch bands."""
    def edit(lib):
        k = core(lib, sizing)
        lo, hi = k.row_gap()
        drop = S.box(_msb_drop(k))
        x1 = R.snap(drop[0] - SPACING_GAP)
        y0 = R.snap((lo + hi - SPACING_HEIGHT) / 2)
        piece = (R.snap(x1 - R.TRACK_WIDTH), y0, x1, R.snap(y0 + SPACING_HEIGHT))
        near = _met1_near(k, piece, R.MET1_SPACE)
        if not near or not all(S.touches(n, drop) for n in near):
            raise ValueError(f"spacing: the piece at {piece} would come near more than the drop {drop}: {near}")
        k.core.add(rect(*piece, L.MET1))
        return (f"met1 piece {piece} added in {k.core.name}, {SPACING_GAP} um left of leg{k.msb}'s drop "
                f"(m1.2 asks {R.MET1_SPACE})")
    return G.edited_copy(src_gds, dst_gds, edit)


def short(src_gds: Path, dst_gds: Path, sizing: dict) -> str:
    """A met1 bar from the MSB leg's riser (vin) to its neighbour's (leg msb-1, n<msb-1>) at the row's top edge."""
    def edit(lib):
        k = core(lib, sizing)
        a, b = S.box(_riser(k, k.msb - 1)), S.box(_riser(k, k.msb))
        y0 = k.port("rpm_ur").y
        bar = (R.snap((a[0] + a[2]) / 2), y0, R.snap((b[0] + b[2]) / 2), R.snap(y0 + R.TRACK_WIDTH))
        others = [n for n in _met1_near(k, bar, R.MET1_SPACE) if not (S.touches(n, a) or S.touches(n, b))]
        ends = ((a, bar[0]), (b, bar[2]))
        if others or not all(S.contains_point(t, x, y) for t, x in ends for y in (bar[1], bar[3])):
            raise ValueError(f"short: the bar {bar} must join the risers {a} and {b} and come near nothing else: "
                             f"{others}")
        k.core.add(rect(*bar, L.MET1))
        return (f"met1 bar {bar} added in {k.core.name}: leg{k.msb}'s riser (vin) joined to leg{k.msb - 1}'s "
                f"(n{k.msb - 1})")
    return G.edited_copy(src_gds, dst_gds, edit)


def open_(src_gds: Path, dst_gds: Path, sizing: dict) -> str:
    """A gap cut into the MSB leg's drop to its switches, in the gap between the row and the switch bands: the
    leg's bottom head floats, off its switches' node s<msb>."""
    def edit(lib):
        k = core(lib, sizing)
        lo, hi = k.row_gap()
        drop = _msb_drop(k)
        below, above = G.replace(k.core, drop, S.split(drop, OPEN_GAP, at=(lo + hi) / 2))
        hole = (S.box(below)[0], S.box(below)[3], S.box(below)[2], S.box(above)[1])
        bridged = [S.box(p) for p in G.flat(k.core, L.MET1) if S.overlaps(S.box(p), hole)]
        if bridged:
            raise ValueError(f"open: met1 {bridged} still crosses the gap {hole}")
        return f"a {OPEN_GAP} um gap {hole} cut into leg{k.msb}'s drop (s{k.msb}) in {k.core.name}"
    return G.edited_copy(src_gds, dst_gds, edit)


# ---- the guard ring ---------------------------------------------------------------------------------------------
RING_LAYERS = {"tap": L.TAP, "licon": L.LICON, "psdm": L.PSDM, "li": L.LI, "mcon": L.MCON}   # a ring but its met1


def _sides(inner: S.Box) -> list[S.Box]:
    """The four sides of a tap ring round the inner box (patap.layout.primitives.tap_ring draws them so)."""
    x0, y0, x1, y1 = inner
    t = R.TAP_RING_WIDTH
    return [(x0 - t, y0 - t, x1 + t, y0), (x0 - t, y1, x1 + t, y1 + t), (x0 - t, y0, x0, y1), (x1, y0, x1 + t, y1)]


def _strip_ring(c: gdstk.Cell, inner: S.Box) -> dict[str, int]:
    """The p+ ring of `c` round `inner` (and any tap bar it joins) stripped to its met1: every tap of c's own,
    with the licons, li, mcons and psdm on it. Refused unless the four sides are there and every tap is one of
    them or joins one."""
    taps = [S.box(q) for q in S.on(c.polygons, L.TAP)]
    sides = _sides(inner)
    missing = [side for side in sides if not any(S.inside(side, b) for b in taps)]
    loose = [b for b in taps if not any(S.touches(b, side) for side in sides)]
    if missing or loose:
        raise ValueError(f"no-ring: {c.name}'s ring round {inner} lacks the sides {missing}, or draws tap {loose} "
                         f"apart from it")
    covers = [S.grown(b, R.PSDM_ENC_TAP) for b in taps]
    return {name: G.remove(c, [q for q in c.polygons if S.layer_of(q) == layer
                               and any(S.inside(S.box(q), cover) for cover in covers)])
            for name, layer in RING_LAYERS.items()}


def no_ring(src_gds: Path, dst_gds: Path, sizing: dict) -> str:
    """Every p+ guard ring between the outside and the ladder's switches stripped to its met1 (its tap, licons,
    psdm, li and mcons removed; the met1 stays, the vss routing and the vss pin still end on it): the DAC's top
    ring (with any tap bar it joins), and the resistor core's own ring while the core draws one."""
    def edit(lib):
        k = core(lib, sizing)
        rings = [(k.top, dac_plan.plan(sizing).ring)]
        if S.on(k.core.polygons, L.TAP):
            rings.append((k.core, k.plan.ring))
        done = []
        for c, inner in rings:
            gone = _strip_ring(c, inner)
            done.append(f"{c.name} ({', '.join(f'{n} {name}' for name, n in gone.items())})")
        return "p+ guard rings stripped to their met1: " + "; ".join(done)
    return G.edited_copy(src_gds, dst_gds, edit)


def _major_carry(s: dict) -> str:
    """The carry into the MSB: 15->16 at 5 bits."""
    half = 2 ** (s["bits"] - 1)
    return f"{half - 1}->{half}"


def _leg_at_r(s: dict, points: tuple[str, ...]) -> bool:
    """LVS sees the leg's length (a property error), both DRC decks are clean, and the extracted netlist's DNL at the
    major carry misses the dnl_abs_max row at every point the copy ran; every step gave its result."""
    limit = spec.row("dnl_abs_max")["max"]
    return (s["lvs"]["property_errors"] and not s["lvs"]["match"] and clean_drc(s)
            and any(m.startswith("spec row dnl_abs_max: FAIL") for m in s["misses"])
            and only_at(s, points) and len(extracted(s)) == len(points)
            and all(abs(f["dnl_carries"][_major_carry(s)]) > limit for f in extracted(s))
            and not s["steps"])


LEG_AT_R_POINTS = ("tt/27",)

FAULTS = [
    # the MSB leg at the unit's length: the specification's "one 2R leg drawn at R", which must show in the
    # extracted DNL at the major carry
    Fault("r2r", "leg-at-r", leg_at_r,
          "LVS property error (the MSB leg's l), and the extracted netlist's DNL at the major carry misses at tt/27",
          stops=False, points=LEG_AT_R_POINTS, caught=lambda s: _leg_at_r(s, LEG_AT_R_POINTS)),
    # a licon slot of a ladder head split under licon.2: the KLayout deck sees it (Magic regenerates its own cuts)
    Fault("r2r", "res-cut-spacing", res_cut_spacing, "DRC: KLayout licon.2", stops=True,
          caught=lambda s: first_miss(s).startswith("KLayout DRC:") and "licon.2" in s["drc"]["klayout_rules"]
          and stopped(s["drc"]["magic_error"])),
    # the MSB's vss switch at half width: LVS property error, the layout clean
    Fault("r2r", "switch-half-width", switch_half_width, "LVS property error (the MSB vss switch's w)", stops=True,
          caught=lambda s: first_miss(s).startswith("LVS:") and s["lvs"]["property_errors"]
          and not s["lvs"]["match"] and clean_drc(s)),
    Fault("r2r", "spacing", spacing, "DRC: KLayout m1.2", stops=True,
          caught=lambda s: first_miss(s).startswith("KLayout DRC:") and "m1.2" in s["drc"]["klayout_rules"]
          and stopped(s["drc"]["magic_error"])),
    Fault("r2r", "short", short, "LVS: vin and the next leg's node are one net", stops=True,
          caught=lambda s: first_miss(s).startswith("LVS:") and clean_drc(s) and not s["lvs"]["unique_match"]),
    Fault("r2r", "open", open_, "LVS: the MSB leg's bottom head is off its switches' node", stops=True,
          caught=lambda s: first_miss(s).startswith("LVS:") and clean_drc(s) and not s["lvs"]["unique_match"]),
    Fault("r2r", "no-ring", no_ring, "patap's guard-ring layout check, before any tool runs", stops=True,
          caught=lambda s: first_miss(s).startswith("guard ring:") and not s["layout_checks"]["guard_ring"]["ok"]
          and stopped(s["drc"]["klayout_error"])),
]
