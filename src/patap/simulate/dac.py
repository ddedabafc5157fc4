"""The one set of DAC benches every rival runs: figures per corner and temperature, Monte Carlo, cross-checks.

Every bench connects the DAC by pin name (the block's pins), so a schematic and an extracted netlist run through
the same code. One ngspice process per corner holds all temperatures and codes; the corners run in parallel;
Monte Carlo runs all its samples in one process. Python only parses the numbers the decks write; what a block
adds (the probes its numpy model is fed, the model itself) comes through its hooks (patap.blocks).
"""
import re
from functools import lru_cache
from pathlib import Path

import numpy as np

from .. import io, kit, spec
from ..blocks import Block
from ..errors import PatapError
from ..figures.linearity import linearity
from ..figures.monte_carlo import mc_statistics
from ..netlist import render
from . import ngspice

FULL_SCALE_CHECK_REL = 0.005
SWEEP_QUANTITIES = ("iout", "ioutn", "i_supply", "i_vdd", "v_iref")


def temp_key(t: float) -> str:
    """Temperatures key the figure dicts as JSON would: '-40', '27', '125'."""
    return f"{float(t):g}"


@lru_cache(maxsize=None)
def lib_sections(model_lib: Path) -> frozenset[str]:
    text = Path(model_lib).read_text(errors="replace")
    return frozenset(m.lower() for m in re.findall(r"^\.lib\s+(\S+)\s*$", text, flags=re.M | re.I))


def section(name: str) -> str:
    lib = kit.model_lib()
    if name.lower() not in lib_sections(lib):
        raise PatapError(f"nokit: {lib} has no `.lib {name}` section (it has {', '.join(sorted(lib_sections(lib)))})")
    return name


def _compliance() -> dict:
    b = spec.bench()
    return {"tolerance": b["compliance_tolerance"], "window": b["compliance_window_v"], "step": b["compliance_step_v"]}


def _context(block: Block, sizing, dac_path, cell, corner: spec.Corner, rc_tag, section_name=None, probes=None,
             **kw) -> dict:
    return render.bench_context(sizing, block.pins(sizing), dac_path, cell, section_name or section(corner.process),
                                corner.vdd, spec.bench()["output_voltage_fraction_of_vdd"], rc_tag, corner.name,
                                probes=probes, **kw)


def _bench_voltage(corner_name: str) -> float:
    return spec.corner(corner_name).vdd * spec.bench()["output_voltage_fraction_of_vdd"]


def _probes(block: Block, sizing: dict, rc_tag: str) -> list:
    """Device names exist only in the schematic; an extracted netlist feeds its models from the sweep alone."""
    return list(block.probes(sizing, "schematic")) if rc_tag == "schematic" else []


# ---- runs ----------------------------------------------------------------------------------------------------
def sweep_run(block, sizing, dac_path, cell, corner_name, out_dir, rc_tag="schematic") -> ngspice.Run:
    c = spec.corner(corner_name)
    probes = _probes(block, sizing, rc_tag)
    b = _context(block, sizing, dac_path, cell, c, rc_tag, temps=spec.temperatures(), probes=probes,
                 compliance=_compliance())
    results = (b["results"], b["compliance_results"]) + ((b["probe_results"],) if probes else ())
    return ngspice.Run(f"{rc_tag}_{c.name}_sweep", Path(out_dir) / f"{rc_tag}_{c.name}_sweep",
                       render.sweep_bench(b), results)


def op_run(block, sizing, dac_path, cell, corner_name, out_dir, rc_tag="schematic") -> ngspice.Run:
    c = spec.corner(corner_name)
    b = _context(block, sizing, dac_path, cell, c, rc_tag, temps=spec.temperatures())
    return ngspice.Run(f"{rc_tag}_{c.name}_op", Path(out_dir) / f"{rc_tag}_{c.name}_op",
                       render.op_bench(b), (b["results"],))


def mc_run(block, sizing, dac_path, cell, count, seed, out_dir, rc_tag="schematic", corner_name=None,
           temp=None) -> ngspice.Run:
    mc = spec.monte_carlo()
    c = spec.corner(corner_name or mc["corner"])
    temp = float(mc["temp_c"] if temp is None else temp)
    probes = _probes(block, sizing, rc_tag)
    b = _context(block, sizing, dac_path, cell, c, rc_tag, section_name=section(f"{c.process}_mm"), probes=probes,
                 count=int(count), temp=temp)
    name = f"mc_{rc_tag}_{c.name}_{temp_key(temp)}C_seed{int(seed)}_n{int(count)}"
    results = (b["results"],) + ((b["probe_results"],) if probes else ())
    return ngspice.Run(name, Path(out_dir) / name, render.mc_bench(b), results, seed=int(seed))


