"""res_high_po_0p35 primitive and matched resistor row: geometry and SPICE, refused lengths, and sign-off through
the real tools (KLayout and Magic DRC, Magic extraction, netgen LVS) of a lone resistor and of a row of 2 active
units in parallel with a dummy at each end, each inside a closed p+ tap ring, plus faults the tests make on copies
of the drawn lone resistor: a head's slot cut in two (KLayout licon.2, not Magic), the npc taken away (the device
vanishes: LVS fails), and a reference of twice the drawn length (a property error)."""
from concurrent.futures import ThreadPoolExecutor

import gdstk
import pytest

from patap.errors import PatapError
from patap.layout import layers as L, rules as R
from patap.layout.geom import Port, Primitive, bbox, rect
from patap.layout.primitives.pin import pin
from patap.layout.primitives.res_high_po import MODEL, res_high_po, rpm_outline, spice_line
from patap.layout.primitives.resistor_row import pitch, resistor_row, strap
from patap.layout.primitives.tap_ring import tap_ring
from patap.signoff import extract, extract_lvs, extract_rc, klayout_drc, lvs, magic_drc, new_run_dir

from faults import shapes

L_LONE = 19.13
L_ROW = 5.0
SLOT_CUT_GAP = 0.10      # a cut across a head's licon slot, below licon.2's 0.17 (FLOW-NOTES: KLayout flags it, Magic
                         # regenerates its own cuts and does not)


def _box(poly):
    (x0, y0), (x1, y1) = poly.bounding_box()
    return round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4)


def _size(poly):
    x0, y0, x1, y1 = _box(poly)
    return round(x1 - x0, 4), round(y1 - y0, 4)


# --- geometry and SPICE ------------------------------------------------------------------------------------

def test_lone_resistor_geometry():
    dev = res_high_po(L_LONE, name="R1", r0="a", r1="b", body="vss", x_um=1.0, y_um=2.0)
    (poly,) = dev.on(L.POLY)
    assert _box(poly) == (1.0, 2.0, round(1.0 + L_LONE + 2 * R.RES_HPO_HEAD, 4), round(2.0 + R.RES_HPO_W, 4))
    (marker,) = dev.on(L.POLY_RES_ID)
    assert _size(marker) == (L_LONE, R.RES_HPO_W)                   # extracted l = marker length, w = 0.35
    assert _box(marker)[0] == pytest.approx(1.0 + R.RES_HPO_HEAD)
    (rpm,) = dev.on(L.RPM)
    w, h = _size(rpm)
    assert h >= R.RES_HPO_RPM_WIDTH - 1e-9 and w == pytest.approx(_size(poly)[0] + 2 * R.RES_HPO_RPM_ENC)
    assert (dev.ports["rpm_ll"].x, dev.ports["rpm_ll"].y, dev.ports["rpm_ur"].x, dev.ports["rpm_ur"].y) == \
        _box(rpm) == rpm_outline(L_LONE, x_um=1.0, y_um=2.0)
    for layer, enc in ((L.PSDM, R.RES_HPO_PSDM_ENC), (L.NPC, R.RES_HPO_NPC_ENC)):
        (shape,) = dev.on(layer)
        assert _box(shape) == tuple(round(v, 4) for v in (1.0 - enc, 2.0 - enc, _box(poly)[2] + enc,
                                                          _box(poly)[3] + enc))
    assert dev.on(L.URPM) == []
    # two slots, 0.19 x 2.0 along the body, abutting the marker, with poly and li 0.08 round them
    slots = sorted(dev.on(L.LICON), key=lambda p: _box(p)[0])
    assert [_size(s) for s in slots] == [(R.RES_HPO_SLOT_L, R.RES_HPO_SLOT_W)] * 2
    assert _box(slots[0])[2] == _box(marker)[0] and _box(slots[1])[0] == _box(marker)[2]
    assert _box(slots[0])[0] - _box(poly)[0] == pytest.approx(R.RES_HPO_SLOT_ENC)
    lis = sorted(dev.on(L.LI), key=lambda p: _box(p)[0])
    for li, slot in zip(lis, slots):
        assert _box(li) == tuple(round(v, 4) for v in (_box(slot)[0] - R.RES_HPO_SLOT_ENC, 2.0,
                                                        _box(slot)[2] + R.RES_HPO_SLOT_ENC, 2.0 + R.RES_HPO_W))
    # r0 and r1: met1 landings over an mcon row on each head
    assert len(dev.on(L.MCON)) >= 2 * 4
    for name, slot in (("r0", slots[0]), ("r1", slots[1])):
        port = dev.ports[name]
        assert port.layer == L.MET1
        assert port.x == pytest.approx((_box(slot)[0] + _box(slot)[2]) / 2)
        assert port.y == pytest.approx(2.0 + R.RES_HPO_W / 2)
        assert any(_box(m)[0] < port.x < _box(m)[2] and _box(m)[1] < port.y < _box(m)[3] for m in dev.on(L.MET1))
    assert dev.spice == [f"XR1 a b vss {MODEL} l=19.13"]


