"""The V-to-I's layout (gdstk and make only; the tools run in tests/test_vtoi_signoff.py): the drawn devices are
the schematic's, the channel's columns keep apart, pins and labels, the guard strip, and patap's two ring checks on
the drawn cell and on copies of it that the tests edit (the n+ ring taken away, a gap cut in it), beside copies with
R_vi at half length, without its npc and with a cut across a head's slot, each holding the edit it says."""
import collections

import gdstk
import numpy as np
import pytest

from patap import blocks
from patap.io import write_json
from patap.layout import build, checks, layers as L, rules as R
from patap.blocks.vtoi.cells import floorplan as fp, top as vtoi_top
from patap.spice import subckts

from faults import gds as G
from faults import shapes as S
from faults import vtoi as vtoi_faults

VTOI = blocks.get("vtoi")


@pytest.fixture(scope="module")
def sizing():
    return VTOI.size(5, 40e-6)


@pytest.fixture(scope="module")
def built(tmp_path_factory, sizing):
    out = tmp_path_factory.mktemp("vtoi_layout")
    path = write_json(out / "sizing.json", sizing)
    return build(VTOI, path, out / "layout")


def _part(sizing, name: str) -> str:
    return f"{sizing['cell']}_{name}"


def r_vi_at_half_length(polygons: list) -> list:
    """R_vi's cell with every resistor marker (66/13: the extracted l) half as long, its r0 end kept. Not the
    planted fault res-half-length (a stretch of the whole row): only the marker, the length extraction reads."""
    return [S.shortened(p, 0.5) if S.layer_of(p) == L.POLY_RES_ID else p.copy() for p in polygons]


@pytest.fixture(scope="module")
def edited(built, sizing, tmp_path_factory):
    """Copies of the drawn GDS, each with one edit of one part cell: three of the planted faults of
    tests/faults/vtoi.py (the n+ ring stripped, R_vi's npc taken away, a head's licon slot cut in two) and R_vi's
    markers at half length."""
    out = tmp_path_factory.mktemp("vtoi_edited")
    copies = {"r-vi-half-length": G.edited_cell_copy(built, out / "r-vi-half-length.gds", _part(sizing, "rvi"),
                                                     r_vi_at_half_length)}
    for name, fault in (("no-nring", vtoi_faults.no_nring), ("no-npc", vtoi_faults.no_npc),
                        ("slot-cut", vtoi_faults.res_cut_spacing)):
        copies[name] = out / f"{name}.gds"
        fault(built, copies[name], sizing)
    return copies


def _key(words: list[str], nets: dict) -> tuple:
    """A device as netgen compares it: name, model, w and l as numbers, its terminals with the two that netgen
    may swap (a MOS's drain and source, a resistor's ends) in sorted order."""
    params = dict(w.split("=") for w in words if "=" in w)
    model = next(w for w in words[1:] if w.startswith("sky130_fd_pr__"))
    terms = [nets.get(n, n) for n in words[1:words.index(model)]]
    if model.endswith("fet_01v8"):
        terms = [*sorted((terms[0], terms[2])), terms[1], terms[3]]
    else:
        terms = [*sorted(terms[:2]), *terms[2:]]
    w = float(params["w"]) if "w" in params else None
    return (words[0], model, w, float(params["l"]), tuple(terms)), int(params.get("m", 1))


def _flat_schematic_devices(sizing) -> collections.Counter:
    """(name, model, w, l, total m, (d, g, s, b) at the cell's level) of every device of the schematic: the OTA's
    devices seen through its instance's pins."""
    cells = subckts(VTOI.schematic(sizing))
    top, ota = cells[sizing["cell"]], cells[sizing["ota_cell"]]
    out = collections.Counter()

    def add(line, nets):
        key, m = _key(line.split(), nets)
        out[key] += m

    for line in top.body:
        if line.split()[-1] == sizing["ota_cell"]:
            pins = line.split()[1:-1]
            inside = dict(zip(ota.pins, pins))
            for ota_line in ota.body:
                add(ota_line, inside)
        else:
            add(line, {})
    return out


