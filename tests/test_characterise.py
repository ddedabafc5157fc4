"""patap.characterise: the fits and pure functions on hand-made cases, the committed measured.json's coverage, and
one short ngspice re-measurement (one cs geometry and one resistor length at tt/27 C, fresh seed) that the
committed numbers must agree with within the sampling error of both.

Tolerance of the re-measurement: a sample sigma of n normal copies has a relative standard error 1/sqrt(2(n-1))
(3.5 % at 400, 2.2 % at 1000); two independent estimates must agree within 4 combined standard errors (about 20 %
for 400 vs 400 copies; a false alarm once in 16000 runs). A factor of 2 is 100 %, and a geometry of 1.5x the area
moves sigma by 22 %: both fail.
"""
import json
import math

import numpy as np
import pytest

import patap.characterise as ch
from patap.characterise import __main__ as cli, benches, fits
from patap.errors import PatapError
from patap.simulate import ngspice

N_SIGMA = 4.0
TEST_SEED = 101          # not the committed run's seed: an independent sample
TEST_COPIES = 400
CS_GEOMETRY = (0.55, 2.64)   # the earlier 5-bit unit, the FLOW-NOTES reference
RES_LENGTH_UM = 10.0
WORKERS = 3


def se_rel(n: int) -> float:
    return 1.0 / math.sqrt(2 * (n - 1))


# ---- fits on exact synthetic data ------------------------------------------------------------------------------
def test_single_pelgrom_fit_recovers_its_constant():
    w = np.array([1.0, 2.0, 4.0])
    length = np.array([1.0, 4.0, 2.0])
    f = fits.pelgrom_single(w, length, 0.05 / np.sqrt(w * length))
    assert f["a_i_pct_um"] == pytest.approx(5.0)
    assert f["max_abs_residual"] < 1e-12 and f["holds"]


def test_edge_fit_recovers_area_width_and_length_terms():
    w = np.array([0.5, 1.0, 4.0, 8.0, 2.0, 1.0])
    length = np.array([4.0, 1.0, 1.0, 2.0, 10.0, 8.0])
    a, b, c = 0.03, 0.02, 0.04
    s = np.sqrt(a * a / (w * length) + b * b / (w ** 2 * length) + c * c / (w * length ** 2))
    f = fits.pelgrom_edges(w, length, s)
    assert (f["a_pct_um"], f["b_pct_um1p5"], f["c_pct_um1p5"]) == pytest.approx((3.0, 2.0, 4.0), rel=1e-6)
    assert fits.pelgrom_edges_sigma_rel(f, 2.0, 3.0) == pytest.approx(
        math.sqrt(a * a / 6 + b * b / 12 + c * c / 18), rel=1e-6)
    # the single constant cannot describe these points
    assert not fits.pelgrom_single(w, length, s)["holds"]


def test_two_term_fit_is_refused_when_the_cascode_is_a_fixed_fraction():
    w = np.array([1.0, 2.0, 4.0])
    lt = np.array([1.0, 2.0, 4.0])
    f = fits.two_term_cs_cas(w, 0.75 * lt, 0.25 * lt, 0.05 / np.sqrt(w * lt))
    assert f["identifiable"] is False and "0.25" in f["why"]
    # with the split varied, a and b come back
    l_cs = np.array([0.75, 1.0, 3.0, 2.0])
    l_cas = np.array([0.25, 1.0, 0.5, 2.0])
    w4 = np.array([1.0, 2.0, 4.0, 1.0])
    s = np.sqrt(0.02 ** 2 / (w4 * l_cs) + 0.04 ** 2 / (w4 * l_cas))
    g = fits.two_term_cs_cas(w4, l_cs, l_cas, s)
    assert g["identifiable"] and (g["a_pct_um"], g["b_pct_um"]) == pytest.approx((2.0, 4.0), rel=1e-6)


