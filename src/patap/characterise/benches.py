"""The four characterisation benches: what each measures, its deck, its runs, and its raw numbers.

Each bench is one ngspice process per corner with every point of that corner inside it (geometries, copies,
temperatures): model loading costs about 3 s a process. The cs unit bench is the exception: it splits a corner
into processes of at most CS_MAX_COPIES_PER_PROCESS copies (see there why). Mismatch comes from the kit's *_mm
sections, in which every instance draws its own mismatch when the deck is parsed and keeps it at every
temperature (`set temp`, never `reset` or `mc_source`, which redraw and put the temperature back to 27 C). The
same seed in every corner gives the same draws (common random numbers): differences between PVT points come
from the corner, not from sampling.

Parsers return plain per-point statistics; patap.characterise.fits turns them into models.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import kit, spec
from ..errors import PatapError
from ..netlist.render import render
from ..simulate import ngspice

TEMPLATE_DIR = "characterise"
RESULTS = "results.txt"
BIAS_RESULTS = "bias.txt"

# ---- cs unit (the binary cs DAC's self-cascode unit) ----------------------------------------------------------
# The cs sizing's current density: I = 0.5 * kp * (W / L_total) * Vov^2 (blocks/cs sizing: kp 200 uA/V^2 from
# patap.kit, Vov 0.25 V), so every geometry sits at the inversion level the DAC uses.
CS_OVERDRIVE_V = 0.25
CS_CASCODE_L_FRACTION = 0.25      # L_cas = L_total / 4, L_cs = 3/4 L_total, as the cs sizing draws the unit
CS_SWITCH_L_UM = 0.15             # the ON steering switch: W of the unit, minimum length, gate at vdd
CS_OUTPUT_FRACTION_OF_VDD = 0.5   # the DAC bench holds its outputs at VDD/2 (spec.toml [bench])
# (W, L_total) in um. Spans L_total 1..10 and W*L 1.45..30 on a loose W x L grid, so that a width and a length
# dependence can be told apart. Includes 2.14/1.0 (2-bit default) and 0.55/2.64 (the earlier 5-bit unit).
CS_GEOMETRIES = ((2.14, 1.0), (4.0, 1.0), (1.0, 2.0), (8.0, 2.0), (0.55, 2.64), (4.0, 2.64), (0.5, 4.0),
                 (2.0, 4.0), (6.0, 4.0), (5.0, 5.0), (1.0, 8.0), (3.0, 10.0))
# Every nfet_01v8 instance with mismatch expands all 180 of the kit's model bins with its own draws: about
# 0.8 MB a device, and a corner's 4800 copies (14400 devices) needed 8 GB, so three corners at once were
# OOM-killed, and each temperature step took 90 s (it scales worse than linearly). 800 copies (about 2 GB, 15 s)
# a process keep three processes within 6 GB. Each process of a corner gets its own seed (else two processes of
# one structure would draw the same numbers); a process has the same seed in every corner.
CS_MAX_COPIES_PER_PROCESS = 800
# Short form: four geometries, still two widths at short L and a long one, enough for a 3-term fit to be checked.
CS_GEOMETRIES_SHORT = ((2.14, 1.0), (8.0, 2.0), (0.55, 2.64), (3.0, 10.0))

# ---- res_high_po_0p35 -------------------------------------------------------------------------------------------
RES_MODEL = "sky130_fd_pr__res_high_po_0p35"
RES_LENGTHS_UM = (2.5, 5.0, 10.0, 20.0, 40.0)
RES_LENGTHS_UM_SHORT = (2.5, 10.0, 40.0)
RES_CURRENT_A = 10e-6       # 0.03..0.4 V across 2.5..40 um; the model has no voltage coefficient
# Six temperatures for the temperature coefficients (a quadratic needs more than three to show its residual).
RES_TEMPS_C = (-40, 0, 27, 60, 90, 125)

# ---- pair Vth mismatch --------------------------------------------------------------------------------------
# Diode-connected copies at a fixed current in strong inversion, W/L = 1 for every size so all sit at one
# inversion level: about 0.3 V overdrive (tt, 27 C: nfet 1/1 Vgs 0.86 V at 9 uA, Vth about 0.56 V;
# pfet 1/1 Vsg 1.22 V at 2.5 uA, |Vth| about 0.92 V).
PAIR_SIZES_UM = ((1.0, 1.0), (2.0, 2.0), (4.0, 4.0))
PAIR_DEVICES = (("nfet_01v8", "n", 9e-6), ("pfet_01v8", "p", 2.5e-6))
PAIR_SECTION = "tt_mm"
PAIR_CORNER = "tt"
PAIR_TEMP_C = 27

# ---- tap mirror input -------------------------------------------------------------------------------------------
# The DAC's full-scale current (the specification's 40 uA) sunk from the tap mirror's diode-connected PMOS input.
TAP_CURRENT_A = 40e-6
TAP_DIODES = (("pfet_01v8_lvt", 5.0, 0.5, 4), ("pfet_01v8", 5.0, 0.5, 4))   # model, W, L, m


@dataclass(frozen=True)
class Plan:
    """What one characterisation measures: copies, seed, geometries, lengths, corners and temperatures."""
    mode: str                         # "full" or "short"
    n_cs: int
    n_res: int
    n_pair: int
    seed: int
    cs_geometries: tuple
    res_lengths_um: tuple
    res_temps_c: tuple
    res_corners: tuple
    cs_corners: tuple
    tap_corners: tuple
    temps_c: tuple


def plan(short: bool = False, seed: int = 1) -> Plan:
    """The full characterisation (every geometry and length, all 9 PVT points) or its short form."""
    corners = tuple(c.name for c in spec.corners())
    temps = tuple(spec.temperatures())
    if short:
        return Plan("short", n_cs=60, n_res=60, n_pair=60, seed=seed, cs_geometries=CS_GEOMETRIES_SHORT,
                    res_lengths_um=RES_LENGTHS_UM_SHORT, res_temps_c=temps, res_corners=("tt",),
                    cs_corners=corners, tap_corners=corners, temps_c=temps)
    # 400 cs copies (the specification's count): 3.5 % standard error on each sigma. Resistors are cheap (no 180-bin model
    # expansion), so 1000 copies (2.2 %): the R-2R and string DACs are sized from them. 800 pair copies (2.5 %).
    return Plan("full", n_cs=400, n_res=1000, n_pair=800, seed=seed, cs_geometries=CS_GEOMETRIES,
                res_lengths_um=RES_LENGTHS_UM, res_temps_c=RES_TEMPS_C, res_corners=corners,
                cs_corners=corners, tap_corners=corners, temps_c=temps)


def mm_section(corner: str) -> str:
    """The kit's mismatch section of a process corner (tt -> tt_mm)."""
    return f"{spec.corner(corner).process}_mm"


