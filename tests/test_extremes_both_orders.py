"""Every worst, least or greatest value patap judges, prints or writes, on unequal inputs given in both orders: each
test fails if a min and a max change places (or an abs() is lost, or a first/last element is read instead of the
extreme), wherever the extreme sits. Pure Python and numpy; no tool runs."""
import importlib
import math
import sys
from pathlib import Path

import numpy as np
import pytest

import patap.characterise as ch
from patap import blocks, check, spec
from patap.blocks.vtoi import bench as vtoi_bench
from patap.blocks.vtoi import signoff as vtoi_signoff
from patap.characterise import fits
from patap.figures import sensitivity
from patap.figures.linearity import linearity
from patap.figures.monte_carlo import mc_statistics
from patap.report import milestone
from patap.signoff.drc import parse_magic_drc
from patap.simulate import dac, dac_signoff
from patap.sizing import equations

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import synthetic_signoff as S  # noqa: E402

BOTH_ORDERS = pytest.mark.parametrize("reverse", [False, True], ids=["as-given", "reversed"])


def ordered(values, reverse):
    return list(reversed(values)) if reverse else list(values)


# ---- INL and DNL of one curve (figures.linearity) ------------------------------------------------------------
@pytest.mark.parametrize("dip, bump", [(2, 5), (5, 2)])
def test_inl_abs_max_is_the_largest_magnitude_when_it_is_negative(dip, bump):
    """Codes 0 and 7 on the ideal line (the end-point LSB stays 1): INL -0.3 at one code and +0.1 at another,
    the negative one first or last: |INL| max is 0.3 (a max without abs() reads 0.1, a min of abs() 0)."""
    i = np.arange(8.0)
    i[dip] -= 0.3
    i[bump] += 0.1
    lin = linearity(i)
    assert lin["inl_abs_max"] == pytest.approx(0.3)
    assert min(lin["inl"]) == pytest.approx(-0.3) and max(lin["inl"]) == pytest.approx(0.1)


@BOTH_ORDERS
def test_dnl_abs_max_is_the_largest_magnitude_when_it_is_negative(reverse):
    """Steps 1, 1, 0.5, 1.2, 1.3, 1, 1 (DNL 0, 0, -0.5, +0.2, +0.3, 0, 0), and the same mirrored (the -0.5 step
    last but two): |DNL| max is 0.5."""
    steps = ordered([1.0, 1.0, 0.5, 1.2, 1.3, 1.0, 1.0], reverse)
    lin = linearity(np.concatenate([[0.0], np.cumsum(steps)]))
    assert lin["dnl_abs_max"] == pytest.approx(0.5)
    assert max(lin["dnl"]) == pytest.approx(0.3)


@pytest.mark.parametrize("where", ["first", "last"])
def test_vtoi_inl_is_the_largest_magnitude_wherever_it_sits(where):
    """The V-to-I's |INL| (bench.inl_lsb) of a transfer whose largest deviation from its line is negative, near
    the first or near the last code; code 0 sits on the line through the others, so the end points are the same
    whether code 0 counts or not."""
    i = 1e-6 * np.arange(32.0)
    dip, bump = (3, 20) if where == "first" else (28, 10)
    i[dip] -= 0.4e-6
    i[bump] += 0.15e-6
    assert vtoi_bench.inl_lsb(i) == pytest.approx(0.4)


# ---- Monte Carlo statistics (figures.monte_carlo, simulate.dac) ------------------------------------------------
def _sample(inl_at_code_3: float, monotonic: bool = True) -> np.ndarray:
    i = np.arange(8.0)
    i[3] += inl_at_code_3
    if not monotonic:
        i[5] = i[4] - 0.1
    return i


@BOTH_ORDERS
def test_monte_carlo_worst_of_the_samples(reverse):
    """The worst |INL| and |DNL| over samples (0.05, 0.2, -0.45 LSB at code 3, the worst first or last) and
    monotonic only when every sample is."""
    samples = np.array(ordered([_sample(0.05), _sample(0.2), _sample(-0.45)], reverse))
    stats = mc_statistics(samples)
    assert stats["inl_abs_max"] == pytest.approx(0.45)
    assert stats["dnl_abs_max"] == pytest.approx(0.45)
    assert stats["monotonic"] is True
    broken = np.array(ordered([_sample(0.0, monotonic=False), _sample(0.0), _sample(0.0)], reverse))
    assert mc_statistics(broken)["monotonic"] is False


