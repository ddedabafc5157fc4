"""Planted faults of the string DAC: each one a minimal edit of a COPY of the signed-off GDS, after which the real
sign-off runs on the copy (`patap signoff string --gds COPY`).

    def <fault>(src_gds, dst_gds, sizing) -> str     writes the edited copy, returns what it changed (one line)

The DAC's top cell (sizing["cell"]) places the core's two part cells, the resistor row and the tree
(patap.blocks.string.cells.part: string_core_b5_row, string_core_b5_tree), at its origin, so every fault edits
them in the top's coordinates; the top's own shapes are the channel, the pins and the one p+ ring. Every fault
finds its place from the product's own floorplan (patap.blocks.string.cells.floorplan.plan: the grid g(i), tap k's
vertical met1 track on g(2k) from its strap in the row down through the tree, the row's ports "seg<k>.r0"/".r1"
(each segment's heads) and "rpm_ll", the gate nets' met2 columns under their pins "d<i>"/"db<i>";
patap.blocks.string.cells.dac.plan for the DAC's ring) and from the GDS itself (the shapes there are). Each
fault checks that it lands where it means to.

The taps the faults touch are TAP (16) and its neighbour TAP - 1 (15): the major carry 15->16, in the middle of
the row. Between the row's rpm and the tree's first row (N0) lies a band that only the taps' tracks cross (the
"row gap"): the met1 faults of the taps go there.

FAULTS lists each fault's record (faults.Fault): its edit, the step of the sign-off that catches it, how its copy is
signed off (to its first miss, or at one PVT point for a figure) and what that step must show. All stop at their
first miss but "tg-pfet-missing", whose extracted figures were measured to miss at tt/27 (see its edit): it runs
there, as the other blocks' figure faults do.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import gdstk

from patap import spec
from patap.blocks.string.cells import dac as dac_plan
from patap.blocks.string.cells import floorplan as fp
from patap.blocks.string.cells import part
from patap.layout import layers as L
from patap.layout import rules as R
from patap.layout.geom import rect

from . import Fault, clean_drc, extracted, first_miss, only_at, stopped
from . import gds as G
from . import shapes as S
from .r2r import _strip_ring

TAP = 16                                  # the tap the met1 faults touch (the major carry's upper tap) ...
NEIGHBOUR = TAP - 1                       # ... and the one "taps-shorted" joins it to
SEGMENT = TAP - 1                         # "res-cut-spacing": seg15's top head (tap 16) has its slot split
CUT_GAP = 0.10                            # "res-cut-spacing": the head's licon slot split with this gap (licon.2
                                          # asks 0.17)
SPACING_GAP = R.snap(R.MET1_SPACE / 2)    # "spacing": the stray met1 piece sits half of m1.2 (0.07) from a track
SPACING_HEIGHT = 0.35                     # ... a track wide and this tall: 0.091 um2, above m1.6 (0.083)
OPEN_GAP = 0.50                           # "open": the gap cut into tap 16's track in the row gap
PFET_PAIR = NEIGHBOUR // 2                # "tg-pfet-missing": level 0's pair 7 (taps 14 and 15, output l0_7) ...
PFET_TAP = NEIGHBOUR                      # ... its pfet that passes tap 15 (gate db0) loses its gate finger


@dataclass
class Dac:
    """The drawn string DAC as the GDS holds it, tied to the product's floorplan."""
    lib: gdstk.Library
    top: gdstk.Cell          # the DAC's top cell (channel, pins, the p+ ring)
    row: gdstk.Cell          # the resistor row (segments, dummies, straps)
    tree: gdstk.Cell         # the tree (pass pairs, buses, strip, n-well, copy, every track)
    plan: fp.Plan

    def port(self, name: str):
        return self.plan.row.ports[name]

    def g(self, i: int) -> float:
        return self.plan.grid[i]

    def row_gap(self) -> tuple[float, float]:
        """(bottom, top) of the band between the tree's drawn rows (its highest poly: N0's upper bus and its
        contacts) and the row's rpm."""
        top_poly = max(S.box(q)[3] for q in S.on(self.tree.polygons, L.POLY))
        lo, hi = R.snap(top_poly), self.port("rpm_ll").y
        if not lo < hi:
            raise ValueError(f"the tree's poly reaches y = {lo}, into the row's rpm at y = {hi}")
        return lo, hi

    def tap_track(self, k: int) -> gdstk.Polygon:
        """Tap k's vertical met1 track (the tree's own shape on g(2k)) where it crosses the row gap; it must run
        from the row's heads down into the tree."""
        lo, hi = self.row_gap()
        x = self.g(2 * k)
        track = _track(self.tree, x, (lo + hi) / 2)
        x0, y0, x1, y1 = S.rectangle(track)
        if not (y0 < lo and y1 > hi and abs((x0 + x1) / 2 - x) < S.TOL):
            raise ValueError(f"{self.tree.name}: the met1 {S.box(track)} on g({2 * k}) = {x} is not tap {k}'s "
                             f"track from the row down through the row gap {(lo, hi)}")
        return track


