"""The string DAC's settling after a code change, a bench of the string's own (signoff.OWN).

Budget. The pulse former writes each tap's weight between pulses: at the specification's 0.5 MHz PRF (BRIEF.md,
stretch row "average PSD under -41.3 dBm/MHz at 0.5 MHz PRF") the pulses are 2 us apart, and a weight written after
one pulse must have settled before the next; the string's sizing (sizing.SETTLE_MAX_S) keeps half the period for it,
the other half for the tap's mirror and the write itself: BUDGET_S = 0.5 / prf_hz of the spec table's PSD row
(average_psd_dbm_per_mhz, prf_hz = 0.5e6) = 1 us, to half an LSB (BAND_LSB), the accuracy of the DNL row
(|DNL| <= 0.5 LSB).

Bench. The whole DAC biased as the DC benches bias it (patap.simulate.dac's vdd2 bench, its own template macros:
iref from its source, the output held at VDD/2 through a 0 V meter, the tap load open), at every plan point of the
view: one ngspice process per view and corner, all its temperatures and TRANSITIONS in it. Per temperature the
operating points at codes 0 and full scale give the point's LSB (of iout, and of vin, the V-to-I's input); per
transition the operating point at the final code gives the final values, and a transient from the start code
switches every bit at once from ideal sources (an edge of T_RISE_S at T_EDGE_S). ngspice's `.meas` (control block)
finds the last time iout, and vin beside it, crosses BAND_LSB of its final value, each one's distance from it at the
edge and at the end of the run, and when vin first comes half its step; Python parses the numbers and judges them
here.

A settling is measured only when the run ends inside the band (a last crossing is then the time it stays inside);
the run lasts RUN_FACTOR budgets after the edge, so that a settling of twice the budget is still measured, not
cut off. A run that ends outside the band (or shorter than planned), a transient that does not start from the code
asked for, a point whose LSB is not the full scale's, a line missing, doubled or damaged, a point of the plan without
its figure on a view: each a miss, never a pass.

Second readings (hand). The Elmore constant the sizing sizes the string with (sizing.settling_tau_s: the top tap's
31 segments and the tree's gates charging every tree node and the V-to-I's input), at each point's resistor and gate
values, against the transition 0 -> full code: vin's time constant (its half-step time over ln 2) within
HAND_TAU_RATIO, and the settling of vin and of iout against the hand's single pole (tau * ln(31 / 0.5)) within
HAND_SETTLING_RATIO (see there why each window).

What sets the settling (measured, patap signoff string). vin's RC phase is fast, a time constant of 36..51 ns against
the hand's 75..87 ns; the settling to half an LSB is slower than the single pole because the V-to-I leaves cut-off at
code 0: its output slews 0 -> 40 uA in about 280 ns, and its input pair kicks vin (through its gate capacitance) about
3 LSB over its final value, which decays as the loop closes. Back to code 0 (31 -> 0), iout's last half LSB falls as
slowly as the V-to-I's loop gain does near zero current: the slowest transition on the schematic at 125 C. The
string's RC, which the sizing buys with string current, is not what the budget binds.
"""
from __future__ import annotations

import math
from pathlib import Path

from patap import io, spec
from patap.blocks import get
from patap.errors import CannotRun, PatapError
from patap.netlist import render
from patap.simulate import ngspice
from patap.simulate.dac import check_log_temperatures, section, temp_key
from patap.sizing import resistor

from . import sizing as _sizing

NAME = "settling"
# The budget: half the pulse period at the PRF of the specification's PSD row (a test holds the sizing's
# SETTLE_MAX_S, which the string is sized against, to it).
PRF_ROW = "average_psd_dbm_per_mhz"
SHARE_OF_PERIOD = 0.5
BUDGET_S = SHARE_OF_PERIOD / float(spec.row(PRF_ROW)["prf_hz"])
BAND_LSB = 0.5
# The run after the edge: a settling up to MEASURABLE_FACTOR budgets must be measured (the gate sees how far out a
# slow point is, not "did not finish"); a little more, so that the band's last crossing is not the run's end.
MEASURABLE_FACTOR = 2.0
RUN_FACTOR = 2.2
T_EDGE_S = 20e-9           # the operating point holds the start code until here
T_RISE_S = 1e-9            # every bit's edge: short against the string's 40-50 ns time constant
TMAX_S = 5e-9              # the largest time step: 0.5 % of the budget, 200 steps a budget
RESULTS = "settling.txt"
COLUMNS = ("temp_c", "temp_circuit", "code_from", "code_to", "lsb_i", "lsb_v", "i_final", "v_final", "err_i_start",
           "err_v_start", "t_i", "t_v", "t_half_v", "err_i_end", "err_v_end", "t_stop")
