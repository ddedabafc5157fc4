"""Kit characterisation: the mismatch, resistance and bias numbers patap's hand equations take, measured on the
kit's own models in ngspice by the benches of this package (`python -m patap.characterise [--short]`), committed
as measured.json beside this file, and read here by small pure functions.

Models and where they hold (every range is what was measured; outside it the functions raise):

cs_unit_sigma_rel(w_um, l_total_um, point=None)
    Relative sigma of one cs DAC unit's output current: the nfet_01v8 self-cascode (cs W x 3/4 L_total under
    cas W x 1/4 L_total, both gates on one bias node, ON switch W/0.15 to an output at VDD/2), biased at the
    sizing's current density I = 0.5 kp (W/L_total) Vov^2 (kp 200 uA/V^2, Vov 0.25 V) by one diode-connected
    copy. One Pelgrom constant does not describe the 12 measured geometries (A_I 4.1 % um at tt/27 C, but
    residuals up to 26..35 %): narrow and short units mismatch more than their area says. The model is
        (sigma_I/I)^2 = a^2/(W L) + b^2/(W^2 L) + c^2/(W L^2),   L = L_total, um
    (the area term plus a narrow-width and a short-length term; tt/27 C: a 2.8, b 2.7, c 3.7 in % um units),
    fitted per PVT point to within 10 % of every point (rms 4 %, the sampling error of 400 copies is 3.5 %).
    The split into cs and cas terms cannot be fitted: with L_cas = L_total/4 in every unit both scale alike.
    point None = the worst of the 9 PVT points (always a -40 C one; the process corner hardly matters).
    Valid for W 0.5..8 um and L_total 1..10 um (the measured span), the 1/4 cascode split and this current
    density; not where the kit's model switches to its larger vth0 mismatch (nfet_01v8 bins with
    4 <= L < 8 um and W < 0.52 or W >= 7 um; vth0_slope1 = 7.4 vs 3.4 mV*um), which raises.
res_ohm(l_um, temp_c=27, corner="tt")
    res_high_po_0p35 (w 0.35): R = R_head(T) + r_per_um(T) * L, each term quadratic in temperature.
res_sigma_rel(l_um, point=None)
    Relative sigma of one resistor: sigma_R = sqrt(alpha^2 L + beta^2) (body area term and the heads' fixed
    term), divided by R(L) at that point. point None = the worst measured point.
pair_a_vt_mv_um(device, w_um, l_um)
    Pair Vth mismatch of nfet_01v8/pfet_01v8 at W/L = 1 in strong inversion (tt_mm, 27 C), from the spread of
    Vgs at a fixed current; between the measured sizes, linear in log(W L).
tap_input_v(point=None, device="pfet_01v8_lvt")
    The tap mirror's diode-connected PMOS input node (VDD - Vsg) at the DAC's 40 uA full scale, 4 x W5/L0.5.
    point None = the lowest over the 9 PVT points (the DAC's worst output compliance).

PVT points are named "<corner>/<temp>" ("tt/27", "ss/-40", "ff/125"). Every function takes `data=` (a dict in
measured.json's form) so that it can be checked on hand-made cases; by default it reads the committed file.
"""
from __future__ import annotations

import json
import math
from functools import lru_cache
from pathlib import Path

from ..errors import PatapError
from . import benches, fits

MEASURED = Path(__file__).with_name("measured.json")

# nfet_01v8 model bins that carry vth0_slope1 (7.356 mV*um instead of 3.356) in the kit's tt/ss/ff .pm3 files:
# L in [4, 8) um with W in [0.36, 0.52) or [7, 100] um. A unit device there mismatches about twice as much in vth0.
NFET_LARGE_VTH0_MISMATCH_L_UM = (4.0, 8.0)
NFET_LARGE_VTH0_MISMATCH_W_BELOW_UM = 0.52
NFET_LARGE_VTH0_MISMATCH_W_FROM_UM = 7.0
RANGE_SLACK = 1e-9


