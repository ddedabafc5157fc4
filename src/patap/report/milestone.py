"""docs/milestone-1.md: for every row of the spec table and every rival, the hand prediction, the limit and the
verdict, generated from spec/spec.toml and each block's hand sizing (nothing in it is typed by hand).

    patap milestone [--out FILE]

The predictions come from each block's sizing["predicted"]: area_um2, supply_current, full_scale {nominal,
pvt_error_rel, sigma_rel}, sigma_dnl_lsb {carry: sigma}, sigma_inl_lsb {code: sigma, max}, and where a block has
them output_compliance_v, phase_margin_deg, offset_sigma_lsb, vtoi_inl_lsb. The stretch rows come from the pulse
former's hand model (patap.pulse) with each rival's predicted worst INL as the weight error.
"""
import math
from functools import lru_cache
from pathlib import Path

import jinja2
from scipy import integrate, stats

from .. import blocks, characterise, spec
from ..check import limit_text
from ..io import write_text_atomic
from ..pulse import design as pulse

OUT = Path(__file__).resolve().parents[3] / "docs" / "milestone-1.md"
TEMPLATE = "milestone-1.md.j2"
MEETS, MISSES, NA = "meets", "MISSES", "n/a"


@lru_cache(maxsize=None)
def expected_max_abs_normal(n: int) -> float:
    """E[max |Z|] over n standard normal samples: the worst of n Monte Carlo samples in sigmas (2.43 at 40)."""
    value, _ = integrate.quad(lambda x: 1 - (2 * stats.norm.cdf(x) - 1) ** n, 0, 40)
    return value


def _major(sigmas: dict) -> tuple[str, float]:
    """The major carry of a {carry label: sigma} dict: the carry into the top bit."""
    label = max(sigmas, key=lambda k: int(k.split("->")[1]))
    return label, sigmas[label]


def predictions(sizing: dict) -> dict[str, tuple[object, str]]:
    """{row id: (predicted value, how)} for one block's hand sizing. A row the block has no prediction for is
    left out (the table shows it as n/a when the row does not apply, or as missing when it does)."""
    p = sizing["predicted"]
    n_mc = spec.monte_carlo()["count"]
    z = expected_max_abs_normal(n_mc)
    out: dict[str, tuple[object, str]] = {}
    if "sigma_dnl_lsb" in p:
        carry, sigma_dnl = _major(p["sigma_dnl_lsb"])
        out["resolution_bits"] = (sizing["bits"], "the design")
        out["dnl_sigma_major_carry"] = (sigma_dnl, f"sigma of DNL {carry}")
        out["dnl_abs_max"] = (z * sigma_dnl, f"{z:.2f} x sigma(DNL {carry}): the expected worst of {n_mc} samples")
        out["monotonic"] = (sigma_dnl < 1 / 5.0, f"a step reverses at 1/sigma = {1 / sigma_dnl:.1f} sigma")
        sigma_inl = p["sigma_inl_lsb"]["max"]
        out["inl_abs_max"] = (z * sigma_inl, f"{z:.2f} x the largest INL sigma, {sigma_inl:.3f} LSB")
    if "full_scale" in p:
        fs = p["full_scale"]
        spread = fs["pvt_error_rel"] + 3 * fs["sigma_rel"]
        out["full_scale_current"] = ((fs["nominal"] * (1 - spread), fs["nominal"] * (1 + spread)),
                                     f"nominal +/-(PVT {100 * fs['pvt_error_rel']:.1f} % + 3 sigma "
                                     f"{100 * fs['sigma_rel']:.2f} %)")
        out["full_scale_sigma_rel"] = (fs["sigma_rel"], "reference and output mismatch")
        out["supply_current"] = (p["supply_current"] + fs["nominal"] * spread,
                                 f"{p['supply_current'] * 1e6:.1f} uA nominal plus the output's full-scale spread")
    if "area_um2" in p:
        out["area_um2"] = (p["area_um2"], "hand area model")
    for key, how in (("output_compliance_v", "knee and output resistance"),
                     ("phase_margin_deg", "the loop's poles"),
                     ("offset_sigma_lsb", "input pair and load mismatch"),
                     ("vtoi_inl_lsb", "finite loop gain over the input range")):
        if p.get(key) is not None:
            out[key] = (p[key], how)
    if "inl_abs_max" in out:
        worst_inl = out["inl_abs_max"][0]
        figures = pulse.weight_error_sensitivity(pulse.proposed_design(), worst_inl)
        for key, value in figures.items():
            out[key] = (value, f"pulse former hand model, weights off by +/-{worst_inl:.2f} LSB (worst signs)")
    return out


