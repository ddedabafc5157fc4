"""r2r's numpy ladder model fed the extracted values: the probes found in an extracted R-C netlist, what they read,
and the model they feed, on a small ladder written in Magic's way (tests/cases/r2r_extracted_ladder.py) and solved
in numpy; then the gate the extracted view shares with the schematic (the specification's 0.1 LSB), just past and
just inside, at a point and in the extracted Monte Carlo. No tool runs: a few seconds."""
import sys
from pathlib import Path

import numpy as np
import pytest

from patap import rc_netlist
from patap.blocks import get
from patap.blocks.r2r import extracted, params_from_probes
from patap.errors import PatapError
from patap.figures.linearity import linearity
from patap.simulate import dac as benches, dac_signoff
from conftest import full_signoff

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import r2r_extracted_ladder as case_mod  # noqa: E402  (generated-input writer in tests/cases)

R2R = get("r2r")
V_RAIL = 0.4


def _probes(case):
    return R2R.extracted_probes(case.sizing(), case.text())


def _measured(case, probes, code=None):
    """What the sweep's probes file would hold: each probe's expression (rendered as the bench renders it) on the
    case's solution at full scale."""
    solution = case.solve((1 << case.bits) - 1 if code is None else code, V_RAIL)
    rendered = {p.name: p.vector.format(dac="xdac").lower() for p in probes}     # as render.bench_context does
    return {name: case_mod.measure(vector, solution) for name, vector in rendered.items()}


def test_the_ladder_is_found_by_what_it_connects():
    case = case_mod.Case(bits=3)
    lad = extracted.find(rc_netlist.read(case.text(), case_mod.CELL), 3, case_mod.RES, case_mod.NFET)
    assert [d.name for d in lad.legs] == case.roles["legs"]
    assert [d.name for d in lad.series] == case.roles["series"]
    assert lad.term.name == case.roles["term"]
    # the finger drawn the other way round (bit 1, its drain on the switch node) is found as well
    assert [[d.name for d in sw] for sw in lad.rail_switches] == case.roles["rail_fingers"]
    assert lad.rail == case_mod.RAIL
    assert lad.switch_nets == [case_mod.s_net(i) for i in range(3)]
    assert lad.ladder_nets == [case_mod.n_net(i) for i in range(3)]
    # every net is read at the node where its devices' branches meet, not at a device's own terminal
    assert lad.hubs == {net: node for net, node in case.hubs.items()}


def test_each_probe_reads_the_device_and_its_own_pieces():
    """A leg's value is its res_high_po plus the pieces in series with it (its branches on the switch node and the
    ladder node); a series resistor's its own and its branches; a rail switch's the parallel of its fingers, each
    with its branches on the rail and the switch node; the rail and vin at their centres."""
    case = case_mod.Case(bits=3)
    values = _measured(case, _probes(case))
    for i, name in enumerate(case.roles["legs"]):
        assert values[f"r_leg{i}"] == pytest.approx(case.res[name][2] + case.leg_pieces[i], rel=1e-12)
    assert values["r_ser0"] == pytest.approx(case.res[case.roles["series"][0]][2] + 1.5 + 1.25, rel=1e-12)
    assert values["r_ser1"] == pytest.approx(case.res[case.roles["series"][1]][2] + 1.5 + 1.25, rel=1e-12)
    assert values["r_term"] == pytest.approx(case.res[case.roles["term"]][2] + 2.0, rel=1e-12)
    for i in range(3):
        paths = [(2.0 + i + f) + 800.0 + (5.0 + f) for f in range(2)]
        assert values[f"ron_ref{i}"] == pytest.approx(1.0 / sum(1.0 / p for p in paths), rel=1e-12)
    assert values["v_rail"] == pytest.approx(V_RAIL, rel=1e-12)
    full = case.solve(7, V_RAIL)["v"]
    assert values["v_in"] == pytest.approx(full[case.hubs[case_mod.n_net(2)]], rel=1e-12)


def test_the_model_fed_the_probes_is_the_extracted_ladder():
    """The probe-to-model plumbing end to end: the probes read at full scale, params_from_probes, the numpy ladder
    and the V-to-I fitted to the sweep give the network's own INL at every code (the vss switches given the
    on-resistance the model assumes for them: full scale reads them off)."""
    case = case_mod.Case(bits=3)
    probes = _probes(case)
    values = _measured(case, probes)
    params = params_from_probes(case.sizing(), values)
    # the vss switches as the model has them: their branch (4 ohm) and finger make its ron_gnd
    case = case_mod.Case(bits=3, gnd_finger_ron=float(params["ron_gnd"]) - 4.0)
    vin = case.vin(V_RAIL)
    r_vi, v_os = 1.0e4, -0.01
    iout = np.maximum((vin + v_os) / r_vi, 0.0)
    models = R2R.models(case.sizing(), {"iout": iout, "probes": values})
    check = benches.model_check(linearity(iout), models["ladder_from_devices"])
    assert check["inl_max_diff_lsb"] < 1e-9 and check["dnl_max_diff_lsb"] < 1e-9
    # and the values matter: the MSB leg read 10 % high moves the model off by more than the gate's 0.1 LSB
    wrong = dict(values, r_leg2=values["r_leg2"] * 1.1)
    off = benches.model_check(linearity(iout), R2R.models(case.sizing(), {"iout": iout, "probes": wrong})
                              ["ladder_from_devices"])
    assert off["inl_max_diff_lsb"] > dac_signoff.MODEL_INL_AGREEMENT_LSB


