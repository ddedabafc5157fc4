"""numpy model of the voltage-mode R-2R DAC: nodal analysis of the ladder, then the V-to-I.

Ladder (N bits): nodes n0 (LSB end) .. n<N-1> (MSB end, the output into the V-to-I's vin, which draws no current).
Between n<i> and n<i+1> one unit R (r_series[i]); from each n<i> a 2R leg to the leg's switch node, which bit i's
switches tie to the reference rail (d<i> = 1, through ron_ref[i]) or to vss (through ron_gnd[i]); from n0 the 2R
termination (r_term, through the always-on dummy switch ron_term) to vss. A leg is r_leg[i] (shape (N,): one
resistor, as the drawn ladder has it) or the sum of r_leg[i, :] (shape (N, k): k units in series); r_term is the
sum of its entries either way.
The rail is the buffer's output: an ideal v_ref behind the buffer's output resistance r_rail, so the code-dependent
current the ladder draws moves it. v_ref itself is the reference current copy times R_ref plus the buffer offset.

Output current: iout = (v(n<N-1>) + v_os) / r_vi, the V-to-I's transfer (v_os its input offset); with
clip_at_zero, no less than 0 (the V-to-I cannot source current: a negative offset cuts off code 0). The clip is off
by default, so that first-order propagation sees a smooth model.
Every value is an input, so the same function takes nominal, corner, Monte Carlo or extracted values.
"""
from __future__ import annotations

import numpy as np

from ...errors import PatapError

# A rail buffer with no output resistance still needs a finite conductance in the nodal matrix.
R_RAIL_MIN_OHM = 1e-6


def code_bits(bits: int) -> np.ndarray:
    """(2^N, N) array of 0/1: row k holds the bits of code k."""
    codes = np.arange(1 << bits)
    return (codes[:, None] >> np.arange(bits)[None, :]) & 1


def node_voltages(p: dict) -> np.ndarray:
    """Voltages of ladder nodes n0..n<N-1> and of the rail (last column) at every code (V), shape (2^N, N+1).

    p: r_leg (N,) or (N, k), r_series (N-1,), r_term (any length, summed), ron_ref (N,), ron_gnd (N,), ron_term,
    v_ref, r_rail (ohm, V).
    """
    bits = len(leg_resistances(p))
    r_series = np.asarray(p["r_series"], dtype=float)
    if r_series.shape != (bits - 1,):
        raise PatapError(f"r2r model: r_series must hold {bits - 1} units for {bits} bits, got {r_series.shape}")
    g_on_ref, g_on_gnd = _leg_conductances(p)
    g_term = 1.0 / (float(np.sum(p["r_term"])) + float(p["ron_term"]))
    g_rail = 1.0 / max(float(p["r_rail"]), R_RAIL_MIN_OHM)
    codes = g_on_ref.shape[0]
    rail = bits
    g = np.zeros((codes, bits + 1, bits + 1))
    for i in range(bits):
        g[:, i, i] += g_on_ref[:, i] + g_on_gnd[:, i]
        g[:, i, rail] -= g_on_ref[:, i]
        g[:, rail, i] -= g_on_ref[:, i]
        g[:, rail, rail] += g_on_ref[:, i]
    for i in range(bits - 1):
        gs = 1.0 / r_series[i]
        g[:, i, i] += gs
        g[:, i + 1, i + 1] += gs
        g[:, i, i + 1] -= gs
        g[:, i + 1, i] -= gs
    g[:, 0, 0] += g_term
    g[:, rail, rail] += g_rail
    rhs = np.zeros((codes, bits + 1, 1))
    rhs[:, rail, 0] = g_rail * float(p["v_ref"])
    return np.linalg.solve(g, rhs)[..., 0]


def leg_resistances(p: dict) -> np.ndarray:
    """(N,) resistance of each 2R leg: r_leg itself (one resistor a leg) or its rows summed (units in series)."""
    r_leg = np.asarray(p["r_leg"], dtype=float)
    if r_leg.ndim == 1 and r_leg.shape[0] >= 1:
        return r_leg
    if r_leg.ndim == 2 and r_leg.shape[0] >= 1 and r_leg.shape[1] >= 1:
        return r_leg.sum(axis=1)
    raise PatapError(f"r2r model: r_leg must be (bits,) legs or (bits, k) units in series, got shape {r_leg.shape}")


def _leg_conductances(p: dict) -> tuple[np.ndarray, np.ndarray]:
    """(codes, N) conductance of each leg to the rail (bit 1) and to vss (bit 0); zero on the side that is off."""
    leg = leg_resistances(p)
    bits = leg.shape[0]
    ron_ref = np.broadcast_to(np.asarray(p["ron_ref"], dtype=float), (bits,))
    ron_gnd = np.broadcast_to(np.asarray(p["ron_gnd"], dtype=float), (bits,))
    d = code_bits(bits).astype(float)
    return d / (leg + ron_ref), (1.0 - d) / (leg + ron_gnd)


def ladder_voltages(p: dict) -> np.ndarray:
    """Output-node (MSB end) voltage at every code (V)."""
    bits = len(leg_resistances(p))
    return node_voltages(p)[:, bits - 1]


def rail_currents(p: dict) -> np.ndarray:
    """Current the ladder draws from the rail at every code (A): what the buffer's follower must source."""
    v = node_voltages(p)
    bits = v.shape[1] - 1
    g_on_ref, _ = _leg_conductances(p)
    return np.sum(g_on_ref * (v[:, bits:] - v[:, :bits]), axis=1)


def v_ref(p: dict) -> float:
    """Rail voltage the buffer makes: the reference current copy through R_ref, plus the buffer's offset."""
    return float(p["i_copy"]) * float(np.sum(p["r_ref"])) + float(p.get("v_os_buf", 0.0))


def currents(p: dict) -> np.ndarray:
    """Code -> output current (A). p holds the ladder values (see ladder_voltages) and either v_ref directly or
    i_copy, r_ref (units in series) and v_os_buf; then r_vi and v_os of the V-to-I."""
    if "v_ref" not in p:
        p = dict(p, v_ref=v_ref(p))
    return vtoi_transfer(ladder_voltages(p), p)


def vtoi_transfer(vin: np.ndarray, p: dict) -> np.ndarray:
    """The V-to-I: (vin + v_os) / r_vi, clipped at 0 when p["clip_at_zero"]."""
    i = (np.asarray(vin, dtype=float) + float(p.get("v_os", 0.0))) / float(p["r_vi"])
    return np.maximum(i, 0.0) if p.get("clip_at_zero", False) else i


def fit_vtoi(vin: np.ndarray, iout: np.ndarray) -> tuple[float, float]:
    """(r_vi, v_os) of a measured V-to-I: least squares of iout against vin over the codes above 0 (code 0 may be
    cut off by a negative offset)."""
    slope, intercept = np.polyfit(np.asarray(vin, dtype=float)[1:], np.asarray(iout, dtype=float)[1:], 1)
    return 1.0 / slope, intercept / slope
