"""The one set of DAC benches every rival runs: figures per corner and temperature, Monte Carlo, cross-checks.

Every bench connects the DAC by pin name (the block's pins), so a schematic and an extracted netlist run through
the same code, on two loads: "vdd2" (the outputs held at VDD/2) and "tap" (the tap mirror's diode-connected
input, so that the output voltage moves with the code). One ngspice process per corner holds all temperatures,
both loads and every code (one DC sweep of the code); the corners run in parallel. Monte Carlo runs at every PVT
point: processes of 20 samples, each drawing its samples one after another and running each at every
temperature of its corner; where a block names offsets (Block.offsets), the same samples also read its offset
probes at their codes, so that the offsets cost no process of their own. Python only parses the numbers the decks
write; what a block adds (the probes its numpy model is fed, the model itself) comes through its hooks
(patap.blocks).
"""
from __future__ import annotations

import re
from functools import lru_cache
from pathlib import Path
from typing import TYPE_CHECKING

import numpy as np

from .. import io, kit, spec
from ..errors import PatapError
from ..figures.linearity import linearity
from ..figures.monte_carlo import mc_statistics, pooled_sigmas
from ..netlist import render
from . import ngspice
from .plan import mc_parts

if TYPE_CHECKING:          # a type hint only: this layer takes a Block, it never imports the registry
    from ..blocks import Block

FULL_SCALE_CHECK_REL = 0.005
SWEEP_QUANTITIES = ("iout", "ioutn", "i_supply", "i_vdd", "v_iref", "v_out")
BENCHES = tuple(render.BENCH_IDS)                 # ("vdd2", "tap")
OFFSETS = "offsets.txt"    # a Monte Carlo run's offset probes (Block.offsets), beside its render.RESULTS
TEMP_CHECK_C = 1e-6                                # the circuit's temperature must be the one asked for
ANALYSIS_TEMP = re.compile(r"Doing analysis at TEMP\s*=\s*([-+0-9.eE]+)")
# ngspice's notes and warnings go to stderr; in a log where both streams were merged one can land inside a
# stdout line ("Doing analysis at TEMP = 1" "Note: Starting dynamic gmin stepping\n" "25.000000 and TNOM ...")
STDERR_NOTE = re.compile(r"(?:Note|Warning): [^\n]*\n")


def temp_key(t: float) -> str:
    """Temperatures key the figure dicts as JSON would: '-40', '27', '125'."""
    return f"{float(t):g}"


def _merge_parts(parts: list[dict]) -> dict:
    """parse_mc results of one corner's processes, their samples one after another."""
    out = {}
    for k in parts[0]:
        out[k] = {"probes": [p for part in parts for p in part[k]["probes"]]}
        for load in (x for x in parts[0][k] if x != "probes"):
            out[k][load] = {q: np.vstack([part[k][load][q] for part in parts]) for q in ("iout", "i_supply")}
    return out


@lru_cache(maxsize=None)
def lib_sections(model_lib: Path) -> frozenset[str]:
    text = Path(model_lib).read_text(errors="replace")
    return frozenset(m.lower() for m in re.findall(r"^\.lib\s+(\S+)\s*$", text, flags=re.M | re.I))


def section(name: str) -> str:
    lib = kit.model_lib()
    if name.lower() not in lib_sections(lib):
        raise PatapError(f"{lib} has no `.lib {name}` section (it has {', '.join(sorted(lib_sections(lib)))})")
    return name


def compliance_settings() -> dict:
    """The spec's output-compliance sweep: tolerance, window, step (every bench's, _compliance.j2)."""
    b = spec.bench()
    return {"tolerance": b["compliance_tolerance"], "window": b["compliance_window_v"], "step": b["compliance_step_v"]}


def solver(rc_tag: str, extracted: str | None = "klu") -> str | None:
    """The default for the schematic, where KLU needed gmin stepping at every code (measured); on an extracted R-C
    netlist the block's choice (Block.extracted_solver): KLU by default (measured on the cs DAC: a 32-code sweep
    0.8 s against 3.0 s with the default solver, same currents)."""
    return None if rc_tag == "schematic" else extracted


