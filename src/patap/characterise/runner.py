"""Run the characterisation: every bench's processes at once (at most 3 ngspice), then the fits, then one JSON.

The JSON is written to a temporary file beside its target and renamed, so an interrupted run leaves the last
good result in place.
"""
from __future__ import annotations

import time
from pathlib import Path

from .. import kit, spec
from ..errors import PatapError
from ..io import write_json
from ..simulate import ngspice
from . import benches, fits

MAX_WORKERS = 3   # other jobs share the machine: never more than 3 ngspice processes at once


class StepClock:
    """Wall time of each named step, printed as it ends."""

    def __init__(self, echo=print):
        self.steps: dict[str, float] = {}
        self._echo = echo
        self._start = time.perf_counter()

    def lap(self, name: str, since: float) -> float:
        wall = time.perf_counter() - since
        self.steps[name] = round(wall, 2)
        self._echo(f"  {name}: {wall:.1f} s")
        return time.perf_counter()

    def total(self) -> float:
        return round(time.perf_counter() - self._start, 2)


def pvt_name(corner: str, temp_c: float) -> str:
    return f"{corner}/{temp_c:g}"


def _by_point(points: list[dict]) -> dict[str, list[dict]]:
    out: dict[str, list[dict]] = {}
    for p in points:
        out.setdefault(pvt_name(p["corner"], p["temp_c"]), []).append(p)
    return out


def cs_fits(points: list[dict]) -> dict:
    """Per PVT point: the one-constant Pelgrom fit, the two-term cs/cas fit (or why it is not defined) and the
    edge-term fit the pure functions use."""
    out = {}
    for name, group in _by_point(points).items():
        w = [p["w_um"] for p in group]
        lt = [p["l_total_um"] for p in group]
        s = [p["sigma_rel"] for p in group]
        out[name] = {
            "geometries": [f"{p['w_um']:g}/{p['l_total_um']:g}" for p in group],
            "single": fits.pelgrom_single(w, lt, s),
            "two_term_cs_cas": fits.two_term_cs_cas(w, [p["l_cs_um"] for p in group],
                                                    [p["l_cas_um"] for p in group], s),
            "edges": fits.pelgrom_edges(w, lt, s),
            "sampling_se_rel": max(p["sigma_rel_se"] / p["sigma_rel"] for p in group),
        }
    return out


def res_fits(points: list[dict]) -> dict:
    """Per PVT point: the R(L) line and both sigma models; per corner: each line term over temperature."""
    per_point = {}
    for name, group in _by_point(points).items():
        length = [p["l_um"] for p in group]
        per_point[name] = {
            "line": fits.resistance_line(length, [p["r_mean_ohm"] for p in group]),
            "sigma_area": fits.res_sigma_area(length, [p["sigma_rel"] for p in group]),
            "sigma_head": fits.res_sigma_head(length, [p["r_sigma_ohm"] for p in group],
                                              [p["r_mean_ohm"] for p in group]),
        }
    per_corner = {}
    for corner in sorted({p["corner"] for p in points}):
        names = [n for n in per_point if n.split("/")[0] == corner]
        temps = [float(n.split("/")[1]) for n in names]
        if len(temps) < 3:
            continue
        per_corner[corner] = {
            term: fits.temperature_quadratic(temps, [per_point[n]["line"][term] for n in names])
            for term in ("r_head_ohm", "r_per_um_ohm")}
    shift = {}
    for corner in per_corner:
        if corner != "tt" and "tt" in per_corner:
            shift[corner] = {term: per_corner[corner][term]["x_t0"] / per_corner["tt"][term]["x_t0"] - 1
                             for term in ("r_head_ohm", "r_per_um_ohm")}
    return {"per_point": per_point, "temperature": per_corner, "process_shift_vs_tt": shift}


