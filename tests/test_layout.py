"""Layout: primitives' geometry and SPICE, rules used by name, the guard-ring check, and the cs DAC build
(gdstk and make only; the DRC/LVS tools run in the sign-off tests), with a copy of the drawn DAC whose guard ring
the test takes away."""
import ast
import collections
from pathlib import Path

import gdstk
import numpy as np
import pytest

from patap import blocks
from patap.blocks.cs import sizing as cs_sizing
from patap.blocks.cs.cells import array as cs_array, floorplan as cs_floorplan, top as cs_top, unit as cs_unit
from patap.io import write_json
from patap.layout import build, checks, layers as L, rules as R
from patap.layout.geom import Primitive, cut_row, rect
from patap.layout.primitives import contact, nfet as nfet_mod, pin as pin_mod, tap_ring as ring_mod
from patap.layout.primitives import via_stack

from faults import cs as cs_faults

CS = blocks.get("cs")
cs_dac = CS.schematic
SRC = Path(__file__).resolve().parents[1] / "src" / "patap"
LAYOUT = SRC / "layout"
# every file that draws: the shared layout package and every block's cells/
DRAWING_FILES = sorted([p for p in LAYOUT.rglob("*.py") if p.name not in ("rules.py", "checks.py")]
                       + list((SRC / "blocks").glob("*/cells/*.py")))
ALLOWED_FLOATS = {0.0, 0.5, 1.5, 2.5, 1e-9}     # origins, halves and multiples of a named dimension, tolerances


@pytest.fixture(scope="module")
def sizing2():
    return cs_sizing.size(2, 40e-6)


def _box(poly):
    (x0, y0), (x1, y1) = poly.bounding_box()
    return round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4)


def _on_grid(value):
    return abs(value / R.GRID - round(value / R.GRID)) < 1e-6


# --- rules and layers --------------------------------------------------------------------------------------

def test_layer_map_has_the_kit_numbers():
    assert L.DIFF == (65, 20) and L.TAP == (65, 44) and L.POLY == (66, 20) and L.LICON == (66, 44)
    assert L.LI == (67, 20) and L.MCON == (67, 44) and L.MET1 == (68, 20) and L.VIA == (68, 44)
    assert L.MET1_PIN == (68, 16) and L.MET1_LABEL == (68, 5) and L.MET2 == (69, 20)
    assert L.MET2_PIN == (69, 16) and L.MET2_LABEL == (69, 5)
    assert L.NSDM == (93, 44) and L.PSDM == (94, 20) and L.NPC == (95, 20)


def test_rules_are_on_grid_and_not_below_kit_minima():
    values = R.rules()
    for name, value in values.items():
        if not (name.endswith("_AREA") or name.startswith("GDS_")):
            assert _on_grid(value), name
    assert R.SD_STRIPE == pytest.approx(R.LICON + 2 * R.LICON_GATE_SPACE)
    assert R.STACK_MID_DIFF >= R.DIFF_OVERHANG_GATE - 1e-9            # poly.7 between stacked gates
    assert R.STACK_MID_DIFF >= R.LICON + 2 * 0.055 - 1e-9     # licon.11: a dummy's contact fits between gates
    assert R.TRACK_WIDTH >= R.VIA + 2 * R.MET1_VIA_ENC - 1e-9


def _float_literals(path: Path):
    tree = ast.parse(path.read_text())
    for node in ast.walk(tree):
        if isinstance(node, ast.Constant) and isinstance(node.value, float):
            yield node.lineno, node.value


@pytest.mark.parametrize("path", DRAWING_FILES, ids=lambda p: str(p.relative_to(SRC)))
def test_no_dimension_outside_rules(path):
    """Generators take every dimension from rules.py by name: no float literal other than 0, halves and
    multiples of a named stripe, or a tolerance."""
    stray = [(line, value) for line, value in _float_literals(path) if value not in ALLOWED_FLOATS]
    assert not stray, f"{path.name}: dimensions typed in place (line, value): {stray}; name them in rules.py"


