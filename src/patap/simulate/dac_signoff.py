"""What a DAC's sign-off runs on its netlists (the one set of DAC benches, patap.simulate.dac), what it keeps of
them in signoff.json, the misses only a DAC can have, and the lines it prints.

Every block names the module of its sign-off benches (Block.signoff_module); a module gives the same four functions:

    schematic(block, sizing, netlist, out, timer, plan) -> (figures {corner: {view: {temp: fig}}}, mc {view}, reasons)
    extracted(block, sizing, netlists {corner: path}, out, plan) -> (figures, mc, reasons)

`plan` (patap.simulate.plan.Plan) names the PVT points and each Monte Carlo's count and seed: the full sign-off's,
or the specification's short form.
    misses(result) -> [str]          what the benches found that fails the sign-off, beside the spec rows
    summary(result) -> [str]         lines to print under the DRC/LVS verdict

The schematic benches run while the layout is drawn and signed off; the extracted ones on each corner's R-C
netlist (the extraction style the spec table pairs with the corner). A bench that fails (ngspice did not converge,
a net it reads is missing) gives no figures: `reasons` holds why, {"extracted benches at ss": "failed: ..."}, and
every other bench still runs.
"""
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import spec
from ..errors import attempt
from ..io import cores
from . import dac as benches
from . import dac_loops, mismatch
from ..figures import loop as loop_figs

# The specification: "A numpy DAC model fed the extracted unit values must match ngspice INL within 0.1 LSB." Held
# at every point and view of the sign-off (each block model fed that point's own sweep, and where the bench reads
# them each device's value: on the schematic, and on the extracted netlist where the block finds its devices there,
# as r2r does) and in every Monte Carlo sample whose device values the bench reads: a larger difference is a miss
# (the signed-off cs DAC: 0.004 LSB at worst, on the tap load).
MODEL_INL_AGREEMENT_LSB = 0.1
# The .op bench reads full scale again with other ammeters (a 0 V source at the pin, and KCL at vss) at the same
# point: a sweep whose full scale the .op bench does not reproduce within this is a bench that cannot be trusted,
# and a miss, as the V-to-I's second readings are (the signed-off cs DAC: 1e-6 of full scale at worst).
FULL_SCALE_AGREEMENT_REL = benches.FULL_SCALE_CHECK_REL

# The Monte-Carlo-free prediction of the DNL sigma (patap.simulate.mismatch) against the schematic's Monte Carlo at
# the same point and load (vdd2), at the two top carries (7->8, 15->16): |predicted / Monte Carlo - 1| within this
# (issue 10), judged where the Monte Carlo has spec [monte_carlo] sigma_per_point_min_count samples. Recorded and
# printed, not yet a miss: a point's 40-sample sigma scatters +/-11 %, and a corner's three temperatures share its
# dies, so a right prediction falls outside 15 % at some corner and carry of a rival about 7 times in 10
# (docs/mismatch-prediction.md, with the measured figures); whether this gates is the project's decision.
PREDICTION_AGREEMENT_REL = 0.15
PREDICTION = "mismatch"    # a point's prediction in the schematic figures; its comparison in the Monte Carlo's point

# what signoff.json keeps of a point (the full per-code vectors stay in the run folders' JSON)
KEEP = ("full_scale_current", "supply_current", "vdd_current", "zero_code_current", "v_iref", "lsb", "inl",
        "dnl", "inl_abs_max", "dnl_abs_max", "monotonic", "dnl_carries", "output_compliance_v",
        "compliance_1pct_v", "compliance_check", "tap_input_v", "tap_margin_v", "v_out", "check")


def _figure_view(fig: dict) -> dict:
    return {k: fig[k] for k in KEEP if k in fig}


def views(view: str, temps: dict) -> dict:
    """One bench's figures per temperature -> the views signoff.json keeps: `view` (outputs at VDD/2) and
    `view`_tap (the tap mirror's input as the load)."""
    return {view: {t: _figure_view(f) for t, f in temps.items()},
            f"{view}_tap": {t: _figure_view(f["tap"]) for t, f in temps.items()}}


