"""The R-2R resistor core drawn as a cell of its own (src/patap/blocks/r2r/cells/): the ladder subcircuit and R_ref in
one matched row, every length and size the sizing's own key (units at devices["unit"]["l"], each 2R leg and the
termination one resistor of devices["two_r"]["l"], R_ref's n_ref_units at devices["ref_unit"]["l"], a dummy at each
end at the unit's length, two nfet switches a bit at devices["sw_ref"]/["sw_gnd"]). The devices its primitives say it
extracts to, then the cell drawn through make into a tmp folder and signed off with the real tools: the kit's full
KLayout deck and Magic drc(full) at 0, patap's guard-ring check closed, Magic's LVS extraction and netgen matching
the cell's own expected netlist (device count and sizes, pins in order) AND the schematic's own ladder subcircuit
with the schematic top's own R_ref lines (patap.blocks.r2r.ladder_netlist, top.schematic_netlist), and a reference
with one 2R leg at R (the planted fault of the specification) and one with an R_ref unit at the ladder's unit length
caught as property errors. The drawn area and its split are printed (pytest -s)."""
import collections
import copy

import pytest

from patap import blocks, spice
from patap.layout import rules as R
from patap.layout.primitives.res_high_po import poly_length
from patap.blocks.r2r import ladder_cell, ladder_pins, ladder_netlist
from patap.blocks.r2r.cells import floorplan as fp, top as ladder_top
from r2r_cells import CELLS, make_target, sign_cell

R2R = blocks.get("r2r")
RES = "sky130_fd_pr__res_high_po_0p35"
NFET = "sky130_fd_pr__nfet_01v8"


@pytest.fixture(scope="module")
def sizing():
    return R2R.size(5, 40e-6)


def _devices(lines) -> collections.Counter:
    """(model, w, l) -> count over device lines (a MOS line's w, a resistor's l)."""
    out = collections.Counter()
    for line in lines:
        words = line.split()
        model = next(w for w in words if w.startswith("sky130_fd_pr__"))
        params = dict(w.split("=") for w in words if "=" in w)
        out[(model, float(params["w"]) if "w" in params else None, float(params["l"]))] += int(params.get("m", 1))
    return out


def test_lengths_are_the_sizings_keys(sizing):
    d = sizing["devices"]
    ls = fp.plan(sizing).lengths
    assert (ls.unit, ls.two_r, ls.ref, ls.n_ref) == (d["unit"]["l"], d["two_r"]["l"], d["ref_unit"]["l"],
                                                     sizing["n_ref_units"])
    assert (ls.unit, ls.two_r, ls.ref, ls.n_ref) == (29.85, 60.67, 33.61, 6)      # today's sizing
    assert not hasattr(fp, "STUDY_UNIT") and not hasattr(fp, "two_r_length")   # no default from the study
    assert R2R.cells == CELLS                      # the DAC's top is drawn: r2r signs off as a block


def test_expected_devices_are_the_circuit(sizing):
    d = sizing["devices"]
    lines = ladder_top.expected_devices(sizing)
    got = _devices(lines)
    assert got == {(RES, None, 29.85): 4 + 2,                       # the series units, the dummies (as the schematic)
                   (RES, None, 60.67): 5 + 1,                       # legs, termination
                   (RES, None, 33.61): 6,                           # R_ref
                   (NFET, d["sw_ref"]["w"] / 2, d["sw_ref"]["l"]): 10,   # each rail switch in two fingers
                   (NFET, d["sw_gnd"]["w"], d["sw_gnd"]["l"]): 5}
    nets = {line.split()[0]: line.split()[1:4] for line in lines}
    for i in range(5):
        node = "vin" if i == 4 else f"n{i}"
        assert sorted(nets[f"Xleg{i}"][:2]) == sorted([f"s{i}", node])
        assert nets[f"Xswr{i}a"] == nets[f"Xswr{i}b"] == [f"s{i}", f"d{i}", "rail"]
        assert nets[f"Xswg{i}"] == [f"s{i}", f"db{i}", "vss"]
    assert [nets[f"Xser{i}"] for i in range(4)] == [["n1", "n0", "vss"], ["n2", "n1", "vss"],
                                                    ["n2", "n3", "vss"], ["n3", "vin", "vss"]]
    assert nets["Xterm"] == ["vss", "n0", "vss"]
    # R_ref: a chain from vr to vss through the schematic's node names
    chain = ["vr", "rr1", "rr2", "rr3", "rr4", "rr5", "vss"]
    assert [sorted(nets[f"Xref{j}"][:2]) for j in range(6)] == [sorted(chain[j:j + 2]) for j in range(6)]
    head = ladder_top.expected_netlist(sizing).splitlines()[0].split()
    assert head[1:] == [fp.core_cell(sizing)] + ladder_pins(sizing) + ["vr"]