def summary(data: dict) -> dict:
    """The headline numbers of a characterisation, for a reader of measured.json and for the run's last lines."""
    cs_fit = data["cs_unit"]["fits"]
    single_holds = all(f["single"]["holds"] for f in cs_fit.values())
    flow_notes_unit = {f"{q['corner']}/{q['temp_c']:g}": q["sigma_rel"] for q in data["cs_unit"]["points"]
                       if (q["w_um"], q["l_total_um"]) == (0.55, 2.64)}
    res = data["res_high_po_0p35"]
    res_tt27 = res["fits"]["per_point"].get("tt/27", {})
    tc = res["fits"]["temperature"].get("tt", {})
    taps = {}
    for q in data["tap_input"]["points"]:
        lowest = taps.get(q["device"])
        if lowest is None or q["v_node_v"] < lowest["v"]:
            taps[q["device"]] = {"v": q["v_node_v"], "at": f"{q['corner']}/{q['temp_c']:g}"}
    return {
        "cs_unit": {
            "model_used": "single" if single_holds else "edges",
            "single_constant_holds": single_holds,
            "a_i_pct_um": {n: round(f["single"]["a_i_pct_um"], 3) for n, f in cs_fit.items()},
            "single_max_abs_residual": {n: round(f["single"]["max_abs_residual"], 3) for n, f in cs_fit.items()},
            "edges_abc_pct": {n: [round(f["edges"][k], 3) for k in ("a_pct_um", "b_pct_um1p5", "c_pct_um1p5")]
                              for n, f in cs_fit.items()},
            "edges_max_abs_residual": {n: round(f["edges"]["max_abs_residual"], 3) for n, f in cs_fit.items()},
            "two_term_cs_cas": next(iter(cs_fit.values()))["two_term_cs_cas"].get("why", "fitted"),
            "sigma_rel_0p55_2p64": {n: round(v, 5) for n, v in flow_notes_unit.items()},
        },
        "res_high_po_0p35": {
            "tt27_r_head_ohm": round(res_tt27["line"]["r_head_ohm"], 1) if res_tt27 else None,
            "tt27_r_per_um_ohm": round(res_tt27["line"]["r_per_um_ohm"], 2) if res_tt27 else None,
            "tt_tc1_ppm_per_k": {t: round(1e6 * f["tc1_per_k"], 1) for t, f in tc.items()},
            "tt27_sigma_rel": {f"{q['l_um']:g}": round(q["sigma_rel"], 5) for q in res["points"]
                               if (q["corner"], q["temp_c"]) == ("tt", 27.0)},
            "area_law_holds": res_tt27["sigma_area"]["holds"] if res_tt27 else None,
            "head_model_holds": res_tt27["sigma_head"]["holds"] if res_tt27 else None,
            "process_shift_vs_tt": {c: {t: round(v, 4) for t, v in d.items()}
                                    for c, d in res["fits"]["process_shift_vs_tt"].items()},
        },
        "pair_a_vt_mv_um": {f"{q['device']} {q['w_um']:g}/{q['l_um']:g}": round(q["a_vt_pair_mv_um"], 2)
                            for q in data["pair_a_vt"]["points"]},
        "tap_input_lowest_v": taps,
    }