def schematic(block, sizing: dict, netlist: Path, out: Path, timer, plan):
    """The figures at the plan's PVT points on both loads, then the Monte Carlo at the plan's count (with the
    block's offset probes on the same samples, "schematic_offset"), on the schematic."""
    reasons = {}
    with timer("schematic_benches"):
        figs, reasons["schematic benches"] = attempt(lambda: benches.figures(
            block, sizing, netlist, sizing["cell"], plan.points, out_dir=out, rc_tag="schematic", workers=cores()))
    with timer("schematic_monte_carlo"):
        both, reasons["schematic Monte Carlo"] = attempt(lambda: benches.mc_with_offsets(
            block, sizing, netlist, sizing["cell"], plan.mc_count("dac", "schematic"), plan.seed, out_dir=out,
            points=plan.points, workers=cores()))
    mc = with_offsets("schematic", both)
    figures = {corner: views("schematic", temps) for corner, temps in (figs or {}).items()}
    with timer("schematic_mismatch_prediction"):
        predicted, reasons["schematic mismatch prediction"] = attempt(lambda: mismatch.predict(
            block, sizing, netlist, sizing["cell"], plan.points, out_dir=out, workers=cores()))
    attach_prediction(figures, mc.get("schematic"), predicted or {}, sizing["bits"])
    loop_figures, loop_mc, loop_reasons = schematic_loops(block, sizing, netlist, out, timer, plan)
    return merge_loops((figures, present(mc), present(reasons)), (loop_figures, loop_mc, loop_reasons))


def extracted(block, sizing: dict, netlists: dict, out: Path, plan):
    """Each corner runs on the R-C netlist of the extraction style the spec table pairs with it: the figures at
    the plan's temperatures of the corner on both loads, and the Monte Carlo at the plan's count (its own _mm
    section; the block's offset probes on the same samples, "extracted_<corner>_offset") at the same points.

    The extracted Monte Carlo runs on the vdd2 load only. On the tap load every code of a sweep needs gmin
    stepping (measured: the free output node; 6 s a sweep of the R-C netlist against 1 s on vdd2), which would
    make it 90 % of the sign-off's time; the tap load's effect (the output voltage moving with the code) is
    measured on the extracted netlist at every PVT point, and its interplay with mismatch in the schematic's
    short Monte Carlo, which runs on both loads."""
    def figures(name, path):
        return views("extracted", benches.figures(block, sizing, path, sizing["cell"], plan.at(name), out_dir=out,
                                                  rc_tag=f"extracted_{name}", workers=cores())[name])

    def monte(name, path):
        return benches.mc_with_offsets(block, sizing, path, sizing["cell"], plan.mc_count("dac", "extracted"),
                                       plan.seed, points=plan.at(name), out_dir=out, rc_tag=f"extracted_{name}",
                                       workers=cores(), loads=("vdd2",))
    with ThreadPoolExecutor(max_workers=1) as pool:
        loops = pool.submit(extracted_loops, block, sizing, netlists, out, plan)
        figs, both, reasons = per_corner(netlists, figures, monte)
        mc = {k: v for view, pair in both.items() for k, v in with_offsets(view, pair).items()}
        return merge_loops((figs, mc, reasons), loops.result())


def attach_prediction(figures: dict, mc: dict | None, predicted: dict, bits: int) -> None:
    """Each point's prediction into its schematic figures (PREDICTION), and where the schematic's Monte Carlo has
    the point, the two held against each other into the Monte Carlo's point (mismatch.compare_with_mc) and, over
    its points, into the Monte Carlo's PREDICTION: the worst and the rms of |predicted / Monte Carlo - 1|, and the
    sigmas pooled (rms) over the points, whose Monte Carlo holds 3 corners x its count of independent dies."""
    comparisons = {}
    for corner, temps in predicted.items():
        for temp, fig in temps.items():
            figures.setdefault(corner, {}).setdefault("schematic", {}).setdefault(temp, {})[PREDICTION] = fig
            point = (mc or {}).get("points", {}).get(f"{corner}/{temp}")
            if point is not None and "vdd2" in point:
                point[PREDICTION] = comparisons[f"{corner}/{temp}"] = mismatch.compare_with_mc(fig, point["vdd2"],
                                                                                               bits)
    if comparisons:
        mc[PREDICTION] = {"limit_rel": PREDICTION_AGREEMENT_REL, "worst": mismatch.worst_error(comparisons),
                          "rms_error": mismatch.rms_error(comparisons), "pooled": mismatch.pooled(comparisons)}


