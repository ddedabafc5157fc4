"""A datasheet per block (docs/datasheet/<block>.md and its PNGs beside it), generated from the block's committed
full sign-off (docs/signoff/<block>.json, patap.report.signoff_summary) and the spec table; nothing in it is typed
by hand.

    patap datasheet [block ...] [--from DIR] [--out DIR]      (default: every drawn block)

A page holds: the sign-off's verdicts; the parameter table, one line a spec row that applies to the block, with its
conditions, min, typ and max over every reading the row is judged on (every PVT point, view, load and Monte Carlo
sample; typ is the nominal schematic at tt/27 C), the limit, the status and the brief's words (its figure beside a
revised row); the pins in the order a parent instances them and what each means; the bench conditions; the plots
(matplotlib, patap.report.plots) and a picture of the layout (KLayout, scripts/layout_picture.py), each naming the
summary, command and commit its numbers come from.

Every number of the table is a Reading: a value of the summary with its path there (or, for a sigma pooled over a
view's points as patap.check pools it, the paths it is the rms of). readings() files them under the rows exactly as
patap.check.measured_values does (tests/test_datasheet.py holds the two equal), so the table's max of a row is the
worst the sign-off judged.

A bad input (an unknown block, a summary missing, garbled, of another block or with a wrong digest, a drawn layout
that is not the one signed off) is a one-line PatapError before anything is written; a page and its PNGs are each
written whole (a temporary file renamed), the PNGs first.
"""
from __future__ import annotations

import json
import math
import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import jinja2
import numpy as np

from .. import blocks, kit, layout, spec
from .. import check as spec_check
from ..errors import PatapError
from ..figures import linearity
from ..figures.loop import LOOP_F_HZ, LOOP_POINTS_PER_DECADE
from ..io import build_dir, read_json, write_bytes_atomic, write_json, write_text_atomic
from ..layout.digest import geometry_sha256
from . import plots
from . import signoff_summary

OUT_DIR = Path("docs") / "datasheet"       # under the checkout, beside docs/signoff/ (the folder patap runs in)
TEMPLATE = "datasheet.md.j2"
PICTURE_SCRIPT = Path(__file__).parent / "scripts" / "layout_picture.py"
PICTURE_SIZE_PX = 800        # the layout picture's longer side
# The brief: "typ = tt/27 C nominal schematic"; the spec table's typical process at room temperature.
TYPICAL = "tt/27"
TYPICAL_VIEW = "schematic"
# How a figure view or Monte Carlo run of a summary is named on the page
RC = "R-C"
DESIGN = "design"


# ---- the readings of every row -------------------------------------------------------------------------------------
@dataclass(frozen=True)
class Reading:
    """One value a row is judged on: where it sits in the summary (`path`; for a pooled sigma `parts`, the paths of
    the values it is the rms of, and `path` empty), and the conditions it was read at."""
    value: object
    path: tuple
    point: str | None           # "tt/27"; None: the design, or a sigma pooled over a view's points
    view: str                   # "schematic", RC or DESIGN
    load: str | None = None     # a DAC's "vdd2" or "tap"; None for a cell
    mc: tuple | None = None     # (samples a point, seed) of the Monte Carlo it comes from; None: nominal
    sample: int | None = None
    parts: tuple = ()


def view_of(name: str) -> str:
    """The page's name of a summary view or Monte Carlo run: the schematic, or an R-C netlist."""
    return RC if name.startswith("extracted") else "schematic"


def load_of(name: str, dac: bool) -> str | None:
    if not dac:
        return None
    return "tap" if name.endswith("_tap") else "vdd2"


def _rms_numpy(values: list[float]) -> float:
    """patap.figures.monte_carlo.pooled_sigmas' rms, the same arithmetic (a DAC's pooled sigma)."""
    return float(np.sqrt(np.mean(np.square(values))))


def _rms_python(values: list[float]) -> float:
    """patap.check's rms of a cell's pooled sigma, the same arithmetic."""
    return (sum(v * v for v in values) / len(values)) ** 0.5


DAC_SIGMAS = (("dnl_sigma_major_carry", "sigma_dnl_major_carry_lsb"), ("full_scale_sigma_rel", "full_scale_sigma_rel"))


