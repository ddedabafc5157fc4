"""Synthetic sign-off results (signoff.json as `patap signoff` writes it), pure Python dicts, no tool run: the cs
DAC's and the V-to-I's, at every PVT point of the spec table (3 corners x 3 temperatures), on every view (cs:
schematic, schematic_tap, extracted, extracted_tap; vtoi: schematic, extracted), with the Monte Carlo on every view
(cs: the schematic on both loads, each corner's R-C netlist on vdd2), each corner's R-C extraction, both DRC decks,
LVS and the layout checks. Every figure passes by default, with room to spare, and each place holds its own value
(a few parts in a thousand apart) so that a gate's reading can be traced back to where it came from.

The shape is that of build/cs/signoff.json and build/vtoi/signoff.json (tests/test_gates_many.py holds the two
side by side when those files exist). The values are hand-made, not computed by patap: a test of patap's own
functions must not get its expected values from the code under test.

    cs_result(mc_count=None)        a passing cs sign-off (Monte Carlo count: the spec's short form by default)
    vtoi_result(mc_count=None)      a passing V-to-I sign-off (the spec's full count by default, as it runs)
    set_figure(result, corner, view, temp, key, value)      one figure at one point of one view
    set_mc(result, view, point, key, value, load=None, sample=None)
                                    one Monte Carlo figure at one point (one load; one sample of a per-sample list)
    set_path(result, path, value) / drop(result, path)      anything else, by its keys from the top
"""
from __future__ import annotations

import copy
import math

from patap import spec

CORNERS = tuple(c.name for c in spec.corners())
TEMPS = tuple(f"{float(t):g}" for t in spec.temperatures())          # the keys signoff.json uses: '-40', '27'
POINTS = tuple(f"{c}/{t}" for c in CORNERS for t in TEMPS)
RC_STYLE = {c.name: c.rc_style for c in spec.corners()}
CS_VIEWS = ("schematic", "schematic_tap", "extracted", "extracted_tap")
VTOI_VIEWS = ("schematic", "extracted")
LOADS = ("vdd2", "tap")
CARRIES = ("1->2", "3->4", "7->8", "15->16")
BITS = 5
CODES = 1 << BITS
SEED = spec.monte_carlo()["seed"]
LSB_V = 0.4 / (CODES - 1)            # the V-to-I's input LSB: full scale 0.4 V over 31 steps

# the tap mirror's input at full scale at each point (measured on the cs DAC: 0.84 V at ss/-40 C, 1.62 V at
# ff/125 C), and where full scale falls 1 % below its value at the bench voltage
TAP_INPUT_V = {"tt/-40": 1.111, "tt/27": 1.214, "tt/125": 1.360, "ss/-40": 0.844, "ss/27": 0.947,
               "ss/125": 1.095, "ff/-40": 1.377, "ff/27": 1.478, "ff/125": 1.622}
COMPLIANCE_1PCT_V = {"tt/-40": 0.565, "tt/27": 0.524, "tt/125": 0.494, "ss/-40": 0.443, "ss/27": 0.439,
                     "ss/125": 0.441, "ff/-40": 0.652, "ff/27": 0.598, "ff/125": 0.551}


def _index(corner: str, temp: str) -> int:
    return POINTS.index(f"{corner}/{temp}")


def _wave(n: int, amplitude: float, phase: float = 0.0) -> list[float]:
    """An INL-like curve, zero at both ends."""
    return [amplitude * math.sin(math.pi * k / (n - 1) + phase) * math.sin(math.pi * k / (n - 1))
            for k in range(n)]


