"""`patap compare` (patap.report.compare, flow.compare): the rivals side by side from their full sign-offs and the
choice on drawn, signed-off area. The choice's every way of stopping a rival, each alone; the least area on unequal
inputs in both orders; worst and least figures on unequal inputs in both orders; a rival without a current sign-off
shown, never left out; the committed docs/compare.md as `patap compare` writes it."""
import importlib.util
import json
import shutil
from pathlib import Path

import pytest

from patap import blocks, cli, flow
from patap import check as spec_check
from patap.report import compare

CASES = Path(__file__).parent / "cases"
_spec = importlib.util.spec_from_file_location("compare_summaries", CASES / "compare_summaries.py")
cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cases)

ROOT = Path(__file__).resolve().parents[1]


def _cols(*summaries):
    return [compare.column(s["block"], s) for s in summaries]


# ---- the choice --------------------------------------------------------------------------------------------------
def test_the_least_area_wins_in_either_order():
    small, large = cases.summary("cs", area=1500.0), cases.summary("string", area=2500.0)
    for order in ((small, large), (large, small)):
        choice = compare.choose(_cols(*order))
        assert choice["winner"] == "cs"
        assert choice["order"] == ["cs", "string"]
        assert "1500.0 um2" in choice["why"]


def test_a_tie_in_area_goes_to_the_lower_supply_current_in_either_order():
    a = cases.summary("cs", area=2000.0, supply=50e-6)
    b = cases.summary("string", area=2000.0, supply=40e-6)
    for order in ((a, b), (b, a)):
        assert compare.choose(_cols(*order))["winner"] == "string"


@pytest.mark.parametrize("rid", ["dnl_abs_max", "inl_abs_max", "full_scale_current", "supply_current", "area_um2",
                                 "monotonic", "dnl_sigma_major_carry", "full_scale_sigma_rel", "output_compliance_v"])
def test_one_gating_row_missed_alone_stops_the_smaller_rival(rid):
    small = cases.fail_row(cases.summary("cs", area=1500.0), rid, 9.9)
    large = cases.summary("string", area=2500.0)
    choice = compare.choose(_cols(small, large))
    assert choice["winner"] == "string"
    assert len(choice["stops"]["cs"]) == 1 and rid in choice["stops"]["cs"][0]
    assert choice["stops"]["string"] == []


def test_a_stretch_row_gates_nothing():
    s = cases.summary("cs", area=1500.0)
    s["rows"]["diff_vpp"].update(status=spec_check.FAIL, worst=0.1)
    assert compare.choose(_cols(s))["winner"] == "cs"


@pytest.mark.parametrize("path,value,word", [
    (("drc", "klayout"), 1, "DRC KLayout 1"), (("drc", "magic"), 1, "Magic 1"),
    (("lvs", "unique_match"), False, "no unique match"), (("lvs", "match"), False, "layout not clean"),
    (("lvs", "property_errors"), True, "layout not clean"), (("lvs", "pin_order_problems"), ["iout<->vss"], "pin order"),
    (("layout_checks", "guard_ring"), False, "guard ring open"), (("layout_checks", "nwell_ring"), False, "nwell ring"),
])
def test_one_layout_verdict_alone_stops_the_smaller_rival(path, value, word):
    small = cases.set_path(cases.summary("cs", area=1500.0), path, value)
    choice = compare.choose(_cols(small, cases.summary("string", area=2500.0)))
    assert choice["winner"] == "string"
    assert word in choice["stops"]["cs"][0]


def test_a_rival_not_signed_off_is_shown_and_stopped_never_left_out():
    cols = [compare.unsigned("cs", "no committed full sign-off"), *_cols(cases.summary("string", area=2500.0))]
    data = compare.report(cols)
    assert data["rivals"] == ["cs", "string"]
    assert data["choice"]["winner"] == "string"
    assert data["choice"]["stops"]["cs"] == ["not signed off: no committed full sign-off"]
    page = compare.page(data)
    assert "no: no committed full sign-off" in page and "| cs |" in page.replace("| | cs |", "| cs |")


