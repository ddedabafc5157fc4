"""The string's tree-leakage bench at 125 C (blocks/string/leakage.py): its results file read whole or refused
(tests/cases/string_leakage_results.py writes them), the figure in volts and in the string's LSB, the gate at its
edges on both sides, the worst value judged on unequal inputs in both orders, every planned 125 C point and view
held to its figure; and, with ngspice, the bench on the whole DAC's schematic against the string and tree alone
(string_bench, an independent deck) at ff/125 C, the leakiest point."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from patap.blocks import get
from patap.blocks import string as st
from patap.blocks.string import leakage, signoff
from patap.errors import PatapError
from patap.simulate.ngspice import Run, read_wrdata

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import string_leakage_results as case  # noqa: E402  (generated-input writer in tests/cases)

B = leakage.BUDGET_LSB
REL = 1e-3
SHORT = ["tt/27", "ff/-40", "ss/125"]
FULL = [f"{c}/{t}" for c in ("tt", "ss", "ff") for t in ("-40", "27", "125")]
SIZING = {"bits": case.BITS, "design": {"leak_error_lsb_125c": 2.65e-4}}


# ---- the results file --------------------------------------------------------------------------------------------
def test_a_whole_file_gives_the_figure_in_volts_and_lsb(tmp_path):
    diffs = case.smooth(3e-7)
    diffs[9] = -4e-7                                    # the worst is negative, and not at code 0
    rows = leakage.parse(case.write(tmp_path / "r.txt", diffs), case.BITS)
    assert [int(r["code"]) for r in rows] == list(range(case.CODES))
    fig = leakage.figure(rows, SIZING)
    assert fig["lsb_v"] == pytest.approx(case.V_TOP_TAP / 31, rel=1e-9)
    assert fig["diff_v"] == pytest.approx(diffs, rel=1e-8)
    assert fig["diff_lsb"] == pytest.approx(list(np.array(diffs) / (case.V_TOP_TAP / 31)), rel=1e-8)
    assert fig["worst_code"] == 9 and fig["worst_abs_v"] == pytest.approx(4e-7, rel=1e-8)
    assert fig["worst_abs_lsb"] == pytest.approx(4e-7 / (case.V_TOP_TAP / 31), rel=1e-8)
    assert fig["budget_lsb"] == B and fig["hand_lsb"] == 2.65e-4


@pytest.mark.parametrize("kind, message", [
    ("short", r"codes .* \(31 lines\) came back, 0..31 once each expected"),
    ("doubled", r"\(33 lines\) came back"),
    ("garbled", r"a line with no numbers under it"),     # a line of words inside the data is damage
    ("cut", r"numbers under a header of 8 names"),
    ("nan", r"code 12 has a value that is not a number"),
    ("column", r"a line with columns .*vin_minus_tap"),
    ("asked", r"a line at 27 C, only 125 C was asked for"),
    ("circuit", r"asked for 125 C ran at 27 C"),
])
def test_a_damaged_file_is_an_error_never_a_figure(tmp_path, kind, message):
    path = case.damaged(tmp_path / "r.txt", kind)
    with pytest.raises(PatapError, match=message):
        leakage.figure(leakage.parse(path, case.BITS), SIZING)


def test_a_string_without_current_has_no_lsb(tmp_path):
    rows = leakage.parse(case.write(tmp_path / "r.txt", case.smooth(), v_top_tap=0.0), case.BITS)
    with pytest.raises(PatapError, match="no string current"):
        leakage.figure(rows, SIZING)


# ---- the worst value, and the gate ---------------------------------------------------------------------------
@pytest.mark.parametrize("values, expected", [
    ([0.05, -0.12, 0.01], (0.12, 1)), ([0.01, -0.12, 0.05], (0.12, 1)),       # a negative worst, both orders
    ([-0.05, 0.12, 0.01], (0.12, 1)), ([0.12, 0.01, -0.05], (0.12, 0)),       # a positive one
    ([0.03, 0.07], (0.07, 1)), ([0.07, 0.03], (0.07, 0)),
])
def test_worst_is_the_largest_magnitude_in_either_order(values, expected):
    assert leakage.worst(values) == pytest.approx(expected)


def test_worst_of_something_not_a_number_is_nan():
    assert math.isnan(leakage.worst([0.01, float("nan")])[0]) and math.isnan(leakage.worst([])[0])


def _clean(points=FULL, value=1e-3):
    figs = {(p.split("/")[0], view, "125"): case.figure([value] * case.CODES)
            for p in points if p.endswith("/125") for view in leakage.VIEWS}
    return case.result(points, figs)


def test_a_clean_result_has_no_miss():
    assert leakage.misses(_clean()) == [] and leakage.misses(_clean(SHORT)) == []


@pytest.mark.parametrize("sign", [1.0, -1.0])
@pytest.mark.parametrize("factor, passes", [(1 - REL, True), (1.0, True), (1 + REL, False)])
@pytest.mark.parametrize("corner, view", [("ss", "schematic"), ("ff", "extracted"), ("tt", "extracted")])
def test_the_gate_at_its_edges_on_both_sides(sign, factor, passes, corner, view):
    """|v(vin) - v(tap)| at one code of one point and view just past the budget misses alone, naming it; just
    inside and at the budget pass; on either side of zero."""
    result = _clean()
    values = [1e-3] * case.CODES
    values[17] = sign * factor * B
    result["figures"][corner][view]["125"]["tree_leakage"] = case.figure(values)
    misses = leakage.misses(result)
    assert (misses == []) is passes, misses
    if not passes:
        assert len(misses) == 1 and misses[0].startswith(f"tree leakage at {corner}/125C/{view}: ")
        assert "at code 17" in misses[0] and "over the budget of 0.1 LSB" in misses[0]


@pytest.mark.parametrize("order", [(0.13, -0.2), (-0.2, 0.13)])
def test_the_miss_names_the_worst_code_in_either_order(order):
    result = _clean()
    values = [1e-3] * case.CODES
    values[4], values[20] = order
    result["figures"]["ss"]["extracted"]["125"]["tree_leakage"] = case.figure(values)
    (miss,) = leakage.misses(result)
    assert "reaches 0.2 LSB at code " + ("20" if order[1] == -0.2 else "4") in miss


def test_the_stored_worst_is_not_trusted():
    """A figure whose per-code values pass the budget but whose stored worst says 0 is judged on its values."""
    result = _clean()
    fig = case.figure([1e-3] * 31 + [2 * B])
    fig.update(worst_abs_lsb=0.0, worst_code=0)
    result["figures"]["tt"]["schematic"]["125"]["tree_leakage"] = fig
    assert len(leakage.misses(result)) == 1


@pytest.mark.parametrize("damage, message", [
    (lambda f: f.update(diff_lsb=f["diff_lsb"][:-1]), "31 values, 32 expected"),
    (lambda f: f.update(diff_lsb=f["diff_lsb"] * 2), "64 values, 32 expected"),
    (lambda f: f.pop("diff_lsb"), "no values, 32 expected"),
    (lambda f: f["diff_lsb"].__setitem__(3, float("nan")), "not a number"),
])
def test_a_short_or_damaged_figure_misses(damage, message):
    result = _clean()
    damage(result["figures"]["ff"]["schematic"]["125"]["tree_leakage"])
    misses = leakage.misses(result)
    assert len(misses) == 1 and misses[0].startswith("tree leakage at ff/125C/schematic: ") and message in misses[0]


@pytest.mark.parametrize("corner, view", [("ss", "schematic"), ("ss", "extracted"), ("tt", "extracted")])
def test_a_planned_point_without_its_figure_misses_alone(corner, view):
    result = _clean()
    del result["figures"][corner][view]["125"]["tree_leakage"]
    assert leakage.misses(result) == [f"tree leakage at {corner}/125C/{view}: not measured"]


def test_a_plan_without_125c_cannot_pass():
    misses = leakage.misses(case.result(["tt/27", "ff/-40"], {}))
    assert len(misses) == 1 and "plans no point at 125 C (tt/27, ff/-40)" in misses[0]
    assert leakage.misses(case.result([], {}))


def test_a_point_not_planned_is_not_judged():
    """Only planned points gate (the sign-off's point_presence_misses holds a view to its plan)."""
    result = _clean(SHORT)
    result["figures"]["tt"] = {"schematic": {"125": {"tree_leakage": case.figure([1.0] * case.CODES)}}}
    assert leakage.misses(result) == []


@pytest.mark.parametrize("order", [("ss", "ff"), ("ff", "ss")])
def test_the_summary_gives_the_worst_point_in_either_order(order):
    result = case.result(["ss/125", "ff/125"], {})
    for corner, value in zip(order, (0.002, 0.005)):
        for view in leakage.VIEWS:
            values = [1e-4] * case.CODES
            values[11] = -value
            result["figures"].setdefault(corner, {}).setdefault(view, {})["125"] = {
                "tree_leakage": case.figure(values)}
    (line,) = leakage.summary(result)
    assert "schematic 5.00e-03 LSB" in line and f"{order[1]}/125C code 11" in line
    assert "budget 0.1 LSB" in line and "hand bound 2.6e-04 LSB" in line


def test_the_string_signoff_runs_the_leakage_bench_beside_the_dac_benches():
    """The string's sign-off module: the DAC benches' misses and the leakage's, its OWN benches the leakage
    alone (settling joins on merge)."""
    assert get("string").signoff_module == "patap.blocks.string.signoff"
    assert leakage in signoff.OWN and leakage.NAME == "tree_leakage"
    misses = signoff.misses({"block": "string", "bits": 5, "points": ["tt/27"], "figures": {}, "mc": {}})
    assert "no Monte Carlo on the schematic" in misses
    assert any(m.startswith("tree leakage: the sign-off plans no point at 125 C") for m in misses)


# ---- with ngspice: the whole DAC's schematic ------------------------------------------------------------------
@pytest.mark.tools
def test_leakage_on_the_schematic_against_the_string_alone(tmp_path):
    """ff/125 C: the bench on the whole DAC gives one difference a code, inside the budget (and the hand bound on
    the schematic); the string and tree alone with an ideal current (string_bench, its own deck) give the same
    differences within 10 % at every code: a factor of 2, a sign or a tap read one code off would not."""
    from patap import kit
    block = get("string")
    sizing = block.size(5, 40e-6)
    netlist = tmp_path / f"{sizing['cell']}.spice"
    netlist.write_text(block.schematic(sizing))
    alone = Run("alone", tmp_path / "alone", st.string_bench(sizing, "ff", "ff", 1.98, [125.0], str(kit.model_lib())),
                ("string.txt", "devices.txt"))
    from concurrent.futures import ThreadPoolExecutor
    from patap.simulate.ngspice import run_one
    with ThreadPoolExecutor(max_workers=2) as pool:
        job = pool.submit(run_one, alone)
        got = leakage.run(sizing, netlist, "schematic", {"ff": [27.0, 125.0]}, tmp_path)
        done = job.result()
    assert set(got) == {"ff"} and set(got["ff"]) == {"125"}          # 125 C only
    fig = got["ff"]["125"]
    assert len(fig["diff_v"]) == 32 and fig["worst_abs_lsb"] <= B
    assert fig["worst_abs_lsb"] <= sizing["design"]["leak_error_lsb_125c"]
    rows = [r for r in read_wrdata(done.files["string.txt"]) if r["temp_c"] == 125.0]
    ref = np.array([r["vin"] - r["v_tap"] for r in rows])
    assert len(ref) == 32 and np.all(ref > 0)
    # the LSB: the top tap over 31 steps, as the string alone gives it with the ideal current the copy makes (1.1 %
    # apart measured; a tap read one off would be 3 % off)
    assert fig["lsb_v"] == pytest.approx(rows[-1]["v_tap"] / 31, rel=0.02)
    assert np.array(fig["diff_v"]) == pytest.approx(ref, rel=0.1)
    assert leakage.misses(case.result(["ff/125"], {("ff", v, "125"): fig for v in leakage.VIEWS})) == []


@pytest.mark.tools
def test_signed_off_string_leakage(design_signoff):
    """The session's short-form sign-off of the string: the leakage at every planned 125 C point on the schematic
    and on the corner's R-C netlist, one value a code, inside the budget, and no leakage miss."""
    _, result, _ = design_signoff("string")
    points = leakage.planned(result)
    assert points, result["points"]
    for corner, temp in points:
        for view in leakage.VIEWS:
            fig = result["figures"][corner][view][temp][leakage.NAME]
            assert len(fig["diff_lsb"]) == 32 and leakage.judged(fig, 5)[0] <= B, (corner, view)
    assert not [m for m in result["misses"] if m.startswith("tree leakage")]