def dac(lib: gdstk.Library, sizing: dict) -> Dac:
    top = G.cell(lib, sizing["cell"])
    row = G.cell(lib, part.cell_name(sizing, "row"))
    tree = G.cell(lib, part.cell_name(sizing, "tree"))
    for c in (row, tree):
        G.placed_at_origin(top, c)
    if sizing["n_segments"] != 2 ** sizing["bits"] or not 0 < NEIGHBOUR < TAP < sizing["n_segments"]:
        raise ValueError(f"the faults touch taps {NEIGHBOUR} and {TAP} of a string of {sizing['n_segments']}")
    return Dac(lib, top, row, tree, fp.plan(sizing))


def _track(c: gdstk.Cell, x: float, y: float) -> gdstk.Polygon:
    """The met1 track of the cell `c` (its own shapes) through (x, y): the tallest met1 shape there."""
    found = S.on(c.polygons, L.MET1, at=(x, y))
    if not found:
        raise ValueError(f"{c.name}: no met1 track through ({x}, {y})")
    return max(found, key=lambda p: S.box(p)[3] - S.box(p)[1])


def _near(d: Dac, layer: S.Layer, b: S.Box, reach: float) -> list[S.Box]:
    """Boxes of the DAC's shapes on `layer` (flattened) within `reach` of the box b."""
    return [S.box(p) for p in G.flat(d.top, layer) if S.gap(S.box(p), b) < reach - S.TOL]


# ---- the resistor row -----------------------------------------------------------------------------------------
def res_cut_spacing(src_gds: Path, dst_gds: Path, sizing: dict) -> str:
    """The licon slot of seg15's top head (tap 16) split in two CUT_GAP apart."""
    def edit(lib):
        d = dac(lib, sizing)
        head = d.port(f"seg{SEGMENT}.r1")
        marker = S.one(S.on(d.row.polygons, L.POLY_RES_ID, where=lambda q: S.box(q)[0] < head.x < S.box(q)[2]),
                       f"the body of seg{SEGMENT} at x = {head.x}")
        mx0, my0, mx1, my1 = S.rectangle(marker)
        if not (my1 - my0 > mx1 - mx0 and my1 < head.y):
            raise ValueError(f"{d.row.name}: seg{SEGMENT}'s body {S.box(marker)} is not a vertical body below its "
                             f"top head at y = {head.y}")
        slot = S.one(S.on(d.row.polygons, L.LICON, within=(mx0, my1 - S.TOL, mx1, my1 + R.RES_HPO_HEAD)),
                     f"the top head slot of seg{SEGMENT}")
        before = S.rectangle(slot)
        a, b = G.replace(d.row, slot, S.split(slot, CUT_GAP))
        return (f"licon slot {before} of seg{SEGMENT}'s top head (tap {TAP}, in {d.row.name}) split into "
                f"{S.box(a)} and {S.box(b)}, {CUT_GAP} um apart (licon.2 asks {R.LICON_SPACE})")
    return G.edited_copy(src_gds, dst_gds, edit)


