"""The main job end to end: `patap signoff cs --bits 5` on the default design, through the real tools, and
every figure it reports against an independent simulation or reading (the specification's faults, planted on copies
of this design, are tests/test_faults.py's)."""
import json
import math
from pathlib import Path

import numpy as np
import pytest

from patap import blocks, check, flow, spec
from patap.simulate.plan import signoff_plan
from conftest import ROOT, full_signoff, run_patap


@pytest.fixture(scope="session")
def signed_off(design_signoff):
    """What `make main` runs, in the checkout's build/ (so that `patap check` reads it afterwards)."""
    run, data, _ = design_signoff("cs")
    return run, data


@pytest.mark.tools
def test_signoff_exits_zero_and_writes_the_keys(signed_off):
    run, s = signed_off
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    assert s["drc"]["klayout"] == 0 and s["drc"]["magic"] == 0
    assert s["lvs"]["match"] is True and s["lvs"]["property_errors"] is False and s["lvs"]["pins_ok"] is True
    assert s["layout_checks"]["guard_ring"]["ok"] is True
    assert 0 < s["area_um2"] <= spec.row("area_um2")["max"]
    # the specification's short form: its points on every view, the short Monte Carlo there (the schematic on both
    # loads, each corner's R-C netlist at its point)
    plan = spec.points(spec.short_form()["points"])
    assert s["form"] == "short" and s["points"] == spec.point_names(plan) and set(s["figures"]) == set(plan)
    for corner, views in s["figures"].items():
        assert set(views) == {"schematic", "schematic_tap", "extracted", "extracted_tap"}
        for view in views.values():
            assert set(view) == {f"{t:g}" for t in plan[corner]}
    assert set(s["mc"]) == {"schematic"} | {f"extracted_{c}" for c in plan}
    assert sorted(s["mc"]["schematic"]["points"]) == sorted(s["points"])
    assert s["mc"]["schematic"]["loads"] == ["vdd2", "tap"]
    for c, temps in plan.items():
        assert sorted(s["mc"][f"extracted_{c}"]["points"]) == spec.point_names({c: temps})
    for mc in s["mc"].values():
        assert mc["count"] == spec.short_form()["count"] and mc["seed"] == spec.short_form()["seed"]
    assert s["misses"] == [] and s["passed"] is True


@pytest.mark.tools
def test_area_against_klayout(signed_off):
    _, s = signed_off
    assert s["area"]["klayout_area_um2"] == pytest.approx(s["area_um2"], rel=1e-6)
    assert s["area"]["width_um"] * s["area"]["height_um"] == pytest.approx(s["area_um2"])


@pytest.mark.tools
def test_each_corner_runs_on_its_rc_style(signed_off):
    _, s = signed_off
    assert s["rc_style"] == {c.name: c.rc_style for c in spec.corners()}
    rc = s["rc"]
    sizing = json.loads((ROOT / "build/cs/sizing.json").read_text())
    drawn = 4 * (sizing["n_units"] + 1 + sizing["n_dummy"])  # four devices a slot: units, reference, dummies
    for style in s["rc_style"].values():
        assert rc[style]["resistors"] > 0 and rc[style]["capacitors"] > 0 and rc[style]["devices"] == drawn
    # high R-C above nominal above low R-C: the styles really switch
    assert rc["ngspice(hrhc)"]["r_total_ohm"] > rc["ngspice()"]["r_total_ohm"] > rc["ngspice(lrlc)"]["r_total_ohm"]
    assert rc["ngspice(hrhc)"]["c_total_f"] > rc["ngspice()"]["c_total_f"] > rc["ngspice(lrlc)"]["c_total_f"]


@pytest.mark.tools
def test_extracted_figures_follow_the_schematic(signed_off):
    _, s = signed_off
    moved = []
    for corner, views in s["figures"].items():
        for t, sch in views["schematic"].items():
            ext = views["extracted"][t]
            tap, ext_tap = views["schematic_tap"][t], views["extracted_tap"][t]
            assert ext_tap["tap_input_v"] == pytest.approx(tap["tap_input_v"], abs=0.005)
            assert ext_tap["tap_margin_v"] > 0 and ext_tap["monotonic"]
            # the wires carry microamps: the extracted full scale moves by well under 1 %, and not by nothing
            assert ext["full_scale_current"] == pytest.approx(sch["full_scale_current"], rel=0.01)
            assert ext["supply_current"] == pytest.approx(sch["supply_current"], rel=0.01)
            moved.append(ext["full_scale_current"] != sch["full_scale_current"])
    assert all(moved), "an 'extracted' figure equals the schematic one to the last digit: was the R-C netlist run?"


