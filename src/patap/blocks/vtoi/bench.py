"""The V-to-I's ngspice benches (templates in netlist/templates/vtoi/) and the figures read from them.

    pvt deck  one PVT point: the operating point at every code, the full-scale output compliance, and the loop
              gain (Middlebrook's method on the cell's loop copy) at code 1 and at full scale
    mc deck   `count` mismatch samples (the *_mm section), v(x) at two input voltages each: offset and gain
              per sample

Python only parses what the decks write (wrdata); the figures are computed from those numbers here.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np

from patap import kit, spec
from patap.errors import PatapError
from patap.netlist.render import render
from patap.simulate.ngspice import Run, read_wrdata

from . import schematic
from . import sizing as _sizing

CODES_FILE = "codes.txt"
COMPLIANCE_FILE = "compliance.txt"
LOOP_FILE = "loop.txt"
MC_FILE = "mc.txt"
DEVICES_FILE = "devices.txt"
# Devices whose gm and gate capacitance the pvt deck reads at full scale: (name, instance path in the cell, model)
PROBED = (("in", "xota.xinn", "pfet"), ("load", "xota.xlo", "nfet"), ("out", "xout", "nfet"), ("cc", "xcc", "nfet"))
COMPLIANCE_LOW_V = 0.3          # the sweep's bottom: below v_fs the output nfet has no drain voltage left
LOOP_POINTS_PER_DECADE = 20
LOOP_F_HZ = (1.0, 1e9)
MC_CODES = (4, 28)              # two inputs well inside the range: the line through them gives offset and gain


def _pvt(corner: str, temp_c: float) -> tuple:
    c = spec.corner(corner)
    return c, f"{corner}/{temp_c:g}C"


def context(sizing: dict, corner: str = "tt", temp_c: float = 27.0, section: str | None = None,
            model_lib: str | None = None) -> dict:
    """What every V-to-I bench template needs at one PVT point."""
    c, name = _pvt(corner, temp_c)
    bits, v_fs = sizing["bits"], sizing["v_fs"]
    lsb = v_fs / (2 ** bits - 1)
    vin = [(code, f"{code * lsb:.9g}") for code in range(2 ** bits)]
    fraction = float(spec.bench()["output_voltage_fraction_of_vdd"])
    return {
        "cell": sizing["cell"], "loop_cell": sizing["cell"] + "_loop", "pvt": name,
        "section": section or c.process, "vdd": c.vdd, "temp": f"{temp_c:g}",
        "model_lib": str(model_lib or kit.model_lib()),
        "netlist": schematic(sizing).rstrip() + "\n" + schematic(sizing, loop_break=True).rstrip(),
        "iref": f"{sizing['reference_current']:.9e}", "vout": round(c.vdd * fraction, 6),
        "v_fs": f"{v_fs:.9g}", "codes": vin, "loop_codes": [vin[1], vin[-1]],
        "pfet": _sizing.PFET,
        "devices": [(n, path, {"pfet": _sizing.PFET, "nfet": _sizing.NFET}[kind]) for n, path, kind in PROBED],
        "devices_file": DEVICES_FILE,
        "compliance_low": COMPLIANCE_LOW_V, "compliance_step": float(spec.bench()["compliance_step_v"]),
        "points_per_decade": LOOP_POINTS_PER_DECADE, "f_start": LOOP_F_HZ[0], "f_stop": LOOP_F_HZ[1],
        "codes_file": CODES_FILE, "compliance_file": COMPLIANCE_FILE, "loop_file": LOOP_FILE, "mc_file": MC_FILE,
        "mc_inputs": [f"{k * lsb:.9g}" for k in MC_CODES], "count": 0,
    }


def pvt_run(sizing: dict, run_dir: Path, corner: str = "tt", temp_c: float = 27.0, name: str | None = None) -> Run:
    b = context(sizing, corner, temp_c)
    return Run(name or f"vtoi_{corner}_{temp_c:g}", Path(run_dir), render("vtoi/pvt.cir.j2", b=b),
               results=(CODES_FILE, COMPLIANCE_FILE, LOOP_FILE, DEVICES_FILE))


def mc_run(sizing: dict, run_dir: Path, count: int, seed: int, corner: str = "tt", temp_c: float = 27.0,
           name: str | None = None) -> Run:
    if count < 2:
        raise PatapError(f"an offset sigma needs at least 2 Monte Carlo samples, got {count}")
    c, _ = _pvt(corner, temp_c)
    b = dict(context(sizing, corner, temp_c, section=f"{c.process}_mm"), count=int(count))
    return Run(name or f"vtoi_mc_{corner}_{temp_c:g}", Path(run_dir), render("vtoi/mc.cir.j2", b=b),
               results=(MC_FILE,), seed=seed)


# ---- figures ---------------------------------------------------------------------------------------------------
def _rows(path: Path, expected: int, what: str) -> list[dict]:
    rows = read_wrdata(path)
    if len(rows) != expected:
        raise PatapError(f"{path}: {len(rows)} rows of {what}, expected {expected}; the bench stopped early")
    return rows


def compliance_v(v_out: np.ndarray, iout: np.ndarray, tolerance: float) -> float:
    """Lowest output voltage down to which iout stays within `tolerance` of its value at the first (highest)
    point of a downward sweep."""
    ref = iout[0]
    ok = np.abs(iout / ref - 1.0) <= tolerance
    bad = np.flatnonzero(~ok)
    last = (bad[0] - 1) if bad.size else len(v_out) - 1
    return float(v_out[max(last, 0)])


def inl_lsb(iout: np.ndarray) -> float:
    """|INL| of codes 1 .. 2^N-1 against the line through their end points, in that line's LSB."""
    i = np.asarray(iout[1:], dtype=float)
    k = np.arange(len(i))
    line = i[0] + (i[-1] - i[0]) * k / (len(i) - 1)
    return float(np.max(np.abs(i - line)) / ((i[-1] - i[0]) / (len(i) - 1)))


