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


def _mc_point(**over):
    s = {"count": 8, "inl_abs_max": 0.1, "dnl_abs_max": 0.1, "monotonic": True, "monotonic_count": 8,
         "sigma_dnl_major_carry_lsb": 0.05, "sigma_dnl_carries_lsb": {"15->16": 0.05}, "full_scale_sigma_rel": 0.01,
         "full_scale_current": [39e-6, 41e-6], "supply_current": [41e-6, 43e-6]}
    s.update(over)
    return s


def _mc_run(count=8, loads=("vdd2", "tap"), **over):
    """A Monte Carlo result as benches.mc_figures writes it: every load at one PVT point, sigmas pooled."""
    point = {load: _mc_point(count=count, **over) for load in loads}
    pooled = {load: {"samples": count, "sigma_dnl_major_carry_lsb": point[load]["sigma_dnl_major_carry_lsb"],
                     "full_scale_sigma_rel": point[load]["full_scale_sigma_rel"]} for load in loads}
    return {"count": count, "seed": 11, "loads": list(loads), "points": {"tt/27": point}, "pooled": pooled}


def _passing_signoff(**over):
    fig = {"full_scale_current": 40e-6, "supply_current": 53e-6, "monotonic": True,
           "inl_abs_max": 0.01, "dnl_abs_max": 0.01, "output_compliance_v": 0.4}
    s = {"block": "cs", "bits": 5, "area_um2": 1000.0, "figures": {"tt": {"schematic": {"27": fig}}},
         "mc": {"schematic": _mc_run(), "extracted_tt": _mc_run(loads=("vdd2",))}}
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


@pytest.mark.parametrize("load", ["vdd2", "tap"])
def test_monte_carlo_samples_and_sigmas_are_judged(load):
    """A full scale or supply outside its row in one Monte Carlo sample fails, on either load, as does a sigma
    past the derived rows: pooled over the points in the short form, per point at the full count."""
    edits = ((dict(full_scale_current=[39e-6, 44.1e-6]), "full_scale_current"),
             (dict(full_scale_current=[35.9e-6, 41e-6]), "full_scale_current"),
             (dict(supply_current=[41e-6, 60.1e-6]), "supply_current"),
             (dict(dnl_abs_max=0.501), "dnl_abs_max"), (dict(inl_abs_max=1.001), "inl_abs_max"),
             (dict(monotonic=False), "monotonic"),
             (dict(sigma_dnl_major_carry_lsb=0.126), "dnl_sigma_major_carry"),
             (dict(full_scale_sigma_rel=0.0251), "full_scale_sigma_rel"))
    full = spec.monte_carlo()["sigma_per_point_min_count"]
    for count in (8, full):
        assert all(r.status == check.PASS for r in check.evaluate(_passing_signoff(
            mc={"schematic": _mc_run(count=count)})) if r.gates)
        for edit, row in edits:
            run = _mc_run(count=count)
            run["points"]["tt/27"][load].update(edit)
            results = {r.id: r for r in check.evaluate(_passing_signoff(mc={"schematic": run}))}
            assert results[row].status == check.FAIL, (count, row)
            assert "MC" in results[row].where and ("_tap" in results[row].where) == (load == "tap")


@pytest.mark.parametrize("row, key, high, low", [("dnl_sigma_major_carry", "sigma_dnl_major_carry_lsb", 0.15, 0.05),
                                                 ("full_scale_sigma_rel", "full_scale_sigma_rel", 0.03, 0.01)])