@pytest.mark.tools
def test_full_scale_against_the_op_bench_and_hand_sizing(signed_off):
    _, s = signed_off
    sizing = json.loads((ROOT / "build/cs/sizing.json").read_text())
    for corner, views in s["figures"].items():
        for name in ("schematic", "extracted"):          # the op bench holds the outputs at VDD/2
            for t, f in views[name].items():
                op = f["check"]
                assert op["full_scale_agrees"], (corner, t, op)
                # the .op bench meters the outputs with other ammeters, and by KCL at vss
                assert f["full_scale_current"] == pytest.approx(op["full_scale_current_op_meter"], rel=0.005)
                assert f["full_scale_current"] == pytest.approx(op["full_scale_current_op_kcl"], rel=0.005)
                assert f["supply_current"] == pytest.approx(op["supply_current_op"], rel=0.005)
                # the hand design: n_units unit currents; the mirror holds it within 5 % over PVT
                assert f["full_scale_current"] == pytest.approx(sizing["full_scale_current"], rel=0.05)
                # supply = reference + everything steered: hand value within 5 %
                assert f["supply_current"] == pytest.approx(sizing["predicted"]["supply_current"], rel=0.05)
                # the tap load moves the output by a few hundred mV: a current source keeps its full scale
                tap = views[f"{name}_tap"][t]
                assert tap["full_scale_current"] == pytest.approx(f["full_scale_current"], rel=0.01)


@pytest.mark.tools
def test_inl_dnl_against_the_numpy_model(signed_off):
    _, s = signed_off
    for views in s["figures"].values():
        for view in views.values():
            for f in view.values():
                model = f["check"]["model_from_bits"]
                assert model["inl_max_diff_lsb"] <= 0.1 and model["dnl_max_diff_lsb"] <= 0.1
    mc = s["mc"]["schematic"]
    assert mc["check"]["model_from_units_inl_max_diff_lsb"] <= 0.1
    assert mc["check"]["model_from_units_dnl_max_diff_lsb"] <= 0.1


def test_monte_carlo_sigma_against_the_hand_prediction():
    """The full sign-off's carry sigmas (docs/signoff/cs.json), pooled (rms) over the 9 points of a view, against the
    hand equations pooled the same way: the schematic's 9 points and the extracted view's 9 points over the three
    corners' R-C netlists, each 3 corners x 8 independent samples (about +/-14 %; one corner's 8 alone scatter
    +/-27 %). A band of 0.6..1.5 still catches a factor of 2 either way. The unit's own spread (31 units x the
    samples of a point, +/-5 % at 8) against the characterised unit at every point, within 20 %."""
    s = full_signoff("cs")
    plan = signoff_plan()
    hand = blocks.get("cs").size(5, 40e-6)["predicted"]["per_point"]
    views: dict[tuple, list] = {}
    for view, mc in s["mc"].items():
        assert mc["count"] == plan.mc_count("dac", view) and mc["seed"] == spec.monte_carlo()["seed"]
        group = "extracted" if view.startswith("extracted") else view
        for load in mc["loads"]:
            views.setdefault((group, load), []).extend(mc["points"].items())
    assert sorted(views) == [("extracted", "vdd2"), ("schematic", "tap"), ("schematic", "vdd2")]
    for (group, load), points in views.items():
        assert len(points) == 9, group
        for carry in ("7->8", "15->16"):
            measured = math.sqrt(np.mean([p[load]["sigma_dnl_carries_lsb"][carry] ** 2 for _, p in points]))
            predicted = math.sqrt(np.mean([hand[name]["sigma_dnl_lsb"][carry] ** 2 for name, _ in points]))
            assert 0.6 < measured / predicted < 1.5, (group, load, carry, measured / predicted)
    for point, p in s["mc"]["schematic"]["points"].items():
        assert p["sigma_unit_rel"] == pytest.approx(hand[point]["sigma_unit"], rel=0.2), point


@pytest.mark.tools
def test_unmet_list_is_true(signed_off):
    _, s = signed_off
    assert check.problems(check.evaluate(s), spec.unmet("cs")) == []


