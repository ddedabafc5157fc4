"""Planted faults of the V-to-I cell: each one a minimal edit of a COPY of the signed-off GDS, after which the real
sign-off runs on the copy (`patap signoff vtoi --gds COPY`).

    def <fault>(src_gds, dst_gds, sizing) -> str     writes the edited copy, returns what it changed (one line)

The cell is a top cell (channel, p+ ring, pins, labels) over three part cells placed at its origin: the pfets
with their n-well and n+ ring (found as the part that draws nwell), the nfets with the guard strip (the part
that draws diffusion and no nwell) and R_vi's resistor row (the part that draws the poly resistor marker 66/13).
Which R_vi unit is active, and how long R_vi is, come from the sizing; which gate bar carries the net `gate`
from the product's floorplan (patap.blocks.vtoi.cells.floorplan.plan). Each fault checks that it lands where it
means to.

FAULTS lists each fault's record (faults.Fault): its edit, the step of the sign-off that catches it, how its copy is
signed off (to its first miss, or at one PVT point for a figure) and what that step must show.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import gdstk

from patap.layout import layers as L
from patap.layout import rules as R
from patap.layout.geom import rect

from . import Fault, clean_drc, extracted, first_miss, only_at, stopped
from . import gds as G
from . import shapes as S

CUT_GAP = 0.10          # "res-cut-spacing": the head's licon slot split with this gap (licon.2 asks 0.17)
END_CAP = 0.05          # "end-cap": poly beyond the diffusion at one gate's end (poly.8 asks 0.13)
BRIDGE_WIDTH = 0.10     # "poly-short": a poly sliver joining two gates of different nets (poly.1a asks 0.15)


@dataclass
class Parts:
    lib: gdstk.Library
    top: gdstk.Cell
    pmos: gdstk.Cell
    nmos: gdstk.Cell
    rvi: gdstk.Cell


def parts(lib: gdstk.Library, sizing: dict) -> Parts:
    top = G.cell(lib, sizing["cell"])
    pmos = G.child_with(top, L.NWELL)
    rvi = G.child_with(top, L.POLY_RES_ID)
    nmos = [c for c in G.children(top) if c is not pmos and c is not rvi and S.on(c.polygons, L.DIFF)]
    if len(nmos) != 1:
        raise ValueError(f"{top.name}: {len(nmos)} subcells draw nfets, not one")
    for c in (pmos, nmos[0], rvi):
        G.placed_at_origin(top, c)
    return Parts(lib, top, pmos, nmos[0], rvi)


def _markers(p: Parts) -> list[gdstk.Polygon]:
    """R_vi's units (their 66/13 body markers), bottom to top; each body must run along x."""
    found = sorted(S.on(p.rvi.polygons, L.POLY_RES_ID), key=lambda q: S.box(q)[1])
    for q in found:
        x0, y0, x1, y1 = S.rectangle(q)
        if x1 - x0 <= y1 - y0:
            raise ValueError(f"{p.rvi.name}: the resistor body at {S.box(q)} does not run along x")
    return found


def _first_active(p: Parts, sizing: dict) -> tuple[int, gdstk.Polygon]:
    n_end = sizing["devices"]["r_vi_dummy"]["m"] // 2
    markers = _markers(p)
    expected = len(sizing["devices"]["r_vi"]["instances"]) + 2 * n_end
    if len(markers) != expected:
        raise ValueError(f"{p.rvi.name}: {len(markers)} resistor bodies, the sizing has {expected}")
    return n_end, markers[n_end]


# ---- R_vi ---------------------------------------------------------------------------------------------------
def res_cut_spacing(src_gds: Path, dst_gds: Path, sizing: dict) -> str:
    """The licon slot of the first active R_vi unit's x head (r0, left) split in two CUT_GAP apart."""
    def edit(lib):
        p = parts(lib, sizing)
        i, marker = _first_active(p, sizing)
        mx0, my0, mx1, my1 = S.box(marker)
        slots = [q for q in S.on(p.rvi.polygons, L.LICON)
                 if my0 <= (S.box(q)[1] + S.box(q)[3]) / 2 <= my1 and S.box(q)[2] <= mx0 + S.TOL]
        slot = S.one(slots, f"the left head slot of R_vi unit {i}")
        before = S.rectangle(slot)
        a, b = G.replace(p.rvi, slot, S.split(slot, CUT_GAP))
        return (f"licon slot {before} of R_vi unit {i}'s x head (in {p.rvi.name}) split into {S.box(a)} and "
                f"{S.box(b)}, {CUT_GAP} um apart (licon.2 asks {R.LICON_SPACE})")
    return G.edited_copy(src_gds, dst_gds, edit)


