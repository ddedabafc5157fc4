"""The string DAC's own bench: the transmission-gate tree's leakage at 125 C, on the whole DAC (one of the string's
OWN benches, signoff.py; its interface is described there).

vin is the V-to-I's input gate: no DC current flows in the tree but leakage (the off gates' channels, and the
junctions of every drain and source on the path), which flows through the selected path's on gates into the
selected tap. So v(vin) - v(selected tap) is that leakage's drop,
and it lands on the V-to-I's input as an error of the code's output: an INL (and, from code to code, DNL) the
string model does not have. At every planned PVT point at 125 C (where junction and subthreshold leakage are
largest), on the schematic and on each extracted netlist, one operating point a code (the common DAC bench's
supplies, vdd2 load and data bits, leakage.cir.j2) measures it; Python only parses the numbers and gives them in
volts and in the string's LSB at that point, v(top tap) / (2^N - 1). On an extracted netlist the taps and vin are
read at their hubs, the nodes the string's finder gives (extracted.py) and its model is fed at.

The gate: the worst |v(vin) - v(tap)| over the codes, at each point and view, within BUDGET_LSB. The hand bound
(sizing.leak_error_v: every off gate's channel leakage at ff/125 C through all N on gates) is recorded beside it.
Measured at ss/125 C: 2.3e-5 LSB on the schematic, 5.5e-4 LSB on the R-C netlist, twice the hand bound (the drawn
drains and sources carry their junction areas, ad/as, which the schematic's devices and the hand bound lack), 180
times inside the budget.
"""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np

from patap import io, spec
from patap.blocks import get
from patap.errors import PatapError
from patap.netlist import render
from patap.simulate import dac as benches
from patap.simulate import ngspice

from . import pins, tree_nodes

NAME = "tree_leakage"
TEMP_C = 125.0
VIEWS = ("schematic", "extracted")
# The budget: a tenth of the specification's 1-LSB |INL| row, the share spec.toml's derived row vtoi_inl_lsb gives
# the V-to-I's nonlinearity, which is the other systematic error every code of the string carries; the rest (0.8
# LSB) stays with the segments' mismatch (about 0.12 LSB worst of 40 samples by hand). From code to code it can add
# at most twice this, 0.2 LSB, to a step, inside the 0.5-LSB |DNL| row. The hand bound is 0.3 % of it.
BUDGET_LSB = 0.1
RESULTS = "leakage.txt"
# what a line holds, after the operating point's scale vector that wrdata writes first (wr_singlescale)
COLUMNS = ("temp_c", "temp_circuit", "code", "v_in", "v_tap", "v_top_tap", "diff")
INSTANCE = "xdac"            # the DAC's instance in the common bench (_dac_bench.j2)


def deck(sizing: dict, netlist: Path, view: str, corner_name: str) -> str:
    """The bench deck of one corner at TEMP_C on `view` ("schematic" or "extracted_<corner>")."""
    corner = spec.corner(corner_name)
    tag = "schematic" if view == "schematic" else "extracted"
    vin, taps = tree_nodes(sizing, tag, Path(netlist).read_text(errors="replace"))
    b = render.bench_context(sizing, pins(sizing), netlist, sizing["cell"], benches.section(corner.process),
                             corner.vdd, spec.bench()["output_voltage_fraction_of_vdd"], view, corner.name,
                             temps=[TEMP_C], tap=dict(spec.bench()["tap_input"]), solver=benches.solver(tag, get("string").extracted_solver))
    return render.render("string/leakage.cir.j2", b=b, vin=vin.format(dac=INSTANCE).lower(),
                         taps=[t.format(dac=INSTANCE).lower() for t in taps], results=RESULTS)


def run(sizing: dict, netlist, view: str, points: dict, out_dir) -> dict:
    """{corner: {"125": figure}} at the points of `points` ({corner: [temperatures]}) at TEMP_C; nothing where
    `points` has none there (misses() holds every planned 125 C point to its figure). One ngspice process a corner,
    in parallel; writes <out_dir>/tree_leakage_<view>.json with the figures and the runs' wall times."""
    at = [c for c, temps in points.items() if any(float(t) == TEMP_C for t in temps)]
    if not at:
        return {}
    runs = [ngspice.Run(f"{NAME}_{view}_{c}", Path(out_dir) / f"{NAME}_{view}_{c}", deck(sizing, netlist, view, c),
                        (RESULTS,)) for c in at]
    done = ngspice.run_many(runs, io.cores())
    out = {}
    for c in at:
        d = done[f"{NAME}_{view}_{c}"]
        benches.check_log_temperatures(d.run_dir / ngspice.LOG, [TEMP_C])
        out[c] = {benches.temp_key(TEMP_C): figure(parse(d.files[RESULTS], sizing["bits"]), sizing)}
    io.write_json(Path(out_dir) / f"{NAME}_{view}.json",
                  {"view": view, "netlist": str(Path(netlist).resolve()), "figures": out,
                   "runs": {n: round(d.wall_s, 3) for n, d in done.items()}})
    return out


