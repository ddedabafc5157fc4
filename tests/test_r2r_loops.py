"""The loops and the offset measured inside the r2r DAC (patap.simulate.dac_loops and the DAC Monte Carlo, filled by
r2r's hooks and the V-to-I's part, vtoi.in_host): the sign-off's gates just past and just inside their limits on
synthetic results (no tool runs), one loop failing while the other passes, one point failing while the rest pass;
how the loop copies and the nets of an extracted netlist are found; and the real figures of the signed-off r2r
(conftest.design_signoff, once a session)."""
import json
import math

import numpy as np
import pytest

from conftest import full_signoff
from patap import blocks, check, spec
from patap.blocks.r2r import loops as r2r_loops
from patap.blocks.vtoi import in_host
from patap.figures import loop as loop_figs
from patap.simulate import dac_loops, dac_signoff

REL = 1e-3        # "just": one part in a thousand of the limit
PM_MIN = spec.row("phase_margin_deg")["min"]
OFFSET_MAX = spec.row("offset_sigma_lsb")["max"]
DC_MAX = dac_signoff.LOOP_DC_PHASE_MAX_DEG
AGREE = loop_figs.PM_AGREEMENT_DEG
NAMES = ["vtoi", "rail_buffer"]
CODES = {"vtoi": (1, 31), "rail_buffer": (0, 31)}
HAND_PM_BAND_DEG = 4.0      # the rail buffer's hand margin against ngspice's
POINTS = [(c.name, f"{t:g}") for c in spec.corners() for t in spec.temperatures()]


def overshoot_for(pm_deg: float) -> float:
    """The overshoot whose two-pole margin is pm_deg (bisection: the margin falls as the overshoot grows)."""
    if pm_deg >= loop_figs.PM_NO_OVERSHOOT_DEG:
        return 0.0
    lo, hi = 0.0, 1.0
    for _ in range(80):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if loop_figs.phase_margin_from_overshoot_deg(mid) > pm_deg else (lo, mid)
    return (lo + hi) / 2


def rows(pm: dict, step_pm: dict | None = None, phase_dc: float = 0.0, unity: float = 3e6):
    """The loop deck's lines at one point: pm {loop: margin at both codes} (or {loop: (small, large)}); the step
    tells step_pm (its own margin by default)."""
    loop_rows, step_rows = [], []
    for k, name in enumerate(NAMES):
        for j, code in enumerate(CODES[name]):
            m = pm[name][j] if isinstance(pm[name], tuple) else pm[name]
            s = (step_pm or {}).get(name, m)
            loop_rows.append({"loop": k, "code": code, "loop_gain_dc": 100.0, "phase_dc_deg": phase_dc,
                              "unity_gain_hz": unity, "phase_margin_deg": m})
            y = 1.0
            step_rows.append({"loop": k, "code": code, "y_final": y, "y_peak": y * (1 + overshoot_for(s)),
                              "y_trough": 0.0, "t_settle": 2e-7})
    return loop_rows, step_rows


def point(pm: dict, **kw) -> dict:
    return dac_loops.loop_figures(NAMES, *rows(pm, **kw))


def offset_point(sigma_lsb: float, count: int = 40) -> dict:
    return {"corner": "tt", "temp": "27", "count": count, "offset_sigma_lsb": sigma_lsb,
            "rail_buffer": {"offset_sigma_v": 1.8e-3}, "vtoi": {"offset_sigma_v": 1e-3}}


def result(pm=None, where=None, bad=None, offsets=None) -> dict:
    """An r2r sign-off's loops and offsets at the 9 PVT points, both views: every loop at `pm` (70 deg), but at
    the point `where` (corner, temp, view), which gets `bad`; offsets {view: {point: sigma}} over 0.08 LSB."""
    pm = pm or {n: 70.0 for n in NAMES}
    figures = {}
    for corner, temp in POINTS:
        for view in ("schematic", "extracted"):
            fig = point(bad if where == (corner, temp, view) else pm)
            figures.setdefault(corner, {}).setdefault(view, {})[temp] = fig
    mc = {"schematic_offset": {"count": 40, "seed": 11, "points": {}},
          **{f"extracted_{c.name}_offset": {"count": 8, "seed": 11, "points": {}} for c in spec.corners()}}
    for corner, temp in POINTS:
        for view, run in (("schematic", mc["schematic_offset"]), ("extracted", mc[f"extracted_{corner}_offset"])):
            sigma = (offsets or {}).get(view, {}).get(f"{corner}/{temp}", 0.08)
            run["points"][f"{corner}/{temp}"] = offset_point(sigma, run["count"])
    return json.loads(json.dumps({"block": "r2r", "bits": 5, "figures": figures, "mc": mc}))


