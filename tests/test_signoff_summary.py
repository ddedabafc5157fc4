"""The committed summary of a full sign-off (patap.report.signoff_summary) and the short form CI runs against it.

Held here, tool-free: the PVT points a plan names and each Monte Carlo's count (patap.simulate.plan); every
comparison of a short run with the full run's summary, just inside and just past its agreement, one point, view,
sample or verdict at a time, on synthetic results (tests/cases/synthetic_signoff.py: hand-made values, not
patap's); the digest against a hand edit; the key against a copy of the sources where a cell generator moves one
shape, the sizing changes one constant, a template is added or a source is gone (patap's own stale() run in a
copy of the checkout). With the tools: every drawn block has a committed summary whose key is that of the sources
as they are, and the session's short-form sign-off of each agrees with it figure for figure (conftest.design_signoff),
and `patap check` in a copy whose cell generator moved a shape fails on the stale summary.
"""
import copy
import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import ROOT
sys.path.insert(0, str(Path(__file__).parent / "cases"))
import synthetic_signoff as syn  # noqa: E402
from patap import blocks, spec
from patap.errors import PatapError
from patap.report import signoff_summary as S
from patap.simulate.plan import mc_parts, signoff_plan

DRAWN = [name for name in blocks.BLOCKS if blocks.get(name).cells is not None]
SUMMARIES = ROOT / "docs" / "signoff"
KEY = {"sha256": "k" * 64, "parts": {"sizing": "1" * 64}, "files": [], "versions": {"ngspice": "ngspice-45"}}


# ---- the plan -------------------------------------------------------------------------------------------------------
def test_points_are_named_corner_slash_temperature_in_the_tables_order():
    assert spec.points() == {c.name: spec.temperatures() for c in spec.corners()}
    assert spec.points(["ff/-40", "tt/27", "ss/125"]) == {"tt": [27], "ss": [125], "ff": [-40]}
    assert spec.points(["tt/125", "tt/-40"]) == {"tt": [-40, 125]}
    assert spec.point_names({"tt": [27], "ss": [125]}) == ["tt/27", "ss/125"]


@pytest.mark.parametrize("names, word", [
    (["xx/27"], "unknown corner"), (["tt/26"], "a temperature of the table"), (["tt"], "corner/temperature"),
    (["tt/abc"], "corner/temperature"), (["tt/27", "tt/27.0"], "named twice"), ([""], "corner/temperature")])
def test_a_malformed_point_is_a_one_line_error(names, word):
    with pytest.raises(PatapError, match=word):
        spec.points(names)


def test_the_short_form_is_typical_and_two_extreme_corners_of_the_table():
    """The specification: "at typical and at least two extreme corners"; the short form's points are the table's."""
    names = spec.short_form()["points"]
    plan = spec.points(names)
    assert "tt/27" in names and {"ss", "ff"} <= set(plan)
    assert spec.short_form()["count"] == spec.monte_carlo()["count_short"]
    assert spec.short_form()["seed"] == spec.monte_carlo()["seed"]


def test_each_monte_carlo_count_comes_from_the_plan():
    full, short, one = signoff_plan(), signoff_plan(short=True), signoff_plan(point_names=["tt/27"])
    mc = spec.monte_carlo()
    assert (full.form, short.form, one.form) == ("full", "short", "short")
    assert full.points == spec.points() and one.points == {"tt": [27]}
    assert short.points == spec.points(spec.short_form()["points"])
    for kind in ("dac", "cell"):
        for view in ("schematic", "extracted_tt"):
            assert short.mc_count(kind, view) == one.mc_count(kind, view) == mc["count_short"]
    assert full.mc_count("cell", "schematic") == full.mc_count("cell", "extracted_ss") == mc["count"]
    # a DAC's Monte Carlo (its offset probes on the same samples): the full count on the schematic, short on R-C
    assert full.mc_count("dac", "schematic") == mc["count"]
    assert full.mc_count("dac", "extracted_ss") == full.mc_count("dac", "extracted_ff") == mc["count_short"]
    for kind in ("ladder", "offset"):       # the offset has no Monte Carlo of its own
        with pytest.raises(ValueError):
            full.mc_count(kind, "schematic")