# --- primitives --------------------------------------------------------------------------------------------

def test_cut_row_keeps_spacing_and_enclosure():
    for x1 in (0.55, 1.07, 2.14, 23.475, 23.48):
        xs = cut_row(0.0, x1, R.LICON, R.LICON_SPACE, R.LICON_DIFF_ENC)
        assert xs[0] - R.LICON / 2 >= R.LICON_DIFF_ENC - 1e-9
        assert xs[-1] + R.LICON / 2 <= x1 - R.LICON_DIFF_ENC + 1e-9
        assert all(np.diff(xs) >= R.LICON + R.LICON_SPACE - 1e-9)
        assert all(_on_grid(x - R.LICON / 2) for x in xs)


def test_nfet_geometry_and_ports():
    nets = nfet_mod.Nets("d", "g", "s", "b")
    dev = nfet_mod.nfet(2.14, 0.75, name="m1", nets=nets)
    (diff,) = dev.on(L.DIFF)
    assert _box(diff) == (0.0, 0.0, 2.14, round(2 * R.SD_STRIPE + 0.75, 4))
    gate = [p for p in dev.on(L.POLY) if _box(p)[1] == R.SD_STRIPE]
    assert gate and _box(gate[0])[3] - _box(gate[0])[1] == pytest.approx(0.75)
    assert _box(gate[0])[2] == pytest.approx(2.14 + R.GATE_ENDCAP)
    cuts = dev.on(L.LICON)
    assert all(_box(c)[2] - _box(c)[0] == pytest.approx(R.LICON) for c in cuts)
    sd = [c for c in cuts if _box(c)[0] >= 0]
    assert len(sd) == 2 * len(cut_row(0, 2.14, R.LICON, R.LICON_SPACE, R.LICON_DIFF_ENC))
    # S/D cuts keep LICON_GATE_SPACE to the gate
    assert min(abs(_box(c)[3] - R.SD_STRIPE) for c in sd) == pytest.approx(R.LICON_GATE_SPACE)
    # the gate contact keeps POLY_LICON_DIFF_SPACE to the diffusion
    gate_cut = [c for c in cuts if _box(c)[2] <= 0]
    assert len(gate_cut) == 1 and -_box(gate_cut[0])[2] == pytest.approx(R.POLY_LICON_DIFF_SPACE)
    assert set(dev.ports) >= {"bottom", "top", "gate", "gate_poly", "diff_top"}
    assert dev.ports["bottom"].y == pytest.approx(R.SD_STRIPE / 2)
    (nsdm,) = dev.on(L.NSDM)
    assert _box(nsdm)[0] == pytest.approx(-R.NSDM_ENC_DIFF)


def test_nfet_spice_line():
    nets = nfet_mod.Nets("iout", "d1", "b1u0_x", "vss")
    dev = nfet_mod.nfet(2.14, 0.15, name="b1u0_swp", nets=nets)
    assert dev.spice == ["Xb1u0_swp iout d1 b1u0_x vss sky130_fd_pr__nfet_01v8 w=2.14 l=0.15"]
    assert nfet_mod.spice_line("a", nfet_mod.Nets("1", "2", "3", "4"), 1.0, 0.5).endswith("w=1 l=0.5")


def test_nfet_refuses_below_minimum():
    with pytest.raises(ValueError, match="minimum"):
        nfet_mod.nfet(0.3, 0.15, name="x", nets=nfet_mod.Nets("d", "g", "s", "b"))


def test_poly_contact_enclosures():
    c = contact.poly_contact(0.0, 0.0)
    (cut,) = c.on(L.LICON)
    (pad,) = c.on(L.POLY)
    (npc,) = c.on(L.NPC)
    assert _box(cut)[0] - _box(pad)[0] == pytest.approx(R.POLY_LICON_ENC)
    assert _box(cut)[0] - _box(npc)[0] == pytest.approx(R.NPC_ENC_POLY_LICON)