TEMP_CHECK_C = 1e-6
# ngspice's default sparse solver on every view, not the KLU the DC benches take on an R-C netlist: KLU's transient
# of the extracted string crawls (measured, tt R-C netlist, 0 -> 31 at 27 C: 0.5 us after the edge in 551 s with KLU,
# the whole 2.2 us in 2.0 s without, the same operating points).
SOLVER = None
# A point's LSB times the full code must be the sized full scale within this (the DC benches hold the +/-10 % row;
# here it only proves the bench reads the DAC's output: a factor 2 misses by far).
FULL_SCALE_AGREEMENT_REL = 0.25
# Before the edge a transition's signal must sit its size in LSB from its final value, within this many LSB (the DNL
# row's 0.5 LSB, and as much again): a transient that starts from another code than the one asked for misses. (A
# transient whose bits do not switch never comes inside the band: unsettled, a miss.)
STEP_AGREEMENT_LSB = 1.0
# Two second readings of 0 -> full code against the sizing's hand Elmore estimate at the same point (hand_tau_s,
# hand_settling_s), measured over hand; each window holds what the sign-off measured at every PVT point of both views
# and misses a bench off by a factor of 2 either way (the lowest ratio halved and the highest doubled fall outside).
#  - HAND_TAU_RATIO: the string's RC phase, vin's time to half its step over ln 2 (Elmore's constant is the 50 % delay
#    over ln 2 of a single pole, and the top tap's tree is close to one: 31 segments into the V-to-I's input). The hand
#    takes the input pair's gate capacitance at its operating point; in a full-scale step the pair's vin side is
#    driven towards cut-off and its gate capacitance falls. So the measured is below the hand: 0.56..0.66 on the
#    schematic, 0.43..0.57 on the R-C netlists (9 PVT points each, patap.blocks.string.settling on the signed-off
#    layout). 1.25 x the hand's input capacitance added at vin (tests/test_string_settling.py) reads 1.75: a miss.
#  - HAND_SETTLING_RATIO: the settling to BAND_LSB over the hand's single pole (tau * ln(31 / 0.5)). Not the same
#    mechanism (below), so it holds the bench's time scale rather than the circuit. Measured with the vin capacitor
#    (the short sign-off, tt/27, ss/125 and ff/-40): vin 0.82..0.84 on the schematic, 0.56..0.72 on the R-C netlists
#    (the capacitor takes the input pair's kick, so vin comes in sooner than the string's single pole); iout
#    0.90..0.94 and 0.83..0.88. Without the capacitor (an earlier draw) vin read 1.13..1.35 and iout 1.29..1.53.
HAND_TAU_RATIO = (0.35, 0.85)
HAND_SETTLING_RATIO = {"vin": (0.4, 1.6), "iout": (0.6, 1.75)}     # iout's top: 1.75 x the hand stays inside the
                                                                    # budget at every point (a ratio alone misses)
LN2 = math.log(2.0)
T_STOP_AGREEMENT_S = 1e-12


def transitions(bits: int) -> list[tuple[int, int]]:
    """The worst transitions: the whole range both ways (the top tap through every segment, and back to vss) and the
    major carry both ways (every bit and every level of the tree switches)."""
    full, half = (1 << bits) - 1, 1 << (bits - 1)
    return [(0, full), (full, 0), (half - 1, half), (half, half - 1)]


def label(a: int, b: int) -> str:
    return f"{a}->{b}"


def t_stop_s(budget_s: float = BUDGET_S) -> float:
    return T_EDGE_S + RUN_FACTOR * budget_s