def test_short_monte_carlo_sigmas_are_pooled_over_the_points(row, key, high, low):
    """A short run's sigma rows are judged on the rms over every point of a view, the three corners' R-C netlists
    together: one point past the row among good ones passes (rms under the limit); all points just past fail.
    At the full count each point's own sigma is judged."""
    def runs(count, values):
        out = {}
        for corner, value in zip(("tt", "ss", "ff"), values):
            r = _mc_run(count=count, loads=("vdd2",))
            r["points"] = {f"{corner}/27": r["points"]["tt/27"]}
            r["points"][f"{corner}/27"]["vdd2"][key] = value
            out[f"extracted_{corner}"] = r
        return out
    limit = spec.row(row)["max"]

    def status(count, values):
        return {r.id: r for r in check.evaluate(_passing_signoff(mc=runs(count, values)))}[row]
    full = spec.monte_carlo()["sigma_per_point_min_count"]
    assert status(8, (high, low, low)).status == check.PASS
    assert "pooled over 3 points" in status(8, (high, low, low)).where
    assert status(8, [limit * 1.001] * 3).status == check.FAIL
    assert status(8, [limit * 0.999] * 3).status == check.PASS
    assert status(full, (high, low, low)).status == check.FAIL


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


def test_a_failing_stretch_row_gates_nothing():
    """Every stretch row measured just past its limit (each on its own side): each is FAIL and printed so, and CI
    still has no problem with the sign-off; the same values just inside pass."""
    stretch = [r for r in spec.rows() if r["kind"] == "stretch"]
    assert stretch and all(("min" in r) != ("max" in r) for r in stretch)

    def measured(outward):
        fig = {"full_scale_current": 40e-6, "supply_current": 53e-6, "monotonic": True, "inl_abs_max": 0.01,
               "dnl_abs_max": 0.01, "output_compliance_v": 0.4}
        for r in stretch:
            side = "min" if "min" in r else "max"
            fig[r["id"]] = r[side] + (-1 if side == "min" else 1) * outward * STEP * abs(r[side])
        return {r.id: r for r in check.evaluate(_passing_signoff(figures={"tt": {"schematic": {"27": fig}}}))}
    past, inside = measured(+1), measured(-1)
    for r in stretch:
        assert past[r["id"]].status == check.FAIL and not past[r["id"]].gates, r["id"]
        assert inside[r["id"]].status == check.PASS, r["id"]
    assert all(r.status == check.PASS for r in past.values() if r.gates)
    assert check.problems(list(past.values()), {}) == []
    printed = check.report(list(past.values()), {})
    assert all(f"{r['id']:24} stretch" in printed for r in stretch) and check.FAIL in printed


def test_a_gating_row_not_measured_is_a_ci_problem():
    """A binding row the sign-off did not measure (no drawn area) and a derived one (no Monte Carlo: no sigma)
    are problems for CI unless the unmet list holds them; a measured, passing row is none."""
    signoff = _passing_signoff(mc={})
    del signoff["area_um2"]
    results = check.evaluate(signoff)
    by_id = {r.id: r for r in results}
    for rid in ("area_um2", "dnl_sigma_major_carry"):
        assert by_id[rid].status == check.NOT_MEASURED and by_id[rid].gates, rid
    found = check.problems(results, {})
    for rid in ("area_um2", "dnl_sigma_major_carry"):
        assert any(rid in p and check.NOT_MEASURED in p and "not on" in p for p in found), (rid, found)
    held = {"area_um2": "not drawn yet", "dnl_sigma_major_carry": "no Monte Carlo yet",
            "full_scale_sigma_rel": "no Monte Carlo yet"}
    assert check.problems(results, held) == []


def test_report_prints_the_users_figure_and_unmet_list():
    text = check.report(check.evaluate(_passing_signoff()), {"resolution_bits": "not drawn yet"})
    assert "drawn area <= 3000 um2" in text and "resolution_bits: not drawn yet" in text


def test_unmet_entries_name_gating_rows_of_their_blocks():
    """Each entry of the committed list is a binding or derived row, and applies to every block it names: a typo
    or a block the row is n/a on would hold nothing."""
    from patap import blocks
    items = {i["id"] for i in spec.items()}      # the items' half is held by tests/test_unmet_list.py
    for entry in spec.unmet_entries():
        if entry["id"] in items:
            assert "blocks" not in entry and entry["why"].strip(), entry
            continue
        row = spec.row(entry["id"])
        assert spec.gates(row), entry
        for block in entry.get("blocks", []):
            assert block in blocks.BLOCKS and spec.applies(row, block), entry
        assert entry["why"].strip()
