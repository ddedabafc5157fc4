"""`patap signoff vtoi` end to end through the real tools (the V-to-I cell that r2r and string end in), every
figure it reports against a second bench or model, and a clean copy of its layout signed off through --gds (its
planted faults, tests/faults/vtoi.py, are signed off on copies by tests/test_faults.py).

Run in the checkout's build/ (as the cs sign-off of tests/test_flow.py), so that `patap check` prints its rows."""
import json
import math
from pathlib import Path

import numpy as np
import pytest

from patap import check, spec
from patap.blocks.vtoi import bench
from patap.sizing import resistor
from conftest import ROOT, full_signoff, run_patap

VTOI_ROWS = ("output_compliance_v", "phase_margin_deg", "offset_sigma_lsb", "vtoi_inl_lsb")


@pytest.fixture(scope="session")
def signed_off(design_signoff):
    return design_signoff("vtoi")


def _points(s, view):
    for corner, views in s["figures"].items():
        for temp, fig in views[view].items():
            yield corner, float(temp), fig


@pytest.mark.tools
def test_signoff_exits_zero_with_every_gate_met(signed_off):
    run, s, _ = signed_off
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    assert s["block"] == "vtoi" and s["passed"] is True and s["misses"] == []
    assert s["drc"]["klayout"] == 0 and s["drc"]["magic"] == 0
    assert s["lvs"]["match"] and not s["lvs"]["property_errors"] and s["lvs"]["pins_ok"]
    assert s["layout_checks"]["guard_ring"]["ok"] and s["layout_checks"]["nwell_ring"]["ok"]
    assert s["area"]["klayout_area_um2"] == pytest.approx(s["area_um2"], rel=1e-6)
    # the specification's short form: its points on both views, the short Monte Carlo there
    plan = spec.points(spec.short_form()["points"])
    assert s["form"] == "short" and set(s["figures"]) == set(plan)
    for corner, views in s["figures"].items():
        assert set(views) == {"schematic", "extracted"}
        for view in views.values():
            assert set(view) == {f"{t:g}" for t in plan[corner]}
    assert set(s["mc"]) == {"schematic"} | {f"extracted_{c}" for c in plan}
    assert sorted(s["mc"]["schematic"]["points"]) == sorted(spec.point_names(plan))
    for mc in s["mc"].values():
        assert mc["count"] == spec.short_form()["count"] and mc["seed"] == spec.short_form()["seed"]
    results = {r.id: r for r in check.evaluate(s)}
    for rid in VTOI_ROWS:
        assert results[rid].status == check.PASS, (rid, results[rid].worst, results[rid].where)
        # measured at each short-form point of both views (6); the offset's sigma pooled over each view's points
        assert len(results[rid].values) == (2 if rid == "offset_sigma_lsb" else 2 * len(s["points"])), rid
    assert results["full_scale_current"].status == check.NOT_APPLICABLE


def test_the_full_sign_off_meets_every_row_at_every_point():
    """The committed full sign-off (conftest.full_signoff): every row measured at all 9 points of both views (18),
    the 40-sample Monte Carlo judged at each of its 18 points."""
    s = full_signoff("vtoi")
    assert s["passed"] and s["form"] == "full"
    assert set(s["mc"]) == {"schematic"} | {f"extracted_{c.name}" for c in spec.corners()}
    assert len(s["mc"]["schematic"]["points"]) == 9
    for mc in s["mc"].values():
        assert mc["count"] == spec.monte_carlo()["count"] and mc["seed"] == spec.monte_carlo()["seed"]
    results = {r.id: r for r in check.evaluate(s)}
    for rid in VTOI_ROWS:
        assert results[rid].status == check.PASS, (rid, results[rid].worst, results[rid].where)
        assert len(results[rid].values) == 18, rid