def test_via_stack_enclosures():
    s = via_stack.via_stack(1.0, 1.0, "li", "met2")
    (mc,) = s.on(L.MCON)
    (vi,) = s.on(L.VIA)
    m1 = s.on(L.MET1)
    (m2,) = s.on(L.MET2)
    m1_mcon = [p for p in m1 if _box(p)[3] - _box(p)[1] == pytest.approx(R.MCON + 2 * R.MET1_MCON_ENC_END)]
    assert m1_mcon and _box(mc)[0] - _box(m1_mcon[0])[0] >= R.MET1_MCON_ENC - 1e-9
    assert min(_box(vi)[0] - _box(m2)[0], _box(vi)[1] - _box(m2)[1]) == pytest.approx(R.MET2_VIA_ENC)
    assert max(_box(vi)[0] - _box(m2)[0], _box(vi)[1] - _box(m2)[1]) == pytest.approx(R.MET2_VIA_ENC_END)
    assert s.ports["top"].layer == L.MET2
    with pytest.raises(ValueError):
        via_stack.via_stack(0, 0, "met2", "li")


def test_pin_is_shape_and_label():
    p = pin_mod.pin("iref", 0, 0, 0.5, 0.3, "met2")
    assert [(q.layer, q.datatype) for q in p.polygons] == [L.MET2_PIN]
    (label,) = p.labels
    assert label.text == "iref" and (label.layer, label.texttype) == L.MET2_LABEL
    with pytest.raises(ValueError):
        pin_mod.pin("x", 0, 0, 1, 1, "met5")


def test_tap_ring_layers_and_port():
    ring = ring_mod.tap_ring(0, 0, 5, 3)
    taps = ring.on(L.TAP)
    assert len(taps) == 4
    x0, y0, x1, y1 = np.array([_box(t) for t in taps]).T
    assert (x0.min(), y0.min(), x1.max(), y1.max()) == pytest.approx(
        (-R.TAP_RING_WIDTH, -R.TAP_RING_WIDTH, 5 + R.TAP_RING_WIDTH, 3 + R.TAP_RING_WIDTH))
    psdm = np.array([_box(p) for p in ring.on(L.PSDM)])
    assert psdm[:, 0].min() == pytest.approx(-R.TAP_RING_WIDTH - R.PSDM_ENC_TAP)
    assert ring.on(L.LICON) and ring.on(L.MCON) and ring.on(L.MET1) and ring.on(L.LI)
    assert ring.ports["ring"].layer == L.MET1


# --- the guard-ring check ----------------------------------------------------------------------------------

def _write(tmp_path, name, shapes: Primitive, top="t"):
    lib = gdstk.Library()
    lib.add(shapes.to_cell(top))
    path = tmp_path / f"{name}.gds"
    lib.write_gds(str(path))
    return path


def _ring_case(gap=None, diff_outside=False):
    shapes = Primitive()
    shapes.add(ring_mod.tap_ring(0, 0, 5, 3))
    shapes.polygons.append(rect(1, 1, 2, 2, L.DIFF))
    if diff_outside:
        shapes.polygons.append(rect(7, 1, 8, 2, L.DIFF))
    if gap is not None:
        keep = [p for p in shapes.polygons if (p.layer, p.datatype) != L.TAP]
        # the right side of the ring split by a gap of `gap` um
        t = R.TAP_RING_WIDTH
        pieces = [rect(-t, -t, 5 + t, 0, L.TAP), rect(-t, 3, 5 + t, 3 + t, L.TAP), rect(-t, 0, 0, 3, L.TAP),
                  rect(5, 0, 5 + t, 1.5, L.TAP), rect(5, 1.5 + gap, 5 + t, 3, L.TAP)]
        shapes.polygons = keep + pieces
    return shapes


