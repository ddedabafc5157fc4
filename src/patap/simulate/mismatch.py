"""A DAC's DNL and INL sigma predicted without Monte Carlo: each mismatch element's sigma times the sensitivity of
every code's output to it, summed in quadrature (the idea of "Analysis and Design of DLL-Based Frequency
Synthesizers for Ultra-Wideband Communication", Chapter 6 "Monte Carlo-Free Prediction of Spurious Performance":
moments from a Taylor expansion of the circuit's response instead of sampling it).

The kit's mismatch is one AGAUSS per element (KIT_ELEMENTS): on every MOS the instance parameter delvto of the M
line inside the kit's subcircuit; on res_high_po its two R elements, head and body, each with its own draw on its
model's sheet resistance. The elements are found by flattening the DAC's netlist (patap.spice) down to the kit's
devices. One ngspice process per corner loads the corner's _mm section with every AGAUSS made deterministic
(agauss(nom, var, sig) = nom + mm_sigmas * var / sig): at mm_sigmas = 0 it reads every element's nominal value, at 1
its +1 sigma value; then, on the nominal die, at each temperature, it sweeps every code once as it is and once per
element, the element alone at its +1 sigma value. Each element's change of the figures per sigma is the difference
of the two sweeps (patap.figures.sensitivity.propagate_curves). First order holds: measured on the three rivals'
schematics at their nine PVT points, the central difference (the element at +1 and at -1 sigma) gave the carries'
sigmas within 0.5 % of the one-sided one, its even part (the curvature) 0.2..0.9 % of the sum, for twice the sweeps.

What the sign-off keeps per PVT point ("mismatch" in the schematic figures): the predicted sigma of DNL per step and
of INL per code (end-point LSB, as patap.figures.linearity), of full scale relative, at each carry, each element's
sigma, and the largest shares at the two top carries. An element whose every terminal sits on one
net (a dummy) carries no current whatever its value: it is listed as inert, never swept. A block may name devices
that carry no DC current reaching the output (Block.quiet_mismatch: the string's tree, 124 of its 204 elements):
they are swept as one group, twice, and the prediction fails where the group moves a figure (QUIET_SHARE_MAX).

Cost: one sweep of every code per swept element and PVT point, against one per sample and point for the Monte
Carlo (benchmarks/mc_speed.py times both on the three rivals; docs/mismatch-prediction.md has the figures).
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path
from typing import TYPE_CHECKING

import numpy as np

from .. import io, spec, spice
from ..errors import PatapError
from ..figures.linearity import carry_steps
from ..figures.sensitivity import propagate_curves
from ..netlist import render
from . import dac, ngspice

if TYPE_CHECKING:          # a type hint only: this layer takes a Block, it never imports the registry
    from ..blocks import Block

KIND = "mismatch_prediction"       # the run record's kind (flow.ngspice_seconds: "<view>_mismatch_prediction")
VALUES = "values.txt"              # each element's nominal and +1 sigma value, beside render.RESULTS
SHARES_TOP = 5                     # the largest shares kept per carry
# A block's quiet elements (Block.quiet_mismatch: devices it says carry no DC current that reaches the output, such
# as the string's tree, which feeds the V-to-I's gate) are swept as one group, twice: all at +1 sigma, and at +1 and
# -1 sigma in turn; the larger change of each figure stands for the group in the sum. Where it is more than this
# share of any figure's variance, the declaration is wrong and the prediction fails (sweep them one by one).
# Measured on the string: its 124 tree elements swept one by one held 0.35 % of the variance at most (mostly the
# solver's tolerance: 1e-4 LSB a sweep).
QUIET_SHARE_MAX = 0.01
SWEPT_NOMINAL, GROUP_ALL_UP, GROUP_ALTERNATING = -1, -2, -3     # the sweeps' element column besides the elements'


@dataclass(frozen=True)
class Part:
    """One mismatch element inside a kit device: `label` names it in patap's figures; `letter` and `path` are
    ngspice's (the device type and its path inside the kit's subcircuit); `parameter` is the instance parameter
    that carries the element's AGAUSS."""
    label: str
    letter: str
    path: str
    parameter: str


def _mos(model: str) -> tuple[Part, ...]:
    return (Part("vth", "m", f"m{model}", "delvto"),)