def test_spice_line_is_the_schematic_form():
    assert spice_line("r_vi0", "x", "vss", "vss", 10.0) == "Xr_vi0 x vss vss sky130_fd_pr__res_high_po_0p35 l=10"
    assert spice_line("R1", "a", "b", "sub", 2.345) == "XR1 a b sub sky130_fd_pr__res_high_po_0p35 l=2.345"


def test_vertical_resistor_turns_the_drawing():
    flat = res_high_po(3.0, name="R", r0="a", r1="b", body="vss")
    up = res_high_po(3.0, name="R", r0="a", r1="b", body="vss", vertical=True)
    for layer in (L.POLY, L.POLY_RES_ID, L.RPM, L.PSDM, L.NPC, L.LI, L.MET1, L.LICON, L.MCON):
        turned = sorted((y0, x0, y1, x1) for x0, y0, x1, y1 in map(_box, flat.on(layer)))
        assert sorted(map(_box, up.on(layer))) == turned, layer
    assert up.ports["r0"].y < up.ports["r1"].y and up.ports["r0"].x == up.ports["r1"].x
    assert up.spice == flat.spice


def with_slot_cut(drawn: Primitive) -> Primitive:
    """A copy of a drawing with the licon slot of its first resistor's r0 head (the leftmost slot) cut in two,
    SLOT_CUT_GAP apart."""
    out = shapes.copy(drawn)
    slots = [p for p in out.on(L.LICON) if max(_size(p)) == pytest.approx(R.RES_HPO_SLOT_L)]
    first = min(slots, key=lambda p: _box(p)[0])
    out.polygons = shapes.replaced(out.polygons, first, shapes.split(first, SLOT_CUT_GAP))
    return out


def without_npc(drawn: Primitive) -> Primitive:
    """A copy of a drawing with every npc shape taken away."""
    out = shapes.copy(drawn)
    out.polygons = shapes.without(out.polygons, [L.NPC])
    return out


def test_fault_copies_change_only_their_shapes():
    clean = res_high_po(L_LONE, name="R1", r0="a", r1="b", body="vss")
    cut = with_slot_cut(clean)
    pieces = sorted(_box(p) for p in cut.on(L.LICON))
    assert len(pieces) == 3
    assert pieces[1][0] - pieces[0][2] == pytest.approx(SLOT_CUT_GAP) and SLOT_CUT_GAP < R.LICON_SPACE
    slot_r0, slot_r1 = sorted(_box(p) for p in clean.on(L.LICON))
    assert (pieces[0][0], pieces[1][2], pieces[2]) == (slot_r0[0], slot_r0[2], slot_r1)    # the r0 slot, cut
    assert sorted(_box(p) for p in cut.polygons if (p.layer, p.datatype) != L.LICON) == \
        sorted(_box(p) for p in clean.polygons if (p.layer, p.datatype) != L.LICON)
    no_npc = without_npc(clean)
    assert no_npc.on(L.NPC) == [] and len(no_npc.polygons) == len(clean.polygons) - 1
    assert len(clean.on(L.NPC)) == 1 and len(clean.on(L.LICON)) == 2          # the drawn one is left as drawn
    assert cut.spice == no_npc.spice == clean.spice


@pytest.mark.parametrize("l_um, message", [(R.RES_HPO_L_MIN - R.GRID, "below"), (0.3, "below"),
                                           (5.003, "grid"), (10.0012, "grid")])
def test_length_below_minimum_or_off_grid_is_refused(l_um, message):
    with pytest.raises(ValueError, match=message):
        res_high_po(l_um, name="R1", r0="a", r1="b", body="vss")
    with pytest.raises(ValueError, match=message):
        resistor_row(l_um, [("A", "a", "b")], body="vss")


