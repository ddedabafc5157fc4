"""The string DAC's layout (src/patap/blocks/string/cells/): the pass-pair primitive, the floorplan's grid (every net
of the tree on its own column), the drawn devices against the schematic (the LVS reference) device for device, the
drawn area against the 3,000 um2 row with its split, and the design's short sign-off (both DRC decks at 0, LVS
match with the pin order, both ring checks)."""
from collections import Counter

import pytest

from patap import spice
from patap.blocks import get
from patap.blocks.string.cells import dac, floorplan
from patap.layout import layers as L
from patap.layout import rules as R
from patap.layout.geom import bbox
from patap.layout.primitives.pass_pair import pass_pair, stripe_pitch

STRING = get("string")
AREA_ROW_UM2 = 3000.0
NETS = {"a": "t1", "b": "t2", "out": "l0_0", "g_a": "db0", "g_b": "d0", "body": "vss"}


@pytest.fixture(scope="module")
def sizing():
    return STRING.size(5, 40e-6)


@pytest.fixture(scope="module")
def plan(sizing):
    return floorplan.plan(sizing)


def _box(p):
    (a, b), (c, d) = p.bounding_box()
    return round(a, 4), round(b, 4), round(c, 4), round(d, 4)


def test_pass_pair_geometry_and_spice_lines():
    pp = pass_pair("nfet", 0.42, 0.15, 0.0, 1.66, 0.0, names=("n0", "n1"), nets=NETS, a_down=True,
                   bus_reach=R.BUS_REACH)
    (diff,) = pp.on(L.DIFF)
    assert _box(diff) == pytest.approx((-R.SD_STRIPE / 2, 0.0, 1.66 + R.SD_STRIPE / 2, 0.42))
    gates = sorted((_box(p) for p in pp.on(L.POLY)), key=lambda b: b[0])
    # gate a runs down to its bus, gate b up to its; each ends on an end-cap on the other side
    assert gates[0][1] == pytest.approx(-R.BUS_REACH) and gates[0][3] == pytest.approx(0.42 + R.GATE_ENDCAP)
    assert gates[1][1] == pytest.approx(-R.GATE_ENDCAP) and gates[1][3] == pytest.approx(0.42 + R.BUS_REACH)
    assert gates[0][2] - gates[0][0] == pytest.approx(0.15)
    assert pp.spice == ["Xn0 l0_0 db0 t1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
                        "Xn1 l0_0 d0 t2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15"]
    assert pp.ports["out"].x == pytest.approx(0.83) and pp.on(L.NSDM)
    assert not pass_pair("pfet", 0.42, 0.15, 0.0, 1.66, 0.0, names=("p0", "p1"), nets=NETS, a_down=False,
                         bus_reach=R.BUS_REACH, implant=False).on(L.PSDM)


@pytest.mark.parametrize("gap, ok", [(2 * stripe_pitch(0.15), True), (2 * stripe_pitch(0.15) - R.GRID, False)])
def test_pass_pair_refuses_inputs_too_close_for_a_contacted_output(gap, ok):
    make = lambda: pass_pair("nfet", 0.42, 0.15, 0.0, gap, 0.0, names=("a", "b"), nets=NETS, a_down=True,
                             bus_reach=R.BUS_REACH)
    if ok:
        assert len(make().on(L.DIFF)) == 1
    else:
        with pytest.raises(ValueError, match="no contacted output"):
            make()


@pytest.mark.parametrize("reach, ok", [(R.GATE_ENDCAP + R.POLY_SPACE, True),
                                       (R.GATE_ENDCAP + R.POLY_SPACE - R.GRID, False)])
def test_pass_pair_bus_keeps_poly_2_to_the_other_gates_end_cap(reach, ok):
    make = lambda: pass_pair("nfet", 0.42, 0.15, 0.0, 1.66, 0.0, names=("a", "b"), nets=NETS, a_down=True,
                             bus_reach=reach)
    if ok:
        make()
    else:
        with pytest.raises(ValueError, match="poly.2"):
            make()