def test_resistor_line_temperature_and_sigma_fits():
    length = np.array([2.5, 5.0, 10.0, 20.0, 40.0])
    line = fits.resistance_line(length, 900 + 1000 * length)
    assert (line["r_head_ohm"], line["r_per_um_ohm"]) == pytest.approx((900, 1000))
    temps = np.array([-40.0, 0.0, 27.0, 60.0, 125.0])
    t = fits.temperature_quadratic(temps, 1000 * (1 + 5e-4 * (temps - 27) + 1e-6 * (temps - 27) ** 2))
    assert (t["x_t0"], t["tc1_per_k"], t["tc2_per_k2"]) == pytest.approx((1000, 5e-4, 1e-6))
    assert fits.temperature_quadratic_value(t, 127.0) == pytest.approx(1000 * (1 + 0.05 + 0.01))
    sig = np.sqrt(30.0 ** 2 * length + 80.0 ** 2)
    h = fits.res_sigma_head(length, sig, 900 + 1000 * length)
    assert (h["alpha_ohm_per_sqrt_um"], h["beta_ohm"]) == pytest.approx((30.0, 80.0))
    assert h["sigma_rel_at_l"]["10"] == pytest.approx(math.sqrt(9000 + 6400) / 10900)


# ---- pure functions on a hand-made measured.json ---------------------------------------------------------------
def edges(a, b=0.0, c=0.0):
    return {"edges": {"a_pct_um": a, "b_pct_um1p5": b, "c_pct_um1p5": c}, "single": {"a_i_pct_um": a}}


def temp_fit(x27, tc1=0.0):
    return {"t0_c": 27.0, "x_t0": x27, "tc1_per_k": tc1, "tc2_per_k2": 0.0}


HAND = {
    "pvt_points": [{"name": "tt/27"}, {"name": "ss/-40"}],
    "cs_unit": {
        "geometries": [{"w_um": 0.5, "l_total_um": 1.0}, {"w_um": 8.0, "l_total_um": 10.0}],
        "fits": {"tt/27": edges(3.0), "ss/-40": edges(3.0, 4.0)},
    },
    "res_high_po_0p35": {
        "points": [{"l_um": 2.5, "temp_c": -40.0}, {"l_um": 40.0, "temp_c": 125.0}],
        "fits": {"per_point": {"tt/27": {"line": {"r_head_ohm": 1000.0, "r_per_um_ohm": 1000.0},
                                         "sigma_head": {"alpha_ohm_per_sqrt_um": 30.0, "beta_ohm": 80.0}},
                               "ss/-40": {"line": {"r_head_ohm": 1000.0, "r_per_um_ohm": 1000.0},
                                          "sigma_head": {"alpha_ohm_per_sqrt_um": 60.0, "beta_ohm": 80.0}}},
                 "temperature": {"tt": {"r_head_ohm": temp_fit(1000.0), "r_per_um_ohm": temp_fit(1000.0, 1e-3)}}},
    },
    "pair_a_vt": {"points": [{"device": "nfet_01v8", "w_um": 1.0, "l_um": 1.0, "a_vt_pair_mv_um": 6.0},
                             {"device": "nfet_01v8", "w_um": 4.0, "l_um": 4.0, "a_vt_pair_mv_um": 5.0},
                             {"device": "nfet_01v8", "w_um": 2.0, "l_um": 2.0, "a_vt_pair_mv_um": 5.5}]},
    "tap_input": {"points": [{"device": "pfet_01v8_lvt", "corner": "tt", "temp_c": 27.0, "v_node_v": 1.2},
                             {"device": "pfet_01v8_lvt", "corner": "ss", "temp_c": -40.0, "v_node_v": 0.84},
                             {"device": "pfet_01v8", "corner": "ss", "temp_c": -40.0, "v_node_v": 0.38}]},
}


