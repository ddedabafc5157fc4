"""Hand equations of the kit's nfet_01v8 and pfet_01v8: small pure functions of the EKV interpolation, shared by
every block that sizes a transistor by hand.

The drain current in saturation is the EKV form fitted to ngspice:

    Id = I_spec * ln(1 + exp((Vgs - Vth) / (2 n Ut)))^2,    I_spec = 2 n kp Ut^2 W/L,    IC = Id / I_spec

so one expression covers weak (IC << 1), moderate and strong inversion (IC >> 1, where it becomes the square law
Id = kp / (2 n) W/L (Vgs - Vth)^2). From it: Vgs for a current, gm/Id = (1 - exp(-sqrt(IC))) / (sqrt(IC) n Ut),
and the saturation voltage 2 Ut sqrt(IC + 1/4) + 3 Ut.

The numbers in MODELS were fitted by patap to the kit's models in ngspice 45 (combined lib, hsa): Id-Vgs of a
W = 10 um device at |Vds| = 0.9 V from 4 nA/square to 20 uA/square, at L = 0.5, 1, 2, 4 and 8 um, at tt/ss/ff and
-40/27/125 C (log-current fit error 2-5 % rms). What they showed: the tt/ss/ff sections move Vth by only
+-15 mV at these lengths, temperature moves it by -0.7 mV/K (nfet) and -1.4 mV/K (pfet); pfet_01v8's Vth is high
(1.0-1.07 V at tt/27 C) and rises with L; nfet_01v8's falls with L.
"""
from __future__ import annotations

import math

from ..errors import PatapError

BOLTZMANN_OVER_Q_V_PER_K = 8.617333262e-5
KELVIN_OFFSET = 273.15
T_NOMINAL_C = 27.0
EPS_OX_F_PER_M = 3.9 * 8.8541878128e-12

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

# Per model, fitted as described above:
#   vth_v_at_l_um      EKV Vth at tt/27 C, Vsb = 0, by drawn L (interpolated in log L, held outside 0.5-8 um)
#   vth_shift_v        process section: added to Vth (the ss/ff sections barely move these devices)
#   by_temperature_c   (Vth shift V, slope factor n, kp A/V^2) at -40, 27 and 125 C, averaged over L
#                      (interpolated linearly in temperature)
#   gamma_sqrt_v, two_phi_v   body effect dVth = gamma (sqrt(2phi + Vsb) - sqrt(2phi)), fitted to the BSIM vth of
#                      biased devices (nfet 1 um at Vsb 0.4 V: +89 mV; pfet 2 um at Vsb 0.36 V: +79 mV)
#   early_v, early_v_per_um, early_v_per_um_per_v   VA = early_v + (early_v_per_um + early_v_per_um_per_v |Vds|) L,
#                      from gds at |Vds| 0.5 V, 0.05-0.2 uA/um, L 0.5-8 um, and the pfet's at |Vds| 0.34 and 0.64 V
#                      in the V-to-I (25 and 42 V at L = 2 um), the nfet load's at 0.48 and 1.1 V (31 and 37 V at
#                      L = 8 um); the pfet's VA stops growing above L = 4 um
#   a_vt_pair_mv_um    sigma of the Vgs difference of a pair at equal current, times sqrt(W L) (tt_mm, 200 pairs
#                      each: nfet 4.7-5.1 for W L >= 4 um2 at gm/Id 5-15, 6.3 at 1/1; pfet 8.4-9.5 for W L >= 4 um2
#                      at gm/Id 4-18, 7.5 at 1/1). Vth and voff both vary, so it holds in weak inversion too.
#   tox_m              the model card's toxe
MODELS = {
    NFET: {
        "vth_v_at_l_um": {0.5: 0.625, 1.0: 0.597, 2.0: 0.576, 4.0: 0.561, 8.0: 0.547},
        "vth_shift_v": {"tt": 0.0, "ss": 0.015, "ff": -0.015},
        "by_temperature_c": {-40.0: (0.044, 1.48, 572e-6), 27.0: (0.0, 1.40, 403e-6), 125.0: (-0.050, 1.38, 290e-6)},
        "gamma_sqrt_v": 0.45, "two_phi_v": 0.8,
        "early_v": 5.0, "early_v_per_um": 2.0, "early_v_per_um_per_v": 1.3, "early_l_max_um": 8.0,
        "a_vt_pair_mv_um": 5.0,
        "tox_m": 4.148e-9,
    },
    PFET: {
        "vth_v_at_l_um": {0.5: 0.993, 1.0: 1.035, 2.0: 1.057, 4.0: 1.068, 8.0: 1.071},
        "vth_shift_v": {"tt": 0.0, "ss": 0.011, "ff": -0.012},
        "by_temperature_c": {-40.0: (0.107, 1.89, 203e-6), 27.0: (0.0, 1.84, 147e-6), 125.0: (-0.176, 1.61, 87e-6)},
        "gamma_sqrt_v": 0.5, "two_phi_v": 0.8,
        "early_v": 0.0, "early_v_per_um": 3.0, "early_v_per_um_per_v": 28.0, "early_l_max_um": 4.0,
        "a_vt_pair_mv_um": 9.0,
        "tox_m": 4.23e-9,
    },
}

