"""Every spec gate fails just past its limit, on each side, and the unmet list is held both ways; rows apply only
to the blocks the table names."""
import pytest

from patap import check, spec

STEP = 1e-3  # "just past": one part in a thousand of the limit


def _edge_cases():
    for row in spec.rows():
        for side in ("min", "max"):
            if side in row:
                yield pytest.param(row["id"], side, id=f"{row['id']}-{side}")


@pytest.mark.parametrize("row_id, side", list(_edge_cases()))
def test_gate_fails_just_past_each_limit(row_id, side):
    row = spec.row(row_id)
    limit = row[side]
    outward = -1 if side == "min" else 1
    past = limit + outward * STEP * abs(limit)
    inside = limit - outward * STEP * abs(limit)
    assert check.judge(row, [(past, "edge")]).status == check.FAIL
    assert check.judge(row, [(inside, "edge")]).status == check.PASS
    assert check.judge(row, [(limit, "edge")]).status == check.PASS  # the limit itself is inside
    # one bad place among good ones is enough to fail, and it is the one reported
    judged = check.judge(row, [(inside, "a"), (past, "b"), (inside, "c")])
    assert judged.status == check.FAIL and judged.where == "b"


def test_equality_gate_both_senses():
    row = spec.row("monotonic")
    assert check.judge(row, [(True, "x")]).status == check.PASS
    assert check.judge(row, [(True, "x"), (False, "y")]).status == check.FAIL
    assert check.judge(row, [(True, "x"), (False, "y")]).where == "y"


def test_not_measured_is_a_miss():
    assert check.judge(spec.row("area_um2"), []).status == check.NOT_MEASURED


def _passing_signoff(**over):
    fig = {"full_scale_current": 40e-6, "supply_current": 53e-6, "monotonic": True,
           "inl_abs_max": 0.01, "dnl_abs_max": 0.01, "output_compliance_v": 0.4}
    s = {"block": "cs", "bits": 5, "area_um2": 1000.0, "figures": {"tt": {"schematic": {"27": fig}}},
         "mc": {"corner": "tt", "temp": "27", "count": 8, "seed": 11, "inl_abs_max": 0.1, "dnl_abs_max": 0.1,
                "monotonic": True, "sigma_dnl_major_carry_lsb": 0.05, "full_scale_sigma_rel": 0.01,
                "full_scale_current": [39e-6, 41e-6], "supply_current": [41e-6, 43e-6]}}
    s.update(over)
    return s


def test_unmet_list_held_both_ways():
    results = check.evaluate(_passing_signoff())
    gating = [r for r in results if r.gates]
    assert all(r.status == check.PASS for r in gating)
    assert {r.row["kind"] for r in gating} == {"binding", "derived"}
    assert check.problems(results, {}) == []
    # a row on the list that passes is a problem
    assert any("now passes" in p for p in check.problems(results, {"area_um2": "why"}))
    # a miss not on the list is a problem; on the list it is not
    results = check.evaluate(_passing_signoff(area_um2=3100.0))
    assert any("area_um2" in p and "not on" in p for p in check.problems(results, {}))
    assert check.problems(results, {"area_um2": "why"}) == []
    # a name on the list that is no binding or derived row is a problem
    assert any("no binding or derived row" in p
               for p in check.problems(results, {"area_um2": "x", "diff_vpp": "x"}))


def test_monte_carlo_samples_and_sigmas_are_judged():
    """A full scale outside the row in one Monte Carlo sample fails, as does a sigma past the derived rows."""
    mc = _passing_signoff()["mc"]
    for edit, row in ((dict(full_scale_current=[39e-6, 44.1e-6]), "full_scale_current"),
                      (dict(supply_current=[41e-6, 60.1e-6]), "supply_current"),
                      (dict(sigma_dnl_major_carry_lsb=0.126), "dnl_sigma_major_carry"),
                      (dict(full_scale_sigma_rel=0.0251), "full_scale_sigma_rel")):
        results = {r.id: r for r in check.evaluate(_passing_signoff(mc={**mc, **edit}))}
        assert results[row].status == check.FAIL, row
        assert "MC" in results[row].where


def test_rows_apply_to_their_blocks():
    """The V-to-I's rows are n/a on the cs DAC and gate nothing there; the DAC rows are n/a on the V-to-I."""
    by_id = {r.id: r for r in check.evaluate(_passing_signoff())}
    assert by_id["phase_margin_deg"].status == check.NOT_APPLICABLE and not by_id["phase_margin_deg"].gates
    assert by_id["offset_sigma_lsb"].status == check.NOT_APPLICABLE
    vtoi = {r.id: r for r in check.evaluate({"block": "vtoi"})}
    assert vtoi["resolution_bits"].status == check.NOT_APPLICABLE
    assert vtoi["phase_margin_deg"].status == check.NOT_MEASURED and vtoi["phase_margin_deg"].gates
    assert vtoi["output_compliance_v"].gates
    # for a rival with a V-to-I the loop rows gate
    r2r = {r.id: r for r in check.evaluate({"block": "r2r"})}
    assert r2r["phase_margin_deg"].gates and r2r["resolution_bits"].gates


def test_unmet_entries_hold_for_their_blocks(monkeypatch, tmp_path):
    path = tmp_path / "unmet.toml"
    path.write_text('[[unmet]]\nid = "area_um2"\nblocks = ["r2r"]\nwhy = "x"\n'
                    '[[unmet]]\nid = "monotonic"\nwhy = "y"\n')
    monkeypatch.setattr(spec, "UNMET_FILE", path)
    assert spec.unmet("r2r") == {"area_um2": "x", "monotonic": "y"}
    assert spec.unmet("cs") == {"monotonic": "y"}


def test_stretch_rows_gate_nothing():
    results = check.evaluate(_passing_signoff())
    assert all(r.status == check.NOT_MEASURED and not r.gates for r in results if r.row["kind"] == "stretch")
    assert check.problems(results, {}) == []


def test_report_prints_brief_figure_and_unmet_list():
    text = check.report(check.evaluate(_passing_signoff()), {"resolution_bits": "spine"})
    assert "drawn area <= 3000 um2" in text and "resolution_bits: spine" in text