def test_ring_check_closed(tmp_path):
    ok, msg = checks.guard_ring_closed(_write(tmp_path, "closed", _ring_case()), "t")
    assert ok, msg


@pytest.mark.parametrize("gap", [0.005, 0.1, 1.0])
def test_ring_check_gap_fails(tmp_path, gap):
    ok, msg = checks.guard_ring_closed(_write(tmp_path, "gap", _ring_case(gap=gap)), "t")
    assert not ok and "open" in msg


def test_ring_check_touching_pieces_are_closed(tmp_path):
    """Abutting tap pieces (as gdstk's boolean may return them) still make a closed ring."""
    ok, msg = checks.guard_ring_closed(_write(tmp_path, "abut", _ring_case(gap=0.0)), "t")
    assert ok, msg


def test_ring_check_diff_outside_fails(tmp_path):
    ok, msg = checks.guard_ring_closed(_write(tmp_path, "out", _ring_case(diff_outside=True)), "t")
    assert not ok and "(7.0" in msg


def test_ring_check_no_tap_or_no_cell(tmp_path):
    shapes = Primitive(polygons=[rect(1, 1, 2, 2, L.DIFF)])
    path = _write(tmp_path, "none", shapes)
    assert checks.guard_ring_closed(path, "t")[0] is False
    ok, msg = checks.guard_ring_closed(path, "missing")
    assert not ok and "missing" in msg


def test_rasterise_handles_a_non_rectangular_polygon():
    tri = [np.array([[0, 0], [1, 0], [0, 1]], dtype=float)]
    mask = checks.rasterise(tri, 0, 0, 200, 200)
    assert mask.sum() == pytest.approx(200 * 200 / 2, rel=0.02)


# --- the cs DAC cells --------------------------------------------------------------------------------------

def _device_lines(text: str) -> collections.Counter:
    return collections.Counter(line.split()[0] + " " + " ".join(line.split()[1:]) for line in text.splitlines()
                               if line.startswith("X"))


def test_cs_layout_netlist_equals_schematic(sizing2):
    """The primitives' device lines, as the array wires them, are the schematic (the LVS reference)."""
    assert _device_lines(cs_top.expected_netlist(sizing2)) == _device_lines(cs_dac(sizing2))


@pytest.mark.parametrize("variant", cs_unit.VARIANTS)
def test_cs_unit_ports_and_grid(sizing2, variant):
    u = cs_unit.unit(sizing2["devices"], variant, "u", 1)
    roles = {k.split(".")[1] for k in u.ports if k.startswith(("up.", "down."))}
    expected = {"active": {"vss", "iref", "iout", "ioutn", "d", "db"}, "ref": {"vss", "iref"},
                "dummy": {"vss"}}[variant]
    assert roles == expected
    for p in u.polygons:
        assert all(_on_grid(v) for v in np.asarray(p.points).ravel())
    assert len(u.spice) == 4


def test_cs_slot_variants_share_one_geometry(sizing2):
    """Active, ref and dummy slots differ in their wiring only: one drawing of strips, gates and implants, so every
    slot of the row has the same devices at the same places."""
    def drawing(variant):
        u = cs_unit.unit(sizing2["devices"], variant)
        return sorted(_box(p) for layer in (L.DIFF, L.POLY, L.NSDM, L.NPC) for p in u.on(layer))

    assert drawing("active") == drawing("ref") == drawing("dummy")
    # strip A is one diffusion of the full width: cs below, cas above, STACK_MID_DIFF of bare diffusion between
    f = cs_floorplan.unit_frame(sizing2["devices"])
    dummy = cs_unit.unit(sizing2["devices"], "dummy")
    strip_a = sorted(_box(p) for p in dummy.on(L.DIFF) if _box(p)[3] <= f.y["a_top"] + 1e-9)
    assert [b[0] for b in strip_a] == [0.0] * len(strip_a) and {b[2] for b in strip_a} == {f.w_a}
    assert strip_a[0][1] == 0.0 and strip_a[-1][3] == f.y["a_top"]
    assert all(a[3] == b[1] for a, b in zip(strip_a, strip_a[1:]))             # abutting: no gap, no step
    assert f.y["g_cas0"] - f.y["g_cs1"] == pytest.approx(R.STACK_MID_DIFF)
    # the dummy contacts that diffusion (its stack node is vss): its cuts keep LICON_GATE_SPACE to both gates
    mid = [_box(c) for c in dummy.on(L.LICON) if f.y["g_cs1"] < _box(c)[1] and _box(c)[3] < f.y["g_cas0"]]
    assert mid and all(c[1] - f.y["g_cs1"] == pytest.approx(R.LICON_GATE_SPACE) for c in mid)
    assert all(f.y["g_cas0"] - c[3] == pytest.approx(R.LICON_GATE_SPACE) for c in mid)


