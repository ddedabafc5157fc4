"""Hand equations of the V-to-I: small pure functions, each checked against ngspice in tests/test_vtoi.py.

The circuit (sizing.py says why each part is there): a one-stage OTA (pfet_01v8 pair, nfet_01v8 mirror load, pfet
tail at vbp) drives the gate of an output nfet whose source is node x, the top of R_vi; the OTA's inverting input
is x. So v(x) follows v(in) and the output nfet's drain sinks iout = v(x) / R_vi.

    loop gain      T = A_ota * f,  A_ota = gm_in / (gds_in + gds_load),  f = gm / (gm + gmb + gds + 1/R_vi)
    dc accuracy    v(x) = v(in) + (V_load - V_gate) / A_ota + v_os: the OTA balances with its output at its
                   load's diode voltage V_load; driving the gate anywhere else costs an input error
    dominant pole  the OTA's output (the output nfet's gate), loaded by a MOS capacitor
"""
from __future__ import annotations

import cmath
import math

from patap.errors import PatapError
from patap.figures.loop import (damping_from_overshoot, phase_margin_from_damping_deg,  # noqa: F401
                                phase_margin_from_overshoot_deg)

TWO_PI = 2.0 * math.pi
F_SEARCH_HZ = (1.0, 1e10)      # unity-gain search range
BISECTION_STEPS = 80


def r_vi_ohm(v_fs: float, full_scale: float) -> float:
    """R_vi that turns the full-scale input voltage into the full-scale current."""
    if not (v_fs > 0 and full_scale > 0):
        raise PatapError(f"v_fs and full scale must be positive, got {v_fs} V and {full_scale} A")
    return v_fs / full_scale


def lsb_v(v_fs: float, bits: int) -> float:
    """Input step of one code: full scale is code 2^N - 1."""
    return v_fs / (2 ** bits - 1)


def follower_gain(gm: float, gmb: float, gds: float, r_ohm: float) -> float:
    """v(x)/v(gate) of the output nfet as a source follower into R_vi (body on vss)."""
    return gm / (gm + gmb + gds + 1.0 / r_ohm)


def ota_gain(gm_in: float, gds_in: float, gds_load: float) -> float:
    """DC gain of the one-stage OTA: its input pair's gm into the output's two drain conductances."""
    return gm_in / (gds_in + gds_load)


def loop_gain(a_ota: float, follower: float) -> float:
    return a_ota * follower


def gain_error(t0: float) -> float:
    """Small-signal relative error of iout R_vi / v(in) from a finite loop gain: -1 / (1 + T)."""
    return -1.0 / (1.0 + t0)


def systematic_error_v(v_load: float, v_gate: float, a_ota: float) -> float:
    """v(x) - v(in) of a one-stage OTA whose output must sit at v_gate while it balances at v_load (the mirror
    load's diode voltage): (v_load - v_gate) / A. Positive at low codes (the gate sits below v_load): a zero-code
    current; negative at full scale: the gain error."""
    return (v_load - v_gate) / a_ota


def offset_sigma_v(sigma_pair_v: float, sigma_load_v: float, gm_load_over_gm_in: float) -> float:
    """Input-referred offset sigma of the OTA: the pair's Vgs mismatch plus the load's, scaled by gm_load/gm_in.
    (The tail, the output nfet and R_vi add none: x is sensed directly.)"""
    return math.hypot(sigma_pair_v, gm_load_over_gm_in * sigma_load_v)


def offset_at_codes(sigma_v: float, n_sigma: float, lsb: float, r_ohm: float, systematic_v: float = 0.0) -> dict:
    """What an offset of +-n_sigma (on top of the systematic one at code 0) does at codes 0 and 1. A net negative
    offset cannot pull x below vss: code 0 stays at zero and the 0 -> 1 step shrinks by the net |v_os|; a positive
    one lifts codes 0 and 1 alike (a zero-code current, no DNL)."""
    v = n_sigma * sigma_v
    short = max(v - systematic_v, 0.0)
    return {
        "n_sigma": n_sigma,
        "systematic_v": systematic_v,
        "code0_current_a_positive": (systematic_v + v) / r_ohm,
        "code0_current_lsb_positive": (systematic_v + v) / lsb,
        "step_0_to_1_lsb_negative": 1.0 - short / lsb,
        "dnl_0_to_1_lsb_negative": -short / lsb,
        "missing_code_at_sigma": (lsb + systematic_v) / sigma_v,
    }


