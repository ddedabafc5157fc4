"""The fault edits of tests/faults/ (cs.py, vtoi.py, r2r.py, string.py over gds.py and shapes.py) and their records
(faults.Fault, faults.ALL; faults.only_at, which the figure faults' predicates read), fast: no DRC, LVS or ngspice.

Each block is drawn by the product as it is (5 bits, 40 uA) into a tmp folder; each fault writes its edited copy,
and the copy must differ from the original exactly where the fault says (the layers it names, in the place it
names, nothing else), while the original file stays byte for byte as it was. What the sign-off makes of each copy
is the slow test's business (tests/test_faults.py).
"""
import json

import gdstk
import pytest

import faults
from faults import cs as cs_faults
from faults import gds as G
from faults import r2r as r2r_faults
from faults import shapes as S
from faults import string as string_faults
from faults import vtoi as vtoi_faults
from patap import blocks, layout
from patap.blocks.cs.cells.floorplan import unit_frame, unit_names
from patap.blocks.r2r.cells import floorplan as r2r_floorplan
from patap.blocks.string.cells import dac as string_dac
from patap.blocks.string.cells import floorplan as string_floorplan
from patap.layout.geom import bbox
from patap.layout import checks
from patap.layout import layers as L
from patap.layout import rules as R


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """{block: (the drawn GDS, its sizing)} for cs, vtoi, r2r and string, drawn by the product at 5 bits."""
    out = {}
    for name in ("cs", "vtoi", "r2r", "string"):
        folder = tmp_path_factory.mktemp(f"drawn_{name}")
        block = blocks.get(name)
        sizing = block.size(5, 40e-6)
        sizing_path = folder / "sizing.json"
        sizing_path.write_text(json.dumps(sizing))
        out[name] = (layout.build(block, sizing_path, folder / "layout"), json.loads(sizing_path.read_text()))
    return out


@pytest.fixture(scope="module")
def copies(drawn, tmp_path_factory):
    """Every fault applied once: {(block, fault): (original top cell, copy top cell, description, sizing, copy
    path)}; the original's bytes are checked unchanged after every edit."""
    out = {}
    for block, module in (("cs", cs_faults), ("vtoi", vtoi_faults), ("r2r", r2r_faults), ("string", string_faults)):
        src, sizing = drawn[block]
        before = src.read_bytes()
        folder = tmp_path_factory.mktemp(f"faults_{block}")
        for fault in module.FAULTS:
            name = fault.name
            dst = folder / f"{name}.gds"
            what = fault.edit(src, dst, sizing)
            assert src.read_bytes() == before, f"{block} {name}: the original GDS changed"
            out[block, name] = (G.cell(G.read(src), sizing["cell"]), G.cell(G.read(dst), sizing["cell"]), what,
                                sizing, dst)
    return out


_DIFFERENCES = {}     # (block, fault) -> its copy's differences, computed once (a whole DAC's xor takes seconds)


def diff_of(copies, block, name):
    original, copy, what, sizing, _ = copies[block, name]
    if (block, name) not in _DIFFERENCES:
        _DIFFERENCES[block, name] = G.differences(original, copy)
    return _DIFFERENCES[block, name], original, copy, sizing


def area(polys) -> float:
    return sum(p.area() for p in polys)


# ---- the records -------------------------------------------------------------------------------------------------
def test_the_records_name_their_steps_and_runs():
    """One record per (block, fault), in a fixed order (faults.ALL gathers each block's FAULTS); a fault that
    stops at its first miss names no point, one that must show in a figure runs at tt/27 alone."""
    assert [f.id for f in faults.ALL] == [
        "cs:spacing", "cs:short", "cs:open", "cs:no-ring", "cs:missize", "cs:floating-met2",
        "vtoi:res-cut-spacing", "vtoi:no-npc", "vtoi:res-half-length", "vtoi:no-nring", "vtoi:end-cap",
        "vtoi:poly-short",
        "r2r:leg-at-r", "r2r:res-cut-spacing", "r2r:switch-half-width", "r2r:spacing", "r2r:short", "r2r:open",
        "r2r:no-ring",
        "string:taps-shorted", "string:res-cut-spacing", "string:tg-pfet-missing", "string:spacing", "string:short",
        "string:open", "string:no-ring"]
    assert faults.ALL == [*cs_faults.FAULTS, *vtoi_faults.FAULTS, *r2r_faults.FAULTS, *string_faults.FAULTS]
    for module, block in ((cs_faults, "cs"), (vtoi_faults, "vtoi"), (r2r_faults, "r2r"), (string_faults, "string")):
        assert {f.block for f in module.FAULTS} == {block}
    assert {f.id for f in faults.ALL if not f.stops} == {"cs:missize", "vtoi:res-half-length", "r2r:leg-at-r",
                                                      "string:tg-pfet-missing"}
    for f in faults.ALL:
        assert callable(f.edit) and callable(f.caught) and f.step.strip(), f.id
        assert f.points == (() if f.stops else ("tt/27",)), f.id
        assert f.signoff_args() == (["--stop-at-first-miss"] if f.stops else ["--points", "tt/27"]), f.id
        assert faults.BY_ID[f.id] is f


@pytest.mark.parametrize("stops, points", [(True, ("tt/27",)), (False, ())])
def test_a_record_stops_or_names_points_never_both_nor_neither(stops, points):
    with pytest.raises(ValueError, match="stops at its first miss"):
        faults.Fault("cs", "x", cs_faults.spacing, "a step", stops=stops, caught=bool, points=points)


def _short_result(points=("tt/27",)) -> dict:
    """The parts of a signoff.json that faults.only_at reads, for a short run at `points`."""
    at: dict = {}
    for p in points:
        corner, temp = p.split("/")
        at.setdefault(corner, []).append(temp)
    styles = {c: f"ngspice({c})" for c in at}
    return {"form": "short", "points": list(points), "rc_style": styles, "rc": {v: {} for v in styles.values()},
            "figures": {c: {"schematic": {t: {} for t in ts}, "extracted": {t: {} for t in ts}} for c, ts in at.items()},
            "mc": {"schematic": {"points": {p: {} for p in points}},
                   **{f"extracted_{c}": {"points": {f"{c}/{t}": {} for t in ts}} for c, ts in at.items()}}}