def test_drawing_follows_the_sizing(sizing):
    other = copy.deepcopy(sizing)
    d = other["devices"]
    d["unit"]["l"], d["two_r"]["l"], d["ref_unit"]["l"] = 33.0, 70.0, 40.0
    d["sw_ref"]["w"], d["sw_gnd"]["w"] = 10.12, 5.66
    got = _devices(ladder_top.expected_devices(other))
    assert (got[(RES, None, 33.0)], got[(RES, None, 70.0)], got[(RES, None, 40.0)]) == (6, 6, 6)
    assert got[(NFET, 5.06, 0.15)] == 10 and got[(NFET, 5.66, 0.15)] == 5
    d["two_r"]["l"] = 20.0
    with pytest.raises(ValueError, match="longer"):
        fp.plan(other)


def test_other_bit_counts_and_counts_are_refused(sizing):
    for bits in (4, 6):
        with pytest.raises(ValueError, match="5 bits only"):
            fp.plan({**sizing, "bits": bits})
    with pytest.raises(ValueError, match="at least one unit"):
        fp.plan({**sizing, "n_ref_units": 0})
    with pytest.raises(ValueError, match="dummies"):
        fp.plan({**sizing, "n_dummy_units": 4})


@pytest.mark.parametrize("two_r, ref, n_ref, per", [(60.67, 33.61, 6, 1), (50.69, 24.97, 8, 1), (62.0, 24.97, 6, 2),
                                                    (62.0, 24.97, 7, 1), (95.0, 24.97, 6, 3), (120.0, 24.97, 6, 3),
                                                    (200.0, 24.97, 6, 6)])
def test_r_ref_units_stack_only_as_high_as_a_2r_leg(two_r, ref, n_ref, per):
    """R_ref's units end to end in a column as long as the column stays within a 2R leg's height, a divisor of
    the unit count; the serpentine starts at vr on the first column's top and each column's end meets the next
    one's (at the bottom after a down column, at the top after an up one), ending on vss."""
    ls = fp.Lengths(unit=29.85, two_r=two_r, ref=ref, n_ref=n_ref)
    assert fp.ref_per_column(ls) == per
    cols = fp.ref_columns(ls)
    assert len(cols) == n_ref // per and all(len(c) == per for c in cols)
    height = per * (poly_length(ref) + R.RES_HPO_END_GAP) - R.RES_HPO_END_GAP
    assert height <= poly_length(two_r) + 1e-9 or per == 1
    assert cols[0][-1][2] == "vr"                       # the first column's top head
    for c, (col, nxt) in enumerate(zip(cols, cols[1:])):
        if c % 2 == 0:                                  # down: joined at the bottom heads
            assert col[0][1] == nxt[0][1]
        else:                                           # up: joined at the top heads
            assert col[-1][2] == nxt[-1][2]
    last = cols[-1]
    assert (last[0][1] if len(cols) % 2 else last[-1][2]) == "vss"


def test_schematic_reference_is_the_schematics_own(sizing):
    """The LVS reference from the schematic holds its ladder subcircuit verbatim and its top's R_ref lines."""
    text = ladder_top.schematic_netlist(sizing)
    assert text.startswith(ladder_netlist(sizing).rstrip())
    top_lines = spice.subckts(R2R.schematic(sizing))[sizing["cell"]].body
    core = spice.subckts(text)[fp.core_cell(sizing)]
    assert core.pins == fp.core_pins(sizing)
    assert [line for line in core.body if line.startswith("Xref")] == [
        line for line in top_lines if line.startswith("Xref")]
    lad = [line for line in top_lines if line.startswith("Xlad ")]
    assert [line for line in core.body if line.startswith("Xlad ")] == lad


def _with_l(reference: str, instance: str, l_um: float) -> str:
    """The reference with `instance`'s resistor length set to l_um (a planted fault)."""
    out = []
    for line in reference.splitlines():
        if line.startswith(instance + " "):
            line = " ".join(f"l={l_um:g}" if w.startswith("l=") else w for w in line.split())
        out.append(line)
    return "\n".join(out) + "\n"