# ---- the taps' tracks -----------------------------------------------------------------------------------------
def taps_shorted(src_gds: Path, dst_gds: Path, sizing: dict) -> str:
    """A met1 bar from tap 15's track to tap 16's across the row gap: t15 and t16 one net, seg15 shorted."""
    def edit(lib):
        d = dac(lib, sizing)
        lo, hi = d.row_gap()
        a, b = S.box(d.tap_track(NEIGHBOUR)), S.box(d.tap_track(TAP))
        y0 = R.snap((lo + hi - R.TRACK_WIDTH) / 2)
        bar = (R.snap((a[0] + a[2]) / 2), y0, R.snap((b[0] + b[2]) / 2), R.snap(y0 + R.TRACK_WIDTH))
        others = [n for n in _near(d, L.MET1, bar, R.MET1_SPACE) if not (S.touches(n, a) or S.touches(n, b))]
        ends = ((a, bar[0]), (b, bar[2]))
        if others or not all(S.contains_point(t, x, y) for t, x in ends for y in (bar[1], bar[3])):
            raise ValueError(f"taps-shorted: the bar {bar} must join the tracks {a} and {b} and come near nothing "
                             f"else: {others}")
        d.tree.add(rect(*bar, L.MET1))
        return (f"met1 bar {bar} added in {d.tree.name} across the row gap: tap {NEIGHBOUR}'s track (t{NEIGHBOUR}) "
                f"joined to tap {TAP}'s (t{TAP})")
    return G.edited_copy(src_gds, dst_gds, edit)


def spacing(src_gds: Path, dst_gds: Path, sizing: dict) -> str:
    """A floating met1 piece half of m1.2 left of tap 16's track, in the row gap."""
    def edit(lib):
        d = dac(lib, sizing)
        lo, hi = d.row_gap()
        track = S.box(d.tap_track(TAP))
        x1 = R.snap(track[0] - SPACING_GAP)
        y0 = R.snap((lo + hi - SPACING_HEIGHT) / 2)
        piece = (R.snap(x1 - R.TRACK_WIDTH), y0, x1, R.snap(y0 + SPACING_HEIGHT))
        near = _near(d, L.MET1, piece, R.MET1_SPACE)
        if not near or not all(S.touches(n, track) for n in near):
            raise ValueError(f"spacing: the piece at {piece} would come near more than the track {track}: {near}")
        d.tree.add(rect(*piece, L.MET1))
        return (f"met1 piece {piece} added in {d.tree.name}, {SPACING_GAP} um left of tap {TAP}'s track "
                f"(m1.2 asks {R.MET1_SPACE})")
    return G.edited_copy(src_gds, dst_gds, edit)


def open_(src_gds: Path, dst_gds: Path, sizing: dict) -> str:
    """A gap cut into tap 16's track in the row gap: the tree's inputs of t16 lose the string's tap."""
    def edit(lib):
        d = dac(lib, sizing)
        lo, hi = d.row_gap()
        track = d.tap_track(TAP)
        below, above = G.replace(d.tree, track, S.split(track, OPEN_GAP, at=(lo + hi) / 2))
        hole = (S.box(below)[0], S.box(below)[3], S.box(below)[2], S.box(above)[1])
        bridged = [S.box(p) for p in G.flat(d.top, L.MET1) if S.overlaps(S.box(p), hole)]
        if bridged:
            raise ValueError(f"open: met1 {bridged} still crosses the gap {hole}")
        return f"a {OPEN_GAP} um gap {hole} cut into tap {TAP}'s track (t{TAP}) in {d.tree.name}"
    return G.edited_copy(src_gds, dst_gds, edit)