@pytest.mark.parametrize("edit", [
    lambda s: s.update(form="full"),
    lambda s: s.update(points=["tt/27", "ss/125"]),
    lambda s: s["rc"].update({"ngspice(ss)": {}}),
    lambda s: s["figures"].update(ss={"schematic": {"125": {}}, "extracted": {"125": {}}}),
    lambda s: s["figures"]["tt"]["extracted"].update({"125": {}}),
    lambda s: s["figures"]["tt"].pop("extracted"),
    lambda s: s["mc"].pop("extracted_tt"),
    lambda s: s["mc"].update(extracted_ss={"points": {"ss/27": {}}}),
    lambda s: s["mc"]["schematic"]["points"].update({"ff/-40": {}}),
    lambda s: s["mc"].update(extracted_tt_offset={"points": {"tt/27": {}, "tt/125": {}}}),
], ids=["full form", "other points", "another corner's R-C", "another corner's figures", "another temperature",
        "no extracted view", "no extracted Monte Carlo", "another corner's Monte Carlo",
        "a Monte Carlo point besides", "an offset Monte Carlo point besides"])
def test_only_at_refuses_a_run_beyond_its_points(edit):
    """faults.only_at (the figure faults' copies ran at their points alone): a short run at tt/27 holds, a run that
    reaches one step past it (another point, corner or view) does not."""
    s = _short_result()
    assert faults.only_at(s, ("tt/27",))
    s["mc"]["extracted_tt_offset"] = {"points": {"tt/27": {}}}
    s["figures"]["tt"]["schematic_tap"] = {"27": {}}
    assert faults.only_at(s, ("tt/27",))          # the offset and tap views at the point belong to it
    edit(s)
    assert not faults.only_at(s, ("tt/27",))


def test_only_at_holds_at_several_points():
    assert faults.only_at(_short_result(("tt/27", "ff/-40", "ss/125")), ("tt/27", "ff/-40", "ss/125"))
    assert not faults.only_at(_short_result(("tt/27", "ff/-40")), ("tt/27", "ff/-40", "ss/125"))


ALL = [(f.block, f.name) for f in faults.ALL]


@pytest.mark.parametrize("block, name", ALL)
def test_each_fault_writes_a_changed_copy_and_says_what(copies, block, name):
    original, copy, what, sizing, dst = copies[block, name]
    assert isinstance(what, str) and what.strip() and "\n" not in what
    assert diff_of(copies, block, name)[0], f"{block} {name}: the copy draws what the original draws"
    # the copy is a whole, readable layout holding every cell the original has
    assert {c.name for c in G.children(original)} <= set(G.cells(G.read(dst)))


def test_a_fault_is_never_written_over_its_source(drawn, tmp_path):
    src, sizing = drawn["cs"]
    copy = tmp_path / "src.gds"
    copy.write_bytes(src.read_bytes())
    with pytest.raises(ValueError, match="never over its source"):
        cs_faults.spacing(copy, copy, sizing)
    assert copy.read_bytes() == src.read_bytes()


def test_the_copy_is_written_atomically(drawn, tmp_path):
    src, sizing = drawn["cs"]
    dst = tmp_path / "deep" / "short.gds"
    cs_faults.short(src, dst, sizing)
    assert dst.is_file() and not [p for p in dst.parent.iterdir() if p.name.endswith(".tmp")]


def test_an_edit_that_fails_writes_nothing(drawn, tmp_path):
    src, sizing = drawn["cs"]
    dst = tmp_path / "bad.gds"

    def broken(lib):
        raise ValueError("no such shape")
    with pytest.raises(ValueError, match="no such shape"):
        G.edited_copy(src, dst, broken)
    assert not dst.exists() and not list(tmp_path.iterdir())


@pytest.mark.parametrize("block, name, ring_closed", [("cs", "no-ring", checks.guard_ring_closed),
                                                       ("vtoi", "no-nring", checks.nwell_ring_closed),
                                                       ("r2r", "no-ring", checks.guard_ring_closed),
                                                       ("string", "no-ring", checks.guard_ring_closed)])
def test_the_ring_check_passes_the_drawn_ring_and_fails_the_stripped_copy(drawn, copies, block, name, ring_closed):
    src, sizing = drawn[block]
    assert ring_closed(src, sizing["cell"])[0] is True
    assert ring_closed(copies[block, name][4], sizing["cell"])[0] is False


# ---- cs -------------------------------------------------------------------------------------------------------
def _first_msb(sizing):
    """(the index of the first MSB unit's slot in the row, the slot frame), from the product's floorplan."""
    slots = unit_names(sizing)
    index = next(i for i, s in enumerate(slots) if s["bit"] == sizing["bits"] - 1 and s["kind"] == "active")
    return index, unit_frame(sizing["devices"])


def _row_cell(top: gdstk.Cell) -> gdstk.Cell:
    """The subcell of the top that places the slots (the one with the most references)."""
    return max(G.children(top), key=lambda c: len(c.references))


def _slot_x(top: gdstk.Cell, index: int) -> float:
    return sorted(r.origin[0] for r in _row_cell(top).references)[index]