def _drawn_devices(lines) -> collections.Counter:
    out = collections.Counter()
    for line in lines:
        key, m = _key(line.split(), {})
        out[key] += m
    return out


def test_drawn_devices_are_the_schematics(sizing):
    """Every device the primitives draw, with its size, finger count and nets (the OTA's flattened), is a device
    of the LVS reference, and nothing else is drawn."""
    drawn = _drawn_devices(vtoi_top.expected_devices(sizing))
    assert drawn == _flat_schematic_devices(sizing)


def test_pair_fingers_are_a_common_centroid():
    for m in (4, 8, 12):
        one, two = fp.pair_fingers(m)
        assert one.count("inp") == two.count("inn") == m // 2 and len(one) == len(two) == m
        positions = {d: [i for i, f in enumerate(one) if f == d] + [len(one) + i for i, f in enumerate(two) if f == d]
                     for d in ("inp", "inn")}
        # both devices balance round the same centre, along the stacks and between them
        assert np.mean(positions["inp"]) == pytest.approx(np.mean(positions["inn"]))
    with pytest.raises(ValueError, match="multiple of 4"):
        fp.pair_fingers(6)


def test_stripes_follow_the_fingers():
    devs = {"a": fp.Device("a", "d1", "g", "tail", "b"), "b": fp.Device("b", "out", "g2", "tail", "b")}
    assert fp.stripes_for(["a", "a", "b", "b"], devs, "tail") == ["tail", "d1", "tail", "out", "tail"]
    with pytest.raises(ValueError, match="cannot follow"):
        fp.stripes_for(["a", "b"], devs, "tail")


def test_channel_columns_keep_apart(sizing):
    plan = fp.plan(sizing)
    assert fp.collisions(plan.columns, plan.bus_y) == []
    # every bus holds one net; the pin nets and vss are buses, row P comes down to them and row N goes up
    assert set(plan.bus_y) == set(fp.BUS_ORDER) and len(set(plan.bus_y.values())) == len(fp.BUS_ORDER)
    assert {c.net for c in plan.columns} == set(fp.BUS_ORDER)
    assert all(c.y_port == plan.y_top for c in plan.columns if c.row == "P")
    assert all(c.y_port <= plan.y_bottom for c in plan.columns if c.row == "N")
    # a column of another net placed one grid step too close to an existing one is found
    c = plan.columns[0]
    other = next(n for n in fp.BUS_ORDER if n != c.net)
    near = fp.Column(other, c.x + R.TRACK_PITCH - R.GRID, c.y_port, c.row)
    assert fp.collisions([c, near], plan.bus_y)
    far = fp.Column(other, c.x + R.TRACK_PITCH, c.y_port, c.row)
    assert not fp.collisions([c, far], plan.bus_y)


def _cells(gds):
    return {c.name: c for c in gdstk.read_gds(str(gds)).cells}


def test_one_top_with_its_pins_and_labels(built, sizing):
    cells = _cells(built)
    top = cells[sizing["cell"]]
    assert [c.name for c in gdstk.read_gds(str(built)).top_level()] == [sizing["cell"]]
    pins = {(p.layer, p.datatype) for p in top.polygons} & {L.MET1_PIN, L.MET2_PIN}
    assert pins == {L.MET1_PIN, L.MET2_PIN}
    texts = collections.Counter(lab.text for lab in top.labels)
    assert set(texts) == set(VTOI.pins(sizing)) | set(fp.LABELS) and max(texts.values()) == 1
    # a pin is a pin shape with its label; the internal nets carry a label alone (no pin shape under it)
    pin_shapes = [p for p in top.polygons if (p.layer, p.datatype) in (L.MET1_PIN, L.MET2_PIN)]
    assert len(pin_shapes) == len(VTOI.pins(sizing))
    for lab in top.labels:
        under = [p for p in pin_shapes if p.contain(lab.origin)]
        assert bool(under) == (lab.text in VTOI.pins(sizing)), lab.text
    for name, cell in cells.items():                      # labels only on the top: no same-name merges
        if name != sizing["cell"]:
            assert not cell.labels, name