# ---- the tree ---------------------------------------------------------------------------------------------------
def _gate_column(d: Dac, net: str) -> S.Box:
    """The met2 column of a gate net (d<i>, db<i>) of the tree, through its pin."""
    x0, y0, x1, y1, layer = d.plan.pins[net]
    if layer != "met2":
        raise ValueError(f"{net}'s pin is on {layer}, not on its met2 column")
    found = S.on(d.tree.polygons, L.MET2, at=((x0 + x1) / 2, (y0 + y1) / 2))
    if not found:
        raise ValueError(f"{d.tree.name}: no met2 column of {net} under its pin {(x0, y0, x1, y1)}")
    return S.box(max(found, key=lambda p: S.box(p)[3] - S.box(p)[1]))


def short(src_gds: Path, dst_gds: Path, sizing: dict) -> str:
    """A met2 bar from d0's met2 column to db0's, halfway between their pins and db0's upper stub: the level-0 gate
    nets one."""
    def edit(lib):
        d = dac(lib, sizing)
        a, b = _gate_column(d, "d0"), _gate_column(d, "db0")
        if not a[2] < b[0]:
            raise ValueError(f"short: d0's column {a} is not left of db0's {b}")
        pin_top = max(d.plan.pins[n][3] for n in ("d0", "db0"))
        yc = R.snap((pin_top + min(a[3], b[3])) / 2)
        bar = (R.snap((a[0] + a[2]) / 2), R.snap(yc - R.TRACK_WIDTH / 2), R.snap((b[0] + b[2]) / 2),
               R.snap(yc + R.TRACK_WIDTH / 2))
        others = [n for n in _near(d, L.MET2, bar, R.MET2_SPACE) if not (S.touches(n, a) or S.touches(n, b))]
        ends = ((a, bar[0]), (b, bar[2]))
        if others or not all(S.contains_point(t, x, y) for t, x in ends for y in (bar[1], bar[3])):
            raise ValueError(f"short: the bar {bar} must join the columns {a} and {b} and come near nothing else: "
                             f"{others}")
        d.tree.add(rect(*bar, L.MET2))
        return f"met2 bar {bar} added in {d.tree.name}: d0's gate column joined to db0's"
    return G.edited_copy(src_gds, dst_gds, edit)