# ---- small-signal loop -----------------------------------------------------------------------------------------
def loop_response(f_hz: float, t0: float, p_out_hz: float, p_mirror_hz: float, z_in_hz: float,
                  z_mirror_hz: float, p_x_hz: float) -> complex:
    """Return ratio T(j 2 pi f) of the V-to-I loop.

    p_out: the OTA's output pole (gds_in + gds_load) / C_out, the dominant one.
    The pair is driven on one side (inn = x) and its tail stays at half the input (the two gates' capacitances
    balance), so half the signal reaches the output directly and half through the mirror (pole p_mirror): a
    doublet with its zero at 2 p_mirror. The pair and the mirror's output device run near their transit frequency
    (gm / Cgg of a few MHz at these currents and lengths): their drain current lags by the charge the drain takes
    from the gate, a right-half-plane zero at gm / (DRAIN_CHARGE_SHARE Cgg) (z_in, z_mirror). p_x: node x,
    (gm + gmb + gds + 1/R) / C_x.
    """
    jf = 1j * f_hz
    mirror = (1.0 - jf / z_mirror_hz) / (1.0 + jf / p_mirror_hz)
    ota = (1.0 + mirror) / 2.0 * (1.0 - jf / z_in_hz)
    return t0 * ota / (1.0 + jf / p_out_hz) / (1.0 + jf / p_x_hz)


def unity_gain_hz(**loop) -> float:
    """Frequency where |T| falls through 1 (bisection in log f); an error if it never does in the range."""
    lo, hi = F_SEARCH_HZ
    if abs(loop_response(lo, **loop)) < 1.0:
        raise PatapError(f"loop gain is below 1 already at {lo} Hz: no unity-gain frequency")
    if abs(loop_response(hi, **loop)) > 1.0:
        raise PatapError(f"loop gain is still above 1 at {hi:g} Hz: the loop model has no crossover")
    for _ in range(BISECTION_STEPS):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if abs(loop_response(mid, **loop)) > 1.0 else (lo, mid)
    return math.sqrt(lo * hi)


def phase_margin_deg(**loop) -> float:
    """180 degrees plus the phase of T at the unity-gain frequency."""
    f_u = unity_gain_hz(**loop)
    return 180.0 + math.degrees(cmath.phase(loop_response(f_u, **loop)))


# the step's overshoot against the phase margin: patap.figures.loop (every loop bench's)


def pole_hz(conductance_s: float, capacitance_f: float) -> float:
    return conductance_s / (TWO_PI * capacitance_f)


# ---- headroom ------------------------------------------------------------------------------------------------
def input_range_v(vdd: float, vsg_in: float, vsd_tail_min: float, vgs_load: float, vsd_in_min: float) -> tuple:
    """Input common-mode range of the pfet pair: the tail must stay saturated at the top, the pair above its
    load's diode voltage at the bottom. Returns (lowest, highest) input voltage; lowest < 0 means 0 V is in."""
    return vgs_load + vsd_in_min - vsg_in, vdd - vsd_tail_min - vsg_in


def output_ceiling_v(vin: float, vsg_in: float, vsd_in_min: float) -> float:
    """Highest gate voltage the OTA can give the output nfet: its output pfet stays above vsd_in_min below the
    tail, which sits vsg_in above the input."""
    return vin + vsg_in - vsd_in_min


def output_compliance_v(v_fs: float, vds_min: float) -> float:
    """Lowest v(iout) at full scale: x sits at v_fs and the output nfet, driven as hard as the OTA can (into
    triode), needs vds_min. Above it the loop holds iout to 1/T of its value (the OTA gives up only gate drive)."""
    return v_fs + vds_min


# ---- area ----------------------------------------------------------------------------------------------------
def mos_footprint_um2(w_um: float, l_um: float, m: int, sd_stripe_um: float, end_um: float) -> float:
    """A row of m fingers: m gates and m + 1 source/drain stripes long, the finger width plus both gate ends."""
    return (m * l_um + (m + 1) * sd_stripe_um) * (w_um + 2.0 * end_um)


def resistor_footprint_um2(l_um: float, count: int, head_um: float, pitch_um: float) -> float:
    return count * (l_um + 2.0 * head_um) * pitch_um