def prediction_disagreements(result: dict) -> list[str]:
    """At every point of the schematic's Monte Carlo with spec [monte_carlo] sigma_per_point_min_count samples or
    more: the prediction there, within PREDICTION_AGREEMENT_REL of the Monte Carlo's sigma at each top carry (a
    point with no prediction, or a Monte Carlo sigma of 0 or NaN, disagrees). Printed by summary(); not in misses()
    (PREDICTION_AGREEMENT_REL says why)."""
    least = int(spec.monte_carlo()["sigma_per_point_min_count"])
    out = []
    for name, point in ((result.get("mc") or {}).get("schematic") or {}).get("points", {}).items():
        if point.get("vdd2", {}).get("count", 0) < least:
            continue
        comparison = point.get(PREDICTION)
        if comparison is None:
            out.append(f"mismatch prediction at {name}: none to hold the Monte Carlo's {point['vdd2']['count']} "
                       f"samples against")
            continue
        for carry, c in comparison["carries"].items():
            if not c["error_rel"] <= PREDICTION_AGREEMENT_REL:       # a NaN misses too
                sampled = "no" if c["monte_carlo"] is None else f"{c['monte_carlo']:.4f}"
                out.append(f"mismatch prediction at {name}, DNL {carry}: sigma {c['predicted']:.4f} LSB predicted, "
                           f"{sampled} LSB over {comparison['count']} Monte Carlo samples (ratio "
                           f"{c['ratio']:.3f}; within {100 * PREDICTION_AGREEMENT_REL:g} % expected)")
    return out


def prediction_summary(result: dict) -> list[str]:
    """The prediction's sigma at the top carries over the points, held against the schematic's Monte Carlo (the
    worst and the rms of predicted / Monte Carlo - 1), and the ngspice seconds of each."""
    preds = [fig[PREDICTION] for views_ in result.get("figures", {}).values()
             for fig in views_.get("schematic", {}).values() if PREDICTION in fig]
    if not preds:
        return []
    carries = list(preds[0]["sigma"]["carries"])[-2:]
    text = (f"  mismatch prediction ({preds[0]['elements']} elements, {len(preds)} points): sigma "
            + ", ".join(f"DNL {c} {min(p['sigma']['carries'][c] for p in preds):.4f}.."
                        f"{max(p['sigma']['carries'][c] for p in preds):.4f}" for c in carries)
            + f" LSB, full scale {100 * max(p['sigma']['full_scale_rel'] for p in preds):.2f} % at most")
    lines = [text]
    held = ((result.get("mc") or {}).get("schematic") or {}).get(PREDICTION)
    if held and held["worst"]:
        worst = held["worst"]
        lines.append(f"  mismatch prediction against the Monte Carlo (vdd2): worst |pred/mc - 1| "
                     f"{worst['error_rel']:.3f} ({worst['point']}, {worst['carry']}), rms over the points "
                     + ", ".join(f"{c} {v:.3f}" for c, v in held["rms_error"].items()) + "; pooled over the points "
                     + ", ".join(f"{c} {p['ratio']:.3f}" for c, p in held["pooled"].items()))
    lines += [f"  not gated: {line}" for line in prediction_disagreements(result)]
    seconds = result.get("ngspice_seconds") or {}
    if "schematic_mismatch_prediction" in seconds:
        lines.append(f"  ngspice time: mismatch prediction {seconds['schematic_mismatch_prediction']:.1f} s, "
                     f"schematic Monte Carlo {seconds.get('schematic_monte_carlo', float('nan')):.1f} s (both "
                     f"loads and the offsets)")
    return lines


