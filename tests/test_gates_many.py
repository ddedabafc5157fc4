"""Every gate judged over several items (PVT points, views, loads, Monte Carlo samples, R-C corners, DRC decks, LVS
terms) fails when exactly ONE item sits just past its limit, wherever that item is, and passes when the same item
sits just inside. The results are synthetic sign-offs (tests/cases/synthetic_signoff.py: every point, view, load
and corner present and passing); no tool runs.

"Just past" is one part in a thousand of the limit beyond it (STEP, as tests/test_check.py), on each side of a
row with both a min and a max. A spec row is read through check.evaluate (its status, and where its worst value
came from) and through the sign-off (flow.signoff_misses: a gating row missed is a sign-off miss); a gate of a
block's own benches through flow.signoff_misses (the block's sign-off module's misses). Each test is
parametrized over every corner and every view (or load, or Monte Carlo run) and walks every temperature or
point inside, so that a gate that reads only some of them fails here.
"""
import importlib
import json
import math
import sys
from pathlib import Path

import pytest

from patap import blocks, check, flow, spec
from patap.blocks.vtoi import bench as vtoi_bench
from patap.signoff import pins
from patap.simulate import dac_signoff

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import synthetic_signoff as S  # noqa: E402  (the synthetic results' generator, beside the other generated inputs)

ROOT = Path(__file__).resolve().parents[1]
STEP = 1e-3          # "just past": one part in a thousand of the limit
EPS = 1e-4           # the same for the V-to-I's own agreements, which are fractions or degrees already
FULL_COUNT = spec.monte_carlo()["count"]
SHORT_COUNT = spec.monte_carlo()["count_short"]
SIDES = {"min": -1, "max": +1}           # the direction in which a value goes past each side


def _edge(rid: str, side: str, outward: float) -> float:
    """A value of row `rid` one STEP past (outward = 1) or inside (outward = -1) its `side` limit."""
    limit = spec.row(rid)[side]
    return limit + outward * SIDES[side] * STEP * abs(limit)


def past(rid: str, side: str) -> float:
    return _edge(rid, side, +1)


def inside(rid: str, side: str) -> float:
    return _edge(rid, side, -1)


def judged(result: dict, rid: str) -> check.Result:
    return next(r for r in check.evaluate(result) if r.id == rid)


def assert_row_fails(result: dict, rid: str, where: str) -> None:
    """The row fails, its worst value is the planted one (its `where` names the place), CI calls it a problem and
    the sign-off misses it."""
    r = judged(result, rid)
    assert r.status == check.FAIL, (rid, where, r.worst, r.where)
    assert where in r.where, (rid, where, r.where)
    assert any(f"row {rid} is FAIL" in p for p in check.problems(check.evaluate(result), {}))
    misses = flow.signoff_misses(result)
    assert any(m.startswith(f"spec row {rid}: FAIL") and where in m for m in misses), misses


def assert_clean(result: dict) -> None:
    """Every gating row passes and the sign-off misses nothing."""
    failing = [(r.id, r.status, r.where) for r in check.evaluate(result) if r.gates and r.status != check.PASS]
    assert failing == []
    assert flow.signoff_misses(result) == []


@pytest.fixture(scope="module")
def cs_clean():
    return S.cs_result()


@pytest.fixture(scope="module")
def vtoi_clean():
    return S.vtoi_result()


def test_the_synthetic_results_pass_everywhere(cs_clean, vtoi_clean):
    """The starting point of every planted case: all nine points, every view, both loads, every corner's R-C
    netlist and Monte Carlo run present, and nothing missed."""
    for result, views in ((cs_clean, S.CS_VIEWS), (vtoi_clean, S.VTOI_VIEWS)):
        assert set(result["figures"]) == set(S.CORNERS) and len(S.POINTS) == 9
        for corner in S.CORNERS:
            assert tuple(result["figures"][corner]) == views
            for view in views:
                assert tuple(result["figures"][corner][view]) == S.TEMPS
        assert set(result["mc"]) == {"schematic", *(f"extracted_{c}" for c in S.CORNERS)}
        assert list(result["mc"]["schematic"]["points"]) == list(S.POINTS)
        assert set(result["rc"]) == set(S.RC_STYLE.values())
        assert_clean(result)
    assert cs_clean["mc"]["schematic"]["loads"] == list(S.LOADS)
    assert_clean(S.cs_result(FULL_COUNT))
    assert_clean(S.vtoi_result(SHORT_COUNT))


def _key_paths(node, prefix=()) -> set:
    """Every key path of a result, a PVT point's temperature or name standing for any (a short-form sign-off holds
    three points, the synthetic result all nine), and the runs' names (wall times no gate reads) left out."""
    out = set()
    if isinstance(node, dict):
        for key, value in node.items():
            key = "<temp>" if key in S.TEMPS else "<point>" if key in S.POINTS else key
            if key == "runs" and prefix[:1] == ("mc",):
                continue
            out.add(prefix + (key,))
            out |= _key_paths(value, prefix + (key,))
    return out