@pytest.fixture(scope="module")
def signed(tmp_path_factory, sizing):
    """The drawing, built through make, against its own expected netlist and the schematic's, each with a fault."""
    work = tmp_path_factory.mktemp("r2r_rcore")
    cell = fp.core_cell(sizing)
    gds = make_target("core", sizing, work, cell)
    d = sizing["devices"]
    own = {cell: fp.core_pins(sizing)}
    with_ladder = {**own, ladder_cell(sizing): ladder_pins(sizing)}
    expected = ladder_top.expected_netlist(sizing)
    schematic = ladder_top.schematic_netlist(sizing)
    out = sign_cell(gds, cell, work, {
        "same": (expected, own),
        "leg_at_r": (_with_l(expected, "Xleg2", d["unit"]["l"]), own),
        "schematic": (schematic, with_ladder),
        "schematic_leg_at_r": (_with_l(schematic, "Xleg2", d["unit"]["l"]), with_ladder),
        "schematic_ref_at_unit": (_with_l(schematic, "Xref2", d["unit"]["l"]), with_ladder)})
    return {**out, "area": ladder_top.drawn_area_um2(sizing)}


@pytest.mark.tools
def test_drawn_area_printed(signed):
    area = signed["area"]
    print(f"\nr2r resistor core drawn: {area['width_um']} x {area['height_um']} um = {area['total_um2']} um2 "
          f"(unit {area['unit_l_um']} um, 2R {area['two_r_l_um']} um, R_ref {area['n_ref']} x {area['ref_l_um']} um)")
    for band, um2 in area["split_um2"].items():
        print(f"  {band:56s} {um2:7.1f} um2")
    assert sum(area["split_um2"].values()) == pytest.approx(area["total_um2"], abs=0.5)
    assert 0 < area["total_um2"] < 1500        # with its own ring, R_ref's units one a column: 1428.5 um2


@pytest.mark.tools
def test_klayout_full_deck_is_clean(signed):
    k = signed["klayout"]
    assert k["errors"] == 0 and k["rules"] == {}
    assert {"feol", "beol", "offgrid", "floating_met"} <= set(k["groups"])


@pytest.mark.tools
def test_magic_drc_is_clean(signed):
    assert signed["magic"]["errors"] == 0 and signed["magic"]["rules"] == {}


@pytest.mark.tools
def test_guard_ring_is_closed(signed):
    ok, message = signed["rings"]["guard_ring"]["ok"], signed["rings"]["guard_ring"]["message"]
    assert ok, message


@pytest.mark.tools
def test_extracted_devices_are_the_expected_ones(signed, sizing):
    """Every device line Magic extracts (row and switches, through the top's hierarchy), by model and size."""
    from patap import spice
    cells = spice.subckts(signed["netlist"])
    lines = [line for c in cells.values() for line in c.body
             if line.startswith("X") and "sky130_fd_pr__" in line]
    assert _devices(lines) == _devices(ladder_top.expected_devices(sizing))
    assert len(lines) == 18 + 15


@pytest.mark.tools
def test_lvs_matches_the_cells_own_netlist(signed):
    result = signed["lvs"]["same"]
    assert result["match"] and not result["property_errors"] and result["pins_ok"]
    assert result["pin_order"]["passed"] and result["passed"]


@pytest.mark.tools
def test_a_2r_leg_at_r_is_a_property_error(signed):
    result = signed["lvs"]["leg_at_r"]
    assert result["match"] and result["property_errors"] and not result["passed"]


@pytest.mark.tools
def test_lvs_matches_the_schematics_ladder_and_r_ref(signed):
    """The drawing against the schematic's own ladder subcircuit (flattened by netgen) and its top's R_ref lines."""
    result = signed["lvs"]["schematic"]
    assert result["match"] and not result["property_errors"] and result["pins_ok"] and not result["black_boxes"]
    assert result["pin_order"]["passed"] and result["pin_order"]["instances"] == 1 and result["passed"]


@pytest.mark.tools
def test_schematic_faults_are_caught(signed):
    for name in ("schematic_leg_at_r", "schematic_ref_at_unit"):
        result = signed["lvs"][name]
        assert result["match"] and result["property_errors"] and not result["passed"], name