def with_offsets(view: str, both: tuple | None) -> dict:
    """signoff.json's "mc" entries of one view from mc_with_offsets' (Monte Carlo, offset figures): `view`, and
    `view`_offset where the block names an offset; nothing from a Monte Carlo that gave no result."""
    mc, offsets = both or (None, None)
    return present({view: mc, f"{view}_{OFFSET_MC}": offsets})


def present(parts: dict) -> dict:
    """The entries that hold something (a bench that gave no result has None)."""
    return {k: v for k, v in parts.items() if v is not None}


def per_corner(netlists: dict, figures, monte_carlo=None) -> tuple[dict, dict, dict]:
    """Each corner's R-C netlist through a block's benches, all at once: figures(name, path) -> that corner's
    views, monte_carlo(name, path) -> its Monte Carlo (none when None). Returns ({corner: views},
    {"extracted_<corner>": Monte Carlo}, {bench: why it gave nothing}); one corner's failure leaves the others'
    results."""
    with ThreadPoolExecutor(max_workers=max(1, 2 * len(netlists))) as pool:
        figs = {name: pool.submit(attempt, lambda n=name, p=path: figures(n, p)) for name, path in netlists.items()}
        mcs = {name: pool.submit(attempt, lambda n=name, p=path: monte_carlo(n, p))
               for name, path in netlists.items()} if monte_carlo else {}
        reasons = {}
        for name in netlists:
            reasons[f"extracted benches at {name}"] = figs[name].result()[1]
            if monte_carlo:
                reasons[f"extracted Monte Carlo at {name}"] = mcs[name].result()[1]
        return (present({name: job.result()[0] for name, job in figs.items()}),
                present({f"extracted_{name}": job.result()[0] for name, job in mcs.items()}), present(reasons))


def misses(result: dict) -> list[str]:
    """A tap input under the output compliance at any point and view; a full scale the .op bench does not
    reproduce (FULL_SCALE_AGREEMENT_REL); a numpy model whose INL is off ngspice's by more than
    MODEL_INL_AGREEMENT_LSB, at a point or in a Monte Carlo sample; a Monte Carlo missing on a view."""
    out = []
    for corner, views_ in result.get("figures", {}).items():
        for view, temps in views_.items():
            for temp, fig in temps.items():
                where = f"{corner}/{temp}C/{view}"
                if fig.get("tap_margin_v") is not None and not fig["tap_margin_v"] > 0:     # a NaN misses too
                    out.append(f"tap margin at {where}: the tap's input sits at "
                               f"{fig['tap_input_v']:.3f} V, below the output compliance (full scale 1 % low "
                               f"at {fig['tap_input_v'] - fig['tap_margin_v']:.3f} V)")
                out += agreement_misses(fig, where)
    for view, mc in (result.get("mc") or {}).items():
        for key, diff in ((mc or {}).get("check") or {}).items():
            if key.endswith("_inl_max_diff_lsb") and not diff <= MODEL_INL_AGREEMENT_LSB:   # NaN misses too
                out.append(f"numpy model {key[:-len('_inl_max_diff_lsb')]} in the Monte Carlo on {view}: its INL is "
                           f"{diff:.3f} LSB off ngspice's in a sample (the specification: within "
                           f"{MODEL_INL_AGREEMENT_LSB:g} LSB)")
    out += mc_presence_misses(result)
    out += loop_misses(result)
    return out


def full_scale_rel_diff(fig: dict) -> float | None:
    """How far the .op bench's two readings of full scale (the pin's ammeter, KCL at vss) are from the sweep's,
    relative to it, the larger of the two; None where no .op bench ran (the tap load)."""
    check = fig.get("check") or {}
    readings = [check[k] for k in ("full_scale_current_op_meter", "full_scale_current_op_kcl") if k in check]
    if not readings:
        return None
    fs = fig["full_scale_current"]
    worst = max(abs(r - fs) for r in readings)
    if fs == 0:        # a dead output: agreement only if the .op bench reads nothing either
        return 0.0 if worst == 0 else float("inf")
    return worst / abs(fs)