def row(res: dict, rid: str) -> check.Result:
    return next(r for r in check.evaluate(res) if r.id == rid)


# ---- the gates: the loop's own, and the spec rows --------------------------------------------------------------
def test_the_clean_result_has_no_miss_and_meets_both_rows():
    res = result()
    assert dac_signoff.loop_misses(res) == []
    # the DAC benches' own Monte Carlo is not in this synthetic part: its absence is all the DAC sign-off misses
    assert all(m.startswith("no Monte Carlo") or m.endswith("no Monte Carlo on the extracted netlist")
               for m in dac_signoff.misses(res))
    assert row(res, "phase_margin_deg").status == check.PASS
    assert row(res, "offset_sigma_lsb").status == check.PASS
    # both rows gate r2r, and the sign-off reads them as it reads the V-to-I's (figures' phase_margin_deg, a Monte
    # Carlo's points' offset_sigma_lsb)
    assert row(res, "phase_margin_deg").gates and row(res, "offset_sigma_lsb").gates


@pytest.mark.parametrize("factor, status", [(1 + REL, check.PASS), (1.0, check.PASS), (1 - REL, check.FAIL)])
@pytest.mark.parametrize("failing", NAMES)
def test_one_loop_just_past_the_row_while_the_other_passes(failing, factor, status):
    """One loop at the row's 60 degrees times `factor` at one code of one point, the other loop well inside:
    the point's margin is the worse loop's, and the row fails on it alone."""
    pm = {n: 75.0 for n in NAMES}
    pm[failing] = (75.0, PM_MIN * factor)
    res = result(where=("ss", "125", "extracted"), bad=pm)
    r = row(res, "phase_margin_deg")
    assert r.status == status and r.worst == pytest.approx(PM_MIN * factor) and r.where == "ss/125C/extracted"
    fig = res["figures"]["ss"]["extracted"]["125"]
    assert fig["loops"][failing]["phase_margin_deg"] == pytest.approx(PM_MIN * factor)
    other = next(n for n in NAMES if n != failing)
    assert fig["loops"][other]["phase_margin_deg"] == 75.0
    assert dac_signoff.loop_misses(res) == []      # the loop's own gates pass: the row alone judges the margin


@pytest.mark.parametrize("where", [("tt", "-40", "schematic"), ("ff", "27", "extracted"), ("ss", "125", "schematic")])
def test_one_point_failing_while_the_rest_pass(where):
    res = result(where=where, bad={"vtoi": 70.0, "rail_buffer": (PM_MIN * (1 - REL), 70.0)})
    r = row(res, "phase_margin_deg")
    assert r.status == check.FAIL and r.where == f"{where[0]}/{where[1]}C/{where[2]}"
    assert sum(1 for v, _ in r.values if v < PM_MIN) == 1 and len(r.values) == 2 * len(POINTS)


@pytest.mark.parametrize("phase, misses", [(DC_MAX * (1 - REL), False), (-DC_MAX * (1 - REL), False),
                                           (DC_MAX * (1 + REL), True), (-DC_MAX * (1 + REL), True),
                                           (180.0, True)])
def test_negative_feedback_at_dc_at_its_edges(phase, misses):
    """A loop's phase at the lowest frequency within 10 degrees of 0 (a sign error starts near 180), each side."""
    res = result(where=("tt", "27", "schematic"), bad={"vtoi": 70.0, "rail_buffer": 70.0})
    for code in res["figures"]["tt"]["schematic"]["27"]["loops"]["rail_buffer"].values():
        if isinstance(code, dict):
            code["phase_dc_deg"] = phase
            break
    found = dac_signoff.loop_misses(res)
    assert bool(found) is misses, found
    if misses:
        assert len(found) == 1 and found[0].startswith("loop rail_buffer at tt/27C/schematic, code_0: phase")