# The kit's devices patap draws and where their mismatch lives (sky130A combined library, continuous/models_fet.spice
# and models_resistors.spice): a MOS's delvto = swx_vth * (geometry factors), swx_vth holding its one AGAUSS; a
# res_high_po_0p35 is the kit's res_high_po (x0) with w = 0.35, whose rhead and rbody models each draw their rsh.
KIT_ELEMENTS: dict[str, tuple[Part, ...]] = {
    "sky130_fd_pr__nfet_01v8": _mos("sky130_fd_pr__nfet_01v8"),
    "sky130_fd_pr__pfet_01v8": _mos("sky130_fd_pr__pfet_01v8"),
    "sky130_fd_pr__pfet_01v8_lvt": _mos("sky130_fd_pr__pfet_01v8_lvt"),
    "sky130_fd_pr__res_high_po_0p35": (Part("head", "r", "x0.rhead", "resistance"),
                                       Part("body", "r", "x0.rbody", "resistance")),
}
KIT_PREFIX = "sky130_fd_pr__"


@dataclass(frozen=True)
class Element:
    """One independent mismatch draw of the DAC: `name` (instance path below the DAC, ':' and the part's label),
    the kit device, and the ngspice vector of its parameter, `{dac}` standing for the bench's instance of the DAC."""
    name: str
    device: str
    vector: str


def elements(netlist_text: str, cell: str) -> tuple[list[Element], list[str]]:
    """(the mismatch elements of `cell`, the instances found inert) from a netlist's text, its own subcircuits
    flattened down to the kit's devices. An instance of a kit device KIT_ELEMENTS does not know, or of a
    subcircuit the netlist does not define, is an error: an element left out would be a sigma left out."""
    subs = {name.lower(): sub for name, sub in spice.subckts(netlist_text).items()}
    if cell.lower() not in subs:
        raise PatapError(f"no `.subckt {cell}` in the netlist: its mismatch elements cannot be listed")
    found: list[Element] = []
    inert: list[str] = []
    top = subs[cell.lower()]
    _walk(subs, cell.lower(), "", {p.lower(): p.lower() for p in top.pins}, found, inert, (cell.lower(),))
    return found, inert


def _walk(subs: dict, cell: str, prefix: str, nets: dict, found: list, inert: list, stack: tuple) -> None:
    for line in subs[cell].body:
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue        # a SPICE primitive draws no mismatch of the kit's
        positional = []
        for word in words[1:]:
            if "=" in word or word.lower() == "params:":
                break
            positional.append(word.lower())
        where = f"{prefix}{words[0].lower()}"
        if len(positional) < 2:
            raise PatapError(f"instance {where} of {cell}: no nets and subcircuit in `{line}`")
        target, pins = positional[-1], [nets.get(n, f"{prefix}{n}") for n in positional[:-1]]
        if target in subs:
            if target in stack:
                raise PatapError(f"instance {where}: subcircuit {target} instances itself")
            child = subs[target]
            if len(child.pins) != len(pins):
                raise PatapError(f"instance {where}: {len(pins)} nets on {target}'s {len(child.pins)} pins")
            _walk(subs, target, f"{where}.", {p.lower(): n for p, n in zip(child.pins, pins)}, found, inert,
                  stack + (target,))
        elif target in KIT_ELEMENTS:
            if len(set(pins)) == 1:
                inert.append(where)
                continue
            for part in KIT_ELEMENTS[target]:
                found.append(Element(f"{where}:{part.label}", target,
                                     f"@{part.letter}.{{dac}}.{where}.{part.path}[{part.parameter}]"))
        elif target.startswith(KIT_PREFIX):
            raise PatapError(f"instance {where}: the kit's {target} is not in patap's table of mismatch elements "
                             f"(simulate.mismatch.KIT_ELEMENTS: {', '.join(KIT_ELEMENTS)}); add where its AGAUSS is")
        else:
            raise PatapError(f"instance {where}: subcircuit {target} is neither in the netlist nor a kit device")


# ---- the runs ------------------------------------------------------------------------------------------------
def quiet_mask(found: list[Element], prefixes) -> list[bool]:
    """Which elements belong to the block's quiet group (instance paths starting with one of `prefixes`); a prefix
    that names no element is an error (a declaration left behind by a changed netlist)."""
    prefixes = tuple(p.lower() for p in prefixes)
    idle = [p for p in prefixes if not any(e.name.startswith(p) for e in found)]
    if idle:
        raise PatapError(f"the block's quiet mismatch group names {', '.join(idle)}, which no element's instance path "
                         f"starts with")
    return [e.name.startswith(prefixes) if prefixes else False for e in found]