def test_the_probes_are_the_schematics_names():
    """The extracted view feeds the same model inputs as the schematic (its buffer probes aside)."""
    case = case_mod.Case(bits=3)
    sizing = case.sizing()
    extracted_names = [p.name for p in _probes(case)]
    expected = [f"r_leg{i}" for i in range(3)] + [f"r_ser{i}" for i in range(2)] + ["r_term"] + \
        [f"ron_ref{i}" for i in range(3)] + ["v_rail", "v_in"]
    assert extracted_names == expected
    assert set(expected) <= {p.name for p in R2R.probes(dict(sizing, bits=3), "schematic")}


@pytest.mark.parametrize("role, bit, message", [
    ("legs", 0, "0 resistors on switch node a_200_0 found"),
    ("gnd_fingers", 1, "no sky130_fd_pr__nfet_01v8 with its gate on db1"),
    ("rail_fingers", 2, "no sky130_fd_pr__nfet_01v8 with its gate on d2"),
])
def test_a_ladder_not_found_is_an_error_not_an_empty_list(role, bit, message):
    """A netlist whose ladder cannot be found stops the extracted benches with the reason (a sign-off miss), never
    a silent model-less view: one device of the ladder taken out."""
    case = case_mod.Case(bits=3)
    gone = case.roles[role][bit]
    gone = set(gone) if isinstance(gone, list) else {gone}
    text = "\n".join(line for line in case.text().splitlines() if line.split()[0] not in gone)
    with pytest.raises(PatapError, match=message):
        R2R.extracted_probes(case.sizing(), text)


def test_the_cell_must_be_in_the_netlist():
    case = case_mod.Case(bits=3)
    with pytest.raises(PatapError, match="no `.subckt other`"):
        R2R.extracted_probes(dict(case.sizing(), cell="other"), case.text())


# ---- the gate: the extracted view and its Monte Carlo under the schematic's 0.1 LSB ----------------------------

M = dac_signoff.MODEL_INL_AGREEMENT_LSB
REL = 1e-3


def _model(diff):
    return {"inl_abs_max": 0.05, "dnl_abs_max": 0.02, "monotonic": True, "inl_max_diff_lsb": diff,
            "dnl_max_diff_lsb": 0.0}


def _r2r_result(point_diff=0.0, tap_diff=0.0, mc_diff=0.0, where=("extracted", "27")):
    """An r2r sign-off's DAC-bench part, one corner, three temperatures: the ladder model at every point of both
    views and loads (one point set to point_diff / tap_diff) and in both views' Monte Carlo."""
    def point(view, temp):
        diff = point_diff if (view, temp) == where else tap_diff if (view, temp) == (where[0] + "_tap", where[1]) \
            else 0.01
        fig = {"full_scale_current": 40e-6, "supply_current": 55e-6, "monotonic": True, "inl_abs_max": 0.05,
               "dnl_abs_max": 0.02, "check": {"ladder_from_devices": _model(diff)}}
        if view.endswith("_tap"):
            fig.update(tap_input_v=0.9, tap_margin_v=0.4)
        else:
            fig["output_compliance_v"] = 0.4
        return fig
    views = ("schematic", "schematic_tap", "extracted", "extracted_tap")
    mc = {"count": 8, "seed": 11, "loads": ["vdd2"], "points": {},
          "check": {"ladder_from_devices_inl_max_diff_lsb": 0.02, "ladder_from_devices_dnl_max_diff_lsb": 0.0}}
    ext_mc = dict(mc, check={"ladder_from_devices_inl_max_diff_lsb": mc_diff,
                             "ladder_from_devices_dnl_max_diff_lsb": 0.0})
    return {"block": "r2r",
            "figures": {"tt": {v: {t: point(v, t) for t in ("-40", "27", "125")} for v in views}},
            "mc": {"schematic": mc, "extracted_tt": ext_mc}}


def test_the_clean_r2r_result_has_no_miss():
    assert dac_signoff.misses(_r2r_result()) == []


@pytest.mark.parametrize("diff, agrees", [
    ((1 - REL) * M, True), (M, True),                      # just inside; the limit itself is "within"
    ((1 + REL) * M, False), (float("nan"), False),         # just past; a model that gave no number
])
@pytest.mark.parametrize("where", [("extracted", "27"), ("extracted", "-40"), ("extracted_tap", "125")])
def test_extracted_point_gate_at_its_edges(diff, agrees, where):
    """One point of the extracted view (either load) past the gate misses, naming it; the others stay inside."""
    result = _r2r_result(point_diff=diff, where=where)
    misses = dac_signoff.misses(result)
    assert (misses == []) is agrees, misses
    if not agrees:
        assert len(misses) == 1
        assert misses[0].startswith(f"numpy model ladder_from_devices at tt/{where[1]}C/{where[0]}:")