def test_row_geometry_ports_and_spice():
    row = resistor_row(L_ROW, [("A", "p", "q"), ("B", "p", "q")], body="vss", prefix="Rv", n_dummy_each_end=2,
                       x_um=0.5, y_um=1.0)
    bodies = sorted(row.on(L.POLY_RES_ID), key=lambda p: _box(p)[0])
    assert len(bodies) == 6 and all(_size(b) == (R.RES_HPO_W, L_ROW) for b in bodies)
    xs = [_box(b)[0] for b in bodies]
    assert all(b - a == pytest.approx(pitch()) for a, b in zip(xs, xs[1:]))
    assert pitch() == pytest.approx(R.RES_HPO_W + R.RES_HPO_SPACE)
    # one rpm, psdm and npc over the whole row
    assert len(row.on(L.RPM)) == len(row.on(L.PSDM)) == len(row.on(L.NPC)) == 1
    x0, y0, x1, y1 = _box(row.on(L.RPM)[0])
    assert (x0, y0) == (0.5 - R.RES_HPO_RPM_ENC, 1.0 - R.RES_HPO_RPM_ENC)
    assert x1 == pytest.approx(xs[-1] + R.RES_HPO_W + R.RES_HPO_RPM_ENC)
    assert (row.ports["rpm_ll"].x, row.ports["rpm_ur"].y) == (x0, y1)
    assert row.spice == [f"XRvdum0 vss vss vss {MODEL} l=5", f"XRvdum1 vss vss vss {MODEL} l=5",
                         f"XA p q vss {MODEL} l=5", f"XB p q vss {MODEL} l=5",
                         f"XRvdum2 vss vss vss {MODEL} l=5", f"XRvdum3 vss vss vss {MODEL} l=5"]
    names = ["Rvdum0", "Rvdum1", "A", "B", "Rvdum2", "Rvdum3"]
    assert {f"{n}.{p}" for n in names for p in ("r0", "r1", "body")} | {"rpm_ll", "rpm_ur"} == set(row.ports)
    for i, n in enumerate(names):
        assert row.ports[f"{n}.r0"].x == pytest.approx(xs[i] + R.RES_HPO_W / 2)
        assert row.ports[f"{n}.r0"].y == row.ports["A.r0"].y < row.ports[f"{n}.r1"].y == row.ports["A.r1"].y
    bar = strap(row.ports["A.r0"], row.ports["B.r0"])
    assert _size(bar.polygons[0]) == (round(pitch() + R.TRACK_WIDTH, 4), R.TRACK_WIDTH)


def test_row_refuses_bad_units():
    with pytest.raises(ValueError, match="no active units"):
        resistor_row(5.0, [], body="vss")
    with pytest.raises(ValueError, match="repeat"):
        resistor_row(5.0, [("A", "a", "b"), ("A", "a", "b")], body="vss")
    with pytest.raises(ValueError, match="dummy name"):
        resistor_row(5.0, [("dum0", "a", "b")], body="vss")
    with pytest.raises(ValueError, match="not on one line"):
        strap(Port("a", 0.0, 0.0, L.MET1), Port("b", 1.5, 2.5, L.MET1))


# --- sign-off through the real tools -------------------------------------------------------------------------

def _ringed(top: Primitive, dev: Primitive) -> Primitive:
    """A closed p+ tap ring RES_HPO_RING_SPACE outside the rpm, with the vss pin on its bottom side."""
    ll, ur = dev.ports["rpm_ll"], dev.ports["rpm_ur"]
    s = R.RES_HPO_RING_SPACE
    ring = tap_ring(ll.x - s, ll.y - s, ur.x + s, ur.y + s)
    top.add(ring)
    p = ring.ports["ring"]
    top.add(pin("vss", p.x - R.PIN_LENGTH / 2, p.y - R.TAP_RING_WIDTH / 2, p.x + R.PIN_LENGTH / 2,
                p.y + R.TAP_RING_WIDTH / 2))
    return ring


def _landing_pin(name: str, port) -> Primitive:
    h = R.TRACK_WIDTH / 2
    return pin(name, port.x - h, port.y - h, port.x + h, port.y + h)


def _write(top: Primitive, cell: str, path) -> tuple:
    lib = gdstk.Library(unit=R.GDS_UNIT_M, precision=R.GDS_PRECISION_M)
    lib.add(top.to_cell(cell))
    lib.write_gds(str(path))
    return path, cell