def test_cs_unit_sigma_rel_on_hand_cases():
    assert ch.cs_unit_sigma_rel(2.0, 2.0, "tt/27", data=HAND) == pytest.approx(0.03 / 2)
    # ss/-40 adds the narrow-width term b^2/(W^2 L): at 1/1, sqrt(3^2 + 4^2) % = 5 %
    assert ch.cs_unit_sigma_rel(1.0, 1.0, "ss/-40", data=HAND) == pytest.approx(0.05)
    assert ch.cs_unit_sigma_rel(1.0, 1.0, data=HAND) == pytest.approx(0.05)        # None: the worst point
    assert ch.cs_unit_a_i_pct_um("tt/27", data=HAND) == 3.0
    with pytest.raises(PatapError, match="outside the measured range"):
        ch.cs_unit_sigma_rel(0.42, 2.0, data=HAND)
    with pytest.raises(PatapError, match="outside the measured range"):
        ch.cs_unit_sigma_rel(2.0, 12.0, data=HAND)
    with pytest.raises(PatapError, match="no PVT point 'tt/26'"):
        ch.cs_unit_sigma_rel(2.0, 2.0, "tt/26", data=HAND)
    # the cs device 7.5 um long and 7.5 um wide sits in the kit's larger-vth0-mismatch bin
    with pytest.raises(PatapError, match="twice the vth0 mismatch"):
        ch.cs_unit_sigma_rel(7.5, 10.0, data=HAND)


def test_resistor_functions_on_hand_cases():
    assert ch.res_ohm(10.0, data=HAND) == pytest.approx(11000.0)
    assert ch.res_ohm(10.0, temp_c=77.0, data=HAND) == pytest.approx(1000 + 10000 * 1.05)
    assert ch.res_sigma_rel(10.0, "tt/27", data=HAND) == pytest.approx(math.sqrt(900 * 10 + 6400) / 11000)
    assert ch.res_sigma_rel(10.0, data=HAND) == pytest.approx(math.sqrt(3600 * 10 + 6400) / 11000)
    with pytest.raises(PatapError, match="outside the measured range"):
        ch.res_ohm(1.0, data=HAND)
    with pytest.raises(PatapError, match="outside the measured range"):
        ch.res_ohm(10.0, temp_c=150.0, data=HAND)
    with pytest.raises(PatapError, match="corner 'xx'"):
        ch.res_ohm(10.0, corner="xx", data=HAND)


def test_pair_and_tap_functions_on_hand_cases():
    assert ch.pair_a_vt_mv_um("nfet_01v8", 2.0, 2.0, data=HAND) == pytest.approx(5.5)
    # 8 um2 is halfway in log(W L) between the 4 um2 (5.5) and 16 um2 (5.0) points
    assert ch.pair_a_vt_mv_um("nfet_01v8", 2.0, 4.0, data=HAND) == pytest.approx(5.25)
    with pytest.raises(PatapError, match="not measured"):
        ch.pair_a_vt_mv_um("pfet_01v8", 1.0, 1.0, data=HAND)
    with pytest.raises(PatapError, match="outside the measured range"):
        ch.pair_a_vt_mv_um("nfet_01v8", 8.0, 8.0, data=HAND)
    assert ch.tap_input_v(data=HAND) == 0.84
    assert ch.tap_input_v("tt/27", data=HAND) == 1.2
    assert ch.tap_input_v(device="pfet_01v8", data=HAND) == 0.38
    with pytest.raises(PatapError, match="no PVT point"):
        ch.tap_input_v("ff/125", data=HAND)


