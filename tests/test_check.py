"""Every spec gate fails just past its limit, on each side, and the unmet list is held both ways."""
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
           "inl_abs_max": 0.01, "dnl_abs_max": 0.01}
    s = {"bits": 5, "area_um2": 1000.0, "figures": {"tt": {"schematic": {"27": fig}}},
         "mc": {"corner": "tt", "count": 8, "seed": 11, "inl_abs_max": 0.1, "dnl_abs_max": 0.1, "monotonic": True}}
    s.update(over)
    return s


def test_unmet_list_held_both_ways():
    results = check.evaluate(_passing_signoff())
    binding = [r for r in results if r.row["kind"] == "binding"]
    assert all(r.status == check.PASS for r in binding)
    assert check.problems(results, {}) == []
    # a row on the list that passes is a problem
    assert any("now passes" in p for p in check.problems(results, {"area_um2": "why"}))
    # a miss not on the list is a problem; on the list it is not
    results = check.evaluate(_passing_signoff(area_um2=3100.0))
    assert any("area_um2" in p and "not on" in p for p in check.problems(results, {}))
    assert check.problems(results, {"area_um2": "why"}) == []
    # a name on the list that is no binding row is a problem
    assert any("no binding row" in p for p in check.problems(results, {"area_um2": "x", "diff_vpp": "x"}))


def test_stretch_rows_gate_nothing():
    results = check.evaluate(_passing_signoff())
    assert all(r.status == check.NOT_MEASURED for r in results if r.row["kind"] == "stretch")
    assert check.problems(results, {}) == []


def test_report_prints_brief_figure_and_unmet_list():
    text = check.report(check.evaluate(_passing_signoff()), {"resolution_bits": "spine"})
    assert "drawn area <= 3000 um2" in text and "resolution_bits: spine" in text
