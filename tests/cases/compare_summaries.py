"""Hand-made committed summaries (docs/signoff/<block>.json's shape, only the keys `patap compare` reads) for the
comparison's tests: values typed here, not computed by patap, each in its own place so that a reading can be traced
back to where it came from.

    summary(name, area=..., supply=...)    a rival signed off clean that meets every row
    fail_row(summary, rid, worst)          one row turned FAIL at `worst`
    set_path(summary, path, value)         anything else, by its keys from the top
"""
from __future__ import annotations

import copy

from patap import spec
from patap import check as spec_check

POINTS = ("tt/-40", "tt/27", "tt/125", "ss/-40", "ss/27", "ss/125", "ff/-40", "ff/27", "ff/125")


def _mc_point(i: int, count: int, fs0: float) -> dict:
    return {"count": count, "inl_abs_max": 0.10 + 0.001 * i, "dnl_abs_max": 0.20 + 0.001 * i,
            "full_scale_current": [fs0 + 1e-8 * (i + k) for k in range(count)],
            "sigma_dnl_major_carry_lsb": 0.05}


def _mc(view: str, count: int, loads: tuple, points) -> dict:
    return {"count": count, "seed": 11, "loads": list(loads),
            "points": {pt: {"corner": pt.split("/")[0], "temp": pt.split("/")[1],
                            **{load: _mc_point(i + 10 * j, count, 40e-6) for j, load in enumerate(loads)}}
                       for i, pt in enumerate(points)}}


def summary(name: str, area: float = 2000.0, supply: float = 45e-6) -> dict:
    rows = {}
    for r in spec.rows():
        if not spec.applies(r, name):
            continue
        status = spec_check.PASS if r["kind"] != "stretch" else "not measured"
        rows[r["id"]] = {"kind": r["kind"], "limit": spec_check.limit_text(r), "status": status,
                         "worst": None if r["kind"] == "stretch" else 1.0, "where": f"{name} {r['id']} here",
                         "margin": None if r["kind"] == "stretch" else 0.25}
    rows["area_um2"].update(worst=area, margin=1 - area / 3000)
    rows["supply_current"].update(worst=supply, where=f"{name} supply worst here")
    figures = {c: {v: {t: {"full_scale_current": 40e-6, "inl_abs_max": 0.05, "dnl_abs_max": 0.04}
                       for t in ("-40", "27", "125")} for v in ("schematic", "extracted")} for c in ("tt", "ss", "ff")}
    mc = {"schematic": _mc("schematic", 40, ("vdd2", "tap"), POINTS),
          **{f"extracted_{c}": _mc(f"extracted_{c}", 8, ("vdd2",), [p for p in POINTS if p.startswith(c)])
             for c in ("tt", "ss", "ff")}}
    return {"block": name, "cell": f"{name}_dac_b5", "bits": 5, "command": f"patap signoff {name}",
            "commit": "0123456789abcdef", "date": "2026-12-18", "form": "full", "passed": True, "misses": [],
            "drc": {"klayout": 0, "magic": 0},
            "lvs": {"match": True, "unique_match": True, "property_errors": False, "pin_order_problems": []},
            "layout_checks": {"guard_ring": True, "nwell_ring": True},
            "area_um2": area,
            "area": {"area_um2": area, "split": {"parts_um2": {"ring": 0.05 * area, "devices": 0.25 * area,
                                                              "resistors": 0.1 * area, "wiring": 0.6 * area}}},
            "devices": {"sky130_fd_pr__nfet_01v8": 100, "sky130_fd_pr__pfet_01v8": 20},
            "rows": rows, "result": {"block": name, "bits": 5, "area_um2": area, "figures": figures, "mc": mc}}


def fail_row(s: dict, rid: str, worst) -> dict:
    out = copy.deepcopy(s)
    out["rows"][rid].update(status=spec_check.FAIL, worst=worst, margin=-0.1)
    return out


def set_path(s: dict, path, value) -> dict:
    out = copy.deepcopy(s)
    node = out
    for k in path[:-1]:
        node = node[k]
    node[path[-1]] = value
    return out