@pytest.mark.tools
@pytest.mark.parametrize("block, make", [("cs", S.cs_result), ("vtoi", S.vtoi_result)])
def test_the_synthetic_results_are_shaped_as_real_ones(block, make, design_signoff):
    """Every key a real signoff.json holds (but the sizing's predictions and the step times, which no gate reads)
    is in the synthetic one, and the synthetic figures and Monte Carlo hold no key a real one lacks. The real one is
    the checkout's design as its sign-off tests sign it off (conftest.design_signoff, once a session), and it
    passed (a sign-off with misses may lack a corner's or a view's figures)."""
    _, real, _ = design_signoff(block)
    assert real["passed"], real["misses"]

    def kept(paths):
        return {p for p in paths if p[0] not in ("predicted", "seconds", "ngspice_seconds")}
    synthetic = _key_paths(make())
    assert kept(_key_paths(real)) - synthetic == set()
    read_by_gates = {p for p in synthetic if p[0] in ("figures", "mc", "rc")}
    assert read_by_gates - _key_paths(real) == set()


# ---- the cs DAC's spec rows over points and views ----------------------------------------------------------------
FIGURE_ROWS = [("full_scale_current", "min"), ("full_scale_current", "max"), ("supply_current", "max"),
               ("inl_abs_max", "max"), ("dnl_abs_max", "max"), ("output_compliance_v", "max")]


def _cs_figure_cases():
    for rid, side in FIGURE_ROWS:
        for corner in S.CORNERS:
            for view in S.CS_VIEWS:
                # the compliance sweep runs on the vdd2 bench only: the _tap views carry no output_compliance_v
                if rid == "output_compliance_v" and view.endswith("_tap"):
                    continue
                yield pytest.param(rid, side, corner, view, id=f"{rid}-{side}-{corner}-{view}")


@pytest.mark.parametrize("rid, side, corner, view", list(_cs_figure_cases()))
def test_cs_row_fails_on_one_point_of_one_view(cs_clean, rid, side, corner, view):
    """Row `rid` (its `side`), moved at one temperature of one corner and one view, every other place passing."""
    for temp in S.TEMPS:
        result = S.fresh(cs_clean)
        S.set_figure(result, corner, view, temp, rid, past(rid, side))
        assert_row_fails(result, rid, f"{corner}/{temp}C/{view}")
        S.set_figure(result, corner, view, temp, rid, inside(rid, side))
        assert_clean(result)


@pytest.mark.parametrize("corner", S.CORNERS)
@pytest.mark.parametrize("view", S.CS_VIEWS)
def test_cs_monotonic_fails_on_one_point_of_one_view(cs_clean, corner, view):
    """The monotonic row (== true), false at one temperature of one corner and one view."""
    for temp in S.TEMPS:
        result = S.fresh(cs_clean)
        S.set_figure(result, corner, view, temp, "monotonic", False)
        assert_row_fails(result, "monotonic", f"{corner}/{temp}C/{view}")
        S.set_figure(result, corner, view, temp, "monotonic", True)
        assert_clean(result)


# ---- the cs DAC's Monte Carlo rows over runs, points, loads and samples --------------------------------------------
MC_RUNS = ("schematic", *(f"extracted_{c}" for c in S.CORNERS))


def _mc_where(point: str, view: str, load: str) -> str:
    return f"{point}/{view}{'' if load == 'vdd2' else '_' + load} MC"


def _mc_load_cases(rows):
    clean = S.cs_result()
    for rid, side in rows:
        for view in MC_RUNS:
            for load in S.mc_loads(clean, view):
                yield pytest.param(rid, side, view, load, id=f"{rid}-{side}-{view}-{load}")


@pytest.mark.parametrize("rid, side, view, load", list(_mc_load_cases([("inl_abs_max", "max"),
                                                                        ("dnl_abs_max", "max")])))
def test_cs_monte_carlo_worst_of_fails_on_one_point_of_one_load(cs_clean, rid, side, view, load):
    """A point's worst |INL| or |DNL| over its samples, moved at one point of one run on one load."""
    for point in S.mc_points(cs_clean, view):
        result = S.fresh(cs_clean)
        S.set_mc(result, view, point, rid, past(rid, side), load=load)
        assert_row_fails(result, rid, _mc_where(point, view, load))
        S.set_mc(result, view, point, rid, inside(rid, side), load=load)
        assert_clean(result)


@pytest.mark.parametrize("view, load", [(v, ld) for v in MC_RUNS for ld in S.mc_loads(S.cs_result(), v)])
def test_cs_monte_carlo_monotonic_fails_on_one_point_of_one_load(cs_clean, view, load):
    for point in S.mc_points(cs_clean, view):
        result = S.fresh(cs_clean)
        S.set_mc(result, view, point, "monotonic", False, load=load)
        assert_row_fails(result, "monotonic", _mc_where(point, view, load))


@pytest.mark.parametrize("rid, side, view, load", list(_mc_load_cases([("full_scale_current", "min"),
                                                                        ("full_scale_current", "max"),
                                                                        ("supply_current", "max")])))