@pytest.mark.tools
def test_each_corner_runs_on_its_rc_style_with_the_supplies_lumped(signed_off):
    _, s, _ = signed_off
    assert s["rc_style"] == {c.name: c.rc_style for c in spec.corners()} and s["rc_lumped"] == ["vss", "vdd"]
    rc = s["rc"]
    assert rc["ngspice(hrhc)"]["r_total_ohm"] > rc["ngspice()"]["r_total_ohm"] > rc["ngspice(lrlc)"]["r_total_ohm"]
    assert rc["ngspice(hrhc)"]["c_total_f"] > rc["ngspice()"]["c_total_f"] > rc["ngspice(lrlc)"]["c_total_f"]
    for style, r in rc.items():
        text = Path(r["netlist"]).read_text()
        resistors = [line.split() for line in text.splitlines() if line.startswith("R")]
        assert resistors, style                                   # the signal nets carry their R
        assert not [w for w in resistors if w[1].split(".")[0] in ("vss", "vdd")
                    and w[2].split(".")[0] in ("vss", "vdd")], style     # the lumped ones none


@pytest.mark.tools
def test_extracted_figures_follow_the_schematic(signed_off):
    """The R-C netlist moves each figure a little and not by nothing (it ran)."""
    _, s, _ = signed_off
    moved = []
    for corner, views in s["figures"].items():
        for t, sch in views["schematic"].items():
            ext = views["extracted"][t]
            assert ext["full_scale_current"] == pytest.approx(sch["full_scale_current"], rel=0.01)
            assert ext["phase_margin_deg"] == pytest.approx(sch["phase_margin_deg"], abs=5.0)
            assert ext["output_compliance_v"] == pytest.approx(sch["output_compliance_v"], abs=0.02)
            assert ext["supply_current_own"] == pytest.approx(sch["supply_current_own"], rel=0.02)
            moved.append(ext["full_scale_current"] != sch["full_scale_current"])
    assert all(moved)


@pytest.mark.tools
def test_gain_against_one_over_r(signed_off):
    """Full scale against v_fs / R_vi at each point: R_vi by the kit's resistor equations at the drawn length, and
    on the extracted netlist at the length Magic extracted (a second reading of what was drawn)."""
    _, s, sizing = signed_off
    r = sizing["devices"]["r_vi"]
    for view in ("schematic", "extracted"):
        for corner, temp, f in _points(s, view):
            r_design = resistor.r_ohm(r["l"], temp, spec.corner(corner).process) / r["m"]
            assert f["r_vi_design_ohm"] == pytest.approx(r_design)
            assert f["full_scale_current"] * r_design / sizing["v_fs"] - 1 == pytest.approx(f["gain_error"])
            assert -bench.GAIN_TOLERANCE < f["gain_error"] < 0        # a finite loop gain only loses current
            assert abs(f["check"]["gain_vs_design_r"]) < 0.015
            # R_vi as the bench sees it (v(x) / iout) against the equations at the drawn or extracted length:
            # the kit's model through ngspice against patap's fit of it (0.1 % on the schematic), plus, extracted,
            # the x path's wiring, which only adds
            assert abs(f["check"]["r_vi_sim_vs_equations"]) < bench.R_VI_AGREEMENT
            if view == "schematic":
                assert abs(f["check"]["r_vi_sim_vs_equations"]) < 0.005
            else:
                assert f["r_vi_extracted_ohm"] == pytest.approx(r_design, rel=1e-3)
                sch = s["figures"][corner]["schematic"][f"{temp:g}"]
                assert f["r_vi_sim_ohm"] > sch["r_vi_sim_ohm"]


@pytest.mark.tools
def test_phase_margin_against_the_step_response(signed_off):
    """The AC loop gain's margin and the step's overshoot tell the same loop at every point, code and view; the
    full-scale code (the higher crossover) rings more than code 1."""
    _, s, _ = signed_off
    for view in ("schematic", "extracted"):
        for corner, temp, f in _points(s, view):
            for code, step in f["step"].items():
                pm = f["loop"][code]["phase_margin_deg"]
                assert bench.step_agrees(pm, step), (view, corner, temp, code, pm, step)
                assert 0 < step["t_settle_s"] < bench.STEP["tstop"] - bench.STEP["t0"]
            assert f["step"]["full_scale"]["overshoot"] > f["step"]["code_1"]["overshoot"]
            assert f["loop"]["full_scale"]["unity_gain_hz"] > f["loop"]["code_1"]["unity_gain_hz"]
            assert f["phase_margin_deg"] == min(v["phase_margin_deg"] for v in f["loop"].values())