@pytest.mark.tools
def test_check_command_prints_table_and_unmet_list(signed_off):
    run = run_patap(["check"], ROOT)
    assert run.returncode == 0, run.stdout
    assert "Binding and derived rows of cs not yet met: none" in run.stdout
    # the whole list follows, every block's rows: r2r's area is the one row on it, no string row is
    assert "The unmet list (spec/unmet.toml): " in run.stdout and "row area_um2 [r2r]" in run.stdout
    assert "[string]" not in run.stdout.split("The unmet list (spec/unmet.toml): ", 1)[1]
    assert "full_scale_current" in run.stdout and "pass" in run.stdout


# ---- every sign-off gate just past its limit, on synthetic results ----
def _clean_result():
    s = json.loads(json.dumps({
        "block": "cs", "bits": 5, "drc": {"klayout": 0, "magic": 0, "klayout_rules": {}, "magic_rules": {}},
        "lvs": {"match": True, "summary": "Circuits match uniquely."},
        "layout_checks": {"guard_ring": {"ok": True, "message": "closed"}},
        "area_um2": 1000.0, "area": {"area_um2": 1000.0, "klayout_area_um2": 1000.0},
        "rc": {"ngspice()": {"netlist": "a.spice"}, "ngspice(hrhc)": {"netlist": "b.spice"}},
        "points": ["ss/27"],
        "figures": {"ss": {"schematic": {"27": {}}, "extracted": {"27": {}},
                           "extracted_tap": {"27": {"full_scale_current": 40e-6, "supply_current": 41e-6,
                                                    "monotonic": True, "inl_abs_max": 0.01, "dnl_abs_max": 0.01,
                                                    "tap_input_v": 0.9, "tap_margin_v": 0.001}}}},
        "mc": {"schematic": {}, "extracted_ss": {}}, "steps": {}}))
    return s


@pytest.mark.parametrize("edit, word", [
    (lambda s: s["drc"].update(klayout=1), "KLayout DRC"),
    (lambda s: s["drc"].update(magic=1), "Magic DRC"),
    (lambda s: s["drc"].update(klayout=None, klayout_error="failed: KLayout DRC failed (exit 1)"),
     "KLayout DRC failed"),
    (lambda s: s["drc"].update(magic=None, magic_error="not run: no layout"), "Magic DRC not run"),
    (lambda s: s["lvs"].update(match=False), "LVS"),
    (lambda s: s["lvs"].update(match=False, error="not run: no layout netlist"), "LVS not run"),
    (lambda s: s["layout_checks"]["guard_ring"].update(ok=False), "guard ring"),
    (lambda s: s["area"].update(klayout_area_um2=1000.0 * (1 + 2 * flow.AREA_AGREEMENT)), "drawn area"),
    (lambda s: s["area"].update(klayout_area_um2=1000.0 * (1 - 2 * flow.AREA_AGREEMENT)), "drawn area"),
    (lambda s: s.update(area_um2=3000.0 * 1.001), "area_um2"),
    (lambda s: s["rc"]["ngspice(hrhc)"].update(netlist=None, error="failed: Magic exited with status -11"),
     "R-C extraction ngspice(hrhc) failed"),
    (lambda s: s["figures"]["ss"].pop("extracted"), "no benches on the extracted netlist"),
    (lambda s: s["figures"]["ss"].pop("schematic"), "no benches on the schematic"),
    (lambda s: s["figures"]["ss"]["extracted_tap"]["27"].update(tap_margin_v=-0.001), "tap margin"),
    (lambda s: s["figures"]["ss"]["extracted_tap"]["27"].update(tap_margin_v=0.0), "tap margin"),
    (lambda s: s["mc"].pop("extracted_ss"), "no Monte Carlo on the extracted netlist"),
    (lambda s: s["mc"].pop("schematic"), "no Monte Carlo on the schematic"),
    (lambda s: s["steps"].update({"extracted benches at ss": "failed: ngspice run extracted_ss_sweep exited 1"}),
     "extracted benches at ss failed"),
    (lambda s: s["steps"].update({"layout": "not run: stopped at the first miss (x)"}), "layout not run"),
    (lambda s: s["figures"]["ss"]["extracted"].pop("27"), "ss/27: no benches on the extracted at this point"),
    (lambda s: s["figures"]["ss"]["schematic"].pop("27"), "ss/27: no benches on the schematic at this point"),
    (lambda s: s["figures"]["ss"]["extracted"].update({"125": {}}),
     "ss/125: figures on the extracted at a point the sign-off did not plan"),
    (lambda s: s.pop("points"), "no PVT points planned"),
    (lambda s: s.update(points=[]), "no PVT points planned"),
    (lambda s: s.pop("drc"), "drc: no result"),
    (lambda s: s.pop("lvs"), "lvs: no result"),
    (lambda s: s.pop("layout_checks"), "layout checks: no result"),
])
def test_signoff_gates_just_past_the_limit(edit, word):
    clean = _clean_result()
    assert not [m for m in flow.signoff_misses(clean) if not m.startswith("spec row")]
    edit(clean)
    assert any(word in m for m in flow.signoff_misses(clean)), flow.signoff_misses(clean)