def _context(block: Block, sizing, dac_path, cell, corner: spec.Corner, rc_tag, section_name=None, probes=None,
             **kw) -> dict:
    return render.bench_context(sizing, block.pins(sizing), dac_path, cell, section_name or section(corner.process),
                                corner.vdd, spec.bench()["output_voltage_fraction_of_vdd"], rc_tag, corner.name,
                                probes=probes, tap=dict(spec.bench()["tap_input"]),
                                solver=solver(rc_tag, block.extracted_solver), **kw)


def _bench_voltage(corner_name: str) -> float:
    return spec.corner(corner_name).vdd * spec.bench()["output_voltage_fraction_of_vdd"]


def _probes(block: Block, sizing: dict, rc_tag: str, dac_path) -> list:
    """The schematic's probes by device name; on an extracted netlist the block finds its devices in the netlist's
    text (a block that gives none there feeds its models from the sweep alone)."""
    if rc_tag == "schematic":
        return list(block.probes(sizing, "schematic"))
    return list(block.extracted_probes(sizing, Path(dac_path).read_text(errors="replace")))


# ---- runs ----------------------------------------------------------------------------------------------------
def sweep_run(block, sizing, dac_path, cell, corner_name, out_dir, rc_tag="schematic", temps=None) -> ngspice.Run:
    """The code sweep of one corner at `temps` (every temperature of the table when None), both loads."""
    c = spec.corner(corner_name)
    probes = _probes(block, sizing, rc_tag, dac_path)
    b = _context(block, sizing, dac_path, cell, c, rc_tag, temps=list(temps or spec.temperatures()), probes=probes,
                 compliance=compliance_settings())
    results = (b["results"], b["compliance_results"]) + ((b["probe_results"],) if probes else ())
    return ngspice.Run(f"{rc_tag}_{c.name}_sweep", Path(out_dir) / f"{rc_tag}_{c.name}_sweep",
                       render.sweep_bench(b), results)


def op_run(block, sizing, dac_path, cell, corner_name, out_dir, rc_tag="schematic", temps=None) -> ngspice.Run:
    c = spec.corner(corner_name)
    b = _context(block, sizing, dac_path, cell, c, rc_tag, temps=list(temps or spec.temperatures()))
    return ngspice.Run(f"{rc_tag}_{c.name}_op", Path(out_dir) / f"{rc_tag}_{c.name}_op",
                       render.op_bench(b), (b["results"],))


def offsets_of(block: Block, sizing: dict, rc_tag: str, dac_path):
    """What the block's offset Monte Carlo reads on this view (Block.offsets: "schematic", or "extracted" for an
    R-C netlist), None where it names none."""
    return block.offsets(sizing, "schematic" if rc_tag == "schematic" else "extracted", Path(dac_path))


def _offset_context(offsets, results: str = OFFSETS) -> dict:
    """The Monte Carlo deck's part for the offset probes: none when `offsets` is None."""
    if offsets is None:
        return {"offset_codes": []}
    return {"offset_codes": [int(c) for c in offsets.codes], "offset_results": results,
            "offset_probes": [{"name": p.name, "vector": p.vector.format(dac="xdac").lower()}
                              for p in offsets.probes]}


def mc_run(block, sizing, dac_path, cell, count, seed, out_dir, rc_tag="schematic", corner_name="tt",
           loads=BENCHES, temps=None, offsets=None) -> ngspice.Run:
    """`count` mismatch samples of one corner (its _mm section, at its supply), each at every temperature (the
    spec's unless `temps`), on each of `loads`; with `offsets` (a Block.offsets), each sample's offset probes at
    their codes on the vdd2 load too, into OFFSETS."""
    c = spec.corner(corner_name)
    if offsets is not None and "vdd2" not in loads:
        raise PatapError(f"the offset probes are read on the vdd2 load, and this Monte Carlo runs {list(loads)}")
    probes = _probes(block, sizing, rc_tag, dac_path)
    b = _context(block, sizing, dac_path, cell, c, rc_tag, section_name=section(f"{c.process}_mm"), probes=probes,
                 count=int(count), temps=list(temps or spec.temperatures()), benches=tuple(loads))
    b.update(_offset_context(offsets))
    name = f"mc_{rc_tag}_{c.name}_seed{int(seed)}_n{int(count)}"
    if temps is not None and list(temps) != spec.temperatures():
        name += "_" + "_".join(f"{temp_key(t)}C" for t in temps)
    results = (b["results"],) + ((b["probe_results"],) if probes else ()) + ((OFFSETS,) if offsets else ())
    return ngspice.Run(name, Path(out_dir) / name, render.mc_bench(b), results, seed=int(seed))