def cs_geometry(w_um: float, l_total_um: float) -> dict:
    """One cs unit: lengths split 1/4 : 3/4 (on the 0.005 um grid) and the unit current of the sizing's density."""
    if not (w_um > 0 and l_total_um > 0):
        raise PatapError(f"cs unit geometry needs W and L_total > 0 um, got W={w_um} L_total={l_total_um}")
    l_cas = round(round(CS_CASCODE_L_FRACTION * l_total_um / 0.005) * 0.005, 4)
    l_cs = round(l_total_um - l_cas, 4)
    current = cs_unit_current_a(w_um, l_total_um)
    return {"w_um": w_um, "l_total_um": l_total_um, "l_cs_um": l_cs, "l_cas_um": l_cas,
            "area_um2": round(w_um * l_total_um, 6), "i_ref_a": current}


def cs_unit_current_a(w_um: float, l_total_um: float) -> float:
    """Square-law unit current at the sizing's overdrive: 0.5 kp (W / L_total) Vov^2."""
    return 0.5 * kit.NFET_KP_A_PER_V2 * (w_um / l_total_um) * CS_OVERDRIVE_V ** 2


def _context(section: str, vdd: float, temps, n: int = 0) -> dict:
    return {"section": section, "vdd": vdd, "temps": [f"{t:g}" for t in temps], "n": n,
            "model_lib": str(kit.model_lib()), "results": RESULTS, "bias_results": BIAS_RESULTS}