def check_run_length(tstop_s: float, budget_s: float = BUDGET_S) -> None:
    """The run must measure a settling of MEASURABLE_FACTOR budgets: one that stops earlier is refused."""
    if not tstop_s - T_EDGE_S >= MEASURABLE_FACTOR * budget_s:
        raise PatapError(f"settling bench: the run ends {(tstop_s - T_EDGE_S) * 1e6:.3g} us after the edge, "
                         f"{MEASURABLE_FACTOR:g} x the {budget_s * 1e6:g} us budget is needed to measure a slow point")


# ---- hand -----------------------------------------------------------------------------------------------------
def hand_tau_s(sizing: dict, process: str, temp_c: float) -> float:
    """The sizing's Elmore constant of the top tap (sizing.settling_tau_s) at one PVT point: the segments and the
    gate's on-resistance at the point's values, the V-to-I's input capacitance and the vin capacitor beside it."""
    try:
        cap = float(sizing["vtoi"]["predicted"]["input_capacitance"])
        v_fs = float(sizing["vtoi"]["v_fs"])
        l_seg = float(sizing["devices"]["segment"]["l"])
        w_tg = float(sizing["devices"]["tg_n"]["w"])
    except KeyError as err:
        raise PatapError(f"settling hand estimate: the sizing lacks {err}") from err
    r_seg = resistor.r_ohm(l_seg, temp_c, process)
    ron = _sizing.tg_ron_ohm(w_tg, v_fs, process, temp_c)
    return _sizing.settling_tau_s(r_seg, ron, sizing["bits"], cap + _sizing.VIN_DECOUPLING_F)


def hand_settling_s(sizing: dict, process: str, temp_c: float) -> float:
    """vin's settling from tap 0 to the top tap to BAND_LSB as a single pole of the Elmore constant:
    hand_tau_s * ln(steps / BAND_LSB) (the sizing's settling_to_half_lsb_s, at the point)."""
    full = (1 << sizing["bits"]) - 1
    return hand_tau_s(sizing, process, temp_c) * math.log(full / BAND_LSB)


# ---- deck -----------------------------------------------------------------------------------------------------
def vin_vector(sizing: dict, view: str, netlist: Path) -> str:
    """vin, the V-to-I's input, as the DAC's offset probes name it on this view (schematic: the top's net; an R-C
    netlist: the node at the V-to-I's pair, found by what it connects), for the bench's instance xdac."""
    probes = get("string").offsets(sizing, "schematic" if view == "schematic" else "extracted", Path(netlist))
    found = [p for p in probes.probes if p.name == "v_in"]
    if len(found) != 1:
        raise CannotRun(f"settling bench: the string's offset probes name {len(found)} v_in, one expected")
    return found[0].vector.format(dac="xdac").lower()


def deck(sizing: dict, netlist: Path, view: str, corner_name: str, temps: list, tstop_s: float | None = None) -> str:
    """The settling deck of one corner on one view ("schematic" or "extracted_<corner>"), all its temperatures."""
    tstop = t_stop_s() if tstop_s is None else float(tstop_s)
    check_run_length(tstop)
    c = spec.corner(corner_name)
    b = render.bench_context(sizing, get("string").pins(sizing), Path(netlist), sizing["cell"], section(c.process),
                             c.vdd, spec.bench()["output_voltage_fraction_of_vdd"], view, c.name, temps=list(temps),
                             tap=dict(spec.bench()["tap_input"]), solver=SOLVER)
    b.update(vin=vin_vector(sizing, view, netlist), transitions=transitions(sizing["bits"]),
             full_code=(1 << sizing["bits"]) - 1, t_edge=T_EDGE_S, t_rise=T_RISE_S, tstep=TMAX_S, tmax=TMAX_S,
             tstop=tstop, band_lsb=BAND_LSB, files={"settling": RESULTS})
    return render.render("string/settling.cir.j2", b=b)


def run_name(view: str, corner_name: str) -> str:
    return f"settling_{view}_{corner_name}"


