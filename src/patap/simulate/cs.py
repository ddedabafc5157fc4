"""Benches of the binary current-steering DAC: figures per corner and temperature, Monte Carlo, cross-checks.

Every bench connects the DAC by pin name, so the schematic and an extracted netlist run through the same code.
One ngspice process per corner holds all temperatures and codes; the corners run in parallel; Monte Carlo runs
all its samples in one process. Python only parses the numbers the decks write.
"""
import re
from functools import lru_cache
from pathlib import Path

import numpy as np

from .. import io, kit, spec
from ..errors import PatapError
from ..figures import dac_model
from ..figures.linearity import linearity
from ..figures.monte_carlo import mc_statistics
from ..netlist import render
from . import ngspice

INSTANCE = "xdac"   # the bench's instance of the DAC (ngspice lower-cases names)
# Inside the kit's sky130_fd_pr__nfet_01v8 subcircuit the transistor is `Msky130_fd_pr__nfet_01v8`, so the
# drain current of schematic device X<name> of the DAC is @m.xdac.x<name>.msky130_fd_pr__nfet_01v8[id].
FULL_SCALE_CHECK_REL = 0.005


def temp_key(t: float) -> str:
    """Temperatures key the figure dicts as JSON would: '-40', '27', '125'."""
    return f"{float(t):g}"


@lru_cache(maxsize=None)
def lib_sections(model_lib: Path) -> frozenset[str]:
    text = Path(model_lib).read_text(errors="replace")
    return frozenset(m.lower() for m in re.findall(r"^\.lib\s+(\S+)\s*$", text, flags=re.M | re.I))


def _section(name: str) -> str:
    lib = kit.model_lib()
    if name.lower() not in lib_sections(lib):
        raise PatapError(f"nokit: {lib} has no `.lib {name}` section (it has {', '.join(sorted(lib_sections(lib)))})")
    return name


def schematic_unit_devices(sizing: dict, instance: str = INSTANCE) -> list[dict]:
    """The current-source device of every unit of the schematic, with the ngspice vector of its drain current."""
    model = sizing["devices"]["cs"]["model"].lower()
    return [{"name": u["name"], "bit": u["bit"],
             "vector": f"@m.{instance}.x{u['name']}_cs.m{model}[id]".lower()}
            for u in sizing["units"] if u["bit"] is not None]


def _context(sizing, dac_path, cell, corner: spec.Corner, rc_tag, section=None, unit_devices=None, **kw) -> dict:
    return render.bench_context(sizing, dac_path, cell, section or _section(corner.process), corner.vdd,
                                spec.bench()["output_voltage_fraction_of_vdd"], rc_tag, corner.name,
                                unit_devices=unit_devices, **kw)


def _unit_devices(sizing: dict, rc_tag: str, unit_devices) -> list[dict]:
    """Device currents exist by name only in the schematic; an extracted netlist gives bit currents instead."""
    if unit_devices is None:
        return schematic_unit_devices(sizing) if rc_tag == "schematic" else []
    return list(unit_devices)


# ---- runs ----------------------------------------------------------------------------------------------------
def sweep_run(sizing, dac_path, cell, corner_name, out_dir, rc_tag="schematic", unit_devices=None) -> ngspice.Run:
    c = spec.corner(corner_name)
    devices = _unit_devices(sizing, rc_tag, unit_devices)
    b = _context(sizing, dac_path, cell, c, rc_tag, temps=spec.temperatures(), unit_devices=devices)
    results = (b["results"], b["unit_results"]) if devices else (b["results"],)
    return ngspice.Run(f"{rc_tag}_{c.name}_sweep", Path(out_dir) / f"{rc_tag}_{c.name}_sweep",
                       render.cs_sweep_bench(b), results)


def op_run(sizing, dac_path, cell, corner_name, out_dir, rc_tag="schematic") -> ngspice.Run:
    c = spec.corner(corner_name)
    b = _context(sizing, dac_path, cell, c, rc_tag, temps=spec.temperatures())
    return ngspice.Run(f"{rc_tag}_{c.name}_op", Path(out_dir) / f"{rc_tag}_{c.name}_op",
                       render.cs_op_bench(b), (b["results"],))