def no_npc(src_gds: Path, dst_gds: Path, sizing: dict) -> str:
    """The npc over R_vi's row removed (the MOS gate contacts' npc, in the other parts, stays)."""
    def edit(lib):
        p = parts(lib, sizing)
        markers = [S.box(q) for q in _markers(p)]
        over = S.on(p.rvi.polygons, L.NPC, where=lambda q: any(S.overlaps(S.box(q), m) for m in markers))
        if not over:
            raise ValueError(f"no-npc: no npc over R_vi's bodies in {p.rvi.name}")
        boxes = [S.box(q) for q in over]
        G.remove(p.rvi, over)
        left = [S.box(q) for q in G.flat(p.top, L.NPC) if any(S.overlaps(S.box(q), m) for m in markers)]
        if left:
            raise ValueError(f"no-npc: npc {left} still covers R_vi")
        return f"npc {boxes} over R_vi's row removed from {p.rvi.name} (gate-contact npc untouched)"
    return G.edited_copy(src_gds, dst_gds, edit)


def res_half_length(src_gds: Path, dst_gds: Path, sizing: dict) -> str:
    """R_vi (the whole row, dummies too) redrawn at half its body length by a stretch: everything of the row
    right of the bodies' middle moves left by l - l/2 (the vss heads, their strap and the dummies' own straps),
    the shapes across the middle (poly, marker, rpm, psdm, npc, the dummies' straps) shorten with it, and the
    top cell's met1 drops from the vss heads to the ring move along. The x heads stay where they are: exactly
    the half-length row the product would draw (its resistor_row at l/2, placed by the full-length drawing)."""
    def edit(lib):
        p = parts(lib, sizing)
        markers = _markers(p)
        spans = {(S.box(q)[0], S.box(q)[2]) for q in markers}
        if len(spans) != 1:
            raise ValueError(f"res-half-length: R_vi's bodies do not share one x span: {sorted(spans)}")
        (x0, x1), = spans
        length = R.snap(x1 - x0)
        if abs(length - sizing["devices"]["r_vi"]["l"]) > S.TOL:
            raise ValueError(f"res-half-length: R_vi's marker is {length} um long, the sizing says "
                             f"{sizing['devices']['r_vi']['l']}")
        half = R.snap(length / 2)
        d = R.snap(length - half)
        xc = R.snap((x0 + x1) / 2)
        ex = S.extent(p.rvi.polygons)
        right = (xc + S.TOL, ex[1] - 1.0, ex[2] + 1.0, ex[3] + 1.0)
        heads = [S.box(q) for q in S.on(p.rvi.polygons, L.MET1, within=right)]
        # the top cell's met1 that lands on the row's right-hand met1 (the vss drops to the ring)
        drops = S.on(p.top.polygons, L.MET1, where=lambda q: S.box(q)[0] > xc and S.box(q)[2] <= ex[2] + S.TOL
                     and any(S.touches(S.box(q), h) for h in heads))
        n = G.stretch(p.rvi, right, -d)
        for q in drops:
            G.replace(p.top, q, [S.moved(q, -d)])
        new = {R.snap(S.box(q)[2] - S.box(q)[0]) for q in _markers(p)}
        if new != {half}:
            raise ValueError(f"res-half-length: the markers came out {sorted(new)} long, not {half}")
        return (f"R_vi's row in {p.rvi.name} stretched by -{d} um right of x = {xc} ({n} shapes; body marker "
                f"{length} -> {half} um) and {len(drops)} vss drop(s) of {p.top.name} moved with it")
    return G.edited_copy(src_gds, dst_gds, edit)


# ---- the pfets' n-well ring ------------------------------------------------------------------------------------
def no_nring(src_gds: Path, dst_gds: Path, sizing: dict) -> str:
    """The n+ tap ring of the pfets' n-well loses its tap, licons, nsdm and mcons; its li and met1 stay (the vdd
    column still ends on them), so nothing ties the well to vdd."""
    def edit(lib):
        p = parts(lib, sizing)
        taps = [S.box(q) for q in S.on(p.pmos.polygons, L.TAP)]
        if not taps:
            raise ValueError(f"no-nring: {p.pmos.name} draws no tap")

        def on_ring(q):
            return any(S.inside(S.box(q), t) for t in taps)
        own = p.pmos.polygons
        gone = {"tap": S.on(own, L.TAP), "nsdm": S.on(own, L.NSDM),
                "licon": S.on(own, L.LICON, where=on_ring), "mcon": S.on(own, L.MCON, where=on_ring)}
        for name, found in gone.items():
            if not found:
                raise ValueError(f"no-nring: the ring in {p.pmos.name} has no {name}")
            G.remove(p.pmos, found)
        return (f"n-well ring of {p.pmos.name} stripped to li and met1: removed "
                + ", ".join(f"{len(v)} {k}" for k, v in gone.items()))
    return G.edited_copy(src_gds, dst_gds, edit)