def readings(summary: dict) -> dict[str, list[Reading]]:
    """{row id: its Readings} for every row the summary judged (summary["rows"]), filed as patap.check files a
    sign-off's figures: the design's bits and area, every point's figures under their row ids, a DAC's Monte Carlo
    per point and load (each sample's full scale and supply current, each point's worst INL/DNL, its sigmas when
    the run has the spec's full count a point, else pooled (rms) over a view's points), a cell's Monte Carlo per
    point (its sigma rows pooled the same way)."""
    result = summary["result"]
    dac = blocks.get(summary["block"]).kind == "dac"
    out: dict[str, list[Reading]] = {rid: [] for rid in summary["rows"]}

    def add(rid: str, reading: Reading) -> None:
        if rid in out:
            out[rid].append(reading)
    if result.get("bits") is not None:
        add("resolution_bits", Reading(result["bits"], ("result", "bits"), None, DESIGN))
    if result.get("area_um2") is not None:
        add("area_um2", Reading(result["area_um2"], ("result", "area_um2"), None, DESIGN))
    for corner, views in result["figures"].items():
        for view, temps in views.items():
            for temp, fig in temps.items():
                for rid in out:
                    if rid in fig and fig[rid] is not None:
                        value = bool(fig[rid]) if rid == "monotonic" else fig[rid]
                        add(rid, Reading(value, ("result", "figures", corner, view, temp, rid), f"{corner}/{temp}",
                                         view_of(view), load_of(view, dac)))
    per_point_min = spec.monte_carlo()["sigma_per_point_min_count"]
    runs = {view: mc for view, mc in (result.get("mc") or {}).items() if mc.get("points")}
    pooled: dict[tuple, list] = {}
    for view, mc in runs.items():
        run = (mc["count"], mc["seed"])
        short = mc["count"] < per_point_min
        if "loads" in mc:
            for point, p in mc["points"].items():
                for load in mc["loads"]:
                    s, base = p[load], ("result", "mc", view, "points", point, load)
                    at = {"point": point, "view": view_of(view), "load": load, "mc": run}
                    add("inl_abs_max", Reading(s["inl_abs_max"], base + ("inl_abs_max",), **at))
                    add("dnl_abs_max", Reading(s["dnl_abs_max"], base + ("dnl_abs_max",), **at))
                    add("monotonic", Reading(bool(s["monotonic"]), base + ("monotonic",), **at))
                    for rid in ("full_scale_current", "supply_current"):
                        for k, value in enumerate(s.get(rid, [])):
                            add(rid, Reading(value, base + (rid, k), sample=k, **at))
                    for rid, key in DAC_SIGMAS:
                        if s.get(key) is None:
                            continue
                        if short:
                            pooled.setdefault(("dac", view_of(view), load, rid), []).append((s[key], base + (key,),
                                                                                              run))
                        else:
                            add(rid, Reading(s[key], base + (key,), **at))
        else:
            for point, p in mc["points"].items():
                for rid in out:
                    if rid not in p:
                        continue
                    path = ("result", "mc", view, "points", point, rid)
                    if rid in spec_check.SIGMA_ROWS and short:
                        pooled.setdefault(("cell", view_of(view), None, rid), []).append((p[rid], path, run))
                    else:
                        add(rid, Reading(p[rid], path, point, view_of(view), None, run))
    for (kind, view, load, rid), values in pooled.items():
        rms = (_rms_numpy if kind == "dac" else _rms_python)([v for v, _, _ in values])
        add(rid, Reading(rms, (), None, view, load, values[0][2], parts=tuple(p for _, p, _ in values)))
    return out


def value_at(summary: dict, path: tuple):
    """The value of the summary at a Reading's path."""
    value = summary
    for key in path:
        value = value[key]
    return value


def _nan(value) -> bool:
    return isinstance(value, float) and math.isnan(value)


def least(rs: list[Reading]) -> Reading:
    """The reading of the smallest value; a NaN (a figure that did not resolve) counts as the least."""
    return min(rs, key=lambda r: (not _nan(r.value), r.value if not _nan(r.value) else 0))


def greatest(rs: list[Reading]) -> Reading:
    """The reading of the largest value; a NaN counts as the greatest."""
    return max(rs, key=lambda r: (_nan(r.value), r.value if not _nan(r.value) else 0))


def typical(rs: list[Reading]) -> Reading | None:
    """The nominal schematic at TYPICAL (its vdd2 load), else the Monte Carlo's own figure there (a sigma row),
    else the design's single value (bits, area); None when none was read there (a short run's pooled sigma)."""
    at = [r for r in rs if r.point == TYPICAL and r.view == TYPICAL_VIEW and r.load in (None, "vdd2")
          and r.sample is None]
    nominal = [r for r in at if r.mc is None]
    if nominal or at:
        return (nominal or at)[0]
    design = [r for r in rs if r.view == DESIGN]
    return design[0] if design else None