# ---- decks ------------------------------------------------------------------------------------------------------
def cs_deck(corner: str, geometries, n: int, temps) -> str:
    c = spec.corner(corner)
    b = _context(mm_section(corner), c.vdd, temps, n)
    b |= {"vout": round(c.vdd * CS_OUTPUT_FRACTION_OF_VDD, 6), "l_sw": CS_SWITCH_L_UM,
          "geometries": [{"w": g["w_um"], "l_total": g["l_total_um"], "l_cs": g["l_cs_um"], "l_cas": g["l_cas_um"],
                          "current": f"{g['i_ref_a']:.6e}"} for g in geometries]}
    return render(f"{TEMPLATE_DIR}/cs_unit.cir.j2", b=b)


def res_deck(corner: str, lengths_um, n: int, temps) -> str:
    c = spec.corner(corner)
    b = _context(mm_section(corner), c.vdd, temps, n) | {"lengths": [f"{x:g}" for x in lengths_um],
                                                         "current": f"{RES_CURRENT_A:.6e}"}
    return render(f"{TEMPLATE_DIR}/res_high_po.cir.j2", b=b)


def pair_devices(device: str) -> list[dict]:
    """The sizes of one device type (nfet_01v8 or pfet_01v8) the pair bench measures."""
    out = []
    for model, polarity, current in PAIR_DEVICES:
        if model != device:
            continue
        for w, l in PAIR_SIZES_UM:
            out.append({"device": model, "model": f"sky130_fd_pr__{model}", "polarity": polarity, "w": w, "l": l,
                        "current": current})
    return out


def pair_deck(device: str, n: int) -> str:
    c = spec.corner(PAIR_CORNER)
    b = _context(PAIR_SECTION, c.vdd, [PAIR_TEMP_C], n)
    b["devices"] = [d | {"current": f"{d['current']:.6e}"} for d in pair_devices(device)]
    return render(f"{TEMPLATE_DIR}/pair_vt.cir.j2", b=b)


def tap_deck(corner: str, temps) -> str:
    c = spec.corner(corner)
    b = _context(spec.corner(corner).process, c.vdd, temps) | {
        "current": f"{TAP_CURRENT_A:.6e}",
        "diodes": [{"name": m, "model": f"sky130_fd_pr__{m}", "w": w, "l": l, "m": mult}
                   for m, w, l, mult in TAP_DIODES]}
    return render(f"{TEMPLATE_DIR}/tap_input.cir.j2", b=b)


