"""Planted faults of the cs DAC: each one a minimal edit of a COPY of the signed-off GDS, after which the real
sign-off runs on the copy (`patap signoff cs --bits 5 --gds COPY`).

    def <fault>(src_gds, dst_gds, sizing) -> str     writes the edited copy, returns what it changed (one line)

Where the edit goes is found from the product's own floorplan (patap.blocks.cs.cells.floorplan: unit_frame for
the strips and track columns inside a slot, unit_names for which slot serves which bit) and from the GDS itself
(the array cell's slot references, the shapes there are). Each fault checks that it lands where it means to: the
met1 faults that they touch, or keep clear of, exactly the shapes they must.

FAULTS lists each fault's record (faults.Fault): its edit, the step of the sign-off that catches it, how its copy is
signed off (to its first miss, or at one PVT point for a figure) and what that step must show.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import gdstk

from patap import spec
from patap.blocks.cs.cells.floorplan import UnitFrame, unit_frame, unit_names
from patap.layout import layers as L
from patap.layout import rules as R
from patap.layout.geom import rect

from . import Fault, clean_drc, extracted, first_miss, only_at, stopped
from . import gds as G
from . import shapes as S

SPACING_GAP = R.snap(R.MET1_SPACE / 2)   # "spacing": the stray met1 piece sits half of m1.2 (0.07) from a track
SPACING_HEIGHT = 0.35                     # ... a track wide and this tall: 0.091 um2, above m1.6 (0.083)
OPEN_GAP = 0.50                           # "open": the gap cut into the gate track
HALF_STEP = 0.10                          # "missize": the halved cs diffusion widens again this far above its
                                          # gate (poly.4 asks 0.075 from the cs poly to the cascode's diffusion)


@dataclass
class Slot:
    index: int
    name: str
    kind: str
    bit: int | None
    ref: gdstk.Reference

    @property
    def x(self) -> float:
        return R.snap(self.ref.origin[0])


@dataclass
class Row:
    """The drawn row of the DAC as the GDS holds it, tied to the product's floorplan."""
    lib: gdstk.Library
    top: gdstk.Cell
    array: gdstk.Cell
    slots: list[Slot]
    frame: UnitFrame
    msb: int

    def msb_slots(self) -> list[Slot]:
        return [s for s in self.slots if s.bit == self.msb and s.kind == "active"]

    def col(self, slot: Slot, column: str) -> float:
        return R.snap(slot.x + self.frame.col[column])


def row(lib: gdstk.Library, sizing: dict) -> Row:
    """The top cell, the array cell (the top's subcell that places the slots) and its slots, left to right."""
    top = G.cell(lib, sizing["cell"])
    names = unit_names(sizing)
    arrays = [c for c in G.children(top) if len(c.references) == len(names)]
    if len(arrays) != 1:
        raise ValueError(f"{top.name}: no single subcell places the {len(names)} slots of the row")
    array = arrays[0]
    G.placed_at_origin(top, array)
    refs = sorted(array.references, key=lambda r: r.origin[0])
    for r in refs:
        if abs(r.origin[1]) > S.TOL or r.rotation or r.x_reflection or r.repetition.size > 1:
            raise ValueError(f"{array.name}: slot {r.cell.name} at {r.origin} is not a plain placement on y = 0")
    slots = [Slot(i, n["name"], n["kind"], n["bit"], r) for i, (n, r) in enumerate(zip(names, refs))]
    active = {s.ref.cell.name for s in slots if s.kind == "active"}
    if len(active) != 1:
        raise ValueError(f"{array.name}: the active slots place {len(active)} different cells: {sorted(active)}")
    return Row(lib, top, array, slots, unit_frame(sizing["devices"]), sizing["bits"] - 1)


def _track(r: Row, x: float, y: float) -> gdstk.Polygon:
    """The met1 track of the array cell through (x, y): the tallest met1 shape there."""
    found = S.on(r.array.polygons, L.MET1, at=(x, y))
    if not found:
        raise ValueError(f"{r.array.name}: no met1 track through ({x}, {y})")
    return max(found, key=lambda p: S.box(p)[3] - S.box(p)[1])