def _reference(path, cell: str, lines: list[str]):
    path.write_text(f".subckt {cell} r0 r1 vss\n" + "\n".join(lines) + f"\n.ends {cell}\n")
    return path


def draw_lone(l_um: float) -> Primitive:
    top = Primitive()
    dev = res_high_po(l_um, name="R1", r0="r0", r1="r1", body="vss")
    top.add(dev)
    _ringed(top, dev)
    top.add(_landing_pin("r0", dev.ports["r0"]))
    top.add(_landing_pin("r1", dev.ports["r1"]))
    return top


def draw_row(l_um: float) -> Primitive:
    """2 active units in parallel (strapped head to head) between one dummy each end; dummies' heads run on
    met1 straight to the ring (their body net)."""
    top = Primitive()
    row = resistor_row(l_um, [("RA", "r0", "r1"), ("RB", "r0", "r1")], body="vss", prefix="R")
    top.add(row)
    ring = _ringed(top, row)
    top.add(strap(row.ports["RA.r0"], row.ports["RB.r0"]))
    top.add(strap(row.ports["RA.r1"], row.ports["RB.r1"]))
    h = R.TRACK_WIDTH / 2
    for dummy in ("Rdum0", "Rdum1"):
        for head, side in (("r0", "ring_bottom"), ("r1", "ring_top")):
            a, b = row.ports[f"{dummy}.{head}"], ring.ports[side]
            top.polygons.append(rect(a.x - h, min(a.y, b.y), a.x + h, max(a.y, b.y), L.MET1))
    top.add(_landing_pin("r0", row.ports["RA.r0"]))
    top.add(_landing_pin("r1", row.ports["RA.r1"]))
    return top


def _drc(gds, cell, work, tag):
    return {"klayout": klayout_drc(gds, cell, new_run_dir(work, f"{tag}_k")),
            "magic": magic_drc(gds, cell, new_run_dir(work, f"{tag}_m"))}


def _lvs(gds, cell, work, tag, references):
    netlist = extract_lvs(gds, cell, new_run_dir(work, f"{tag}_x"))
    return {"netlist": netlist.read_text(),
            **{name: lvs(netlist, ref, cell, new_run_dir(work, f"{tag}_lvs_{name}"))
               for name, ref in references.items()}}


def _vanished(gds, cell, work, reference):
    """The no-npc resistor: the driver refuses a netlist without devices; netgen on that netlist must fail."""
    run = new_run_dir(work, "nonpc_x")
    try:
        extract_lvs(gds, cell, run)
        refused = None
    except PatapError as exc:
        refused = str(exc)
    netlist = run / f"{cell}_lvs.spice"
    return {"refused": refused, "netlist": netlist.read_text(),
            "lvs": lvs(netlist, reference, cell, new_run_dir(work, "nonpc_lvs"))}


@pytest.fixture(scope="module")
def signed(tmp_path_factory):
    """Every drawing written once and every tool run once, in parallel threads (each in its own run folder)."""
    work = tmp_path_factory.mktemp("res_high_po")
    lone = draw_lone(L_LONE)
    row = draw_row(L_ROW)
    gds = {
        "lone": _write(lone, "rhp_lone", work / "lone.gds"),
        "row": _write(row, "rhp_row", work / "row.gds"),
        "cut": _write(with_slot_cut(lone), "rhp_cut", work / "cut.gds"),
        "nonpc": _write(without_npc(lone), "rhp_nonpc", work / "nonpc.gds"),
    }
    refs = {
        "lone": _reference(work / "lone.spice", "rhp_lone", lone.spice),
        "lone_2l": _reference(work / "lone_2l.spice", "rhp_lone",
                              [spice_line("R1", "r0", "r1", "vss", 2 * L_LONE)]),
        "row": _reference(work / "row.spice", "rhp_row", row.spice),
        "nonpc": _reference(work / "nonpc.spice", "rhp_nonpc", lone.spice),
    }
    with ThreadPoolExecutor(max_workers=6) as pool:
        jobs = {
            "lone_drc": pool.submit(_drc, *gds["lone"], work, "lone"),
            "row_drc": pool.submit(_drc, *gds["row"], work, "row"),
            "cut_drc": pool.submit(_drc, *gds["cut"], work, "cut"),
            "lone_lvs": pool.submit(_lvs, *gds["lone"], work, "lone",
                                    {"same": refs["lone"], "double": refs["lone_2l"]}),
            "row_lvs": pool.submit(_lvs, *gds["row"], work, "row", {"same": refs["row"]}),
            "nonpc": pool.submit(_vanished, *gds["nonpc"], work, refs["nonpc"]),
            "rc": pool.submit(extract_rc, *gds["lone"], "ngspice()", new_run_dir(work, "lone_rc")),
        }
        return {"lone": lone, "row": row, **{name: job.result() for name, job in jobs.items()}}