@pytest.mark.parametrize("unity, misses", [(-1.0, True), (0.0, True), (1e-3, False)])
def test_a_loop_without_a_unity_gain_crossing_misses(unity, misses):
    loop_rows, step_rows = rows({n: 70.0 for n in NAMES})
    loop_rows[0]["unity_gain_hz"] = unity
    fig = dac_loops.loop_figures(NAMES, loop_rows, step_rows)
    res = result()
    res["figures"]["ff"]["extracted"]["-40"] = json.loads(json.dumps(fig))
    found = dac_signoff.loop_misses(res)
    assert bool(found) is misses, found
    if misses:          # no crossing claims no margin: the row fails there too
        assert "no unity-gain crossing" in found[0] and fig["loops"]["vtoi"]["code_1"]["phase_margin_deg"] == 0.0
        assert row(res, "phase_margin_deg").status == check.FAIL


@pytest.mark.parametrize("pm_ac, step_pm, agrees", [
    (60.0, 60.0 + AGREE * (1 - REL), True), (60.0, 60.0 - AGREE * (1 - REL), True),     # just inside, each side
    (60.0, 60.0 + AGREE * (1 + REL), False), (60.0, 60.0 - AGREE * (1 + REL), False),   # just past, each side
    # a loop above the zeta = 1 margin: the step must show no more than the overshoot of 10 degrees less
    (80.0, loop_figs.PM_NO_OVERSHOOT_DEG - AGREE * (1 - REL), True),
    (80.0, loop_figs.PM_NO_OVERSHOOT_DEG - AGREE * (1 + REL), False),
])
def test_the_step_at_the_break_agrees_with_the_loop_gain_at_its_edges(pm_ac, step_pm, agrees):
    fig = point({"vtoi": 70.0, "rail_buffer": pm_ac}, step_pm={"rail_buffer": step_pm})
    for code in ("code_0", "code_31"):
        loop = fig["loops"]["rail_buffer"][code]
        assert loop["step"]["pm_from_overshoot_deg"] == pytest.approx(step_pm, abs=1e-6)
        assert loop["step_agrees"] is agrees
    res = result()
    res["figures"]["tt"]["schematic"]["27"] = json.loads(json.dumps(fig))
    found = dac_signoff.loop_misses(res)
    assert len(found) == (0 if agrees else 2), found
    assert all("the two readings disagree" in m and m.startswith("loop rail_buffer at tt/27C/schematic") for m in found)


@pytest.mark.parametrize("factor, status", [(1 - REL, check.PASS), (1.0, check.PASS), (1 + REL, check.FAIL)])
def test_offset_row_at_one_point_of_the_full_count(factor, status):
    """The schematic's 40 samples a point: each point judged on its own; one point just past fails alone."""
    res = result(offsets={"schematic": {"ss/-40": OFFSET_MAX * factor}})
    r = row(res, "offset_sigma_lsb")
    assert r.status == status and r.worst == pytest.approx(OFFSET_MAX * factor)
    assert r.where.startswith("ss/-40/schematic_offset MC 40 samples")


@pytest.mark.parametrize("factor, status", [(1 - REL, check.PASS), (1 + REL, check.FAIL)])
def test_offset_row_on_the_extracted_short_count_is_pooled(factor, status):
    """The extracted view's 8 samples a point: the row is judged on the rms over its 9 points (3 corners' R-C
    netlists), as the DAC benches' sigmas are; one point far past alone does not fail it, all just past do."""
    res = result(offsets={"extracted": {f"{c}/{t}": OFFSET_MAX * factor for c, t in POINTS}})
    r = row(res, "offset_sigma_lsb")
    assert r.status == status and "extracted" in r.where and "pooled over 9 points" in r.where
    one = result(offsets={"extracted": {"tt/27": 0.2}})
    pooled = math.sqrt((8 * 0.08 ** 2 + 0.2 ** 2) / 9)
    assert pooled < OFFSET_MAX and row(one, "offset_sigma_lsb").status == check.PASS


def test_the_rows_leave_the_unmet_list_only_where_measured():
    """offset_sigma_lsb and phase_margin_deg are met by each DAC's own measurement on the whole DAC (r2r's loops
    and offsets; string's, the V-to-I's hooks alone) and off the list for both."""
    for rid in ("offset_sigma_lsb", "phase_margin_deg"):
        assert rid not in spec.unmet("r2r") and rid not in spec.unmet("string")
    assert blocks.get("string").loops is not blocks.get("cs").loops
    assert blocks.get("string").offsets is not blocks.get("cs").offsets


