"""Hold every measured figure against the spec table, and the misses against the one unmet list.

A gating row (binding, or derived by milestone 1) passes only when its worst value over every corner,
temperature, view (schematic and extracted) and Monte Carlo sample is inside its limit. A gating row that fails
or was not measured is a miss; CI fails when a miss is not on spec/unmet.toml, or when a row on that list now
passes. Stretch rows are printed only. A row that does not apply to the block (spec `applies_to`) is n/a.
"""
import math
from dataclasses import dataclass, field

from . import spec
from .figures.monte_carlo import pooled_sigmas

PASS, FAIL, NOT_MEASURED, NOT_APPLICABLE = "pass", "FAIL", "not measured", "n/a"


@dataclass
class Result:
    row: dict
    values: list = field(default_factory=list)  # (value, where) pairs
    status: str = NOT_MEASURED
    worst: object = None
    where: str = ""
    margin: float | None = None

    @property
    def id(self) -> str:
        return self.row["id"]

    @property
    def gates(self) -> bool:
        return spec.gates(self.row) and self.status != NOT_APPLICABLE


def limit_text(row: dict) -> str:
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    if "equals" in row:
        parts.append(f"== {row['equals']}")
    unit = "" if row["unit"] in ("1", "bool") else f" {row['unit']}"
    return " and ".join(parts) + unit


def judge(row: dict, values: list[tuple[object, str]]) -> Result:
    """Worst value of a row over all the places it was measured, its margin (fraction of the limit) and verdict."""
    result = Result(row=row, values=list(values))
    if not values:
        return result
    if "equals" in row:
        bad = [(v, w) for v, w in values if v != row["equals"]]
        result.worst, result.where = (bad[0] if bad else values[0])
        result.status = FAIL if bad else PASS
        return result
    margins = []
    for value, where in values:
        m = []
        if "min" in row:
            m.append((value - row["min"]) / abs(row["min"]))
        if "max" in row:
            m.append((row["max"] - value) / abs(row["max"]))
        margins.append((min(m), value, where))
    # a NaN margin (a figure that did not resolve) is the worst of all: NaN compares false both ways, and a plain
    # min() would keep it only where it came first
    result.margin, result.worst, result.where = min(margins, key=lambda t: (not math.isnan(t[0]), t[0]))
    result.status = PASS if result.margin >= 0 else FAIL
    return result


def _mc_values(out: dict, mc: dict, view: str) -> None:
    """A Monte Carlo run's figures at each PVT point and on each load: each sample's worst INL/DNL, full scale
    and supply; each point's sigmas when it has the spec's full count of samples (spec [monte_carlo]
    sigma_per_point_min_count; shorter runs are pooled by _pooled_mc_values)."""
    per_point = mc["count"] >= spec.monte_carlo()["sigma_per_point_min_count"]
    run = f"MC {mc['count']} samples seed {mc['seed']}"
    for point, p in mc["points"].items():
        for load in mc.get("loads", ["vdd2"]):
            s = p[load]
            where = f"{point}/{view}{'' if load == 'vdd2' else '_' + load} {run}"
            out["inl_abs_max"].append((s["inl_abs_max"], where))
            out["dnl_abs_max"].append((s["dnl_abs_max"], where))
            out["monotonic"].append((bool(s["monotonic"]), where))
            for k, value in enumerate(s.get("full_scale_current", [])):
                out["full_scale_current"].append((value, f"{where}, sample {k}"))
            for k, value in enumerate(s.get("supply_current", [])):
                out["supply_current"].append((value, f"{where}, sample {k}"))
            if per_point:
                if s.get("sigma_dnl_major_carry_lsb") is not None:
                    out["dnl_sigma_major_carry"].append((s["sigma_dnl_major_carry_lsb"], where))
                if s.get("full_scale_sigma_rel") is not None:
                    out["full_scale_sigma_rel"].append((s["full_scale_sigma_rel"], where))


