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
from patap.layout import build
from patap.blocks.r2r import pins as dac_pins, schematic
from patap.blocks.r2r.cells import buffer_plan, dac, floorplan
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


def test_the_top_places_the_three_cells(signed, sizing):
    lib = gdstk.read_gds(str(signed["gds"]))
    assert [c.name for c in lib.top_level()] == [sizing["cell"]]
    top = {c.name: c for c in lib.cells}[sizing["cell"]]
    placed = sorted(r.cell.name if not isinstance(r.cell, str) else r.cell for r in top.references)
    assert placed == sorted([floorplan.core_cell(sizing), buffer_plan.cell(sizing), sizing["vtoi"]["cell"]])
    labels = [lab.text for lab in top.labels]
    assert labels == dac_pins(sizing)                      # each pin once, created in the interface's order


def test_klayout_full_deck_is_clean(signed):
    k = signed["klayout"]
    assert k["errors"] == 0 and k["rules"] == {}
    assert {"feol", "beol", "offgrid", "floating_met"} <= set(k["groups"])


def test_magic_drc_is_clean(signed):
    assert signed["magic"]["errors"] == 0 and signed["magic"]["rules"] == {}


def test_both_rings_are_closed(signed):
    for name in ("guard_ring", "nwell_ring"):
        assert signed["rings"][name]["ok"], signed["rings"][name]["message"]


def test_lvs_matches_the_schematic(signed, sizing):
    result = signed["lvs"]["same"]
    assert result["match"] and not result["property_errors"] and result["pins_ok"] and not result["black_boxes"]
    assert result["pin_order"]["passed"] and result["passed"]
    assert [p.lower() for p in result["pin_order"]["layout_pins"] if p.lower() != "vsubs"] == \
        [p.lower() for p in dac_pins(sizing)]


def test_a_miswired_reference_fails(signed):
    assert not signed["lvs"]["vin_on_vr"]["passed"]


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