@BOTH_ORDERS
def test_monte_carlo_point_full_scale_spread(reverse):
    """simulate.dac.mc_point_statistics: full_scale_min/max of samples at 39, 41.5 and 40 uA in both orders, each
    sample's full scale and supply kept in sample order, the worst |INL| over samples."""
    fs = ordered([39e-6, 41.5e-6, 40e-6], reverse)
    iout = np.array([np.linspace(0.0, f, 8) for f in fs])
    iout[0 if not reverse else 2, 3] += 0.3 * fs[0 if not reverse else 2] / 7
    stats = dac.mc_point_statistics(iout, iout + 1e-6)
    assert stats["full_scale_min"] == 39e-6 and stats["full_scale_max"] == 41.5e-6
    assert stats["full_scale_current"] == fs
    assert stats["supply_current"] == pytest.approx([f + 1e-6 for f in fs])
    assert stats["inl_abs_max"] == pytest.approx(0.3)
    assert stats["sample_inl_abs_max"][0 if not reverse else 2] == pytest.approx(0.3)


# ---- compliance and the tap's input (simulate.dac, blocks.vtoi.bench) ----------------------------------------
@BOTH_ORDERS
def test_compliance_drop_reads_the_upper_sweep_first(reverse):
    """Full scale falls 1 % below its bench value at 0.45 V in the upper sweep and at 0.30 V in the lower one:
    the upper sweep's crossing is the compliance (the highest voltage it falls at), whatever the dict order;
    the lower sweep's only when the upper has none; 0 V when neither falls."""
    items = ordered([("v_drop_high", 0.45), ("v_drop_low", 0.30)], reverse)
    assert dac.compliance_drop_v(dict(items), 0.9) == 0.45
    assert dac.compliance_drop_v({"v_drop_high": -1.0, "v_drop_low": 0.30}, 0.9) == 0.30
    assert dac.compliance_drop_v({"v_drop_high": -1.0, "v_drop_low": -1.0}, 0.9) == 0.0


@pytest.mark.parametrize("v_out", [
    [1.79, 1.50, 1.40, 1.30, 1.25, 1.20, 1.10, 1.05],     # falling with the code: full scale is the lowest
    [1.05, 1.10, 1.20, 1.25, 1.30, 1.40, 1.50, 1.79],     # rising: full scale is the highest
    [1.79, 1.40, 0.90, 1.30, 1.25, 1.20, 1.60, 1.21],     # neither: the lowest and highest sit inside
], ids=["falling", "rising", "inside"])
def test_tap_input_is_the_full_scale_codes_node(v_out):
    """The tap's input voltage is the tap bench's node at full scale (the last code), not the lowest or highest
    over the codes; its margin is over the compliance drop given."""
    n = len(v_out)
    sweep = {"iout": np.linspace(0.0, 7e-6, n), "i_supply": np.linspace(1e-6, 8e-6, n), "i_vdd": np.zeros(n),
             "v_iref": np.full(n, 0.8), "v_out": np.array(v_out)}
    fig = dac.tap_figures(sweep, 0.5)
    assert fig["tap_input_v"] == v_out[-1]
    assert fig["tap_margin_v"] == pytest.approx(v_out[-1] - 0.5)
    assert "tap_margin_v" not in dac.tap_figures(sweep, None)


# ---- the kit's worst points (patap.characterise) ---------------------------------------------------------------
def _edges(a, b=0.0, c=0.0):
    return {"edges": {"a_pct_um": a, "b_pct_um1p5": b, "c_pct_um1p5": c}, "single": {"a_i_pct_um": a}}