def test_a_shorter_monte_carlo_draws_the_first_dies_of_a_longer_one():
    """The short form's samples are the full run's first: the same first process seed, fewer samples in it."""
    for corner in ("tt", "ss", "ff"):
        short, full = mc_parts(11, corner, 8), mc_parts(11, corner, 40)
        assert short[0][1] == full[0][1] and short[0][0] <= full[0][0]
        assert mc_parts(12, corner, 8)[0][1] != short[0][1]


@pytest.mark.parametrize("shorter, longer", [(8, 40), (20, 40), (21, 45), (1, 8)])
def test_a_shorter_monte_carlo_runs_the_first_processes_of_a_longer_one(shorter, longer):
    """Part k of a corner has the same ngspice seed whatever the count, and a shorter run's parts are the longer
    one's, each as long or (the last) shorter: the same dies, first to last, over more than one process too."""
    for c in spec.corners():
        a, b = mc_parts(11, c.name, shorter), mc_parts(11, c.name, longer)
        assert sum(n for n, _ in a) == shorter and sum(n for n, _ in b) == longer
        assert [s for _, s in a] == [s for _, s in b][:len(a)]
        assert all(n == m for (n, _), (m, _) in zip(a[:-1], b)) and a[-1][0] <= b[len(a) - 1][0]


# ---- comparing a short run with the summary ---------------------------------------------------------------------------
def _summary(result: dict) -> dict:
    result = copy.deepcopy(result)
    result.setdefault("misses", [])
    result.setdefault("passed", True)
    return S.summarise(result, {"full_scale_current": 40e-6}, dict(KEY, parts={"sizing": result["sizing_sha256"]}),
                       "patap signoff cs", result["geometry_sha256"])


def _short_of(result: dict, points=("tt/27", "ss/125", "ff/-40")) -> dict:
    """The full synthetic result cut to the short form's points (its Monte Carlo points too)."""
    short = copy.deepcopy(result)
    short.update(form="short", points=list(points))
    keep = {tuple(p.split("/")) for p in points}
    for corner, views in short["figures"].items():
        for view, temps in views.items():
            for t in list(temps):
                if (corner, t) not in keep:
                    del temps[t]
    for mc in short["mc"].values():
        mc["points"] = {p: v for p, v in mc["points"].items() if p in points}
    return short


@pytest.fixture(scope="module")
def cs_full():
    return syn.cs_result()


def test_a_short_run_cut_from_the_full_one_agrees(cs_full):
    assert S.compare(_summary(cs_full), _short_of(cs_full)) == []
    assert S.compare(_summary(cs_full), cs_full) == []


def _one_figure(result, point, view, key, factor):
    corner, temp = point.split("/")
    result["figures"][corner][view][temp][key] *= factor
    return result


@pytest.mark.parametrize("point", ["tt/27", "ss/125", "ff/-40"])
@pytest.mark.parametrize("view", syn.CS_VIEWS)
@pytest.mark.parametrize("sign", [+1, -1])
def test_one_figure_just_past_the_agreement_at_one_point_and_view_differs(cs_full, point, view, sign):
    """Exactly (rounding) on the schematic views, within EXTRACTED_AGREEMENT_REL on the views a short run extracts
    again."""
    rel = S.EXTRACTED_AGREEMENT_REL if view.startswith("extracted") else S.FIGURE_AGREEMENT_REL
    assert S.view_agreement(view) == rel
    summary = _summary(cs_full)
    past = _one_figure(_short_of(cs_full), point, view, "full_scale_current", 1 + sign * 2 * rel)
    found = S.compare(summary, past)
    assert len(found) == 1 and found[0].startswith(f"{point}/{view}: full_scale_current"), found
    inside = _one_figure(_short_of(cs_full), point, view, "full_scale_current", 1 + sign * 0.5 * rel)
    assert S.compare(summary, inside) == []