# ---- parse and judge -------------------------------------------------------------------------------------------
def parse(path: Path, bits: int, temps: list, tstop_s: float | None = None) -> dict[str, dict[str, dict]]:
    """{temp: {"a->b": row}} of one run: every temperature and transition exactly once, every column present and
    finite, at the temperature asked for, over the whole run."""
    tstop = t_stop_s() if tstop_s is None else float(tstop_s)
    rows = ngspice.read_wrdata(path)
    want = {(temp_key(t), label(a, b)) for t in temps for a, b in transitions(bits)}
    out: dict[str, dict[str, dict]] = {}
    for r in rows:
        if set(r) != set(COLUMNS):
            raise PatapError(f"{path}: a line of {sorted(r)}, the columns {list(COLUMNS)} expected")
        bad = [k for k, v in r.items() if not math.isfinite(v)]
        if bad:
            raise PatapError(f"{path}: {', '.join(bad)} not a number at {r['temp_c']:g} C")
        if any(r[k] != round(r[k]) for k in ("code_from", "code_to")):
            raise PatapError(f"{path}: codes {r['code_from']:g} -> {r['code_to']:g} are not whole")
        key = (temp_key(r["temp_c"]), label(int(r["code_from"]), int(r["code_to"])))
        if key not in want:
            raise PatapError(f"{path}: a line at {key[0]} C for {key[1]}, only {sorted(want)} were asked for")
        if key[1] in out.get(key[0], {}):
            raise PatapError(f"{path}: {key[1]} at {key[0]} C twice")
        if abs(r["temp_circuit"] - r["temp_c"]) > TEMP_CHECK_C:
            raise PatapError(f"{path}: {key[1]} asked for {r['temp_c']:g} C ran at {r['temp_circuit']:g} C")
        if abs(r["t_stop"] - tstop) > T_STOP_AGREEMENT_S:
            raise PatapError(f"{path}: {key[1]} at {key[0]} C ended at {r['t_stop']:.6g} s, {tstop:.6g} s planned")
        out.setdefault(key[0], {})[key[1]] = r
    missing = sorted(want - {(k, t) for k, ts in out.items() for t in ts})
    if missing:
        raise PatapError(f"{path}: {len(missing)} of {len(want)} (temperature, transition) lines missing, "
                         f"{missing[:4]}: the bench stopped early")
    return out


def settled_s(t_cross: float, err_end: float) -> float | None:
    """Seconds from the edge until the signal stays inside the band; None when the run ended outside it (or the
    signal never came inside: no crossing)."""
    if not (0 <= err_end < BAND_LSB) or t_cross < T_EDGE_S:
        return None
    return t_cross - T_EDGE_S


def transition_figure(row: dict) -> dict:
    a, b = int(round(row["code_from"])), int(round(row["code_to"]))
    half = row["t_half_v"] - T_EDGE_S
    return {"iout_s": settled_s(row["t_i"], row["err_i_end"]), "vin_s": settled_s(row["t_v"], row["err_v_end"]),
            "vin_half_s": half if half >= 0 else None,
            "step_lsb": row["err_i_start"], "vin_step_lsb": row["err_v_start"], "expected_step_lsb": abs(b - a),
            "err_end_lsb": row["err_i_end"], "vin_err_end_lsb": row["err_v_end"], "i_final": row["i_final"],
            "v_final": row["v_final"]}


def worst(trans: dict, key: str) -> tuple[str | None, float | None]:
    """(transition, seconds) of the slowest transition by `key`; an unsettled one (None) is the worst of all; (None,
    None) when there are none."""
    if not trans:
        return None, None
    name = max(trans, key=lambda n: (trans[n][key] is None, trans[n][key] or 0.0))
    return name, trans[name][key]


def point_figure(rows: dict, sizing: dict, process: str, temp_c: float) -> dict:
    """One point's settling figure from its rows ({"a->b": row})."""
    trans = {name: transition_figure(r) for name, r in rows.items()}
    any_row = next(iter(rows.values()))
    full = (1 << sizing["bits"]) - 1
    w_i, s_i = worst(trans, "iout_s")
    w_v, s_v = worst(trans, "vin_s")
    tau = hand_tau_s(sizing, process, temp_c)
    settle = hand_settling_s(sizing, process, temp_c)
    top = trans.get(label(0, full), {})
    half = top.get("vin_half_s")
    return {"budget_s": BUDGET_S, "band_lsb": BAND_LSB, "t_run_s": any_row["t_stop"] - T_EDGE_S,
            "lsb_a": any_row["lsb_i"], "lsb_v": any_row["lsb_v"], "full_scale_a": any_row["lsb_i"] * full,
            "transitions": trans, "worst_transition": w_i, "worst_iout_s": s_i, "worst_vin_transition": w_v,
            "worst_vin_s": s_v,
            "hand": {"transition": label(0, full), "tau_s": tau, "vin_tau_s": None if half is None else half / LN2,
                     "tau_ratio": None if half is None else half / LN2 / tau, "settling_s": settle,
                     "settling_ratio": {sig: None if top.get(f"{sig}_s") is None else top[f"{sig}_s"] / settle
                                        for sig in HAND_SETTLING_RATIO}}}