# ---- parsing -------------------------------------------------------------------------------------------------
def check_temperature(rows, where) -> None:
    """Every result line carries the temperature asked for and the circuit's own (`temper`): they must agree."""
    for r in rows:
        if abs(r["temp_circuit"] - r["temp_c"]) > TEMP_CHECK_C:
            raise PatapError(f"{where}: a sweep asked for {r['temp_c']:g} C ran at {r['temp_circuit']:g} C "
                             f"(a redraw puts the temperature back to 27 C: set it again after every redraw)")


def rows_by_temp(path: Path, temps, per_temp: int, what: str) -> dict[str, list[dict]]:
    """A results file's lines by temperature, `per_temp` at each; lines that carry the circuit's own temperature
    are held to the one asked for (compliance and loop lines have none: the log's sequence checks them)."""
    rows = ngspice.read_wrdata(path)
    check_temperature([r for r in rows if "temp_circuit" in r], path)
    out: dict[str, list[dict]] = {temp_key(t): [] for t in temps}
    for r in rows:
        key = temp_key(r["temp_c"])
        if key not in out:
            raise PatapError(f"{path}: a {what} line at {key} C, only {list(out)} C were asked for")
        out[key].append(r)
    for key, group in out.items():
        if len(group) != per_temp:
            raise PatapError(f"{path}: {len(group)} {what} lines at {key} C, {per_temp} expected; the bench stopped "
                             f"early")
    return out


def check_log_temperatures(log: Path, expected: list[float]) -> list[float]:
    """The temperatures of the log's `Doing analysis at TEMP` lines, runs of one value taken once, must be
    `expected` (with its own runs taken once); returns them."""
    text = STDERR_NOTE.sub("", Path(log).read_text(errors="replace"))
    seen = [float(v) for v in ANALYSIS_TEMP.findall(text)]

    def runs(values):
        return [v for k, v in enumerate(values) if k == 0 or abs(v - values[k - 1]) > TEMP_CHECK_C]
    got, want = runs(seen), runs([float(t) for t in expected])
    if len(got) != len(want) or any(abs(a - b) > TEMP_CHECK_C for a, b in zip(got, want)):
        raise PatapError(f"{log}: analyses ran at {got[:12]}{' ...' if len(got) > 12 else ''} C, "
                         f"{want[:12]}{' ...' if len(want) > 12 else ''} C expected")
    return got


def _sorted_codes(rows, n: int, where) -> list[dict]:
    by_code = {int(round(r["code"])): r for r in rows}
    if sorted(by_code) != list(range(n)) or len(rows) != n:
        raise PatapError(f"{where}: codes {sorted(by_code)} came back ({len(rows)} lines), 0..{n - 1} expected")
    return [by_code[c] for c in range(n)]


def parse_sweep(path: Path, bits: int, temps) -> dict[str, dict[str, dict[str, np.ndarray]]]:
    """{temp: {bench: {iout, ioutn, i_supply, i_vdd, v_iref, v_out: arrays over all codes}}} of a sweep bench."""
    rows = ngspice.read_wrdata(path)
    check_temperature(rows, path)
    n = 1 << bits
    groups: dict[tuple[str, str], list] = {}
    names = {v: k for k, v in render.BENCH_IDS.items()}
    for r in rows:
        groups.setdefault((temp_key(r["temp_c"]), names[int(round(r["bench"]))]), []).append(r)
    want = {(temp_key(t), b) for t in temps for b in BENCHES}
    if set(groups) != want:
        raise PatapError(f"{path}: (temperature, bench) {sorted(groups)} came back, {sorted(want)} expected")
    out: dict = {}
    for (k, bench), group in groups.items():
        ordered = _sorted_codes(group, n, f"{path} at {k} C on {bench}")
        out.setdefault(k, {})[bench] = {q: np.array([r[q] for r in ordered]) for q in SWEEP_QUANTITIES}
    return out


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