# ---- how a row's numbers are written ---------------------------------------------------------------------------
# A row's unit as the page shows it: (scale, unit); a relative sigma in percent, a ratio as it is.
DISPLAY = {"A": (1e6, "uA"), "1": (1.0, ""), "bool": (1.0, ""), "bit": (1.0, "bit")}
PERCENT = ("full_scale_sigma_rel",)
SIGNIFICANT = 4
# The page's short name of each row (the spec table's `what` is a sentence)
NAMES = {"resolution_bits": "resolution", "monotonic": "monotonic", "dnl_abs_max": "|DNL|",
         "inl_abs_max": "|INL|", "full_scale_current": "full-scale current",
         "supply_current": "supply current at full scale", "area_um2": "drawn area",
         "dnl_sigma_major_carry": "sigma of the major-carry DNL", "full_scale_sigma_rel": "full-scale sigma",
         "output_compliance_v": "output compliance", "phase_margin_deg": "phase margin",
         "offset_sigma_lsb": "V-to-I offset sigma", "vtoi_inl_lsb": "|INL| of iout against v(vin)",
         "envelope_fwhm_ns": "envelope FWHM", "gaussian_correlation": "correlation to the Gaussian",
         "average_psd_dbm_per_mhz": "average PSD", "diff_vpp": "differential peak-to-peak"}


def display_unit(row: dict) -> tuple[float, str]:
    if row["id"] in PERCENT:
        return 100.0, "%"
    return DISPLAY.get(row["unit"], (1.0, row["unit"]))


def number(row: dict, value) -> str:
    """A value of `row` as the page writes it: in the row's display unit, SIGNIFICANT digits; yes/no for a truth."""
    if value is None:
        return "-"
    if isinstance(value, bool):
        return "yes" if value else "no"
    if isinstance(value, int):
        return str(value)
    scale, _ = display_unit(row)
    return f"{value * scale:.{SIGNIFICANT}g}"


def limit(row: dict, side: str = "") -> str:
    """The row's limit in its display unit (side "brief_": the brief's own figure)."""
    scale, unit = display_unit(row)
    parts = []
    if f"{side}equals" in row:
        parts.append(f"== {number(row, row[side + 'equals'])}")
    if f"{side}min" in row and f"{side}max" in row:
        parts.append(f"{row[side + 'min'] * scale:g} .. {row[side + 'max'] * scale:g}")
    elif f"{side}min" in row:
        parts.append(f">= {row[side + 'min'] * scale:g}")
    elif f"{side}max" in row:
        parts.append(f"<= {row[side + 'max'] * scale:g}")
    return " and ".join(parts) + (f" {unit}" if unit and parts and "equals" not in " ".join(parts) else "")


def brief_text(row: dict) -> str:
    """The brief's words for a row of the user's, its own figure beside a revised one; a derived row says so."""
    if row["kind"] == "derived":
        return "derived (milestone 1)"
    if "revised_because" in row:
        return f"{row['brief']} (revised: the brief's {limit(row, 'brief_')}, the table's {limit(row)})"
    return row["brief"]


def hertz(f: float) -> str:
    """A frequency with its SI prefix: 1 Hz, 10 kHz, 1 GHz."""
    for scale, unit in ((1e9, "GHz"), (1e6, "MHz"), (1e3, "kHz")):
        if f >= scale:
            return f"{f / scale:g} {unit}"
    return f"{f:g} Hz"


def where(r: Reading) -> str:
    """Where a reading was taken, as the page says it."""
    if r.view == DESIGN:
        return "the design" if r.path == ("result", "bits") else "the drawn layout"
    if r.parts:
        return f"{r.view}{' tap' if r.load == 'tap' else ''}, MC pooled over {len(r.parts)} points"
    parts = [r.point or "pooled over the view's points", r.view] + (["tap"] if r.load == "tap" else [])
    text = " ".join(parts[:1]) + ", " + " ".join(parts[1:])
    if r.mc is not None:
        text += ", MC" + (f" sample {r.sample}" if r.sample is not None else "")
    return text