def test_rings_closed_on_the_drawn_cell(built, sizing):
    for check in (checks.guard_ring_closed, checks.nwell_ring_closed):
        ok, msg = check(built, sizing["cell"])
        assert ok, msg


def test_a_copy_without_the_n_ring_is_caught_by_the_nwell_ring_check(edited, sizing):
    ok, msg = checks.nwell_ring_closed(edited["no-nring"], sizing["cell"])
    assert not ok and "n+ tap" in msg
    assert checks.guard_ring_closed(edited["no-nring"], sizing["cell"])[0]


def test_nwell_ring_check_finds_a_gap(tmp_path, built, sizing):
    """The drawn cell with one piece cut out of its n+ ring's tap (the gap one grid step wide) fails the check."""
    lib = gdstk.read_gds(str(built))
    cells = {c.name: c for c in lib.cells}
    pmos = cells[f"{sizing['cell']}_pmos"]
    taps = [p for p in pmos.polygons if (p.layer, p.datatype) == L.TAP]
    (x0, y0), (x1, y1) = taps[0].bounding_box()
    pmos.remove(taps[0])
    mid = R.snap((x0 + x1) / 2)
    for a, b in ((x0, mid), (mid + R.GRID, x1)):
        if b > a:
            pmos.add(gdstk.rectangle((a, y0), (b, y1), layer=L.TAP[0], datatype=L.TAP[1]))
    cut = tmp_path / "cut.gds"
    lib.write_gds(str(cut))
    ok, msg = checks.nwell_ring_closed(cut, sizing["cell"])
    assert not ok and "open" in msg


def _flat(gds, sizing, layer):
    lib = gdstk.read_gds(str(gds))
    flat = {c.name: c for c in lib.cells}[sizing["cell"]].copy("flat").flatten()
    return [p for p in flat.polygons if (p.layer, p.datatype) == layer]


def _lengths(polys):
    return sorted(round(max(np.ptp(p.points[:, 0]), np.ptp(p.points[:, 1])), 3) for p in polys)


def test_a_copy_with_r_vi_at_half_length_reads_half_the_schematic_length(built, edited, sizing):
    """R_vi's markers (the l Magic extracts) are the schematic's length on the drawn cell: every unit and dummy of
    the R_vi row, and nothing else drawn is a resistor; the copy's are half of it."""
    schematic = {k[0]: k[3] for k in _flat_schematic_devices(sizing) if k[1].endswith("res_high_po_0p35")}
    assert set(schematic) == {"Xrvi0", "Xrvi1", "Xrvidum0", "Xrvidum1"}
    assert _lengths(_flat(built, sizing, L.POLY_RES_ID)) == sorted(schematic.values())
    assert _lengths(_flat(edited["r-vi-half-length"], sizing, L.POLY_RES_ID)) == \
        sorted(R.snap(v / 2) for v in schematic.values())


def test_fault_copies_edit_what_they_say(built, edited, sizing):
    """Each copy differs from the drawn cell in its one edit, on the layers it names and nowhere else."""
    def shapes_by_layer(gds):
        lib = gdstk.read_gds(str(gds))
        flat = {c.name: c for c in lib.cells}[sizing["cell"]].copy("flat").flatten()
        out = collections.defaultdict(collections.Counter)
        for p in flat.polygons:
            out[(p.layer, p.datatype)][S.box(p)] += 1
        return out

    clean = shapes_by_layer(built)
    changed = {}
    for name, gds in edited.items():
        copy = shapes_by_layer(gds)
        changed[name] = {layer for layer in set(clean) | set(copy) if clean[layer] != copy[layer]}
    assert changed == {"no-nring": {L.TAP, L.LICON, L.NSDM, L.MCON}, "r-vi-half-length": {L.POLY_RES_ID},
                       "no-npc": {L.NPC}, "slot-cut": {L.LICON}}
    res_box = [p.bounding_box() for p in _flat(built, sizing, L.RPM)]

    def npc_over(gds):
        return [p for p in _flat(gds, sizing, L.NPC)
                if any(p.bounding_box()[0][0] <= b[0][0] + R.RES_HPO_RPM_ENC and
                       p.bounding_box()[1][0] >= b[1][0] - R.RES_HPO_RPM_ENC for b in res_box)]
    assert npc_over(built) and not npc_over(edited["no-npc"])

    def slots(gds):
        return [p for p in _flat(gds, sizing, L.LICON) if np.ptp(p.points[:, 1]) > R.LICON + R.GRID]
    assert len(slots(edited["slot-cut"])) == len(slots(built)) + 1
    # the n+ ring's tap is gone from row P; the p+ guard ring and strip stay
    assert len(_flat(edited["no-nring"], sizing, L.TAP)) < len(_flat(built, sizing, L.TAP))
    assert checks.guard_ring_closed(edited["no-nring"], sizing["cell"])[0]