def prediction_run(block: Block, sizing: dict, dac_path, cell: str, corner_name: str, temps, found: list[Element],
                   quiet: list[bool], out_dir, rc_tag: str = "schematic") -> ngspice.Run:
    """One corner's process: the elements' values, then every temperature's sweeps (the deck: dac_mismatch)."""
    c = spec.corner(corner_name)
    b = dac._context(block, sizing, dac_path, cell, c, rc_tag, section_name=dac.section(f"{c.process}_mm"),
                     temps=list(temps))
    b["elements"] = [{"vector": e.vector.format(dac="xdac").lower(), "index": j, "quiet": q}
                     for j, (e, q) in enumerate(zip(found, quiet))]
    b["values_results"] = VALUES
    name = f"mismatch_{rc_tag}_{c.name}"
    return ngspice.Run(name, Path(out_dir) / name, render.mismatch_bench(b), (b["results"], VALUES))


def _rows(path: Path, names: tuple[str, ...]) -> list[dict]:
    """The file's lines, each holding exactly `names` after the column wrdata puts first (the plot's scale:
    "v-sweep" under a DC sweep, "yes" in the const plot): a garbled line read as a header gives other names."""
    if not Path(path).is_file():
        raise PatapError(f"{path}: no such results file; the bench did not write it")
    rows = ngspice.read_wrdata(path)
    for r in rows:
        keys = list(r)
        if keys[0] in names or sorted(keys[1:]) != sorted(names):
            raise PatapError(f"{path}: a line of {' '.join(r)}, {' '.join(names)} expected; the bench output is "
                             f"damaged")
    return rows


def parse_values(path: Path, count: int) -> tuple[np.ndarray, np.ndarray]:
    """(nominal, +1 sigma) value of each of `count` elements, in their order; each must be there once, and
    move."""
    rows = _rows(path, ("element_index", "nominal", "up"))
    by_index: dict[int, dict] = {}
    for r in rows:
        k = int(round(r["element_index"]))
        if k in by_index or not 0 <= k < count:
            raise PatapError(f"{path}: element {k} {'again' if k in by_index else 'unknown'} ({count} elements)")
        by_index[k] = r
    if len(by_index) != count:
        raise PatapError(f"{path}: values of {len(by_index)} elements, {count} expected; the bench stopped early")
    nominal = np.array([by_index[k]["nominal"] for k in range(count)])
    up = np.array([by_index[k]["up"] for k in range(count)])
    if not (np.all(np.isfinite(nominal)) and np.all(np.isfinite(up))):
        raise PatapError(f"{path}: a value that is not a number")
    return nominal, up


def parse_sweeps(path: Path, swept: list[int], temps, bits: int, group: bool = False) -> dict[str, dict]:
    """{temp: {"nominal": currents, "up": {element: currents}, "group": (all up, alternating) or None}} of one
    corner's run; every (temperature, sweep) must hold every code once, at the temperature asked for."""
    n = 1 << bits
    rows = _rows(path, ("temp_c", "temp_circuit", "element", "code", "iout"))
    dac.check_temperature(rows, path)
    keys = [dac.temp_key(t) for t in temps]
    sweeps = [SWEPT_NOMINAL] + list(swept) + ([GROUP_ALL_UP, GROUP_ALTERNATING] if group else [])
    got = {(k, e): np.full(n, np.nan) for k in keys for e in sweeps}
    for r in rows:
        k, e, c = dac.temp_key(r["temp_c"]), int(round(r["element"])), int(round(r["code"]))
        if (k, e) not in got or not 0 <= c < n:
            raise PatapError(f"{path}: a line at {k} C, element {e}, code {c}: outside {keys} C x the {len(sweeps)} "
                             f"sweeps x {n} codes")
        if not np.isnan(got[(k, e)][c]):
            raise PatapError(f"{path}: {k} C element {e} code {c} twice")
        got[(k, e)][c] = r["iout"]
    missing = sum(int(np.isnan(v).sum()) for v in got.values())
    if missing:
        raise PatapError(f"{path}: {missing} of {len(got) * n} code currents missing; the bench stopped early")
    return {k: {"nominal": got[(k, SWEPT_NOMINAL)], "up": {e: got[(k, e)] for e in swept},
                "group": (got[(k, GROUP_ALL_UP)], got[(k, GROUP_ALTERNATING)]) if group else None} for k in keys}