def _pooled_mc_values(out: dict, runs: dict) -> None:
    """The sigma rows of the short runs, pooled (rms) over every point of a view: the schematic's 9 points, and
    the extracted view's 9 points over the three corners' R-C netlists (extracted_tt, _ss, _ff): 3 corners x the
    short count of independent samples each, where one point's own sigma would scatter +/-27 %."""
    groups: dict[tuple[str, str], list] = {}
    for view, mc in runs.items():
        if mc["count"] >= spec.monte_carlo()["sigma_per_point_min_count"]:
            continue
        group = _view_group(view)
        for p in mc["points"].values():
            for load in mc.get("loads", ["vdd2"]):
                groups.setdefault((group, load), []).append((p[load], mc))
    for (group, load), stats in groups.items():
        runs_text = ", ".join(sorted({f"seed {mc['seed']} x{mc['count']}" for _, mc in stats}))
        where = f"{group}{'' if load == 'vdd2' else '_' + load} MC {runs_text}, pooled over {len(stats)} points"
        pooled = pooled_sigmas([s for s, _ in stats])
        for row, key in (("dnl_sigma_major_carry", "sigma_dnl_major_carry_lsb"),
                         ("full_scale_sigma_rel", "full_scale_sigma_rel")):
            if pooled[key] is not None:
                out[row].append((pooled[key], where))


# The spec's sigma rows: judged per PVT point at the spec's full count, else pooled over a view's points
SIGMA_ROWS = ("dnl_sigma_major_carry", "full_scale_sigma_rel", "offset_sigma_lsb")


def _view_group(view: str) -> str:
    """The view a Monte Carlo run pools into: each corner's R-C netlist is one part of the extracted view."""
    return "extracted" if view.startswith("extracted") else view


def _cell_mc_values(out: dict, runs: dict) -> None:
    """A cell's Monte Carlo runs (no loads): each point's figures under the rows they speak to. A sigma row is
    judged per point when the run has the spec's full count, else on the rms over its view's points, the
    extracted view pooling the three corners' R-C netlists (as _pooled_mc_values does for a DAC)."""
    per_point_min = spec.monte_carlo()["sigma_per_point_min_count"]
    pooled: dict[tuple[str, str], list] = {}
    for view, mc in runs.items():
        run = f"MC {mc['count']} samples seed {mc['seed']}"
        for point, p in mc["points"].items():
            for rid in out:
                if rid not in p:
                    continue
                if rid in SIGMA_ROWS and mc["count"] < per_point_min:
                    pooled.setdefault((_view_group(view), rid), []).append((p[rid], run))
                else:
                    out[rid].append((p[rid], f"{point}/{view} {run}"))
    for (group, rid), values in pooled.items():
        rms = (sum(v * v for v, _ in values) / len(values)) ** 0.5
        runs_text = ", ".join(sorted({r for _, r in values}))
        out[rid].append((rms, f"{group} {runs_text}, pooled over {len(values)} points"))


def measured_values(signoff: dict) -> dict[str, list[tuple[object, str]]]:
    """Every figure of a signoff.json, filed under the spec row it speaks to, with where it was measured. A
    point's figures carry the rows they measure under the rows' own ids (full_scale_current, phase_margin_deg,
    ...); a DAC's Monte Carlo (per load) is read by _mc_values, a cell's by _cell_mc_values."""
    out: dict[str, list] = {r["id"]: [] for r in spec.rows()}
    if "bits" in signoff:
        out["resolution_bits"].append((signoff["bits"], "design"))
    if "area_um2" in signoff:
        out["area_um2"].append((signoff["area_um2"], "drawn bbox"))
    for corner, views in signoff.get("figures", {}).items():
        for view, temps in views.items():
            for temp, fig in temps.items():
                where = f"{corner}/{temp}C/{view}"
                for rid in out:
                    if rid in fig and fig[rid] is not None:
                        value = bool(fig[rid]) if rid == "monotonic" else fig[rid]
                        out[rid].append((value, where))
    runs = {view: mc for view, mc in (signoff.get("mc") or {}).items() if mc.get("points")}
    dac_runs = {view: mc for view, mc in runs.items() if "loads" in mc}
    for view, mc in dac_runs.items():
        _mc_values(out, mc, view)
    _pooled_mc_values(out, dac_runs)
    _cell_mc_values(out, {view: mc for view, mc in runs.items() if view not in dac_runs})
    return out