def _output_track(r: Row, s: Slot, column: str) -> S.Box:
    """The box of slot s's met1 track in `column` (R0 iout, R2 ioutn), found where it leaves the switch strip."""
    return S.box(_track(r, r.col(s, column), r.frame.y["b_top"] + R.TRACK_WIDTH / 2))


def _met1_near(r: Row, b: S.Box, reach: float) -> list[S.Box]:
    """Boxes of the row's met1 (the slots' too, flattened) within `reach` of the box b."""
    return [S.box(p) for p in G.flat(r.array, L.MET1) if S.gap(S.box(p), b) < reach - S.TOL]


def _first_msb(r: Row) -> Slot:
    found = r.msb_slots()
    if not found:
        raise ValueError(f"no active slot of bit {r.msb} in the row")
    return found[0]


# ---- the faults -----------------------------------------------------------------------------------------------
def spacing(src_gds: Path, dst_gds: Path, sizing: dict) -> str:
    """A floating met1 piece half of m1.2 right of the first MSB unit's iout track, above the switch strip."""
    def edit(lib):
        r = row(lib, sizing)
        s = _first_msb(r)
        y0 = r.frame.y["b_top"]
        track = _output_track(r, s, "R0")
        x0 = R.snap(track[2] + SPACING_GAP)
        piece = (x0, y0, R.snap(x0 + R.TRACK_WIDTH), R.snap(y0 + SPACING_HEIGHT))
        near = _met1_near(r, piece, R.MET1_SPACE)
        if not all(S.touches(n, track) for n in near):
            raise ValueError(f"spacing: the piece at {piece} would come near more than the iout track: {near}")
        r.array.add(rect(*piece, L.MET1))
        return (f"met1 piece {piece} added in {r.array.name}, {SPACING_GAP} um right of the iout track of "
                f"{s.name} (m1.2 asks {R.MET1_SPACE})")
    return G.edited_copy(src_gds, dst_gds, edit)


def short(src_gds: Path, dst_gds: Path, sizing: dict) -> str:
    """A met1 bar from the first MSB unit's iout track (column R0) to its ioutn track (R2), above the switches."""
    def edit(lib):
        r = row(lib, sizing)
        s = _first_msb(r)
        y0 = r.frame.y["b_top"]
        a, b = _output_track(r, s, "R0"), _output_track(r, s, "R2")
        bar = (r.col(s, "R0"), y0, r.col(s, "R2"), R.snap(y0 + R.TRACK_WIDTH))
        others = [n for n in _met1_near(r, bar, R.MET1_SPACE) if not (S.touches(n, a) or S.touches(n, b))]
        if others:
            raise ValueError(f"short: the bar {bar} would come near more than the two output tracks: {others}")
        r.array.add(rect(*bar, L.MET1))
        return f"met1 bar {bar} added in {r.array.name}: iout track joined to ioutn track of {s.name}"
    return G.edited_copy(src_gds, dst_gds, edit)


def open_(src_gds: Path, dst_gds: Path, sizing: dict) -> str:
    """A gap cut into the gate track (d) of the first MSB unit's swp switch: its gate floats."""
    def edit(lib):
        r = row(lib, sizing)
        s = _first_msb(r)
        x = r.col(s, "L1")
        track = _track(r, x, r.frame.y["b_top"] + R.TRACK_WIDTH)
        below, above = G.replace(r.array, track, S.split(track, OPEN_GAP))
        hole = (S.box(below)[0], S.box(below)[3], S.box(below)[2], S.box(above)[1])
        bridged = [S.box(p) for p in G.flat(r.array, L.MET1) if S.overlaps(S.box(p), hole)]
        if bridged:
            raise ValueError(f"open: met1 {bridged} still crosses the gap {hole}")
        return f"a {OPEN_GAP} um gap {hole} cut into the d{r.msb} gate track of {s.name} in {r.array.name}"
    return G.edited_copy(src_gds, dst_gds, edit)