# ---- the figures ---------------------------------------------------------------------------------------------
def top_carries(bits: int) -> list[str]:
    """The two highest carries ('7->8', '15->16' at 5 bits): where the specification runs transistor level."""
    return list(carry_steps(bits))[-2:]


QUIET = "quiet group"     # the quiet group's entry among the shares


def point_figures(sweeps: dict, found: list[Element], sigma: np.ndarray, bits: int,
                  quiet: list[bool] | None = None) -> dict:
    """One PVT point's prediction from its sweeps (parse_sweeps at one temperature) and each element's sigma; the
    quiet group (`quiet`, by element) enters the sum as the larger change of each figure of its two sweeps."""
    quiet = quiet or [False] * len(found)
    names = [e.name for e in found]
    got = propagate_curves(sweeps["nominal"], {e.name: sweeps["up"][j] for j, (e, q) in enumerate(zip(found, quiet))
                                               if not q})
    group = {}
    if any(quiet):
        one = [propagate_curves(sweeps["nominal"], {QUIET: curve}) for curve in sweeps["group"]]
        group = {k: np.maximum(one[0][k], one[1][k]) for k in ("dnl", "inl", "full_scale_rel")}
        for k in group:
            total = np.atleast_1d(np.square(got[k]) + np.square(group[k]))
            share = np.divide(np.atleast_1d(np.square(group[k])), total, out=np.zeros_like(total), where=total > 0)
            worst = float(np.max(share))
            if worst > QUIET_SHARE_MAX:
                raise PatapError(f"the block's quiet mismatch group ({sum(quiet)} elements) moves {k} by "
                                 f"{100 * worst:.1f} % of its variance ({100 * QUIET_SHARE_MAX:g} % at most): it is not "
                                 f"quiet; name fewer devices in Block.quiet_mismatch")
            got[k] = np.sqrt(np.square(got[k]) + np.square(group[k]))
        got["by_parameter"][QUIET] = group
    carries = carry_steps(bits)
    shares = {}
    for label in top_carries(bits):
        index = carries[label]
        total = float(got["dnl"][index])
        each = sorted(((float(s["dnl"][index]), nm) for nm, s in got["by_parameter"].items()), reverse=True)
        shares[label] = [{"element": nm, "sigma_lsb": s, "fraction": (s / total) ** 2 if total > 0 else float("nan")}
                         for s, nm in each[:SHARES_TOP]]
    return {
        "elements": len(found),
        "quiet": {"elements": sum(quiet),
                  **({"sigma_dnl_max_lsb": float(np.max(group["dnl"])),
                      "full_scale_sigma_rel": float(group["full_scale_rel"])} if group else {})},
        "sigma": {"dnl": got["dnl"].tolist(), "inl": got["inl"].tolist(),
                  "full_scale_rel": got["full_scale_rel"],
                  "carries": {label: float(got["dnl"][i]) for label, i in carries.items()},
                  "inl_max": float(np.max(got["inl"]))},
        "shares": shares,
        "element_sigmas": [{"element": nm, "sigma": float(s)} for nm, s in zip(names, sigma)],
    }