def _device_key(line: str) -> tuple:
    w = line.split()
    params = dict(p.split("=") for p in w if "=" in p)
    nodes = [x for x in w[1:] if "=" not in x]
    model = nodes[-1]
    if "res_high_po" in model:
        return (model, frozenset(nodes[:2]), nodes[2], round(float(params["l"]), 3))
    d, g, s, b = nodes[:4]
    return (model, frozenset((d, s)), g, b, round(float(params["w"]), 3), round(float(params["l"]), 3))


def _schematic_devices(sizing) -> Counter:
    """The devices of the schematic's top, the core flattened into it (its pins are the top's nets), the V-to-I's
    instance left out: the string's own devices as LVS compares them."""
    subs = spice.subckts(STRING.schematic(sizing))
    top = subs[sizing["cell"]]
    out = Counter()
    for line in top.body:
        name = line.split()[0].lower()
        if name == "xvi":
            continue
        if name == "xcore":
            nodes = [x for x in line.split()[1:-1]]
            core = subs[line.split()[-1]]
            rename = dict(zip(core.pins, nodes))
            for inner in core.body:
                w = inner.split()
                out[_device_key(" ".join([w[0]] + [rename.get(x, x) for x in w[1:]]))] += 1
            continue
        out[_device_key(line)] += 1
    return out


def test_drawn_devices_are_the_schematics(sizing, plan):
    """Every device the primitives draw (the row's units and dummies, the tree's pass pairs, the copy, the vin
    capacitor), with its nets and sizes, is a device of the LVS reference, and nothing else is drawn."""
    drawn = Counter(_device_key(line) for line in plan.row.spice + plan.tree.spice)
    assert drawn == _schematic_devices(sizing)
    assert sum(1 for k in drawn.elements() if "nfet" in k[0]) == sizing["n_tgs"]
    assert sum(1 for k in drawn.elements() if "pfet" in k[0]) == sizing["n_tgs"] + sizing["n_copy"] + 1


def test_every_tap_leaves_the_row_on_its_own_grid_column(sizing, plan):
    """Tap k at grid column 2k (the middle of its gap), the columns RES_HPO_W + RES_HPO_SPACE apart in pairs."""
    g = plan.grid
    pitch = R.RES_HPO_W + R.RES_HPO_SPACE
    assert g[2] - g[0] == pytest.approx(pitch) and g[0] == pytest.approx(R.RES_HPO_W + R.RES_HPO_SPACE / 2)
    assert len(g) >= 2 * sizing["n_segments"] + 1


def test_exits_and_pins(sizing, plan):
    assert set(plan.exits) == set(dac.CHANNEL_NETS)
    assert all(x == pytest.approx(plan.box[2]) for x, _ in plan.exits.values())
    assert len({y for _, y in plan.exits.values()}) == len(plan.exits)
    assert set(plan.pins) == {f"{k}{i}" for k in ("d", "db") for i in range(sizing["bits"])}


def test_drawn_area_meets_the_row_and_its_split_adds_up(sizing):
    area = dac.drawn_area_um2(sizing)
    assert area["total_um2"] <= AREA_ROW_UM2
    assert sum(area["split_um2"].values()) == pytest.approx(area["total_um2"], abs=0.5)
    assert area["width_um"] * area["height_um"] == pytest.approx(area["total_um2"], abs=0.1)
    shapes, p = dac.top(sizing)
    x0, y0, x1, y1 = bbox(shapes.polygons)
    assert p.ring[0] > x0 and p.ring[2] < x1


@pytest.mark.tools
def test_the_design_signs_off_clean(design_signoff, sizing):
    run, data, signed = design_signoff("string")
    assert data["drc"]["klayout"] == 0 and data["drc"]["magic"] == 0
    assert data["lvs"]["netgen_passed"] and data["lvs"]["unique_match"] and not data["lvs"]["property_errors"]
    assert data["lvs"]["pin_order"]["passed"]
    assert all(c["ok"] for c in data["layout_checks"].values())
    assert data["area_um2"] == pytest.approx(dac.drawn_area_um2(signed)["total_um2"], abs=0.05)
    assert data["area_um2"] <= AREA_ROW_UM2