# ---- decks and command line (no ngspice) -----------------------------------------------------------------------
def test_cs_deck_draws_the_unit_as_specified():
    g = benches.cs_geometry(*CS_GEOMETRY)
    assert (g["l_cs_um"], g["l_cas_um"]) == (1.98, 0.66)
    assert g["i_ref_a"] == pytest.approx(0.5 * 200e-6 * (0.55 / 2.64) * 0.25 ** 2)
    deck = benches.cs_deck("ss", [g], 5, [-40])
    assert "sky130.lib.spice ss_mm" in deck and "Vdd vdd 0 1.62" in deck and "Vout out 0 0.81" in deck
    assert deck.count("sky130_fd_pr__nfet_01v8 w=0.55 l=1.98") == 5 + 1          # copies + the diode reference
    assert deck.count("sky130_fd_pr__nfet_01v8 w=0.55 l=0.66") == 5 + 1
    assert deck.count("g0x0 0 sky130_fd_pr__nfet_01v8 w=0.55 l=0.15") == 1        # switch, gate at vdd
    assert "Xg0c0_sw g0o0 vdd g0x0" in deck
    assert "reset" not in deck and "mc_source" not in deck     # both would redraw and put the temperature to 27 C
    with pytest.raises(PatapError, match="^unknown corner 'xx': the spec table has tt, ss, ff$"):
        benches.cs_deck("xx", [g], 5, [27])


def test_short_run_refuses_to_overwrite_the_committed_file(capsys):
    assert cli.main(["--short", "--out", str(ch.MEASURED)]) == 2
    assert "--overwrite-committed" in capsys.readouterr().err