@lru_cache(maxsize=1)
def _committed() -> dict:
    if not MEASURED.is_file():
        raise PatapError(f"no {MEASURED}: run `python -m patap.characterise` once to measure the kit")
    with open(MEASURED) as handle:
        return json.load(handle)


def measured(data: dict | None = None) -> dict:
    """The characterisation: `data` if given, else the committed measured.json."""
    return _committed() if data is None else data


def pvt_points(data: dict | None = None) -> list[str]:
    return [p["name"] for p in measured(data)["pvt_points"]]


def _in_range(value: float, low: float, high: float, what: str, where: str):
    if not (low - RANGE_SLACK <= value <= high + RANGE_SLACK):
        raise PatapError(f"{what} {value:g} is outside the measured range {low:g}..{high:g} of {where}; "
                         f"measure it (add it to patap.characterise.benches) before relying on it")


def _point(fits_by_point: dict, point: str, what: str) -> dict:
    if point not in fits_by_point:
        raise PatapError(f"{what}: no PVT point {point!r}; measured are {', '.join(fits_by_point)}")
    return fits_by_point[point]


# ---- cs unit ----------------------------------------------------------------------------------------------------
def cs_unit_sigma_rel(w_um: float, l_total_um: float, point: str | None = None, data: dict | None = None) -> float:
    """sigma(I)/I of one cs unit (W, L_total in um) at a PVT point, or the worst of all points (None)."""
    cs = measured(data)["cs_unit"]
    geometries = cs["geometries"]
    _in_range(w_um, min(g["w_um"] for g in geometries), max(g["w_um"] for g in geometries), "cs unit W (um)",
              "the cs unit characterisation")
    _in_range(l_total_um, min(g["l_total_um"] for g in geometries), max(g["l_total_um"] for g in geometries),
              "cs unit L_total (um)", "the cs unit characterisation")
    low, high = NFET_LARGE_VTH0_MISMATCH_L_UM
    narrow, wide = NFET_LARGE_VTH0_MISMATCH_W_BELOW_UM, NFET_LARGE_VTH0_MISMATCH_W_FROM_UM
    cas_fraction = benches.CS_CASCODE_L_FRACTION
    for device, length in (("cs", (1 - cas_fraction) * l_total_um), ("cas", cas_fraction * l_total_um)):
        if low <= length < high and (w_um < narrow or w_um >= wide):
            raise PatapError(f"cs unit {w_um:g}/{l_total_um:g}: its {device} device ({w_um:g}/{length:g}) falls in "
                             f"an nfet_01v8 model bin with about twice the vth0 mismatch, which was not measured; "
                             f"choose W in {narrow:g}..{wide:g} um or a length outside {low:g}..{high:g} um")
    by_point = cs["fits"]
    if point is None:
        return max(fits.pelgrom_edges_sigma_rel(f["edges"], w_um, l_total_um) for f in by_point.values())
    return fits.pelgrom_edges_sigma_rel(_point(by_point, point, "cs_unit_sigma_rel")["edges"], w_um, l_total_um)


def cs_unit_a_i_pct_um(point: str, data: dict | None = None) -> float:
    """The one-constant fit A_I (% um) at a PVT point: what a plain Pelgrom sizing would use (see its residuals)."""
    return _point(measured(data)["cs_unit"]["fits"], point, "cs_unit_a_i_pct_um")["single"]["a_i_pct_um"]


# ---- res_high_po_0p35 -------------------------------------------------------------------------------------------
def _res_ranges(res: dict, l_um: float):
    lengths = [p["l_um"] for p in res["points"]]
    _in_range(l_um, min(lengths), max(lengths), "res_high_po_0p35 L (um)", "the resistor characterisation")


