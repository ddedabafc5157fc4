"""The three rivals side by side, from their committed full sign-offs (docs/signoff/<block>.json), and the choice the
user asked for: "that choice made on drawn, signed-off area, not on habit".

    column(name, summary)        one rival's figures, every one read from its summary (where it was found beside it)
    unsigned(name, why)          a rival with no current full sign-off: shown as such, never left out
    choose(columns)              the winner: the least drawn area among the rivals signed off clean (DRC 0 on both
                                 decks, LVS a unique match, the layout checks closed) that meet every binding and
                                 derived row; else none, and for each rival what stops it
    page(report) / text(report)  docs/compare.md and what `patap compare` prints, from one template

A stretch row gates nothing (the brief: "a row marked stretch is measured and printed, and gates nothing"); a row on
the unmet list still stops a rival: the list says why a row is missed, it does not make the row met.
"""
from __future__ import annotations

import math
from pathlib import Path

import jinja2

from .. import spec
from .. import check as spec_check

GATING_KINDS = ("binding", "derived")
TEMPLATE = "compare.md.j2"
AREA_PICTURE = "compare-area.png"         # beside docs/compare.md
LAYOUT_PICTURE = "datasheet/{name}-layout.png"   # each rival's datasheet's (patap datasheet), beside it too
SPLIT_PARTS = ("devices", "resistors", "wiring", "ring")


def _points(mc: dict):
    """(view, point, load, statistics) of every Monte Carlo point of a DAC summary (offset runs have no loads)."""
    for view, run in mc.items():
        for load in run.get("loads") or ():
            for point, p in (run.get("points") or {}).items():
                if isinstance(p.get(load), dict):
                    yield view, point, load, p[load], run.get("count")


def _extreme(found: list[tuple[float, str]], pick) -> dict:
    """{"value", "where"} of the least (pick=min) or greatest (pick=max) value; the first such where values tie."""
    if not found:
        return {"value": None, "where": "not measured"}
    best = pick(v for v, _ in found)
    return {"value": best, "where": next(w for v, w in found if v == best)}


def full_scale_extremes(result: dict) -> dict:
    """Least and greatest full-scale current over every PVT point, view and load, nominal and every Monte Carlo
    sample: {"min": {"value", "where"}, "max": {...}}."""
    found = []
    for corner, views in (result.get("figures") or {}).items():
        for view, temps in views.items():
            for temp, fig in temps.items():
                if isinstance(fig.get("full_scale_current"), (int, float)):
                    found.append((fig["full_scale_current"], f"{corner}/{temp}/{view}"))
    for view, point, load, stats, count in _points(result.get("mc") or {}):
        for i, value in enumerate(stats.get("full_scale_current") or []):
            found.append((value, f"{point} {view} {load} Monte Carlo sample {i} of {count}"))
    return {"min": _extreme(found, min), "max": _extreme(found, max)}


def worst_linearity(result: dict, figure: str, extracted: bool) -> dict:
    """The worst |INL| or |DNL| (figure "inl_abs_max" / "dnl_abs_max") over the Monte Carlo of the schematic
    (extracted False) or of the R-C netlists with their nominal sweeps (True): {"value", "where", "points",
    "samples"}."""
    found, points, dies = [], set(), {}
    for view, point, load, stats, count in _points(result.get("mc") or {}):
        if view.startswith("extracted") != extracted or not isinstance(stats.get(figure), (int, float)):
            continue
        found.append((stats[figure], f"{point} {view} {load}, {count} samples"))
        points.add(point)
        dies[(view, point)] = count or 0      # a point's samples are the same dies on both loads
    samples = sum(dies.values())
    if extracted:
        for corner, views in (result.get("figures") or {}).items():
            for view, temps in views.items():
                for temp, fig in temps.items():
                    if view.startswith("extracted") and isinstance(fig.get(figure), (int, float)):
                        found.append((fig[figure], f"{corner}/{temp}/{view} nominal"))
    out = _extreme(found, max)
    out.update({"points": len(points), "samples": samples})
    return out


MAJOR_CARRIES = ("7->8", "15->16")