def test_cs_slot_pitch_keeps_spacings(sizing2):
    pitch, (x0, _, x1, _) = cs_array.slot_pitch(sizing2["devices"])
    assert _on_grid(pitch) and pitch >= x1 - x0 - 2 * R.TAP_RING_WIDTH
    fp = cs_array.plan(sizing2)
    assert len(fp.slots) == len(sizing2["units"]) + sizing2["n_dummy"]
    assert fp.slots[0]["kind"] == fp.slots[-1]["kind"] == "dummy"


@pytest.fixture(scope="module")
def built(tmp_path_factory, sizing2):
    out = tmp_path_factory.mktemp("cs_layout")
    sizing_path = write_json(out / "sizing.json", sizing2)
    return build(CS, sizing_path, out / "layout"), sizing2


def _labels(gds, top):
    lib = gdstk.read_gds(str(gds))
    cells = {c.name: c for c in lib.cells}
    return cells, [(lab.text, (lab.layer, lab.texttype)) for lab in cells[top].get_labels(depth=None)]


def test_cs_build_writes_one_top_with_pins(built):
    gds, sizing = built
    assert gds.name == f"{sizing['cell']}.gds"
    cells, labels = _labels(gds, sizing["cell"])
    assert [c.name for c in gdstk.read_gds(str(gds)).top_level()] == [sizing["cell"]]
    names = [t for t, _ in labels]
    assert sorted(names) == sorted(CS.pins(sizing))          # the common interface; each pin once, one vss
    assert dict(labels)["vss"] == L.MET1_LABEL
    assert all(layer == L.MET2_LABEL for t, layer in labels if t != "vss")
    # no vdd: the cs array takes nothing from the supply, and a pin that reaches nothing is a floating island
    assert "vdd" not in names
    for name, cell in cells.items():                           # labels only on the top: no same-name merges
        if name != sizing["cell"]:
            assert not cell.labels, name
    top = cells[sizing["cell"]]
    (x0, y0), (x1, y1) = top.bounding_box()
    assert (x1 - x0) * (y1 - y0) < 3000.0 / 4


def test_cs_ring_closed_and_a_copy_without_it_caught(built, tmp_path):
    gds, sizing = built
    ok, msg = checks.guard_ring_closed(gds, sizing["cell"])
    assert ok, msg
    # the planted fault "no-ring" (tests/faults/cs.py), here on the 2-bit row: the ring's tap, contacts, li and
    # implant taken away, its met1 (the vss routing and its pin) left
    bare = tmp_path / "no_ring.gds"
    cs_faults.no_ring(gds, bare, sizing)
    ok, msg = checks.guard_ring_closed(bare, sizing["cell"])
    assert not ok
    # the copy keeps the ring's met1 and its one vss pin: only the tap ring is gone
    cells, labels = _labels(bare, sizing["cell"])
    assert [t for t, _ in labels].count("vss") == 1
    drawn = {c.name: c for c in gdstk.read_gds(str(gds)).cells}[sizing["cell"]]
    kept = cells[sizing["cell"]].polygons
    assert not [p for p in kept if (p.layer, p.datatype) in (L.TAP, L.PSDM, L.LICON, L.LI, L.MCON)]
    assert sorted(map(_box, [p for p in kept if (p.layer, p.datatype) == L.MET1])) == \
        sorted(map(_box, [p for p in drawn.polygons if (p.layer, p.datatype) == L.MET1]))