def conditions(rs: list[Reading]) -> str:
    """What a row's readings span: the PVT points, views, loads and Monte Carlo runs."""
    if not rs:
        return "not measured"
    if all(r.view == DESIGN for r in rs):
        return where(rs[0])
    every = spec.point_names(spec.points())
    points = [p for p in every if any(r.point == p for r in rs)]
    text = [f"{len(points)} PVT points" if points == every else ", ".join(points) or "pooled"]
    views = [v for v in ("schematic", RC) if any(r.view == v for r in rs)]
    text.append(" and ".join(views))
    loads = [x for x in ("vdd2", "tap") if any(r.load == x for r in rs)]
    if loads:
        text.append(" and ".join(loads) + (" loads" if len(loads) > 1 else " load"))
    runs = {}
    for r in rs:
        if r.mc is not None:
            runs.setdefault(r.view, r.mc)
    kinds = (["nominal"] if any(r.mc is None for r in rs) else []) + (
        ["Monte Carlo (" + ", ".join(f"{v} {n} a point" for v, (n, _) in runs.items())
         + f", seed {next(iter(runs.values()))[1]})"] if runs else [])
    text.append(" and ".join(kinds))
    if any(r.parts for r in rs):
        text.append("a sigma of a short run pooled (rms) over its view's points")
    return "; ".join(text)


@dataclass
class Number:
    """One number of the table: its text, the reading it is, and where that was."""
    text: str
    reading: Reading | None
    where: str = ""


def parameters(summary: dict) -> list[dict]:
    """The parameter table: one dict a row the summary judged, in the spec table's order: id, name, unit,
    conditions, min/typ/max (Numbers), limit, brief, status."""
    found = readings(summary)
    unmet = spec.unmet(summary["block"])
    out = []
    for row in spec.rows():
        rid = row["id"]
        if rid not in summary["rows"]:
            continue
        recorded = summary["rows"][rid]
        rs = found[rid]
        cells = {}
        for key, pick in (("min", least), ("typ", typical), ("max", greatest)):
            r = pick(rs) if rs else None
            # where a min or max was read; a truth that holds everywhere ("yes") has no one place to name
            placed = r is not None and key != "typ" and len(rs) > 1 and r.value is not True
            cells[key] = Number(number(row, r.value) if r is not None else "-", r, where(r) if placed else "")
        status = recorded["status"] + (" (on the unmet list)" if rid in unmet and recorded["status"] !=
                                       spec_check.PASS else "")
        out.append({"id": rid, "name": NAMES.get(rid, row["what"]), "unit": display_unit(row)[1],
                    "conditions": conditions(rs), **cells, "limit": limit(row), "brief": brief_text(row),
                    "status": status, "kind": row["kind"]})
    return out


# ---- pins and bench -----------------------------------------------------------------------------------------------
def _supplies() -> str:
    return ", ".join(f"{c.vdd:g} V at {c.name}" for c in spec.corners())


def pin_meaning(block: str, pin: str, sizing: dict) -> str:
    """What a block's pin means: the one place patap writes it (the datasheets' pin tables)."""
    iref = f"{sizing['reference_current'] * 1e6:.3g} uA"
    fs = f"{sizing['full_scale_current'] * 1e6:.3g} uA"
    bit = re.fullmatch(r"(d|db)(\d+)", pin)
    if bit:
        i, bits = int(bit.group(2)), sizing["bits"]
        rank = " (the LSB)" if i == 0 else " (the MSB)" if i == bits - 1 else ""
        return (f"data bit {i}, weight {2 ** i}{rank}, rail to rail" if bit.group(1) == "d"
                else f"the complement of d{i}, rail to rail")
    if block == "vtoi":
        own = {
            "vdd": f"supply ({_supplies()}); the OTA and the bias draw from it",
            "iref": f"reference current into the cell from an ideal source, {iref}: mirrored into the pfet diode "
                    f"whose gate is vbp",
            "vin": f"input voltage, 0 to {sizing['v_fs']:g} V over the codes; a gate, it draws no current",
            "iout": f"output current, sunk: v(vin) / R_vi, {fs} at vin = {sizing['v_fs']:g} V",
            "vbp": "the pfet bias (the gate of the diode iref feeds): the OTA's tail and a host DAC's pfet copies",
        }
    else:
        own = {
            "vdd": f"supply ({_supplies()}); the V-to-I (and, in r2r, the rail buffer) draws from it",
            "iref": f"reference current into the DAC from an ideal source, {iref}; it counts in the supply current",
            "iout": f"the weight current, sunk from the tap mirror's diode-connected input: code x LSB, {fs} at "
                    f"full scale",
            "ioutn": "where the units not steered to iout go (the tap mirror's twin): the complement of iout",
        }
    own["vss"] = "ground and substrate (the p+ guard ring); the supply current is the current out of it"
    if pin not in own:
        raise PatapError(f"{block}: the datasheet knows no meaning of pin {pin!r}; write it in "
                         f"patap.report.datasheet.pin_meaning")
    return own[pin]