def characterise(short: bool = False, run_root: Path = Path("build/characterise"), workers: int = MAX_WORKERS,
                 seed: int = 1, echo=print) -> dict:
    """Run every bench of the plan and return the measured.json content (not written)."""
    if not 1 <= workers <= MAX_WORKERS:
        raise PatapError(f"workers must be 1..{MAX_WORKERS} (the machine is shared), got {workers}")
    p = benches.plan(short=short, seed=seed)
    clock = StepClock(echo)
    echo(f"patap characterise ({p.mode}): {p.n_cs} cs copies x {len(p.cs_geometries)} geometries, "
         f"{p.n_res} resistors x {len(p.res_lengths_um)} lengths, {p.n_pair} pair copies, seed {p.seed}")
    since = time.perf_counter()
    all_runs = benches.runs(p, Path(run_root) / p.mode)
    since = clock.lap(f"render {len(all_runs)} decks", since)
    done = ngspice.run_many(all_runs, workers=workers)
    for name, d in done.items():
        echo(f"    {name}: {d.wall_s:.1f} s")
    since = clock.lap(f"ngspice, {len(all_runs)} processes on {workers} workers", since)

    chunks = benches.cs_chunks(p)
    geometries = [g for chunk in chunks for g in chunk]
    cs_points = [pt for c in p.cs_corners for i, chunk in enumerate(chunks)
                 for pt in benches.parse_cs(done[f"cs_unit/{c}/{i}"], c, chunk, p.n_cs, p.temps_c, p.seed + i)]
    cs_points.sort(key=lambda q: (p.cs_corners.index(q["corner"]), q["temp_c"]))   # stable: geometry order stays
    res_points = [pt for c in p.res_corners
                  for pt in benches.parse_res(done[f"res/{c}"], c, p.res_lengths_um, p.n_res, p.res_temps_c)]
    pair_points = [pt for d, _, _ in benches.PAIR_DEVICES
                   for pt in benches.parse_pair(done[f"pair/{d}"], d, p.n_pair)]
    tap_points = [pt for c in p.tap_corners for pt in benches.parse_tap(done[f"tap/{c}"], c, p.temps_c)]
    versions = sorted({benches.ngspice_version(d) for d in done.values()})
    since = clock.lap("parse", since)

    cs_fit = cs_fits(cs_points)
    res_fit = res_fits(res_points)
    since = clock.lap("fits", since)

    def walls(prefix: str) -> dict:
        return {n.partition("/")[2] or n: round(d.wall_s, 2) for n, d in done.items() if n.split("/")[0] == prefix}

    data = {
        "what": "patap kit characterisation (patap.characterise): measured on the kit's models in ngspice",
        "mode": p.mode,
        "seed": p.seed,
        "ngspice": versions[0] if len(versions) == 1 else versions,
        "kit": kit.SUPPORTED_KIT,
        "model_lib": str(kit.model_lib().relative_to(kit.pdk_root().parent)),
        "pvt_points": [{"name": pvt_name(c.name, t), "corner": c.name, "vdd": c.vdd, "temp_c": float(t)}
                       for c in spec.corners() for t in spec.temperatures()],
        "cs_unit": {
            "conditions": {
                "n_copies": p.n_cs, "seed": p.seed, "sections": {c: benches.mm_section(c) for c in p.cs_corners},
                "processes_per_corner": len(chunks),
                "seeds": f"process i of a corner (geometries in order, {len(chunks[0])} a process) uses seed "
                         f"{p.seed} + i, the same in every corner (common random numbers across PVT)",
                "unit": "nfet_01v8 self-cascode: cs (W, 3/4 L_total) under cas (W, 1/4 L_total), gates on one bias "
                        "node, cas drain through an ON nfet switch (W/0.15, gate at vdd) to an output at VDD/2",
                "bias": "one diode-connected copy of the unit (cas drain = gates) fed by an ideal source of "
                        "the unit current",
                "unit_current": "0.5 * kp * (W / L_total) * Vov^2",
                "kp_a_per_v2": kit.NFET_KP_A_PER_V2, "overdrive_v": benches.CS_OVERDRIVE_V,
                "output_fraction_of_vdd": benches.CS_OUTPUT_FRACTION_OF_VDD,
                "measured": "current into each copy's output through its own 0 V source; sigma over copies",
            },
            "geometries": geometries,
            "points": cs_points,
            "fits": cs_fit,
        },
        "res_high_po_0p35": {
            "conditions": {"n_copies": p.n_res, "seed": p.seed, "device": benches.RES_MODEL,
                           "w_um": kit.RES_HIGH_PO_W_UM, "current_a": benches.RES_CURRENT_A,
                           "sections": {c: benches.mm_section(c) for c in p.res_corners},
                           "temps_c": list(p.res_temps_c),
                           "measured": "each copy fed by its own ideal current source, r1 and sub at ground; "
                                       "R = V / I"},
            "points": res_points,
            "fits": res_fit,
        },
        "pair_a_vt": {
            "conditions": {"n_copies": p.n_pair, "seed": p.seed, "section": benches.PAIR_SECTION,
                           "vdd": spec.corner(benches.PAIR_CORNER).vdd, "temp_c": benches.PAIR_TEMP_C,
                           "current_a": {d: i for d, _, i in benches.PAIR_DEVICES},
                           "method": "sigma of Vgs of diode-connected copies, each at its own fixed current "
                                     "(W/L = 1, about 0.3 V overdrive); A_VT(pair) = sqrt(2) * sigma(Vgs) * "
                                     "sqrt(W L). Includes every mismatch term of the model (vth0, voff, toxe)."},
            "points": pair_points,
        },
        "tap_input": {
            "conditions": {"current_a": benches.TAP_CURRENT_A,
                           "circuit": "diode-connected PMOS, source and body at vdd, gate = drain sunk by an "
                                      "ideal current source; nominal corner sections (no mismatch)"},
            "points": tap_points,
        },
        "wall_s": {"cs_unit": walls("cs_unit"), "res_high_po_0p35": walls("res"), "pair_a_vt": walls("pair"),
                   "tap_input": walls("tap"), "steps": clock.steps, "total": clock.total()},
    }
    return {"summary": summary(data)} | data


def write_json_atomic(path: Path, data: dict) -> Path:
    """measured.json as the committed file is written: indent 1, atomically (patap.io)."""
    return write_json(path, data, indent=1)