def predict(block: Block, sizing: dict, dac_netlist_path, cell: str, points=None, out_dir=None,
            rc_tag: str = "schematic", workers: int | None = None) -> dict:
    """{corner: {temp: figures}} of the prediction at the PVT points `points` ({corner: [temperatures]}, default
    every point of the spec): one process per corner, in parallel. Writes <out_dir>/mismatch_<rc_tag>.json, the
    run record (its kind, KIND, and every process's wall time under "runs"), with the elements and the inert
    instances."""
    out = Path(out_dir) if out_dir is not None else io.build_dir(block.name) / "sim"
    plan = spec.points() if points is None else dict(points)
    found, inert = elements(Path(dac_netlist_path).read_text(errors="replace"), cell)
    if not found:
        raise PatapError(f"{cell}: no mismatch element found in {dac_netlist_path}")
    quiet = quiet_mask(found, block.quiet_mismatch(sizing))
    swept = [j for j, q in enumerate(quiet) if not q]
    group = any(quiet)
    bits = sizing["bits"]
    runs = {name: prediction_run(block, sizing, dac_netlist_path, cell, name, temps, found, quiet, out, rc_tag)
            for name, temps in plan.items()}
    done = ngspice.run_many(list(runs.values()), workers)
    result: dict = {}
    sigmas: dict = {}
    for name, temps in plan.items():
        d = done[runs[name].name]
        dac.check_log_temperatures(d.run_dir / ngspice.LOG,
                                   [27.0, 27.0] + [t for t in temps for _ in range(len(swept) + 1 + 2 * group)])
        nominal, up = parse_values(d.files[VALUES], len(found))
        sigma = up - nominal
        still = [e.name for e, s in zip(found, sigma) if not s != 0]
        if still:
            raise PatapError(f"{d.run_dir}: {len(still)} element(s) do not move at +1 sigma in {runs[name].name} "
                             f"({', '.join(still[:4])}{' ...' if len(still) > 4 else ''}): the kit varies another "
                             f"parameter than KIT_ELEMENTS names")
        sigmas[name] = sigma.tolist()
        sweeps = parse_sweeps(d.files[render.RESULTS], swept, temps, bits, group)
        result[name] = {}
        for t in temps:
            fig = point_figures(sweeps[dac.temp_key(t)], found, sigma, bits, quiet)
            fig["runs"] = {runs[name].name: round(d.wall_s, 3)}
            result[name][dac.temp_key(t)] = fig
    io.write_json(out / f"mismatch_{rc_tag}.json",
                  {"kind": KIND, "cell": cell, "netlist": str(Path(dac_netlist_path).resolve()), "rc_tag": rc_tag,
                   "elements": [{"name": e.name, "device": e.device, "vector": e.vector, "quiet": q,
                                 "sigma": {c: s[j] for c, s in sigmas.items()}}
                                for j, (e, q) in enumerate(zip(found, quiet))],
                   "inert": inert, "figures": result,
                   "runs": {n: round(x.wall_s, 3) for n, x in done.items()}})
    return result


# ---- held against the Monte Carlo ------------------------------------------------------------------------------
def _against(predicted: float, sampled) -> dict:
    ratio = predicted / sampled if sampled else float("nan")
    return {"predicted": predicted, "monte_carlo": sampled, "ratio": ratio, "error_rel": abs(ratio - 1.0)}


def compare_with_mc(prediction: dict, mc_point: dict, bits: int) -> dict:
    """One PVT point's prediction (point_figures) against its Monte Carlo on the same load (mc_point_statistics):
    at each top carry and for full scale, the two sigmas, their ratio (predicted / Monte Carlo) and |ratio - 1|
    (NaN where the Monte Carlo has no sigma: it counts as the worst)."""
    sampled = mc_point.get("sigma_dnl_carries_lsb") or {}
    return {"count": mc_point["count"],
            "carries": {label: _against(prediction["sigma"]["carries"][label], sampled.get(label))
                        for label in top_carries(bits)},
            "full_scale_sigma_rel": _against(prediction["sigma"]["full_scale_rel"],
                                             mc_point.get("full_scale_sigma_rel"))}


def worst_error(comparisons: dict) -> dict | None:
    """The largest |predicted / Monte Carlo - 1| at the top carries over {point: compare_with_mc(...)}: its value,
    point and carry (a NaN is the worst of all); None when there is none."""
    worst = None
    for point, comparison in comparisons.items():
        for label, c in comparison["carries"].items():
            error = c["error_rel"]
            key = float("inf") if error != error else error
            if worst is None or key > worst[0]:
                worst = (key, {"error_rel": error, "point": point, "carry": label, "ratio": c["ratio"]})
    return worst[1] if worst else None


def rms_error(comparisons: dict) -> dict[str, float]:
    """Per top carry, the rms over the points of (predicted / Monte Carlo - 1): sampling scatter averages out of
    it, a bias of the prediction does not."""
    out: dict[str, list] = {}
    for comparison in comparisons.values():
        for label, c in comparison["carries"].items():
            out.setdefault(label, []).append(c["ratio"] - 1.0)
    return {label: float(np.sqrt(np.mean(np.square(v)))) for label, v in out.items()}


def pooled(comparisons: dict) -> dict[str, dict]:
    """Per top carry, the predicted and the Monte Carlo sigma each pooled as the rms over the points (as
    patap.figures.monte_carlo.pooled_sigmas pools the Monte Carlo's), held against each other (as compare_with_mc)."""
    out: dict[str, dict] = {}
    for label in next(iter(comparisons.values()))["carries"] if comparisons else []:
        values = [c["carries"][label] for c in comparisons.values()]
        mean_square = [float(np.mean(np.square([np.nan if v[k] is None else v[k] for v in values])))
                       for k in ("predicted", "monte_carlo")]
        out[label] = _against(float(np.sqrt(mean_square[0])), float(np.sqrt(mean_square[1])))
    return out