# ---- the cs DAC ---------------------------------------------------------------------------------------------------
def _cs_figure(corner: str, temp: str, view: str) -> dict:
    """One point of one cs view as dac_signoff.views keeps it; the `_tap` views carry the tap's input and margin
    instead of the compliance sweep's figures."""
    i, v = _index(corner, temp), CS_VIEWS.index(view)
    point = f"{corner}/{temp}"
    fs = 40.0e-6 * (1 + 0.001 * i + 0.0002 * v)
    lsb = fs / (CODES - 1)
    inl = _wave(CODES, 0.004 + 0.0005 * i + 0.0001 * v)
    dnl = [inl[k + 1] - inl[k] for k in range(CODES - 1)]
    fig = {"full_scale_current": fs, "supply_current": fs + 1.29e-6, "vdd_current": 0.0,
           "zero_code_current": 3e-11 * (1 + 0.01 * i), "v_iref": 0.7996 + 0.001 * i, "lsb": lsb,
           "inl": inl, "dnl": dnl, "inl_abs_max": max(abs(x) for x in inl), "dnl_abs_max": max(abs(x) for x in dnl),
           "monotonic": True, "dnl_carries": {c: dnl[(1 << (b + 1)) - 1] for b, c in enumerate(CARRIES)}}
    models = {"model_from_bits": {"inl_abs_max": 0.0012, "dnl_abs_max": 0.0024, "monotonic": True,
                                  "inl_max_diff_lsb": 0.0032, "dnl_max_diff_lsb": 0.0023}}
    if view.endswith("_tap"):
        fig["tap_input_v"] = TAP_INPUT_V[point] + 0.0001 * v
        fig["tap_margin_v"] = fig["tap_input_v"] - COMPLIANCE_1PCT_V[point]
        fig["v_out"] = [1.79 - 0.012 * k - 0.0001 * i for k in range(CODES - 1)] + [fig["tap_input_v"]]
        fig["check"] = models
        return fig
    fig["output_compliance_v"] = 0.310 + 0.001 * i + 0.0005 * v
    fig["compliance_1pct_v"] = COMPLIANCE_1PCT_V[point]
    fig["compliance_check"] = {"found": True, "iout_at_bench_voltage": fs, "iout_at_zero_volt": -5.9e-12}
    check = {"full_scale_current_op_meter": fs * (1 + 8e-7), "full_scale_current_op_kcl": fs * (1 + 8e-7),
             "supply_current_op": fs + 1.29e-6, "full_scale_rel_diff": 8e-7, "full_scale_agrees": True, **models}
    if view == "schematic":
        check["model_from_units"] = {"inl_abs_max": 5e-15, "dnl_abs_max": 6e-15, "monotonic": True,
                                     "inl_max_diff_lsb": 6.6e-6, "dnl_max_diff_lsb": 8.3e-7}
        check["probes"] = {f"iu_b{b}u{u}": lsb for b in range(BITS) for u in range(1 << b)}
        fig["mismatch"] = _cs_prediction(i)
    fig["check"] = check
    return fig


def _cs_prediction(i: int) -> dict:
    """One point's Monte-Carlo-free prediction (simulate.mismatch.point_figures) as the schematic figures keep it."""
    carries = {c: 0.021 + 0.016 * b + 0.0004 * i for b, c in enumerate(CARRIES)}
    dnl = [0.02 + 0.0005 * k for k in range(CODES - 1)]
    inl = [0.0] + [0.03 + 0.0004 * k for k in range(1, CODES - 1)] + [0.0]
    names = [f"xb{b}u{u}_{d}:vth" for b in range(BITS) for u in range(1 << b) for d in ("cs", "cas")]
    return {"elements": 126, "quiet": {"elements": 0},
            "sigma": {"dnl": dnl, "inl": inl, "full_scale_rel": 0.0127 + 0.0001 * i, "carries": carries,
                      "inl_max": max(inl)},
            "shares": {c: [{"element": names[-1 - k], "sigma_lsb": 0.0163 - 0.0001 * k, "fraction": 0.054}
                           for k in range(5)] for c in CARRIES[-2:]},
            "element_sigmas": [{"element": n, "sigma": 0.0015 if n.endswith("cs:vth") else 0.0028} for n in names],
            "runs": {f"mismatch_schematic_{CORNERS[i // len(TEMPS)]}": 60.0}}


def _cs_held(prediction: dict, mc: dict) -> dict:
    """A point's prediction held against its Monte Carlo (simulate.mismatch.compare_with_mc), by hand."""
    def against(p, m):
        return {"predicted": p, "monte_carlo": m, "ratio": p / m, "error_rel": abs(p / m - 1)}
    return {"count": mc["count"],
            "carries": {c: against(prediction["sigma"]["carries"][c], mc["sigma_dnl_carries_lsb"][c])
                        for c in CARRIES[-2:]},
            "full_scale_sigma_rel": against(prediction["sigma"]["full_scale_rel"], mc["full_scale_sigma_rel"])}