def agreement_misses(fig: dict, where: str) -> list[str]:
    """One point's second readings that disagree with its figures: the .op bench's full scale, each numpy model's
    INL (signoff.json keeps both under the point's "check")."""
    out = []
    rel = full_scale_rel_diff(fig)
    if rel is not None and not rel <= FULL_SCALE_AGREEMENT_REL:
        out.append(f"full scale at {where}: the sweep's {fig['full_scale_current'] * 1e6:.3f} uA is "
                   f"{100 * rel:.2f} % off the .op bench's (its own ammeters; within "
                   f"{100 * FULL_SCALE_AGREEMENT_REL:g} % expected)")
    for name, model in (fig.get("check") or {}).items():
        if isinstance(model, dict) and "inl_max_diff_lsb" in model \
                and not model["inl_max_diff_lsb"] <= MODEL_INL_AGREEMENT_LSB:
            out.append(f"numpy model {name} at {where}: its INL is {model['inl_max_diff_lsb']:.3f} LSB off "
                       f"ngspice's (the specification: within {MODEL_INL_AGREEMENT_LSB:g} LSB)")
    return out


def mc_presence_misses(result: dict) -> list[str]:
    """A sign-off without its Monte Carlo on a view (a bench failed or did not run, a view left out) cannot
    pass."""
    out = []
    if "schematic" not in (result.get("mc") or {}):
        out.append("no Monte Carlo on the schematic")
    for corner in result.get("figures", {}):
        if f"extracted_{corner}" not in (result.get("mc") or {}):
            out.append(f"{corner}: no Monte Carlo on the extracted netlist")
    return out


def summary(result: dict) -> list[str]:
    lines = []
    for corner, views_ in result["figures"].items():
        for view, temps in views_.items():
            # a point whose sweep failed may still hold a loop's or a block's own bench's figures (its miss says
            # why the sweep's are missing)
            figs = [f for f in temps.values() if "full_scale_current" in f]
            if not figs:
                continue
            fs = [f["full_scale_current"] * 1e6 for f in figs]
            if "output_compliance_v" in figs[0]:
                tail = f"compliance {max(f['output_compliance_v'] for f in figs):.3f} V"
            else:
                tail = (f"tap input >= {min(f['tap_input_v'] for f in figs):.3f} V, margin >= "
                        f"{min(f.get('tap_margin_v', float('nan')) for f in figs):.3f} V")
            lines.append(f"  {corner} {view:14} full scale {min(fs):.3f}..{max(fs):.3f} uA, |INL| "
                         f"{max(f['inl_abs_max'] for f in figs):.3f}, |DNL| "
                         f"{max(f['dnl_abs_max'] for f in figs):.3f} LSB, {tail}")
    for view, mc in (result.get("mc") or {}).items():
        for load in mc.get("loads", []):          # an offset Monte Carlo has no loads: loop_summary prints it
            stats = [p[load] for p in mc["points"].values()]
            pooled = mc["pooled"][load]
            lines.append(
                f"  MC {view}{'' if load == 'vdd2' else '_' + load} ({mc['count']} x {len(stats)} points): |INL| "
                f"{max(s['inl_abs_max'] for s in stats):.3f}, |DNL| {max(s['dnl_abs_max'] for s in stats):.3f} "
                f"LSB, sigma(major carry) {pooled['sigma_dnl_major_carry_lsb']:.3f} LSB, full scale "
                f"{1e6 * min(s['full_scale_min'] for s in stats):.2f}.."
                f"{1e6 * max(s['full_scale_max'] for s in stats):.2f} uA (sigma "
                f"{100 * pooled['full_scale_sigma_rel']:.2f} %), pooled")
    return lines + agreement_lines(result) + loop_summary(result) + prediction_summary(result)