def run(sizing: dict, netlist, view: str, points: dict, out_dir) -> dict:
    """{corner: {temp: figure}} at `points` ({corner: [temps]}) on `view`: one ngspice process per corner."""
    out = Path(out_dir)
    bits = sizing["bits"]
    runs = [ngspice.Run(run_name(view, name), out / run_name(view, name),
                        deck(sizing, Path(netlist), view, name, temps), (RESULTS,)) for name, temps in points.items()]
    done = ngspice.run_many(runs)
    result = {}
    for name, temps in points.items():
        d = done[run_name(view, name)]
        check_log_temperatures(d.run_dir / ngspice.LOG, list(temps))
        rows = parse(d.files[RESULTS], bits, temps)
        process = spec.corner(name).process
        result[name] = {temp_key(t): point_figure(rows[temp_key(t)], sizing, process, float(t)) for t in temps}
    io.write_json(out / f"{NAME}_{view}.json", {"kind": NAME, "view": view, "netlist": str(Path(netlist).resolve()),
                                                "figures": result,
                                                "runs": {n: round(x.wall_s, 3) for n, x in done.items()}})
    return result


def _figures(result: dict):
    """(where, figure) of every settling figure of a sign-off result."""
    for corner, views in (result.get("figures") or {}).items():
        for view, temps in views.items():
            for temp, fig in (temps or {}).items():
                if NAME in (fig or {}):
                    yield f"{corner}/{temp}C/{view}", fig[NAME]


def figure_misses(where: str, fig: dict, full_scale: float) -> list[str]:
    """One point's settling against the budget, and its second readings: the run's length, the bench's full scale
    against the sized one, each edge's step, vin's settling of 0 -> full code against the hand Elmore estimate."""
    out = []
    if not fig["t_run_s"] >= MEASURABLE_FACTOR * BUDGET_S:
        out.append(f"settling at {where}: the run lasted {fig['t_run_s'] * 1e6:.3g} us after the edge, "
                   f"{MEASURABLE_FACTOR:g} x the {BUDGET_S * 1e6:g} us budget needed")
    if not (full_scale > 0 and abs(fig["full_scale_a"] / full_scale - 1) <= FULL_SCALE_AGREEMENT_REL):
        out.append(f"settling at {where}: the bench's full scale is {fig['full_scale_a'] * 1e6:.3f} uA, the sized "
                   f"{full_scale * 1e6:.3g} uA within {100 * FULL_SCALE_AGREEMENT_REL:g} % expected: it does not "
                   f"read the DAC's output")
    for name, t in fig["transitions"].items():
        for sig, key, step_key, end_key in (("iout", "iout_s", "step_lsb", "err_end_lsb"),
                                            ("vin", "vin_s", "vin_step_lsb", "vin_err_end_lsb")):
            if t[key] is None:
                out.append(f"settling at {where}, {name}: {sig} {t[end_key]:.3g} LSB from its final value when the "
                           f"run ended {fig['t_run_s'] * 1e6:.3g} us after the edge (within {BAND_LSB:g} LSB in "
                           f"{BUDGET_S * 1e6:g} us expected)")
            elif not t[key] <= BUDGET_S:
                out.append(f"settling at {where}, {name}: {sig} settles to {BAND_LSB:g} LSB in {t[key] * 1e9:.0f} ns, "
                           f"over the {BUDGET_S * 1e9:.0f} ns budget")
            if not abs(t[step_key] - t["expected_step_lsb"]) <= STEP_AGREEMENT_LSB:
                out.append(f"settling at {where}, {name}: before the edge {sig} sits {t[step_key]:.3g} LSB from its "
                           f"final value, {t['expected_step_lsb']} LSB expected: the transient does not start from "
                           f"the code asked for")
    hand = fig["hand"]
    if hand["transition"] not in fig["transitions"]:
        out.append(f"settling at {where}: no {hand['transition']} transition to hold against the hand estimate")
        return out
    if hand["tau_ratio"] is None:
        out.append(f"settling at {where}, {hand['transition']}: vin never came half its step: no time constant to "
                   f"hold against the hand Elmore estimate")
    elif not HAND_TAU_RATIO[0] <= hand["tau_ratio"] <= HAND_TAU_RATIO[1]:
        out.append(f"settling at {where}, {hand['transition']}: vin's time constant (its half-step time over ln 2) "
                   f"is {hand['vin_tau_s'] * 1e9:.1f} ns, {hand['tau_ratio']:.2f} x the hand Elmore constant "
                   f"{hand['tau_s'] * 1e9:.1f} ns ({HAND_TAU_RATIO[0]:g}..{HAND_TAU_RATIO[1]:g} x expected)")
    for sig, (low, high) in HAND_SETTLING_RATIO.items():
        ratio = hand["settling_ratio"].get(sig)
        if ratio is not None and not low <= ratio <= high:        # (unsettled: missed above)
            out.append(f"settling at {where}, {hand['transition']}: {sig} settles in "
                       f"{ratio * hand['settling_s'] * 1e9:.0f} ns, {ratio:.2f} x the hand's single pole "
                       f"{hand['settling_s'] * 1e9:.0f} ns ({low:g}..{high:g} x expected)")
    return out