# Gate capacitance: a fraction of Cox W L plus an edge term per um of width, fitted to ngspice's cgg at the
# operating points of the V-to-I: a saturated device 0.3 in weak inversion rising to 2/3 in strong inversion, plus
# 1.2 fF per um of width (fringe and overlap: nfet 76/1 um at IC 0.02 and 0.66: 0.28 and 0.36 pF, pfet 87/2 um at
# IC 0.07: 0.53 pF, nfet 3.1/8 um at IC 2.1: 0.13 pF); a MOS capacitor (source, drain, body tied) 0.9 when inverted
# (0.55 V above Vth) and about 0.65 within 0.1 V of Vth.
GATE_EDGE_F_PER_UM = 1.2e-15
CGG_FRACTION_WEAK = 0.3
CGG_FRACTION_STRONG = 2.0 / 3.0
MOSCAP_FRACTION_INVERTED = 0.9
MOSCAP_FRACTION_NEAR_VTH = 0.65
MOSCAP_INVERTED_VOV_V = 0.3
# Share of a saturated device's gate charge that its drain takes (the 40/60 partition of the kit's charge model):
# the drain current lags by a right-half-plane zero at gm / (DRAIN_CHARGE_SHARE Cgg).
DRAIN_CHARGE_SHARE = 0.4
# Share of a saturated device's gate capacitance that is to its source (the rest to body and drain): ngspice's
# cgs/cgg of an nfet_01v8 at IC 0.02-0.7 is 0.7-0.85.
CGS_SHARE = 0.8


def params(model: str) -> dict:
    if model not in MODELS:
        raise PatapError(f"no hand MOS parameters for {model!r}: patap has {', '.join(MODELS)}")
    return MODELS[model]


def thermal_voltage_v(temp_c: float = T_NOMINAL_C) -> float:
    return BOLTZMANN_OVER_Q_V_PER_K * (temp_c + KELVIN_OFFSET)


def cox_f_per_um2(model: str) -> float:
    return EPS_OX_F_PER_M / params(model)["tox_m"] * 1e-12


def _interp(points: dict, x: float, log_x: bool = False) -> float:
    keys = sorted(points)
    if x <= keys[0]:
        return points[keys[0]]
    if x >= keys[-1]:
        return points[keys[-1]]
    for a, b in zip(keys, keys[1:]):
        if a <= x <= b:
            fa, fb, fx = (math.log(a), math.log(b), math.log(x)) if log_x else (a, b, x)
            return points[a] + (points[b] - points[a]) * (fx - fa) / (fb - fa)
    raise AssertionError("unreachable")


def _by_temperature(model: str, temp_c: float) -> tuple[float, float, float]:
    table = params(model)["by_temperature_c"]
    return tuple(_interp({t: v[i] for t, v in table.items()}, temp_c) for i in range(3))


def _process_shift(model: str, process: str) -> float:
    shifts = params(model)["vth_shift_v"]
    if process not in shifts:
        raise PatapError(f"{model}: process {process!r} unknown; use one of {', '.join(shifts)}")
    return shifts[process]