def _kit(reverse: bool) -> dict:
    """A hand-made measured.json: three points whose cs unit sigma is 3, 5 and 4 % at 1/1 um, resistor sigma
    alpha 30, 60, 45 ohm/sqrt(um), tap input 1.2, 0.84, 1.5 V; the worst point in the middle, the order of the
    points as given or reversed."""
    names = ordered(["tt/27", "ss/-40", "ff/125"], reverse)
    cs = {"tt/27": _edges(3.0), "ss/-40": _edges(3.0, 4.0), "ff/125": _edges(4.0)}
    alpha = {"tt/27": 30.0, "ss/-40": 60.0, "ff/125": 45.0}
    tap = {"tt/27": 1.2, "ss/-40": 0.84, "ff/125": 1.5}
    line = {"r_head_ohm": 1000.0, "r_per_um_ohm": 1000.0}
    return {
        "pvt_points": [{"name": n} for n in names],
        "cs_unit": {"geometries": [{"w_um": 0.5, "l_total_um": 1.0}, {"w_um": 8.0, "l_total_um": 10.0}],
                    "fits": {n: cs[n] for n in names}},
        "res_high_po_0p35": {"points": [{"l_um": 2.5, "temp_c": -40.0}, {"l_um": 40.0, "temp_c": 125.0}],
                             "fits": {"per_point": {n: {"line": line, "sigma_head": {
                                 "alpha_ohm_per_sqrt_um": alpha[n], "beta_ohm": 80.0}} for n in names}}},
        "tap_input": {"points": [{"device": "pfet_01v8_lvt", "corner": n.split("/")[0],
                                  "temp_c": float(n.split("/")[1]), "v_node_v": tap[n]} for n in names]},
    }


@BOTH_ORDERS
def test_worst_point_sigma_lookups(reverse):
    """point None is the worst of the measured points: the largest cs unit sigma (5 %, not 3 %) and resistor
    sigma (alpha 60, not 30), the lowest tap input (0.84 V, not 1.5 V), in either order of the points."""
    data = _kit(reverse)
    assert ch.cs_unit_sigma_rel(1.0, 1.0, data=data) == pytest.approx(0.05)
    assert ch.res_sigma_rel(10.0, data=data) == pytest.approx(math.sqrt(3600 * 10 + 6400) / 11000)
    assert ch.tap_input_v(data=data) == 0.84


def test_the_cs_sizing_takes_the_worst_points_unit_sigma():
    """The cs sizing's unit sigma is the characterised worst point's: the largest of its per-point figures, which
    differ (so a lookup of the best point would show)."""
    predicted = blocks.get("cs").size(5, 40e-6)["predicted"]
    per_point = [p["sigma_unit"] for p in predicted["per_point"].values()]
    assert min(per_point) < max(per_point)
    assert predicted["sigma_unit"] == pytest.approx(max(per_point))


# ---- the V-to-I's figures at one point (blocks.vtoi.bench) -----------------------------------------------------
@pytest.fixture(scope="module")
def vtoi_sizing():
    return blocks.get("vtoi").size(5, 40e-6)


def _vtoi_point(sizing, pm_code_1, pm_full_scale, reverse=False, crossing_code_1=1.1e6):
    """bench.point_figures on hand-made bench rows: an ideal transfer, both compliance crossings, two loop rows
    (code 1 and full scale, in the order given or reversed), two steps."""
    n = 2 ** sizing["bits"]
    v_fs = sizing["v_fs"]
    r = vtoi_bench.r_vi_design_ohm(sizing, "tt", 27.0)
    transfer = [{"v_in": k * v_fs / (n - 1), "iout": k * v_fs / (n - 1) / r + 1e-9, "v_x": k * v_fs / (n - 1),
                 "i_vdd": 6e-6, "v_vbp": 0.6, "v_iref": 0.78, "v_gate": 1.1} for k in range(n)]
    compliance = {"v_compliance": 0.40, "v_drop_high": 0.45, "v_drop_low": 0.30, "i_at_bench": v_fs / r + 1e-9,
                  "i_at_zero": 0.0}
    loop = ordered([{"code": 1, "loop_gain_dc": 64.0, "unity_gain_hz": crossing_code_1, "phase_dc_deg": 0.0,
                     "phase_margin_deg": pm_code_1},
                    {"code": n - 1, "loop_gain_dc": 165.0, "unity_gain_hz": 3.3e6, "phase_dc_deg": 0.0,
                     "phase_margin_deg": pm_full_scale}], reverse)
    step = [{"code": c, "i_initial": 1e-6, "i_final": 1.1e-6, "i_peak": 1.1e-6, "i_trough": 1e-6, "t_settle": 1e-7}
            for c in (1, n - 1)]
    return vtoi_bench.point_figures(sizing, "tt", "27", "schematic", transfer, compliance, loop, step, None, None)