def test_figure_agreement_edges():
    for r in (S.FIGURE_AGREEMENT_REL, S.EXTRACTED_AGREEMENT_REL):
        assert S.agrees(1.0, 1.0 + 0.5 * r, r) and not S.agrees(1.0, 1.0 + 2 * r, r)
        assert S.agrees(1.0 + 0.5 * r, 1.0, r) and not S.agrees(1.0 + 2 * r, 1.0, r)
    assert S.EXTRACTED_AGREEMENT_REL > S.FIGURE_AGREEMENT_REL
    assert S.view_agreement("schematic_tap") == S.FIGURE_AGREEMENT_REL
    assert S.view_agreement("extracted_ss") == S.view_agreement("extracted_tap") == S.EXTRACTED_AGREEMENT_REL
    r = S.FIGURE_AGREEMENT_REL
    assert S.agrees(1.0, 1.0 + 0.5 * r) and S.agrees(1.0 + 0.5 * r, 1.0)
    assert not S.agrees(1.0, 1.0 + 2 * r) and not S.agrees(1.0 + 2 * r, 1.0)
    assert not S.agrees(-1.0, -1.0 - 2 * r) and S.agrees(-1.0, -1.0 - 0.5 * r)
    assert S.agrees(0.0, 0.5 * S.FIGURE_AGREEMENT_ABS) and not S.agrees(0.0, 2 * S.FIGURE_AGREEMENT_ABS)
    assert S.agrees(math.nan, math.nan) and not S.agrees(math.nan, 1.0) and not S.agrees(1.0, math.nan)
    assert S.agrees(True, True) and not S.agrees(True, False) and not S.agrees(1.0, True)


@pytest.mark.parametrize("key, a, b, agrees", [
    ("settling.transitions.0->31.vin_err_end_lsb", 6.780665e-06, 6.782333e-06, True),           # measured
    ("settling.transitions.0->31.vin_err_end_lsb", 1e-6, 1e-6 + 0.99 * S.RESIDUAL_AGREEMENT_LSB, True),
    ("settling.transitions.0->31.vin_err_end_lsb", 1e-6 + 1.01 * S.RESIDUAL_AGREEMENT_LSB, 1e-6, False),
    ("settling.transitions.0->31.err_end_lsb", 0.0, -1.01 * S.RESIDUAL_AGREEMENT_LSB, False),
    ("inl_abs_max", 6.780665e-06, 6.782333e-06, False),       # not a residual: the relative rule holds
])
def test_a_transients_end_residual_agrees_within_its_floor_on_extracted_views_only(key, a, b, agrees):
    assert S.residual_agrees(key, a, b) is agrees
    found = S._differences({"x": {key: a}}, {"x": {key: b}}, "tt/27/extracted", S.EXTRACTED_AGREEMENT_REL)
    assert (found == []) is agrees, found
    # on the schematic the same deck gives the same numbers: no floor there
    assert S._differences({"x": {key: a}}, {"x": {key: b}}, "tt/27/schematic", S.FIGURE_AGREEMENT_REL) != []


@pytest.mark.parametrize("view, point, load", [("schematic", "ss/125", "tap"), ("extracted_ff", "ff/-40", "vdd2")])
def test_one_monte_carlo_sample_differs_alone(cs_full, view, point, load):
    summary = _summary(cs_full)
    rel = S.view_agreement(view)
    short = _short_of(cs_full)
    short["mc"][view]["points"][point][load]["full_scale_current"][3] *= 1 + 2 * rel
    found = S.compare(summary, short)
    assert len(found) == 1 and f"Monte Carlo {view} at {point}" in found[0], found
    assert f"{load}.full_scale_current.3" in found[0]
    short = _short_of(cs_full)
    short["mc"][view]["points"][point][load]["full_scale_current"][3] *= 1 + 0.5 * rel
    assert S.compare(summary, short) == []