@pytest.mark.parametrize("failing", ["tt", "ss", "ff"])
def test_one_corner_failing_leaves_the_others(failing):
    """per_corner runs every corner's benches; the one that raises gives a reason, the others their results."""
    from patap.errors import PatapError
    from patap.simulate.dac_signoff import per_corner

    def figures(name, path):
        if name == failing:
            raise PatapError(f"ngspice run extracted_{name}_sweep exited 1")
        return {"extracted": {"27": {"corner": name}}}

    def monte(name, path):
        return {"count": 8, "corner": name}
    netlists = {c: Path(f"{c}.spice") for c in ("tt", "ss", "ff")}
    figs, mcs, reasons = per_corner(netlists, figures, monte)
    assert set(figs) == {"tt", "ss", "ff"} - {failing} and all(figs[c]["extracted"]["27"]["corner"] == c for c in figs)
    assert set(mcs) == {"extracted_tt", "extracted_ss", "extracted_ff"}
    assert reasons == {f"extracted benches at {failing}": f"failed: ngspice run extracted_{failing}_sweep exited 1"}


def test_schematic_key_follows_what_the_schematic_benches_depend_on(tmp_path):
    """The same sizing, netlist and plan give the same key; a changed device size, a changed netlist line or
    another plan (the short form, other points) another."""
    from patap.simulate.plan import signoff_plan
    from patap import blocks
    sizing = blocks.get("vtoi").size(5, 40e-6)
    netlist = tmp_path / "a.spice"
    netlist.write_text(blocks.get("vtoi").schematic(sizing))
    full, short = signoff_plan(), signoff_plan(short=True)
    key = flow.schematic_key(sizing, netlist, full)
    assert flow.schematic_key(json.loads(json.dumps(sizing)), netlist, signoff_plan()) == key
    assert flow.schematic_key(sizing, netlist, short) != key                    # another plan: other points, counts
    assert flow.schematic_key(sizing, netlist, signoff_plan(point_names=["tt/27"])) != flow.schematic_key(
        sizing, netlist, short)
    other = json.loads(json.dumps(sizing))
    other["reference_current"] *= 1.01
    assert flow.schematic_key(other, netlist, full) != key
    netlist.write_text(netlist.read_text().replace(" l=", " l=1", 1))
    assert flow.schematic_key(sizing, netlist, full) != key


def test_a_schematic_part_is_reused_only_under_its_own_key(in_tmp):
    """This run's folder first, then the drawn design's; a part of another key, or one that cannot be read, is not
    reused."""
    part = {"figures": {"tt": {"schematic": {}}}, "mc": {"schematic": {}}}
    drawn = in_tmp / "build" / "cs" / "sim" / flow.SCHEMATIC_PART
    own = in_tmp / "build" / "cs" / "user_x" / "sim" / flow.SCHEMATIC_PART
    root = Path("build/cs/user_x")
    assert flow.reused_schematic("cs", root, "k1") == (None, None)
    drawn.parent.mkdir(parents=True)
    drawn.write_text(json.dumps({"key": "k1", **part}))
    where, found = flow.reused_schematic("cs", root, "k1")
    assert where.resolve() == drawn.resolve() and found == (part["figures"], part["mc"], {})
    assert flow.reused_schematic("cs", root, "k2") == (None, None)
    own.parent.mkdir(parents=True)
    own.write_text("{ not json")
    assert flow.reused_schematic("cs", root, "k1")[0].resolve() == drawn.resolve()
    own.write_text(json.dumps({"key": "k1", **part}))
    assert flow.reused_schematic("cs", root, "k1")[0].resolve() == own.resolve()