def test_no_winner_names_what_stops_each():
    a = cases.fail_row(cases.summary("cs", area=1500.0), "dnl_abs_max", 0.6)
    b = cases.fail_row(cases.summary("string", area=2500.0), "area_um2", 3100.0)
    choice = compare.choose(_cols(a, b))
    assert choice["winner"] is None
    assert "cs: binding row dnl_abs_max FAIL" in choice["why"] and "string: binding row area_um2 FAIL" in choice["why"]
    assert "No winner." in compare.page(compare.report(_cols(a, b)))


def test_the_area_picture_draws_the_signed_off_rivals_only():
    none = compare.report([compare.unsigned(n, "no sign-off") for n in ("cs", "r2r")])
    assert compare.area_picture(none) is None
    assert "nothing to draw" in compare.page(none)
    some = compare.report([compare.unsigned("cs", "no sign-off"), *_cols(cases.summary("string", area=2500.0))])
    png = compare.area_picture(some)
    assert png[:8] == b"\x89PNG\r\n\x1a\n" and len(png) < 60_000
    page = compare.page(some)
    assert "datasheet/string-layout.png" in page and "datasheet/cs-layout.png" not in page


# ---- the figures ---------------------------------------------------------------------------------------------------
def test_full_scale_least_and_greatest_in_either_place():
    s = cases.summary("cs")
    low = cases.set_path(s, ("result", "mc", "schematic", "points", "ss/27", "tap", "full_scale_current", 3), 30e-6)
    low = cases.set_path(low, ("result", "figures", "ff", "extracted", "125", "full_scale_current"), 50e-6)
    got = compare.full_scale_extremes(low["result"])
    assert got["min"]["value"] == 30e-6 and "ss/27 schematic tap Monte Carlo sample 3" in got["min"]["where"]
    assert got["max"]["value"] == 50e-6 and got["max"]["where"] == "ff/125/extracted"
    # the other way round: the least in the nominal figures, the greatest in a sample
    high = cases.set_path(s, ("result", "mc", "extracted_tt", "points", "tt/-40", "vdd2", "full_scale_current", 0),
                          50e-6)
    high = cases.set_path(high, ("result", "figures", "ss", "schematic", "27", "full_scale_current"), 30e-6)
    got = compare.full_scale_extremes(high["result"])
    assert got["min"]["where"] == "ss/27/schematic" and "tt/-40 extracted_tt vdd2" in got["max"]["where"]


def test_worst_linearity_keeps_the_views_apart_in_either_order():
    s = cases.summary("cs")
    a = cases.set_path(s, ("result", "mc", "schematic", "points", "ff/125", "vdd2", "inl_abs_max"), 0.9)
    a = cases.set_path(a, ("result", "mc", "extracted_ss", "points", "ss/27", "vdd2", "inl_abs_max"), 0.7)
    sch, rc = (compare.worst_linearity(a["result"], "inl_abs_max", e) for e in (False, True))
    assert (sch["value"], rc["value"]) == (0.9, 0.7)
    assert "ff/125 schematic vdd2" in sch["where"] and "ss/27 extracted_ss vdd2" in rc["where"]
    assert (sch["points"], sch["samples"], rc["points"], rc["samples"]) == (9, 360, 9, 72)
    b = cases.set_path(s, ("result", "mc", "schematic", "points", "ff/125", "vdd2", "inl_abs_max"), 0.7)
    b = cases.set_path(b, ("result", "figures", "tt", "extracted", "27", "inl_abs_max"), 0.9)
    sch, rc = (compare.worst_linearity(b["result"], "inl_abs_max", e) for e in (False, True))
    assert (sch["value"], rc["value"]) == (0.7, 0.9) and rc["where"] == "tt/27/extracted nominal"


def test_a_column_reads_each_figure_from_its_place():
    s = cases.summary("r2r", area=2222.0, supply=51e-6)
    col = compare.column("r2r", s)
    assert col["area_um2"] == 2222.0
    assert col["area_split_um2"] == {p: s["area"]["split"]["parts_um2"][p] for p in compare.SPLIT_PARTS}
    assert col["supply_current"] == {"value": 51e-6, "where": "r2r supply worst here"}
    assert col["device_count"] == 120
    assert col["sigma_major_carry"]["where"] == "r2r dnl_sigma_major_carry here"