def test_a_shorter_monte_carlo_is_held_sample_by_sample_to_the_full_runs_first_samples():
    """The V-to-I's full Monte Carlo has 40 samples a point, the short form 8: the short run's 8 offsets against the
    full run's first 8, each alone; its sigma (over other samples) is not compared."""
    full = syn.vtoi_result(mc_count=40)
    summary = _summary(full)
    short = _short_of(full)
    for mc in short["mc"].values():
        mc["count"] = 8
        for p in mc["points"].values():
            p["offsets_lsb"] = p["offsets_lsb"][:8]
            p["count"] = 8
            p["offset_sigma_lsb"] *= 1.3         # over 8 samples, not 40: another figure, not compared
    assert S.compare(summary, short) == []
    short["mc"]["schematic"]["points"]["tt/27"]["offsets_lsb"][7] += 1e-3
    found = S.compare(summary, short)
    assert len(found) == 1 and "offsets_lsb.7" in found[0] and "the same sample" in found[0], found
    short = _short_of(full)
    for mc in short["mc"].values():
        mc["count"] = 8
        for p in mc["points"].values():
            del p["offsets_lsb"]
    assert any("no per-sample figure" in d for d in S.compare(summary, short))


@pytest.mark.parametrize("edit, word", [
    (lambda s: s["drc"].update(klayout=1), "DRC klayout"),
    (lambda s: s["drc"].update(magic=1), "DRC magic"),
    (lambda s: s["lvs"].update(match=False), "LVS match"),
    (lambda s: s["layout_checks"]["guard_ring"].update(ok=False), "layout checks"),
    (lambda s: s.update(area_um2=s["area_um2"] * (1 + 2 * S.FIGURE_AGREEMENT_REL)), "area"),
    (lambda s: s.pop("area_um2"), "area"),
    (lambda s: s.update(geometry_sha256="3" * 64), "drawn geometry"),
    (lambda s: s.update(sizing_sha256="4" * 64), "sizing differs"),
    (lambda s: s.update(seed=12), "seed"),
    (lambda s: s.update(bits=6), "bits"),
    (lambda s: s.update(block="r2r"), "block"),
    (lambda s: s["figures"]["tt"]["schematic"].update({"99": {"full_scale_current": 4e-5}}), "no figures here"),
    (lambda s: s["mc"].update(extracted_zz={"count": 8, "seed": 11, "points": {}}), "has none"),
    (lambda s: s["mc"]["schematic"].update(seed=12), "seed 12"),
    (lambda s: s["mc"]["schematic"].update(count=41), "more than"),
    (lambda s: s["figures"]["tt"]["schematic"]["27"].update(extra_figure=1.0), "only in the short run"),
    (lambda s: s["figures"]["tt"]["schematic"]["27"].pop("supply_current"), "only in the full sign-off"),
])
def test_every_verdict_and_figure_that_differs_is_named(cs_full, edit, word):
    summary = _summary(cs_full)
    short = _short_of(cs_full)
    edit(short)
    found = S.compare(summary, short)
    assert found and any(word in d for d in found), found


# ---- the digest and the rows -------------------------------------------------------------------------------------------
def test_a_hand_edit_breaks_the_digest_and_a_re_digested_edit_breaks_its_rows(cs_full):
    summary = _summary(cs_full)
    assert S.digest_problems(summary) == []
    edited = copy.deepcopy(summary)
    edited["result"]["figures"]["ff"]["extracted"]["-40"]["inl_abs_max"] = 1.5      # a row's worst, by hand
    assert S.digest_problems(edited)[0].startswith("its digest does not match")
    edited["digest"] = S.digest(edited)
    assert any(p.startswith("row inl_abs_max") for p in S.digest_problems(edited))
    renamed = copy.deepcopy(summary)
    renamed["rows"]["area_um2"]["worst"] = 1.0
    renamed["digest"] = S.digest(renamed)
    assert S.digest_problems(renamed) == ["row area_um2: pass 1.0 recorded, its figures give pass 1724.019"]