@BOTH_ORDERS
@pytest.mark.parametrize("pm_code_1, pm_full_scale", [(62.0, 80.0), (80.0, 62.0)])
def test_vtoi_phase_margin_is_the_worst_code(vtoi_sizing, pm_code_1, pm_full_scale, reverse):
    """The point's phase margin (the spec row's figure) is the smaller of code 1's and full scale's, whichever it
    is and in whichever order the bench wrote them."""
    fig = _vtoi_point(vtoi_sizing, pm_code_1, pm_full_scale, reverse)
    assert fig["phase_margin_deg"] == 62.0
    assert fig["loop"]["code_1"]["phase_margin_deg"] == pm_code_1


def test_vtoi_loop_without_crossing_claims_no_margin(vtoi_sizing):
    fig = _vtoi_point(vtoi_sizing, 85.0, 70.0, crossing_code_1=-1.0)
    assert fig["loop"]["code_1"]["phase_margin_deg"] == 0.0 and fig["phase_margin_deg"] == 0.0


def test_vtoi_compliance_drop_reads_the_upper_sweep_first(vtoi_sizing):
    assert _vtoi_point(vtoi_sizing, 70.0, 70.0)["compliance_1pct_v"] == 0.45


@BOTH_ORDERS
def test_vtoi_offset_extremes_over_the_samples(reverse):
    """bench.mc_point_figures: offsets -1.5, +0.2, +0.9 and -0.3 LSB (the lowest first or last): the least and
    greatest offset, the first step after the lowest, and one missing code (offset -1 LSB or below)."""
    lsb = 0.4 / 31
    offsets = np.array(ordered([-1.5, 0.2, 0.9, -0.3], reverse)) * lsb
    data = {"offset_iout_v": offsets, "offset_vx_v": offsets, "gain_s": np.full(4, 1e-4)}
    fig = vtoi_bench.mc_point_figures({"v_fs": 0.4, "bits": 5}, data)
    assert fig["offset_min_lsb"] == pytest.approx(-1.5) and fig["offset_max_lsb"] == pytest.approx(0.9)
    assert fig["first_step_min_lsb"] == pytest.approx(-0.5)
    assert fig["missing_code_samples"] == 1
    assert fig["offsets_lsb"] == pytest.approx(ordered([-1.5, 0.2, 0.9, -0.3], reverse))


@pytest.mark.parametrize("lengths", [(10.0, 10.002), (10.002, 10.0), (10.0, 10.0005, 10.0)])
def test_extracted_r_vi_needs_every_resistor_at_one_length(tmp_path, vtoi_sizing, lengths):
    """R_vi from the extracted lengths only when their spread (longest minus shortest) is within 1e-3 um, the
    longest first or last."""
    cell = vtoi_sizing["cell"]
    body = "\n".join(f"XR{k} a b sky130_fd_pr__res_high_po_0p35 l={length}" for k, length in enumerate(lengths))
    path = tmp_path / "rc.spice"
    path.write_text(f".subckt {cell} a b\n{body}\n.ends\n")
    spread = max(lengths) - min(lengths)
    found = vtoi_bench.r_vi_extracted_ohm(path, vtoi_sizing, "tt", 27.0)
    assert (found is None) == (spread > 1e-3), (lengths, found)


# ---- the verdict's worst value (check.judge) -----------------------------------------------------------------
@BOTH_ORDERS
@pytest.mark.parametrize("rid, values, worst", [
    ("phase_margin_deg", [75.0, 61.0, 90.0], 61.0),                 # a min row: the least
    ("output_compliance_v", [0.31, 0.58, 0.45], 0.58),              # a max row: the greatest
    ("full_scale_current", [43.5e-6, 36.2e-6, 40e-6], 36.2e-6),     # two sides: nearer the low limit
    ("full_scale_current", [36.5e-6, 43.9e-6, 40e-6], 43.9e-6),     # two sides: nearer the high limit
])
def test_judge_reports_the_worst_value_wherever_it_sits(rid, values, worst, reverse):
    places = ordered([(v, f"place {k}") for k, v in enumerate(values)], reverse)
    r = check.judge(spec.row(rid), places)
    assert r.worst == worst and r.where == f"place {values.index(worst)}" and r.status == check.PASS