def res_ohm(l_um: float, temp_c: float = 27.0, corner: str = "tt", data: dict | None = None) -> float:
    """Resistance of one res_high_po_0p35 of length l_um at a temperature and process corner."""
    res = measured(data)["res_high_po_0p35"]
    _res_ranges(res, l_um)
    temps = [p["temp_c"] for p in res["points"]]
    _in_range(temp_c, min(temps), max(temps), "temperature (C)", "the resistor characterisation")
    by_corner = res["fits"]["temperature"]
    if corner not in by_corner:
        raise PatapError(f"res_ohm: corner {corner!r} was not measured over temperature; measured are "
                         f"{', '.join(by_corner)}")
    t = by_corner[corner]
    return (fits.temperature_quadratic_value(t["r_head_ohm"], temp_c)
            + fits.temperature_quadratic_value(t["r_per_um_ohm"], temp_c) * l_um)


def res_sigma_rel(l_um: float, point: str | None = None, data: dict | None = None) -> float:
    """sigma(R)/R of one res_high_po_0p35 of length l_um at a PVT point, or the worst measured point (None)."""
    res = measured(data)["res_high_po_0p35"]
    _res_ranges(res, l_um)
    by_point = res["fits"]["per_point"]

    def at(f: dict) -> float:
        head = f["sigma_head"]
        line = f["line"]
        sigma_ohm = math.sqrt(head["alpha_ohm_per_sqrt_um"] ** 2 * l_um + head["beta_ohm"] ** 2)
        return sigma_ohm / (line["r_head_ohm"] + line["r_per_um_ohm"] * l_um)

    if point is None:
        return max(at(f) for f in by_point.values())
    return at(_point(by_point, point, "res_sigma_rel"))


# ---- pair A_VT --------------------------------------------------------------------------------------------------
def pair_a_vt_mv_um(device: str, w_um: float, l_um: float, data: dict | None = None) -> float:
    """Pair A_VT (mV um) of nfet_01v8 or pfet_01v8 at W/L = 1; between measured sizes, linear in log(W L)."""
    points = [p for p in measured(data)["pair_a_vt"]["points"] if p["device"] == device]
    if not points:
        known = sorted({p["device"] for p in measured(data)["pair_a_vt"]["points"]})
        raise PatapError(f"pair_a_vt_mv_um: device {device!r} was not measured; measured are {', '.join(known)}")
    points.sort(key=lambda p: p["w_um"] * p["l_um"])
    areas = [math.log(p["w_um"] * p["l_um"]) for p in points]
    x = math.log(w_um * l_um)
    _in_range(w_um * l_um, math.exp(areas[0]), math.exp(areas[-1]), f"{device} W*L (um2)",
              "the pair A_VT characterisation")
    for (x0, p0), (x1, p1) in zip(zip(areas, points), zip(areas[1:], points[1:])):
        if x0 - RANGE_SLACK <= x <= x1 + RANGE_SLACK:
            f = 0.0 if x1 == x0 else (x - x0) / (x1 - x0)
            return p0["a_vt_pair_mv_um"] + f * (p1["a_vt_pair_mv_um"] - p0["a_vt_pair_mv_um"])
    return points[0]["a_vt_pair_mv_um"]   # a single measured size, asked for exactly


# ---- tap input --------------------------------------------------------------------------------------------------
def tap_input_v(point: str | None = None, device: str = "pfet_01v8_lvt", data: dict | None = None) -> float:
    """The tap's diode node voltage (V) at the DAC's full-scale current: at a PVT point, or the lowest (None)."""
    points = [p for p in measured(data)["tap_input"]["points"] if p["device"] == device]
    if not points:
        raise PatapError(f"tap_input_v: device {device!r} was not measured (pfet_01v8_lvt, pfet_01v8)")
    if point is None:
        return min(p["v_node_v"] for p in points)
    for p in points:
        if f"{p['corner']}/{p['temp_c']:g}" == point:
            return p["v_node_v"]
    raise PatapError(f"tap_input_v: no PVT point {point!r}; measured are "
                     f"{', '.join(sorted({p['corner'] + '/' + format(p['temp_c'], 'g') for p in points}))}")