def mc_run(sizing, dac_path, cell, count, seed, out_dir, rc_tag="schematic", unit_devices=None,
           corner_name=None, temp=27.0) -> ngspice.Run:
    mc = spec.monte_carlo()
    c = spec.corner(corner_name or mc["corner"])
    devices = _unit_devices(sizing, rc_tag, unit_devices)
    b = _context(sizing, dac_path, cell, c, rc_tag, section=_section(f"{c.process}_mm"), unit_devices=devices,
                 count=int(count), temp=temp)
    name = f"mc_{rc_tag}_{c.name}_seed{int(seed)}_n{int(count)}"
    results = (b["results"], b["unit_results"]) if devices else (b["results"],)
    return ngspice.Run(name, Path(out_dir) / name, render.cs_mc_bench(b), results, seed=int(seed))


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
    """{temp: {iout_p, iout_n, i_supply, v_iref: arrays over all codes}} from a sweep bench's results."""
    codes = list(range(1 << bits))
    per = _by_temp(ngspice.read_wrdata(path), temps, codes, path)
    return {k: {q: np.array([rows[c][q] for c in codes]) for q in ("iout_p", "iout_n", "i_supply", "v_iref")}
            for k, rows in per.items()}


def parse_op(path: Path, temps) -> dict[str, dict[str, float]]:
    rows = {temp_key(r["temp_c"]): r for r in ngspice.read_wrdata(path)}
    want = [temp_key(t) for t in temps]
    if sorted(rows) != sorted(want):
        raise PatapError(f"{path}: op bench gave temperatures {sorted(rows)}, {want} expected")
    return {k: {q: v for q, v in rows[k].items() if q != "temp_c"} for k in want}


def parse_units(sweep: dict, files: dict, temps, devices: list[dict]) -> dict[str, dict]:
    """{temp: {offset, bit_currents, full_scale, unit_currents?}}: the numpy model's inputs, taken from the sweep
    at code 0, each bit alone and full scale, plus each unit's device current where the netlist names them."""
    out = {}
    for k, arrays in sweep.items():
        i = arrays["iout_p"]
        bits = (len(i) - 1).bit_length()
        out[k] = {"offset": float(i[0]), "bit_currents": [float(i[1 << b] - i[0]) for b in range(bits)],
                  "full_scale": float(i[-1])}
    if devices:
        path = files[render.UNIT_RESULTS]
        for r in ngspice.read_wrdata(path):
            k = temp_key(r["temp_c"])
            if k not in out:
                raise PatapError(f"{path}: unit currents at {k} C, which was not asked for")
            out[k]["unit_currents"] = [r[f"iu_{d['name']}"] for d in devices]
        lacking = [k for k in out if "unit_currents" not in out[k]]
        if lacking:
            raise PatapError(f"{path}: no unit currents at {', '.join(lacking)} C")
    return out


def parse_mc(files: dict, bits: int, count: int, devices: list[dict]) -> dict:
    """(samples, codes) arrays of iout_p and i_supply, and (samples, units) device currents if measured."""
    n = 1 << bits
    iout = np.full((count, n), np.nan)
    isup = np.full((count, n), np.nan)
    path = files[render.RESULTS]
    for r in ngspice.read_wrdata(path):
        s, c = int(round(r["sample"])), int(round(r["code"]))
        if not (0 <= s < count and 0 <= c < n):
            raise PatapError(f"{path}: sample {s} code {c} is outside {count} samples x {n} codes")
        iout[s, c], isup[s, c] = r["iout_p"], r["i_supply"]
    if np.isnan(iout).any():
        raise PatapError(f"{path}: {int(np.isnan(iout).sum())} of {count * n} sample-code points are missing")
    out = {"iout_p": iout, "i_supply": isup}
    if devices:
        units = {int(round(r["sample"])): [r[f"iu_{d['name']}"] for d in devices]
                 for r in ngspice.read_wrdata(files[render.UNIT_RESULTS])}
        if sorted(units) != list(range(count)):
            raise PatapError(f"{files[render.UNIT_RESULTS]}: unit currents of samples {sorted(units)}, "
                             f"0..{count - 1} expected")
        out["unit_currents"] = np.array([units[s] for s in range(count)])
    return out


