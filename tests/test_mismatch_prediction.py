"""The Monte-Carlo-free prediction of a DAC's DNL and INL sigma (patap.simulate.mismatch): the first-order sum
against a numpy Monte Carlo of the same linear model, the mismatch elements of a small netlist with their ngspice
paths, the parsers on damaged files, the 15 % agreement with the Monte Carlo at its edges, and (marker tools) the
prediction on a tiny DAC of tests/cases against the kit's own Monte Carlo of it."""
from pathlib import Path

import numpy as np
import pytest

from patap import spec
from patap.errors import PatapError
from patap.figures import sensitivity as sens
from patap.figures.linearity import dnl, inl
from patap.simulate import dac_signoff, mismatch

CASES = Path(__file__).parent / "cases"
TINY = CASES / "mismatch_tiny_dac.spice"
CODES = 32


# ---- the first-order sum (figures.sensitivity.propagate_curves) -------------------------------------------------
def linear_dac(elements: int = 12, seed: int = 5):
    """An ideal 5-bit line of 1 uA steps and `elements` independent elements, each moving every code's current by
    its own column of A per sigma (sizes a few % of an LSB, as a DAC's mismatch is)."""
    rng = np.random.default_rng(seed)
    base = 1e-6 * np.arange(CODES) + 5e-8
    a = 3e-8 * rng.standard_normal((CODES, elements)) * (np.arange(CODES)[:, None] / CODES + 0.2)
    return base, a


def test_propagate_curves_of_a_linear_model_matches_a_numpy_monte_carlo_of_it():
    """Each element's curve at +1 sigma of a linear model gives DNL, INL and full-scale sigmas that 20000 numpy
    draws of the same model reproduce within 3 % (the sample sigma scatters 0.5 %); a factor of 2 fails."""
    base, a = linear_dac()
    got = sens.propagate_curves(base, {f"e{j}": base + a[:, j] for j in range(a.shape[1])})
    rng = np.random.default_rng(11)
    draws = base[None, :] + rng.standard_normal((20000, a.shape[1])) @ a.T
    d = np.array([dnl(row) for row in draws])
    n = np.array([inl(row) for row in draws])
    assert got["dnl"] == pytest.approx(np.std(d, axis=0, ddof=1), rel=0.03)
    assert got["inl"][1:-1] == pytest.approx(np.std(n, axis=0, ddof=1)[1:-1], rel=0.03)
    assert got["inl"][0] == 0 and got["inl"][-1] == 0          # end-point INL: zero at both ends, always
    fs = np.std(draws[:, -1], ddof=1) / base[-1]
    assert got["full_scale_rel"] == pytest.approx(fs, rel=0.03)
    # each element's share adds up in quadrature to the total
    total = np.sqrt(sum(np.square(s["dnl"]) for s in got["by_parameter"].values()))
    assert total == pytest.approx(got["dnl"], rel=1e-12)


def test_one_element_moving_one_code_gives_its_dnl_by_hand():
    """An element whose +1 sigma moves code 16 alone up by 0.1 uA on a line of 1 uA steps: DNL sigma 0.1 at
    15->16 and 0.1 at 16->17 (the end points, so the LSB, unmoved), INL sigma 0.1 at code 16, 0 elsewhere."""
    base = 1e-6 * np.arange(CODES)
    up = base.copy()
    up[16] += 1e-7
    got = sens.propagate_curves(base, {"e": up})
    assert got["dnl"][15] == pytest.approx(0.1) and got["dnl"][16] == pytest.approx(0.1)
    assert np.delete(got["dnl"], [15, 16]) == pytest.approx(0.0, abs=1e-12)
    assert got["inl"][16] == pytest.approx(0.1) and np.delete(got["inl"], 16) == pytest.approx(0.0, abs=1e-12)
    assert got["full_scale_rel"] == 0


def test_propagate_curves_refuses_a_curve_of_another_length():
    base, a = linear_dac(elements=1)
    with pytest.raises(PatapError, match="element e"):
        sens.propagate_curves(base, {"e": base[:-1]})


