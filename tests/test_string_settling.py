"""string: its settling bench (patap.blocks.string.settling), judged on synthetic results (tests/cases/
string_settling.py) and run once on the schematic.

The gate: every transition at every point and view settles to half an LSB within the budget (half the period at
the specification's 0.5 MHz PRF); each reading is held just inside and just past its limit on each side, one
transition (and one signal) at a time. A damaged, short or doubled result file fails. The tools test runs the
bench on the sized schematic at tt/27 C beside a copy whose vin carries the V-to-I's input capacitance once more:
the clean one settles inside the budget and agrees with the hand Elmore estimate; the copy's RC phase is more than
twice as slow and misses the hand estimate's window.
"""
import copy
import math
import sys
from pathlib import Path

import pytest

from patap import spec
from patap.blocks import get
from patap.blocks.string import settling, signoff as string_signoff
from patap.blocks.string import sizing
from patap.errors import PatapError

from conftest import full_signoff
from patap.simulate import dac_signoff
from patap.sizing import resistor

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import string_settling as C  # noqa: E402  (the synthetic rows' generator, beside the other generated inputs)

BITS = 5
FULL = 31
SIZED = sizing.size(BITS, 40e-6)


def figure(rows=None, temp=27.0, process="tt"):
    rows = rows if rows is not None else C.rows([temp])
    return settling.point_figure({name: r for (t, name), r in rows.items() if t == temp}, SIZED, process, temp)


def fig_misses(fig, full_scale=40e-6):
    return settling.figure_misses("tt/27C/schematic", fig, full_scale)


# ---- the budget and the plan ----------------------------------------------------------------------------------
def test_the_budget_is_half_the_pulse_period_at_the_specs_prf():
    row = spec.row("average_psd_dbm_per_mhz")
    assert row["kind"] == "stretch" and "0.5 MHz PRF" in row["brief"] and row["prf_hz"] == 0.5e6
    assert settling.BUDGET_S == pytest.approx(0.5 / 0.5e6, rel=1e-12)
    # the string is sized against the same budget
    assert sizing.SETTLE_MAX_S == settling.BUDGET_S
    doc = settling.__doc__
    assert "0.5 MHz PRF" in doc and "SETTLE_MAX_S" in doc and "half the period" in doc


def test_the_worst_transitions_are_run():
    assert settling.transitions(5) == [(0, 31), (31, 0), (15, 16), (16, 15)]
    assert settling.transitions(3) == [(0, 7), (7, 0), (3, 4), (4, 3)]
    assert [settling.label(a, b) for a, b in settling.transitions(5)] == list(C.TRANSITIONS)


def test_the_run_measures_a_settling_of_twice_the_budget():
    assert settling.T_EDGE_S == C.T_EDGE_S and settling.t_stop_s() == pytest.approx(C.T_STOP_S, abs=1e-15)
    assert settling.t_stop_s() - settling.T_EDGE_S >= 2 * settling.BUDGET_S
    # a step of at most 0.5 % of the budget, an edge far shorter than the string's time constant
    assert settling.TMAX_S <= 0.005 * settling.BUDGET_S and settling.T_RISE_S <= 0.01 * settling.BUDGET_S
    settling.check_run_length(settling.T_EDGE_S + 2 * settling.BUDGET_S)                    # just long enough
    with pytest.raises(PatapError, match="budget is needed"):
        settling.check_run_length(settling.T_EDGE_S + 2 * settling.BUDGET_S - 1e-12)       # just short
    with pytest.raises(PatapError, match="budget is needed"):
        settling.deck(SIZED, Path("nowhere.spice"), "schematic", "tt", [27.0], tstop_s=1.5e-6)


def test_a_short_run_in_a_figure_misses():
    fig = figure()
    fig["t_run_s"] = 2 * settling.BUDGET_S
    assert fig_misses(fig) == []
    fig["t_run_s"] = 2 * settling.BUDGET_S - 1e-12
    assert any("the run lasted" in m for m in fig_misses(fig))