# ---- the loops inside the DAC (Block.loops, patap.simulate.dac_loops) and its offsets (Block.offsets) ----------
# A loop's gates beside the spec row phase_margin_deg (which check.py reads from each point's "phase_margin_deg",
# the worst loop and code there): the V-to-I's own (patap.figures.loop), held for every loop of a DAC. A loop must cross
# unity gain inside the bench's range, be negative feedback (its phase within LOOP_DC_PHASE_MAX_DEG of 0 at the
# lowest frequency), and its step at the break must tell the same margin (patap.figures.loop.step_agrees).
LOOP_DC_PHASE_MAX_DEG = loop_figs.LOOP_DC_PHASE_MAX_DEG
OFFSET_MC = "offset"      # a view's offset figures in signoff.json's "mc": "<view>_offset"


def schematic_loops(block, sizing: dict, netlist: Path, out: Path, timer, plan):
    """The block's loops at the plan's PVT points on the schematic; nothing for a block that names none (its offset
    rides on the schematic's Monte Carlo, schematic())."""
    reasons = {}
    with timer("schematic_loops"):
        figs, reasons["schematic loops"] = attempt(lambda: dac_loops.loops(
            block, sizing, netlist, out, "schematic", plan.points, workers=cores()))
    figures = {corner: {"schematic": temps} for corner, temps in (figs or {}).items()}
    return figures, {}, present(reasons)


def extracted_loops(block, sizing: dict, netlists: dict, out: Path, plan):
    """The block's loops on each corner's R-C netlist at the plan's temperatures of the corner (its offset rides on
    that netlist's Monte Carlo, extracted())."""
    def loops(name, path):
        return {"extracted": dac_loops.loops(block, sizing, path, out, f"extracted_{name}", plan.at(name),
                                             workers=cores()).get(name)}
    figs, _, reasons = per_corner(netlists, loops)
    figs = {corner: views_ for corner, views_ in figs.items() if views_["extracted"]}
    return figs, {}, {k.replace("benches", "loops"): v for k, v in reasons.items()}


def merge_loops(part: tuple, loops: tuple) -> tuple:
    """A benches' part (figures, Monte Carlo, reasons) with the loops' beside it: each point's loop figures into
    the point's figures of the same view (a point the benches gave nothing keeps the loops' alone)."""
    figures, mc, reasons = part
    loop_figures, loop_mc, loop_reasons = loops
    for corner, views_ in loop_figures.items():
        for view, temps in views_.items():
            for temp, fig in (temps or {}).items():
                figures.setdefault(corner, {}).setdefault(view, {}).setdefault(temp, {}).update(fig)
    return figures, {**mc, **loop_mc}, {**reasons, **loop_reasons}


def _loop_points(result: dict):
    for corner, views_ in result.get("figures", {}).items():
        for view, temps in views_.items():
            for temp, fig in temps.items():
                for name, codes in (fig.get("loops") or {}).items():
                    for code, loop in codes.items():
                        if isinstance(loop, dict):
                            yield f"{corner}/{temp}C/{view}", name, code, loop


def loop_misses(result: dict) -> list[str]:
    """Every loop at every point, view and code: a unity-gain crossing inside the bench's range, negative feedback
    at DC, and a step at the break that tells the same margin."""
    out = []
    for where, name, code, loop in _loop_points(result):
        if not loop["unity_gain_hz"] > 0:
            out.append(f"loop {name} at {where}, {code}: no unity-gain crossing between {dac_loops.LOOP_F_HZ[0]:g} "
                       f"and {dac_loops.LOOP_F_HZ[1]:g} Hz (loop gain {loop['loop_gain']:.3g} at DC)")
        if not (abs(loop["phase_dc_deg"]) <= LOOP_DC_PHASE_MAX_DEG and loop["phase_margin_deg"] <= 180.0):
            out.append(f"loop {name} at {where}, {code}: phase {loop['phase_dc_deg']:.1f} deg at "
                       f"{dac_loops.LOOP_F_HZ[0]:g} Hz, not a negative-feedback loop (0 expected; margin "
                       f"{loop['phase_margin_deg']:.1f} deg)")
        if not loop["step_agrees"]:
            out.append(f"loop {name} at {where}, {code}: the step at its break overshoots "
                       f"{100 * loop['step']['overshoot']:.1f} %, {loop['step']['pm_from_overshoot_deg']:.1f} deg, the "
                       f"loop gain {loop['phase_margin_deg']:.1f} deg: the two readings disagree")
    return out