def _bode(gain: float, unity_hz: float) -> dict:
    """A loop gain curve at 5 points a decade from 1 Hz to 1 GHz, one pole at unity_hz / gain (hand-made)."""
    f = [10 ** (k / 5) for k in range(46)]
    pole = unity_hz / gain
    return {"f_hz": f, "gain": [gain / math.sqrt(1 + (x / pole) ** 2) for x in f],
            "phase_deg": [-math.degrees(math.atan(x / pole)) for x in f]}


def _mc_load(i: int, count: int, load: str) -> dict:
    """One PVT point's Monte Carlo on one load (simulate.dac.mc_point_statistics)."""
    shift = 0.001 * i + (0.0003 if load == "tap" else 0.0)
    fs = [40.0e-6 * (1 + shift + 0.01 * math.sin(1.7 * k + i)) for k in range(count)]
    sample_inl = [0.04 + 0.004 * ((k * 7 + i) % 9) for k in range(count)]
    sample_dnl = [0.05 + 0.005 * ((k * 5 + i) % 9) for k in range(count)]
    carries = {c: 0.02 + 0.013 * b + 0.0005 * i for b, c in enumerate(CARRIES)}
    mean = sum(fs) / count
    sigma = math.sqrt(sum((x - mean) ** 2 for x in fs) / (count - 1)) if count > 1 else None
    return {"count": count, "inl_abs_max": max(sample_inl), "dnl_abs_max": max(sample_dnl), "monotonic": True,
            "monotonic_count": count, "major_carry": CARRIES[-1], "sigma_dnl_major_carry_lsb": carries[CARRIES[-1]],
            "sigma_dnl_carries_lsb": carries, "full_scale_mean": mean,
            "full_scale_sigma_rel": sigma / mean if sigma is not None else None,
            "full_scale_min": min(fs), "full_scale_max": max(fs), "full_scale_current": fs,
            "supply_current": [x + 1.29e-6 for x in fs], "sample_inl_abs_max": sample_inl,
            "sample_dnl_abs_max": sample_dnl,
            # the envelope per code (INL) and per step (DNL) over the samples, hand-made: a wave within the worst
            "envelope": {"inl_min": [-x for x in _wave(32, 0.8 * max(sample_inl), i)],
                         "inl_max": _wave(32, 0.8 * max(sample_inl), i + 1),
                         "inl_sigma": _wave(32, 0.3 * max(sample_inl), i + 2),
                         "dnl_min": [-x for x in _wave(31, 0.8 * max(sample_dnl), i)],
                         "dnl_max": _wave(31, 0.8 * max(sample_dnl), i + 1),
                         "dnl_sigma": _wave(31, 0.3 * max(sample_dnl), i + 2)}}


def _rms(values: list) -> float | None:
    values = [v for v in values if v is not None]
    return math.sqrt(sum(v * v for v in values) / len(values)) if values else None


def _cs_pooled(run: dict) -> dict:
    """The run's sigmas pooled (rms) over its points, per load (figures.monte_carlo.pooled_sigmas)."""
    out = {}
    for load in run["loads"]:
        stats = [p[load] for p in run["points"].values()]
        out[load] = {"samples": sum(s["count"] for s in stats),
                     "sigma_dnl_major_carry_lsb": _rms([s["sigma_dnl_major_carry_lsb"] for s in stats]),
                     "sigma_dnl_carries_lsb": {c: _rms([s["sigma_dnl_carries_lsb"][c] for s in stats])
                                               for c in CARRIES},
                     "full_scale_sigma_rel": _rms([s["full_scale_sigma_rel"] for s in stats])}
    return out


PREDICTED_SIGMA_DNL = {"1->2": 0.0274, "3->4": 0.0419, "7->8": 0.0615, "15->16": 0.0884}