def tg_pfet_missing(src_gds: Path, dst_gds: Path, sizing: dict) -> str:
    """The gate finger of one pfet of level 0 removed: in P0 (the lowest pfet row), pair 7's pfet that passes tap 15
    to the pair's output l0_7 (gate db0) loses its whole poly finger (from the db0 bus down across its diffusion to
    its end-cap; the bus stays). The device vanishes, and its p+ diffusion, ungated, is one conductor from the
    tap-15 stripe to the output stripe: t15 and l0_7 are one net. The pair's nfets and its other pfet stay.

    What the sign-off shows (measured at tt/27, `--points tt/27`): LVS misses first (62 pfets against the
    schematic's 63; t15 and l0_7 one net); both DRC decks are clean. On the extracted netlist (both loads, at VDD/2
    and on the tap's input) the code this pfet serves, 15, is right (INL -0.03 LSB): l0_7 is tied to t15 itself.
    What fails are its neighbours: for every even code the pair's other gate (tap 14's, on when d0 = 0) joins t14 to
    t15 through its on-resistance, so seg14 is shunted; code 14 reads l0_7 = t15 (INL +0.28 LSB) and every even
    code from 16 to 30 lies 0.67 to 0.69 LSB low. DNL alternates -0.66/+0.67 LSB from code 15 up (|DNL| 0.668 LSB,
    DNL 15->16 -0.665 LSB), above the dnl_abs_max row's 0.5; |INL| 0.694 LSB stays inside the inl_abs_max row's 1.0
    and the output stays monotonic. The spec row's miss is read on the extracted Monte Carlo there (|DNL| 0.736 LSB
    over its 8 samples). The clean layout at tt/27: |DNL| 0.030, |INL| 0.039 LSB (Monte Carlo 0.069)."""
    def edit(lib):
        d = dac(lib, sizing)
        x_tap, x_out = d.g(2 * PFET_TAP), d.g(4 * PFET_PAIR + 1)
        y_p0 = S.box(d.tap_track(PFET_TAP))[1]        # tap 15's track ends on its lowest stripe: P0's
        diff = S.one(S.on(d.tree.polygons, L.DIFF, at=(x_tap, y_p0)), f"the P0 diffusion under tap {PFET_TAP}")
        dx0, dy0, dx1, dy1 = S.rectangle(diff)
        well = [S.box(q) for q in S.on(d.tree.polygons, L.NWELL)]
        implant = [S.box(q) for q in S.on(d.tree.polygons, L.PSDM)]
        if not (any(S.inside((dx0, dy0, dx1, dy1), w) for w in well)
                and any(S.inside((dx0, dy0, dx1, dy1), p) for p in implant)):
            raise ValueError(f"tg-pfet-missing: the diffusion {S.box(diff)} under tap {PFET_TAP} is no pfet's (not "
                             f"in the n-well under psdm)")
        if not dx0 < x_out < x_tap < dx1:
            raise ValueError(f"tg-pfet-missing: the diffusion {S.box(diff)} does not hold l0_{PFET_PAIR}'s stripe "
                             f"(x = {x_out}) and tap {PFET_TAP}'s (x = {x_tap})")
        over = S.on(d.tree.polygons, L.POLY, where=lambda q: S.overlaps(S.box(q), (dx0, dy0, dx1, dy1)))
        finger = S.one([q for q in over if x_out < S.box(q)[0] and S.box(q)[2] < x_tap],
                       f"the gate between l0_{PFET_PAIR}'s stripe and tap {PFET_TAP}'s")
        fx0, fy0, fx1, fy1 = S.rectangle(finger)
        if not (fy0 < dy0 and dy1 < fy1 and abs(R.snap(fx1 - fx0) - sizing["devices"]["tg_p"]["l"]) < S.TOL):
            raise ValueError(f"tg-pfet-missing: the poly {S.box(finger)} is not a gate of l = "
                             f"{sizing['devices']['tg_p']['l']} across the diffusion {S.box(diff)}")
        G.remove(d.tree, [finger])
        left = [S.box(q) for q in G.flat(d.top, L.POLY) if S.overlaps(S.box(q), (fx0, dy0, fx1, dy1))]
        if left:
            raise ValueError(f"tg-pfet-missing: poly {left} still gates the diffusion where the finger was")
        return (f"gate finger {(fx0, fy0, fx1, fy1)} of the P0 pfet passing tap {PFET_TAP} to l0_{PFET_PAIR} (gate "
                f"db0) removed from {d.tree.name}: its diffusion {S.box(diff)} joins t{PFET_TAP} and "
                f"l0_{PFET_PAIR}")
    return G.edited_copy(src_gds, dst_gds, edit)


# ---- the guard ring ---------------------------------------------------------------------------------------------
def no_ring(src_gds: Path, dst_gds: Path, sizing: dict) -> str:
    """The DAC's one p+ guard ring (the top's) stripped to its met1: its tap, licons, psdm, li and mcons removed;
    the met1 stays (the vss pin and the vss routing still end on it). The tree's p+ strip, which joins the ring's
    left side, stays."""
    def edit(lib):
        d = dac(lib, sizing)
        gone = _strip_ring(d.top, dac_plan.plan(sizing).ring)
        return (f"p+ guard ring of {d.top.name} stripped to its met1: "
                f"{', '.join(f'{n} {name}' for name, n in gone.items())} removed")
    return G.edited_copy(src_gds, dst_gds, edit)