def pins(summary: dict, sizing: dict) -> list[dict]:
    block = blocks.get(summary["block"])
    return [{"pin": p, "meaning": pin_meaning(block.name, p, sizing)} for p in block.pins(sizing)]


def monte_carlo_runs(summary: dict) -> list[str]:
    """Each Monte Carlo run of the summary: its view, samples a point and seed."""
    out = []
    for view, mc in summary["result"]["mc"].items():
        if view.endswith("_offset"):
            continue
        name = view.replace("extracted_", f"{RC} netlist of ") if view.startswith("extracted") else view
        loads = f" on {' and '.join(mc['loads'])}" if mc.get("loads") else ""
        out.append(f"{name}: {mc['count']} samples a point{loads}, seed {mc['seed']}")
    return out


# ---- plots -------------------------------------------------------------------------------------------------------
@dataclass
class Plot:
    """One plot of a page: its file (beside the page), title, what it shows and from where, and its PNG, or why it
    is not drawn (the summary does not hold its numbers)."""
    name: str
    title: str
    caption: str
    sources: list[str]
    png: bytes | None = None
    missing: str = ""
    file: str = ""


def _figures(summary: dict, view: str) -> dict[str, dict]:
    """{point: figures} of one view at every point the summary has, in the table's order."""
    out = {}
    for point in spec.point_names(spec.points()):
        corner, temp = point.split("/")
        fig = summary["result"]["figures"].get(corner, {}).get(view, {}).get(temp)
        if fig is not None:
            out[point] = fig
    return out


def _missing(summary: dict, what: str) -> str:
    return (f"not drawn: docs/signoff/{summary['block']}.json holds no {what} (a summary written before patap kept "
            f"them): run `patap signoff {summary['block']}` and then `patap datasheet {summary['block']}`")


def transfer_currents(fig: dict) -> list[float]:
    """A DAC's current at each code from what the summary keeps of a point: I[k] = I[0] + LSB (k + INL[k]) (the
    end-point line plus INL, which is how INL is defined: patap.figures.linearity)."""
    return [fig["zero_code_current"] + fig["lsb"] * (k + inl) for k, inl in enumerate(fig["inl"])]