def predicted_sigma(result: dict) -> dict:
    """The Monte-Carlo-free prediction of the major-carry DNL sigma (patap.simulate.mismatch, in each schematic
    point's figures): its greatest over the points and carries, where, and how it held against the schematic's Monte
    Carlo (the worst |predicted / Monte Carlo - 1| and the ratio pooled over the points, per carry)."""
    found = []
    for corner, views in (result.get("figures") or {}).items():
        for temp, fig in (views.get("schematic") or {}).items():
            carries = ((fig.get("mismatch") or {}).get("sigma") or {}).get("carries") or {}
            found += [(carries[c], f"{corner}/{temp} {c}") for c in MAJOR_CARRIES if isinstance(carries.get(c), float)]
    out = _extreme(found, max)
    held = ((result.get("mc") or {}).get("schematic") or {}).get("mismatch") or {}
    out["worst_error"] = held.get("worst")
    out["pooled_ratio"] = {c: (held.get("pooled") or {}).get(c, {}).get("ratio") for c in MAJOR_CARRIES}
    return out


def column(name: str, summary: dict) -> dict:
    """One signed-off rival's figures, each beside where its summary has it."""
    rows = summary["rows"]
    result = summary["result"]
    devices = summary.get("devices") or {}
    split = ((summary.get("area") or {}).get("split") or {}).get("parts_um2") or {}
    drc, lvs = summary["drc"], summary["lvs"]
    clean = (drc.get("klayout") == 0 and drc.get("magic") == 0 and bool(lvs.get("match"))
             and bool(lvs.get("unique_match")) and not lvs.get("property_errors")
             and not lvs.get("pin_order_problems") and all(summary["layout_checks"].values()))
    return {
        "name": name, "signed_off": True, "cell": summary.get("cell"), "bits": summary["bits"],
        "commit": summary.get("commit"), "date": summary.get("date"), "command": summary.get("command"),
        "passed": bool(summary["passed"]), "misses": list(summary["misses"]), "clean": clean,
        "area_um2": summary["area_um2"], "area_split_um2": {p: split.get(p) for p in SPLIT_PARTS},
        "supply_current": _row(rows, "supply_current"),
        "full_scale": full_scale_extremes(result),
        "inl_schematic": worst_linearity(result, "inl_abs_max", False),
        "inl_extracted": worst_linearity(result, "inl_abs_max", True),
        "dnl_schematic": worst_linearity(result, "dnl_abs_max", False),
        "dnl_extracted": worst_linearity(result, "dnl_abs_max", True),
        "sigma_major_carry": _row(rows, "dnl_sigma_major_carry"),
        "sigma_major_carry_predicted": predicted_sigma(result),
        "output_compliance": _row(rows, "output_compliance_v"),
        "devices": dict(devices), "device_count": sum(devices.values()) if devices else None,
        "drc": {"klayout": drc.get("klayout"), "magic": drc.get("magic")},
        "lvs": {"match": lvs.get("match"), "unique_match": lvs.get("unique_match"),
                "property_errors": lvs.get("property_errors"), "pin_order_problems": lvs.get("pin_order_problems")},
        "layout_checks": dict(summary["layout_checks"]),
        "rows": {rid: dict(r) for rid, r in rows.items()},
    }


def _row(rows: dict, rid: str) -> dict:
    r = rows.get(rid)
    return {"value": r["worst"], "where": r["where"]} if r else {"value": None, "where": "no such row"}


def unsigned(name: str, why: str) -> dict:
    """A rival without a current full sign-off."""
    return {"name": name, "signed_off": False, "why": why}