def test_cs_spacing_adds_one_met1_piece_half_m1_2_from_the_iout_track(copies):
    d, original, copy, sizing = diff_of(copies, "cs", "spacing")
    assert set(d) == {L.MET1}
    piece = S.one(d[L.MET1], "spacing's difference")
    assert area([piece]) == pytest.approx(R.TRACK_WIDTH * cs_faults.SPACING_HEIGHT, abs=1e-6)
    assert area([piece]) > R.MET1_MIN_AREA                   # no m1.6 error besides the spacing meant
    index, f = _first_msb(sizing)
    x_r0 = R.snap(_slot_x(original, index) + f.col["R0"])
    track = max((S.box(p) for p in G.flat(original, L.MET1) if S.contains_point(S.box(p), x_r0, f.y["b_top"] + 0.1)),
                key=lambda b: b[3] - b[1])
    b = S.box(piece)
    assert b[0] - track[2] == pytest.approx(R.MET1_SPACE / 2, abs=1e-6) and b[1] == pytest.approx(f.y["b_top"])
    # nothing else of the original within m1.2 of it: the one spacing error is the one meant
    near = [q for q in G.flat(original, L.MET1) if S.gap(S.box(q), b) < R.MET1_SPACE - 1e-6]
    assert near and all(S.touches(S.box(q), track) for q in near)


def test_cs_short_joins_iout_and_ioutn_tracks_of_one_msb_unit(copies):
    d, original, copy, sizing = diff_of(copies, "cs", "short")
    assert set(d) == {L.MET1}
    index, f = _first_msb(sizing)
    x0 = _slot_x(original, index)
    y = f.y["b_top"] + R.TRACK_WIDTH / 2
    bar = S.box(S.one(d[L.MET1], "short's difference"))
    assert S.contains_point(bar, x0 + f.col["R1"], y)
    assert bar[0] == pytest.approx(x0 + f.col["R0"] + R.TRACK_WIDTH / 2)
    assert bar[2] == pytest.approx(x0 + f.col["R2"] - R.TRACK_WIDTH / 2)
    for col in ("R0", "R2"):      # the bar's ends sit on the two tracks
        assert any(S.contains_point(S.box(q), x0 + f.col[col], y) for q in G.flat(original, L.MET1))


def test_cs_open_cuts_the_msb_gate_track(copies):
    d, original, copy, sizing = diff_of(copies, "cs", "open")
    assert set(d) == {L.MET1}
    gap = S.box(S.one(d[L.MET1], "open's difference"))
    index, f = _first_msb(sizing)
    x = R.snap(_slot_x(original, index) + f.col["L1"])
    assert (gap[2] - gap[0], gap[3] - gap[1]) == pytest.approx((R.TRACK_WIDTH, cs_faults.OPEN_GAP))
    assert (gap[0] + gap[2]) / 2 == pytest.approx(x) and gap[1] > f.y["b_top"]
    mid = ((gap[0] + gap[2]) / 2, (gap[1] + gap[3]) / 2)
    assert any(S.contains_point(S.box(q), *mid) for q in G.flat(original, L.MET1))
    assert not any(S.contains_point(S.box(q), *mid) for q in G.flat(copy, L.MET1))


def test_cs_no_ring_keeps_only_the_rings_met1(copies):
    d, original, copy, sizing = diff_of(copies, "cs", "no-ring")
    assert set(d) == {L.TAP, L.LICON, L.PSDM, L.LI, L.MCON}
    assert not G.flat(copy, L.TAP) and not G.flat(copy, L.PSDM)
    assert L.MET1 not in d


def test_cs_floating_met2_adds_one_vdd_pin_island_and_nothing_under_it(copies):
    d, original, copy, sizing = diff_of(copies, "cs", "floating-met2")
    assert set(d) == {L.MET2, L.MET2_PIN}
    island = S.box(S.one(d[L.MET2], "island"))
    assert island[2] - island[0] == pytest.approx(R.PIN_LENGTH) and island[3] - island[1] == pytest.approx(
        R.TAP_RING_WIDTH)
    # no via touches it (floating), and it lies on the ring's bottom side, inside the drawn box
    assert not [p for p in G.flat(copy, L.VIA) if S.touches(S.box(p), island)]
    assert S.inside(island, S.extent(G.flat(original, L.TAP)))
    assert [lab.text for lab in copy.labels if (lab.layer, lab.texttype) == L.MET2_LABEL].count("vdd") == 1


def test_cs_missize_halves_the_cs_device_of_every_msb_unit(copies):
    d, original, copy, sizing = diff_of(copies, "cs", "missize")
    assert set(d) == {L.DIFF, L.LICON}
    f = unit_frame(sizing["devices"])
    half = R.snap(f.w_a / 2)
    names = unit_names(sizing)
    msb = [i for i, s in enumerate(names) if s["bit"] == sizing["bits"] - 1]
    assert len(msb) == 2 ** (sizing["bits"] - 1)
    xs = sorted(r.origin[0] for r in _row_cell(original).references)
    step = R.snap(f.y["g_cs1"] + cs_faults.HALF_STEP)
    # the diffusion lost: right of half the width, from the cs source up to the step, in each MSB slot
    assert area(d[L.DIFF]) == pytest.approx(len(msb) * (f.w_a - half) * step, abs=1e-4)
    for p in d[L.DIFF] + d[L.LICON]:
        b = S.box(p)
        assert any(xs[i] + half - 0.2 <= b[0] and b[2] <= xs[i] + f.w_a + 1e-6 for i in msb), b
        assert b[3] <= step + 1e-6
    # every MSB slot (and only they) places the new cell; its cs gate crosses a diffusion half as wide
    refs = sorted(_row_cell(copy).references, key=lambda r: r.origin[0])
    original_refs = sorted(_row_cell(original).references, key=lambda r: r.origin[0])
    new = {refs[i].cell.name for i in msb}
    assert len(new) == 1 and new.isdisjoint({r.cell.name for r in original_refs})
    assert all(refs[i].cell.name == original_refs[i].cell.name for i in range(len(refs)) if i not in msb)
    unit = refs[msb[0]].cell
    diff = S.on(unit.polygons, L.DIFF)
    y_gate = (f.y["g_cs0"] + f.y["g_cs1"]) / 2
    under_gate = gdstk.boolean(diff, gdstk.rectangle((-5, y_gate - 0.01), (5, y_gate + 0.01)), "and")
    assert S.extent(under_gate)[2] - S.extent(under_gate)[0] == pytest.approx(half)
    # the cascode above keeps its full width, and no licon is left off the diffusion
    y_cas = (f.y["g_cas0"] + f.y["g_cas1"]) / 2
    over_cas = gdstk.boolean(diff, gdstk.rectangle((-5, y_cas - 0.01), (5, y_cas + 0.01)), "and")
    assert S.extent(over_cas)[2] - S.extent(over_cas)[0] == pytest.approx(f.w_a)
    for c in S.on(unit.polygons, L.LICON, within=(0.0 - 1e-6, -1.0, f.w_a + 1e-6, f.y["g_cs0"])):
        inner = S.box(c)
        assert gdstk.inside([(inner[0] - R.LICON_DIFF_ENC, inner[1]), (inner[2] + R.LICON_DIFF_ENC, inner[3])],
                            diff) == (True, True)