def dac_plots(summary: dict, footer: str) -> list[Plot]:
    block = summary["block"]
    full = spec.row("full_scale_current")
    sch = {p: f for p, f in _figures(summary, "schematic").items() if "inl" in f}
    codes = list(range(2 ** summary["bits"]))
    out = []
    p = Plot("transfer", "Transfer curve", "Output current against code at the 9 PVT points (schematic, outputs at "
             "VDD/2); the full-scale row's limits across.",
             ["result.figures.<corner>.schematic.<temp>.{zero_code_current, lsb, inl}"])
    if sch:
        p.png = plots.transfer({pt: (codes, [i * 1e6 for i in transfer_currents(f)]) for pt, f in sch.items()},
                               "code", "iout (uA)", f"{block}: iout against code", footer,
                               (full["min"] * 1e6, full["max"] * 1e6), "full-scale limits")
    else:
        p.missing = _missing(summary, "INL per code")
    out.append(p)
    mc = summary["result"]["mc"].get("schematic", {})
    env = {pt: s["vdd2"][signoff_summary.ENVELOPE] for pt, s in mc.get("points", {}).items()
           if signoff_summary.ENVELOPE in s.get("vdd2", {})}
    for quantity, row_id, x, xlabel in (("inl", "inl_abs_max", codes, "code"),
                                        ("dnl", "dnl_abs_max", codes[:-1], "step from code k to k+1")):
        label = quantity.upper()
        p = Plot(quantity, f"{label} per {'code' if quantity == 'inl' else 'step'} with the Monte Carlo envelope",
                 f"{label} at the 9 PVT points (schematic, vdd2 load; tt/27 C bold), the least and greatest over "
                 f"every Monte Carlo sample of every point shaded ({mc.get('count', 0)} samples a point, seed "
                 f"{mc.get('seed')}), below each point's sigma over its samples; the |{label}| row's limit across.",
                 [f"result.figures.<corner>.schematic.<temp>.{quantity}",
                  f"result.mc.schematic.points.<point>.vdd2.envelope.{quantity}_{{min, max, sigma}}"])
        if sch and env:
            lows = np.min([e[f"{quantity}_min"] for e in env.values()], axis=0)
            highs = np.max([e[f"{quantity}_max"] for e in env.values()], axis=0)
            sigmas = {pt: e[f"{quantity}_sigma"] for pt, e in env.items() if e[f"{quantity}_sigma"] is not None}
            p.png = plots.linearity(x, {pt: f[quantity] for pt, f in sch.items()}, TYPICAL,
                                    {"low": lows, "high": highs,
                                     "label": f"MC envelope, {len(env)} x {mc['count']} samples"},
                                    sigmas, spec.row(row_id)["max"], f"{label} (LSB)", xlabel,
                                    f"{block}: {label} per {'code' if quantity == 'inl' else 'step'}", footer)
        else:
            p.missing = _missing(summary, f"{label} per code or its Monte Carlo envelope")
        out.append(p)
    groups: dict[str, list] = {}
    for pt, s in mc.get("points", {}).items():
        groups.setdefault(pt.split("/")[0], []).extend(v * 1e6 for v in s["vdd2"]["full_scale_current"])
    rc = [v * 1e6 for view, m in summary["result"]["mc"].items() if view.startswith("extracted") and "loads" in m
          for s in m["points"].values() for v in s["vdd2"]["full_scale_current"]]
    p = Plot("full-scale", "Full-scale histogram", "Full-scale current of every Monte Carlo sample at the 9 PVT points "
             "(vdd2 load): the schematic's stacked by corner, the R-C netlists' as an outline; the full-scale row's "
             "limits across.", ["result.mc.schematic.points.<point>.vdd2.full_scale_current",
                                "result.mc.extracted_<corner>.points.<point>.vdd2.full_scale_current"])
    p.png = plots.histogram(groups, "schematic", "full-scale current (uA)",
                            f"{block}: full scale over mismatch", footer, (full["min"] * 1e6, full["max"] * 1e6),
                            {f"{RC} ({len(rc)} samples)": rc} if rc else None)
    out.append(p)
    return out


def vtoi_plots(summary: dict, footer: str) -> list[Plot]:
    sch = {p: f for p, f in _figures(summary, "schematic").items() if "iout" in f and "v_in" in f}
    out = []
    p = Plot("transfer", "Transfer curve", "Output current against input voltage over the 32 codes at the 9 PVT "
             "points (schematic, output at VDD/2).", ["result.figures.<corner>.schematic.<temp>.{v_in, iout}"])
    if sch:
        p.png = plots.transfer({pt: (f["v_in"], [i * 1e6 for i in f["iout"]]) for pt, f in sch.items()},
                               "v(vin) (V)", "iout (uA)", "vtoi: iout against v(vin)", footer)
    else:
        p.missing = _missing(summary, "transfer (v_in, iout per code)")
    out.append(p)
    row = spec.row("vtoi_inl_lsb")
    p = Plot("inl", "INL per code", "INL of iout per code at the 9 PVT points (schematic; end-point line, in LSB of "
             "the 5-bit DAC it serves: patap.figures.linearity.inl of the iout kept); the vtoi_inl_lsb row's limit "
             "across.", ["result.figures.<corner>.schematic.<temp>.iout"])
    if sch:
        p.png = plots.linearity(list(range(2 ** summary["bits"])),
                                {pt: linearity.inl(f["iout"]).tolist() for pt, f in sch.items()}, TYPICAL, None, {},
                                row["max"], "INL (LSB)", "code", "vtoi: INL of iout per code", footer)
    else:
        p.missing = _missing(summary, "iout per code")
    out.append(p)
    curves = {code: {pt: f["loop"][code]["bode"] for pt, f in _figures(summary, "schematic").items()
                     if "bode" in f.get("loop", {}).get(code, {})} for code in ("full_scale", "code_1")}
    p = Plot("loop", "Loop gain", "Loop gain T (Middlebrook) of the V-to-I at full scale at the 9 PVT points "
             "(schematic), and at code 1 in grey behind: magnitude and phase; the phase at which the loop would just "
             "meet the phase margin row across.",
             ["result.figures.<corner>.schematic.<temp>.loop.{full_scale, code_1}.bode"])
    if curves["full_scale"]:
        p.png = plots.bode(curves["full_scale"], curves["code_1"], "code 1 (every point)", "vtoi: loop gain", footer,
                           spec.row("phase_margin_deg")["min"])
    else:
        p.missing = _missing(summary, "loop gain curve (bode)")
    out.append(p)
    groups: dict[str, list] = {}
    rc = []
    for view, mc in summary["result"]["mc"].items():
        for pt, s in mc["points"].items():
            if view == "schematic":
                groups.setdefault(pt.split("/")[0], []).extend(s["offsets_lsb"])
            else:
                rc.extend(s["offsets_lsb"])
    p = Plot("offset", "Offset histogram", "Input-referred offset of every Monte Carlo sample at the 9 PVT points, in "
             "LSB: the schematic's stacked by corner, the R-C netlists' as an outline.",
             ["result.mc.<view>.points.<point>.offsets_lsb"])
    p.png = plots.histogram(groups, "schematic", "offset (LSB)",
                            "vtoi: input-referred offset over mismatch", footer, None,
                            {f"{RC} ({len(rc)} samples)": rc} if rc else None)
    out.append(p)
    return out