# ---- parsing -------------------------------------------------------------------------------------------------
def _by_temp(rows, temps, codes, where) -> dict[str, dict[int, dict]]:
    out = {temp_key(t): {} for t in temps}
    for r in rows:
        k = temp_key(r["temp_c"])
        if k not in out:
            raise PatapError(f"{where}: temperature {k} C was not asked for")
        out[k][int(round(r["code"]))] = r
    for k, per in out.items():
        if sorted(per) != sorted(codes):
            raise PatapError(f"{where}: at {k} C codes {sorted(per)} came back, {sorted(codes)} expected")
    return out


def parse_sweep(path: Path, bits: int, temps) -> dict[str, dict[str, np.ndarray]]:
    """{temp: {iout, ioutn, i_supply, i_vdd, v_iref: arrays over all codes}} from a sweep bench's results."""
    codes = list(range(1 << bits))
    per = _by_temp(ngspice.read_wrdata(path), temps, codes, path)
    return {k: {q: np.array([rows[c][q] for c in codes]) for q in SWEEP_QUANTITIES} for k, rows in per.items()}


def _per_temp(path: Path, temps, what: str) -> dict[str, dict[str, float]]:
    rows = {temp_key(r["temp_c"]): r for r in ngspice.read_wrdata(path)}
    want = [temp_key(t) for t in temps]
    if sorted(rows) != sorted(want):
        raise PatapError(f"{path}: {what} gave temperatures {sorted(rows)}, {want} expected")
    return {k: {q: v for q, v in rows[k].items() if q != "temp_c"} for k in want}


def parse_op(path: Path, temps) -> dict[str, dict[str, float]]:
    return _per_temp(path, temps, "op bench")


def parse_compliance(path: Path, temps) -> dict[str, dict[str, float]]:
    return _per_temp(path, temps, "compliance sweep")


def parse_probes(path: Path, temps, probes: list) -> dict[str, dict[str, float]]:
    """{temp: {probe name: value}} from a sweep's probes file."""
    rows = {temp_key(r["temp_c"]): r for r in ngspice.read_wrdata(path)}
    want = [temp_key(t) for t in temps]
    if sorted(rows) != sorted(want):
        raise PatapError(f"{path}: probes at temperatures {sorted(rows)}, {want} expected")
    return {k: {p.name: rows[k][p.name.lower()] for p in probes} for k in want}


def parse_mc(files: dict, bits: int, count: int, probes: list) -> dict:
    """(samples, codes) arrays of iout and i_supply, and {probe: (samples,)} if measured."""
    n = 1 << bits
    iout = np.full((count, n), np.nan)
    isup = np.full((count, n), np.nan)
    path = files[render.RESULTS]
    for r in ngspice.read_wrdata(path):
        s, c = int(round(r["sample"])), int(round(r["code"]))
        if not (0 <= s < count and 0 <= c < n):
            raise PatapError(f"{path}: sample {s} code {c} is outside {count} samples x {n} codes")
        iout[s, c], isup[s, c] = r["iout"], r["i_supply"]
    if np.isnan(iout).any():
        raise PatapError(f"{path}: {int(np.isnan(iout).sum())} of {count * n} sample-code points are missing")
    out = {"iout": iout, "i_supply": isup, "probes": []}
    if probes:
        rows = {int(round(r["sample"])): r for r in ngspice.read_wrdata(files[render.PROBES])}
        if sorted(rows) != list(range(count)):
            raise PatapError(f"{files[render.PROBES]}: probes of samples {sorted(rows)}, 0..{count - 1} expected")
        out["probes"] = [{p.name: rows[s][p.name.lower()] for p in probes} for s in range(count)]
    return out


# ---- figures -------------------------------------------------------------------------------------------------
def model_check(sim_lin: dict, model_currents) -> dict:
    """How far a numpy model's INL/DNL is from the simulated one, in LSB."""
    m = linearity(model_currents)
    return {"inl_abs_max": m["inl_abs_max"], "dnl_abs_max": m["dnl_abs_max"], "monotonic": m["monotonic"],
            "inl_max_diff_lsb": float(np.max(np.abs(np.subtract(m["inl"], sim_lin["inl"])))),
            "dnl_max_diff_lsb": float(np.max(np.abs(np.subtract(m["dnl"], sim_lin["dnl"]))))}


