"""What the datasheets read that the sign-off had to start keeping: the per-code vectors of the committed summary
(patap.report.signoff_summary.compact: a DAC's INL and DNL, the V-to-I's transfer; its file, one list a line), the
Monte Carlo envelope and how a short run is held to it, and the V-to-I loop bench's Bode curve (blocks/vtoi/bench.py
and its template). Tool-free: hand-made values; the loop bench's deck is rendered, not run (the short form CI runs,
tests/test_signoff_summary.py, holds the run's curve to the committed full sign-off's).
"""
import copy
import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import synthetic_signoff as syn  # noqa: E402
from patap import blocks  # noqa: E402
from patap.blocks.vtoi import bench  # noqa: E402
from patap.netlist.render import render  # noqa: E402
from patap.report import signoff_summary as S  # noqa: E402

KEY = {"sha256": "k" * 64, "parts": {"sizing": "1" * 64}, "files": [], "versions": {"ngspice": "ngspice-45"}}


def _with_envelope(result: dict) -> dict:
    """Every Monte Carlo point and load of a synthetic DAC result with a hand-made envelope."""
    result = copy.deepcopy(result)
    for mc in result["mc"].values():
        for k, p in enumerate(mc["points"].values()):
            for load in mc.get("loads", []):
                base = [0.01 * (1 + 0.1 * k) * (c % 5) / 7 for c in range(32)]
                p[load][S.ENVELOPE] = {"inl_min": [-x for x in base], "inl_max": base, "inl_sigma": base,
                                       "dnl_min": [-x for x in base[:31]], "dnl_max": base[:31],
                                       "dnl_sigma": base[:31]}
    return result


def _summary(result: dict) -> dict:
    result = dict(copy.deepcopy(result), misses=[], passed=True)
    return S.summarise(result, {"full_scale_current": 40e-6}, dict(KEY, parts={"sizing": result["sizing_sha256"]}),
                       "patap signoff cs", result["geometry_sha256"])


# ---- what the summary keeps -------------------------------------------------------------------------------------------
def test_the_summary_keeps_the_plotted_vectors_rounded_in_lsb_and_drops_the_rest():
    fig = {"inl": [0.0, 0.1234567891234, -2e-12], "dnl": [0.5000000004999], "iout": [1.23456789e-6],
           "v_in": [0.0129032258], "v_out": [1.0], "v_x": [0.1], "runs": {"x": 1.0},
           S.ENVELOPE: {"inl_min": [-0.1234567891234], "inl_sigma": None}}
    kept = S.compact(fig)
    assert kept == {"inl": [0.0, 0.123456789, -0.0], "dnl": [0.5], "iout": [1.23456789e-6], "v_in": [0.0129032258],
                    S.ENVELOPE: {"inl_min": [-0.123456789], "inl_sigma": None}}


def test_a_summarys_file_writes_a_list_of_numbers_on_one_line_and_reads_back_the_same(tmp_path):
    summary = _summary(_with_envelope(syn.cs_result()))
    S.write(summary, tmp_path)
    text = (tmp_path / "cs.json").read_text()
    assert json.loads(text) == summary and S.read("cs", tmp_path)["digest"] == S.digest(summary)
    line = next(x for x in text.splitlines() if x.strip().startswith('"inl_max": ['))   # the envelope's list
    assert line.rstrip(",").endswith("]") and line.rstrip(",").count(",") == 31


def test_a_short_run_is_held_to_the_envelope_only_at_the_same_count():
    """The envelope is a statistic over the samples: a run of 8 samples against the full run's 40 (the schematic)
    is not held to it, one of 8 against 8 (each R-C netlist) is, value by value."""
    full = _with_envelope(syn.cs_result(mc_count=40))
    for mc in full["mc"].values():
        if mc["rc_tag"].startswith("extracted"):          # the full sign-off's R-C netlists run the short count
            for p in mc["points"].values():
                for load in mc["loads"]:
                    for key in ("full_scale_current", "supply_current", "sample_inl_abs_max", "sample_dnl_abs_max"):
                        p[load][key] = p[load][key][:8]
            mc["count"] = 8
    summary = _summary(full)
    short = copy.deepcopy(full)
    mc = short["mc"]["schematic"]
    mc["count"] = 8
    for p in mc["points"].values():
        for load in mc["loads"]:
            for key in ("full_scale_current", "supply_current", "sample_inl_abs_max", "sample_dnl_abs_max"):
                p[load][key] = p[load][key][:8]
            p[load][S.ENVELOPE]["inl_max"][5] *= 0.7           # over 8 samples, not 40: another figure
    assert S.compare(summary, short) == []
    short["mc"]["extracted_tt"]["points"]["tt/27"]["vdd2"][S.ENVELOPE]["dnl_min"][3] *= 1.01
    found = S.compare(summary, short)
    assert len(found) == 1 and "envelope.dnl_min.3" in found[0], found
    short = copy.deepcopy(full)
    short["figures"]["ss"]["schematic"]["125"]["inl"][7] += 1e-6
    found = S.compare(summary, short)
    assert len(found) == 1 and "ss/125/schematic: inl.7" in found[0], found