def test_cs_monte_carlo_sample_fails_alone(cs_clean, rid, side, view, load):
    """One sample's full scale or supply (first, middle and last sample) at one point of one run on one load."""
    count = cs_clean["mc"][view]["count"]
    for point in S.mc_points(cs_clean, view):
        for sample in (0, count // 2, count - 1):
            result = S.fresh(cs_clean)
            S.set_mc(result, view, point, rid, past(rid, side), load=load, sample=sample)
            assert_row_fails(result, rid, f"{_mc_where(point, view, load)} {count} samples")
            assert judged(result, rid).where.endswith(f", sample {sample}")
            S.set_mc(result, view, point, rid, inside(rid, side), load=load, sample=sample)
            assert_clean(result)


SIGMA_ROWS = [("dnl_sigma_major_carry", "sigma_dnl_major_carry_lsb"), ("full_scale_sigma_rel", "full_scale_sigma_rel")]


@pytest.mark.parametrize("rid, key", SIGMA_ROWS)
@pytest.mark.parametrize("view, load", [(v, ld) for v in MC_RUNS for ld in S.mc_loads(S.cs_result(), v)])
def test_cs_sigma_at_the_full_count_fails_on_one_point(rid, key, view, load):
    """At the spec's full count each point's own sigma is judged: one point of one run on one load past."""
    clean = S.cs_result(FULL_COUNT)
    for point in S.mc_points(clean, view):
        result = S.fresh(clean)
        S.set_mc(result, view, point, key, past(rid, "max"), load=load)
        assert_row_fails(result, rid, _mc_where(point, view, load))
        S.set_mc(result, view, point, key, inside(rid, "max"), load=load)
        assert_clean(result)


def _pool_members(result: dict, group: str, load: str | None) -> list[tuple[str, str]]:
    """(run, point) of every point a short run's sigma pools over: the schematic's 9, or the extracted view's 9
    over the three corners' R-C netlists (extracted_tt, _ss, _ff). load None: a cell's runs, which have none."""
    runs = [view for view in result["mc"] if view == group or (group == "extracted" and view.startswith("extracted_"))]
    return [(view, point) for view in runs if load in S.mc_loads(result, view) for point in S.mc_points(result, view)]


def _plant_pooled(result: dict, group: str, load: str | None, key: str, corner: str, target: float) -> None:
    """Set the points of `corner` in the pool (group, load) to one value that makes the pool's rms `target`, the
    other corners' points as they are: the excess is carried by one corner alone."""
    members = _pool_members(result, group, load)

    def stats(view, point):
        p = result["mc"][view]["points"][point]
        return p if load is None else p[load]
    carriers = [(v, p) for v, p in members if p.startswith(f"{corner}/")]
    others = sum(stats(v, p)[key] ** 2 for v, p in members if (v, p) not in carriers)
    value = math.sqrt((len(members) * target ** 2 - others) / len(carriers))
    for v, p in carriers:
        stats(v, p)[key] = value


@pytest.mark.parametrize("rid, key", SIGMA_ROWS)
@pytest.mark.parametrize("group, load", [("schematic", "vdd2"), ("schematic", "tap"), ("extracted", "vdd2")])
@pytest.mark.parametrize("corner", S.CORNERS)
def test_cs_pooled_sigma_fails_when_one_corner_carries_it(cs_clean, rid, key, group, load, corner):
    """The short form pools a view's 9 points (the extracted view: its three corners' R-C runs): one corner's
    points raised so that the pool's rms sits one STEP past the row fails; one STEP inside passes. A pool that
    left that corner out would pass here."""
    limit = spec.row(rid)["max"]
    members = _pool_members(cs_clean, group, load)
    assert len(members) == 9
    result = S.fresh(cs_clean)
    _plant_pooled(result, group, load, key, corner, limit * (1 + STEP))
    suffix = "" if load == "vdd2" else "_" + load
    assert_row_fails(result, rid, f"{group}{suffix} MC")
    assert judged(result, rid).where.endswith("pooled over 9 points")
    result = S.fresh(cs_clean)
    _plant_pooled(result, group, load, key, corner, limit * (1 - STEP))
    assert_clean(result)


# ---- the cs DAC's own sign-off gates (simulate.dac_signoff.misses, flow.signoff_misses) ---------------------------
@pytest.mark.parametrize("corner", S.CORNERS)
@pytest.mark.parametrize("view", ["schematic_tap", "extracted_tap"])
def test_tap_margin_misses_at_one_point(cs_clean, corner, view):
    """The tap's input over the output compliance must be positive at every point of both tap views: 0 and just
    under miss, just over passes; one point at a time."""
    for temp in S.TEMPS:
        for margin in (0.0, -1e-6):
            result = S.set_figure(S.fresh(cs_clean), corner, view, temp, "tap_margin_v", margin)
            misses = flow.signoff_misses(result)
            assert len(misses) == 1 and misses[0].startswith(f"tap margin at {corner}/{temp}C/{view}:"), misses
        assert_clean(S.set_figure(S.fresh(cs_clean), corner, view, temp, "tap_margin_v", 1e-6))


def _agreement(name: str):
    """The sign-off's agreement limits (simulate.dac_signoff)."""
    return getattr(dac_signoff, name)


@pytest.mark.parametrize("corner", S.CORNERS)
@pytest.mark.parametrize("view", ["schematic", "extracted"])
@pytest.mark.parametrize("reading", ["full_scale_current_op_meter", "full_scale_current_op_kcl"])
def test_full_scale_second_reading_at_one_point(cs_clean, corner, view, reading):
    """The .op bench's full scale (each of its two ammeters alone, above and below) off the sweep's by just past
    the agreement misses at that point; just inside passes. The tap views run no .op bench."""
    limit = _agreement("FULL_SCALE_AGREEMENT_REL")
    for temp in S.TEMPS:
        for sign in (1, -1):
            for factor, misses in ((1 + STEP, True), (1 - STEP, False)):
                result = S.fresh(cs_clean)
                fs = result["figures"][corner][view][temp]["full_scale_current"]
                S.set_figure(result, corner, view, temp, ("check", reading), fs * (1 + sign * factor * limit))
                found = flow.signoff_misses(result)
                if misses:
                    assert len(found) == 1 and found[0].startswith(f"full scale at {corner}/{temp}C/{view}:"), found
                else:
                    assert found == [], found


@pytest.mark.parametrize("corner", S.CORNERS)
@pytest.mark.parametrize("view", S.CS_VIEWS)
def test_model_inl_agreement_at_one_point(cs_clean, corner, view):
    """Each numpy model's INL against ngspice's at one point of one view: just past the agreement misses, naming
    the model and the point; just inside passes."""
    limit = _agreement("MODEL_INL_AGREEMENT_LSB")
    for temp in S.TEMPS:
        models = [k for k, v in cs_clean["figures"][corner][view][temp]["check"].items()
                  if isinstance(v, dict) and "inl_max_diff_lsb" in v]
        assert models
        for model in models:
            key = ("check", model, "inl_max_diff_lsb")
            result = S.set_figure(S.fresh(cs_clean), corner, view, temp, key, limit * (1 + STEP))
            found = flow.signoff_misses(result)
            assert len(found) == 1 and found[0].startswith(f"numpy model {model} at {corner}/{temp}C/{view}:")
            assert_clean(S.set_figure(S.fresh(cs_clean), corner, view, temp, key, limit * (1 - STEP)))


@pytest.mark.parametrize("model", ["model_from_bits", "model_from_units"])
def test_model_inl_agreement_in_the_monte_carlo(cs_clean, model):
    limit = _agreement("MODEL_INL_AGREEMENT_LSB")
    key = ("mc", "schematic", "check", f"{model}_inl_max_diff_lsb")
    found = flow.signoff_misses(S.set_path(S.fresh(cs_clean), key, limit * (1 + STEP)))
    assert len(found) == 1 and found[0].startswith(f"numpy model {model} in the Monte Carlo on schematic")
    assert_clean(S.set_path(S.fresh(cs_clean), key, limit * (1 - STEP)))


@pytest.mark.parametrize("make", [S.cs_result, S.vtoi_result], ids=["cs", "vtoi"])
@pytest.mark.parametrize("corner", S.CORNERS)
def test_each_corner_needs_its_extracted_monte_carlo(make, corner):
    result = S.drop(make(), ("mc", f"extracted_{corner}"))
    assert flow.signoff_misses(result) == [f"{corner}: no Monte Carlo on the extracted netlist"]


@pytest.mark.parametrize("make", [S.cs_result, S.vtoi_result], ids=["cs", "vtoi"])
def test_the_schematic_needs_its_monte_carlo(make):
    result = S.drop(make(), ("mc", "schematic"))
    assert "no Monte Carlo on the schematic" in flow.signoff_misses(result)


@pytest.mark.parametrize("make", [S.cs_result, S.vtoi_result], ids=["cs", "vtoi"])
@pytest.mark.parametrize("corner", S.CORNERS)
@pytest.mark.parametrize("kind", ["schematic", "extracted"])
def test_each_corner_needs_its_benches_on_each_view(make, corner, kind):
    """A corner whose benches gave nothing on one view (its vdd2 and tap views both gone) misses, by name."""
    result = make()
    for view in list(result["figures"][corner]):
        if view.startswith(kind):
            S.drop(result, ("figures", corner, view))
    assert f"{corner}: no benches on the {kind}{' netlist' if kind == 'extracted' else ''}" \
        in flow.signoff_misses(result)


@pytest.mark.parametrize("make", [S.cs_result, S.vtoi_result], ids=["cs", "vtoi"])
@pytest.mark.parametrize("corner", S.CORNERS)
def test_each_corner_needs_its_rc_netlist(make, corner):
    """The R-C extraction of one corner's style gave no netlist: that style misses, by name, alone."""
    style = S.RC_STYLE[corner]
    result = make()
    result["rc"][style] = {"netlist": None, "error": "failed: extresist crashed"}
    assert flow.signoff_misses(result) == [f"R-C extraction {style} failed: extresist crashed"]
    result["rc"][style] = {"netlist": None}
    assert flow.signoff_misses(result) == [f"R-C extraction {style} failed: no netlist"]


@pytest.mark.parametrize("make", [S.cs_result, S.vtoi_result], ids=["cs", "vtoi"])
@pytest.mark.parametrize("deck, name", [("klayout", "KLayout DRC"), ("magic", "Magic DRC")])
def test_each_drc_deck_alone(make, deck, name):
    """One error on one deck misses, the other deck at 0; a deck with no count says why; 0 passes."""
    result = S.set_path(make(), ("drc", deck), 1)
    assert [m for m in flow.signoff_misses(result)] == [f"{name}: 1 errors {{}}"]
    result = S.set_path(S.set_path(make(), ("drc", deck), None), ("drc", f"{deck}_error"), "failed: crashed")
    assert flow.signoff_misses(result) == [f"{name} failed: crashed"]
    assert_clean(S.set_path(make(), ("drc", deck), 0))


@pytest.mark.parametrize("make", [S.cs_result, S.vtoi_result], ids=["cs", "vtoi"])
@pytest.mark.parametrize("check_name", ["guard_ring", "nwell_ring"])
def test_each_layout_check_alone(make, check_name):
    result = S.set_path(make(), ("layout_checks", check_name, "ok"), False)
    misses = flow.signoff_misses(result)
    assert len(misses) == 1 and misses[0].startswith(check_name.replace("_", " ")), misses


@pytest.mark.parametrize("make", [S.cs_result, S.vtoi_result], ids=["cs", "vtoi"])
@pytest.mark.parametrize("part", ["drc", "lvs", "layout_checks", "area"])
def test_each_tool_part_must_be_there(make, part):
    result = S.drop(make(), (part,))
    assert f"{part.replace('_', ' ')}: no result in this sign-off" in flow.signoff_misses(result)


@pytest.mark.parametrize("make", [S.cs_result, S.vtoi_result], ids=["cs", "vtoi"])
@pytest.mark.parametrize("larger", ["gdstk", "klayout"])
def test_drawn_area_read_twice_either_larger(make, larger):
    """gdstk's and KLayout's boxes must agree to AREA_AGREEMENT of the larger: just past misses and just inside
    passes, whichever of the two reads more."""
    for factor, misses in ((2.0, True), (0.5, False)):
        result = make()
        area = result["area"]["area_um2"]
        bigger = area * (1 + factor * flow.AREA_AGREEMENT)
        result["area"]["klayout_area_um2" if larger == "klayout" else "area_um2"] = bigger
        found = [m for m in flow.signoff_misses(result) if m.startswith("drawn area")]
        assert bool(found) == misses, (larger, factor, found)


@pytest.mark.parametrize("make", [S.cs_result, S.vtoi_result], ids=["cs", "vtoi"])
def test_lvs_verdict_and_a_step_without_result(make):
    result = S.set_path(make(), ("lvs", "match"), False)
    assert [m for m in flow.signoff_misses(result) if m.startswith("LVS")]
    result = S.set_path(make(), ("steps",), {"extracted benches at ss": "not run: net x is missing"})
    assert flow.signoff_misses(result) == ["extracted benches at ss not run: net x is missing"]


# ---- the V-to-I's spec rows over points and views ----------------------------------------------------------------
VTOI_ROWS = [("output_compliance_v", "max"), ("phase_margin_deg", "min"), ("vtoi_inl_lsb", "max")]


@pytest.mark.parametrize("rid, side", VTOI_ROWS)
@pytest.mark.parametrize("corner", S.CORNERS)
@pytest.mark.parametrize("view", S.VTOI_VIEWS)
def test_vtoi_row_fails_on_one_point_of_one_view(vtoi_clean, rid, side, corner, view):
    for temp in S.TEMPS:
        result = S.fresh(vtoi_clean)
        S.set_figure(result, corner, view, temp, rid, past(rid, side))
        assert_row_fails(result, rid, f"{corner}/{temp}C/{view}")
        S.set_figure(result, corner, view, temp, rid, inside(rid, side))
        assert_clean(result)


@pytest.mark.parametrize("view", MC_RUNS)
def test_vtoi_offset_sigma_fails_on_one_point_of_one_run(vtoi_clean, view):
    """At the spec's full count (the V-to-I's sign-off runs it) each point's offset sigma is judged alone."""
    rid = "offset_sigma_lsb"
    for point in S.mc_points(vtoi_clean, view):
        result = S.fresh(vtoi_clean)
        S.set_mc(result, view, point, rid, past(rid, "max"))
        assert_row_fails(result, rid, f"{point}/{view} MC {FULL_COUNT} samples")
        S.set_mc(result, view, point, rid, inside(rid, "max"))
        assert_clean(result)


@pytest.mark.parametrize("group", ["schematic", "extracted"])
@pytest.mark.parametrize("corner", S.CORNERS)
def test_vtoi_pooled_offset_sigma_fails_when_one_corner_carries_it(group, corner):
    """A short run pools the offset sigma over a view's 9 points (the extracted view over its three corners' R-C
    runs): one corner carrying the excess is enough."""
    rid, limit = "offset_sigma_lsb", spec.row("offset_sigma_lsb")["max"]
    clean = S.vtoi_result(SHORT_COUNT)
    result = S.fresh(clean)
    _plant_pooled(result, group, None, rid, corner, limit * (1 + STEP))
    assert_row_fails(result, rid, f"{group} MC")
    assert judged(result, rid).where.endswith("pooled over 9 points")
    result = S.fresh(clean)
    _plant_pooled(result, group, None, rid, corner, limit * (1 - STEP))
    assert_clean(result)


# ---- the V-to-I's own sign-off gates (blocks.vtoi.signoff.misses) at every point ---------------------------------
def _vtoi_gates():
    """(name, the figure keys, value just past, value just inside, the miss's first words) of every gate of the
    V-to-I's benches that reads one point; each side of a two-sided gate, each code of a per-code one."""
    tol, dc = vtoi_bench.GAIN_TOLERANCE, vtoi_bench.LOOP_DC_PHASE_MAX_DEG
    sweep, rvi = vtoi_bench.COMPLIANCE_SWEEP_AGREEMENT, vtoi_bench.R_VI_AGREEMENT
    for sign, name in ((1, "high"), (-1, "low")):
        yield f"gain-{name}", ("gain_error",), sign * (tol + EPS), sign * (tol - EPS), "gain at"
        yield (f"sweep-{name}", ("check", "full_scale_vs_compliance_sweep_rel"), sign * (sweep + EPS),
               sign * (sweep - EPS), "compliance sweep at")
        yield (f"rvi-{name}", ("check", "r_vi_sim_vs_equations"), sign * (rvi + EPS), sign * (rvi - EPS),
               "R_vi at")
    for code in ("code_1", "full_scale"):
        yield f"crossing-{code}", ("loop", code, "unity_gain_hz"), 0.0, 1.0, "loop at"
        for sign, name in ((1, "high"), (-1, "low")):
            yield (f"dc-phase-{name}-{code}", ("loop", code, "phase_dc_deg"), sign * (dc + EPS), sign * (dc - EPS),
                   "loop at")
        yield f"margin-over-180-{code}", ("loop", code, "phase_margin_deg"), 180.0 + EPS, 180.0, "loop at"
        yield f"step-{code}", ("check", "step_agrees_with_loop", code), False, True, "step at"


VTOI_GATES = list(_vtoi_gates())


@pytest.mark.parametrize("name, keys, bad, good, words", VTOI_GATES, ids=[g[0] for g in VTOI_GATES])
@pytest.mark.parametrize("corner", S.CORNERS)
@pytest.mark.parametrize("view", S.VTOI_VIEWS)
def test_vtoi_bench_gate_at_one_point(vtoi_clean, name, keys, bad, good, words, corner, view):
    for temp in S.TEMPS:
        result = S.set_figure(S.fresh(vtoi_clean), corner, view, temp, keys, bad)
        misses = flow.signoff_misses(result)
        assert any(m.startswith(f"{words} {corner}/{temp}C/{view}") for m in misses), (name, misses)
        assert_clean(S.set_figure(S.fresh(vtoi_clean), corner, view, temp, keys, good))


NUMERIC_VTOI_GATES = [g for g in VTOI_GATES if isinstance(g[2], float)]


@pytest.mark.parametrize("name, keys, bad, good, words", NUMERIC_VTOI_GATES, ids=[g[0] for g in NUMERIC_VTOI_GATES])
def test_vtoi_bench_gate_misses_a_nan(vtoi_clean, name, keys, bad, good, words):
    """A figure that is no number (a bench that measured nothing) is a miss, never a pass: each gate compares as
    `not value <= limit`, which a NaN fails."""
    result = S.set_figure(S.fresh(vtoi_clean), "ss", "extracted", S.TEMPS[-1], keys, float("nan"))
    assert any(m.startswith(f"{words} ss/{S.TEMPS[-1]}C/extracted") for m in flow.signoff_misses(result)), name


def test_cs_tap_margin_nan_is_a_miss(cs_clean):
    result = S.set_figure(S.fresh(cs_clean), "ff", "extracted_tap", S.TEMPS[0], "tap_margin_v", float("nan"))
    assert any(m.startswith(f"tap margin at ff/{S.TEMPS[0]}C/extracted_tap") for m in flow.signoff_misses(result))


@pytest.mark.parametrize("view", MC_RUNS)
def test_vtoi_missing_code_at_one_point_of_one_run(vtoi_clean, view):
    for point in S.mc_points(vtoi_clean, view):
        result = S.set_mc(S.fresh(vtoi_clean), view, point, "missing_code_samples", 1)
        misses = flow.signoff_misses(result)
        assert len(misses) == 1 and misses[0].startswith(f"missing code at {point}/{view}:"), misses


# ---- the tools' verdicts: each DRC deck, each LVS term, each R-C corner ------------------------------------------
NETGEN_CLEAN = "Final result:\nCircuits match uniquely.\n"
NETGEN_TERMS = {
    "no unique match": "Final result:\nNetlists do not match.\n",
    "a subcell failed": "Final result:\nCircuits match uniquely.\nSubcell(s) failed matching.\n",
    "property errors": "Final result:\nCircuits match uniquely.\nProperty errors were found.\n",
    "pin matching": "Cell pin lists are equivalent.\nfailed pin matching\nFinal result:\nCircuits match uniquely.\n",
    "empty cell": "Cell x has no elements and/or nodes.  Not checked.\nFinal result:\nCircuits match uniquely.\n",
    "black box": "Circuit 1 cell mycell and Circuit 2 cell mycell are black boxes\nFinal result:\n"
                 "Circuits match uniquely.\n",
}


@pytest.mark.parametrize("term", sorted(NETGEN_TERMS))
def test_each_netgen_term_fails_alone(term):
    """netgen's verdict is a unique match AND no property, pin, empty-cell or black-box finding: each alone
    fails it, the clean report passes."""
    from patap.signoff.lvs import parse_netgen
    assert parse_netgen(NETGEN_CLEAN)["passed"] is True
    assert parse_netgen(NETGEN_TERMS[term])["passed"] is False


@pytest.fixture
def fake_netgen(tmp_path, monkeypatch):
    """lvs.lvs without netgen: run_tool writes the report given, the pin-order check gives the verdict given."""
    lvs_mod = importlib.import_module("patap.signoff.lvs")   # the package re-exports the function lvs
    netlists = {}
    for role in ("layout", "schematic"):
        netlists[role] = tmp_path / f"{role}.spice"
        netlists[role].write_text(".subckt top a b\n.ends\n")
    monkeypatch.setattr(lvs_mod.kit, "netgen_setup", lambda: tmp_path / "setup.tcl")
    monkeypatch.setattr(lvs_mod, "netgen_tolerances", lambda models: {})
    monkeypatch.setattr(lvs_mod, "tool_env", lambda **extra: {})      # no kit needed: no tool runs

    def run(report_text: str, pins_passed: bool) -> dict:
        def run_tool(name, cmd, run_dir, env):
            Path(cmd[-1]).write_text(report_text)
            return 0, "", 0.0
        monkeypatch.setattr(lvs_mod, "run_tool", run_tool)
        monkeypatch.setattr(lvs_mod.pin_order, "verdict", lambda *a: {
            "passed": pins_passed, "problems": [] if pins_passed else ["iout and iref swapped"]})
        folder = tmp_path / f"run_{len(list(tmp_path.iterdir()))}"
        return lvs_mod.lvs(netlists["layout"], netlists["schematic"], "top", folder, {"top": ["a", "b"]})
    return run


@pytest.mark.parametrize("netgen_term, pins_passed", [(None, True), (None, False), ("property errors", True),
                                                     ("no unique match", True)])
def test_lvs_verdict_needs_netgen_and_the_pin_order(fake_netgen, netgen_term, pins_passed):
    """The LVS step passes only when netgen's verdict and the pin-order check both pass; each alone fails it, and
    the sign-off reads it as an LVS miss naming what failed."""
    report = NETGEN_CLEAN if netgen_term is None else NETGEN_TERMS[netgen_term]
    lvs = fake_netgen(report, pins_passed)
    clean = netgen_term is None and pins_passed
    assert lvs["passed"] is clean and lvs["netgen_passed"] is (netgen_term is None)
    view = flow._tool_view({"lvs": lvs})
    assert view["lvs"]["match"] is clean
    misses = flow.tool_misses(view)
    assert (misses == []) is clean
    if not pins_passed:
        assert misses == ["LVS: pin order: iout and iref swapped"]


@pytest.mark.parametrize("deck", ["main", "pin_over_drawing", "zero_area"])
def test_klayout_counts_every_kit_deck(tmp_path, monkeypatch, deck):
    """The KLayout count is over every kit deck: one error in one deck alone is one error."""
    drc = importlib.import_module("patap.signoff.drc")
    names = [d.name for d in drc.KIT_DECKS]
    assert deck in names
    monkeypatch.setattr(drc, "check_top_cell", lambda gds, top: gds)
    monkeypatch.setattr(drc, "run_kit_deck", lambda d, gds, top, run_dir: (
        {"errors": 1, "rules": {f"{d.name}.1": 1}} if d.name == deck else {"errors": 0, "rules": {}}))
    found = drc.klayout_drc(tmp_path / "x.gds", "top", tmp_path / "run")
    assert found["errors"] == 1 and found["rules"] == {f"{deck}.1": 1}
    assert found["decks"][deck]["errors"] == 1


@pytest.fixture
def fake_tools(tmp_path, monkeypatch):
    """signoff.flow.signoff with every tool replaced: each returns the verdict a test gives it."""
    tools_flow = importlib.import_module("patap.signoff.flow")

    def run(klayout=0, magic=0, lvs_passed=True, missing_rc=()):
        monkeypatch.setattr(tools_flow, "klayout_drc", lambda gds, top, run: {"errors": klayout, "rules": {}})
        monkeypatch.setattr(tools_flow, "magic_drc", lambda gds, top, run: {"errors": magic, "rules": {}})
        monkeypatch.setattr(tools_flow, "extract_lvs", lambda gds, top, run: run / "lvs.spice")
        monkeypatch.setattr(tools_flow, "lvs", lambda *a: {"passed": lvs_passed, "match": lvs_passed,
                                                           "summary": "x", "pin_order": None})

        def extract_rc(gds, top, style, run, lumped):
            if style in missing_rc:
                raise RuntimeError("extresist crashed")
            return run / "rc.spice"
        monkeypatch.setattr(tools_flow, "extract_rc", extract_rc)
        monkeypatch.setattr(tools_flow, "rc_summary", lambda path, top: {"devices": 1})
        out = tmp_path / f"tools_{len(list(tmp_path.iterdir()))}"
        return tools_flow.signoff(tmp_path / "x.gds", "top", tmp_path / "ref.spice", out,
                                  rc_styles=list(S.RC_STYLE.values()))
    return run


@pytest.mark.parametrize("term, kwargs", [
    ("clean", {}), ("klayout", {"klayout": 1}), ("magic", {"magic": 1}), ("lvs", {"lvs_passed": False}),
    *[(f"rc {style}", {"missing_rc": (style,)}) for style in S.RC_STYLE.values()]])
def test_the_tools_verdict_holds_every_term(fake_tools, term, kwargs):
    """tools.json's verdict needs both decks at 0, LVS and every corner's R-C netlist: each term alone fails it,
    and the sign-off names it."""
    tools = fake_tools(**kwargs)
    assert tools["passed"] is (term == "clean")
    misses = flow.tool_misses(flow._tool_view(tools))
    assert len(misses) == (term != "clean"), misses
    if term.startswith("rc "):
        assert misses[0].startswith(f"R-C extraction {term[3:]} failed")


# ---- the pin-order check over every port (signoff.pins) -------------------------------------------------------
def _interfaces():
    """The drawn blocks' declared cells and their pins in order: the cs DAC's top, the V-to-I's top and its OTA."""
    for name in ("cs", "vtoi"):
        block = blocks.get(name)
        for cell, pins_ in block.interfaces(block.size(5, 40e-6)).items():
            yield cell, list(pins_)


INTERFACES = list(_interfaces())


def _subckt(cell: str, pins_: list[str]) -> str:
    return f".subckt {cell} {' '.join(pins_)}\nR1 {pins_[0]} {pins_[-1]} 1k\n.ends {cell}\n"


@pytest.mark.parametrize("cell, declared", INTERFACES, ids=[c for c, _ in INTERFACES])
def test_the_reference_pin_order_at_every_port(cell, declared):
    """The reference `.subckt` line against the declared pins: one port renamed, or one port moved one place,
    at each position in turn, fails and names it; the declared line passes."""
    assert pins.check(_subckt(cell, declared), {cell: declared})["passed"]
    for i, pin in enumerate(declared):
        renamed = declared[:i] + [f"{pin}_x"] + declared[i + 1:]
        found = pins.check(_subckt(cell, renamed), {cell: declared})
        assert not found["passed"] and f"lacks {pin}" in found["problems"][0], (i, found)
        j = i + 1 if i + 1 < len(declared) else i - 1
        moved = list(declared)
        moved[i], moved[j] = moved[j], moved[i]
        found = pins.check(_subckt(cell, moved), {cell: declared})
        assert not found["passed"] and f"position {i + 1} is {declared[j]}" in found["problems"][0], (i, found)


@pytest.mark.parametrize("cell, declared", INTERFACES, ids=[c for c, _ in INTERFACES])
def test_the_extracted_top_carries_every_port(cell, declared):
    """The extracted top must carry every declared pin: each one left out alone fails and names it; all of them
    in another order pass (Magic orders them by label)."""
    assert pins.layout_pins(_subckt(cell, list(reversed(declared))), cell, declared)["passed"]
    for i, pin in enumerate(declared):
        found = pins.layout_pins(_subckt(cell, declared[:i] + declared[i + 1:]), cell, declared)
        assert not found["passed"] and f"lacks pin(s) {pin} " in found["problems"][0], (i, found)


@pytest.mark.parametrize("cell, declared", INTERFACES, ids=[c for c, _ in INTERFACES])
def test_an_instance_crossed_at_every_port(cell, declared):
    """A parent instancing the cell with a net named after one of its pins on the next pin, at each position in
    turn, crosses it; nets of their own names pass."""
    for i, pin in enumerate(declared):
        j = i + 1 if i + 1 < len(declared) else i - 1
        nets = [f"n{k}" for k in range(len(declared))]
        nets[j] = pin
        assert pins.instance_problem("top", f"X1 {' '.join(nets)} {cell}", cell, declared) is not None, i
    assert pins.instance_problem("top", f"X1 {' '.join(f'n{k}' for k in range(len(declared)))} {cell}", cell,
                                 declared) is None