# ---- the second readings' worst (simulate.dac, simulate.dac_signoff) ------------------------------------------
class _NoModels:
    """A block whose numpy models give nothing: only the .op bench's check is left."""
    @staticmethod
    def models(sizing, measured):
        return {}


@BOTH_ORDERS
def test_full_scale_check_takes_the_worse_of_the_two_readings(reverse):
    """The .op bench reads full scale twice (the pin's ammeter, KCL at vss): one reading 1 % off and the other
    exact, in either order, is 1 % off and does not agree."""
    meter, kcl = ordered([40.4e-6, 40.0e-6], reverse)
    op = {"iout_meter": meter, "iout_kcl": kcl, "i_supply": 41.3e-6}
    fig = {"full_scale_current": 40.0e-6}
    dac._add_checks(_NoModels(), {}, fig, op, None, {"iout": np.linspace(0, 40e-6, 8)})
    assert fig["check"]["full_scale_rel_diff"] == pytest.approx(0.01)
    assert fig["check"]["full_scale_agrees"] is False
    if hasattr(dac_signoff, "full_scale_rel_diff"):       # the sign-off's own reading of the same two
        signoff_fig = {"full_scale_current": 40.0e-6, "check": {"full_scale_current_op_meter": meter,
                                                                 "full_scale_current_op_kcl": kcl}}
        assert dac_signoff.full_scale_rel_diff(signoff_fig) == pytest.approx(0.01)


@BOTH_ORDERS
def test_magic_drc_count_is_the_larger_of_its_two_counts(reverse):
    """Magic's error boxes and its own total differ in kind: the count is the larger, whichever it is."""
    boxes, total = ordered([3, 1], reverse)
    why = "".join(f"Metal1 spacing < 0.14um (met1.2)\t0 0 1 1\n" for _ in range(boxes))
    found = parse_magic_drc(why, f"Total DRC errors found: {total}\n")
    assert found["errors"] == 3 and found["boxes"] == boxes and found["count_total"] == total


# ---- what a sign-off prints (the blocks' summary lines) --------------------------------------------------------
def _line(lines: list[str], start: str) -> str:
    found = [line for line in lines if line.startswith(start)]
    assert len(found) == 1, (start, lines)
    return found[0]


@BOTH_ORDERS
def test_cs_summary_prints_the_extremes_of_a_corner(reverse):
    """At tt, on the schematic, the three temperatures hold full scale 38, 40.5 and 43 uA, |INL| 0.2, 0.05 and
    0.1, compliance 0.30, 0.52, 0.41 V, and on the tap view tap inputs 1.3, 0.9, 1.1 V with margins 0.3, 0.1,
    0.2 V: the line prints the least and greatest full scale, the greatest |INL| and compliance, the least tap
    input and margin, in either order of the temperatures."""
    result = S.cs_result()
    temps = ordered(S.TEMPS, reverse)
    for temp, fs, inl, comp, tap, margin in zip(temps, (38e-6, 40.5e-6, 43e-6), (0.2, 0.05, 0.1),
                                               (0.30, 0.52, 0.41), (1.3, 0.9, 1.1), (0.3, 0.1, 0.2)):
        for key, value in (("full_scale_current", fs), ("inl_abs_max", inl), ("output_compliance_v", comp)):
            S.set_figure(result, "tt", "schematic", temp, key, value)
        S.set_figure(result, "tt", "schematic_tap", temp, "tap_input_v", tap)
        S.set_figure(result, "tt", "schematic_tap", temp, "tap_margin_v", margin)
    lines = dac_signoff.summary(result)
    line = _line(lines, "  tt schematic ")
    assert "full scale 38.000..43.000 uA" in line and "|INL| 0.200," in line and "compliance 0.520 V" in line
    tap = _line(lines, "  tt schematic_tap ")
    assert "tap input >= 0.900 V" in tap and "margin >= 0.100 V" in tap