def verdict(row: dict, value) -> str:
    if isinstance(value, tuple):   # a (min, max) range
        lo, hi = value
        ok = ("min" not in row or lo >= row["min"]) and ("max" not in row or hi <= row["max"])
    elif "equals" in row:
        ok = value == row["equals"]
    else:
        ok = ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])
    return MEETS if ok else MISSES


def fmt_value(row: dict, value) -> str:
    scale, unit = (1e6, "uA") if row["unit"] == "A" else (1.0, "")
    if isinstance(value, bool):
        return "yes" if value else "no"
    if isinstance(value, tuple):
        return f"{value[0] * scale:.4g}..{value[1] * scale:.4g}" + (f" {unit}" if unit else "")
    if isinstance(value, int):
        return str(value)
    text = f"{value * scale:.3g}" if abs(value * scale) < 1000 else f"{value * scale:.0f}"
    return text + (f" {unit}" if unit else "")


def row_verdict(row: dict) -> str:
    """The milestone's verdict on the limit itself."""
    if row["kind"] == "derived":
        return "derived"
    if "revised_because" in row:
        side = "max" if "max" in row else "min"
        factor = row[side] / row[f"brief_{side}"]
        return f"revised {row[f'brief_{side}']:g} -> {row[side]:g} ({factor:.2g}x)"
    return "confirmed"


def sized_blocks() -> dict[str, dict]:
    return {name: blocks.get(name).size(blocks.get(name).default_bits, 40e-6) for name in blocks.BLOCKS}


def table(sizings: dict[str, dict]) -> list[dict]:
    preds = {name: predictions(s) for name, s in sizings.items()}
    out = []
    for row in spec.rows():
        cells = {}
        for name in sizings:
            if not spec.applies(row, name):
                cells[name] = {"text": NA, "verdict": NA, "how": ""}
            elif row["id"] in preds[name]:
                value, how = preds[name][row["id"]]
                v = verdict(row, value)
                cells[name] = {"text": fmt_value(row, value) + ("" if v == MEETS else " (misses)"), "verdict": v,
                               "how": how}
            else:
                cells[name] = {"text": "no hand figure", "verdict": MISSES, "how": ""}
        out.append({"row": row, "limit": limit_text(row), "verdict": row_verdict(row), "cells": cells})
    return out


def render_text(sizings: dict[str, dict] | None = None) -> str:
    sizings = sizings or sized_blocks()
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(Path(__file__).parent),
                             undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True,
                             keep_trailing_newline=True)
    rows = table(sizings)
    dacs = [n for n in blocks.DACS]
    gating = [r for r in rows if spec.gates(r["row"])]
    rival_misses = {n: [r["row"]["id"] for r in gating if r["cells"][n]["verdict"] == MISSES] for n in dacs}
    meeting = [n for n in dacs if not rival_misses[n]]
    ranked = sorted(dacs, key=lambda n: sizings[n]["predicted"]["area_um2"])
    return env.get_template(TEMPLATE).render(
        rows=rows, sizings=sizings, dacs=dacs, names=list(sizings), spec=spec, blocks=blocks,
        rival_misses=rival_misses, meeting=meeting, ranked=ranked, z40=expected_max_abs_normal(
            spec.monte_carlo()["count"]), pulse_design=pulse.proposed_design(),
        pulse_nominal=pulse.stretch_predictions(pulse.proposed_design()), math=math,
        tap_input_min=characterise.tap_input_v(), tap_input_max=max(
            characterise.tap_input_v(p) for p in characterise.pvt_points()),
        tap_input_svt=characterise.tap_input_v(device="pfet_01v8"))


def write(out: Path | None = None) -> Path:
    path = Path(out) if out else OUT
    write_text_atomic(path, render_text())
    print(f"milestone 1 -> {path}")
    return path