def evaluate(signoff: dict) -> list[Result]:
    """Every row judged for the block the sign-off is of (signoff["block"]; rows of other blocks are n/a)."""
    values = measured_values(signoff)
    block = signoff.get("block")
    results = []
    for row in spec.rows():
        if not spec.applies(row, block):
            results.append(Result(row=row, status=NOT_APPLICABLE))
        else:
            results.append(judge(row, values.get(row["id"], [])))
    return results


def problems(results: list[Result], unmet: dict[str, str]) -> list[str]:
    """What makes CI fail: gating misses not on the unmet list, and listed rows that now pass."""
    out = []
    gating = {r.id: r for r in results if spec.gates(r.row)}
    item_ids = {i["id"] for i in spec.items()}
    for rid in unmet:
        if rid not in gating and rid not in item_ids:
            out.append(f"unmet list names {rid!r}, which is no binding or derived row of the spec table")
    for r in gating.values():
        if r.status == NOT_APPLICABLE:
            continue
        if r.status != PASS and r.id not in unmet:
            out.append(f"{r.row['kind']} row {r.id} is {r.status} ({fmt(r.worst)} at {r.where or '-'}) and not "
                       f"on spec/unmet.toml")
        if r.status == PASS and r.id in unmet:
            out.append(f"{r.row['kind']} row {r.id} now passes: take it off spec/unmet.toml")
    return out


def item_problems(items: list[dict], unmet_items: dict[str, str], built: dict[str, bool]) -> list[str]:
    """The unmet list held both ways for the specification's items (spec [[item]]): an item not built must be on
    it, one built must not; an item that does not apply must say why and stand off it. built: item id -> whether
    it is built (tests/test_unmet_list.py decides, from each item's built_when)."""
    out = []
    known = {i["id"] for i in items}
    for iid in unmet_items:
        if iid not in known:
            out.append(f"unmet list names item {iid!r}, which is no item of the spec table")
    for i in items:
        iid = i["id"]
        if not i.get("applies", True):
            if not i.get("why_not"):
                out.append(f"item {iid} does not apply but says no why (why_not)")
            if iid in unmet_items:
                out.append(f"item {iid} does not apply: take it off spec/unmet.toml")
            continue
        if iid not in built:
            out.append(f"item {iid}: nothing decides whether it is built (built_when {i.get('built_when')})")
        elif built[iid] and iid in unmet_items:
            out.append(f"{i['kind']} {iid} ({i['brief']}) is built: take it off spec/unmet.toml")
        elif not built[iid] and iid not in unmet_items:
            out.append(f"{i['kind']} {iid} ({i['brief']}) is not built and not on spec/unmet.toml")
    return out


def fmt(value) -> str:
    if isinstance(value, bool) or value is None:
        return str(value)
    if isinstance(value, (int, float)):
        return f"{value:.4g}"
    return str(value)


def report(results: list[Result], unmet: dict[str, str], block: str | None = None) -> str:
    lines = [f"{'row':24} {'kind':8} {'limit':26} {'as the user wrote it':44} {'worst':>11} {'margin':>8}  {'status':12} where"]
    for r in results:
        margin = f"{100 * r.margin:+.1f}%" if r.margin is not None else "-"
        lines.append(f"{r.id:24} {r.row['kind']:8} {limit_text(r.row):26} {r.row['brief'][:44]:44} "
                     f"{fmt(r.worst):>11} {margin:>8}  {r.status:12} {r.where}")
    lines.append("")
    of = f" of {block}" if block else ""
    lines.append(f"Binding and derived rows{of} not yet met (spec/unmet.toml):" if unmet
                 else f"Binding and derived rows{of} not yet met: none")
    for rid, why in unmet.items():
        lines.append(f"  - {rid}: {why}")
    return "\n".join(lines)