def dnl_0_to_1_lsb(iout: np.ndarray) -> float:
    """The first step against the mean step of codes 1 .. 2^N-1: where the V-to-I's offsets show."""
    i = np.asarray(iout, dtype=float)
    return float((i[1] - i[0]) / ((i[-1] - i[1]) / (len(i) - 2)) - 1.0)


def pvt_figures(sizing: dict, run_dir: Path) -> dict:
    """Figures of one pvt run."""
    run_dir = Path(run_dir)
    n_codes = 2 ** sizing["bits"]
    codes = _rows(run_dir / CODES_FILE, n_codes, "codes")
    col = {k: np.array([r[k] for r in codes]) for k in codes[0]}
    sweep = read_wrdata(run_dir / COMPLIANCE_FILE)
    v_out = np.array([r["v_out"] for r in sweep])
    i_sweep = np.array([r["iout"] for r in sweep])
    loop = _rows(run_dir / LOOP_FILE, 2, "loop gains")
    devices = _rows(run_dir / DEVICES_FILE, 1, "device probes")[0]
    full = n_codes - 1
    r_sim = col["v_x"][full] / col["iout"][full]           # R_vi as the bench sees it: v(x) / iout
    tol = float(spec.bench()["compliance_tolerance"])
    return {
        "codes": col,
        "r_vi_ohm": float(r_sim),
        "full_scale_current": float(col["iout"][full]),
        "gain_error": {int(c): float(col["iout"][c] * r_sim / col["v_in"][c] - 1.0) for c in (1, n_codes // 2, full)},
        "zero_code_current": float(col["iout"][0]),
        "supply_current_own": float(col["i_vdd"][full] + sizing["reference_current"]),
        "vbp_v": float(col["v_vbp"][full]), "v_iref_v": float(col["v_iref"][full]),
        "i_pfet_diode": float(col["i_pdio"][full]), "i_tail": float(col["i_tail"][full]),
        "v_tail_full_scale": float(col["v_tail"][full]), "v_gate_full_scale": float(col["v_gate"][full]),
        "inl_lsb": inl_lsb(col["iout"]),
        "dnl_0_to_1_lsb": dnl_0_to_1_lsb(col["iout"]),
        "compliance_v": compliance_v(v_out, i_sweep, tol),
        "compliance_sweep": {"v_out": v_out, "iout": i_sweep},
        "full_scale_devices": {n: {"gm": devices[f"gm_{n}"], "cgg": devices[f"cgg_{n}"]} for n, _, _ in PROBED},
        "loop": {("code_1" if int(r["code"]) == 1 else "full_scale"): {
            "loop_gain": r["loop_gain_dc"], "unity_gain_hz": r["unity_gain_hz"],
            "phase_margin_deg": r["phase_margin_deg"]} for r in loop},
    }


def mc_figures(sizing: dict, run_dir: Path, count: int) -> dict:
    """Offset (the intercept of v(x) against v(in) through the two inputs) and gain of every sample."""
    rows = _rows(Path(run_dir) / MC_FILE, count * len(MC_CODES), "Monte Carlo points")
    by_sample: dict[int, list] = {}
    for r in rows:
        by_sample.setdefault(int(r["sample"]), []).append((r["v_in"], r["v_x"]))
    offsets, gains = [], []
    for s in sorted(by_sample):
        (v1, x1), (v2, x2) = sorted(by_sample[s])
        g = (x2 - x1) / (v2 - v1)
        gains.append(g)
        offsets.append(x1 - g * v1)
    offsets = np.array(offsets)
    lsb = sizing["v_fs"] / (2 ** sizing["bits"] - 1)
    return {"offsets_v": offsets, "gains": np.array(gains), "offset_sigma_v": float(np.std(offsets, ddof=1)),
            "offset_mean_v": float(np.mean(offsets)), "offset_sigma_lsb": float(np.std(offsets, ddof=1) / lsb)}