def parse_mc(files: dict, bits: int, count: int, temps, probes: list, loads=BENCHES) -> dict:
    """{temp: {bench: {"iout", "i_supply": (samples, codes) arrays}, "probes": [per sample {probe: value}]}}."""
    n = 1 << bits
    path = files[render.RESULTS]
    rows = ngspice.read_wrdata(path)
    check_temperature(rows, path)
    names = {v: k for k, v in render.BENCH_IDS.items()}
    keys = [temp_key(t) for t in temps]
    out = {k: {b: {"iout": np.full((count, n), np.nan), "i_supply": np.full((count, n), np.nan)} for b in loads}
           for k in keys}
    for r in rows:
        k, s, c = temp_key(r["temp_c"]), int(round(r["sample"])), int(round(r["code"]))
        load = names.get(int(round(r["bench"])))
        if k not in out or load not in out[k] or not (0 <= s < count and 0 <= c < n):
            raise PatapError(f"{path}: {k} C {load} sample {s} code {c} is outside {keys} C x {list(loads)} x "
                             f"{count} samples x {n} codes")
        bench = out[k][load]
        bench["iout"][s, c], bench["i_supply"][s, c] = r["iout"], r["i_supply"]
    for k in keys:
        for b in loads:
            missing = int(np.isnan(out[k][b]["iout"]).sum())
            if missing:
                raise PatapError(f"{path}: {missing} of {count * n} sample-code points missing at {k} C on {b}")
        out[k]["probes"] = []
    if probes:
        per = {}
        for r in ngspice.read_wrdata(files[render.PROBES]):
            per[(temp_key(r["temp_c"]), int(round(r["sample"])))] = r
        want = {(k, s) for k in keys for s in range(count)}
        if set(per) != want:
            raise PatapError(f"{files[render.PROBES]}: probes of {len(per)} (temperature, sample) pairs, "
                             f"{len(want)} expected")
        for k in keys:
            out[k]["probes"] = [{p.name: per[(k, s)][p.name.lower()] for p in probes} for s in range(count)]
    return out


def offset_samples(rows: list[dict], codes, probes: list[str], count: int, where) -> dict:
    """{code: {"iout" and each probe: array over the samples}} of one temperature's offset lines: every sample at
    every code exactly once."""
    out = {int(c): {k: np.full(count, np.nan) for k in ["iout"] + probes} for c in codes}
    seen = set()
    for r in rows:
        s, code = int(round(r["sample"])), int(round(r["code"]))
        if code not in out or not 0 <= s < count or (s, code) in seen:
            raise PatapError(f"{where}: a line of sample {s} at code {code}; {count} samples at codes "
                             f"{list(codes)} expected, each once")
        seen.add((s, code))
        for k in out[code]:
            out[code][k][s] = r[k.lower()]
    if len(seen) != count * len(out):
        raise PatapError(f"{where}: {len(seen)} lines, {count * len(out)} expected; the bench stopped early")
    return out


def parse_offsets(path: Path, temps, codes, probes: list[str], count: int) -> dict:
    """{temp: {code: {"iout" and each probe: array over the samples}}} of a Monte Carlo run's OFFSETS file."""
    per_temp = rows_by_temp(path, temps, count * len(codes), "offset")
    return {k: offset_samples(rows, codes, probes, count, path) for k, rows in per_temp.items()}


# ---- figures -------------------------------------------------------------------------------------------------
def model_check(sim_lin: dict, model_currents) -> dict:
    """How far a numpy model's INL/DNL is from the simulated one, in LSB."""
    m = linearity(model_currents)
    return {"inl_abs_max": m["inl_abs_max"], "dnl_abs_max": m["dnl_abs_max"], "monotonic": m["monotonic"],
            "inl_max_diff_lsb": float(np.max(np.abs(np.subtract(m["inl"], sim_lin["inl"])))),
            "dnl_max_diff_lsb": float(np.max(np.abs(np.subtract(m["dnl"], sim_lin["dnl"]))))}


