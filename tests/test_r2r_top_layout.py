"""The r2r DAC's top cell (sizing["cell"], src/patap/blocks/r2r/cells/dac.py): the resistor core, the rail buffer and
the V-to-I's own cell (vtoi_b5, drawn by the V-to-I's generators from the r2r sizing's "vtoi" part) placed as
references, the channel between them, one p+ ring and the DAC's pins. Built through r2r's one Makefile the way
patap.layout.build builds it (make -B, the default target), then signed off with the real tools: the kit's full
KLayout deck and Magic drc(full) at 0, both ring checks, Magic's LVS extraction and netgen against the r2r
schematic itself (patap.blocks.r2r.schematic) with the pin-order check on the DAC interface
(Block.interfaces). A reference with the top's vin on the buffer's vr instead (Xvi's vin pin moved) must fail. The
drawn area and its split are printed against the hand 3,654 um2 and the 3,000 um2 row (pytest -s)."""
from pathlib import Path

import gdstk
import pytest

from patap import blocks, spice
from patap.io import write_json
from patap.layout import OWN_RING, build, checks, own_ring
from patap.blocks.r2r import pins as dac_pins, schematic
from patap.blocks.r2r.cells import buffer_plan, dac, floorplan
from patap.layout import layers as L
from patap.layout import rules as R
from patap.signoff import magic_drc, new_run_dir
from r2r_cells import sign_cell

R2R = blocks.get("r2r")
HAND_TOTAL_UM2 = 3752          # the sizing's hand total today (patap size r2r)
AREA_ROW_UM2 = 3000            # the spec's area row


@pytest.fixture(scope="module")
def sizing():
    return R2R.size(5, 40e-6)


def test_block_cells_is_set():
    assert R2R.cells is not None and (R2R.cells / "Makefile").is_file()
    assert R2R.cells == Path(dac.__file__).resolve().parent


def test_channel_nets_are_the_schematics_crossings(sizing):
    """The nets the channel wires are exactly those the schematic's top shares between the three cells' devices
    (gf stays in the buffer)."""
    top = spice.subckts(schematic(sizing))[sizing["cell"]]
    groups = {"core": ("Xlad", "Xref"), "vtoi": ("Xvi",), "buffer": ("Xcopy", "Xbuf", "Xfol", "Xbleed", "Xcc")}
    nets = {}
    for key, prefixes in groups.items():
        nets[key] = {n for line in top.body if line.split()[0].startswith(prefixes)
                     for n in line.split()[1:] if "=" not in n and not n.startswith(("sky130_", "r2r_", "vtoi_"))}
    crossing = set()
    keys = list(nets)
    for i, a in enumerate(keys):
        for b in keys[i + 1:]:
            crossing |= nets[a] & nets[b]
    assert crossing - {"vdd", "vss"} == set(dac.CHANNEL_NETS) - {"vdd"}
    assert "gf" not in crossing


@pytest.fixture(scope="module")
def signed(tmp_path_factory, sizing):
    work = tmp_path_factory.mktemp("r2r_top")
    gds = build(R2R, write_json(work / "sizing.json", sizing), work / "layout")
    cell = sizing["cell"]
    reference = schematic(sizing)
    lines = reference.splitlines()
    at = next(i for i, line in enumerate(lines) if line.startswith("Xvi "))
    assert lines[at].split()[4] == "vin"
    words = lines[at].split()
    words[4] = "vr"
    miswired = "\n".join(lines[:at] + [" ".join(words)] + lines[at + 1:]) + "\n"
    refs = {"same": reference, "vin_on_vr": miswired}
    interfaces = R2R.interfaces(sizing)
    return sign_cell(gds, cell, work, {name: (text, interfaces) for name, text in refs.items()})


@pytest.mark.tools
def test_the_top_places_the_three_cells(signed, sizing):
    lib = gdstk.read_gds(str(signed["gds"]))
    assert [c.name for c in lib.top_level()] == [sizing["cell"]]
    top = {c.name: c for c in lib.cells}[sizing["cell"]]
    placed = sorted(r.cell.name if not isinstance(r.cell, str) else r.cell for r in top.references)
    assert placed == sorted([floorplan.core_cell(sizing), buffer_plan.cell(sizing), sizing["vtoi"]["cell"]])
    labels = [lab.text for lab in top.labels]
    assert labels == dac_pins(sizing)                      # each pin once, created in the interface's order


def test_the_cells_are_drawn_without_their_own_rings(sizing):
    """The DAC draws its cells from cell_sizing: own_ring false at the r2r sizing's top (the core, the buffer) and in
    its "vtoi" part; the sizing itself (what the cells' stand-alone versions are drawn from) is left as it is."""
    cs = dac.cell_sizing(sizing)
    assert own_ring(cs) is False and own_ring(cs["vtoi"]) is False
    assert OWN_RING not in sizing and OWN_RING not in sizing["vtoi"]
    assert own_ring(sizing) and own_ring(sizing["vtoi"])
    assert dac.cell_sizing(cs) == cs
    with pytest.raises(ValueError, match="true or false"):
        own_ring({OWN_RING: "no"})