def test_steps_record_why_a_step_gave_nothing_and_go_on():
    """A step that raises is a miss with its reason; the next step still runs; one that needs a missing result
    says so; with stop_at_first_miss nothing runs after the first miss."""
    from patap.errors import CannotRun, PatapError
    steps = flow.Steps()

    def crash():
        raise PatapError("Magic exited with status 139")
    assert steps.run("LVS extraction", crash) is None
    assert steps.run("layout checks", lambda: {"ok": 1}) == {"ok": 1}
    assert steps.run("benches", lambda: 1, missing="no R-C netlist") is None

    def no_net():
        raise CannotRun("net x is missing from the layout")
    assert steps.run("extracted benches", no_net) is None

    def bug():
        raise KeyError("x")
    assert steps.run("parser", bug) is None
    assert steps.reasons == {"LVS extraction": "failed: Magic exited with status 139",
                             "benches": "not run: no R-C netlist",
                             "extracted benches": "not run: net x is missing from the layout",
                             "parser": "failed: KeyError: 'x'"}
    assert flow.step_misses(steps.reasons)[0] == "LVS extraction failed: Magic exited with status 139"
    # without stop_at_first_miss a miss stops nothing
    steps.missed(["KLayout DRC: 1 errors"])
    assert steps.stopped() is None and steps.run("R-C", lambda: 2) == 2
    first = flow.Steps(stop_at_first_miss=True)
    first.missed([])
    assert first.run("DRC", lambda: 3) == 3
    first.missed(["KLayout DRC: 1 errors {'m1.2': 1}", "Magic DRC: 2 errors"])
    first.missed(["LVS: mismatch"])
    assert first.run("LVS", lambda: 4) is None
    assert first.reasons["LVS"] == "not run: stopped at the first miss (KLayout DRC: 1 errors {'m1.2': 1})"


# ---- a layout the user supplies: bad input is refused in one line (a clean copy signed off through --gds is
# tests/test_vtoi_signoff.py's, each planted fault of tests/test_faults.py is one) --------------------------------
@pytest.mark.parametrize("argv, message", [
    (["--gds", "nokit.gds"], "no such file"),
    (["--gds", "{notgds}"], "not a readable GDS"),
    (["--gds", "{othertop}"], "no top cell 'cs_dac_b5'"),
])
def test_user_gds_bad_input(in_tmp, argv, message):
    import gdstk
    (in_tmp / "notgds.gds").write_text("not a GDS file\n")
    lib = gdstk.Library()
    lib.add(gdstk.Cell("someone_elses_cell"))
    lib.write_gds(str(in_tmp / "othertop.gds"))
    argv = [a.format(notgds=in_tmp / "notgds.gds", othertop=in_tmp / "othertop.gds") for a in argv]
    run = run_patap(["signoff", "cs", "--bits", "5"] + argv, in_tmp)
    assert run.returncode == 2, run.stdout + run.stderr
    assert message in run.stderr and run.stderr.count("\n") == 1


def test_mc_table_hand_column_takes_the_point_s_prediction_else_the_block_s():
    """The "hand" column: a point's own hand sigma of the major carry (cs predicts per PVT point); a block that
    predicts one figure for every point (r2r: ratios of like resistors) shows that one, never nan."""
    stats = {"major_carry": "15->16", "sigma_dnl_carries_lsb": {"7->8": 0.04, "15->16": 0.1}, "inl_abs_max": 0.2,
             "dnl_abs_max": 0.25, "monotonic_count": 40, "count": 40, "full_scale_mean": 40e-6,
             "full_scale_sigma_rel": 0.015, "full_scale_min": 38e-6, "full_scale_max": 42e-6}
    own = {"vdd2": stats, "predicted": {"sigma_dnl_lsb": {"15->16": 0.077}}}
    mc = {"points": {"tt/27": own, "ss/27": {"vdd2": stats}}, "predicted_sigma_dnl_lsb": {"15->16": 0.091}}
    rows = {line.split()[0]: line.split() for line in flow.mc_table(mc).splitlines()[1:]}
    assert rows["tt/27"][5] == "0.077" and rows["ss/27"][5] == "0.091"
    del mc["predicted_sigma_dnl_lsb"]
    rows = {line.split()[0]: line.split() for line in flow.mc_table(mc).splitlines()[1:]}
    assert rows["tt/27"][5] == "0.077" and rows["ss/27"][5] == "nan"