# ---- the layout picture ----------------------------------------------------------------------------------------------
def layer_properties() -> Path | None:
    """The kit's KLayout layer properties (.lyp), if the kit has them; None: the picture uses its own colours."""
    try:
        found = sorted((kit.pdk_root() / "libs.tech" / "klayout").rglob("*.lyp"))
    except PatapError:
        return None
    return found[0] if found else None


def drawn_layout(summary: dict, sizing: dict) -> Path:
    """build/<block>/layout/<cell>.gds, drawn when missing (from the signed-off sizing); it must be the geometry
    the summary signed off."""
    block = blocks.get(summary["block"])
    gds = build_dir(block.name) / "layout" / f"{summary['cell']}.gds"
    if not gds.is_file():
        sizing_path = build_dir(block.name) / "sizing.json"
        if sizing_path.is_file() and read_json(sizing_path) != sizing:
            raise PatapError(f"{sizing_path} is another design than the one signed off in docs/signoff/"
                             f"{block.name}.json, and {gds} is missing: draw the signed-off design first (`patap "
                             f"layout {block.name}` with its --bits and --ifs)")
        write_json(sizing_path, sizing)
        layout.build(block, sizing_path, gds.parent)
    if geometry_sha256(gds, summary["cell"]) != summary["geometry_sha256"]:
        raise PatapError(f"{gds} is not the layout signed off in docs/signoff/{block.name}.json (its geometry "
                         f"differs): draw the signed-off design again (`patap layout {block.name}`) or sign off "
                         f"what is drawn")
    return gds


def layout_picture(summary: dict, sizing: dict) -> bytes:
    """A PNG of the signed-off layout, PICTURE_SIZE_PX on its longer side, drawn by KLayout
    (scripts/layout_picture.py)."""
    gds = drawn_layout(summary, sizing).resolve()
    run_dir = (build_dir(summary["block"]) / "datasheet").resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    png = run_dir / f"{summary['cell']}.png"
    png.unlink(missing_ok=True)
    lyp = layer_properties()
    cmd = ["klayout", "-b", "-r", str(PICTURE_SCRIPT), "-rd", f"input={gds}", "-rd", f"top_cell={summary['cell']}",
           "-rd", f"output={png}", "-rd", f"size={PICTURE_SIZE_PX}", "-rd", f"lyp={lyp or ''}"]
    # KLAYOUT_HOME in the run folder: nothing from the user's ~/.klayout reaches the picture
    env = dict(os.environ, KLAYOUT_HOME=str(run_dir / "klayout_home"))
    try:
        run = subprocess.run(cmd, cwd=run_dir, env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                             errors="replace", timeout=600)
    except FileNotFoundError:
        raise PatapError("klayout is not installed or not on PATH: the datasheet's layout picture needs it") from None
    # KLayout exits 0 on a script's error too: the script's own line and the file decide
    if run.returncode != 0 or "PICTURE " not in run.stdout or not png.is_file():
        said = (run.stdout + run.stderr).strip().splitlines()
        raise PatapError(f"klayout drew no picture of {summary['cell']} (exit {run.returncode}): "
                         f"{said[-1] if said else 'no output'}")
    return png.read_bytes()


# ---- the page ---------------------------------------------------------------------------------------------------
def read_summary(block: str, folder: Path | None = None) -> dict:
    """A block's committed summary, whole and patap's own (signoff_summary.read), its digest its content's."""
    blocks.get(block)
    summary = signoff_summary.read(block, folder)
    if summary.get("digest") != signoff_summary.digest(summary):
        raise PatapError(f"{signoff_summary.summary_path(block, folder)}: its digest does not match its content (it "
                         f"was edited after patap wrote it): run `patap signoff {block}` and commit its summary")
    return summary