def vth_v(model: str, l_um: float, process: str = "tt", temp_c: float = T_NOMINAL_C, vsb_v: float = 0.0) -> float:
    """|Vth| (EKV fit) of a device of drawn length l_um, with the body effect of a source-body voltage vsb_v."""
    p = params(model)
    body = p["gamma_sqrt_v"] * (math.sqrt(p["two_phi_v"] + max(vsb_v, 0.0)) - math.sqrt(p["two_phi_v"]))
    return (_interp(p["vth_v_at_l_um"], l_um, log_x=True) + _process_shift(model, process)
            + _by_temperature(model, temp_c)[0] + body)


def slope_factor(model: str, temp_c: float = T_NOMINAL_C) -> float:
    return _by_temperature(model, temp_c)[1]


def kp_a_per_v2(model: str, temp_c: float = T_NOMINAL_C) -> float:
    return _by_temperature(model, temp_c)[2]


def specific_current_a(model: str, w_um: float, l_um: float, m: int = 1, temp_c: float = T_NOMINAL_C) -> float:
    """I_spec = 2 n kp Ut^2 (m W)/L: the current at the middle of moderate inversion (IC = 1)."""
    if not (w_um > 0 and l_um > 0 and m >= 1):
        raise PatapError(f"{model}: w, l and m must be positive, got w={w_um} l={l_um} m={m}")
    ut = thermal_voltage_v(temp_c)
    return 2.0 * slope_factor(model, temp_c) * kp_a_per_v2(model, temp_c) * ut * ut * m * w_um / l_um


def inversion_coefficient(id_a: float, model: str, w_um: float, l_um: float, m: int = 1,
                          temp_c: float = T_NOMINAL_C) -> float:
    return id_a / specific_current_a(model, w_um, l_um, m, temp_c)


def w_over_l_for(id_a: float, ic: float, model: str, temp_c: float = T_NOMINAL_C) -> float:
    """Total W/L that carries id_a at inversion coefficient ic."""
    return id_a / (ic * specific_current_a(model, 1.0, 1.0, 1, temp_c))


def vgs_v(id_a: float, model: str, w_um: float, l_um: float, m: int = 1, process: str = "tt",
          temp_c: float = T_NOMINAL_C, vsb_v: float = 0.0) -> float:
    """|Vgs| in saturation for a drain current: Vth + 2 n Ut ln(exp(sqrt(IC)) - 1)."""
    if not id_a > 0:
        raise PatapError(f"{model}: the drain current must be positive, got {id_a} A")
    q = math.sqrt(inversion_coefficient(id_a, model, w_um, l_um, m, temp_c))
    n, ut = slope_factor(model, temp_c), thermal_voltage_v(temp_c)
    return vth_v(model, l_um, process, temp_c, vsb_v) + 2.0 * n * ut * math.log(math.expm1(q))


def gm_over_id(ic: float, n: float, temp_c: float = T_NOMINAL_C) -> float:
    """EKV gm/Id (1/V): 1/(n Ut) in weak inversion, falling as 1/(n Ut sqrt(IC)) in strong inversion."""
    if not ic > 0:
        raise PatapError(f"inversion coefficient must be positive, got {ic}")
    q = math.sqrt(ic)
    return -math.expm1(-q) / (q * n * thermal_voltage_v(temp_c))


def gm_s(id_a: float, model: str, w_um: float, l_um: float, m: int = 1, temp_c: float = T_NOMINAL_C) -> float:
    ic = inversion_coefficient(id_a, model, w_um, l_um, m, temp_c)
    return id_a * gm_over_id(ic, slope_factor(model, temp_c), temp_c)


def gmb_s(gm: float, model: str, vsb_v: float) -> float:
    """Body transconductance from the same body-effect fit: gm gamma / (2 sqrt(2phi + Vsb))."""
    p = params(model)
    return gm * p["gamma_sqrt_v"] / (2.0 * math.sqrt(p["two_phi_v"] + max(vsb_v, 0.0)))