# ---- figures -------------------------------------------------------------------------------------------------
def _model_check(sim_lin: dict, model_currents) -> dict:
    m = linearity(model_currents)
    return {"inl_abs_max": m["inl_abs_max"], "dnl_abs_max": m["dnl_abs_max"], "monotonic": m["monotonic"],
            "inl_max_diff_lsb": float(np.max(np.abs(np.subtract(m["inl"], sim_lin["inl"])))),
            "dnl_max_diff_lsb": float(np.max(np.abs(np.subtract(m["dnl"], sim_lin["dnl"]))))}


def point_figures(sweep: dict) -> dict:
    """The figures of one corner and temperature from its sweep arrays."""
    lin = linearity(sweep["iout_p"])
    return {
        "full_scale_current": float(sweep["iout_p"][-1]),
        "supply_current": float(sweep["i_supply"][-1]),
        "zero_code_current": float(sweep["iout_p"][0]),
        "v_iref": float(sweep["v_iref"][-1]),
        **lin,
        "iout_p": sweep["iout_p"].tolist(),
    }


def _add_checks(fig: dict, op: dict | None, units: dict | None, bits: int, devices: list[dict]) -> None:
    check = {}
    if op is not None:
        fs = fig["full_scale_current"]
        check["full_scale_current_op_meter"] = op["iout_p_meter"]
        check["full_scale_current_op_kcl"] = op["iout_p_kcl"]
        check["supply_current_op"] = op["i_supply"]
        check["full_scale_rel_diff"] = max(abs(op["iout_p_meter"] - fs), abs(op["iout_p_kcl"] - fs)) / fs
        check["full_scale_agrees"] = check["full_scale_rel_diff"] <= FULL_SCALE_CHECK_REL
    if units is not None:
        check["model_from_bits"] = _model_check(fig, dac_model.currents_from_bits(units["bit_currents"],
                                                                                  units["offset"]))
        check["bit_currents"] = units["bit_currents"]
        if "unit_currents" in units:
            check["model_from_units"] = _model_check(fig, dac_model.currents_from_units(
                units["unit_currents"], [d["bit"] for d in devices], bits, units["offset"]))
            check["unit_currents"] = dict(zip([d["name"] for d in devices], units["unit_currents"]))
    fig["check"] = check


def _default_out(out_dir) -> Path:
    return Path(out_dir) if out_dir is not None else io.build_dir("cs") / "sim"


def figures(sizing: dict, dac_netlist_path, cell: str, corners=None, out_dir=None, rc_tag: str = "schematic",
            checks: bool = True, workers: int | None = None, unit_devices=None) -> dict:
    """{corner: {temp: figures}} of the DAC netlist at each corner (default: every corner of the spec).

    One sweep process per corner, in parallel; with `checks` also the .op bench (full scale measured with other
    ammeters); the sweep's single-bit codes and unit currents feed the numpy model. Comparisons land under each
    point's "check".
    Writes <out_dir>/<rc_tag>_figures.json with the figures and every run's wall time.
    """
    out = _default_out(out_dir)
    names = [c.name for c in spec.corners()] if corners is None else list(corners)
    temps = spec.temperatures()
    bits = sizing["bits"]
    devices = _unit_devices(sizing, rc_tag, unit_devices)
    runs = []
    for name in names:
        runs.append(sweep_run(sizing, dac_netlist_path, cell, name, out, rc_tag, devices))
        if checks:
            runs.append(op_run(sizing, dac_netlist_path, cell, name, out, rc_tag))
    done = ngspice.run_many(runs, workers)
    result = {}
    for name in names:
        sweep_files = done[f"{rc_tag}_{name}_sweep"].files
        sweep = parse_sweep(sweep_files[render.RESULTS], bits, temps)
        op = units = None
        if checks:
            op = parse_op(done[f"{rc_tag}_{name}_op"].files[render.RESULTS], temps)
            units = parse_units(sweep, sweep_files, temps, devices)
        result[name] = {}
        for t in temps:
            k = temp_key(t)
            fig = point_figures(sweep[k])
            if checks:
                _add_checks(fig, op[k], units[k], bits, devices)
            result[name][k] = fig
    io.write_json(out / f"{rc_tag}_figures.json",
                  {"cell": cell, "netlist": str(Path(dac_netlist_path).resolve()), "rc_tag": rc_tag,
                   "figures": result, "runs": {n: round(d.wall_s, 3) for n, d in done.items()}})
    return result