def parse(path: Path, bits: int) -> list[dict]:
    """The results file's lines, one a code 0 .. 2^bits - 1 in order, each with every column, finite, at TEMP_C as
    asked and as the circuit ran; anything else (a line missing or doubled, a damaged number, another column) is a
    one-line error."""
    n = 1 << bits
    rows = []
    for r in ngspice.read_wrdata(path):
        if tuple(r)[-len(COLUMNS):] != COLUMNS or len(r) > len(COLUMNS) + 1:
            raise PatapError(f"{path}: a line with columns {list(r)}, {list(COLUMNS)} expected; the bench output is "
                             f"damaged")
        r = {k: r[k] for k in COLUMNS}
        if not all(math.isfinite(v) for v in r.values()):
            raise PatapError(f"{path}: code {r['code']:g} has a value that is not a number: {r}")
        if r["temp_c"] != TEMP_C:
            raise PatapError(f"{path}: a line at {r['temp_c']:g} C, only {TEMP_C:g} C was asked for")
        rows.append(r)
    benches.check_temperature(rows, path)
    codes = [int(round(r["code"])) for r in rows]
    if codes != list(range(n)):
        raise PatapError(f"{path}: codes {codes[:8]}{' ...' if len(codes) > 8 else ''} ({len(codes)} lines) came "
                         f"back, 0..{n - 1} once each expected; the bench stopped early or wrote twice")
    return rows


def worst(values) -> tuple[float, int]:
    """(the largest |value|, its index); NaN where a value is not a number (so that a gate on it misses)."""
    a = np.abs(np.asarray(values, dtype=float))
    if a.size == 0 or not np.all(np.isfinite(a)):
        return float("nan"), -1
    k = int(np.argmax(a))
    return float(a[k]), k


def figure(rows: list[dict], sizing: dict) -> dict:
    """One point's figure from its parsed lines: the difference at every code in volts and in the string's LSB
    there (v(top tap) / (2^N - 1), read at full scale), its worst, the budget and the hand bound."""
    lsb = rows[-1]["v_top_tap"] / (len(rows) - 1)
    if not lsb > 0:
        raise PatapError(f"the top tap sits at {rows[-1]['v_top_tap']:.4g} V: no string current, no LSB to read "
                         f"the leakage in")
    diff = np.array([r["diff"] for r in rows])
    w, code = worst(diff / lsb)
    return {"temp_c": TEMP_C, "lsb_v": float(lsb), "diff_v": diff.tolist(), "diff_lsb": (diff / lsb).tolist(),
            "worst_abs_v": float(abs(diff[code])), "worst_abs_lsb": w, "worst_code": code, "budget_lsb": BUDGET_LSB,
            "hand_lsb": float(sizing["design"]["leak_error_lsb_125c"])}


# ---- what signoff.json holds ---------------------------------------------------------------------------------
def planned(result: dict) -> list[tuple[str, str]]:
    """(corner, temperature key) of every point the sign-off planned at TEMP_C."""
    out = []
    for name in result.get("points") or []:
        corner, _, temp = str(name).partition("/")
        if float(temp) == TEMP_C:
            out.append((corner, benches.temp_key(float(temp))))
    return out


def _figure(result: dict, corner: str, view: str, temp: str):
    point = (((result.get("figures") or {}).get(corner) or {}).get(view) or {}).get(temp) or {}
    return point.get(NAME)


def judged(fig: dict, bits: int) -> tuple[float, int]:
    """(the worst |difference| in LSB, its code) of one point's figure, read again from its per-code values (the
    stored worst is not trusted); PatapError when they are not one finite number a code."""
    values = fig.get("diff_lsb")
    n = 1 << int(bits)
    if not isinstance(values, list) or len(values) != n:
        raise PatapError(f"{len(values) if isinstance(values, list) else 'no'} values, {n} expected (a short or "
                         f"damaged result)")
    w, code = worst(values)
    if not math.isfinite(w):
        raise PatapError("a value that is not a number")
    return w, code


def misses(result: dict) -> list[str]:
    """Every planned point at TEMP_C, on the schematic and on the extracted netlist: its figure there, one finite
    value a code, the worst within BUDGET_LSB. A sign-off that plans no point at TEMP_C cannot judge the leakage:
    a miss too."""
    points = planned(result)
    if not points:
        return [f"tree leakage: the sign-off plans no point at {TEMP_C:g} C ({', '.join(result.get('points') or [])}"
                f"): the leakage at {TEMP_C:g} C is not measured"]
    out = []
    for corner, temp in points:
        for view in VIEWS:
            where = f"{corner}/{temp}C/{view}"
            fig = _figure(result, corner, view, temp)
            if fig is None:
                out.append(f"tree leakage at {where}: not measured")
                continue
            try:
                w, code = judged(fig, result.get("bits", 0))
            except PatapError as err:
                out.append(f"tree leakage at {where}: {err}")
                continue
            if not w <= BUDGET_LSB:
                out.append(f"tree leakage at {where}: |v(vin) - v(tap)| reaches {w:.3g} LSB at code {code} "
                           f"({1e6 * abs(fig['diff_v'][code]):.3g} uV), over the budget of {BUDGET_LSB:g} LSB")
    return out


def summary(result: dict) -> list[str]:
    """Per view, the worst |v(vin) - v(tap)| over the planned points at TEMP_C and where, against the budget and
    the hand bound."""
    parts, hand = [], None
    for view in VIEWS:
        best = None
        for corner, temp in planned(result):
            fig = _figure(result, corner, view, temp)
            if fig is None:
                continue
            hand = fig.get("hand_lsb", hand)
            try:
                w, code = judged(fig, result.get("bits", 0))
            except PatapError:
                continue
            if best is None or w > best[0]:
                best = (w, 1e6 * abs(fig["diff_v"][code]), f"{corner}/{temp}C code {code}")
        if best:
            parts.append(f"{view} {best[0]:.2e} LSB ({best[1]:.3g} uV, {best[2]})")
    if not parts:
        return [f"  tree leakage at {TEMP_C:g} C: not measured"]
    return [f"  tree leakage at {TEMP_C:g} C, worst |v(vin) - v(tap)|: {', '.join(parts)}; budget {BUDGET_LSB:g} "
            f"LSB" + (f", hand bound {hand:.1e} LSB" if hand is not None else "")]