# ---- the command ---------------------------------------------------------------------------------------------------
def test_compare_takes_no_block():
    assert cli.main(["compare", "cs"]) == 2


def test_summary_state_of_a_missing_or_edited_summary(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    summary, why = flow.summary_state("cs")
    assert summary is None and "no committed full sign-off" in why
    (tmp_path / "docs" / "signoff").mkdir(parents=True)
    shutil.copy(ROOT / "docs" / "signoff" / "cs.json", tmp_path / "docs" / "signoff" / "cs.json")
    data = json.loads((tmp_path / "docs" / "signoff" / "cs.json").read_text())
    data["area_um2"] = 1.0
    (tmp_path / "docs" / "signoff" / "cs.json").write_text(json.dumps(data))
    summary, why = flow.summary_state("cs")
    assert summary is None and "digest" in why
    (tmp_path / "docs" / "signoff" / "cs.json").write_text("{ not json")
    summary, why = flow.summary_state("cs")
    assert summary is None and "not a readable summary" in why


@pytest.mark.tools
def test_compare_writes_the_committed_page_from_the_committed_sign_offs(tmp_path, monkeypatch):
    """Every rival's committed summary is current (CI's check holds that), so `patap compare --no-build` signs
    nothing off, names the winner and writes exactly the committed docs/compare.md."""
    shutil.copytree(ROOT / "docs" / "signoff", tmp_path / "docs" / "signoff")
    monkeypatch.chdir(tmp_path)
    assert cli.main(["compare", "--no-build"]) == 0
    written = (tmp_path / "docs" / "compare.md").read_text()
    assert written == (ROOT / "docs" / "compare.md").read_text()
    assert (tmp_path / "docs" / compare.AREA_PICTURE).read_bytes() == (ROOT / "docs" / compare.AREA_PICTURE).read_bytes()
    for name in blocks.DACS:     # the page shows each rival's layout picture, which its datasheet holds
        assert compare.LAYOUT_PICTURE.format(name=name) in written
        assert (ROOT / "docs" / compare.LAYOUT_PICTURE.format(name=name)).is_file()
    data = json.loads((tmp_path / "build" / "compare.json").read_text())
    assert data["rivals"] == list(blocks.DACS)
    assert all(c["signed_off"] for c in data["columns"])
    assert data["choice"]["winner"] in blocks.DACS


def _with_prediction(s, carries_at: dict, worst=None):
    out = s
    for (corner, temp), carries in carries_at.items():
        out = cases.set_path(out, ("result", "figures", corner, "schematic", temp, "mismatch"),
                             {"sigma": {"carries": carries}})
    if worst:
        out = cases.set_path(out, ("result", "mc", "schematic", "mismatch"),
                             {"worst": worst, "pooled": {"7->8": {"ratio": 0.98}, "15->16": {"ratio": 1.05}}})
    return out


def test_the_predicted_sigma_is_the_greatest_major_carry_in_either_order():
    s = cases.summary("cs")
    a = _with_prediction(s, {("tt", "27"): {"7->8": 0.05, "15->16": 0.07, "3->4": 0.5},
                             ("ff", "125"): {"7->8": 0.09, "15->16": 0.06}},
                         worst={"ratio": 1.19, "point": "tt/125", "carry": "15->16", "error_rel": 0.19})
    got = compare.predicted_sigma(a["result"])
    assert got["value"] == 0.09 and got["where"] == "ff/125 7->8"      # 3->4 is no major carry
    assert got["worst_error"]["ratio"] == 1.19 and got["pooled_ratio"] == {"7->8": 0.98, "15->16": 1.05}
    b = _with_prediction(s, {("tt", "27"): {"7->8": 0.09, "15->16": 0.07}, ("ff", "125"): {"7->8": 0.05,
                                                                                          "15->16": 0.06}})
    got = compare.predicted_sigma(b["result"])
    assert got["value"] == 0.09 and got["where"] == "tt/27 7->8" and got["worst_error"] is None
    assert "not measured" in compare.page(compare.report(_cols(b)))
    none = compare.predicted_sigma(s["result"])
    assert none["value"] is None and none["where"] == "not measured"