def _devices(netlist_text: str, cell: str) -> list[list[str]]:
    return [line.split() for line in extract.subckt_body(netlist_text, cell) if line.startswith("X")]


@pytest.mark.tools
def test_lone_resistor_is_clean_on_both_decks(signed):
    assert signed["lone_drc"]["klayout"]["errors"] == 0 and signed["lone_drc"]["klayout"]["rules"] == {}
    assert signed["lone_drc"]["magic"]["errors"] == 0


@pytest.mark.tools
def test_lone_resistor_extracts_to_its_spice_line_and_passes_lvs(signed):
    result = signed["lone_lvs"]
    (device,) = _devices(result["netlist"], "rhp_lone")
    # Magic's line: the model, the three terminals (substrate = the ring's net), l = marker length, no w
    assert device[1:] == ["r0", "r1", "vss", MODEL, "l=19.13"]
    assert result["same"]["passed"] and result["same"]["pins_ok"] and not result["same"]["property_errors"]


@pytest.mark.tools
def test_reference_at_twice_the_length_is_a_property_error(signed):
    result = signed["lone_lvs"]["double"]
    assert result["match"] and result["property_errors"] and not result["passed"]


@pytest.mark.tools
def test_row_is_clean_and_passes_lvs(signed):
    assert signed["row_drc"]["klayout"]["errors"] == 0 and signed["row_drc"]["klayout"]["rules"] == {}
    assert signed["row_drc"]["magic"]["errors"] == 0
    devices = _devices(signed["row_lvs"]["netlist"], "rhp_row")
    assert len(devices) == 4 and all(d[4:] == [MODEL, "l=5"] for d in devices)
    assert sum(d[1:4] == ["vss"] * 3 for d in devices) == 2
    result = signed["row_lvs"]["same"]
    assert result["passed"] and not result["property_errors"]


@pytest.mark.tools
def test_split_slot_is_caught_by_klayout_licon_2_not_by_magic(signed):
    klayout, magic = signed["cut_drc"]["klayout"], signed["cut_drc"]["magic"]
    assert klayout["errors"] > 0 and set(klayout["rules"]) == {"licon.2"}
    # Magic regenerates its own cuts from the contact area: the split slot is invisible to it
    assert magic["errors"] == 0


@pytest.mark.tools
def test_missing_npc_makes_the_device_vanish_and_lvs_fail(signed):
    result = signed["nonpc"]
    assert result["refused"] is not None and "no devices" in result["refused"]
    assert _devices(result["netlist"], "rhp_nonpc") == []
    assert not result["lvs"]["passed"] and not result["lvs"]["match"]


@pytest.mark.tools
def test_rc_extraction_keeps_the_resistor_as_a_device(signed):
    text = signed["rc"].read_text()
    (device,) = _devices(text, "rhp_lone")
    # the resistor stays the kit's device with its l (its resistance comes from the model), the heads' li/met1
    # become R elements between the pins and the device terminals
    assert device[4:] == [MODEL, "l=19.13"]
    assert [w.split(".")[0] for w in device[1:4]] == ["r0", "r1", "vss"]
    body = extract.subckt_body(text, "rhp_lone")
    assert any(line.startswith("R") and line.split()[1].split(".")[0] == "r0" for line in body)


@pytest.mark.tools
def test_drawn_footprints(signed):
    x0, y0, x1, y1 = rpm_outline(L_LONE)
    assert (round(x1 - x0, 4), round(y1 - y0, 4)) == (round(2 * R.RES_HPO_HEAD + L_LONE + 2 * R.RES_HPO_RPM_ENC, 4),
                                                      R.RES_HPO_RPM_WIDTH)
    bx0, by0, bx1, by1 = bbox(signed["lone"].polygons)
    grow = R.RES_HPO_RING_SPACE + R.TAP_RING_WIDTH + R.PSDM_ENC_TAP
    assert (round(bx1 - bx0, 4), round(by1 - by0, 4)) == (round(x1 - x0 + 2 * grow, 4),
                                                          round(y1 - y0 + 2 * grow, 4))