def stops(col: dict) -> list[str]:
    """What keeps a rival from being chosen (nothing: it may be)."""
    if not col["signed_off"]:
        return [f"not signed off: {col['why']}"]
    out = []
    if not col["clean"]:
        out.append(f"layout not clean: DRC KLayout {col['drc']['klayout']}, Magic {col['drc']['magic']}; LVS "
                   f"{'unique match' if col['lvs']['unique_match'] else 'no unique match'}"
                   + ("; pin order wrong" if col["lvs"]["pin_order_problems"] else "")
                   + "".join(f"; {k.replace('_', ' ')} open" for k, ok in col["layout_checks"].items() if not ok))
    for rid, r in col["rows"].items():
        if r["kind"] in GATING_KINDS and r["status"] != spec_check.PASS:
            out.append(f"{r['kind']} row {rid} {r['status']}: {spec_check.fmt(r['worst'])} against {r['limit']} "
                       f"({r['where']})")
    return out


def choose(columns: list[dict]) -> dict:
    """{"winner": name or None, "why": text, "stops": {name: [what stops it]}, "order": [names by area]}: the least
    drawn area among the rivals nothing stops; a tie in area goes to the lower worst supply current."""
    stopped = {c["name"]: stops(c) for c in columns}
    able = [c for c in columns if not stopped[c["name"]]]
    able.sort(key=lambda c: (c["area_um2"], c["supply_current"]["value"]
                             if isinstance(c["supply_current"]["value"], (int, float)) else math.inf))
    if not able:
        return {"winner": None, "stops": stopped, "order": [],
                "why": "no rival meets every binding and derived row signed off clean: " + "; ".join(
                    f"{n}: {s[0]}" + (f" (and {len(s) - 1} more)" if len(s) > 1 else "") for n, s in stopped.items())}
    best = able[0]
    others = ", ".join(f"{c['name']} {c['area_um2']:.1f} um2" for c in able[1:])
    out_of_it = ", ".join(f"{n} ({s[0]})" for n, s in stopped.items() if s)
    why = (f"{best['name']}: the least drawn area, {best['area_um2']:.1f} um2, of the rivals that meet every binding "
           f"and derived row signed off clean" + (f" (against {others})" if others else "")
           + (f"; out of it: {out_of_it}" if out_of_it else ""))
    return {"winner": best["name"], "why": why, "stops": stopped, "order": [c["name"] for c in able]}


def report(columns: list[dict]) -> dict:
    """Everything `patap compare` writes (build/compare.json): the columns, the spec rows they are held to, and the
    choice."""
    rows = [{"id": r["id"], "kind": r["kind"], "limit": spec_check.limit_text(r)} for r in spec.rows()]
    return {"rivals": [c["name"] for c in columns], "columns": columns, "rows": rows, "choice": choose(columns)}


def area_picture(data: dict) -> bytes | None:
    """The signed-off rivals' drawn areas as bars split into their parts, with the area row's limit; None when no
    rival is signed off."""
    from . import plots        # matplotlib: only when a picture is drawn
    split = {c["name"]: c["area_split_um2"] for c in data["columns"] if c["signed_off"]}
    if not split:
        return None
    limit = spec.row("area_um2")["max"]
    commits = sorted({(c["commit"] or "unknown")[:7] for c in data["columns"] if c["signed_off"]})
    return plots.area_split(split, limit, "drawn area of each rival, split", f"patap compare: docs/signoff/*.json at "
                            f"{', '.join(commits)}")


def _environment() -> jinja2.Environment:
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(Path(__file__).parent)), undefined=jinja2.StrictUndefined,
                             trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
    env.filters["fmt"] = spec_check.fmt
    env.filters["um2"] = lambda v: "-" if v is None else f"{v:.1f}"
    env.filters["ua"] = lambda v: "-" if v is None else f"{v * 1e6:.2f}"
    env.filters["lsb"] = lambda v: "-" if v is None else f"{v:.3f}"
    env.filters["ratio"] = lambda v: "-" if v is None else f"{v:.3f}"
    env.filters["margin"] = lambda v: f"{100 * v:+.1f} %" if isinstance(v, (int, float)) else "-"
    return env


def page(data: dict) -> str:
    """docs/compare.md (each line without trailing blanks: the table's last cell ends in one)."""
    text = _environment().get_template(TEMPLATE).render(r=data, area_picture=AREA_PICTURE,
                                                        layout_picture=LAYOUT_PICTURE)
    return "\n".join(line.rstrip() for line in text.splitlines()) + "\n"