# ---- the elements of a netlist ----------------------------------------------------------------------------------
def test_the_elements_of_a_small_netlist_and_their_ngspice_paths():
    """tiny_dac: every kit instance flattened through two levels of own subcircuits; a MOS is one element (its
    delvto), a res_high_po_0p35 two (head and body); the dummy, every terminal on vss, is inert."""
    found, inert = mismatch.elements(TINY.read_text(), "tiny_dac")
    names = [e.name for e in found]
    unit = ["xm:vth", "xr:head", "xr:body", "xsp:vth", "xsn:vth"]
    assert names == (["xdio:vth", "xrd:head", "xrd:body"] + [f"xu0.{u}" for u in unit]
                     + [f"{x}.{y}.{u}" for x in ("xu1", "xu2a", "xu2b") for y in ("xa", "xb") for u in unit])
    assert inert == ["xdum"]
    by_name = {e.name: e for e in found}
    assert by_name["xu1.xb.xm:vth"].vector == "@m.{dac}.xu1.xb.xm.msky130_fd_pr__nfet_01v8[delvto]"
    assert by_name["xrd:body"].vector == "@r.{dac}.xrd.x0.rbody[resistance]"
    assert by_name["xu0.xr:head"].vector == "@r.{dac}.xu0.xr.x0.rhead[resistance]"
    assert by_name["xrd:head"].device == "sky130_fd_pr__res_high_po_0p35"


@pytest.mark.parametrize("edit, words", [
    (("sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends tiny_dac", "sky130_fd_pr__nfet_01v8 w=1 l=1\n"
      "Xcap iref vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2\n.ends tiny_dac"), "cap_mim_m3_1 is not in patap's table"),
    (("Xu0 vss iref iout ioutn d0 db0 tiny_unit", "Xu0 vss iref iout ioutn d0 db0 no_such_cell"), "no_such_cell"),
    (("Xu0 vss iref iout ioutn d0 db0 tiny_unit", "Xu0 vss iref iout ioutn d0 tiny_unit"), "5 nets on tiny_unit"),
])
def test_an_element_that_cannot_be_placed_is_an_error_never_left_out(edit, words):
    text = TINY.read_text()
    assert edit[0] in text
    with pytest.raises(PatapError, match=words):
        mismatch.elements(text.replace(edit[0], edit[1], 1), "tiny_dac")


def test_a_cell_the_netlist_lacks_is_an_error():
    with pytest.raises(PatapError, match="no `.subckt other`"):
        mismatch.elements(TINY.read_text(), "other")


# ---- the parsers on damaged files -------------------------------------------------------------------------------
def values_text(count: int) -> str:
    return "".join(f"yes element_index nominal up\n1 {k} {1000.0 + k} {1010.0 + k}\n" for k in range(count))


HEADER = "v-sweep temp_c temp_circuit element code iout"      # wrdata puts a DC sweep's scale first


def sweeps_text(count: int, temps=(27,), codes: int = 4, skip=None, circuit_temp=None, group=False) -> str:
    lines = []
    for t in temps:
        for e in list(range(-1, count)) + ([-2, -3] if group else []):
            lines.append(HEADER)
            for c in range(codes):
                if skip == (t, e, c):
                    continue
                tc = t if circuit_temp is None else circuit_temp
                lines.append(f"{c} {t} {tc} {e} {c} {1e-6 * c + 1e-9 * (e + 1)}")
    return "\n".join(lines) + "\n"


def test_the_parsers_read_a_whole_file(tmp_path):
    (tmp_path / "v.txt").write_text(values_text(3))
    nominal, up = mismatch.parse_values(tmp_path / "v.txt", 3)
    assert list(up - nominal) == [10.0, 10.0, 10.0]
    (tmp_path / "s.txt").write_text(sweeps_text(2, temps=(27, 125)))
    got = mismatch.parse_sweeps(tmp_path / "s.txt", [0, 1], [27, 125], 2)
    assert got["125"]["up"][1][3] == pytest.approx(3e-6 + 2e-9)
    assert got["27"]["nominal"][3] == pytest.approx(3e-6)
    assert got["27"]["group"] is None
    (tmp_path / "g.txt").write_text(sweeps_text(2, temps=(27,), group=True))
    got = mismatch.parse_sweeps(tmp_path / "g.txt", [0, 1], [27], 2, group=True)
    assert got["27"]["group"][1][2] == pytest.approx(2e-6 - 2e-9)
    with pytest.raises(PatapError, match="missing"):       # the group's two sweeps asked for, not there
        mismatch.parse_sweeps(tmp_path / "s.txt", [0, 1], [27, 125], 2, group=True)


