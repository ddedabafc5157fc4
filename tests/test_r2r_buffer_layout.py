"""The r2r rail buffer drawn as a cell of its own (r2r_buffer_b5, src/patap/blocks/r2r/cells/buffer*.py): the bias
copy, the buffer's own OTA (drawn flat), the follower, the bleed and the MOS capacitor. The devices its primitives
draw are the r2r schematic's own lines for these devices (buffer.reference_devices takes them from
patap.blocks.r2r.schematic, the OTA's instance flattened through its subcircuit); then the cell drawn through make
into a tmp folder and signed off with the real tools: the kit's full KLayout deck and Magic drc(full) at 0, both of
patap's ring checks (p+ guard ring, n+ ring round the pfets), Magic's LVS extraction and netgen matching the
reference (pins in the reference's order), and two edited references caught (the follower 2 % wider:
a property error; the capacitor's gate on vr: a mismatch). The drawn area is printed against the sizing's hand
figure for these parts (pytest -s)."""
import collections

import pytest

from patap import blocks, spice
from patap.blocks.r2r import buffer_ota_cell, schematic
from patap.blocks.r2r import sizing as r2r_sizing
from patap.blocks.r2r.cells import buffer as buf
from patap.blocks.r2r.cells import buffer_plan as bp
from patap.blocks.vtoi.cells import floorplan as vtoi_fp
from patap.sizing.area import framed_area_um2
from r2r_cells import CELLS, make_target, sign_cell

R2R = blocks.get("r2r")


@pytest.fixture(scope="module")
def sizing():
    return R2R.size(5, 40e-6)


def _devices(lines) -> collections.Counter:
    """(name, model, w, l, (d, s) sorted, g, b) -> total fingers, as netgen compares them (parallel fingers add)."""
    out = collections.Counter()
    for line in lines:
        words = line.split()
        at = next(i for i, w in enumerate(words) if w.startswith("sky130_fd_pr__"))
        d, g, s, b = words[1:at]
        params = dict(w.split("=") for w in words[at + 1:])
        out[(words[0], words[at], float(params["w"]), float(params["l"]), tuple(sorted((d, s))), g, b)] += \
            int(params.get("m", 1))
    return out


def test_drawn_devices_are_the_schematics(sizing):
    """Every device the primitives draw, with its size, finger count and nets, is the schematic's, and nothing
    else is drawn."""
    assert _devices(buf.expected_devices(sizing)) == _devices(buf.reference_devices(sizing))


def test_reference_is_taken_from_the_schematic(sizing):
    """The reference's lines are the schematic top's lines for the copy, follower, bleed and capacitor verbatim,
    and the buffer OTA's subcircuit lines with its pins replaced by the nets its instance gives them."""
    cells = spice.subckts(schematic(sizing))
    top, ota = cells[sizing["cell"]], cells[buffer_ota_cell(sizing)]
    ref = buf.reference_devices(sizing)
    own = [line for line in top.body if line.split()[0].startswith(("Xcopy", "Xfol", "Xbleed", "Xcc"))]
    assert own and all(line in ref for line in own)
    inst = next(line.split() for line in top.body if line.split()[-1] == buffer_ota_cell(sizing))
    assert dict(zip(ota.pins, inst[1:-1])) == {"vdd": "vdd", "vss": "vss", "vbp": "vbp", "inp": "vr",
                                                "inn": "rail", "out": "gf"}
    assert len(ref) == len(own) + len(ota.body)
    d = sizing["devices"]
    assert len(own) == sizing["n_copy"] + 1 + d["bleed"]["series"] + 1
    head = buf.reference_netlist(sizing).splitlines()[0].split()
    assert head[1:] == [bp.cell(sizing), *bp.PINS]


def test_block_cells_is_the_one_folder():
    assert R2R.cells == CELLS           # the DAC's top (cells/dac.py) places the buffer as a cell


def test_channel_columns_keep_apart(sizing):
    p = bp.plan(sizing)
    assert vtoi_fp.collisions(p.columns, p.bus_y) == []
    assert {c.net for c in p.columns} == set(bp.BUS_ORDER)