@BOTH_ORDERS
def test_cs_summary_prints_the_monte_carlo_extremes(reverse):
    """The schematic run's points hold a sample full scale of 37.5 uA (the least) and 42.5 uA (the greatest) and
    a worst |INL| of 0.3 at two different points, first or last: the line prints them."""
    result = S.cs_result()
    low, high = ordered(["tt/-40", "ff/125"], reverse)
    S.set_mc(result, "schematic", low, "full_scale_current", 37.5e-6, load="vdd2", sample=2)
    S.set_mc(result, "schematic", high, "full_scale_current", 42.5e-6, load="vdd2", sample=5)
    S.set_mc(result, "schematic", high, "inl_abs_max", 0.3, load="vdd2")
    S.set_mc(result, "schematic", low, "dnl_abs_max", 0.35, load="vdd2")
    line = _line(dac_signoff.summary(result), "  MC schematic (")
    assert "|INL| 0.300, |DNL| 0.350 LSB" in line and "full scale 37.50..42.50 uA" in line


@BOTH_ORDERS
def test_vtoi_summary_prints_the_extremes_of_a_corner(reverse):
    result = S.vtoi_result()
    temps = ordered(S.TEMPS, reverse)
    for temp, fs, ge, inl, pm, comp, own in zip(temps, (39e-6, 40.2e-6, 41e-6), (-0.02, 0.001, 0.015),
                                               (0.03, 0.08, 0.05), (75.0, 61.5, 68.0), (0.39, 0.44, 0.41),
                                               (5.9e-6, 6.4e-6, 6.1e-6)):
        for key, value in (("full_scale_current", fs), ("gain_error", ge), ("vtoi_inl_lsb", inl),
                           ("phase_margin_deg", pm), ("output_compliance_v", comp), ("supply_current_own", own)):
            S.set_figure(result, "ss", "extracted", temp, key, value)
    line = _line(vtoi_signoff.summary(result), "  ss extracted ")
    for text in ("full scale 39.00..41.00 uA", "gain error -2.00..+1.50 %", "|INL| 0.080 LSB",
                 "phase margin >= 61.5 deg", "compliance 0.440 V", "own supply 6.40 uA"):
        assert text in line, (text, line)


@BOTH_ORDERS
def test_vtoi_summary_prints_the_monte_carlo_extremes(reverse):
    result = S.vtoi_result()
    low, high = ordered(["tt/-40", "ff/125"], reverse)
    S.set_mc(result, "schematic", low, "offset_sigma_lsb", 0.021)
    S.set_mc(result, "schematic", high, "offset_sigma_lsb", 0.119)
    S.set_mc(result, "schematic", high, "offset_min_lsb", -0.93)
    S.set_mc(result, "schematic", low, "missing_code_samples", 2)
    S.set_mc(result, "schematic", high, "missing_code_samples", 1)
    line = _line(vtoi_signoff.summary(result), "  MC schematic (")
    assert "offset sigma 0.021..0.119 LSB" in line and "worst offset -0.93 LSB" in line
    assert "missing codes 3" in line


# ---- what the sizings write (predicted figures at the worst point or code) -------------------------------------
def test_vtoi_sizing_states_its_worst_point_and_code(vtoi_sizing):
    """The predicted phase margin is the least over every PVT point and both codes, the tt one over the codes at
    tt/27 C; the loop's gain-error budget is the largest |error| over the points (the values differ)."""
    p = vtoi_sizing["predicted"]
    margins = [m for point in p["pvt"].values() for m in point["phase_margin_deg"].values()]
    assert min(margins) < max(margins)
    assert p["phase_margin_deg"] == pytest.approx(min(margins))
    assert p["phase_margin_tt_deg"] == pytest.approx(min(p["phase_margin_deg_by_code"].values()))
    assert min(p["phase_margin_deg_by_code"].values()) < max(p["phase_margin_deg_by_code"].values())
    errors = [abs(point["gain_error_full_scale"]) for point in p["pvt"].values()]
    assert min(errors) < max(errors)
    assert p["gain_error_budget"]["loop_worst_pvt"] == pytest.approx(-max(errors))


@pytest.fixture(scope="module")
def r2r_sizing():
    return blocks.get("r2r").size(5, 40e-6)