@pytest.mark.parametrize("damage", ["short", "garbled", "missing", "empty", "repeated", "unknown"])
def test_a_damaged_values_file_fails(tmp_path, damage):
    path = tmp_path / "v.txt"
    text = values_text(3)
    if damage == "short":
        text = values_text(2)
    elif damage == "garbled":
        text = text.replace("1011.0", "10x1.0")
    elif damage == "empty":
        text = ""
    elif damage == "repeated":
        text = text + "yes element_index nominal up\n1 1 5 6\n"
    elif damage == "unknown":
        text = text + "yes element_index nominal up\n1 7 5 6\n"
    if damage != "missing":
        path.write_text(text)
    with pytest.raises(PatapError):
        mismatch.parse_values(path, 3)


@pytest.mark.parametrize("damage", ["short", "garbled", "missing", "cut", "temperature", "unknown", "repeated"])
def test_a_damaged_sweeps_file_fails(tmp_path, damage):
    path = tmp_path / "s.txt"
    text = sweeps_text(2, temps=(27, 125))
    if damage == "short":
        text = sweeps_text(2, temps=(27, 125), skip=(125, 1, 2))
    elif damage == "garbled":
        assert "\n2 125 125 1 2 " in text
        text = text.replace("\n2 125 125 1 2 ", "\n2 125 125 1 2x ", 1)
    elif damage == "cut":
        text = text[: len(text) // 2].rsplit("\n", 1)[0] + f"\n{HEADER}\n"
    elif damage == "temperature":
        text = sweeps_text(2, temps=(125,), circuit_temp=27)
    elif damage == "unknown":
        text = text + f"{HEADER}\n0 27 27 2 0 0\n"
    elif damage == "repeated":
        text = text + f"{HEADER}\n0 27 27 1 0 0\n"
    if damage != "missing":
        path.write_text(text)
    with pytest.raises(PatapError):
        mismatch.parse_sweeps(path, [0, 1], [27, 125] if damage != "temperature" else [125], 2)


# ---- the quiet group (Block.quiet_mismatch) ------------------------------------------------------------------------
def quiet_sweeps(group_effect: float) -> tuple[dict, list, list]:
    """Four elements on a 32-code line: two swept alone (each moving code 16 by 0.1 LSB and code 8 by 0.05), two
    in the quiet group, whose two sweeps move code 16 by `group_effect` LSB (all up) and half that (in turn)."""
    base = 1e-6 * np.arange(CODES)
    ups = []
    for _ in range(2):
        up = base.copy()
        up[16] += 1e-7
        up[8] += 5e-8
        ups.append(up)
    all_up, turn = base.copy(), base.copy()
    all_up[16] += 1e-6 * group_effect
    turn[16] += 0.5e-6 * group_effect
    found = [mismatch.Element(f"x{k}:vth", "sky130_fd_pr__nfet_01v8", f"@m.{{dac}}.x{k}") for k in range(4)]
    sweeps = {"nominal": base, "up": {0: ups[0], 1: ups[1]}, "group": (all_up, turn)}
    return sweeps, found, [False, False, True, True]


def test_a_quiet_group_enters_the_sum_as_its_larger_sweep():
    sweeps, found, quiet = quiet_sweeps(0.01)
    fig = mismatch.point_figures(sweeps, found, np.full(4, 1e-3), 5, quiet)
    assert fig["sigma"]["dnl"][15] == pytest.approx(np.sqrt(2 * 0.1 ** 2 + 0.01 ** 2))
    assert fig["quiet"] == {"elements": 2, "sigma_dnl_max_lsb": pytest.approx(0.01),
                            "full_scale_sigma_rel": 0.0}
    assert [s["element"] for s in fig["shares"]["15->16"]] == ["x1:vth", "x0:vth", mismatch.QUIET]


@pytest.mark.parametrize("effect, fails", [(0.0141, False), (0.0143, True)])
def test_a_quiet_group_that_moves_a_figure_fails(effect, fails):
    """At DNL 15->16 (and 16->17, and INL at code 16) the swept elements give 0.1 x sqrt(2) LSB: the group may hold
    1 % of the variance, a change of 0.01421 LSB; its larger sweep moves code 16 by `effect` LSB, just inside and
    just past."""
    sweeps, found, quiet = quiet_sweeps(effect)
    limit = np.sqrt(mismatch.QUIET_SHARE_MAX / (1 - mismatch.QUIET_SHARE_MAX)) * 0.1 * np.sqrt(2)
    assert (effect > limit) == fails
    if fails:
        with pytest.raises(PatapError, match="not quiet"):
            mismatch.point_figures(sweeps, found, np.full(4, 1e-3), 5, quiet)
    else:
        mismatch.point_figures(sweeps, found, np.full(4, 1e-3), 5, quiet)


def test_a_quiet_prefix_that_names_no_element_is_an_error():
    found, _ = mismatch.elements(TINY.read_text(), "tiny_dac")
    assert sum(mismatch.quiet_mask(found, ("xu1.xa.xs",))) == 2
    with pytest.raises(PatapError, match="xtree"):
        mismatch.quiet_mask(found, ("xu1.xa.xs", "xtree"))


# ---- the 15 % agreement with the Monte Carlo ----------------------------------------------------------------------
LIMIT = dac_signoff.PREDICTION_AGREEMENT_REL
KEY = dac_signoff.PREDICTION
EPS = 1e-6
FULL = spec.monte_carlo()["sigma_per_point_min_count"]


def prediction_point(s78: float, s1516: float) -> dict:
    return {"sigma": {"carries": {"1->2": 0.01, "3->4": 0.02, "7->8": s78, "15->16": s1516},
                      "full_scale_rel": 0.015}}


def mc_point(s78: float, s1516: float, count: int = FULL) -> dict:
    return {"count": count, "sigma_dnl_carries_lsb": {"1->2": 0.01, "3->4": 0.02, "7->8": s78, "15->16": s1516},
            "full_scale_sigma_rel": 0.014}


def signoff_result(ratios: dict, count: int = FULL) -> dict:
    """A sign-off result whose schematic Monte Carlo holds at each point {point: (ratio 7->8, ratio 15->16)} the
    comparison of a prediction with it (sigma 0.05 and 0.07 LSB in the Monte Carlo)."""
    points = {}
    for point, (r78, r1516) in ratios.items():
        mc = mc_point(0.05, 0.07, count)
        points[point] = {"vdd2": mc, KEY: mismatch.compare_with_mc(
            prediction_point(0.05 * r78, 0.07 * r1516), mc, 5)}
    return {"mc": {"schematic": {"count": count, "points": points}}}


@pytest.mark.parametrize("ratio, fails", [(1 + LIMIT + EPS, True), (1 - LIMIT - EPS, True),
                                          (1 + LIMIT - EPS, False), (1 - LIMIT + EPS, False)])
@pytest.mark.parametrize("carry", ["7->8", "15->16"])
def test_the_prediction_must_agree_within_15_percent_at_each_major_carry(ratio, fails, carry):
    ratios = (ratio, 1.0) if carry == "7->8" else (1.0, ratio)
    misses = dac_signoff.prediction_disagreements(signoff_result({"tt/27": ratios}))
    assert bool(misses) == fails
    if fails:
        assert len(misses) == 1 and carry in misses[0] and "tt/27" in misses[0]


def test_one_point_alone_fails_the_check():
    ratios = {f"{c}/{t}": (1.0, 1.0) for c in ("tt", "ss", "ff") for t in (-40, 27, 125)}
    ratios["ss/125"] = (1.0, 1.2)
    misses = dac_signoff.prediction_disagreements(signoff_result(ratios))
    assert len(misses) == 1 and "ss/125" in misses[0] and "15->16" in misses[0]


def test_one_carry_alone_fails_the_check():
    misses = dac_signoff.prediction_disagreements(signoff_result({"tt/27": (0.8, 1.0), "ff/-40": (1.0, 1.0)}))
    assert len(misses) == 1 and "7->8" in misses[0] and "tt/27" in misses[0]


def test_a_short_monte_carlo_is_recorded_but_not_judged():
    """Below the spec's sigma_per_point_min_count samples a point's sigma scatters too much to hold a prediction to
    15 %: the comparison is kept, no miss."""
    assert dac_signoff.prediction_disagreements(signoff_result({"tt/27": (2.0, 0.5)}, count=8)) == []
    assert dac_signoff.prediction_disagreements(signoff_result({"tt/27": (2.0, 0.5)}, count=FULL)) != []


def test_a_judged_point_without_its_prediction_or_with_no_monte_carlo_sigma_fails():
    result = signoff_result({"tt/27": (1.0, 1.0), "ss/27": (1.0, 1.0)})
    del result["mc"]["schematic"]["points"]["ss/27"][KEY]
    misses = dac_signoff.prediction_disagreements(result)
    assert len(misses) == 1 and "ss/27" in misses[0]
    mc = mc_point(0.05, 0.0)
    nan = mismatch.compare_with_mc(prediction_point(0.05, 0.07), mc, 5)
    result = {"mc": {"schematic": {"count": FULL, "points": {"tt/27": {"vdd2": mc, KEY: nan}}}}}
    assert len(dac_signoff.prediction_disagreements(result)) == 1


@pytest.mark.parametrize("reverse", [False, True], ids=["as-given", "reversed"])
def test_the_worst_error_is_the_largest_over_points_and_carries_in_either_order(reverse):
    """Ratios 0.9 (error 0.10), 1.12 (0.12), 0.85 (0.15, the worst: below 1, so a max of ratio - 1 without abs()
    misses it) and 1.05 at points given in both orders."""
    ratios = [("tt/27", (0.9, 1.12)), ("ss/125", (0.85, 1.05)), ("ff/-40", (1.0, 1.0))]
    if reverse:
        ratios = ratios[::-1]
    comparisons = signoff_result(dict(ratios))["mc"]["schematic"]["points"]
    worst = mismatch.worst_error({p: v[KEY] for p, v in comparisons.items()})
    assert worst["point"] == "ss/125" and worst["carry"] == "7->8"
    assert worst["error_rel"] == pytest.approx(0.15)
    rms = mismatch.rms_error({p: v[KEY] for p, v in comparisons.items()})
    assert rms["7->8"] == pytest.approx(np.sqrt((0.1 ** 2 + 0.15 ** 2 + 0) / 3))


# ---- the prediction against the kit's own Monte Carlo (ngspice) --------------------------------------------------
TINY_MC_SAMPLES = 200          # a sample sigma within 5 % (1/sqrt(2n)) of the truth at 1 sigma
TINY_AGREEMENT = 0.2           # 4 sample-sigmas; a factor of 2 (a sigma counted twice, or half) fails


@pytest.mark.tools
def test_the_prediction_of_a_tiny_dac_matches_the_kits_monte_carlo_of_it(tmp_path):
    """tests/cases/mismatch_tiny_dac.spice through the product's benches: the prediction (each element moved alone
    by the sigma the kit's _mm section gives it) against 200 samples of the same section's AGAUSS draws, at -40 and
    125 C (the resistors' values move with temperature: an element altered at one temperature must keep the kit's
    temperature law): the DNL sigma at each carry (1->2, 3->4) and the full scale's within 20 %."""
    from patap.blocks import Block
    from patap.simulate import dac

    netlist = tmp_path / "tiny_dac.spice"
    netlist.write_text(TINY.read_text())
    pins = ["vss", "iref", "iout", "ioutn", "d0", "d1", "d2", "db0", "db1", "db2"]
    block = Block(name="tiny", kind="dac", what="a test's 3-bit DAC", default_bits=3, size=lambda *a: {},
                  pins=lambda s: pins, schematic=lambda s: TINY.read_text())
    sizing = {"block": "tiny", "bits": 3, "cell": "tiny_dac", "reference_current": 2e-6}
    points = {"tt": [-40.0, 125.0]}
    predicted = mismatch.predict(block, sizing, netlist, "tiny_dac", points, out_dir=tmp_path / "pred")
    mc = dac.mc_figures(block, sizing, netlist, "tiny_dac", count=TINY_MC_SAMPLES, seed=7, out_dir=tmp_path / "mc",
                        points=points, loads=("vdd2",))
    record = (tmp_path / "pred" / "mismatch_schematic.json").read_text()
    assert '"inert": [\n    "xdum"\n  ]' in record
    for temp in ("-40", "125"):
        fig = predicted["tt"][temp]
        assert fig["elements"] == 38
        sampled = mc["points"][f"tt/{temp}"]["vdd2"]
        for label, sigma in fig["sigma"]["carries"].items():
            assert sigma == pytest.approx(sampled["sigma_dnl_carries_lsb"][label], rel=TINY_AGREEMENT), (temp, label)
        assert fig["sigma"]["full_scale_rel"] == pytest.approx(sampled["full_scale_sigma_rel"], rel=TINY_AGREEMENT)
        # the shares at the top carry: the units' mirror devices and resistors, never the inert dummy
        assert all(not s["element"].startswith("xdum") for s in fig["shares"]["3->4"])
    # a block that calls its units' mirror devices quiet is wrong, and its prediction fails rather than drop them
    loud = Block(name="tiny", kind="dac", what="a test's 3-bit DAC", default_bits=3, size=lambda *a: {},
                 pins=lambda s: pins, schematic=lambda s: TINY.read_text(),
                 quiet_mismatch=lambda s: ("xu1.xa.xm", "xu1.xb.xm"))
    with pytest.raises(PatapError, match="not quiet"):
        mismatch.predict(loud, sizing, netlist, "tiny_dac", {"tt": [27.0]}, out_dir=tmp_path / "loud")


def test_the_disagreements_are_recorded_and_printed_but_do_not_fail_the_signoff_yet():
    """PREDICTION_AGREEMENT_REL is not yet a gate (a 40-sample sigma scatters +/-11 %): a point 20 % off is a
    disagreement the summary prints, and no miss."""
    result = signoff_result({"tt/27": (1.2, 1.0)})
    assert dac_signoff.prediction_disagreements(result)
    assert dac_signoff.misses(result) == []


def test_attach_prediction_puts_each_point_in_the_figures_and_its_comparison_beside_the_monte_carlo():
    """Two points predicted, the Monte Carlo at both: each point's prediction under the schematic figures, its
    comparison in the Monte Carlo's point, and over the points the worst, the rms and the pooled ratio (the rms of
    the predicted sigmas over the rms of the Monte Carlo's)."""
    mc = {"count": FULL, "points": {"tt/27": {"vdd2": mc_point(0.05, 0.07)},
                                    "ss/125": {"vdd2": mc_point(0.04, 0.06)}}}
    predicted = {"tt": {"27": prediction_point(0.055, 0.07)}, "ss": {"125": prediction_point(0.04, 0.06)}}
    figures = {"tt": {"schematic": {"27": {"full_scale_current": 4e-5}}}}
    dac_signoff.attach_prediction(figures, mc, predicted, 5)
    assert figures["tt"]["schematic"]["27"][KEY] is predicted["tt"]["27"]
    assert figures["tt"]["schematic"]["27"]["full_scale_current"] == 4e-5
    assert figures["ss"]["schematic"]["125"][KEY] is predicted["ss"]["125"]
    assert mc["points"]["tt/27"][KEY]["carries"]["7->8"]["ratio"] == pytest.approx(1.1)
    held = mc[KEY]
    assert held["worst"]["point"] == "tt/27" and held["worst"]["error_rel"] == pytest.approx(0.1)
    pooled = np.sqrt((0.055 ** 2 + 0.04 ** 2) / 2) / np.sqrt((0.05 ** 2 + 0.04 ** 2) / 2)
    assert held["pooled"]["7->8"]["ratio"] == pytest.approx(pooled)
    assert held["pooled"]["15->16"]["ratio"] == pytest.approx(1.0)