def point_figures(sweep: dict, compliance: dict | None = None, vout: float | None = None) -> dict:
    """The figures of one corner and temperature on one load from its sweep arrays (and its compliance sweep)."""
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
        fig["compliance_1pct_v"] = compliance_drop_v(compliance, vout)
        fig["compliance_check"] = {"found": found, "iout_at_bench_voltage": compliance["i_at_bench"],
                                   "iout_at_zero_volt": compliance["i_at_zero"]}
    return fig


def compliance_drop_v(compliance: dict, vout: float) -> float:
    """The output voltage at which full scale falls the tolerance below its value at the bench voltage: the
    crossing in the upper sweep if there is one, else in the lower; 0 V if it never falls that far."""
    for key in ("v_drop_high", "v_drop_low"):
        if compliance[key] >= 0:
            return float(compliance[key])
    return 0.0


def tap_figures(sweep: dict, drop_v: float | None) -> dict:
    """The tap bench at one point: linearity and full scale with the output where the tap's input puts it; the
    tap's input voltage at full scale and its margin over the output compliance (compliance_1pct_v)."""
    fig = point_figures(sweep)
    fig["v_out"] = sweep["v_out"].tolist()
    fig["tap_input_v"] = float(sweep["v_out"][-1])
    if drop_v is not None:
        fig["tap_margin_v"] = fig["tap_input_v"] - drop_v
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


def figures(block: Block, sizing: dict, dac_netlist_path, cell: str, points=None, out_dir=None,
            rc_tag: str = "schematic", checks: bool = True, workers: int | None = None) -> dict:
    """{corner: {temp: figures}} of the DAC netlist at the PVT points `points` ({corner: [temperatures]}, default:
    every point of the spec, spec.points()).

    The figures of a point are those of the vdd2 bench; the tap bench's are under "tap". One sweep process per
    corner, in parallel; with `checks` also the .op bench (full scale measured with other ammeters) and the
    block's numpy models fed by the sweep (and its probes). Comparisons land under each point's "check". Writes
    <out_dir>/<rc_tag>_figures.json with the figures and every run's wall time.
    """
    out = _default_out(block, out_dir)
    plan = spec.points() if points is None else dict(points)
    bits = sizing["bits"]
    probes = _probes(block, sizing, rc_tag, dac_netlist_path)
    runs = []
    for name, temps in plan.items():
        runs.append(sweep_run(block, sizing, dac_netlist_path, cell, name, out, rc_tag, temps))
        if checks:
            runs.append(op_run(block, sizing, dac_netlist_path, cell, name, out, rc_tag, temps))
    done = ngspice.run_many(runs, workers)
    result = {}
    for name, temps in plan.items():
        run = done[f"{rc_tag}_{name}_sweep"]
        check_log_temperatures(run.run_dir / ngspice.LOG, temps)
        sweep = parse_sweep(run.files[render.RESULTS], bits, temps)
        compliance = parse_compliance(run.files[render.COMPLIANCE], temps)
        measured_probes = parse_probes(run.files[render.PROBES], temps, probes) if probes else {}
        op = parse_op(done[f"{rc_tag}_{name}_op"].files[render.RESULTS], temps) if checks else None
        result[name] = {}
        for t in temps:
            k = temp_key(t)
            fig = point_figures(sweep[k]["vdd2"], compliance[k], _bench_voltage(name))
            if checks:
                _add_checks(block, sizing, fig, op[k], measured_probes.get(k), sweep[k]["vdd2"])
            fig["tap"] = tap_figures(sweep[k]["tap"], fig["compliance_1pct_v"])
            if checks:      # the vdd2 bench's probes where they hold on the tap load too (Block)
                _add_checks(block, sizing, fig["tap"], None,
                            measured_probes.get(k) if block.probes_hold_on_every_load else None, sweep[k]["tap"])
            result[name][k] = fig
    io.write_json(out / f"{rc_tag}_figures.json",
                  {"cell": cell, "netlist": str(Path(dac_netlist_path).resolve()), "rc_tag": rc_tag,
                   "figures": result, "runs": {n: round(d.wall_s, 3) for n, d in done.items()}})
    return result