# ---- vtoi -----------------------------------------------------------------------------------------------------
def _markers(cell):
    return sorted((S.box(p) for p in G.flat(cell, L.POLY_RES_ID)), key=lambda b: b[1])


def test_vtoi_res_cut_spacing_splits_one_head_slot(copies):
    d, original, copy, sizing = diff_of(copies, "vtoi", "res-cut-spacing")
    assert set(d) == {L.LICON}
    gap = S.box(S.one(d[L.LICON], "res-cut-spacing's difference"))
    assert gap[2] - gap[0] == pytest.approx(vtoi_faults.CUT_GAP)
    unit = _markers(original)[sizing["devices"]["r_vi_dummy"]["m"] // 2]       # the first active unit
    assert unit[1] <= gap[1] and gap[3] <= unit[3] and gap[2] <= unit[0]         # in its left (x) head
    pieces = [S.box(q) for q in G.flat(copy, L.LICON) if S.touches(S.box(q), gap)]
    assert len(pieces) == 2 and all(p[2] - p[0] < R.RES_HPO_SLOT_L for p in pieces)


def test_vtoi_no_npc_removes_only_the_resistors_npc(copies):
    d, original, copy, sizing = diff_of(copies, "vtoi", "no-npc")
    assert set(d) == {L.NPC}
    markers = _markers(original)
    assert all(any(S.inside(m, S.box(p)) for p in d[L.NPC]) for m in markers)
    assert not any(S.overlaps(S.box(p), m) for p in G.flat(copy, L.NPC) for m in markers)
    kept = [S.box(p) for p in G.flat(copy, L.NPC)]
    assert kept and len(kept) == len(G.flat(original, L.NPC)) - len(d[L.NPC])   # the gate contacts' npc stays


def test_vtoi_res_half_length_halves_every_body_and_keeps_the_x_heads(copies):
    d, original, copy, sizing = diff_of(copies, "vtoi", "res-half-length")
    length = sizing["devices"]["r_vi"]["l"]
    half = R.snap(length / 2)
    before, after = _markers(original), _markers(copy)
    assert len(after) == len(before)
    for b, a in zip(before, after):
        assert a[0] == b[0] and (a[1], a[3]) == (b[1], b[3]) and a[2] - a[0] == pytest.approx(half)
    assert set(d) <= {L.POLY, L.POLY_RES_ID, L.LICON, L.LI, L.MCON, L.MET1, L.RPM, L.PSDM, L.NPC}
    xc = (before[0][0] + before[0][2]) / 2
    # nothing changed left of the bodies' middle but what the moved vss heads bring (their li, 0.08 round the slot)
    assert all(S.box(p)[0] >= xc - R.RES_HPO_SLOT_ENC - 1e-6 for v in d.values() for p in v)
    # each body's poly still runs a head beyond its marker at both ends, and a slot abuts the marker at both
    for a in after:
        poly = [S.box(q) for q in G.flat(copy, L.POLY) if S.inside(a, S.box(q))]
        assert len(poly) == 1
        assert poly[0][2] - a[2] == pytest.approx(R.RES_HPO_HEAD) and a[0] - poly[0][0] == pytest.approx(R.RES_HPO_HEAD)
        slots = [S.box(q) for q in G.flat(copy, L.LICON) if S.inside(S.box(q), poly[0])]
        assert sorted(round(s[0], 4) for s in slots) == [round(a[0] - R.RES_HPO_SLOT_L, 4), round(a[2], 4)]
    # the vss drop moved with the heads: it still lands on the ring's met1 (the ring itself unchanged)
    rpm = S.box(S.one(G.flat(original, L.RPM), "R_vi's rpm"))
    assert L.TAP not in d and all(S.inside(S.box(p), rpm) for p in d.get(L.PSDM, []))
    low = after[0]
    head = [S.box(q) for q in G.flat(copy, L.MET1) if S.overlaps(S.box(q), (low[2], low[1], low[2] + 0.5, low[3]))]
    drops = [b for b in G.flat(copy, L.MET1) if any(S.touches(S.box(b), h) for h in head)
             and S.box(b)[1] < low[1] - R.RES_HPO_RING_SPACE]
    assert head and drops, "the lowest unit's vss head no longer reaches the ring"


def test_vtoi_no_nring_removes_the_rings_tap_cuts_and_implant(copies):
    d, original, copy, sizing = diff_of(copies, "vtoi", "no-nring")
    assert set(d) == {L.TAP, L.LICON, L.NSDM, L.MCON}
    well = S.box(S.one(G.flat(original, L.NWELL), "the n-well"))
    assert all(S.inside(S.box(p), well) for v in d.values() for p in v)
    assert not G.flat(copy, L.NSDM) or all(not S.overlaps(S.box(p), well) for p in G.flat(copy, L.NSDM))


def test_vtoi_end_cap_cuts_one_gates_end_to_0p05(copies):
    d, original, copy, sizing = diff_of(copies, "vtoi", "end-cap")
    assert set(d) == {L.POLY}
    cut = S.box(S.one(d[L.POLY], "end-cap's difference"))
    assert cut[2] - cut[0] == pytest.approx(R.GATE_ENDCAP - vtoi_faults.END_CAP)
    diff = [S.box(p) for p in G.flat(original, L.DIFF) if S.overlaps(S.box(p), (cut[0] - 0.1, cut[1], cut[0], cut[3]))]
    assert len(diff) == 1 and cut[0] - diff[0][2] == pytest.approx(vtoi_faults.END_CAP)
    gate = [S.box(p) for p in G.flat(copy, L.POLY) if S.box(p)[2] == pytest.approx(cut[0])]
    assert len(gate) == 1 and gate[0][0] < diff[0][0]


def _poly_groups(cell):
    """Poly shapes of a cell grouped by touching (one group, one net)."""
    boxes = [S.box(p) for p in G.flat(cell, L.POLY)]
    parent = list(range(len(boxes)))

    def root(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i
    for i in range(len(boxes)):
        for j in range(i + 1, len(boxes)):
            if S.touches(boxes[i], boxes[j]):
                parent[root(i)] = root(j)
    return boxes, [root(i) for i in range(len(boxes))]


def test_vtoi_poly_short_joins_the_gate_net_to_another_gate(copies, drawn):
    d, original, copy, sizing = diff_of(copies, "vtoi", "poly-short")
    assert set(d) == {L.POLY}
    bridge = S.box(S.one(d[L.POLY], "poly-short's difference"))
    assert bridge[3] - bridge[1] == pytest.approx(vtoi_faults.BRIDGE_WIDTH)
    assert vtoi_faults.BRIDGE_WIDTH < R.POLY_WIDTH           # a sliver: poly.1a fails on both decks
    from patap.blocks.vtoi.cells.floorplan import plan
    bars = {}
    for key, port in plan(sizing).nmos.ports.items():
        if ".g:" in key:
            bars.setdefault(port.name, port.x)
    assert {"gate", "d1"} <= set(bars)

    def joined(path):
        boxes, groups = _poly_groups(vtoi_faults.parts(G.read(path), sizing).nmos)
        def at(x):
            return {groups[i] for i, b in enumerate(boxes) if b[0] - 1e-6 <= x <= b[2] + 1e-6}
        return bool(at(bars["gate"]) & at(bars["d1"]))
    assert not joined(drawn["vtoi"][0]) and joined(copies["vtoi", "poly-short"][4])
    assert not any(S.gap(S.box(p), bridge) < R.POLY_DIFF_SPACE for p in G.flat(copy, L.DIFF))


# ---- r2r ------------------------------------------------------------------------------------------------------
def _r2r(copies, name):
    """(the differences, original, copy, sizing, the product's floorplan of the resistor core, a function that moves
    a point of the core's coordinates into the DAC's)."""
    d, original, copy, sizing = diff_of(copies, "r2r", name)
    ref = S.one([r for r in original.references if r.cell.name == r2r_floorplan.core_cell(sizing)],
                "the resistor core's placement")
    ox, oy = ref.origin

    def at(x, y):
        return x + ox, y + oy
    return d, original, copy, sizing, r2r_floorplan.plan(sizing), at


def _msb_leg(plan, sizing, at):
    """(x of the MSB leg's column, y of its bottom head, y of its top head), in the DAC's coordinates."""
    msb = sizing["bits"] - 1
    r0, r1 = plan.ladder.ports[f"leg{msb}.r0"], plan.ladder.ports[f"leg{msb}.r1"]
    return at(r0.x, r0.y)[0], at(r0.x, r0.y)[1], at(r1.x, r1.y)[1]


def _row_gap(plan, at):
    """(bottom, top) of the band between the switches and the row, in the DAC's coordinates."""
    return at(0, bbox(plan.switches.polygons)[3])[1], at(0, plan.ladder.ports["rpm_ll"].y)[1]


def test_r2r_leg_at_r_draws_the_msb_leg_at_the_units_length(copies):
    d, original, copy, sizing, plan, at = _r2r(copies, "leg-at-r")
    assert L.POLY_RES_ID in d and set(d) <= {L.POLY, L.POLY_RES_ID, L.LICON, L.LI, L.MCON, L.MET1}
    x, y_bottom, y_top = _msb_leg(plan, sizing, at)
    unit, two_r = sizing["devices"]["unit"]["l"], sizing["devices"]["two_r"]["l"]
    before = sorted(S.box(p) for p in G.flat(original, L.POLY_RES_ID))
    after = sorted(S.box(p) for p in G.flat(copy, L.POLY_RES_ID))
    changed = [(b, a) for b, a in zip(before, after) if b != a]
    assert len(after) == len(before) and len(changed) == 1
    (b, a), = changed
    assert b[0] <= x <= b[2] and b[3] - b[1] == pytest.approx(two_r)            # the MSB leg, and only it
    assert (a[0], a[1], a[2]) == (b[0], b[1], b[2]) and a[3] - a[1] == pytest.approx(unit)
    # every change lies in its column, from its new top head up: the body below, the bottom head and the drop stay
    for v in d.values():
        for p in v:
            q = S.box(p)
            assert b[0] - 1e-6 <= q[0] and q[2] <= b[2] + 1e-6 and q[1] >= a[3] - R.RES_HPO_SLOT_ENC - 1e-6, q
    # the moved top head: its slot abuts the new body, and one met1 runs from it to where the riser reached
    slot = [S.box(p) for p in G.flat(copy, L.LICON) if S.inside(S.box(p), (b[0], a[3] - 1e-6, b[2], a[3] + 3))]
    assert len(slot) == 1 and slot[0][1] == pytest.approx(a[3]) and slot[0][3] - slot[0][1] == pytest.approx(
        R.RES_HPO_SLOT_L)
    d_l = R.snap(two_r - unit)
    riser = max((S.box(p) for p in G.flat(original, L.MET1) if S.contains_point(S.box(p), x, y_top)),
                key=lambda q: q[3] - q[1])
    reach = [S.box(p) for p in G.flat(copy, L.MET1) if S.contains_point(S.box(p), x, y_top - d_l)]
    assert any(q[3] == pytest.approx(riser[3]) for q in reach)


def test_r2r_res_cut_spacing_splits_the_msb_legs_top_head_slot(copies):
    d, original, copy, sizing, plan, at = _r2r(copies, "res-cut-spacing")
    assert set(d) == {L.LICON}
    gap = S.box(S.one(d[L.LICON], "res-cut-spacing's difference"))
    assert gap[3] - gap[1] == pytest.approx(r2r_faults.CUT_GAP)
    x, _, y_top = _msb_leg(plan, sizing, at)
    body = S.one([S.box(p) for p in G.flat(original, L.POLY_RES_ID) if S.box(p)[0] <= x <= S.box(p)[2]], "MSB body")
    assert body[0] <= gap[0] and gap[2] <= body[2] and body[3] <= gap[1] and gap[3] <= body[3] + R.RES_HPO_HEAD
    pieces = [S.box(q) for q in G.flat(copy, L.LICON) if S.touches(S.box(q), gap)]
    assert len(pieces) == 2 and all(p[3] - p[1] < R.RES_HPO_SLOT_L for p in pieces)


def test_r2r_switch_half_width_halves_the_msb_vss_switch(copies):
    d, original, copy, sizing, plan, at = _r2r(copies, "switch-half-width")
    assert set(d) == {L.DIFF, L.LICON}
    msb = sizing["bits"] - 1
    x0p, y0p, _, y1p, _ = plan.pins[f"db{msb}"]
    xg, yg = at(x0p, (y0p + y1p) / 2)                     # the gate landing of the vss switch, right of its diffusion
    w = sizing["devices"]["sw_gnd"]["w"]
    half = R.snap(w / 2)
    diff = S.one([S.box(p) for p in G.flat(original, L.DIFF) if S.box(p)[1] < yg < S.box(p)[3] and S.box(p)[2] < xg],
                 "the vss switch's diffusion")
    assert diff[2] - diff[0] == pytest.approx(w)
    assert area(d[L.DIFF]) == pytest.approx((w - half) * (diff[3] - diff[1]), abs=1e-4)
    assert all(S.inside(S.box(p), diff) for v in d.values() for p in v)
    # the gate crosses half the width now; every licon left on it keeps its enclosure
    left = S.one([S.box(p) for p in G.flat(copy, L.DIFF) if S.box(p)[1] < yg < S.box(p)[3] and S.box(p)[2] < xg],
                 "the halved diffusion")
    assert left[2] - left[0] == pytest.approx(half) and left[0] == pytest.approx(diff[0])
    for c in [S.box(p) for p in G.flat(copy, L.LICON) if S.overlaps(S.box(p), diff)]:
        assert S.inside(c, left) and left[2] - c[2] >= R.LICON_DIFF_ENC_END - 1e-6


def _drop(original, plan, sizing, at):
    x, _, _ = _msb_leg(plan, sizing, at)
    lo, hi = _row_gap(plan, at)
    return max((S.box(p) for p in G.flat(original, L.MET1) if S.contains_point(S.box(p), x, (lo + hi) / 2)),
               key=lambda q: q[3] - q[1])


def test_r2r_spacing_adds_one_met1_piece_half_m1_2_from_the_msb_drop(copies):
    d, original, copy, sizing, plan, at = _r2r(copies, "spacing")
    assert set(d) == {L.MET1}
    piece = S.box(S.one(d[L.MET1], "spacing's difference"))
    assert area(d[L.MET1]) == pytest.approx(R.TRACK_WIDTH * r2r_faults.SPACING_HEIGHT, abs=1e-6)
    assert area(d[L.MET1]) > R.MET1_MIN_AREA                 # no m1.6 error besides the spacing meant
    drop = _drop(original, plan, sizing, at)
    lo, hi = _row_gap(plan, at)
    assert drop[0] - piece[2] == pytest.approx(R.MET1_SPACE / 2, abs=1e-6) and lo < piece[1] < piece[3] < hi
    near = [S.box(q) for q in G.flat(original, L.MET1) if S.gap(S.box(q), piece) < R.MET1_SPACE - 1e-6]
    assert near and all(S.touches(q, drop) for q in near)


def test_r2r_short_joins_the_msb_legs_riser_to_its_neighbours(copies):
    d, original, copy, sizing, plan, at = _r2r(copies, "short")
    assert set(d) == {L.MET1}
    bar = S.box(S.one(d[L.MET1], "short's difference"))
    msb = sizing["bits"] - 1
    ends = [at(plan.ladder.ports[f"leg{i}.r1"].x, 0)[0] for i in (msb - 1, msb)]
    assert (bar[0], bar[2]) == pytest.approx((ends[0] + R.TRACK_WIDTH / 2, ends[1] - R.TRACK_WIDTH / 2))
    y = (bar[1] + bar[3]) / 2
    for x in ends:      # each end of the bar sits on a riser of the original
        assert any(S.contains_point(S.box(q), x, y) for q in G.flat(original, L.MET1))
    assert not any(S.contains_point(S.box(q), (ends[0] + ends[1]) / 2, y) for q in G.flat(original, L.MET1))


def test_r2r_open_cuts_the_msb_legs_drop(copies):
    d, original, copy, sizing, plan, at = _r2r(copies, "open")
    assert set(d) == {L.MET1}
    gap = S.box(S.one(d[L.MET1], "open's difference"))
    drop = _drop(original, plan, sizing, at)
    assert (gap[0], gap[2]) == pytest.approx((drop[0], drop[2]))
    assert gap[3] - gap[1] == pytest.approx(r2r_faults.OPEN_GAP)
    lo, hi = _row_gap(plan, at)
    assert lo < gap[1] < gap[3] < hi
    mid = ((gap[0] + gap[2]) / 2, (gap[1] + gap[3]) / 2)
    assert not any(S.contains_point(S.box(q), *mid) for q in G.flat(copy, L.MET1))


def test_r2r_no_ring_keeps_only_the_rings_met1(copies):
    d, original, copy, sizing, plan, at = _r2r(copies, "no-ring")
    assert set(d) == {L.TAP, L.LICON, L.PSDM, L.LI, L.MCON}
    assert L.MET1 not in d
    # the p+ tap sides left of the core's switches (the top ring's, and the core's own while it draws one) are gone
    sw = bbox(plan.switches.on(L.DIFF))          # the switches' diffusion (their li vss stripes run onto the ring)
    x_sw, y0 = at(sw[0], sw[1])
    _, y1 = at(sw[2], sw[3])

    def left_sides(cell):
        # the tap shapes as drawn (a ring's four sides apart: merged, a closed ring is one shape round everything),
        # those in p+ implant
        psdm = G.flat(cell, L.PSDM)
        p_taps = [t for t in G.flat(cell, L.TAP) if gdstk.boolean(t, psdm, "and")]
        return [S.box(p) for p in p_taps if S.box(p)[2] <= x_sw and S.box(p)[1] <= y0 and S.box(p)[3] >= y1]
    assert left_sides(original) and not left_sides(copy)


# ---- string ---------------------------------------------------------------------------------------------------
def _string(copies, name):
    """(the differences, original, copy, sizing, the product's floorplan of the core): the core's parts are placed at
    the DAC top's origin, so the floorplan's coordinates are the DAC's."""
    d, original, copy, sizing = diff_of(copies, "string", name)
    for ref in original.references:
        if ref.cell.name.startswith(string_floorplan.core_cell(sizing)):
            assert tuple(ref.origin) == (0, 0), ref.cell.name
    return d, original, copy, sizing, string_floorplan.plan(sizing)


def _string_row_gap(plan):
    """(bottom, top) of the band between the tree's rows (its highest poly) and the row's rpm."""
    return max(S.box(q)[3] for q in plan.tree.on(L.POLY)), plan.row.ports["rpm_ll"].y


def _tap_track(cell, plan, k):
    """Tap k's met1 track on g(2k) where it crosses the row gap (the tallest met1 there)."""
    lo, hi = _string_row_gap(plan)
    x = plan.grid[2 * k]
    return max((S.box(p) for p in G.flat(cell, L.MET1) if S.contains_point(S.box(p), x, (lo + hi) / 2)),
               key=lambda q: q[3] - q[1])


def test_string_taps_shorted_joins_two_neighbouring_tap_tracks_in_the_row_gap(copies):
    d, original, copy, sizing, plan = _string(copies, "taps-shorted")
    assert set(d) == {L.MET1}
    bar = S.box(S.one(d[L.MET1], "taps-shorted's difference"))
    k = string_faults.TAP
    xs = plan.grid[2 * (k - 1)], plan.grid[2 * k]              # taps 15 and 16, neighbours on the grid
    assert (bar[0], bar[2]) == pytest.approx((xs[0] + string_floorplan.TRACK / 2, xs[1] - string_floorplan.TRACK / 2))
    assert bar[3] - bar[1] == pytest.approx(R.TRACK_WIDTH)
    lo, hi = _string_row_gap(plan)
    assert lo < bar[1] < bar[3] < hi
    y = (bar[1] + bar[3]) / 2
    for i, x in ((k - 1, xs[0]), (k, xs[1])):      # each end on a tap's track, which runs from the row into the tree
        track = _tap_track(original, plan, i)
        assert S.contains_point(track, x, y) and track[1] < lo and track[3] > hi
    # nothing of the original between the two tracks at the bar, nor within m1.2 of it but the two tracks
    assert not any(S.contains_point(S.box(q), (xs[0] + xs[1]) / 2, y) for q in G.flat(original, L.MET1))
    near = [S.box(q) for q in G.flat(original, L.MET1) if S.gap(S.box(q), bar) < R.MET1_SPACE - 1e-6]
    assert sorted(near) == sorted(_tap_track(original, plan, i) for i in (k - 1, k))


def test_string_res_cut_spacing_splits_one_segments_top_head_slot(copies):
    d, original, copy, sizing, plan = _string(copies, "res-cut-spacing")
    assert set(d) == {L.LICON}
    gap = S.box(S.one(d[L.LICON], "res-cut-spacing's difference"))
    assert gap[3] - gap[1] == pytest.approx(string_faults.CUT_GAP)
    head = plan.row.ports[f"seg{string_faults.SEGMENT}.r1"]
    body = S.one([S.box(p) for p in G.flat(original, L.POLY_RES_ID) if S.box(p)[0] <= head.x <= S.box(p)[2]],
                 "the segment's body")
    assert body[0] <= gap[0] and gap[2] <= body[2] and body[3] <= gap[1] and gap[3] <= body[3] + R.RES_HPO_HEAD
    pieces = [S.box(q) for q in G.flat(copy, L.LICON) if S.touches(S.box(q), gap)]
    assert len(pieces) == 2 and all(p[3] - p[1] < R.RES_HPO_SLOT_L for p in pieces)


def _pfet_gates(cell):
    """(poly box, diffusion box) of every gate over a p+ diffusion in the n-well (a pfet finger)."""
    wells = [S.box(p) for p in G.flat(cell, L.NWELL)]
    psdm = [S.box(p) for p in G.flat(cell, L.PSDM)]
    pdiff = [S.box(p) for p in G.flat(cell, L.DIFF)
             if any(S.inside(S.box(p), w) for w in wells) and any(S.inside(S.box(p), i) for i in psdm)]
    return [(S.box(q), b) for q in G.flat(cell, L.POLY) for b in pdiff if S.overlaps(S.box(q), b)]


def test_string_tg_pfet_missing_removes_one_level0_pfets_gate_finger(copies):
    d, original, copy, sizing, plan = _string(copies, "tg-pfet-missing")
    assert set(d) == {L.POLY}
    finger = S.box(S.one(d[L.POLY], "tg-pfet-missing's difference"))
    j, k = string_faults.PFET_PAIR, string_faults.PFET_TAP
    x_out, x_tap = plan.grid[4 * j + 1], plan.grid[2 * k]          # level 0's pair j: its output and tap k's column
    assert k in (2 * j, 2 * j + 1) and x_out < finger[0] < finger[2] < x_tap
    assert finger[2] - finger[0] == pytest.approx(sizing["devices"]["tg_p"]["l"])
    before, after = _pfet_gates(original), _pfet_gates(copy)
    gone = [(g, b) for g, b in before if g == finger]
    assert len(gone) == 1 and len(after) == len(before) - 1
    _, diff = gone[0]
    assert finger[1] < diff[1] and diff[3] < finger[3]              # the whole finger across its diffusion
    # the diffusion is P0's (the lowest pfet row of the tree, where tap k's track ends) and holds both stripes
    assert diff[1] < _tap_track(original, plan, k)[1] < diff[3] and diff[0] < x_out < x_tap < diff[2]
    w = sizing["devices"]["tg_p"]["w"]                               # the pass pairs' rows (not the copy, the cap)
    rows = sorted({b[1] for _, b in before if abs(b[3] - b[1] - w) < 1e-6})
    assert diff[1] == rows[0]
    # nothing gates that diffusion between the output and the tap any more: the two stripes are one p+ conductor
    assert not [g for g, b in after if b == diff and x_out < g[0] and g[2] < x_tap]
    assert [g for g, b in after if b == diff]                       # the pair's other pfet keeps its gate


def test_string_spacing_adds_one_met1_piece_half_m1_2_from_a_tap_track(copies):
    d, original, copy, sizing, plan = _string(copies, "spacing")
    assert set(d) == {L.MET1}
    piece = S.box(S.one(d[L.MET1], "spacing's difference"))
    assert area(d[L.MET1]) == pytest.approx(R.TRACK_WIDTH * string_faults.SPACING_HEIGHT, abs=1e-6)
    assert area(d[L.MET1]) > R.MET1_MIN_AREA                 # no m1.6 error besides the spacing meant
    track = _tap_track(original, plan, string_faults.TAP)
    lo, hi = _string_row_gap(plan)
    assert track[0] - piece[2] == pytest.approx(R.MET1_SPACE / 2, abs=1e-6) and lo < piece[1] < piece[3] < hi
    near = [S.box(q) for q in G.flat(original, L.MET1) if S.gap(S.box(q), piece) < R.MET1_SPACE - 1e-6]
    assert near == [track]


def test_string_short_joins_the_d0_and_db0_met2_columns(copies):
    d, original, copy, sizing, plan = _string(copies, "short")
    assert set(d) == {L.MET2}
    bar = S.box(S.one(d[L.MET2], "short's difference"))
    xs = [(plan.pins[n][0] + plan.pins[n][2]) / 2 for n in ("d0", "db0")]
    assert (bar[0], bar[2]) == pytest.approx((xs[0] + R.TRACK_WIDTH / 2, xs[1] - R.TRACK_WIDTH / 2))
    y = (bar[1] + bar[3]) / 2
    for x in xs:        # each end sits on its net's column in the original, away from the pins
        assert any(S.contains_point(S.box(q), x, y) and S.box(q)[3] - S.box(q)[1] > 5 for q in G.flat(original, L.MET2))
    assert all(not S.overlaps(bar, plan.pins[n][:4]) for n in ("d0", "db0"))
    assert not any(S.contains_point(S.box(q), sum(xs) / 2, y) for q in G.flat(original, L.MET2))


def test_string_open_cuts_one_tap_track_in_the_row_gap(copies):
    d, original, copy, sizing, plan = _string(copies, "open")
    assert set(d) == {L.MET1}
    gap = S.box(S.one(d[L.MET1], "open's difference"))
    track = _tap_track(original, plan, string_faults.TAP)
    assert (gap[0], gap[2]) == pytest.approx((track[0], track[2]))
    assert gap[3] - gap[1] == pytest.approx(string_faults.OPEN_GAP)
    lo, hi = _string_row_gap(plan)
    assert lo < gap[1] < gap[3] < hi
    mid = ((gap[0] + gap[2]) / 2, (gap[1] + gap[3]) / 2)
    assert not any(S.contains_point(S.box(q), *mid) for q in G.flat(copy, L.MET1))


def test_string_no_ring_keeps_only_the_rings_met1(copies):
    d, original, copy, sizing, plan = _string(copies, "no-ring")
    assert set(d) == {L.TAP, L.LICON, L.PSDM, L.LI, L.MCON}
    assert L.MET1 not in d
    x0, y0, x1, y1 = string_dac.plan(sizing).ring          # the ring's inner box
    t = R.TAP_RING_WIDTH
    # the tap removed is the ring's four sides, no more; the tap left (the tree's p+ strip, which ends on the ring's
    # left side, the n+ rings of the tree's and the V-to-I's n-wells) lies inside the ring
    sides = {(x0 - t, y0 - t, x1 + t, y0), (x0 - t, y1, x1 + t, y1 + t), (x0 - t, y0, x0, y1), (x1, y0, x1 + t, y1)}
    assert area(d[L.TAP]) == pytest.approx(sum((b[2] - b[0]) * (b[3] - b[1]) for b in sides), abs=1e-4)
    before, after = ([S.box(p) for p in G.flat(cell, L.TAP)] for cell in (original, copy))
    assert {tuple(round(v, 4) for v in b) for b in before if b not in after} == {
        tuple(round(v, 4) for v in b) for b in sides}
    assert after and all(S.inside(b, (x0, y0, x1, y1)) for b in after)
    assert {S.box(p) for p in plan.tree.on(L.TAP)} <= set(after)