@pytest.mark.tools
def test_the_top_ring_is_the_only_ring(signed, sizing):
    """Inside the DAC none of the three placed cells closes a p+ ring round its diffusion (the core has no p+ tap of
    its own, the V-to-I and the buffer only their guard strips); the top's ring closes round everything."""
    gds = signed["gds"]
    for cell in (floorplan.core_cell(sizing), buffer_plan.cell(sizing), sizing["vtoi"]["cell"]):
        closed, message = checks.guard_ring_closed(gds, cell)
        assert not closed, message
    assert checks.guard_ring_closed(gds, sizing["cell"])[0]


@pytest.mark.tools
def test_klayout_full_deck_is_clean(signed):
    k = signed["klayout"]
    assert k["errors"] == 0 and k["rules"] == {}
    assert {"feol", "beol", "offgrid", "floating_met"} <= set(k["groups"])


@pytest.mark.tools
def test_magic_drc_is_clean(signed):
    assert signed["magic"]["errors"] == 0 and signed["magic"]["rules"] == {}


@pytest.mark.tools
def test_both_rings_are_closed(signed):
    for name in ("guard_ring", "nwell_ring"):
        assert signed["rings"][name]["ok"], signed["rings"][name]["message"]


@pytest.mark.tools
def test_lvs_matches_the_schematic(signed, sizing):
    result = signed["lvs"]["same"]
    assert result["match"] and not result["property_errors"] and result["pins_ok"] and not result["black_boxes"]
    assert result["pin_order"]["passed"] and result["passed"]
    assert [p.lower() for p in result["pin_order"]["layout_pins"] if p.lower() != "vsubs"] == \
        [p.lower() for p in dac_pins(sizing)]


@pytest.mark.tools
def test_the_vtoi_matches_as_a_cell(signed, sizing):
    """Without its own ring the V-to-I's vss is still one net inside its cell (R_vi's bottom heads rise to the vss
    bus): netgen matches vtoi_b5 against the schematic's own V-to-I cell, not only after flattening it."""
    report = next(Path(signed["gds"]).parents[1].glob("lvs_same-*/lvs.out")).read_text()
    cell = sizing["vtoi"]["cell"]
    own = report[report.index(f"in circuit {cell} "):report.index(f"in circuit {sizing['cell']} ")]
    assert "Netlists match uniquely." in own
    assert f"Flattening non-matched subcircuits {cell}" not in report


@pytest.mark.tools
def test_without_the_bar_under_the_vtoi_magic_finds_latch_up(signed, sizing, tmp_path):
    """The ring's p+ bar under the V-to-I is what keeps its nfets within LU.2's 15 um of a p+ tap: a copy of the
    drawn DAC with the bar's shapes taken out of the top cell fails Magic on LU.2 and on nothing else."""
    p = dac.plan(sizing)
    x0, y_top = p.cells["vtoi"].ring[0] - R.PSDM_ENC_TAP, p.cells["vtoi"].ring[1]
    lo, hi = y_top - R.TAP_RING_WIDTH - R.PSDM_ENC_TAP, y_top + R.PSDM_ENC_TAP
    lib = gdstk.read_gds(str(signed["gds"]))
    top = {c.name: c for c in lib.cells}[sizing["cell"]]

    def in_bar(q) -> bool:
        (a, b), (c, d) = q.bounding_box()
        return x0 - 1e-6 <= a and c <= p.ring[2] + 1e-6 and lo - 1e-6 <= b and d <= hi + 1e-6

    bar = [q for q in top.polygons if in_bar(q)]
    assert {(q.layer, q.datatype) for q in bar} == {L.TAP, L.PSDM, L.LICON, L.LI}
    top.remove(*bar)
    copy = tmp_path / "no_bar.gds"
    lib.write_gds(str(copy))
    result = magic_drc(copy, sizing["cell"], new_run_dir(tmp_path, "magic"))
    assert result["errors"] > 0 and set(result["rules"]) == {"LU.2"}


@pytest.mark.tools
def test_a_miswired_reference_fails(signed):
    assert not signed["lvs"]["vin_on_vr"]["passed"]


@pytest.mark.tools
def test_drawn_area(signed, sizing):
    area = dac.drawn_area_um2(sizing)
    hand = sizing["predicted"]["area_split"]
    print(f"\nr2r DAC top drawn: {area['width_um']} x {area['height_um']} um = {area['total_um2']} um2 "
          f"(hand {hand['total']:.0f} um2, row {AREA_ROW_UM2} um2; drawn / hand {area['total_um2'] / hand['total']:.2f})")
    for part, um2 in area["split_um2"].items():
        print(f"  {part:56s} {um2:7.1f} um2")
    print(f"  hand: V-to-I {hand['vtoi']:.0f}, resistors {hand['resistors']:.0f} + switches {hand['switches']:.0f}, "
          f"buffer and copy {hand['rail_buffer_and_copy']:.0f}, wiring {hand['wiring']:.0f}, ring {hand['ring']:.0f}")
    assert round(hand["total"]) == HAND_TOTAL_UM2
    assert sum(area["split_um2"].values()) == pytest.approx(area["total_um2"], abs=0.5)
    assert area["total_um2"] > AREA_ROW_UM2          # it misses the row today: the number is what this test records