# The Monte Carlo envelope of a point and load, under this key: per code (INL) and per step (DNL), the least and
# greatest value over the samples and the sample sigma (None under two samples). Statistics over the samples, not
# per-sample figures: a shorter run of the same dies gives other values, so patap.report.signoff_summary, which
# keys on this name, holds them only between runs of the same count; the datasheets plot them.
ENVELOPE = "envelope"


def envelope(inl: np.ndarray, dnl: np.ndarray) -> dict:
    """{inl_min, inl_max, inl_sigma, dnl_min, dnl_max, dnl_sigma: one value a code or step} of the (samples, codes)
    INL and (samples, steps) DNL arrays of one point and load."""
    out = {}
    for name, values in (("inl", inl), ("dnl", dnl)):
        a = np.asarray(values, dtype=float)
        out[f"{name}_min"] = np.min(a, axis=0).tolist()
        out[f"{name}_max"] = np.max(a, axis=0).tolist()
        out[f"{name}_sigma"] = np.std(a, axis=0, ddof=1).tolist() if a.shape[0] >= 2 else None
    return out


def mc_point_statistics(iout: np.ndarray, i_supply: np.ndarray) -> dict:
    """One PVT point's Monte Carlo on one load: worst INL/DNL, monotonic count, carry sigmas, full-scale spread,
    each sample's full scale and supply current (for the rows that hold per sample), and under ENVELOPE the envelope
    of INL per code and DNL per step over the samples."""
    stats = mc_statistics(iout)
    fs = iout[:, -1]
    n = iout.shape[0]
    inl = np.array([s["inl"] for s in stats["samples"]])
    dnl = np.array([s["dnl"] for s in stats["samples"]])
    return {
        "count": n,
        "inl_abs_max": stats["inl_abs_max"], "dnl_abs_max": stats["dnl_abs_max"],
        "monotonic": stats["monotonic"],
        "monotonic_count": sum(1 for s in stats["samples"] if s["monotonic"]),
        "major_carry": stats["major_carry"],
        "sigma_dnl_major_carry_lsb": stats["sigma_dnl_major_carry_lsb"],
        "sigma_dnl_carries_lsb": stats["sigma_dnl_carries_lsb"],
        "full_scale_mean": float(np.mean(fs)),
        "full_scale_sigma_rel": float(np.std(fs, ddof=1) / np.mean(fs)) if n >= 2 else None,
        "full_scale_min": float(np.min(fs)), "full_scale_max": float(np.max(fs)),
        "full_scale_current": fs.tolist(),
        "supply_current": i_supply[:, -1].tolist(),
        "sample_inl_abs_max": [s["inl_abs_max"] for s in stats["samples"]],
        "sample_dnl_abs_max": [s["dnl_abs_max"] for s in stats["samples"]],
        ENVELOPE: envelope(inl, dnl),
    }


def unit_sigma_rel(probe_samples: list[dict]) -> float | None:
    """Relative sigma of the unit currents a block's probes read, unit to unit within each sample (all share the
    sample's reference, as the units of one die do), pooled over the samples."""
    if not probe_samples:
        return None
    values = np.array([list(s.values()) for s in probe_samples], dtype=float)
    if values.shape[1] < 2:
        return None
    rel = values / values.mean(axis=1, keepdims=True) - 1.0
    return float(np.sqrt(np.mean(np.var(rel, axis=1, ddof=1))))


def _worst_sample(diffs: dict[str, list]) -> dict:
    """{<model>_inl_max_diff_lsb, <model>_dnl_max_diff_lsb: the worst sample} of each model's per-sample checks."""
    return {f"{name}_{k}": max(x[k] for x in ds) for name, ds in diffs.items()
            for k in ("inl_max_diff_lsb", "dnl_max_diff_lsb")}


def mc_figures(block: Block, sizing: dict, dac_netlist_path, cell: str, count: int | None = None,
               seed: int | None = None, out_dir=None, rc_tag: str = "schematic", points=None,
               workers: int | None = None, loads=BENCHES) -> dict:
    """The DAC benches' Monte Carlo alone (mc_with_offsets without the offset probes)."""
    return mc_with_offsets(block, sizing, dac_netlist_path, cell, count, seed, out_dir, rc_tag, points, workers,
                           loads, offsets=False)[0]