# ---- what the hooks read ------------------------------------------------------------------------------------------
def test_the_offset_is_read_through_each_samples_line():
    """Known offsets and gains per sample come back exactly from the two codes' (v_in, iout), and v_x's reading
    beside; the rail buffer's offset is v(rail) - v(vr)."""
    sizing = {"bits": 5, "v_ref": 0.41, "vtoi": {"v_fs": 0.4},
              "design": {"buffer_ota": {"offset_sigma_v": 2e-3}}}
    lsb = 0.4 / 31
    rng = np.random.default_rng(3)
    vos = rng.normal(0.0, 1e-3, 40)
    g = 1e-4 * (1 + rng.normal(0.0, 0.01, 40))
    buf = rng.normal(-2e-3, 1.8e-3, 40)
    samples = {}
    for code in in_host.OFFSET_CODES:
        v_in = code * lsb * (1 + rng.normal(0.0, 0.002, 40))        # the ladder moves too
        samples[code] = {"v_in": v_in, "iout": g * (v_in + vos), "v_x": v_in + vos,
                         "v_rail": 0.41 + buf, "v_ref_in": np.full(40, 0.41)}
    figs = in_host.offset_figures(sizing, samples)
    assert figs["offset_sigma_v"] == pytest.approx(np.std(vos, ddof=1), rel=1e-9)
    assert figs["offset_sigma_lsb"] == pytest.approx(np.std(vos, ddof=1) / lsb, rel=1e-9)
    assert figs["offset_vx_sigma_v"] == pytest.approx(figs["offset_sigma_v"], rel=1e-9)
    b = r2r_loops.buffer_offset_figures(sizing, samples)
    assert b["offset_sigma_v"] == pytest.approx(np.std(buf, ddof=1), rel=1e-9)
    assert b["full_scale_sigma_rel"] == pytest.approx(b["offset_sigma_v"] / 0.41)


def test_a_views_monte_carlo_and_its_offsets_are_two_entries():
    """signoff.json's "mc" of a view from the Monte Carlo that carried the offset probes: `<view>` and
    `<view>_offset` (patap.check and the summary read them apart); the offset entry only where the block names
    one, and nothing from a Monte Carlo that gave no result."""
    dac_mc, offsets = {"count": 8, "loads": ["vdd2"]}, {"count": 8, "view": "extracted_ss"}
    assert dac_signoff.with_offsets("extracted_ss", (dac_mc, offsets)) == {"extracted_ss": dac_mc,
                                                                           "extracted_ss_offset": offsets}
    assert dac_signoff.with_offsets("schematic", (dac_mc, None)) == {"schematic": dac_mc}
    assert dac_signoff.with_offsets("schematic", None) == {}


FLAT = """.subckt dac vdd vss iref iout d0 db0
X1 a_g.t1 a_x.t2 tl.t1 vdd sky130_fd_pr__pfet_01v8 w=1 l=1
X2 a_g.t2 a_x.t1 tl.t2 vdd sky130_fd_pr__pfet_01v8 w=1 l=1
X3 a_d1 a_vin.t1 tl.t3 vdd sky130_fd_pr__pfet_01v8 w=1 l=1
X4 tl.t4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
X5 a_g.t3 a_d1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
X6 iout a_g.t4 a_x.t3 vss sky130_fd_pr__nfet_01v8 w=1 l=1
X7 vss a_g.t5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
R1 a_g.t1 a_g.t4 10
.ends dac
"""


def test_the_v_to_i_is_found_in_a_flat_netlist_by_what_its_nets_connect():
    mos = in_host.flat_mos(FLAT, "dac")
    nets = in_host.vtoi_nets(mos, "dac")
    assert (nets["gate"], nets["x"], nets["tail"], nets["inp"]) == ("a_g", "a_x", "tl", "a_vin")
    assert nets["inp_node"] == "a_vin.t1"
    # a second output device on another gate net: no single answer, said so
    with pytest.raises(Exception, match="candidates for the V-to-I's gate net"):
        in_host.vtoi_nets(in_host.flat_mos(FLAT.replace(".ends", "X8 iout a_h a_x vss sky130_fd_pr__nfet_01v8 "
                                                                 "w=1 l=1\n.ends"), "dac"), "dac")


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    r2r = blocks.get("r2r")
    sizing = r2r.size(5, 40e-6)
    path = tmp_path_factory.mktemp("r2r_loops") / "r2r.spice"
    path.write_text(r2r.schematic(sizing))
    return r2r, sizing, path