# ---- parsing ----------------------------------------------------------------------------------------------------
def write(tmp_path, text):
    p = tmp_path / settling.RESULTS
    p.write_text(text)
    return p


def test_a_clean_file_parses(tmp_path):
    rows = C.rows([-40.0, 27.0])
    got = settling.parse(write(tmp_path, C.text(rows)), BITS, [-40.0, 27.0])
    assert sorted(got) == ["-40", "27"] and all(sorted(v) == sorted(C.TRANSITIONS) for v in got.values())
    assert got["27"]["0->31"]["t_i"] == pytest.approx(C.T_EDGE_S + 437e-9)


def _cut_last_line(text):
    lines = text.rstrip("\n").split("\n")
    return "\n".join(lines[:-1] + [lines[-1][:len(lines[-1]) // 2]]) + "\n"


def _drop_last_line(text):
    return "\n".join(text.rstrip("\n").split("\n")[:-2]) + "\n"


def _double_a_line(text):
    lines = text.rstrip("\n").split("\n")
    return "\n".join(lines + lines[2:4]) + "\n"


DAMAGED = {
    "truncated mid-line": (_cut_last_line, "damaged"),
    "a line missing": (_drop_last_line, "missing"),
    "a line doubled": (_double_a_line, "twice"),
    "garbled text after the rows": (lambda t: t + " ngspice-42 ab*&\n", "damaged"),
    "garbled text instead of a row": (lambda t: "\n".join(t.split("\n")[:-2]) + "\n t_i err\n", "damaged"),
    "empty": (lambda t: "", "missing"),
    "a number not a number": (lambda t: t.replace("2.22000000e-06", "nan", 1), "not a number"),
}


@pytest.mark.parametrize("damage", sorted(DAMAGED))
def test_a_damaged_file_fails(tmp_path, damage):
    edit, match = DAMAGED[damage]
    with pytest.raises(PatapError, match=match):
        settling.parse(write(tmp_path, edit(C.text(C.rows()))), BITS, [27.0])


@pytest.mark.parametrize("column, value, match", [
    ("temp_circuit", 27.1, "ran at"),                    # the circuit at another temperature
    ("t_stop", C.T_STOP_S - 1e-9, "ended at"),           # a run cut short
    ("code_to", 30.0, "only"),                           # a transition not asked for
    ("code_to", 31.4, "not whole"),
])
def test_a_wrong_line_fails(tmp_path, column, value, match):
    rows = C.rows(overrides={(27.0, "0->31"): {column: value}})
    with pytest.raises(PatapError, match=match):
        settling.parse(write(tmp_path, C.text(rows)), BITS, [27.0])


def test_a_missing_column_fails(tmp_path):
    text = C.text(C.rows()).replace("t_v ", "tv  ", 1)
    with pytest.raises(PatapError, match="columns"):
        settling.parse(write(tmp_path, text), BITS, [27.0])


def test_a_temperature_missing_fails(tmp_path):
    with pytest.raises(PatapError, match="missing"):
        settling.parse(write(tmp_path, C.text(C.rows([27.0]))), BITS, [27.0, 125.0])


# ---- the gate: each transition, each signal, both sides of each limit -------------------------------------------
def test_the_synthetic_point_passes():
    fig = figure()
    assert fig_misses(fig) == []
    assert fig["worst_transition"] == "0->31" and fig["worst_iout_s"] == pytest.approx(437e-9)
    assert fig["worst_vin_transition"] == "0->31" and fig["full_scale_a"] == pytest.approx(40e-6)


@pytest.mark.parametrize("name", C.TRANSITIONS)
@pytest.mark.parametrize("signal, column", [("iout", "t_i"), ("vin", "t_v")])
def test_one_transition_over_the_budget_misses_alone(name, signal, column):
    """(0 -> 31 that slow is also 3x the hand estimate: that second reading misses beside the budget, as it should.)"""
    def budget_misses(fig):
        got = fig_misses(fig)
        assert all(f", {name}: " in m for m in got), got        # no other transition is named
        return [m for m in got if "budget" in m]
    inside = figure(C.rows(overrides={(27.0, name): {column: C.T_EDGE_S + settling.BUDGET_S}}))
    assert budget_misses(inside) == []
    past = figure(C.rows(overrides={(27.0, name): {column: C.T_EDGE_S + settling.BUDGET_S + 1e-12}}))
    got = budget_misses(past)
    assert len(got) == 1 and f", {name}: {signal} settles" in got[0] and "over the 1000 ns budget" in got[0]


@pytest.mark.parametrize("name", C.TRANSITIONS)
@pytest.mark.parametrize("signal, column", [("iout", "err_i_end"), ("vin", "err_v_end")])
def test_a_run_ending_outside_the_band_misses_alone(name, signal, column):
    inside = figure(C.rows(overrides={(27.0, name): {column: 0.4999}}))
    assert fig_misses(inside) == []
    past = figure(C.rows(overrides={(27.0, name): {column: 0.5}}))
    got = [m for m in fig_misses(past) if "from its final value when the run ended" in m]
    assert len(got) == 1 and f", {name}: {signal} " in got[0]
    assert past["transitions"][name][f"{signal}_s"] is None


def test_never_inside_the_band_is_unsettled():
    """ngspice's meas finds no crossing: the deck leaves -1, before the edge."""
    fig = figure(C.rows(overrides={(27.0, "31->0"): {"t_i": -1.0}}))
    assert fig["transitions"]["31->0"]["iout_s"] is None and fig["worst_transition"] == "31->0"
    assert fig["worst_iout_s"] is None
    assert any("31->0: iout" in m for m in fig_misses(fig))


@pytest.mark.parametrize("name", C.TRANSITIONS)
@pytest.mark.parametrize("column", ["err_i_start", "err_v_start"])
@pytest.mark.parametrize("delta, ok", [(1.0, True), (1.01, False), (-1.0, True), (-1.01, False)])
def test_a_transient_from_another_code_misses(name, column, delta, ok):
    a, b = (int(x) for x in name.split("->"))
    step = abs(b - a)
    fig = figure(C.rows(overrides={(27.0, name): {column: step + delta}}))
    got = fig_misses(fig)
    assert (got == []) == ok, got
    if not ok:
        assert len(got) == 1 and "does not start from the code asked for" in got[0] and name in got[0]


@pytest.mark.parametrize("scale, ok", [(1.249, True), (1.251, False), (0.751, True), (0.749, False),
                                       (2.0, False), (0.5, False)])
def test_the_benchs_full_scale_against_the_sized(scale, ok):
    fig = figure(C.rows(overrides={(27.0, n): {"lsb_i": C.LSB_A * scale} for n in C.TRANSITIONS}))
    got = fig_misses(fig)
    assert (got == []) == ok, got
    assert fig_misses(figure(), full_scale=0.0) != []          # no sized full scale: never a pass


def hand():
    return settling.hand_tau_s(SIZED, "tt", 27.0), settling.hand_settling_s(SIZED, "tt", 27.0)


@pytest.mark.parametrize("side", [0, 1])
def test_the_hand_time_constant_window_both_sides(side):
    limit = settling.HAND_TAU_RATIO[side]
    inward, outward = (1.001, 0.999) if side == 0 else (0.999, 1.001)
    for factor, ok in ((inward, True), (outward, False)):
        t_half = C.T_EDGE_S + limit * factor * hand()[0] * math.log(2)
        got = fig_misses(figure(C.rows(overrides={(27.0, "0->31"): {"t_half_v": t_half}})))
        assert (got == []) == ok, (factor, got)
        if not ok:
            assert len(got) == 1 and "vin's time constant" in got[0] and "hand Elmore constant" in got[0]


def test_vin_never_half_way_misses():
    fig = figure(C.rows(overrides={(27.0, "0->31"): {"t_half_v": -1.0}}))
    assert fig["hand"]["tau_ratio"] is None
    got = fig_misses(fig)
    assert len(got) == 1 and "never came half its step" in got[0]
    # another transition's half-step time is not held to the hand
    assert fig_misses(figure(C.rows(overrides={(27.0, "31->0"): {"t_half_v": -1.0}}))) == []


@pytest.mark.parametrize("signal, column", [("vin", "t_v"), ("iout", "t_i")])
@pytest.mark.parametrize("side", [0, 1])
def test_the_hand_settling_window_both_sides(signal, column, side):
    limit = settling.HAND_SETTLING_RATIO[signal][side]
    inward, outward = (1.001, 0.999) if side == 0 else (0.999, 1.001)
    for factor, ok in ((inward, True), (outward, False)):
        t = C.T_EDGE_S + limit * factor * hand()[1]
        got = fig_misses(figure(C.rows(overrides={(27.0, "0->31"): {column: t}})))
        assert (got == []) == ok, (factor, got)
        if not ok:
            assert len(got) == 1 and f"{signal} settles in" in got[0] and "hand's single pole" in got[0]


def _committed_ratios() -> dict[str, list[float]]:
    """Every hand ratio of 0 -> full code in the committed full sign-off (docs/signoff/string.json): all nine
    points, schematic and R-C."""
    out = {"tau": [], "vin": [], "iout": []}
    for views in full_signoff("string")["figures"].values():
        for view in ("schematic", "extracted"):
            for fig in views[view].values():
                hand = fig["settling"]["hand"]
                out["tau"].append(hand["tau_ratio"])
                out["vin"].append(hand["settling_ratio"]["vin"])
                out["iout"].append(fig["settling"]["transitions"][hand["transition"]]["iout_s"] / hand["settling_s"])
    return out


def test_the_hand_windows_catch_a_factor_of_two_at_the_measured_ratios():
    """The ratios the full sign-off measured at every point of both views lie inside their windows, and each one
    halved or doubled falls outside."""
    ratios = _committed_ratios()
    assert all(len(v) == 18 for v in ratios.values()), {k: len(v) for k, v in ratios.items()}
    for window, got in ((settling.HAND_TAU_RATIO, ratios["tau"]),
                        (settling.HAND_SETTLING_RATIO["vin"], ratios["vin"]),
                        (settling.HAND_SETTLING_RATIO["iout"], ratios["iout"])):
        low, high = min(got), max(got)
        assert window[0] <= low and high <= window[1], (window, low, high)
        assert low / 2 < window[0] and high * 2 > window[1], (window, low, high)


def test_the_hand_estimate_is_the_sizings_elmore_at_the_point():
    """Written out by hand: 31 segments below the top tap and N gates charge each tree node and the V-to-I's
    input with the vin capacitor beside it, each at the point's value; ln(31 / 0.5) time constants to half an
    LSB."""
    for process, temp in (("tt", 27.0), ("ss", 125.0), ("ff", -40.0)):
        r = resistor.r_ohm(SIZED["devices"]["segment"]["l"], temp, process)
        ron = sizing.tg_ron_ohm(0.42, SIZED["vtoi"]["v_fs"], process, temp)
        c_in = SIZED["vtoi"]["predicted"]["input_capacitance"] + sizing.VIN_DECOUPLING_F
        tau = sum((31 * r + k * ron) * (3e-15 + (c_in if k == 5 else 0.0)) for k in range(1, 6))
        assert settling.hand_tau_s(SIZED, process, temp) == pytest.approx(tau, rel=1e-12)
        assert settling.hand_settling_s(SIZED, process, temp) == pytest.approx(tau * math.log(62), rel=1e-12)
    # the sizing's own figure (its slowest resistor and gate, ln 64) is of the same size
    assert SIZED["design"]["settling_to_half_lsb_s"] == pytest.approx(hand()[1], rel=0.3)


# ---- worst values, in both orders -------------------------------------------------------------------------------
@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_transition_in_both_orders(order):
    items = [("0->31", {"iout_s": 3e-7}), ("31->0", {"iout_s": 9e-7}), ("15->16", {"iout_s": 1e-7})][::order]
    assert settling.worst(dict(items), "iout_s") == ("31->0", 9e-7)
    items = [("0->31", {"iout_s": 3e-7}), ("31->0", {"iout_s": None}), ("15->16", {"iout_s": 9e-7})][::order]
    assert settling.worst(dict(items), "iout_s") == ("31->0", None)
    assert settling.worst({}, "iout_s") == (None, None)


@pytest.mark.parametrize("slow", C.TRANSITIONS)
@pytest.mark.parametrize("order", [1, -1])
def test_a_points_worst_is_its_slowest_transition_in_both_orders(slow, order):
    rows = C.rows(overrides={(27.0, slow): {"t_i": C.T_EDGE_S + 900e-9}})
    ordered = dict(list(rows.items())[::order])
    fig = figure(ordered)
    assert fig["worst_transition"] == slow and fig["worst_iout_s"] == pytest.approx(900e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_the_summary_names_the_slowest_point_in_both_orders(order):
    fast, slow = figure(), figure(C.rows(overrides={(27.0, "31->0"): {"t_i": C.T_EDGE_S + 926e-9}}))
    figs = [("tt", fast), ("ss", slow)][::order]
    res = C.result({c: {"schematic": {"27": f}} for c, f in figs}, ["tt/27", "ss/27"])
    line = next(ln for ln in settling.summary(res) if "settling schematic" in ln)
    assert "iout 926 ns (31->0 at ss/27C)" in line
    unsettled = copy.deepcopy(slow)
    unsettled["worst_iout_s"] = None
    res = C.result({c: {"schematic": {"27": f}} for c, f in [("tt", fast), ("ss", unsettled)][::order]},
                   ["tt/27", "ss/27"])
    assert "iout unsettled (31->0 at ss/27C)" in next(ln for ln in settling.summary(res) if "schematic" in ln)


# ---- the sign-off's misses --------------------------------------------------------------------------------------
def both_views(fig, corners=("tt",)):
    return {c: {"schematic": {"27": copy.deepcopy(fig)}, "extracted": {"27": copy.deepcopy(fig)}} for c in corners}


def test_every_planned_point_has_its_settling_on_both_views():
    res = C.result(both_views(figure()), ["tt/27"])
    assert settling.misses(res) == []
    del res["figures"]["tt"]["extracted"]["27"]["settling"]
    assert settling.misses(res) == ["settling: no figure at tt/27 on the extracted view"]
    res = C.result(both_views(figure()), ["tt/27", "ss/125"])
    assert sorted(settling.misses(res)) == ["settling: no figure at ss/125 on the extracted view",
                                           "settling: no figure at ss/125 on the schematic view"]


@pytest.mark.parametrize("view", ["schematic", "extracted"])
def test_one_point_of_one_view_over_the_budget_misses_alone(view):
    res = C.result(both_views(figure(), ("tt", "ss")), ["tt/27", "ss/27"])
    slow = figure(C.rows(overrides={(27.0, "16->15"): {"t_i": C.T_EDGE_S + 1.001e-6}}))
    res["figures"]["ss"][view]["27"]["settling"] = slow
    got = settling.misses(res)
    assert len(got) == 1 and got[0].startswith(f"settling at ss/27C/{view}, 16->15: iout settles")


def test_the_string_signs_off_with_the_dac_benches_and_its_settling():
    block = get("string")
    assert block.signoff_module == "patap.blocks.string.signoff"
    assert block.signoff_benches() is string_signoff and settling in string_signoff.OWN
    assert settling.NAME == "settling"
    # the DAC benches' misses ride along: a result missing the DAC Monte Carlo misses through the string's module
    res = C.result(both_views(figure()), ["tt/27"])
    dac_misses = dac_signoff.misses(res)
    assert dac_misses and set(dac_misses) <= set(string_signoff.misses(res))


def test_the_settling_records_count_as_their_own_kind_of_ngspice_time(tmp_path):
    from patap import flow, io
    io.write_json(tmp_path / "settling_schematic.json", {"kind": "settling", "runs": {"a": 1.5, "b": 2.0}})
    io.write_json(tmp_path / "settling_extracted_tt.json", {"kind": "settling", "runs": {"c": 4.0}})
    io.write_json(tmp_path / "schematic_figures.json", {"runs": {"d": 8.0}})
    assert flow.ngspice_seconds(tmp_path) == {"schematic_settling": 3.5, "extracted_settling": 4.0,
                                              "schematic_sweeps": 8.0}


# ---- ngspice, on the schematic ----------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def on_schematic(tmp_path_factory):
    """The sized schematic at tt/27 C, and a copy whose vin carries the V-to-I's input capacitance once more (the
    Elmore constant about twice as large), each in its own process, at once."""
    from concurrent.futures import ThreadPoolExecutor
    root = tmp_path_factory.mktemp("settling")
    text = get("string").schematic(SIZED)
    clean = root / "clean.spice"
    clean.write_text(text)
    cell = SIZED["cell"]
    c_extra = (SIZED["vtoi"]["predicted"]["input_capacitance"] + sizing.VIN_DECOUPLING_F) * 1.25
    slow = root / "slow.spice"
    slow.write_text(text.replace(f".ends {cell}", f"Cslow vin vss {c_extra:.4e}\n.ends {cell}"))
    assert slow.read_text().count("Cslow") == 1
    points = {"tt": [27.0]}
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {name: pool.submit(settling.run, SIZED, path, "schematic", points, root / name)
                for name, path in (("clean", clean), ("slow", slow))}
        return {name: job.result()["tt"]["27"] for name, job in jobs.items()}


@pytest.mark.tools
def test_the_schematic_settles_inside_the_budget_and_agrees_with_the_hand(on_schematic):
    fig = on_schematic["clean"]
    assert fig_misses(fig, SIZED["predicted"]["full_scale"]["nominal"]) == []
    for name, t in fig["transitions"].items():
        assert 0 < t["iout_s"] <= settling.BUDGET_S and 0 < t["vin_s"] <= settling.BUDGET_S, name
    # the string's RC sets vin's 0 -> 31; the V-to-I follows it; the major carry moves one LSB
    top = fig["transitions"]["0->31"]
    assert top["vin_half_s"] < top["vin_s"] < top["iout_s"]
    assert fig["transitions"]["15->16"]["iout_s"] < 0.5 * top["iout_s"]
    assert 0.6 <= fig["hand"]["tau_ratio"] <= 0.85
    assert 0.7 <= fig["hand"]["settling_ratio"]["vin"] <= 1.0
    assert fig["full_scale_a"] == pytest.approx(40e-6, rel=0.02)


@pytest.mark.tools
def test_twice_the_input_capacitance_is_caught_by_the_hand_estimate(on_schematic):
    """1.25 x the hand's capacitance at vin (the V-to-I's input and the vin capacitor) added: vin's RC phase slows
    by more than 2x and the hand's time-constant window misses it; with the capacitor in the design the string's RC
    now shows in the settling too, whose windows may miss beside it, each against the hand."""
    clean, slow = on_schematic["clean"], on_schematic["slow"]
    ratio = slow["hand"]["vin_tau_s"] / clean["hand"]["vin_tau_s"]
    assert 1.8 <= ratio <= 3.5
    got = fig_misses(slow, SIZED["predicted"]["full_scale"]["nominal"])
    assert any("vin's time constant" in g and "hand Elmore constant" in g for g in got), got
    assert all("hand" in g for g in got), got