def mc_with_offsets(block: Block, sizing: dict, dac_netlist_path, cell: str, count: int | None = None,
                    seed: int | None = None, out_dir=None, rc_tag: str = "schematic", points=None,
                    workers: int | None = None, loads=BENCHES, offsets: bool = True) -> tuple[dict, dict | None]:
    """Mismatch Monte Carlo at the PVT points `points` ({corner: [temperatures]}, default every point of the spec)
    on `loads`: per point the worst INL and DNL, monotonic count, carry-DNL sigmas and the full-scale spread; the
    sigmas pooled over the points. Returns (that, the offset figures or None).

    count defaults to the spec's count_short, seed to its seed. Each corner's samples run in the processes
    simulate.plan.mc_parts gives (one after another in a process, each at every temperature; each process its own
    seed, so every corner draws its own dies); all processes run in parallel. Where the view has probes (the
    schematic; an extracted netlist where the block finds its devices), each sample's probes also feed the block's
    numpy models (check: model vs ngspice, the worst sample) and give the unit-to-unit sigma.

    With `offsets`, where the block names an offset on this view (Block.offsets), the same processes read its
    probes at its codes on the vdd2 load for every sample and temperature, and the offset figures come back as
    {"count", "seed", "view", "codes", "probes", "run_seeds", "points": {point: {"corner", "temp", "count",
    **Offsets.figures}}, "runs"} ("runs": the processes they rode on, whose cost is the DAC Monte Carlo's); None
    where the block names none. Writes <out_dir>/mc_<rc_tag>_seed<s>_n<n>.json: the Monte Carlo, the offset figures
    under "offsets", and every run's wall time.
    """
    mc = spec.monte_carlo()
    count = int(mc["count_short"] if count is None else count)
    seed = int(mc["seed"] if seed is None else seed)
    if count < 1:
        raise PatapError(f"Monte Carlo needs at least one sample, got {count}")
    out = _default_out(block, out_dir)
    bits = sizing["bits"]
    plan = spec.points() if points is None else dict(points)
    names = list(plan)
    probes = _probes(block, sizing, rc_tag, dac_netlist_path)
    off = offsets_of(block, sizing, rc_tag, dac_netlist_path) if offsets else None
    off_probes = [p.name for p in off.probes] if off else []
    loads = tuple(loads)
    parts = {name: mc_parts(seed, name, count) for name in names}
    runs = {name: [mc_run(block, sizing, dac_netlist_path, cell, n, s, out, rc_tag, name, loads, plan[name], off)
                   for n, s in part] for name, part in parts.items()}
    done = ngspice.run_many([r for rs in runs.values() for r in rs], workers)
    predicted = sizing.get("predicted", {})
    per_point_predicted = predicted.get("per_point", {})
    points = {}
    offset_points = {}
    model_diffs: dict[str, list] = {}
    for name in names:
        temps = plan[name]
        data_parts, offset_parts = [], []
        for run, (n, _) in zip(runs[name], parts[name]):
            d = done[run.name]
            check_log_temperatures(d.run_dir / ngspice.LOG, [t for _ in range(n) for t in temps])
            data_parts.append(parse_mc(d.files, bits, n, temps, probes, loads))
            if off:
                offset_parts.append(parse_offsets(d.files[OFFSETS], temps, off.codes, off_probes, n))
        data = _merge_parts(data_parts)
        for t in temps:
            k = temp_key(t)
            point = {"corner": name, "temp": k}
            for bench in loads:
                point[bench] = mc_point_statistics(data[k][bench]["iout"], data[k][bench]["i_supply"])
            point["sigma_unit_rel"] = unit_sigma_rel(data[k]["probes"])
            point["predicted"] = per_point_predicted.get(spec.point_name(name, t))
            point_diffs: dict[str, list] = {}
            for s, probe_values in enumerate(data[k]["probes"]):
                currents = data[k]["vdd2"]["iout"][s]
                measured = {"iout": currents, "probes": probe_values}
                for model, model_currents in block.models(sizing, measured).items():
                    point_diffs.setdefault(model, []).append(model_check(linearity(currents), model_currents))
            for model, ds in point_diffs.items():
                model_diffs.setdefault(model, []).extend(ds)
            if point_diffs:     # the worst sample at this point; the run's check below is the worst of all points
                point["check"] = _worst_sample(point_diffs)
            points[spec.point_name(name, t)] = point
            if off:             # the parts' samples one after another, as the sweeps' (_merge_parts)
                samples = {int(c): {q: np.concatenate([part[k][int(c)][q] for part in offset_parts])
                                    for q in ["iout"] + off_probes} for c in off.codes}
                offset_points[spec.point_name(name, t)] = {"corner": name, "temp": k, "count": count,
                                                           **off.figures(samples)}
    run_seeds = {name: [s for _, s in part] for name, part in parts.items()}
    wall = {n: round(x.wall_s, 3) for n, x in done.items()}
    result = {"block": block.name, "count": count, "seed": seed, "run_seeds": run_seeds, "rc_tag": rc_tag,
              "loads": list(loads),
              "points": points, "pooled": {b: pooled_sigmas([p[b] for p in points.values()]) for b in loads},
              "predicted_sigma_dnl_lsb": predicted.get("sigma_dnl_lsb"),
              "predicted_full_scale_sigma_rel": predicted.get("full_scale", {}).get("sigma_rel"),
              "runs": wall}
    if model_diffs:
        result["check"] = _worst_sample(model_diffs)
    offset_result = None
    if off:
        offset_result = {"count": count, "seed": seed, "view": rc_tag, "codes": [int(c) for c in off.codes],
                         "probes": {p.name: p.vector for p in off.probes}, "run_seeds": run_seeds,
                         "points": offset_points, "runs": wall}
    # one record of the run: its processes' times once (the sign-off's ngspice_seconds sums every record's "runs")
    io.write_json(out / f"mc_{rc_tag}_seed{seed}_n{count}.json",
                  {**result, **({"offsets": offset_result} if offset_result else {})})
    return result, offset_result