def test_the_schematic_loop_copies_break_each_loop_once_and_leave_the_netlist(sized):
    """Each loop's copy: the DAC's pins plus drive and load, the amplifier's output moved onto drive and nothing
    else changed; the netlist file the sign-off signs is read, never written."""
    from patap import spice
    r2r, sizing, path = sized
    before = path.read_text()
    found = {lp.name: lp for lp in r2r.loops(sizing, "schematic", path)}
    assert set(found) == set(NAMES) and path.read_text() == before
    top = spice.subckts(before)[sizing["cell"]]
    for name, lp in found.items():
        copy = spice.subckts(lp.text)[lp.cell]
        assert copy.pins == top.pins + [lp.drive, lp.load]
        changed = [(a, b) for a, b in zip(top.body, copy.body) if a != b]
        assert len(changed) == 1 and len(copy.body) == len(top.body), changed
        assert lp.codes == CODES[name] and 0 < lp.step_a < 1e-6
    assert found["vtoi"].load == "vi_gate" and "vtoi_b5_loop" in found["vtoi"].text
    assert found["rail_buffer"].load == "gf"


# ---- the real figures on the signed-off r2r: at every PVT point its committed full sign-off (conftest.full_signoff,
# which CI holds to the sources and to the session's short form), the printout and costs the session's run -------
@pytest.fixture(scope="module")
def signed_off(design_signoff):
    return design_signoff("r2r")


@pytest.fixture(scope="module")
def full(signed_off):
    """(the committed full sign-off of r2r, the sizing it was signed off at)."""
    return full_signoff("r2r"), signed_off[2]


def _loop_points(s):
    for corner, views in s["figures"].items():
        for view in ("schematic", "extracted"):
            for temp, fig in views[view].items():
                yield corner, view, temp, fig


@pytest.mark.tools
def test_both_loops_measured_at_every_point_view_and_code(full, signed_off):
    s, _ = full
    seen = 0
    for corner, view, temp, fig in _loop_points(s):
        assert set(fig["loops"]) == set(NAMES), (corner, view, temp)
        for name in NAMES:
            codes = {k for k in fig["loops"][name] if k.startswith("code_")}
            assert codes == {f"code_{c}" for c in CODES[name]}
            for code in codes:
                loop = fig["loops"][name][code]
                assert loop["step_agrees"], (corner, view, temp, name, code, loop)
                assert abs(loop["step"]["pm_from_overshoot_deg"] - loop["phase_margin_deg"]) < 3.0 \
                    or loop["phase_margin_deg"] >= loop_figs.PM_NO_OVERSHOOT_DEG
                assert 0 < loop["step"]["t_settle_s"] < dac_loops.STEP["tstop"] - dac_loops.STEP["t0"]
        assert fig["phase_margin_deg"] == min(fig["loops"][n]["phase_margin_deg"] for n in NAMES)
        seen += 1
    assert seen == 2 * len(POINTS)
    assert any("loops schematic: phase margin vtoi" in line for line in signed_off[0].stdout.splitlines())


@pytest.mark.tools
def test_the_v_to_i_margin_inside_the_dac_against_the_v_to_is_own(full):
    """The V-to-I's loop measured inside r2r against the V-to-I's own sign-off (both full sign-offs), point by
    point, view by view, at the same codes: never above it, and under it by little at
    code 1 (measured 1.0..2.6 degrees) and by more at full scale (3.4..8.3: the DAC drives the OTA's other input
    from the ladder, not from an ideal source), within 10 degrees (a sign or factor-2 error is far off)."""
    s, _ = full
    own = full_signoff("vtoi")
    for corner, view, temp, fig in _loop_points(s):
        alone = own["figures"][corner][view][temp]["loop"]
        inside = fig["loops"]["vtoi"]
        for code, own_code, band in (("code_1", "code_1", 3.0), ("code_31", "full_scale", 10.0)):
            gap = alone[own_code]["phase_margin_deg"] - inside[code]["phase_margin_deg"]
            assert -0.5 < gap < band, (corner, view, temp, code, gap)