def test_guard_strip_joins_the_ring(built, sizing):
    """The p+ strip between row N and the channel is tap joined to the ring's (one tap shape after a merge)."""
    plan = fp.plan(sizing)
    y0, y1 = fp.strip_y()
    tap = [p for p in plan.nmos.polygons if (p.layer, p.datatype) == L.TAP]
    assert len(tap) == 1
    (x0, sy0), (x1, sy1) = tap[0].bounding_box()
    assert (sy0, sy1) == pytest.approx((y0, y1)) and x0 == pytest.approx(plan.ring[0])
    # every nfet's diffusion is below the strip, at least RING_TO_DIFF from it
    diffs = [p for p in plan.nmos.polygons if (p.layer, p.datatype) == L.DIFF]
    assert max(p.bounding_box()[1][1] for p in diffs) <= y0 - R.GUARD_STRIP_SPACE + 1e-9


def test_hand_area_model_against_the_drawn_cell(built, sizing):
    """The sizing's area (milestone 1's frame: device rows, +25 % wiring, a ring) against the drawn bounding box:
    it runs 11 % under (the channel's ten buses and the guard strip are more than a quarter of the devices); the
    r2r and string predictions add it, so it must not drift further unseen."""
    from patap.area import drawn_area_um2
    drawn = drawn_area_um2(built, sizing["cell"])["area_um2"]
    assert sizing["predicted"]["area_um2"] == pytest.approx(drawn, rel=0.15)
    assert sizing["predicted"]["area_um2"] < drawn


def test_a_strip_without_a_ring_takes_its_vss_from_the_columns_that_cross_it():
    """Without its own ring (as the r2r DAC draws the V-to-I) the guard strip is tied to vss by an mcon under each
    row N vss column over it, and its psdm encloses its left end too; with the ring it has neither (it is joined to
    the ring's tap). A strip with no vss column over it is refused, and so is a tie off the strip: an mcon's half
    inside its end passes, one grid step further fails."""
    cols = [fp.Column("vss", 1.0, 0.0, "N"), fp.Column("x", 2.0, 0.0, "N"), fp.Column("vss", 3.0, 5.0, "P"),
            fp.Column("vss", 9.0, 0.0, "N")]
    assert fp.strip_ties(cols, 0.0, 5.0) == (1.0,)
    with pytest.raises(ValueError, match="would float"):
        fp.strip_ties(cols[1:3], 0.0, 5.0)

    def layer(strip, name):
        return [q.bounding_box() for q in strip.polygons if (q.layer, q.datatype) == name]

    alone = fp.guard_strip(0.0, 5.0, (1.0,))
    assert [round(float(b[0][0]), 4) for b in layer(alone, L.MCON)] == [round(1.0 - R.MCON / 2, 4)]
    assert layer(alone, L.PSDM)[0][0][0] == pytest.approx(-R.PSDM_ENC_TAP)
    ringed = fp.guard_strip(0.0, 5.0)
    assert not layer(ringed, L.MCON) and layer(ringed, L.PSDM)[0][0][0] == pytest.approx(0.0)
    fp.guard_strip(0.0, 5.0, (R.snap(5.0 - R.MCON / 2),))
    with pytest.raises(ValueError, match="does not cross"):
        fp.guard_strip(0.0, 5.0, (R.snap(5.0 - R.MCON / 2 + R.GRID),))