def signed_off_sizing(summary: dict) -> dict:
    """The sizing patap gives the summary's bits and full scale; it must be the one signed off (its hash in the
    summary's key), since the pins' meanings quote it."""
    block = blocks.get(summary["block"])
    sizing = json.loads(json.dumps(block.size(summary["bits"], summary["full_scale_current"])))
    if signoff_summary.sizing_sha256(sizing) != summary["key"]["parts"]["sizing"]:
        raise PatapError(f"docs/signoff/{block.name}.json: patap sizes {block.name} differently now from the sizing "
                         f"signed off; run `patap signoff {block.name}` and commit its summary")
    return sizing


def table_cell(text) -> str:
    """Text inside a markdown table cell: a "|" (as in |DNL|) would end the cell."""
    return str(text).replace("|", "\\|")


@dataclass
class Page:
    """One datasheet: its markdown and its PNGs by file name."""
    block: str
    text: str
    pngs: dict[str, bytes] = field(default_factory=dict)


def page(summary: dict, picture: bytes | None = None, picture_note: str = "") -> Page:
    """The datasheet of a summary (read_summary's), with the layout picture's PNG when given (else the page still
    names the picture file: `picture_note` says when it is missing)."""
    block = summary["block"]
    b = blocks.get(block)
    sizing = signed_off_sizing(summary)
    footer = f"docs/signoff/{block}.json: `{summary['command']}` at {(summary['commit'] or 'unknown')[:12]}"
    plot_list = (dac_plots if b.kind == "dac" else vtoi_plots)(summary, footer)
    pngs = {}
    for p in plot_list:
        p.file = f"{block}-{p.name}.png"
        if p.png is not None:
            pngs[p.file] = p.png
    picture_file = f"{block}-layout.png"
    if picture is not None:
        pngs[picture_file] = picture
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(Path(__file__).parent), undefined=jinja2.StrictUndefined,
                             trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
    env.filters["cell"] = table_cell
    text = env.get_template(TEMPLATE).render(
        s=summary, block=b, sizing=sizing, parameters=parameters(summary), pins=pins(summary, sizing),
        plots=plot_list, picture_file=picture_file, picture_note=picture_note, footer=footer, spec=spec,
        corners=spec.corners(), temps=spec.temperatures(), bench=spec.bench(), mc_runs=monte_carlo_runs(summary),
        loop_f=LOOP_F_HZ, loop_ppd=LOOP_POINTS_PER_DECADE, picture_size=PICTURE_SIZE_PX,
        picture_colours="the kit's layer colours" if layer_properties() else "patap's own layer colours",
        typical=TYPICAL, hertz=hertz)
    return Page(block, text, pngs)


def write_page(pg: Page, out_dir: Path | None = None) -> list[Path]:
    """The page's PNGs, then the page, each whole; a PNG of the block's that the page no longer names is removed
    (the layout picture is kept when the page was made without it)."""
    out = Path(out_dir or OUT_DIR)
    written = [write_bytes_atomic(out / name, data) for name, data in sorted(pg.pngs.items())]
    written.append(write_text_atomic(out / f"{pg.block}.md", pg.text))
    for old in out.glob(f"{pg.block}-*.png"):
        if old.name not in pg.pngs and old.name != f"{pg.block}-layout.png" and f"]({old.name})" not in pg.text:
            old.unlink()
    return written


def write(names: list[str] | None = None, summary_dir: Path | None = None, out_dir: Path | None = None,
          picture: bool = True) -> list[Path]:
    """The datasheets of `names` (default: every drawn block). Every summary is read and checked before anything is
    drawn or written; then each block's page with its plots and (with `picture`) its layout picture."""
    names = list(names) if names else [n for n in blocks.BLOCKS if blocks.get(n).cells is not None]
    summaries = {n: read_summary(n, summary_dir) for n in names}
    written = []
    for name, summary in summaries.items():
        pic = layout_picture(summary, signed_off_sizing(summary)) if picture else None
        pg = page(summary, pic)
        written += write_page(pg, out_dir)
        print(f"datasheet {name} -> {Path(out_dir or OUT_DIR) / (name + '.md')} "
              f"({len(pg.pngs)} pictures)")
    return written
