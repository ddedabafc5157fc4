"""The V-to-I's sign-off gates just past each limit, on each side, on synthetic sign-off results (no tools run):
the misses of its own benches (patap.blocks.vtoi.signoff through flow.signoff_misses) and the spec rows that
apply to it (patap.check.evaluate)."""
import json

import pytest

from patap import check, flow, spec
from patap.blocks.vtoi import bench

TOL = bench.GAIN_TOLERANCE
EPS = 1e-4
VTOI_ROWS = {"output_compliance_v", "phase_margin_deg", "offset_sigma_lsb", "vtoi_inl_lsb"}
COUNT = spec.monte_carlo()["count"]
SEED = spec.monte_carlo()["seed"]


def _fig(compliance: float) -> dict:
    """One PVT point's figures as bench.point_figures writes them (the keys signoff.py keeps that the gates read)."""
    return {"full_scale_current": 39.84e-6, "supply_current": 45.8e-6, "zero_code_current": 0.11e-6,
            "r_vi_design_ohm": 9998.7, "gain_error": -0.004, "vtoi_inl_lsb": 0.016, "dnl_0_to_1_lsb": -0.028,
            "output_compliance_v": compliance, "compliance_1pct_v": compliance,
            "r_vi_sim_ohm": 10030.0,
            "loop": {"code_1": {"loop_gain": 64.0, "unity_gain_hz": 1.11e6, "phase_margin_deg": 84.5,
                                "phase_dc_deg": -0.01},
                     "full_scale": {"loop_gain": 165.0, "unity_gain_hz": 3.34e6, "phase_margin_deg": 69.9,
                                    "phase_dc_deg": -0.02}},
            "phase_margin_deg": 69.9,
            "step": {"code_1": {"overshoot": 0.0001, "pm_from_overshoot_deg": 74.5},
                     "full_scale": {"overshoot": 0.02, "pm_from_overshoot_deg": 69.0}},
            "check": {"step_agrees_with_loop": {"code_1": True, "full_scale": True},
                      "full_scale_vs_compliance_sweep_rel": 1e-5, "r_vi_sim_vs_equations": 0.003}}


def _mc(view: str, sigma_lsb: float) -> dict:
    return {"block": "vtoi", "count": COUNT, "seed": SEED, "view": view, "predicted_offset_sigma_v": 1.12e-3,
            "points": {"tt/27": {"corner": "tt", "temp": "27", "count": COUNT, "offset_sigma_lsb": sigma_lsb,
                                 "offset_sigma_v": sigma_lsb * 0.4 / 31, "offset_mean_v": 6.5e-4,
                                 "offset_min_lsb": -0.16, "offset_max_lsb": 0.35, "offset_vx_sigma_v": 1.25e-3,
                                 "missing_code_samples": 0, "first_step_min_lsb": 0.84, "gain_sigma_rel": 0.0057}}}


def _clean_result() -> dict:
    """A signed-off V-to-I at one PVT point, on the schematic and on its R-C netlist, with its Monte Carlo on both;
    each figure in its own place (distinct values) so that a reading can be traced back to it."""
    return json.loads(json.dumps({
        "block": "vtoi", "cell": "vtoi_b5", "bits": 5, "points": ["tt/27"],
        "drc": {"klayout": 0, "magic": 0, "klayout_rules": {}, "magic_rules": {}},
        "lvs": {"match": True, "summary": "Circuits match uniquely."},
        "layout_checks": {"guard_ring": {"ok": True, "message": "closed"},
                          "nwell_ring": {"ok": True, "message": "closed"}},
        "area_um2": 900.0, "area": {"area_um2": 900.0, "klayout_area_um2": 900.0},
        "rc": {"ngspice()": {"netlist": "vtoi_b5_rc.spice"}},
        "figures": {"tt": {"schematic": {"27": _fig(0.402)}, "extracted": {"27": _fig(0.404)}}},
        "mc": {"schematic": _mc("schematic", 0.098), "extracted_tt": _mc("extracted_tt", 0.099)},
        "steps": {}}))


def test_the_clean_result_has_no_miss():
    assert flow.signoff_misses(_clean_result()) == []


def _set(path, value):
    """An edit of the clean result: the value at `path` (keys from the top) set to `value`."""
    def edit(s):
        target = s
        for key in path[:-1]:
            target = target[key]
        target[path[-1]] = value
    return edit


FIG = {"sch": ("figures", "tt", "schematic", "27"), "ext": ("figures", "tt", "extracted", "27")}
MC = {"sch": ("mc", "schematic", "points", "tt/27"), "ext": ("mc", "extracted_tt", "points", "tt/27")}