# ---- runs -------------------------------------------------------------------------------------------------------
def cs_chunks(p: Plan) -> list[list[dict]]:
    """The cs geometries split into processes of at most CS_MAX_COPIES_PER_PROCESS copies each."""
    per_process = max(1, CS_MAX_COPIES_PER_PROCESS // p.n_cs)
    geometries = [cs_geometry(*g) for g in p.cs_geometries]
    return [geometries[i:i + per_process] for i in range(0, len(geometries), per_process)]


def runs(p: Plan, root: Path) -> list[ngspice.Run]:
    """Every process of a characterisation, the longest first (the resistor corners, then the cs processes) so
    that the short ones fill in at the end."""
    root = Path(root)
    out = [ngspice.Run(f"res/{c}", root / f"res_{c}", res_deck(c, p.res_lengths_um, p.n_res, p.res_temps_c),
                       results=(RESULTS,), seed=p.seed) for c in p.res_corners]
    out += [ngspice.Run(f"cs_unit/{c}/{i}", root / f"cs_unit_{c}_{i}", cs_deck(c, chunk, p.n_cs, p.temps_c),
                       results=(RESULTS, BIAS_RESULTS), seed=p.seed + i)
           for c in p.cs_corners for i, chunk in enumerate(cs_chunks(p))]
    out += [ngspice.Run(f"pair/{d}", root / f"pair_{d}", pair_deck(d, p.n_pair), results=(RESULTS,), seed=p.seed)
            for d, _, _ in PAIR_DEVICES]
    out += [ngspice.Run(f"tap/{c}", root / f"tap_{c}", tap_deck(c, p.temps_c), results=(RESULTS,), seed=p.seed)
            for c in p.tap_corners]
    return out


def ngspice_version(done: ngspice.Done) -> str:
    """The `** ngspice-NN` line `version -s` printed into the run's log."""
    text = (Path(done.run_dir) / ngspice.LOG).read_text(errors="replace")
    found = re.search(r"^\*\*\s*(ngspice-\S+.*)$", text, re.MULTILINE)
    if not found:
        raise PatapError(f"no ngspice version line in {Path(done.run_dir) / ngspice.LOG}; the deck's "
                         f"`version -s` must print `** ngspice-NN`")
    return found.group(1).strip()


# ---- parsing ----------------------------------------------------------------------------------------------------
def sample_stats(values) -> dict:
    """Mean, sample sigma, relative sigma and its standard error for a normal sample: sigma / sqrt(2 (n-1))."""
    v = np.asarray(values, dtype=float)
    if v.size < 3:
        raise PatapError(f"a spread needs at least 3 copies, got {v.size}")
    mean = float(v.mean())
    sigma = float(v.std(ddof=1))
    return {"n": int(v.size), "mean": mean, "sigma": sigma, "sigma_rel": sigma / abs(mean),
            "sigma_rel_se": sigma / abs(mean) / math.sqrt(2 * (v.size - 1)),
            "min": float(v.min()), "max": float(v.max())}


def _groups(path: Path, group_key: str, value_key: str, n: int) -> dict[tuple[float, int], np.ndarray]:
    """Rows (copy, temp_c, group, value) gathered per (temperature, group); each group must hold n copies."""
    grouped: dict[tuple[float, int], list[float]] = {}
    for row in ngspice.read_wrdata(path):
        grouped.setdefault((row["temp_c"], int(round(row[group_key]))), []).append(row[value_key])
    bad = {k: len(v) for k, v in grouped.items() if len(v) != n}
    if bad:
        raise PatapError(f"{path}: groups with other than {n} copies {bad}; the bench output is damaged")
    return {k: np.array(v) for k, v in grouped.items()}


def _expect(found, wanted, what: str, path: Path):
    missing = sorted(set(wanted) - set(found))
    if missing:
        raise PatapError(f"{path}: no {what} for {missing}; the bench stopped early (see {ngspice.LOG})")


def parse_cs(done: ngspice.Done, corner: str, geometries: list[dict], n: int, temps, seed: int) -> list[dict]:
    """Per (temperature, geometry) of one process: the unit current's mean and spread, the bias node voltage."""
    c = spec.corner(corner)
    groups = _groups(done.files[RESULTS], "geometry", "i_unit", n)
    _expect(groups, [(float(t), g) for t in temps for g in range(len(geometries))], "cs unit currents",
            done.files[RESULTS])
    bias = {row["temp_c"]: row for row in ngspice.read_wrdata(done.files[BIAS_RESULTS])}
    points = []
    for t in temps:
        for gi, g in enumerate(geometries):
            s = sample_stats(groups[(float(t), gi)])
            if s["min"] <= 0:
                raise PatapError(f"{done.files[RESULTS]}: a cs copy at {corner}/{t:g} C, geometry {gi} carries "
                                 f"{s['min']:.3g} A; every copy must source current into its output")
            points.append({"corner": corner, "section": mm_section(corner), "vdd": c.vdd, "temp_c": float(t),
                           **g, "n": s["n"], "seed": seed, "mean_a": s["mean"], "sigma_rel": s["sigma_rel"],
                           "sigma_rel_se": s["sigma_rel_se"],
                           "a_i_pct_um": 100 * s["sigma_rel"] * math.sqrt(g["area_um2"]),
                           "mean_over_iref": s["mean"] / g["i_ref_a"],
                           "v_bias_v": bias[float(t)][f"v(bias{gi})"]})
    return points


def parse_res(done: ngspice.Done, corner: str, lengths_um, n: int, temps) -> list[dict]:
    """Per (temperature, length): mean R and its relative spread over the copies."""
    groups = _groups(done.files[RESULTS], "length_index", "v_copy", n)
    _expect(groups, [(float(t), i) for t in temps for i in range(len(lengths_um))], "resistor voltages",
            done.files[RESULTS])
    points = []
    for t in temps:
        for i, length in enumerate(lengths_um):
            s = sample_stats(groups[(float(t), i)] / RES_CURRENT_A)
            points.append({"corner": corner, "section": mm_section(corner), "temp_c": float(t), "l_um": length,
                           "w_um": kit.RES_HIGH_PO_W_UM, "n": s["n"], "r_mean_ohm": s["mean"],
                           "r_sigma_ohm": s["sigma"], "sigma_rel": s["sigma_rel"],
                           "sigma_rel_se": s["sigma_rel_se"]})
    return points


def parse_pair(done: ngspice.Done, device: str, n: int) -> list[dict]:
    """Per size: sigma of Vgs at a fixed current; pair A_VT = sqrt(2) sigma(Vgs) sqrt(W L)."""
    devices = pair_devices(device)
    groups = _groups(done.files[RESULTS], "device_set", "v_gate", n)
    _expect(groups, [(float(PAIR_TEMP_C), i) for i in range(len(devices))], "gate voltages", done.files[RESULTS])
    vdd = spec.corner(PAIR_CORNER).vdd
    points = []
    for i, d in enumerate(devices):
        v = groups[(float(PAIR_TEMP_C), i)]
        vgs = v if d["polarity"] == "n" else vdd - v
        s = sample_stats(vgs)
        sigma_mv = 1e3 * s["sigma"]
        root_area = math.sqrt(d["w"] * d["l"])
        points.append({"device": d["device"], "w_um": d["w"], "l_um": d["l"], "current_a": d["current"],
                       "corner": PAIR_CORNER, "section": PAIR_SECTION, "temp_c": float(PAIR_TEMP_C), "n": s["n"],
                       "vgs_mean_v": s["mean"], "sigma_vgs_mv": sigma_mv,
                       "a_vt_pair_mv_um": math.sqrt(2) * sigma_mv * root_area,
                       "a_vt_pair_se_mv_um": math.sqrt(2) * sigma_mv * root_area / math.sqrt(2 * (s["n"] - 1))})
    return points


def parse_tap(done: ngspice.Done, corner: str, temps) -> list[dict]:
    """Per temperature and diode: the diode node voltage (VDD - Vsg) at the DAC's full-scale current."""
    c = spec.corner(corner)
    rows = {row["temp_c"]: row for row in ngspice.read_wrdata(done.files[RESULTS])}
    _expect(rows, [float(t) for t in temps], "diode voltages", done.files[RESULTS])
    points = []
    for t in temps:
        for i, (model, w, l, m) in enumerate(TAP_DIODES):
            v = rows[float(t)][f"v(t{i})"]
            points.append({"device": model, "w_um": w, "l_um": l, "m": m, "current_a": TAP_CURRENT_A,
                           "corner": corner, "section": c.process, "vdd": c.vdd, "temp_c": float(t),
                           "v_node_v": v, "vsg_v": c.vdd - v})
    return points