def mc_figures(sizing: dict, dac_netlist_path, cell: str, count: int | None = None, seed: int | None = None,
               out_dir=None, rc_tag: str = "schematic", unit_devices=None) -> dict:
    """Mismatch Monte Carlo at the spec's MC corner and 27 C: per-sample INL/DNL, worst case, carry-DNL sigma.

    count defaults to the spec's count_short, seed to its seed. All samples run in one ngspice process.
    With the schematic, each sample's unit currents also feed the numpy model (check: model vs ngspice).
    """
    mc = spec.monte_carlo()
    count = int(mc["count_short"] if count is None else count)
    seed = int(mc["seed"] if seed is None else seed)
    if count < 1:
        raise PatapError(f"Monte Carlo needs at least one sample, got {count}")
    out = _default_out(out_dir)
    bits = sizing["bits"]
    devices = _unit_devices(sizing, rc_tag, unit_devices)
    run = mc_run(sizing, dac_netlist_path, cell, count, seed, out, rc_tag, devices)
    done = ngspice.run_many([run], 1)[run.name]
    data = parse_mc(done.files, bits, count, devices)
    stats = mc_statistics(data["iout_p"])
    result = {"corner": mc["corner"], "temp": temp_key(27.0), "count": count, "seed": seed, "rc_tag": rc_tag,
              **stats,
              "full_scale_current": data["iout_p"][:, -1].tolist(),
              "supply_current": data["i_supply"][:, -1].tolist(),
              "predicted_sigma_dnl_lsb": sizing.get("predicted", {}).get("sigma_dnl_lsb"),
              "wall_s": round(done.wall_s, 3)}
    if "unit_currents" in data:
        ub = [d["bit"] for d in devices]
        diffs = [_model_check(sim, dac_model.currents_from_units(u, ub, bits, data["iout_p"][s, 0]))
                 for s, (sim, u) in enumerate(zip(stats["samples"], data["unit_currents"]))]
        result["check"] = {"model_from_units_inl_max_diff_lsb": max(d["inl_max_diff_lsb"] for d in diffs),
                           "model_from_units_dnl_max_diff_lsb": max(d["dnl_max_diff_lsb"] for d in diffs),
                           "unit_current_rel_sigma": float(np.mean(np.std(data["unit_currents"], axis=0, ddof=1)
                                                                   / np.mean(data["unit_currents"], axis=0)))
                           if count >= 2 else None}
    io.write_json(out / f"{run.name}.json", result)
    return result


def netlist_decks(sizing: dict, corner: str, out_dir) -> dict[str, Path]:
    """The schematic netlist and every bench deck for one corner, ready to run by hand in out_dir:
    `cd out_dir && ngspice -b <bench>.sp`. The Monte Carlo deck uses the corner's _mm section."""
    c = spec.corner(corner)
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    dac = io.write_text_atomic(out / f"{sizing['cell']}.spice", render.cs_dac(sizing))
    devices = schematic_unit_devices(sizing)
    mc = spec.monte_carlo()
    written = {"dac": dac}
    benches = {
        "sweep": (render.cs_sweep_bench, {"temps": spec.temperatures(), "unit_devices": devices}, None),
        "op": (render.cs_op_bench, {"temps": spec.temperatures()}, None),
        "mc": (render.cs_mc_bench, {"count": int(mc["count_short"]), "unit_devices": devices},
               _section(f"{c.process}_mm")),
    }
    for name, (fn, kw, section) in benches.items():
        b = _context(sizing, dac, sizing["cell"], c, "schematic", section=section, **kw)
        b["results"], b["unit_results"] = f"{name}_results.txt", f"{name}_units.txt"
        deck = f"cs_{c.name}_{name}.cir"
        written[name] = io.write_text_atomic(out / deck, fn(b))
        written[f"{name}_script"] = io.write_text_atomic(out / f"cs_{c.name}_{name}.sp",
                                                         render.ng_script(deck, int(mc["seed"])))
    written["spiceinit"] = io.write_text_atomic(out / ".spiceinit", render.spiceinit())
    return written