def test_another_kit_is_refused_before_anything_is_made(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK", "nokit")
    assert cli.main(["--short", "--run-dir", str(tmp_path / "runs"), "--out", str(tmp_path / "m.json")]) == 2
    err = capsys.readouterr().err
    assert err.startswith("patap characterise: nokit: ") and err.count("\n") == 1
    assert list(tmp_path.iterdir()) == []


# ---- the committed measured.json -------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def committed():
    with open(ch.MEASURED) as handle:
        return json.load(handle)


def test_committed_file_is_a_full_run_over_the_asked_ranges(committed):
    assert committed["mode"] == "full" and committed["ngspice"].startswith("ngspice-")
    assert len(committed["pvt_points"]) == 9
    cs = committed["cs_unit"]
    assert cs["conditions"]["n_copies"] >= 400
    shapes = {(g["w_um"], g["l_total_um"]) for g in cs["geometries"]}
    assert {(2.14, 1.0), (0.55, 2.64)} <= shapes and len(shapes) >= 5
    assert min(lt for _, lt in shapes) <= 1.0 and max(lt for _, lt in shapes) >= 10.0
    areas = [w * lt for w, lt in shapes]
    assert min(areas) <= 2.0 and max(areas) >= 30.0
    assert set(cs["fits"]) == {p["name"] for p in committed["pvt_points"]}
    assert {p["l_um"] for p in committed["res_high_po_0p35"]["points"]} == {2.5, 5.0, 10.0, 20.0, 40.0}
    assert {(p["device"], p["w_um"]) for p in committed["pair_a_vt"]["points"]} == {
        (d, s) for d in ("nfet_01v8", "pfet_01v8") for s in (1.0, 2.0, 4.0)}
    assert len(committed["tap_input"]["points"]) == 2 * 9


def test_committed_fits_hold_and_describe_their_own_points(committed):
    for name, f in committed["cs_unit"]["fits"].items():
        assert f["edges"]["holds"], name
        for p in (q for q in committed["cs_unit"]["points"] if f"{q['corner']}/{q['temp_c']:g}" == name):
            model = ch.cs_unit_sigma_rel(p["w_um"], p["l_total_um"], name)
            assert p["sigma_rel"] == pytest.approx(model, rel=f["edges"]["max_abs_residual"] + 1e-9), name
    for name, f in committed["res_high_po_0p35"]["fits"]["per_point"].items():
        assert f["sigma_head"]["holds"] and f["line"]["max_abs_residual"] < 1e-3, name
        corner, temp = name.split("/")
        for p in (q for q in committed["res_high_po_0p35"]["points"]
                  if q["corner"] == corner and q["temp_c"] == float(temp)):
            assert ch.res_ohm(p["l_um"], float(temp), corner) == pytest.approx(p["r_mean_ohm"], rel=1e-3)


# ---- one short ngspice re-measurement --------------------------------------------------------------------------
@pytest.fixture(scope="module")
def remeasured(tmp_path_factory):
    """One cs geometry (400 copies) and one resistor length (400 copies) at tt/27 C, seed TEST_SEED: 2 processes."""
    root = tmp_path_factory.mktemp("characterise")
    geometry = benches.cs_geometry(*CS_GEOMETRY)
    runs = [ngspice.Run("cs", root / "cs", benches.cs_deck("tt", [geometry], TEST_COPIES, [27]),
                        results=(benches.RESULTS, benches.BIAS_RESULTS), seed=TEST_SEED),
            ngspice.Run("res", root / "res", benches.res_deck("tt", [RES_LENGTH_UM], TEST_COPIES, [27]),
                        results=(benches.RESULTS,), seed=TEST_SEED)]
    done = ngspice.run_many(runs, workers=WORKERS)
    return {"cs": benches.parse_cs(done["cs"], "tt", [geometry], TEST_COPIES, [27], TEST_SEED)[0],
            "res": benches.parse_res(done["res"], "tt", [RES_LENGTH_UM], TEST_COPIES, [27])[0]}


def committed_point(committed, section: str, **match) -> dict:
    found = [p for p in committed[section]["points"] if all(p[k] == v for k, v in match.items())]
    assert len(found) == 1, match
    return found[0]


@pytest.mark.tools
def test_cs_unit_sigma_agrees_with_the_committed_run(remeasured, committed):
    fresh = remeasured["cs"]
    kept = committed_point(committed, "cs_unit", corner="tt", temp_c=27.0, w_um=CS_GEOMETRY[0],
                           l_total_um=CS_GEOMETRY[1])
    tolerance = N_SIGMA * math.hypot(se_rel(fresh["n"]), se_rel(kept["n"]))
    assert fresh["sigma_rel"] == pytest.approx(kept["sigma_rel"], rel=tolerance)
    fit = committed["cs_unit"]["fits"]["tt/27"]["edges"]
    assert fresh["sigma_rel"] == pytest.approx(ch.cs_unit_sigma_rel(*CS_GEOMETRY, "tt/27"),
                                               rel=N_SIGMA * se_rel(fresh["n"]) + fit["max_abs_residual"])
    # the mean follows the diode reference, whose own draw moves every copy: 4 sigma of one unit
    assert fresh["mean_over_iref"] == pytest.approx(1.0, abs=N_SIGMA * kept["sigma_rel"])
    assert kept["mean_over_iref"] == pytest.approx(1.0, abs=N_SIGMA * kept["sigma_rel"])


@pytest.mark.tools
def test_resistor_agrees_with_the_committed_run(remeasured, committed):
    fresh = remeasured["res"]
    kept = committed_point(committed, "res_high_po_0p35", corner="tt", temp_c=27.0, l_um=RES_LENGTH_UM)
    tolerance = N_SIGMA * math.hypot(se_rel(fresh["n"]), se_rel(kept["n"]))
    assert fresh["sigma_rel"] == pytest.approx(kept["sigma_rel"], rel=tolerance)
    # the mean's own sampling error is sigma/sqrt(n): 4 of them, both runs
    mean_tolerance = N_SIGMA * kept["sigma_rel"] * math.hypot(1 / math.sqrt(fresh["n"]), 1 / math.sqrt(kept["n"]))
    assert fresh["r_mean_ohm"] == pytest.approx(kept["r_mean_ohm"], rel=mean_tolerance)
    assert fresh["r_mean_ohm"] == pytest.approx(ch.res_ohm(RES_LENGTH_UM), rel=mean_tolerance + 1e-3)
    assert fresh["sigma_rel"] == pytest.approx(ch.res_sigma_rel(RES_LENGTH_UM, "tt/27"),
                                               rel=N_SIGMA * se_rel(fresh["n"]) + 0.1)