def point_figures(sweep: dict, compliance: dict | None = None, vout: float | None = None) -> dict:
    """The figures of one corner and temperature from its sweep arrays (and its compliance sweep)."""
    lin = linearity(sweep["iout"])
    fig = {
        "full_scale_current": float(sweep["iout"][-1]),
        "supply_current": float(sweep["i_supply"][-1]),
        "vdd_current": float(sweep["i_vdd"][-1]),
        "zero_code_current": float(sweep["iout"][0]),
        "v_iref": float(sweep["v_iref"][-1]),
        **lin,
        "iout": sweep["iout"].tolist(),
    }
    if compliance is not None:
        found = compliance["v_compliance"] >= 0
        # never a current source below the bench voltage: its compliance is at least the bench voltage
        fig["output_compliance_v"] = compliance["v_compliance"] if found else vout
        fig["compliance_check"] = {"found": found, "iout_at_bench_voltage": compliance["i_at_bench"],
                                   "iout_at_zero_volt": compliance["i_at_zero"]}
    return fig


def _add_checks(block: Block, sizing: dict, fig: dict, op: dict | None, probes: dict | None,
                sweep: dict) -> None:
    check = {}
    if op is not None:
        fs = fig["full_scale_current"]
        check["full_scale_current_op_meter"] = op["iout_meter"]
        check["full_scale_current_op_kcl"] = op["iout_kcl"]
        check["supply_current_op"] = op["i_supply"]
        check["full_scale_rel_diff"] = max(abs(op["iout_meter"] - fs), abs(op["iout_kcl"] - fs)) / fs
        check["full_scale_agrees"] = check["full_scale_rel_diff"] <= FULL_SCALE_CHECK_REL
    measured = {"iout": np.asarray(sweep["iout"]), "probes": probes or {}}
    for name, currents in block.models(sizing, measured).items():
        check[name] = model_check(fig, currents)
    if probes:
        check["probes"] = probes
    fig["check"] = check


def _default_out(block: Block, out_dir) -> Path:
    return Path(out_dir) if out_dir is not None else io.build_dir(block.name) / "sim"


def figures(block: Block, sizing: dict, dac_netlist_path, cell: str, corners=None, out_dir=None,
            rc_tag: str = "schematic", checks: bool = True, workers: int | None = None) -> dict:
    """{corner: {temp: figures}} of the DAC netlist at each corner (default: every corner of the spec).

    One sweep process per corner, in parallel; with `checks` also the .op bench (full scale measured with other
    ammeters) and the block's numpy models fed by the sweep (and its probes). Comparisons land under each
    point's "check". Writes <out_dir>/<rc_tag>_figures.json with the figures and every run's wall time.
    """
    out = _default_out(block, out_dir)
    names = [c.name for c in spec.corners()] if corners is None else list(corners)
    temps = spec.temperatures()
    bits = sizing["bits"]
    probes = _probes(block, sizing, rc_tag)
    runs = []
    for name in names:
        runs.append(sweep_run(block, sizing, dac_netlist_path, cell, name, out, rc_tag))
        if checks:
            runs.append(op_run(block, sizing, dac_netlist_path, cell, name, out, rc_tag))
    done = ngspice.run_many(runs, workers)
    result = {}
    for name in names:
        sweep_files = done[f"{rc_tag}_{name}_sweep"].files
        sweep = parse_sweep(sweep_files[render.RESULTS], bits, temps)
        compliance = parse_compliance(sweep_files[render.COMPLIANCE], temps)
        measured_probes = parse_probes(sweep_files[render.PROBES], temps, probes) if probes else {}
        op = parse_op(done[f"{rc_tag}_{name}_op"].files[render.RESULTS], temps) if checks else None
        result[name] = {}
        for t in temps:
            k = temp_key(t)
            fig = point_figures(sweep[k], compliance[k], _bench_voltage(name))
            if checks:
                _add_checks(block, sizing, fig, op[k], measured_probes.get(k), sweep[k])
            result[name][k] = fig
    io.write_json(out / f"{rc_tag}_figures.json",
                  {"cell": cell, "netlist": str(Path(dac_netlist_path).resolve()), "rc_tag": rc_tag,
                   "figures": result, "runs": {n: round(d.wall_s, 3) for n, d in done.items()}})
    return result