@pytest.mark.parametrize("diff, agrees", [((1 - REL) * M, True), ((1 + REL) * M, False), (float("nan"), False)])
def test_extracted_monte_carlo_gate_at_its_edges(diff, agrees):
    """The worst sample of the extracted Monte Carlo past the gate misses, naming the view; just inside passes."""
    misses = dac_signoff.misses(_r2r_result(mc_diff=diff))
    assert (misses == []) is agrees, misses
    if not agrees:
        assert len(misses) == 1
        assert misses[0].startswith("numpy model ladder_from_devices in the Monte Carlo on extracted_tt:")


# ---- the signed-off r2r at every PVT point: its committed full sign-off (conftest.full_signoff), which CI holds to
# the sources and to the session's short form figure for figure -------------------------------------------------

@pytest.fixture(scope="module")
def r2r_signoff():
    return full_signoff("r2r")


def test_signed_off_r2r_model_fed_the_extracted_values(r2r_signoff):
    """The specification: the numpy ladder model fed the extracted values matches ngspice's INL on the extracted
    netlist within 0.1 LSB at every PVT point (both loads, the ladder read once at each point), and in every sample
    of the extracted Monte Carlo of each corner; the sign-off holds the same gate as on the schematic."""
    figures, mc = r2r_signoff["figures"], r2r_signoff["mc"]
    assert set(figures) == {"tt", "ss", "ff"}
    for corner, views in figures.items():
        for view in ("extracted", "extracted_tap"):
            assert set(views[view]) == {"-40", "27", "125"}, (corner, view)
            for temp, fig in views[view].items():
                model = fig["check"]["ladder_from_devices"]
                assert model["inl_max_diff_lsb"] <= M, (corner, view, temp, model)
        for temp, fig in views["extracted"].items():    # what the model was fed, at full scale, per point
            probes = fig["check"]["probes"]
            assert {f"r_leg{i}" for i in range(5)} | {"ron_ref0", "v_rail", "r_term"} <= set(probes)
            assert all(55e3 < probes[f"r_leg{i}"] < 80e3 for i in range(5)), (corner, temp)
            # each rail switch's on-resistance with its wiring: at least the schematic's device alone at that point
            # (the wiring only adds; 45.6 ohm at ff/-40 C), and under 2 kohm (3 % of a 2R leg)
            sch = views["schematic"][temp]["check"]["probes"]
            assert all(sch[f"ron_ref{i}"] < probes[f"ron_ref{i}"] < 2e3 for i in range(5)), (corner, temp)
        ext = mc[f"extracted_{corner}"]
        assert ext["check"]["ladder_from_devices_inl_max_diff_lsb"] <= M, (corner, ext["check"])
        assert ext["count"] >= 8 and len(ext["points"]) == 3 and r2r_signoff["form"] == "full"
    assert not [m for m in r2r_signoff["misses"] if m.startswith("numpy model")]


@pytest.mark.tools
def test_signed_off_r2r_major_carries_on_the_extracted_netlist(r2r_signoff, design_signoff):
    """The major-carry codes 7->8 and 15->16 run at transistor level on the extracted netlist: every point of both
    loads records both carries' DNL (the full sign-off), within the specification's 0.5 LSB, and the Monte Carlo
    their spread; each carry is the DNL vector's own step at that code (the session's short form, which keeps the
    per-code vectors the committed summary leaves out)."""
    for corner, views in r2r_signoff["figures"].items():
        for view in ("extracted", "extracted_tap"):
            assert set(views[view]) == {"-40", "27", "125"}, (corner, view)
            for temp, fig in views[view].items():
                carries = fig["dnl_carries"]
                assert {"7->8", "15->16"} <= set(carries), (corner, view, temp)
                assert all(abs(carries[c]) <= 0.5 for c in ("7->8", "15->16")), (corner, view, temp, carries)
    _, short, _ = design_signoff("r2r")
    for corner, views in short["figures"].items():
        for view in ("extracted", "extracted_tap"):
            for temp, fig in views[view].items():
                assert fig["dnl_carries"]["15->16"] == pytest.approx(fig["dnl"][15], abs=1e-12)
                assert fig["dnl_carries"]["7->8"] == pytest.approx(fig["dnl"][7], abs=1e-12)
    for corner in r2r_signoff["figures"]:
        for point in r2r_signoff["mc"][f"extracted_{corner}"]["points"].values():
            assert point["vdd2"]["major_carry"] == "15->16"
            assert {"7->8", "15->16"} <= set(point["vdd2"]["sigma_dnl_carries_lsb"])