def netlist_decks(block: Block, sizing: dict, corner: str, out_dir) -> dict[str, Path]:
    """The schematic netlist and every bench deck for one corner, ready to run by hand in out_dir:
    `cd out_dir && ngspice -b <bench>.sp`. The Monte Carlo deck uses the corner's _mm section and reads the block's
    offset probes where it names them (Block.offsets)."""
    c = spec.corner(corner)
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    dac = io.write_text_atomic(out / f"{sizing['cell']}.spice", block.schematic(sizing))
    probes = _probes(block, sizing, "schematic", dac)
    mc = spec.monte_carlo()
    written = {"dac": dac}
    benches = {
        "sweep": (render.sweep_bench, {"temps": spec.temperatures(), "probes": probes,
                                       "compliance": compliance_settings()}, None),
        "op": (render.op_bench, {"temps": spec.temperatures()}, None),
        "mc": (render.mc_bench, {"count": int(mc["count_short"]), "probes": probes, "temps": spec.temperatures()},
               section(f"{c.process}_mm")),
    }
    for name, (fn, kw, section_name) in benches.items():
        b = _context(block, sizing, dac, sizing["cell"], c, "schematic", section_name=section_name, **kw)
        b["results"] = f"{name}_results.txt"
        b["probe_results"], b["compliance_results"] = f"{name}_probes.txt", f"{name}_compliance.txt"
        if fn is render.mc_bench:       # the offset probes ride on the Monte Carlo as in the sign-off
            b.update(_offset_context(offsets_of(block, sizing, "schematic", dac), f"{name}_offsets.txt"))
        deck = f"{block.name}_{c.name}_{name}.cir"
        written[name] = io.write_text_atomic(out / deck, fn(b))
        written[f"{name}_script"] = io.write_text_atomic(out / f"{block.name}_{c.name}_{name}.sp",
                                                         render.ng_script(deck, int(mc["seed"])))
    written["spiceinit"] = io.write_text_atomic(out / ".spiceinit", render.spiceinit())
    return written