# ---- the nfets' gates -------------------------------------------------------------------------------------------
def _gates(c: gdstk.Cell) -> list[tuple[gdstk.Polygon, S.Box]]:
    """(poly finger, its diffusion) for every horizontal poly rectangle that crosses a diffusion rectangle of `c`
    from left to right."""
    diffs = [S.box(q) for q in S.on(c.polygons, L.DIFF) if S.is_rectangle(q)]
    out = []
    for q in S.on(c.polygons, L.POLY, where=S.is_rectangle):
        b = S.box(q)
        for d in diffs:
            if b[0] < d[0] and b[2] > d[2] and d[1] < b[1] and b[3] < d[3]:
                out.append((q, d))
    return sorted(out, key=lambda qd: (S.box(qd[0])[0], S.box(qd[0])[1]))


def end_cap(src_gds: Path, dst_gds: Path, sizing: dict) -> str:
    """The free end-cap (the right end, away from the gate bar) of the first nfet gate cut back to END_CAP beyond
    its diffusion."""
    def edit(lib):
        p = parts(lib, sizing)
        polys = [S.box(q) for q in S.on(p.nmos.polygons, L.POLY)]
        for q, d in _gates(p.nmos):
            b = S.box(q)
            end = (b[2], b[1], b[2], b[3])
            if any(S.touches(o, end) for o in polys if o != b):
                continue          # something joins this end: not a free end-cap
            cap = R.snap(b[2] - d[2])
            new, = G.replace(p.nmos, q, [S.resized(q, x1=R.snap(d[2] + END_CAP))])
            return (f"gate {b} in {p.nmos.name}: end-cap {cap} -> {END_CAP} um beyond its diffusion "
                    f"(now {S.box(new)}; poly.8 asks 0.13)")
        raise ValueError(f"end-cap: no gate with a free right end in {p.nmos.name}")
    return G.edited_copy(src_gds, dst_gds, edit)


def _gate_bars(sizing: dict) -> list[tuple[int, str, float]]:
    """(stack index, gate net, x of its gate column) for every nfet stack, left to right, from the product's
    floorplan (the nfets' part cell is drawn in the top cell's coordinates)."""
    from patap.blocks.vtoi.cells.floorplan import plan
    out = {}
    for key, port in plan(sizing).nmos.ports.items():
        index, _, what = key.partition(".")
        if what.startswith("g:"):
            out[int(index)] = (int(index), port.name, port.x)
    return [out[i] for i in sorted(out)]


def poly_short(src_gds: Path, dst_gds: Path, sizing: dict, net: str = "gate") -> str:
    """A poly bar from the free end of a finger of the stack left of the output nfet to the output nfet's gate bar:
    the labelled net `gate` joins that stack's gate net (d1, the OTA's load), so the extracted netlist has one
    node for both."""
    def edit(lib):
        p = parts(lib, sizing)
        bars = _gate_bars(sizing)
        pick = [(a, b) for a, b in zip(bars, bars[1:]) if b[1] == net and a[1] != net]
        if not pick:
            raise ValueError(f"poly-short: no stack gated by {net!r} has a neighbour on its left with another gate")
        (_, other, _), (_, _, x_bar) = pick[0]
        tall = [S.box(q) for q in S.on(p.nmos.polygons, L.POLY, where=S.is_rectangle)
                if S.box(q)[0] - S.TOL <= x_bar <= S.box(q)[2] + S.TOL
                and S.box(q)[3] - S.box(q)[1] > 2 * (S.box(q)[2] - S.box(q)[0])]
        if not tall:
            raise ValueError(f"poly-short: no vertical poly gate bar at x = {x_bar} in {p.nmos.name}")
        bar = max(tall, key=lambda b: b[3] - b[1])
        fingers = [S.box(q) for q, _ in _gates(p.nmos) if S.box(q)[2] < bar[0]]
        x_end = max(f[2] for f in fingers)

        def overlap(f):
            return min(f[3], bar[3]) - max(f[1], bar[1])
        finger = max((f for f in fingers if abs(f[2] - x_end) < S.TOL), key=overlap)
        if overlap(finger) < BRIDGE_WIDTH:
            raise ValueError(f"poly-short: the finger {finger} and the gate bar {bar} do not face each other")
        yc = (max(finger[1], bar[1]) + min(finger[3], bar[3])) / 2
        y0 = R.snap(yc - BRIDGE_WIDTH / 2)
        bridge = (finger[2], y0, bar[0], R.snap(y0 + BRIDGE_WIDTH))
        # besides the finger, the bar may touch only poly of the gate bar's own net (its bar and fingers)
        hit = [S.box(q) for q in G.flat(p.top, L.POLY) if S.touches(S.box(q), bridge)]
        stray = [h for h in hit if h != finger and not S.touches(h, bar)]
        if finger not in hit or bar not in hit or stray:
            raise ValueError(f"poly-short: the bar {bridge} would touch {hit}, not just {finger} and the poly of "
                             f"{bar}")
        near_diff = [S.box(q) for q in G.flat(p.top, L.DIFF) if S.gap(S.box(q), bridge) < R.POLY_DIFF_SPACE]
        if near_diff:
            raise ValueError(f"poly-short: the bar {bridge} comes within poly.4 of diffusion {near_diff}")
        p.nmos.add(rect(*bridge, L.POLY))
        return (f"poly bar {bridge} in {p.nmos.name} joins the gate finger {finger} (net {other}) to the gate "
                f"bar {bar} (net {net})")
    return G.edited_copy(src_gds, dst_gds, edit)