@pytest.mark.tools
def test_the_rows_on_the_signed_off_dac(full):
    """Both loops meet 60 degrees at every point, code and view, and the row passes; the offset row passes at every
    point on the schematic's full count and pooled on the extracted view."""
    s, _ = full
    for name in NAMES:
        assert min(fig["loops"][name]["phase_margin_deg"] for *_, fig in _loop_points(s)) >= PM_MIN, name
    assert row(s, "phase_margin_deg").status == check.PASS
    r = row(s, "offset_sigma_lsb")
    assert r.status == check.PASS and len(r.values) == len(POINTS) + 1
    assert s["passed"], s["misses"]
    assert check.problems(check.evaluate(s), spec.unmet("r2r")) == []


@pytest.mark.tools
def test_the_rail_buffers_hand_margin_against_ngspice(full):
    """The hand loop model (sizing.buffer_loop_gain, at the sized capacitor) against the sign-off's margins at
    every point, code and view: within HAND_PM_BAND_DEG at the worst point of each code, and never above the
    measured margin by more than that anywhere (the model counts the drawn junctions, so it sits under the
    schematic's margin, most at -40 C where the bleed conducts more than its nominal)."""
    from patap.blocks.r2r import sizing as r2r_sizing
    s, sizing = full
    hand = r2r_sizing.buffer_margins(sizing)
    for view in ("schematic", "extracted"):
        for code, by_point in hand.items():
            measured = {f"{c}/{t}": fig["loops"]["rail_buffer"][f"code_{code}"]["phase_margin_deg"]
                        for c, v, t, fig in _loop_points(s) if v == view}
            for name, pm in by_point.items():
                assert pm - measured[name] < HAND_PM_BAND_DEG, (view, code, name, pm, measured[name])
            worst = min(measured, key=measured.get)
            hand_worst = min(by_point, key=by_point.get)
            assert abs(by_point[hand_worst] - measured[worst]) < HAND_PM_BAND_DEG, (view, code, worst, hand_worst)


@pytest.mark.tools
def test_offsets_against_the_hand_values(full, signed_off):
    """Each schematic point's 40-sample sigma against the hand values (sampling scatter +/-11 %: a 0.6..1.6 band
    still refuses half or double): the V-to-I's offset (its own hand value), v(x)'s reading beside iout's, and the
    rail buffer's offset against its OTA's hand sigma."""
    s, sizing = full
    hand_vi = sizing["vtoi"]["predicted"]["offset_sigma_v"]
    hand_buf = sizing["design"]["buffer_ota"]["offset_sigma_v"]
    mc = s["mc"]["schematic_offset"]
    assert mc["count"] == spec.monte_carlo()["count"] and len(mc["points"]) == len(POINTS)
    for name, p in mc["points"].items():
        assert 0.6 < p["vtoi"]["offset_sigma_v"] / hand_vi < 1.6, name
        assert p["vtoi"]["offset_vx_sigma_v"] == pytest.approx(p["vtoi"]["offset_sigma_v"], rel=0.02)
        assert 0.6 < p["rail_buffer"]["offset_sigma_v"] / hand_buf < 1.6, name
    for corner in (c.name for c in spec.corners()):
        assert s["mc"][f"extracted_{corner}_offset"]["count"] == spec.monte_carlo()["count_short"]
    # the offsets rode on each view's Monte Carlo: its samples (count, seeds) and, in the session's short run, its
    # processes, none of their own
    short = signed_off[1]
    for run in (s, short):
        for view in ["schematic"] + [f"extracted_{c}" for c in run["figures"]]:
            dac_mc, offset_mc = run["mc"][view], run["mc"][f"{view}_offset"]
            assert offset_mc["count"] == dac_mc["count"] and offset_mc["run_seeds"] == dac_mc["run_seeds"], view
            assert offset_mc["view"] == view and offset_mc.get("runs") == dac_mc.get("runs"), view
    # the run record keeps the loops' own cost, and the offsets' is the Monte Carlo's
    assert {"schematic_loops", "extracted_loops", "schematic_monte_carlo",
            "extracted_monte_carlo"} <= set(short["ngspice_seconds"])
    assert not any("offset" in kind for kind in short["ngspice_seconds"])