# ---- the key against a copy of the sources ----------------------------------------------------------------------------
def _copy_checkout(tmp_path):
    """The sources, the spec table and the committed summaries in a folder of their own."""
    dst = tmp_path / "checkout"
    shutil.copytree(ROOT / "src", dst / "src", ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
    shutil.copytree(ROOT / "spec", dst / "spec")
    shutil.copytree(ROOT / "docs" / "signoff", dst / "docs" / "signoff")
    return dst


STALE = """
import json, sys
from patap.report import signoff_summary as S
s = S.read(sys.argv[1])
print(json.dumps(S.stale(s, versions=s["key"]["versions"])))
"""


def _stale_in(checkout, block: str) -> list[str]:
    run = subprocess.run([sys.executable, "-c", STALE, block], cwd=checkout, capture_output=True, text=True,
                         env={"PYTHONPATH": str(checkout / "src"), "PATH": "/usr/bin:/bin",
                              "PDK_ROOT": os.environ.get("PDK_ROOT", "")})
    assert run.returncode == 0, run.stderr[-2000:]
    return json.loads(run.stdout)


@pytest.fixture(scope="module")
def checkout(tmp_path_factory):
    return _copy_checkout(tmp_path_factory.mktemp("copy"))


def test_the_copy_as_it_is_is_not_stale(checkout):
    """The same sources in another folder: every committed summary's key holds (the tools' versions as recorded)."""
    for block in DRAWN:
        assert _stale_in(checkout, block) == [], block


@pytest.mark.parametrize("edit, block, word", [
    # the cs cell generator moves one shape: the unit's nsdm starts 5 nm further left
    (lambda c: _replace(c / "src/patap/blocks/cs/cells/unit.py", "rect(-e, -e, max(f.w_a, f.w_b) + e",
                        "rect(-e - 0.005, -e, max(f.w_a, f.w_b) + e"), "cs", "the sources differ"),
    # the cs sizing changes one device: the unit's overdrive, so its size
    (lambda c: _replace(c / "src/patap/blocks/cs/sizing.py", "OVERDRIVE_V = 0.25", "OVERDRIVE_V = 0.26"),
     "cs", "the sizing differs"),
    # a template of every DAC bench
    (lambda c: _replace(c / "src/patap/netlist/templates/dac_sweep.cir.j2", "foreach t", "foreach  t"),
     "r2r", "the sources differ"),
    # the V-to-I's layout: a cell generator it places
    (lambda c: _replace(c / "src/patap/blocks/vtoi/cells/part.py", "def ", "def  "), "vtoi", "the sources differ"),
    # a new data file beside the templates
    (lambda c: (c / "src/patap/netlist/templates/extra.j2").write_text("* new\n"), "vtoi", "sources added"),
    # a limit of the spec table
    (lambda c: _replace(c / "spec/spec.toml", "max = 0.6\n", "max = 0.61\n"), "vtoi", "the spec table differs"),
    # a source the sign-off read is gone
    (lambda c: (c / "src/patap/simulate/plan.py").unlink(), "cs", "is gone"),
])
def test_a_copy_with_one_source_changed_is_stale(tmp_path, edit, block, word):
    checkout = _copy_checkout(tmp_path)
    edit(checkout)
    found = _stale_in(checkout, block)
    assert found and any(word in p for p in found), found


def _replace(path, old, new):
    text = path.read_text()
    assert old in text, (path, old)
    path.write_text(text.replace(old, new, 1))


# ---- with the tools: the committed summaries and the session's short form ------------------------------------------------
@pytest.mark.tools
@pytest.mark.parametrize("block", DRAWN)
def test_every_drawn_block_has_a_current_summary_of_its_own(block):
    """Written by patap (its digest), keyed to the sources, kit and tools as they are, of a passing full sign-off
    at every point of the table."""
    summary = S.read(block, SUMMARIES)
    assert S.digest_problems(summary) == []
    assert S.stale(summary) == [], (f"the design changed since its full sign-off: run `patap signoff {block}` and "
                                    f"commit its summary")
    assert summary["form"] == "full" and summary["points"] == spec.point_names(spec.points())
    assert summary["passed"], summary["misses"]


@pytest.mark.tools
@pytest.mark.parametrize("block", DRAWN)
def test_the_short_form_agrees_with_the_full_sign_off_at_every_point(design_signoff, block):
    run, short, _ = design_signoff(block)
    assert short["form"] == "short" and short["points"] == spec.point_names(spec.points(spec.short_form()["points"]))
    assert S.compare(S.read(block, SUMMARIES), short) == []


@pytest.mark.tools
def test_check_fails_in_a_copy_whose_cell_generator_moved_a_shape(tmp_path, design_signoff):
    """`patap check` (what CI runs after the tests) in a copy of the checkout with the session's short-form result of
    the cs DAC: it passes as it is, and fails on the stale summary once the unit cell's generator moves one shape."""
    design_signoff("cs")
    checkout = _copy_checkout(tmp_path)
    shutil.copytree(ROOT / "build" / "cs", checkout / "build" / "cs", ignore=shutil.ignore_patterns("sim", "signoff",
                                                                                                    "layout"))
    env = {"PYTHONPATH": str(checkout / "src"), "PATH": os.environ["PATH"], "HOME": str(tmp_path),
           "PDK_ROOT": os.environ.get("PDK_ROOT", "")}
    check = [sys.executable, "-m", "patap.cli", "check"]
    clean = subprocess.run(check, cwd=checkout, capture_output=True, text=True, env=env)
    assert clean.returncode == 0 and "CI problem" not in clean.stdout, clean.stdout[-3000:]
    _replace(checkout / "src/patap/blocks/cs/cells/unit.py", "rect(-e, -e, max(f.w_a, f.w_b) + e",
             "rect(-e - 0.005, -e, max(f.w_a, f.w_b) + e")
    moved = subprocess.run(check, cwd=checkout, capture_output=True, text=True, env=env)
    assert moved.returncode == 1
    assert "CI problem: docs/signoff/cs.json: the design changed since its full sign-off (the sources differ)" \
        in moved.stdout, moved.stdout[-3000:]


# ---- a summary that is not there, not JSON, not whole or not the block's: a one-line error, never a pass -------------
def _cs_summary(**changes) -> str:
    """The committed cs summary as JSON, with keys replaced (changes) or left out (a change to None)."""
    summary = dict(S.read("cs", SUMMARIES), **changes)
    return json.dumps({k: v for k, v in summary.items() if v is not None})


@pytest.mark.parametrize("write, word", [
    (None, "no committed full sign-off of cs"),
    (lambda p: p.write_text('{"block": "cs", '), "not a readable summary"),
    (lambda p: p.write_text("[]"), "not a summary patap writes"),
    (lambda p: p.write_text(_cs_summary(key=None)), "no key"),
    (lambda p: p.write_text(_cs_summary(digest=None)), "no digest"),
    (lambda p: p.write_text(_cs_summary(key={"parts": {}, "files": []})), "no key.versions"),
    (lambda p: p.write_text(_cs_summary(result={"figures": {}})), "no result.mc"),
    (lambda p: p.write_text(_cs_summary(block="r2r")), "the summary of 'r2r', not of 'cs'"),
])
def test_a_missing_garbled_or_partial_summary_is_a_one_line_error(tmp_path, write, word):
    if write is not None:
        write(tmp_path / "cs.json")
    with pytest.raises(PatapError, match=word):
        S.read("cs", tmp_path)


def test_the_committed_summaries_read_whole():
    for block in DRAWN:
        assert S.read(block, SUMMARIES)["block"] == block