@pytest.mark.parametrize("edit, word", [
    # the gain against 1/R_vi, just past GAIN_TOLERANCE on each side, on each view
    *[(_set(FIG[v] + ("gain_error",), sign * (TOL + EPS)), "gain at") for v in FIG for sign in (1, -1)],
    # a loop without a unity-gain crossing (the bench writes -1), at each code and view; 0 is no crossing either
    *[(_set(FIG[v] + ("loop", code, "unity_gain_hz"), -1.0), "no unity-gain crossing")
      for v in FIG for code in ("code_1", "full_scale")],
    (_set(FIG["ext"] + ("loop", "full_scale", "unity_gain_hz"), 0.0), "no unity-gain crossing"),
    # a loop that is not negative feedback at DC: its phase at f_start past LOOP_DC_PHASE_MAX_DEG either way, or a
    # margin over 180 degrees (a loop starting near +180 reads 270 and would pass a >= 60 row)
    *[(_set(FIG[v] + ("loop", "code_1", "phase_dc_deg"), sign * (bench.LOOP_DC_PHASE_MAX_DEG + EPS)),
       "not a negative-feedback loop") for v in FIG for sign in (1, -1)],
    (_set(FIG["ext"] + ("loop", "full_scale", "phase_margin_deg"), 180.0 + EPS), "not a negative-feedback loop"),
    # a second reading that disagrees: the step against the loop, the compliance sweep against the transfer, R_vi
    # as simulated against the resistor equations, each just past its agreement on each side
    *[(_set(FIG[v] + ("check", "step_agrees_with_loop", code), False), "benches disagree")
      for v in FIG for code in ("code_1", "full_scale")],
    *[(_set(FIG[v] + ("check", "full_scale_vs_compliance_sweep_rel"),
            sign * (bench.COMPLIANCE_SWEEP_AGREEMENT + EPS)), "compliance sweep") for v in FIG for sign in (1, -1)],
    *[(_set(FIG[v] + ("check", "r_vi_sim_vs_equations"), sign * (bench.R_VI_AGREEMENT + EPS)), "R_vi at")
      for v in FIG for sign in (1, -1)],
    # one Monte Carlo sample with an offset below -1 LSB, on each view
    *[(_set(MC[v] + ("missing_code_samples",), 1), "missing code") for v in MC],
    # the Monte Carlo missing on a view, or a bench that gave no result
    (lambda s: s["mc"].pop("schematic"), "no Monte Carlo on the schematic"),
    (lambda s: s["mc"].pop("extracted_tt"), "no Monte Carlo on the extracted netlist"),
    (lambda s: s["steps"].update({"extracted benches at tt": "not run: net x is missing from the layout"}),
     "extracted benches at tt not run: net x is missing"),
    # the layout checks
    (_set(("layout_checks", "nwell_ring", "ok"), False), "nwell ring"),
    (_set(("layout_checks", "guard_ring", "ok"), False), "guard ring"),
    # and the common ones, for a cell as for a DAC
    (_set(("drc", "klayout"), 1), "KLayout DRC"),
    (_set(("drc", "magic"), 1), "Magic DRC"),
    (_set(("lvs", "match"), False), "LVS"),
    (lambda s: s["figures"]["tt"].pop("extracted"), "no benches on the extracted netlist"),
    (_set(("rc", "ngspice()", "netlist"), None), "R-C extraction"),
])
def test_vtoi_gate_just_past_the_limit_misses(edit, word):
    result = _clean_result()
    edit(result)
    misses = flow.signoff_misses(result)
    assert any(word in m for m in misses), misses


@pytest.mark.parametrize("edit", [
    *[_set(FIG[v] + ("gain_error",), sign * (TOL - EPS)) for v in FIG for sign in (1, -1)],
    _set(FIG["sch"] + ("gain_error",), 0.0),
    _set(FIG["ext"] + ("loop", "code_1", "unity_gain_hz"), 1.0),      # any crossing at all
    *[_set(MC[v] + ("missing_code_samples",), 0) for v in MC],
    _set(MC["sch"] + ("offset_min_lsb",), -0.99),                     # deep, but no sample lost code 1
    *[_set(FIG["ext"] + ("loop", "code_1", "phase_dc_deg"), sign * (bench.LOOP_DC_PHASE_MAX_DEG - EPS))
      for sign in (1, -1)],
    _set(FIG["ext"] + ("loop", "full_scale", "phase_margin_deg"), 180.0),
    *[_set(FIG["sch"] + ("check", "full_scale_vs_compliance_sweep_rel"), sign * (bench.COMPLIANCE_SWEEP_AGREEMENT - EPS))
      for sign in (1, -1)],
    *[_set(FIG["sch"] + ("check", "r_vi_sim_vs_equations"), sign * (bench.R_VI_AGREEMENT - EPS)) for sign in (1, -1)],
])
def test_vtoi_gate_just_inside_the_limit_passes(edit):
    result = _clean_result()
    edit(result)
    assert flow.signoff_misses(result) == []