def _half_length(s: dict, points: tuple[str, ...]) -> bool:
    """LVS sees R_vi's length (a property error), both DRC decks are clean, and the extracted gain error is near
    +100 % (R_vi halved doubles the current; the finite loop gain keeps it under) at every point the copy ran."""
    return (s["lvs"]["property_errors"] and not s["lvs"]["match"] and clean_drc(s)
            and only_at(s, points) and len(extracted(s)) == len(points)
            and all(0.8 < f["gain_error"] < 1.0 for f in extracted(s)))


HALF_LENGTH_POINTS = ("tt/27",)

FAULTS = [
    # a licon of R_vi's head split under licon.2: the KLayout deck sees it (Magic regenerates its own cuts)
    Fault("vtoi", "res-cut-spacing", res_cut_spacing, "DRC: KLayout licon.2", stops=True,
          caught=lambda s: first_miss(s).startswith("KLayout DRC:") and "licon.2" in s["drc"]["klayout_rules"]
          and stopped(s["drc"]["magic_error"])),
    # npc removed over R_vi: the resistors vanish from extraction, LVS fails
    Fault("vtoi", "no-npc", no_npc, "LVS: R_vi's resistors vanish from extraction", stops=True,
          caught=lambda s: first_miss(s).startswith("LVS:") and not s["lvs"]["unique_match"] and clean_drc(s)),
    # R_vi at half length: an LVS property error, and the extracted gain nearly doubles
    Fault("vtoi", "res-half-length", res_half_length,
          "LVS property error (R_vi l), and the extracted gain error about +89 % at tt/27", stops=False,
          points=HALF_LENGTH_POINTS, caught=lambda s: _half_length(s, HALF_LENGTH_POINTS)),
    # the n-tap ring gone: patap's n-well ring check, before any tool runs
    Fault("vtoi", "no-nring", no_nring, "patap's n-well ring check, before any tool runs", stops=True,
          caught=lambda s: first_miss(s).startswith("nwell ring:") and not s["layout_checks"]["nwell_ring"]["ok"]
          and stopped(s["drc"]["klayout_error"])),
    # a gate's end-cap cut short: KLayout's deck passes it, Magic's poly.8 is the first miss
    Fault("vtoi", "end-cap", end_cap, "DRC: Magic poly.8 (the first miss; KLayout clean)", stops=True,
          caught=lambda s: first_miss(s).startswith("Magic DRC:") and "poly.8" in s["drc"]["magic_rules"]
          and s["drc"]["klayout"] == 0 and stopped(s["lvs"].get("error"))),
    # a poly sliver joining the nets gate and d1: KLayout's poly.1a is the first miss (LVS, after it, would find
    # the two nets one)
    Fault("vtoi", "poly-short", poly_short, "DRC: KLayout poly.1a (the first miss; the sliver joins gate and d1)",
          stops=True,
          caught=lambda s: first_miss(s).startswith("KLayout DRC:") and "poly.1a" in s["drc"]["klayout_rules"]
          and stopped(s["drc"]["magic_error"])),
]