def _cs_mc(view: str, corners, loads, count: int) -> dict:
    points = {}
    for corner in corners:
        for temp in TEMPS:
            i = _index(corner, temp)
            points[f"{corner}/{temp}"] = {
                "corner": corner, "temp": temp, **{load: _mc_load(i, count, load) for load in loads},
                "sigma_unit_rel": 0.0131 + 0.0001 * i,
                "predicted": {"sigma_unit": 0.0133, "sigma_dnl_lsb": dict(PREDICTED_SIGMA_DNL),
                              "full_scale_sigma_rel": 0.0135}}
            if view == "schematic":     # the models fed each sample's unit currents: the worst sample here
                points[f"{corner}/{temp}"]["check"] = {
                    "model_from_bits_inl_max_diff_lsb": 1.1e-5, "model_from_bits_dnl_max_diff_lsb": 5.2e-6,
                    "model_from_units_inl_max_diff_lsb": 8.1e-6, "model_from_units_dnl_max_diff_lsb": 1.0e-6}
                # the prediction held against this point's Monte Carlo (dac_signoff.attach_prediction)
                points[f"{corner}/{temp}"]["mismatch"] = _cs_held(_cs_prediction(i),
                                                                  points[f"{corner}/{temp}"]["vdd2"])
    parts = max(1, -(-count // 20))
    run = {"block": "cs", "count": count, "seed": SEED,
           "run_seeds": {c: [SEED * 10000 + 1000 * CORNERS.index(c) + k for k in range(parts)] for c in corners},
           "rc_tag": view, "loads": list(loads), "points": points}
    run["pooled"] = _cs_pooled(run)
    run["predicted_sigma_dnl_lsb"] = dict(PREDICTED_SIGMA_DNL)
    run["predicted_full_scale_sigma_rel"] = 0.0161
    run["runs"] = {f"mc_{view}_{c}_seed{s}_n{min(count, 20)}": 30.0 for c in corners for s in run["run_seeds"][c]}
    if view == "schematic":
        run["check"] = {"model_from_bits_inl_max_diff_lsb": 1.2e-5, "model_from_bits_dnl_max_diff_lsb": 5.8e-6,
                        "model_from_units_inl_max_diff_lsb": 8.7e-6, "model_from_units_dnl_max_diff_lsb": 1.1e-6}
        held = [p["mismatch"] for p in points.values()]
        run["mismatch"] = {
            "limit_rel": 0.15,
            "worst": {"error_rel": max(h["carries"]["15->16"]["error_rel"] for h in held), "point": POINTS[0],
                      "carry": "15->16", "ratio": held[0]["carries"]["15->16"]["ratio"]},
            "rms_error": {c: _rms([h["carries"][c]["ratio"] - 1 for h in held]) for c in CARRIES[-2:]},
            "pooled": {c: {"predicted": 0.05, "monte_carlo": 0.05, "ratio": 1.0, "error_rel": 0.0}
                       for c in CARRIES[-2:]}}
    return run


def _tools(block: str, cell: str, area: float, nwell: str) -> dict:
    """Layout checks, area, both DRC decks, LVS and each corner's R-C extraction, all clean."""
    styles = list(RC_STYLE.values())
    folder = f"/synthetic/build/{block}"
    return {
        "gds": f"{folder}/layout/{cell}.gds", "gds_sha256": "0" * 64, "geometry_sha256": "2" * 64,
        "layout_checks": {"guard_ring": {"ok": True, "message": f"guard ring: closed round every diffusion of {cell}"},
                          "nwell_ring": {"ok": True, "message": f"n-well ring: {nwell}"}},
        "area_um2": area,
        "area": {"area_um2": area, "width_um": round(area / 17.61, 3), "height_um": 17.61, "klayout_area_um2": area,
                 "split": {"parts_um2": {"ring": 0.06 * area, "devices": 0.24 * area, "resistors": 0.02 * area,
                                         "wiring": 0.68 * area}, "step_um": 0.01, "raster_box_um2": area}},
        "drc": {"klayout": 0, "klayout_rules": {}, "klayout_error": None,
                "klayout_decks": {"main": 0, "pin_over_drawing": 0, "zero_area": 0},
                "klayout_groups": ["feol", "beol", "offgrid", "seal", "floating_met"],
                "left_to_tile": "density (met_min_ca_density.lydrc) and fill: checked only on a finished tile",
                "magic": 0, "magic_rules": {}, "magic_error": None},
        "lvs": {"property_errors": False, "pins_ok": True, "empty_cells": False, "black_boxes": [],
                "summary": "Circuits match uniquely.", "netgen_passed": True,
                "pin_order": {"passed": True, "problems": [], "subckts": 1, "instances": 0, "layout_pins": []},
                "layout_netlist": f"{folder}/signoff/extract_lvs/{cell}_lvs.spice",
                "unique_match": True, "match": True},
        "rc": {style: {"netlist": f"{folder}/signoff/extract_rc_{k}/{cell}_rc.spice", "devices": 136,
                       "resistors": 5503, "r_total_ohm": 9.8e5 * (1 + 0.3 * k), "capacitors": 644,
                       "c_total_f": 6.2e-13 * (1 + 0.2 * k)} for k, style in enumerate(styles)},
        "steps": {},
        "seconds": {"sizing": 0.9, "layout": 4.2, "layout_checks": 8.3, "drc_lvs_rcx": 21.0},
        "ngspice_seconds": {"schematic_sweeps": 89.5, "schematic_monte_carlo": 91.5, "extracted_sweeps": 193.1,
                            "extracted_monte_carlo": 91.8, "schematic_mismatch_prediction": 180.0},
        "schematic_reused_from": None, "misses": [], "passed": True,
    }


def _head(block: str, cell: str, lumped: list, predicted: dict) -> dict:
    return {"block": block, "cell": cell, "bits": BITS, "gds_source": "drawn", "stop_at_first_miss": False,
            "form": "full", "points": list(POINTS), "seed": SEED, "sizing_sha256": "1" * 64,
            "rc_style": dict(RC_STYLE), "rc_lumped": lumped, "predicted": predicted,
            "devices": {"sky130_fd_pr__nfet_01v8": 136} if block == "cs" else
            {"sky130_fd_pr__nfet_01v8": 69, "sky130_fd_pr__pfet_01v8": 130, "sky130_fd_pr__res_high_po_0p35": 4}}


def cs_result(mc_count: int | None = None) -> dict:
    """A passing sign-off of the 5-bit cs DAC. mc_count: samples per point of every Monte Carlo run (default the
    spec's short count, as `patap signoff --short` runs it everywhere and the full sign-off on each R-C netlist; the
    spec's full count, the full sign-off's on the schematic, judges each point's own sigma)."""
    count = spec.monte_carlo()["count_short"] if mc_count is None else mc_count
    predicted = {"sigma_unit": 0.0159, "sigma_dnl_lsb": dict(PREDICTED_SIGMA_DNL),
                 "sigma_inl_lsb": {"1": 0.0156, "2": 0.0217, "3": 0.0262, "4": 0.0297, "7": 0.0370, "8": 0.0387,
                                   "15": 0.0442, "16": 0.0442, "max": 0.0442},
                 "supply_current": 41.29e-6, "supply_split": {"output": 40e-6, "reference": 1.29e-6, "vdd": 0.0},
                 "full_scale": {"nominal": 40e-6, "pvt_error_rel": 0.025, "sigma_rel": 0.0161,
                                "worst_rel_3sigma": 0.0734, "budget": {"reference unit mismatch": 0.0159}},
                 "area_um2": 1723.0, "area_split": {"units": 299.3, "width_um": 97.9, "height_um": 17.6},
                 "output_compliance_v": 0.355,
                 "per_point": {p: {"sigma_unit": 0.0133, "sigma_dnl_lsb": dict(PREDICTED_SIGMA_DNL),
                                   "full_scale_sigma_rel": 0.0135} for p in POINTS}}
    result = _head("cs", "cs_dac_b5", [], predicted)
    result["figures"] = {c: {v: {t: _cs_figure(c, t, v) for t in TEMPS} for v in CS_VIEWS} for c in CORNERS}
    result["mc"] = {"schematic": _cs_mc("schematic", CORNERS, LOADS, count),
                    **{f"extracted_{c}": _cs_mc(f"extracted_{c}", [c], ("vdd2",), count) for c in CORNERS}}
    result.update(_tools("cs", "cs_dac_b5", 1724.019,
                         "cs_dac_b5 has no p+ diffusion in an n-well (no pfet)"))
    return result


# ---- the V-to-I ---------------------------------------------------------------------------------------------------
def _vtoi_figure(corner: str, temp: str, view: str) -> dict:
    """One point of one V-to-I view as blocks.vtoi.signoff keeps it (bench.point_figures)."""
    i, v = _index(corner, temp), VTOI_VIEWS.index(view)
    r_design = 9998.7 * (1 + 0.0002 * i)
    gain_error = -0.004 - 0.0005 * i - 0.0003 * v
    v_in = [k * LSB_V for k in range(CODES)]
    iout = [0.11e-6 + x / r_design * (1 + gain_error) for x in v_in]
    pm_fs = 69.0 + 0.2 * i + 0.1 * v
    fig = {"v_in": v_in, "iout": iout, "v_x": [x + 0.001 for x in v_in],
           "full_scale_current": iout[-1], "zero_code_current": iout[0], "transconductance_s": 1 / r_design,
           "r_vi_design_ohm": r_design, "r_vi_sim_ohm": r_design * (1 - 4e-5),
           "gain_error": gain_error, "vx_error_v": {"1": 6.7e-4, str(CODES - 1): -1.6e-3},
           "vtoi_inl_lsb": 0.011 + 0.001 * i + 0.0002 * v, "dnl_0_to_1_lsb": -0.028,
           "supply_current_own": 5.95e-6 + 1e-9 * i, "supply_current": 5.95e-6 + iout[-1],
           "vbp_v": 0.60 + 0.001 * i, "v_iref_v": 0.787, "v_gate_full_scale": 1.10 + 0.001 * i,
           "output_compliance_v": 0.398 + 0.002 * i + 0.0005 * v, "compliance_1pct_v": 0.398 + 0.002 * i,
           "compliance_check": {"found": True, "iout_at_bench_voltage": iout[-1], "iout_at_zero_volt": 1.4e-18},
           "loop": {"code_1": {"loop_gain": 64.0, "unity_gain_hz": 1.11e6, "phase_dc_deg": -0.003,
                               "phase_margin_deg": pm_fs + 15.0, "bode": _bode(64.0, 1.11e6)},
                    "full_scale": {"loop_gain": 165.0, "unity_gain_hz": 3.34e6, "phase_dc_deg": -0.003,
                                   "phase_margin_deg": pm_fs, "bode": _bode(165.0, 3.34e6)}},
           "phase_margin_deg": pm_fs,
           "step": {"code_1": {"i_initial": iout[1], "i_final": iout[1] * 1.07, "overshoot": 0.0, "undershoot": 0.08,
                               "t_settle_s": 6.1e-7, "pm_from_overshoot_deg": 76.3},
                    "full_scale": {"i_initial": iout[-1], "i_final": iout[-1] * 1.002, "overshoot": 0.02,
                                   "undershoot": 0.62, "t_settle_s": 2.1e-7, "pm_from_overshoot_deg": 68.9}},
           "check": {"full_scale_vs_compliance_sweep_rel": 0.0, "gain_vs_design_r": gain_error - 0.0015,
                     "r_vi_sim_vs_equations": -4e-5,
                     "step_agrees_with_loop": {"code_1": True, "full_scale": True}}}
    if view == "extracted":
        fig["r_vi_extracted_ohm"] = r_design * (1 + 1e-4)
    else:
        fig["internal"] = {"tmon": float(temp), "temp_c": float(temp), "temp_circuit": float(temp),
                           "v_tail": 1.43, "i_pdio": 1.99e-6, "i_tail": 1.95e-6, "gm_in": 1.76e-5,
                           "cgg_in": 3.3e-13, "gm_load": 1.32e-5, "cgg_load": 1.5e-13, "gm_out": 7.9e-4,
                           "cgg_out": 3.6e-13, "gm_cc": 0.0, "cgg_cc": 4.2e-13}
    return fig


def _vtoi_mc_point(corner: str, temp: str, count: int, view_index: int) -> dict:
    i = _index(corner, temp)
    offsets = [0.09 * math.sin(2.3 * k + i + view_index) + 0.01 for k in range(count)]
    mean = sum(offsets) / count
    sigma = math.sqrt(sum((x - mean) ** 2 for x in offsets) / (count - 1)) if count > 1 else 0.0
    return {"corner": corner, "temp": temp, "count": count, "offset_sigma_lsb": sigma,
            "offset_sigma_v": sigma * LSB_V, "offset_mean_v": mean * LSB_V,
            "offset_min_lsb": min(offsets), "offset_max_lsb": max(offsets), "offset_vx_sigma_v": sigma * LSB_V,
            "missing_code_samples": 0, "first_step_min_lsb": 1.0 + min(min(offsets), 0.0),
            "gain_sigma_rel": 0.0057, "offsets_lsb": offsets}


def _vtoi_mc(view: str, corners, count: int) -> dict:
    parts = max(1, -(-count // 20))
    seeds = {c: [SEED * 10000 + 1000 * CORNERS.index(c) + k for k in range(parts)] for c in corners}
    v = 0 if view == "schematic" else 1
    return {"block": "vtoi", "count": count, "seed": SEED, "view": view, "run_seeds": seeds,
            "points": {f"{c}/{t}": _vtoi_mc_point(c, t, count, v) for c in corners for t in TEMPS},
            "predicted_offset_sigma_v": 1.12e-3,
            "runs": {f"vtoi_mc_{view}_{c}_seed{s}_n{min(count, 20)}": 9.0 for c in corners for s in seeds[c]}}


def vtoi_result(mc_count: int | None = None) -> dict:
    """A passing sign-off of the V-to-I cell. mc_count: samples per point (default the spec's full count, as its
    sign-off runs it: each point's offset sigma is judged on its own)."""
    count = spec.monte_carlo()["count"] if mc_count is None else mc_count
    predicted = {"area_um2": 1463.0, "supply_current": 46e-6, "supply_current_own": 6e-6, "phase_margin_deg": 64.2,
                 "phase_margin_tt_deg": 65.4, "offset_sigma_v": 1.12e-3, "offset_sigma_lsb": 0.087,
                 "output_compliance_v": 0.41, "vtoi_inl_lsb": 0.02}
    result = _head("vtoi", "vtoi_b5", ["vss", "vdd"], predicted)
    result["figures"] = {c: {v: {t: _vtoi_figure(c, t, v) for t in TEMPS} for v in VTOI_VIEWS} for c in CORNERS}
    result["mc"] = {"schematic": _vtoi_mc("schematic", CORNERS, count),
                    **{f"extracted_{c}": _vtoi_mc(f"extracted_{c}", [c], count) for c in CORNERS}}
    result.update(_tools("vtoi", "vtoi_b5", 1643.366, "closed round every pfet of vtoi_b5"))
    return result


# ---- one item at a time ---------------------------------------------------------------------------------------------
def mc_views(result: dict) -> list[str]:
    return list(result["mc"])


def mc_points(result: dict, view: str) -> list[str]:
    return list(result["mc"][view]["points"])


def mc_loads(result: dict, view: str) -> list:
    """A DAC run's loads; [None] for a cell's Monte Carlo, which has none."""
    return list(result["mc"][view].get("loads", [None]))


def set_path(result: dict, path, value) -> dict:
    target = result
    for key in path[:-1]:
        target = target[key]
    target[path[-1]] = value
    return result


def drop(result: dict, path) -> dict:
    target = result
    for key in path[:-1]:
        target = target[key]
    del target[path[-1]]
    return result


def set_figure(result: dict, corner: str, view: str, temp: str, key, value) -> dict:
    """One figure at one PVT point of one view; key may be a tuple of keys into it (("loop", "code_1",
    "phase_margin_deg"))."""
    keys = key if isinstance(key, tuple) else (key,)
    fig = result["figures"][corner][view][temp]
    # the .op bench reads the same circuit: a full scale or supply moved is moved in its readings too (a bench
    # whose second reading disagrees is a miss of its own, set through ("check", ...))
    check = fig.get("check") or {}
    for moved, readings in (("full_scale_current", ("full_scale_current_op_meter", "full_scale_current_op_kcl")),
                            ("supply_current", ("supply_current_op",))):
        if keys == (moved,):
            for reading in readings:
                if reading in check:
                    check[reading] = value * check[reading] / fig[moved]
    return set_path(result, ("figures", corner, view, temp) + keys, value)


def set_mc(result: dict, view: str, point: str, key, value, load: str | None = None,
           sample: int | None = None) -> dict:
    """One Monte Carlo figure at one point of one run (one load of a DAC's run; one entry of a per-sample list).
    A sample's full scale also moves the point's full_scale_min/max/mean, as the benches compute them; its sigma
    is left as it was (set it on its own)."""
    stats = result["mc"][view]["points"][point]
    if load is not None:
        stats = stats[load]
    if sample is None:
        stats[key] = value
        return result
    stats[key] = list(stats[key])
    stats[key][sample] = value
    if key == "full_scale_current":
        values = stats[key]
        stats["full_scale_min"], stats["full_scale_max"] = min(values), max(values)
        stats["full_scale_mean"] = sum(values) / len(values)
    return result


def fresh(result: dict) -> dict:
    return copy.deepcopy(result)