def test_the_gain_gate_is_the_benches_tolerance():
    """3 %: a resistor drawn at half or double its length is 100 % off, the loop's own error under 1 %."""
    assert 0.01 < TOL <= 0.05


# ---- the spec rows that apply to the V-to-I, through check.evaluate ------------------------------------------
def _status(result: dict, rid: str) -> check.Result:
    return next(r for r in check.evaluate(result) if r.id == rid)


ROW_EDITS = {
    "output_compliance_v": lambda d: [_set(FIG["ext"] + ("output_compliance_v",), spec.row(
        "output_compliance_v")["max"] + d)],
    "phase_margin_deg": lambda d: [_set(FIG["sch"] + ("phase_margin_deg",), spec.row("phase_margin_deg")["min"] - d)],
    "offset_sigma_lsb": lambda d: [_set(MC["ext"] + ("offset_sigma_lsb",), spec.row("offset_sigma_lsb")["max"] + d)],
    "vtoi_inl_lsb": lambda d: [_set(FIG["ext"] + ("vtoi_inl_lsb",), spec.row("vtoi_inl_lsb")["max"] + d)],
}


@pytest.mark.parametrize("rid", sorted(ROW_EDITS))
@pytest.mark.parametrize("past, status", [(EPS, check.FAIL), (0.0, check.PASS), (-EPS, check.PASS)])
def test_vtoi_spec_row_just_past_and_just_inside(rid, past, status):
    """`past` > 0 moves the row's figure past its limit (above a max, below a min), < 0 inside; at the limit it
    passes. A failed row is a sign-off miss unless it is on the unmet list for vtoi, and is a CI problem once it
    is off that list."""
    result = _clean_result()
    assert _status(result, rid).status == check.PASS
    for edit in ROW_EDITS[rid](past):
        edit(result)
    r = _status(result, rid)
    assert r.status == status, (rid, r.worst, r.where)
    assert r.gates
    if status == check.FAIL:
        assert r.margin < 0
        problems = check.problems(check.evaluate(result), {})
        assert any(f"row {rid} is FAIL" in p for p in problems), problems
        missed = any(f"spec row {rid}" in m for m in flow.signoff_misses(result))
        assert missed == (rid not in spec.unmet("vtoi"))
    else:
        assert r.margin >= 0


def _code_0_lifted(inl: float) -> list[float]:
    """A 5-bit transfer (uA steps) straight but for code 0, lifted so that its INL over codes 0..31 is `inl`:
    a lift of d LSB gives 30 d / (31 - d) (code 1 under the end-point line); codes 1..31 alone read 0."""
    d = 31 * inl / (30 + inl)
    return [d * 1.25e-6] + [k * 1.25e-6 for k in range(1, 32)]


@pytest.mark.parametrize("view", sorted(FIG))
@pytest.mark.parametrize("past, status", [(EPS, check.FAIL), (-EPS, check.PASS)])
def test_inl_row_sees_code_0(view, past, status):
    """The INL row on a transfer whose only bend is code 0, just past and just inside the specification's limit,
    on each view: bench.inl_lsb counts code 0, so the row is judged where the transfer puts it."""
    limit = spec.row("vtoi_inl_lsb")["max"]
    iout = _code_0_lifted(limit + past)
    result = _clean_result()
    _set(FIG[view] + ("iout",), iout)(result)
    _set(FIG[view] + ("vtoi_inl_lsb",), bench.inl_lsb(iout))(result)
    r = _status(result, "vtoi_inl_lsb")
    assert r.status == status and r.worst == pytest.approx(limit + past, rel=1e-9), (r.worst, r.where)
    assert r.where == "tt/27C/" + {"sch": "schematic", "ext": "extracted"}[view]
    missed = any("spec row vtoi_inl_lsb" in m for m in flow.signoff_misses(result))
    assert missed == (status == check.FAIL and "vtoi_inl_lsb" not in spec.unmet("vtoi"))


