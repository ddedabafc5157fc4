"""What the V-to-I's sign-off runs on its netlists (bench.py), what signoff.json keeps of it, the misses only this
cell can have, and the lines it prints: the four functions every block's sign-off module gives (see
patap.simulate.dac_signoff).

Views: "schematic" at the nine PVT points, and each corner's R-C netlist ("extracted", in the extraction style
the spec table pairs with the corner) at its three temperatures. The offset Monte Carlo runs the spec's full
count at every point of both views: the cell is small (a 40-sample corner costs a few seconds), so each point's
offset sigma is judged on its own, as `patap dnl --mc 40` judges a DAC's.
"""
from __future__ import annotations

from pathlib import Path

from patap.errors import attempt
from patap.io import cores
from patap.simulate.dac_signoff import mc_presence_misses, per_corner, present

from . import bench

# what signoff.json keeps of a point (the per-code vectors stay in the run folders' JSON, but for iout and v(x))
KEEP = ("v_in", "iout", "v_x", "full_scale_current", "zero_code_current", "transconductance_s", "r_vi_design_ohm",
        "r_vi_extracted_ohm", "r_vi_sim_ohm", "gain_error", "vx_error_v", "vtoi_inl_lsb", "dnl_0_to_1_lsb", "supply_current_own",
        "supply_current", "vbp_v", "v_iref_v", "v_gate_full_scale", "output_compliance_v", "compliance_1pct_v",
        "compliance_check", "loop", "phase_margin_deg", "step", "check", "internal")


def _keep(temps: dict) -> dict:
    return {t: {k: f[k] for k in KEEP if k in f} for t, f in temps.items()}


def schematic(block, sizing: dict, netlist: Path, out: Path, timer, plan):
    reasons, mc = {}, {}
    with timer("schematic_benches"):
        figs, reasons["schematic benches"] = attempt(
            lambda: bench.figures(sizing, netlist, out, "schematic", plan.points, workers=cores()))
    with timer("schematic_monte_carlo"):
        mc["schematic"], reasons["schematic Monte Carlo"] = attempt(
            lambda: bench.monte_carlo(sizing, netlist, out, "schematic", plan.mc_count("cell", "schematic"),
                                      plan.seed, plan.points, workers=cores()))
    figures = {corner: {"schematic": _keep(temps)} for corner, temps in (figs or {}).items()}
    return figures, present(mc), present(reasons)


def extracted(block, sizing: dict, netlists: dict, out: Path, plan):
    def figures(name, path):
        return {"extracted": _keep(bench.figures(sizing, path, out, f"extracted_{name}", plan.at(name),
                                                 cores())[name])}

    def monte(name, path):
        return bench.monte_carlo(sizing, path, out, f"extracted_{name}", plan.mc_count("cell", "extracted"),
                                 plan.seed, plan.at(name), workers=cores())
    return per_corner(netlists, figures, monte)


def _points(result: dict):
    for corner, views in result.get("figures", {}).items():
        for view, temps in views.items():
            for temp, fig in temps.items():
                yield f"{corner}/{temp}C/{view}", fig