def loop_summary(result: dict) -> list[str]:
    """Per view: each loop's worst margin and where, the step readings that agree; per offset Monte Carlo, the
    row's sigma over its points and each other offset it records."""
    lines = []
    worst: dict[tuple, tuple] = {}
    agree: dict[str, list] = {}
    for where, name, code, loop in _loop_points(result):
        view = where.rsplit("/", 1)[1]
        key = (view, name)
        if key not in worst or loop["phase_margin_deg"] < worst[key][0]:
            worst[key] = (loop["phase_margin_deg"], f"{where.rsplit('/', 1)[0]}, {code}")
        agree.setdefault(view, []).append(bool(loop["step_agrees"]))
    for view in dict.fromkeys(v for v, _ in worst):
        parts = [f"{name} >= {pm:.1f} deg ({at})" for (v, name), (pm, at) in worst.items() if v == view]
        lines.append(f"  loops {view}: phase margin {', '.join(parts)}; step readings agree "
                     f"{sum(agree[view])}/{len(agree[view])}")
    for view, mc in (result.get("mc") or {}).items():
        if not view.endswith(f"_{OFFSET_MC}"):
            continue
        pts = list(mc["points"].values())
        text = (f"  MC {view} ({mc['count']} x {len(pts)} points, seed {mc['seed']}): offset sigma "
                f"{min(p['offset_sigma_lsb'] for p in pts):.3f}..{max(p['offset_sigma_lsb'] for p in pts):.3f} LSB")
        for name in (k for k, v in pts[0].items() if isinstance(v, dict) and "offset_sigma_v" in v):
            sig = [1e3 * p[name]["offset_sigma_v"] for p in pts]
            text += f", {name} {min(sig):.2f}..{max(sig):.2f} mV"
        lines.append(text)
    return lines


def agreement_lines(result: dict) -> list[str]:
    """The numpy models' worst INL distance from ngspice's per view (its points, both loads) and per Monte Carlo
    (its worst sample), and the major carries' DNL on the extracted netlist: the specification's "fed the extracted
    values" and "7->8 and 15->16 at transistor level", in one place."""
    worst: dict[str, float] = {}
    carries: dict[str, float] = {}
    for views_ in result.get("figures", {}).values():
        for view, temps in views_.items():
            base = view.removesuffix("_tap")
            for fig in temps.values():
                for name, model in (fig.get("check") or {}).items():
                    if isinstance(model, dict) and "inl_max_diff_lsb" in model:
                        key = f"{name} on {base}"
                        worst[key] = max(worst.get(key, 0.0), model["inl_max_diff_lsb"])
                if base == "extracted":
                    for c in ("7->8", "15->16"):
                        if c in (fig.get("dnl_carries") or {}):
                            carries[c] = max(carries.get(c, 0.0), abs(fig["dnl_carries"][c]))
    for view, mc in (result.get("mc") or {}).items():
        for key, diff in ((mc or {}).get("check") or {}).items():
            if key.endswith("_inl_max_diff_lsb"):
                name = f"{key[:-len('_inl_max_diff_lsb')]} in the Monte Carlo on {view}"
                worst[name] = max(worst.get(name, 0.0), diff)
    lines = []
    if worst:
        lines.append("  numpy model against ngspice, worst INL distance (LSB; the specification: within "
                     f"{MODEL_INL_AGREEMENT_LSB:g}): " + ", ".join(f"{k} {v:.3f}" for k, v in worst.items()))
    if carries:
        lines.append("  major carries on the extracted netlist, every point and load: "
                     + ", ".join(f"|DNL {c}| <= {v:.3f}" for c, v in carries.items()) + " LSB")
    return lines