def vdsat_v(ic: float, temp_c: float = T_NOMINAL_C) -> float:
    """Drain-source voltage above which the device is saturated: 2 Ut sqrt(IC + 1/4) + 3 Ut (EKV)."""
    ut = thermal_voltage_v(temp_c)
    return 2.0 * ut * math.sqrt(ic + 0.25) + 3.0 * ut


VDS_EARLY_V = 0.5      # where the Early voltages were measured


def early_voltage_v(model: str, l_um: float, vds_v: float = VDS_EARLY_V) -> float:
    p = params(model)
    per_um = p["early_v_per_um"] + p["early_v_per_um_per_v"] * abs(vds_v)
    return p["early_v"] + per_um * min(l_um, p["early_l_max_um"])


def gds_s(id_a: float, model: str, l_um: float, vds_v: float = VDS_EARLY_V) -> float:
    return id_a / early_voltage_v(model, l_um, vds_v)


def square_law_current_a(kp: float, n: float, w_over_l: float, vov_v: float) -> float:
    """Strong-inversion limit of the EKV current: kp / (2 n) W/L Vov^2."""
    return kp / (2.0 * n) * w_over_l * vov_v * vov_v


def triode_current_a(kp: float, n: float, w_over_l: float, vov_v: float, vds_v: float) -> float:
    """Square-law triode current kp/n W/L (Vov Vds - Vds^2/2), for Vds below Vov."""
    return kp / n * w_over_l * (vov_v * vds_v - vds_v * vds_v / 2.0)


def triode_vds_v(id_a: float, kp: float, n: float, w_over_l: float, vov_v: float) -> float:
    """Smallest Vds at which a device driven to vov_v still passes id_a (triode root); Vov if it cannot."""
    beta = kp / n * w_over_l
    disc = vov_v * vov_v - 2.0 * id_a / beta
    return vov_v if disc <= 0 else vov_v - math.sqrt(disc)


def pelgrom_sigma_v(a_vt_pair_mv_um: float, w_um: float, l_um: float, m: int = 1) -> float:
    """sigma of the Vgs difference of a matched pair, each of m fingers W x L: A / sqrt(m W L)."""
    if not (w_um > 0 and l_um > 0 and m >= 1):
        raise PatapError(f"Pelgrom sigma needs positive w, l, m; got w={w_um} l={l_um} m={m}")
    return a_vt_pair_mv_um * 1e-3 / math.sqrt(m * w_um * l_um)


def pelgrom_area_um2(a_vt_pair_mv_um: float, sigma_v: float) -> float:
    """Gate area of each device of a pair whose Vgs difference has sigma sigma_v: (A / sigma)^2."""
    return (a_vt_pair_mv_um * 1e-3 / sigma_v) ** 2


def cgg_fraction(ic: float) -> float:
    """Gate capacitance of a saturated device over Cox W L: 0.3 in weak inversion to 2/3 in strong."""
    return CGG_FRACTION_WEAK + (CGG_FRACTION_STRONG - CGG_FRACTION_WEAK) * ic / (1.0 + ic)


def gate_capacitance_f(model: str, w_um: float, l_um: float, m: int = 1, ic: float = 1.0) -> float:
    return cgg_fraction(ic) * cox_f_per_um2(model) * m * w_um * l_um + GATE_EDGE_F_PER_UM * m * w_um


def moscap_f(model: str, w_um: float, l_um: float, vov_v: float, m: int = 1) -> float:
    """A MOS capacitor (source, drain and body tied) at a gate overdrive vov_v: near Cox W L when inverted."""
    frac = MOSCAP_FRACTION_NEAR_VTH + (MOSCAP_FRACTION_INVERTED - MOSCAP_FRACTION_NEAR_VTH) * \
        min(max(vov_v, 0.0) / MOSCAP_INVERTED_VOV_V, 1.0)
    return frac * cox_f_per_um2(model) * m * w_um * l_um + GATE_EDGE_F_PER_UM * m * w_um


def snap_um(value: float, grid_um: float = 0.01) -> float:
    """Round a dimension up to the drawing grid, so a size never shrinks below what the equation asked."""
    return round(math.ceil(value / grid_um - 1e-9) * grid_um, 6)