def mc_figures(block: Block, sizing: dict, dac_netlist_path, cell: str, count: int | None = None,
               seed: int | None = None, out_dir=None, rc_tag: str = "schematic", corner_name: str | None = None,
               temp: float | None = None) -> dict:
    """Mismatch Monte Carlo at one corner and temperature (default: the spec's): per-sample INL/DNL, worst case,
    carry-DNL sigma, full-scale spread.

    count defaults to the spec's count_short, seed to its seed. All samples run in one ngspice process. With the
    schematic, each sample's probes also feed the block's numpy models (check: model vs ngspice).
    """
    mc = spec.monte_carlo()
    count = int(mc["count_short"] if count is None else count)
    seed = int(mc["seed"] if seed is None else seed)
    if count < 1:
        raise PatapError(f"Monte Carlo needs at least one sample, got {count}")
    out = _default_out(block, out_dir)
    bits = sizing["bits"]
    corner = spec.corner(corner_name or mc["corner"])
    temp = float(mc["temp_c"] if temp is None else temp)
    probes = _probes(block, sizing, rc_tag)
    run = mc_run(block, sizing, dac_netlist_path, cell, count, seed, out, rc_tag, corner.name, temp)
    done = ngspice.run_many([run], 1)[run.name]
    data = parse_mc(done.files, bits, count, probes)
    stats = mc_statistics(data["iout"])
    fs = data["iout"][:, -1]
    predicted = sizing.get("predicted", {})
    result = {"corner": corner.name, "temp": temp_key(temp), "count": count, "seed": seed, "rc_tag": rc_tag,
              **stats,
              "full_scale_current": fs.tolist(),
              "full_scale_sigma_rel": float(np.std(fs, ddof=1) / np.mean(fs)) if count >= 2 else None,
              "supply_current": data["i_supply"][:, -1].tolist(),
              "predicted_sigma_dnl_lsb": predicted.get("sigma_dnl_lsb"),
              "predicted_full_scale_sigma_rel": predicted.get("full_scale", {}).get("sigma_rel"),
              "wall_s": round(done.wall_s, 3)}
    if data["probes"]:
        diffs = {}
        for s, (sim, probe_values) in enumerate(zip(stats["samples"], data["probes"])):
            measured = {"iout": data["iout"][s], "probes": probe_values}
            for name, currents in block.models(sizing, measured).items():
                diffs.setdefault(name, []).append(model_check(sim, currents))
        result["check"] = {f"{name}_{k}": max(d[k] for d in ds) for name, ds in diffs.items()
                           for k in ("inl_max_diff_lsb", "dnl_max_diff_lsb")}
        result["probes"] = data["probes"]     # each sample's probes: the element spreads the models were fed
    io.write_json(out / f"{run.name}.json", result)
    return result


def netlist_decks(block: Block, sizing: dict, corner: str, out_dir) -> dict[str, Path]:
    """The schematic netlist and every bench deck for one corner, ready to run by hand in out_dir:
    `cd out_dir && ngspice -b <bench>.sp`. The Monte Carlo deck uses the corner's _mm section."""
    c = spec.corner(corner)
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    dac = io.write_text_atomic(out / f"{sizing['cell']}.spice", block.schematic(sizing))
    probes = _probes(block, sizing, "schematic")
    mc = spec.monte_carlo()
    written = {"dac": dac}
    benches = {
        "sweep": (render.sweep_bench, {"temps": spec.temperatures(), "probes": probes,
                                       "compliance": _compliance()}, None),
        "op": (render.op_bench, {"temps": spec.temperatures()}, None),
        "mc": (render.mc_bench, {"count": int(mc["count_short"]), "probes": probes, "temp": float(mc["temp_c"])},
               section(f"{c.process}_mm")),
    }
    for name, (fn, kw, section_name) in benches.items():
        b = _context(block, sizing, dac, sizing["cell"], c, "schematic", section_name=section_name, **kw)
        b["results"] = f"{name}_results.txt"
        b["probe_results"], b["compliance_results"] = f"{name}_probes.txt", f"{name}_compliance.txt"
        deck = f"{block.name}_{c.name}_{name}.cir"
        written[name] = io.write_text_atomic(out / deck, fn(b))
        written[f"{name}_script"] = io.write_text_atomic(out / f"{block.name}_{c.name}_{name}.sp",
                                                         render.ng_script(deck, int(mc["seed"])))
    written["spiceinit"] = io.write_text_atomic(out / ".spiceinit", render.spiceinit())
    return written