def _major_carry(s: dict) -> str:
    """The carry into the MSB: 15->16 at 5 bits."""
    half = 2 ** (s["bits"] - 1)
    return f"{half - 1}->{half}"


def _tg_pfet_missing(s: dict, points: tuple[str, ...]) -> bool:
    """LVS misses first (not a unique match: a pfet vanished, two nets one), both DRC decks are clean, the
    dnl_abs_max row misses, and at every point the copy ran (and only there) the extracted netlist's |DNL| and its
    DNL at the major carry (15->16, which the fault's shunt of seg14 moves) exceed that row; every step gave its
    result."""
    limit = spec.row("dnl_abs_max")["max"]
    return (first_miss(s).startswith("LVS:") and not s["lvs"]["unique_match"] and not s["lvs"]["match"]
            and clean_drc(s) and any(m.startswith("spec row dnl_abs_max: FAIL") for m in s["misses"])
            and only_at(s, points) and len(extracted(s)) == len(points)
            and all(f["dnl_abs_max"] > limit and abs(f["dnl_carries"][_major_carry(s)]) > limit
                    for f in extracted(s))
            and not s["steps"])


TG_PFET_POINTS = ("tt/27",)

FAULTS = [
    # the specification's "two string taps shorted in layout": a met1 bar joins taps 15 and 16, LVS sees one net
    Fault("string", "taps-shorted", taps_shorted, "LVS: taps 15 and 16 are one net", stops=True,
          caught=lambda s: first_miss(s).startswith("LVS:") and clean_drc(s) and not s["lvs"]["unique_match"]),
    # the specification's "a cut spacing at res_high_po": a head's licon slot split under licon.2 (the KLayout
    # deck sees it; Magic regenerates its own cuts)
    Fault("string", "res-cut-spacing", res_cut_spacing, "DRC: KLayout licon.2 (its one error)", stops=True,
          caught=lambda s: first_miss(s).startswith("KLayout DRC:") and s["drc"]["klayout_rules"] == {"licon.2": 1}
          and stopped(s["drc"]["magic_error"])),
    # one transmission gate with its pfet missing (its gate finger removed): LVS misses first, and the extracted
    # figures miss at tt/27 (|DNL| 0.67 LSB: the neighbouring even codes, not the code the pfet serves)
    Fault("string", "tg-pfet-missing", tg_pfet_missing,
          "LVS: a level-0 pfet vanishes (t15 and l0_7 one net), and the extracted netlist's DNL (0.67 LSB, at the "
          "major carry too) misses at tt/27", stops=False, points=TG_PFET_POINTS,
          caught=lambda s: _tg_pfet_missing(s, TG_PFET_POINTS)),
    # a stray met1 piece 0.07 from tap 16's track: m1.2, and m1.x besides (the piece touches no contact or via:
    # the full deck's floating_met group)
    Fault("string", "spacing", spacing, "DRC: KLayout m1.2 (and m1.x: the stray piece floats)", stops=True,
          caught=lambda s: first_miss(s).startswith("KLayout DRC:")
          and s["drc"]["klayout_rules"] == {"m1.2": 1, "m1.x": 1} and stopped(s["drc"]["magic_error"])),
    Fault("string", "short", short, "LVS: d0 and db0 are one net", stops=True,
          caught=lambda s: first_miss(s).startswith("LVS:") and clean_drc(s) and not s["lvs"]["unique_match"]),
    Fault("string", "open", open_, "LVS: the tree's t16 inputs are off the string's tap 16", stops=True,
          caught=lambda s: first_miss(s).startswith("LVS:") and clean_drc(s) and not s["lvs"]["unique_match"]),
    Fault("string", "no-ring", no_ring, "patap's guard-ring layout check, before any tool runs", stops=True,
          caught=lambda s: first_miss(s).startswith("guard ring:") and not s["layout_checks"]["guard_ring"]["ok"]
          and stopped(s["drc"]["klayout_error"])),
]