def test_phase_margin_row_reads_the_worst_point_and_view():
    result = _clean_result()
    result["figures"]["tt"]["extracted"]["27"]["phase_margin_deg"] = 61.0
    r = _status(result, "phase_margin_deg")
    assert r.status == check.PASS and r.worst == 61.0 and r.where == "tt/27C/extracted"


def test_vtoi_row_not_measured_is_not_a_pass():
    result = _clean_result()
    for view in ("schematic", "extracted"):
        del result["figures"]["tt"][view]["27"]["vtoi_inl_lsb"]
    assert _status(result, "vtoi_inl_lsb").status == check.NOT_MEASURED
    result["mc"] = {}
    assert _status(result, "offset_sigma_lsb").status == check.NOT_MEASURED


def test_dac_rows_are_not_applicable_to_the_vtoi():
    """Only the four rows that name the V-to-I are judged on it; the DAC rows are n/a even where a V-to-I figure
    carries their id (full_scale_current, supply_current), and gate nothing."""
    results = {r.id: r for r in check.evaluate(_clean_result())}
    applicable = {rid for rid, r in results.items() if r.status != check.NOT_APPLICABLE}
    assert applicable == VTOI_ROWS
    for rid in ("full_scale_current", "supply_current", "area_um2", "resolution_bits", "monotonic", "dnl_abs_max",
                "inl_abs_max", "dnl_sigma_major_carry", "full_scale_sigma_rel"):
        assert results[rid].status == check.NOT_APPLICABLE and not results[rid].gates, rid
    # a vtoi figure far past a DAC row's limit changes nothing
    result = _clean_result()
    result["figures"]["tt"]["schematic"]["27"]["full_scale_current"] = 80e-6
    result["area_um2"] = result["area"]["area_um2"] = result["area"]["klayout_area_um2"] = 9000.0
    assert _status(result, "full_scale_current").status == check.NOT_APPLICABLE
    assert _status(result, "area_um2").status == check.NOT_APPLICABLE
    assert flow.signoff_misses(result) == []


def test_measured_values_finds_each_vtoi_row_where_it_was_put():
    values = check.measured_values(_clean_result())
    run = f"MC {COUNT} samples seed {SEED}"
    assert values["output_compliance_v"] == [(0.402, "tt/27C/schematic"), (0.404, "tt/27C/extracted")]
    assert values["phase_margin_deg"] == [(69.9, "tt/27C/schematic"), (69.9, "tt/27C/extracted")]
    assert values["vtoi_inl_lsb"] == [(0.016, "tt/27C/schematic"), (0.016, "tt/27C/extracted")]
    assert values["offset_sigma_lsb"] == [(0.098, f"tt/27/schematic {run}"), (0.099, f"tt/27/extracted_tt {run}")]
    # a cell's Monte Carlo has no loads: none of the DAC's Monte Carlo rows is read from it
    for rid in ("inl_abs_max", "dnl_abs_max", "monotonic", "dnl_sigma_major_carry", "full_scale_sigma_rel"):
        assert values[rid] == [], rid


def test_a_short_monte_carlo_is_judged_on_the_pooled_sigma():
    """Below the spec's full count a point's sigma scatters too much to gate on: the offset row is judged on the
    rms over the view's points (0.12 and 0.13 LSB pool to 0.1251, just past 0.125); the extracted view pools its
    corners' R-C netlists together, as a DAC's does (a second corner's points join the extracted pool)."""
    result = _clean_result()
    short = spec.monte_carlo()["count_short"]
    for view, mc in result["mc"].items():
        mc["count"] = short
        p = mc["points"]["tt/27"]
        mc["points"] = {"tt/27": dict(p, count=short, offset_sigma_lsb=0.12),
                        "tt/125": dict(p, temp="125", count=short, offset_sigma_lsb=0.13)}
    r = _status(result, "offset_sigma_lsb")
    assert r.status == check.FAIL and r.worst == pytest.approx((0.12 ** 2 / 2 + 0.13 ** 2 / 2) ** 0.5)
    assert "pooled over 2 points" in r.where
    ss = dict(result["mc"]["extracted_tt"], points={"ss/27": dict(result["mc"]["extracted_tt"]["points"]["tt/27"],
                                                                  corner="ss", offset_sigma_lsb=0.05)})
    result["mc"]["extracted_ss"] = ss
    values = check.measured_values(result)["offset_sigma_lsb"]
    extracted = [(v, w) for v, w in values if w.startswith("extracted")]
    assert len(extracted) == 1 and "pooled over 3 points" in extracted[0][1]
    assert extracted[0][0] == pytest.approx(((0.12 ** 2 + 0.13 ** 2 + 0.05 ** 2) / 3) ** 0.5)