def misses(result: dict) -> list[str]:
    """Every transition at every point and view over the budget or unsettled, a second reading off; a planned point
    without its settling on the schematic or the extracted netlist."""
    out = []
    fs = float(((result.get("predicted") or {}).get("full_scale") or {}).get("nominal") or 0.0)
    for where, fig in _figures(result):
        out += figure_misses(where, fig, fs)
    have = {where for where, _ in _figures(result)}
    for point in result.get("points") or []:
        corner, temp = point.split("/")
        for view in ("schematic", "extracted"):
            if f"{corner}/{temp_key(float(temp))}C/{view}" not in have:
                out.append(f"settling: no figure at {point} on the {view} view")
    return out


def summary(result: dict) -> list[str]:
    """Per view: the slowest transition of iout and of vin and where, against the budget; the hand ratio's range."""
    lines = []
    by_view: dict[str, list] = {}
    for where, fig in _figures(result):
        by_view.setdefault(where.rsplit("/", 1)[1], []).append((where.rsplit("/", 1)[0], fig))
    for view, figs in by_view.items():
        def slowest(key, tkey):
            unsettled = [(w, f) for w, f in figs if f[key] is None]
            if unsettled:
                return f"unsettled ({unsettled[0][1][tkey]} at {unsettled[0][0]})"
            w, f = max(figs, key=lambda wf: wf[1][key])
            return f"{f[key] * 1e9:.0f} ns ({f[tkey]} at {w})"
        taus = [f["hand"]["tau_ratio"] for _, f in figs if f["hand"]["tau_ratio"] is not None]
        settle = {sig: [f["hand"]["settling_ratio"][sig] for _, f in figs
                        if f["hand"]["settling_ratio"].get(sig) is not None] for sig in HAND_SETTLING_RATIO}
        span = ", ".join(f"{sig} {min(r):.2f}..{max(r):.2f}" if r else f"{sig} n/a" for sig, r in settle.items())
        lines.append(f"  settling {view} ({len(figs)} points): iout {slowest('worst_iout_s', 'worst_transition')}, "
                     f"vin {slowest('worst_vin_s', 'worst_vin_transition')}, budget {BUDGET_S * 1e9:.0f} ns to "
                     f"{BAND_LSB:g} LSB; 0->full: vin's time constant "
                     + (f"{min(taus):.2f}..{max(taus):.2f}" if taus else "n/a")
                     + f" x the hand Elmore constant, settling {span} x the hand's single pole")
    return lines