RING_LAYERS = (L.TAP, L.LICON, L.PSDM, L.LI, L.MCON)   # all of the guard ring but its met1


def no_ring(src_gds: Path, dst_gds: Path, sizing: dict) -> str:
    """The guard ring's tap, licons and psdm removed (its li and mcons with them, as the product's fault drew
    it); its met1 stays: the vss routing and the vss pin still end on it."""
    def edit(lib):
        top = G.cell(lib, sizing["cell"])
        if not S.on(top.polygons, L.TAP) or not S.on(top.polygons, L.MET1):
            raise ValueError(f"no-ring: {top.name} draws no ring of tap and met1 of its own")
        gone = {layer: G.remove(top, S.on(top.polygons, layer)) for layer in RING_LAYERS}
        what = ", ".join(f"{n} {name}" for name, n in zip(("tap", "licon", "psdm", "li", "mcon"), gone.values()))
        return f"guard ring of {top.name} stripped to its met1: removed {what} shapes"
    return G.edited_copy(src_gds, dst_gds, edit)


def missize(src_gds: Path, dst_gds: Path, sizing: dict) -> str:
    """Every unit of the MSB with its lower (cs) device at half width: a copy of the active slot cell whose cs
    diffusion is cut to half its width (from its bottom up to HALF_STEP above the cs gate, where the cascode's
    full-width diffusion starts again; the licons left off the diffusion removed), placed in every MSB slot."""
    def edit(lib):
        r = row(lib, sizing)
        f = r.frame
        msb = r.msb_slots()
        active = msb[0].ref.cell
        half = R.snap(f.w_a / 2)
        if half < R.NFET_W_MIN - S.TOL:
            raise ValueError(f"missize: half of the cs width {f.w_a} is {half}, below nfet_01v8's {R.NFET_W_MIN}")
        step = R.snap(f.y["g_cs1"] + HALF_STEP)
        if f.y["g_cas0"] - step < R.DIFF_OVERHANG_GATE - S.TOL:
            raise ValueError(f"missize: {f.y['g_cas0'] - step:.3f} um of full-width diffusion below the cascode "
                             f"gate, poly.7 asks {R.DIFF_OVERHANG_GATE}")
        unit = G.copy_cell(r.lib, active, f"{active.name}_halfcs")
        # the strip-A diffusion right of half the width, from below the cs source up to the step
        cut_area = (half, -1.0, R.snap(f.w_a + 1.0), step)
        diffs = [p for p in S.on(unit.polygons, L.DIFF) if S.overlaps(S.box(p), cut_area)]
        if not diffs:
            raise ValueError(f"missize: no diffusion of {active.name} right of x = {half} below y = {step}")
        for p in diffs:
            G.replace(unit, p, S.cut(p, cut_area))
        # licons of the cs source stripe (below the cs gate) no longer enclosed by the diffusion (licon.5a)
        edge = R.snap(half - R.LICON_DIFF_ENC)
        off = S.on(unit.polygons, L.LICON, within=(-S.TOL, -1.0, f.w_a + 1.0, f.y["g_cs0"]),
                   where=lambda p: S.box(p)[2] > edge + S.TOL)
        kept = S.on(unit.polygons, L.LICON, within=(-S.TOL, -1.0, edge, f.y["g_cs0"]))
        if not kept:
            raise ValueError("missize: no licon of the cs source would be left on the halved diffusion")
        G.remove(unit, off)
        moved = G.repoint(r.array, active, unit, lambda ref: any(ref is s.ref for s in msb))
        if len(moved) != len(msb):
            raise ValueError(f"missize: repointed {len(moved)} of the {len(msb)} MSB slots")
        return (f"new cell {unit.name} (cs diffusion {f.w_a} -> {half} um wide up to y = {step}, "
                f"{len(off)} source licons removed) placed in the {len(msb)} bit-{r.msb} slots "
                f"({', '.join(s.name for s in msb)})")
    return G.edited_copy(src_gds, dst_gds, edit)