def test_build_refuses_an_undrawn_block(tmp_path):
    from patap.errors import PatapError
    undrawn = [b for b in map(blocks.get, blocks.BLOCKS) if b.cells is None]
    for block in undrawn:
        with pytest.raises(PatapError, match="no layout generator"):
            build(block, tmp_path / "s.json", tmp_path)


@pytest.mark.parametrize("bits", [2, 5])
def test_cs_hand_area_model_against_the_drawn_row(tmp_path, bits):
    """The sizing's area model of the row against the bounding box the generator draws (gdstk reads it)."""
    from patap.area import drawn_area_um2
    sizing = cs_sizing.size(bits, 40e-6)
    gds = build(CS, write_json(tmp_path / "sizing.json", sizing), tmp_path / "layout")
    drawn = drawn_area_um2(gds, sizing["cell"])["area_um2"]
    assert sizing["predicted"]["area_um2"] == pytest.approx(drawn, rel=0.02)


def test_guard_ring_must_be_p_plus(tmp_path):
    """The guard ring is the p+ tap (tap under psdm): the same ring drawn n+ (nsdm) encloses nothing."""
    shapes = Primitive()
    shapes.add(ring_mod.tap_ring(0, 0, 5, 3, implant="n"))
    shapes.polygons.append(rect(1, 1, 2, 2, L.DIFF))
    ok, msg = checks.guard_ring_closed(_write(tmp_path, "nring", shapes), "t")
    assert not ok and "no p+ tap" in msg


def _pfet_case(ring: str | None, gap: float | None = None):
    """A p+ diffusion in an n-well, with an n+ ring round it (ring="n"), a p+ one (ring="p") or none; `gap`
    cuts the ring's right side."""
    shapes = Primitive()
    shapes.polygons += [rect(1, 1, 2, 2, L.DIFF), rect(0.8, 0.8, 2.2, 2.2, L.PSDM), rect(-1, -1, 6, 4, L.NWELL)]
    if ring is not None:
        r = ring_mod.tap_ring(0, 0, 5, 3, implant=ring, metal=False)
        if gap is not None:
            t = R.TAP_RING_WIDTH
            r.polygons = [p for p in r.polygons if (p.layer, p.datatype) != L.TAP] + [
                rect(-t, -t, 5 + t, 0, L.TAP), rect(-t, 3, 5 + t, 3 + t, L.TAP), rect(-t, 0, 0, 3, L.TAP),
                rect(5, 0, 5 + t, 1.5, L.TAP), rect(5, 1.5 + gap, 5 + t, 3, L.TAP)]
        shapes.add(r)
    return shapes


@pytest.mark.parametrize("ring, gap, closed", [
    ("n", None, True), ("n", 0.0, True),          # closed, and closed of abutting pieces
    ("n", R.GRID, False), ("n", 1.0, False),      # a gap one grid step wide, and a wide one
    ("p", None, False), (None, None, False),      # a p+ ring is no n-well contact; no ring at all
])
def test_nwell_ring_check(tmp_path, ring, gap, closed):
    ok, msg = checks.nwell_ring_closed(_write(tmp_path, "pfet", _pfet_case(ring, gap)), "t")
    assert ok is closed, msg


def test_nwell_ring_check_passes_a_layout_without_pfets(tmp_path):
    ok, msg = checks.nwell_ring_closed(_write(tmp_path, "closed", _ring_case()), "t")
    assert ok and "no pfet" in msg