@pytest.mark.tools
def test_offset_against_the_hand_prediction(signed_off):
    """Each point's 40-sample offset sigma in the full sign-off against the hand value (sampling scatter +/-11 %: a
    0.6..1.6 band still refuses half or double), the view's pooled sigma tighter, and the v(x) reading beside
    iout's."""
    sizing = signed_off[2]
    s = full_signoff("vtoi")
    hand = sizing["predicted"]["offset_sigma_v"]
    for view, mc in s["mc"].items():
        sigmas = [p["offset_sigma_v"] for p in mc["points"].values()]
        for point, p in mc["points"].items():
            assert 0.6 < p["offset_sigma_v"] / hand < 1.6, (view, point)
            assert p["offset_vx_sigma_v"] == pytest.approx(p["offset_sigma_v"], rel=0.02)
            assert p["missing_code_samples"] == 0 and p["first_step_min_lsb"] > 0.5
        assert 0.7 < math.sqrt(np.mean(np.square(sigmas))) / hand < 1.3, view


@pytest.mark.tools
def test_supply_current_against_the_hand_value(signed_off):
    _, s, sizing = signed_off
    own = sizing["predicted"]["supply_current_own"]
    for view in ("schematic", "extracted"):
        for corner, temp, f in _points(s, view):
            assert f["supply_current_own"] == pytest.approx(own, rel=0.1)
            assert f["supply_current"] == pytest.approx(f["supply_current_own"] + f["full_scale_current"])


@pytest.mark.tools
def test_check_prints_the_vtoi_rows(signed_off):
    run = run_patap(["check"], ROOT)
    assert run.returncode == 0, run.stdout[-3000:]
    assert "== build/vtoi/signoff.json" in run.stdout
    assert "Binding and derived rows of vtoi not yet met: none" in run.stdout


# ---- a clean copy of the layout, signed off through --gds as a user's file: read, never written ---------------
@pytest.fixture(scope="session")
def user_copy(signed_off, tmp_path_factory):
    """A clean copy in a folder of the user's, signed off from the checkout beside the drawn design."""
    import hashlib
    import shutil
    _, data, _ = signed_off
    where = tmp_path_factory.mktemp("user_gds")
    copy = where / "my_edit.gds"
    copy.write_bytes(Path(data["gds"]).read_bytes())
    before = hashlib.sha256(copy.read_bytes()).hexdigest()
    result_dir = ROOT / "build" / "vtoi" / "user_my_edit"
    shutil.rmtree(result_dir, ignore_errors=True)
    run = run_patap(["signoff", "vtoi", "--gds", str(copy), "--short"], ROOT)
    path = result_dir / "signoff.json"
    result = json.loads(path.read_text()) if path.exists() else None
    return run, result, before, hashlib.sha256(copy.read_bytes()).hexdigest(), copy


@pytest.mark.tools
def test_user_gds_is_signed_off_as_it_is(user_copy, signed_off):
    run, data, before, after, copy = user_copy
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-1000:]
    assert data["gds_source"] == "user" and Path(data["gds"]) == copy.resolve()
    drawn = signed_off[1]
    assert data["drc"] == drawn["drc"] and data["lvs"]["match"] is True
    assert data["area_um2"] == pytest.approx(drawn["area_um2"]) and data["misses"] == []
    # the extracted figures are this copy's own (its R-C netlists), the schematic's the drawn design's, read back
    assert data["schematic_reused_from"] == str(ROOT / "build/vtoi/sim/schematic_part.json")
    assert data["figures"]["tt"]["schematic"] == drawn["figures"]["tt"]["schematic"]
    assert not (ROOT / "build" / "vtoi" / "user_my_edit" / "layout").exists()   # nothing was drawn
    assert before == after                                                       # and nothing written over