def floating_met2(src_gds: Path, dst_gds: Path, sizing: dict) -> str:
    """The vdd pin the cs DAC carried before it dropped vdd from its interface: a met2 island (drawing, pin shape
    and label) over the left end of the guard ring's bottom side, touching no via. Only the full deck's
    floating_met group sees it (m2.x)."""
    def edit(lib):
        top = G.cell(lib, sizing["cell"])
        taps = [S.box(p) for p in S.on(top.polygons, L.TAP)]
        if not taps:
            raise ValueError(f"floating-met2: {top.name} draws no guard ring of its own")
        bottom = min(taps, key=lambda b: (b[1], b[0]))
        x0, y0, y1 = bottom[0], bottom[1], bottom[1] + R.TAP_RING_WIDTH
        island = (x0, y0, R.snap(x0 + R.PIN_LENGTH), y1)
        if any(S.overlaps(S.box(p), island) for p in G.flat(top, L.MET2)):
            raise ValueError(f"floating-met2: met2 is already drawn at {island}")
        top.add(rect(*island, L.MET2), rect(*island, L.MET2_PIN))
        top.add(gdstk.Label("vdd", ((island[0] + island[2]) / 2, (y0 + y1) / 2), layer=L.MET2_LABEL[0],
                            texttype=L.MET2_LABEL[1]))
        return f"met2 island {island} with a vdd pin over the guard ring's bottom side, no via under it"
    return G.edited_copy(src_gds, dst_gds, edit)


def _msb_at_half_width(s: dict, points: tuple[str, ...]) -> bool:
    """LVS sees the width (a property error), both DRC decks are clean, and the extracted netlist's DNL misses the
    dnl_abs_max row at every point the copy ran; every step gave its result."""
    limit = spec.row("dnl_abs_max")["max"]
    return (s["lvs"]["property_errors"] and not s["lvs"]["match"] and clean_drc(s)
            and any(m.startswith("spec row dnl_abs_max: FAIL") for m in s["misses"])
            and only_at(s, points) and len(extracted(s)) == len(points)
            and all(f["dnl_abs_max"] > limit for f in extracted(s))
            and not s["steps"])


MISSIZE_POINTS = ("tt/27",)

FAULTS = [
    Fault("cs", "spacing", spacing, "DRC: KLayout m1.2 (the first miss; Magic's met1.2 would follow)", stops=True,
          caught=lambda s: first_miss(s).startswith("KLayout DRC:") and "m1.2" in s["drc"]["klayout_rules"]
          and stopped(s["drc"]["magic_error"])),
    Fault("cs", "short", short, "LVS: iout and ioutn are one net", stops=True,
          caught=lambda s: first_miss(s).startswith("LVS:") and clean_drc(s) and not s["lvs"]["unique_match"]),
    Fault("cs", "open", open_, "LVS: the MSB unit's swp gate floats", stops=True,
          caught=lambda s: first_miss(s).startswith("LVS:") and clean_drc(s) and not s["lvs"]["unique_match"]),
    Fault("cs", "no-ring", no_ring, "patap's guard-ring layout check, before any tool runs", stops=True,
          caught=lambda s: first_miss(s).startswith("guard ring:") and not s["layout_checks"]["guard_ring"]["ok"]
          and stopped(s["drc"]["klayout_error"])),
    # every unit of the MSB with its cs device at half width: the specification's "MSB unit drawn at half width
    # (DNL)", so it must show in the extracted figures
    Fault("cs", "missize", missize, "LVS property error (cs w), and the extracted netlist's DNL misses at tt/27",
          stops=False, points=MISSIZE_POINTS, caught=lambda s: _msb_at_half_width(s, MISSIZE_POINTS)),
    # the vdd pin the cs DAC carried before: a met2 island that only the full deck's floating_met group sees
    Fault("cs", "floating-met2", floating_met2, "DRC: the kit's full deck, floating_met group (m2.x)", stops=True,
          caught=lambda s: first_miss(s).startswith("KLayout DRC:") and s["drc"]["klayout_rules"] == {"m2.x": 1}
          and stopped(s["drc"]["magic_error"])),
]
