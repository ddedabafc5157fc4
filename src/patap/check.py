"""Hold every measured figure against the spec table, and the misses against the one unmet list.

A binding row passes only when its worst value over every corner, temperature, view (schematic and extracted)
and Monte Carlo sample is inside its limit. A binding row that fails or was not measured is a miss; CI fails
when a miss is not on spec/unmet.toml, or when a row on that list now passes. Stretch rows are printed only.
"""
from dataclasses import dataclass, field

from . import spec

PASS, FAIL, NOT_MEASURED = "pass", "FAIL", "not measured"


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


def _limit_text(row: dict) -> str:
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    if "equals" in row:
        parts.append(f"== {row['equals']}")
    return " and ".join(parts) + f" {row['unit']}"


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
    result.margin, result.worst, result.where = min(margins, key=lambda t: t[0])
    result.status = PASS if result.margin >= 0 else FAIL
    return result


def measured_values(signoff: dict) -> dict[str, list[tuple[object, str]]]:
    """Every figure of a signoff.json, filed under the spec row it speaks to, with where it was measured."""
    out: dict[str, list] = {r["id"]: [] for r in spec.rows()}
    if "bits" in signoff:
        out["resolution_bits"].append((signoff["bits"], "design"))
    if "area_um2" in signoff:
        out["area_um2"].append((signoff["area_um2"], "drawn bbox"))
    for corner, views in signoff.get("figures", {}).items():
        for view, temps in views.items():
            for temp, fig in temps.items():
                where = f"{corner}/{temp}C/{view}"
                out["full_scale_current"].append((fig["full_scale_current"], where))
                out["supply_current"].append((fig["supply_current"], where))
                out["monotonic"].append((bool(fig["monotonic"]), where))
                out["inl_abs_max"].append((fig["inl_abs_max"], where))
                out["dnl_abs_max"].append((fig["dnl_abs_max"], where))
    mc = signoff.get("mc")
    if mc:
        where = f"{mc['corner']} MC {mc['count']} samples seed {mc['seed']}"
        out["inl_abs_max"].append((mc["inl_abs_max"], where))
        out["dnl_abs_max"].append((mc["dnl_abs_max"], where))
        out["monotonic"].append((bool(mc["monotonic"]), where))
    return out


def evaluate(signoff: dict) -> list[Result]:
    values = measured_values(signoff)
    return [judge(row, values.get(row["id"], [])) for row in spec.rows()]


def problems(results: list[Result], unmet: dict[str, str]) -> list[str]:
    """What makes CI fail: binding misses not on the unmet list, and listed rows that now pass."""
    out = []
    binding = {r.id: r for r in results if r.row["kind"] == "binding"}
    for rid in unmet:
        if rid not in binding:
            out.append(f"unmet list names {rid!r}, which is no binding row of the spec table")
    for r in binding.values():
        if r.status != PASS and r.id not in unmet:
            out.append(f"binding row {r.id} is {r.status} ({fmt(r.worst)} at {r.where or '-'}) and not on "
                       f"spec/unmet.toml")
        if r.status == PASS and r.id in unmet:
            out.append(f"binding row {r.id} now passes: take it off spec/unmet.toml")
    return out


def fmt(value) -> str:
    if isinstance(value, bool) or value is None:
        return str(value)
    if isinstance(value, (int, float)):
        return f"{value:.4g}"
    return str(value)


def report(results: list[Result], unmet: dict[str, str]) -> str:
    lines = [f"{'row':26} {'kind':8} {'limit':26} {'brief':44} {'worst':>11} {'margin':>8}  {'status':12} where"]
    for r in results:
        margin = f"{100 * r.margin:+.1f}%" if r.margin is not None else "-"
        lines.append(f"{r.id:26} {r.row['kind']:8} {_limit_text(r.row):26} {r.row['brief'][:44]:44} "
                     f"{fmt(r.worst):>11} {margin:>8}  {r.status:12} {r.where}")
    lines.append("")
    lines.append("Binding rows not yet met (spec/unmet.toml):" if unmet else "Binding rows not yet met: none")
    for rid, why in unmet.items():
        lines.append(f"  - {rid}: {why}")
    return "\n".join(lines)