# ---- the V-to-I's Bode curve ------------------------------------------------------------------------------------------
def test_the_bode_curve_takes_every_fourth_point_of_the_sweep_five_a_decade():
    points = bench.bode_points()
    assert points == list(range(0, 181, 4)) and len(points) == 46
    f = bench.bode_frequencies()
    assert f[0] == bench.LOOP_F_HZ[0] and f[-1] == pytest.approx(bench.LOOP_F_HZ[1], rel=1e-12)
    assert np.allclose(np.diff(np.log10(f)), 1 / bench.BODE_POINTS_PER_DECADE)


def _bode_rows(codes=(1, 31), skip: int | None = None) -> list[dict]:
    rows = []
    for code in codes:
        for k, f in enumerate(bench.bode_frequencies()):
            if k != skip:
                rows.append({"temp_c": 27.0, "code": float(code), "f_hz": f, "gain": 100.0 / (1 + k),
                             "phase_deg": -2.0 * k})
    return rows[::-1]                  # any order: read by frequency


def test_the_bode_lines_are_read_by_code_and_frequency():
    curves = bench.bode_curves(_bode_rows(), "bode.txt")
    assert set(curves) == {"code_1", "full_scale"}
    c = curves["full_scale"]
    assert c["f_hz"] == bench.bode_frequencies() and c["gain"][0] == 100.0 and c["phase_deg"][-1] == -90.0
    with pytest.raises(Exception, match="45 frequencies, 46 expected"):
        bench.bode_curves(_bode_rows(skip=10), "bode.txt")


def test_the_loop_figures_are_the_same_with_the_bode_curve_beside_them():
    sizing = blocks.get("vtoi").size(5, 40e-6)
    n, lsb = 2 ** sizing["bits"], sizing["lsb_v"]
    transfer = [{"v_in": k * lsb, "iout": k * lsb / 1e4, "v_x": k * lsb, "i_vdd": 4e-6, "v_vbp": 0.51,
                 "v_iref": 0.8, "v_gate": 1.0} for k in range(n)]
    compliance = {"v_compliance": 0.4, "v_drop_high": -1.0, "v_drop_low": -1.0, "i_at_bench": (n - 1) * lsb / 1e4,
                  "i_at_zero": 0.0}
    loop = [{"code": c, "loop_gain_dc": 60.0, "unity_gain_hz": 2e6, "phase_dc_deg": 0.0, "phase_margin_deg": 80.0}
            for c in (1, n - 1)]
    step = [{"code": c, "i_initial": 0.0, "i_final": 1e-7, "i_peak": 1e-7, "i_trough": 0.0, "t_settle": 5e-7}
            for c in (1, n - 1)]
    args = (sizing, "tt", "27", "schematic", transfer, compliance, loop, step, None, None)
    plain = bench.point_figures(*args)
    with_bode = bench.point_figures(*args, bench.bode_curves(_bode_rows(), "bode.txt"))
    for code in ("code_1", "full_scale"):
        assert with_bode["loop"][code].pop("bode")["f_hz"] == bench.bode_frequencies()
    assert with_bode == plain


def test_the_loop_deck_writes_the_curve_at_the_sweeps_own_points():
    """The rendered loop bench: for each kept index, the frequency, |T| and phase of the sweep there into the Bode
    file, after the loop's own figures, which it computes as before."""
    sizing = blocks.get("vtoi").size(5, 40e-6)
    b = {"cell": "vtoi_b5", "view": "schematic", "corner": "tt", "netlist_path": "/x.spice", "section": "tt",
         "vdd": 1.8, "temps": ["27"], "model_lib": "/lib", "solver": None, "iref": "2e-6", "vout": 0.9,
         "loop_netlist": "", "loop_nodes": ["a"], "loop_cell": "vtoi_b5_loop", "files": bench.FILES,
         "loop_codes": [(1, "0.0129"), (31, "0.4")], "points_per_decade": bench.LOOP_POINTS_PER_DECADE,
         "f_start": bench.LOOP_F_HZ[0], "f_stop": bench.LOOP_F_HZ[1], "bode_points": bench.bode_points()}
    deck = render("vtoi/loop.cir.j2", b=b)
    assert sizing["cell"] == b["cell"]
    assert deck.count(f"wrdata {bench.FILES['bode']} temp_c code f_hz gain phase_deg") == 2 * 46
    for i in (0, 4, 180):
        assert f"let gain = {{$plot_i}}.t_mag[{i}]" in deck and f"real({{$plot_i}}.frequency[{i}])" in deck
    assert "let gain = {$plot_i}.t_mag[2]\n" not in deck
    assert deck.index("wrdata loop.txt") < deck.index(f"wrdata {bench.FILES['bode']}")