def test_r2r_sizing_states_its_worst_loop_and_switch_point(r2r_sizing):
    """r2r's phase margin is the worse of its two loops' (the V-to-I's, the rail buffer's at each code); its
    switches are sized at the point of least conductance; its PVT error is the largest full-scale deviation."""
    r2r_sizing_module = importlib.import_module("patap.blocks.r2r.sizing")
    p = r2r_sizing["predicted"]
    loops = [r2r_sizing["vtoi"]["predicted"]["phase_margin_deg"], *r2r_sizing["design"]["phase_margin_deg"].values()]
    assert min(loops) < max(loops) and p["phase_margin_deg"] == pytest.approx(min(loops))
    table, v_ref = r2r_sizing_module.NFET_TRIODE, r2r_sizing["v_ref"]
    conductance = {k: g0 * (1 - v_ref / v_cut) for k, (g0, v_cut) in table.items()}
    assert tuple(r2r_sizing["design"]["switch_worst_point"]["ref"]) == min(conductance, key=conductance.get)
    assert min(conductance.values()) < max(conductance.values())
    fs = r2r_sizing["full_scale_current"]
    deviations = [abs(v["full_scale"] / fs - 1) for v in p["systematic_by_pvt"].values()]
    budget = p["full_scale"]["budget"]["pvt: R_ref against R_vi, switches, rail (model, worst point)"]
    assert min(deviations) < max(deviations) and budget == pytest.approx(max(deviations))


def test_string_sizing_states_its_worst_switch_point():
    string_sizing_module = importlib.import_module("patap.blocks.string.sizing")
    sizing = blocks.get("string").size(5, 40e-6)
    v_fs = sizing["vtoi"]["v_fs"]
    conductance = {k: g0 * (1 - v_fs / v_cut) for k, (g0, v_cut) in string_sizing_module.NFET_TRIODE_NARROW.items()}
    assert tuple(sizing["design"]["tg_worst_point"]) == min(conductance, key=conductance.get)


@BOTH_ORDERS
def test_the_major_carry_is_the_carry_into_the_top_bit(reverse):
    """The milestone report's major carry is the one into the highest code, in any order of the carries."""
    sigmas = dict(ordered([("1->2", 0.03), ("15->16", 0.09), ("3->4", 0.04), ("7->8", 0.06)], reverse))
    assert milestone._major(sigmas) == ("15->16", 0.09)


def test_largest_inl_sigma_over_the_codes():
    """equations.inl_sigma_by_code's max is the largest over every code (mid-scale), not an end code's zero;
    sensitivity.inl_sigmas's max is the largest wherever it sits."""
    by_code = equations.inl_sigma_by_code(0.01, 5)
    assert by_code["max"] == pytest.approx(equations.inl_sigma_lsb(0.01, 5, 15)) and by_code["max"] > 0
    for inl in ([0.5, 0.1, 0.2, 0.0], [0.0, 0.2, 0.1, 0.5]):
        assert sensitivity.inl_sigmas({"inl": np.array(inl)}, codes=(1,))["max"] == 0.5


@BOTH_ORDERS
def test_fit_residual_is_the_largest_magnitude(reverse):
    """A fit's max_abs_residual (measured.json says whether a model holds by it) reads a negative residual."""
    measured = ordered([0.8, 1.05, 1.0], reverse)
    summary = fits._residual_summary(measured, [1.0, 1.0, 1.0])
    assert summary["max_abs_residual"] == pytest.approx(0.2)


@pytest.mark.parametrize("rid", ["phase_margin_deg", "output_compliance_v", "full_scale_current"])
@pytest.mark.parametrize("position", [0, 1, 2])
def test_judge_fails_a_value_that_is_no_number_wherever_it_sits(rid, position):
    """A figure that came out NaN (a measurement that did not resolve) is no pass: the row fails and names its
    place, whether it comes first, in the middle or last (NaN compares false both ways, so a min() over the
    margins kept it only where it came first)."""
    row = spec.row(rid)
    good = row.get("min", row.get("max")) * (1.01 if "min" in row else 0.99)
    places = [(good, f"place {k}") for k in range(3)]
    places[position] = (float("nan"), f"place {position}")
    r = check.judge(row, places)
    assert r.status == check.FAIL and r.where == f"place {position}"