def misses(result: dict) -> list[str]:
    """The gain against 1/R_vi beyond bench.GAIN_TOLERANCE; a loop without a unity-gain crossing or that is not
    negative feedback at DC; a figure its second reading disagrees with (the step against the loop's margin, the
    compliance sweep's full scale against the transfer's, R_vi as simulated against the kit's equations); a Monte
    Carlo sample whose offset makes a missing code; a Monte Carlo missing on a view."""
    out = []
    for where, fig in _points(result):
        if not abs(fig["gain_error"]) <= bench.GAIN_TOLERANCE:     # "not <=": a NaN misses too
            out.append(f"gain at {where}: full scale {fig['full_scale_current'] * 1e6:.2f} uA is "
                       f"{100 * fig['gain_error']:+.1f} % off v_fs / R_vi ({fig['r_vi_design_ohm']:.0f} ohm at that "
                       f"point); the V-to-I must give 1/R_vi within {100 * bench.GAIN_TOLERANCE:.0f} %")
        for code, loop in fig["loop"].items():
            if not loop["unity_gain_hz"] > 0:
                out.append(f"loop at {where}, {code}: no unity-gain crossing between {bench.LOOP_F_HZ[0]:g} and "
                           f"{bench.LOOP_F_HZ[1]:g} Hz (loop gain {loop['loop_gain']:.3g} at DC)")
            if not (abs(loop["phase_dc_deg"]) <= bench.LOOP_DC_PHASE_MAX_DEG and loop["phase_margin_deg"] <= 180.0):
                out.append(f"loop at {where}, {code}: phase {loop['phase_dc_deg']:.1f} deg at "
                           f"{bench.LOOP_F_HZ[0]:g} Hz, not a negative-feedback loop (0 expected; margin "
                           f"{loop['phase_margin_deg']:.1f} deg)")
        check = fig["check"]
        for code, agrees in check["step_agrees_with_loop"].items():
            if not agrees:
                out.append(f"step at {where}, {code}: overshoot {100 * fig['step'][code]['overshoot']:.1f} % implies "
                           f"{fig['step'][code]['pm_from_overshoot_deg']:.1f} deg, the loop gain "
                           f"{fig['loop'][code]['phase_margin_deg']:.1f} deg: the two benches disagree")
        if not abs(check["full_scale_vs_compliance_sweep_rel"]) <= bench.COMPLIANCE_SWEEP_AGREEMENT:
            out.append(f"compliance sweep at {where}: its full scale at the bench voltage is "
                       f"{100 * check['full_scale_vs_compliance_sweep_rel']:+.2f} % off the transfer's")
        if not abs(check["r_vi_sim_vs_equations"]) <= bench.R_VI_AGREEMENT:
            out.append(f"R_vi at {where}: {fig['r_vi_sim_ohm']:.0f} ohm as simulated is "
                       f"{100 * check['r_vi_sim_vs_equations']:+.1f} % off the kit's resistor equations at the drawn "
                       f"length")
    for view, mc in (result.get("mc") or {}).items():
        for point, p in mc["points"].items():
            if p["missing_code_samples"]:
                out.append(f"missing code at {point}/{view}: {p['missing_code_samples']} of {p['count']} samples "
                           f"have an offset below -1 LSB (worst {p['offset_min_lsb']:.2f} LSB): codes 0 and 1 give "
                           f"the same current")
    return out + mc_presence_misses(result)


def summary(result: dict) -> list[str]:
    lines = []
    for corner, views in result["figures"].items():
        for view, temps in views.items():
            f = list(temps.values())
            if not f:
                continue
            lines.append(
                f"  {corner} {view:10} full scale {min(x['full_scale_current'] for x in f) * 1e6:.2f}.."
                f"{max(x['full_scale_current'] for x in f) * 1e6:.2f} uA, gain error "
                f"{min(x['gain_error'] for x in f) * 100:+.2f}..{max(x['gain_error'] for x in f) * 100:+.2f} %, "
                f"|INL| {max(x['vtoi_inl_lsb'] for x in f):.3f} LSB, phase margin >= "
                f"{min(x['phase_margin_deg'] for x in f):.1f} deg, compliance {max(x['output_compliance_v'] for x in f):.3f}"
                f" V, own supply {max(x['supply_current_own'] for x in f) * 1e6:.2f} uA")
    for view, mc in (result.get("mc") or {}).items():
        pts = mc["points"].values()
        lines.append(f"  MC {view} ({mc['count']} x {len(mc['points'])} points, seed {mc['seed']}): offset sigma "
                     f"{min(p['offset_sigma_lsb'] for p in pts):.3f}..{max(p['offset_sigma_lsb'] for p in pts):.3f} LSB "
                     f"(hand {mc['predicted_offset_sigma_v'] * 1e3:.2f} mV), worst offset "
                     f"{min(p['offset_min_lsb'] for p in pts):+.2f} LSB, missing codes "
                     f"{sum(p['missing_code_samples'] for p in pts)}")
    return lines