def _edited(reference: str, name: str, old: str, new: str) -> str:
    lines = reference.splitlines()
    hits = [i for i, line in enumerate(lines) if line.split() and line.split()[0] == name]
    assert len(hits) == 1 and old in lines[hits[0]]
    lines[hits[0]] = lines[hits[0]].replace(old, new)
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def signed(tmp_path_factory, sizing):
    work = tmp_path_factory.mktemp("r2r_buffer")
    cell = bp.cell(sizing)
    gds = make_target("buffer", sizing, work, cell)
    reference = buf.reference_netlist(sizing)
    w = sizing["devices"]["follower"]["w"]
    refs = {"same": reference,
            # the follower 2 % wider in the reference: past netgen's 1 % tolerance
            "follower_wide": _edited(reference, "Xfol", f"w={w}", f"w={round(w * 1.02, 3)}"),
            "cap_gate_on_vr": _edited(reference, "Xcc", "Xcc vss gf", "Xcc vss vr")}
    interfaces = {cell: list(bp.PINS)}
    return sign_cell(gds, cell, work, {name: (text, interfaces) for name, text in refs.items()})


def hand_area(sizing: dict) -> dict:
    """The sizing's hand figure for these parts (area_estimate's rail_buffer_and_copy) and its pieces; "framed":
    the same devices with patap's wiring share and a ring round them, as a block alone."""
    dev = sizing["devices"]
    ota = r2r_sizing.buffer_ota_area_um2(sizing)
    copy = sizing["n_copy"] * (dev["bias_copy"]["w"] + 1.0) * (dev["bias_copy"]["l"] + 1.0)
    small = sum((dev[k]["w"] + 1.0) * (dev[k]["l"] + 1.0) * dev[k].get("series", 1)
                for k in ("follower", "bleed", "comp_cap"))
    total = ota + copy + small
    assert total == pytest.approx(sizing["predicted"]["area_split"]["rail_buffer_and_copy"])
    return {"ota": ota, "copy": copy, "follower_bleed_cap": small, "total": total,
            "framed": framed_area_um2(total)["total"]}


@pytest.mark.tools
def test_drawn_area_against_hand(signed, sizing):
    area = buf.drawn_area_um2(sizing)
    hand = hand_area(sizing)
    print(f"\nr2r rail buffer drawn: {area['width_um']} x {area['height_um']} um = {area['total_um2']} um2 "
          f"(ring and channel included)")
    for band, um2 in area["split_um2"].items():
        print(f"  {band:48s} {um2:7.1f} um2")
    print(f"hand (sizing, rail_buffer_and_copy): {hand['total']:.1f} um2 = OTA {hand['ota']:.1f} + copy "
          f"{hand['copy']:.1f} + follower, bleed, cap {hand['follower_bleed_cap']:.1f}; framed alone (wiring share "
          f"and ring) {hand['framed']:.1f} um2; drawn / hand {area['total_um2'] / hand['total']:.2f}, drawn / framed "
          f"{area['total_um2'] / hand['framed']:.2f}")
    assert sum(area["split_um2"].values()) == pytest.approx(area["total_um2"], abs=0.5)
    assert hand["total"] < area["total_um2"] < 1200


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
    assert "closed round every pfet" in signed["rings"]["nwell_ring"]["message"]


@pytest.mark.tools
def test_extracted_devices(signed, sizing):
    cells = spice.subckts(signed["netlist"])
    lines = [line for c in cells.values() for line in c.body if line.startswith("X") and "sky130_fd_pr__" in line]
    d = sizing["devices"]
    assert len(lines) == sizing["n_copy"] + 1 + 2 * d["buf_ota_in"]["m"] + 2 + 1 + d["bleed"]["series"] + 1


@pytest.mark.tools
def test_lvs_matches_the_schematics_lines(signed):
    result = signed["lvs"]["same"]
    assert result["match"] and not result["property_errors"] and result["pins_ok"]
    assert result["pin_order"]["passed"] and result["passed"]


@pytest.mark.tools
def test_edited_references_fail(signed):
    wide = signed["lvs"]["follower_wide"]
    assert wide["match"] and wide["property_errors"] and not wide["passed"]
    miswired = signed["lvs"]["cap_gate_on_vr"]
    assert not miswired["match"] and not miswired["passed"]
