"""Models fitted to the characterisation's points: pure numpy/scipy, no ngspice.

Every fit reports its residuals (measured / model - 1) beside the coefficients, so that a reader sees whether
the model holds within the sampling error of the points it was fitted to.
"""
from __future__ import annotations

import math

import numpy as np
from scipy.optimize import nnls

from ..errors import PatapError

# A model "holds" when no point sits further than this from it (the specification's ~10 %); with 400 copies the sampling
# error of one sigma is 3.5 %, so 10 % is about 3 standard errors.
HOLDS_MAX_RESIDUAL = 0.10


def _residual_summary(measured, model) -> dict:
    r = np.asarray(measured, float) / np.asarray(model, float) - 1.0
    return {"residuals": [float(x) for x in r], "max_abs_residual": float(np.max(np.abs(r))),
            "rms_residual": float(np.sqrt(np.mean(r ** 2)))}


# ---- cs unit ----------------------------------------------------------------------------------------------------
def pelgrom_single(w_um, l_um, sigma_rel) -> dict:
    """sigma_I/I = A_I / sqrt(W L), A_I in %*um, least squares on the relative residuals (every point has the
    same relative sampling error)."""
    x = 1.0 / np.sqrt(np.asarray(w_um, float) * np.asarray(l_um, float))
    s = np.asarray(sigma_rel, float)
    a = float(np.sum(x / s) / np.sum((x / s) ** 2))
    out = {"model": "sigma_I/I = A_I / sqrt(W * L_total)", "a_i_pct_um": 100 * a}
    out |= _residual_summary(s, a * x)
    out["holds"] = out["max_abs_residual"] <= HOLDS_MAX_RESIDUAL
    return out


def pelgrom_edges(w_um, l_um, sigma_rel) -> dict:
    """sigma^2 = a^2/(W L) + b^2/(W^2 L) + c^2/(W L^2): Pelgrom's area term with a narrow-width and a
    short-length term, i.e. A_I^2 = a^2 + b^2/W + c^2/L. Non-negative least squares on relative residuals."""
    w = np.asarray(w_um, float)
    length = np.asarray(l_um, float)
    s = np.asarray(sigma_rel, float)
    if w.size < 4:
        raise PatapError(f"the three-term mismatch fit needs at least 4 geometries, got {w.size}")
    basis = np.stack([1 / (w * length), 1 / (w ** 2 * length), 1 / (w * length ** 2)], axis=1)
    coef, _ = nnls(basis / (s ** 2)[:, None], np.ones_like(s))
    model = np.sqrt(basis @ coef)
    out = {"model": "sigma_I/I = sqrt(a^2/(W L) + b^2/(W^2 L) + c^2/(W L^2)), W and L = L_total in um",
           "a_pct_um": 100 * math.sqrt(coef[0]), "b_pct_um1p5": 100 * math.sqrt(coef[1]),
           "c_pct_um1p5": 100 * math.sqrt(coef[2])}
    out |= _residual_summary(s, model)
    out["holds"] = out["max_abs_residual"] <= HOLDS_MAX_RESIDUAL
    return out


def pelgrom_edges_sigma_rel(fit: dict, w_um: float, l_um: float) -> float:
    a, b, c = (fit[k] / 100 for k in ("a_pct_um", "b_pct_um1p5", "c_pct_um1p5"))
    return math.sqrt(a * a / (w_um * l_um) + b * b / (w_um ** 2 * l_um) + c * c / (w_um * l_um ** 2))


def two_term_cs_cas(w_um, l_cs_um, l_cas_um, sigma_rel) -> dict:
    """sigma^2 = a^2/(W L_cs) + b^2/(W L_cas), or why it cannot be fitted: with L_cas a fixed fraction of L_total
    both terms are the same function of the geometry, and only a^2/f_cs + b^2/f_cas is defined."""
    w = np.asarray(w_um, float)
    basis = np.stack([1 / (w * np.asarray(l_cs_um, float)), 1 / (w * np.asarray(l_cas_um, float))], axis=1)
    s = np.asarray(sigma_rel, float)
    scaled = basis / (s ** 2)[:, None]
    singular = np.linalg.svd(scaled, compute_uv=False)
    condition = float(singular[0] / singular[-1]) if singular[-1] > 0 else math.inf
    if condition > 1e6:
        fractions = np.asarray(l_cas_um, float) / (np.asarray(l_cs_um, float) + np.asarray(l_cas_um, float))
        return {"model": "sigma^2 = a^2/(W L_cs) + b^2/(W L_cas)", "identifiable": False,
                "condition_number": condition,
                "why": f"L_cas/L_total is {float(np.min(fractions)):.3g}..{float(np.max(fractions)):.3g} for "
                       f"every geometry, so both terms scale as 1/(W L_total): the two-term model is the "
                       f"one-constant model, and a and b cannot be separated"}
    coef, _ = nnls(scaled, np.ones_like(s))
    out = {"model": "sigma^2 = a^2/(W L_cs) + b^2/(W L_cas)", "identifiable": True, "condition_number": condition,
           "a_pct_um": 100 * math.sqrt(coef[0]), "b_pct_um": 100 * math.sqrt(coef[1])}
    out |= _residual_summary(s, np.sqrt(basis @ coef))
    out["holds"] = out["max_abs_residual"] <= HOLDS_MAX_RESIDUAL
    return out


# ---- resistor ---------------------------------------------------------------------------------------------------
def resistance_line(l_um, r_ohm) -> dict:
    """R = R_head + r_per_um * L by least squares on relative residuals."""
    length = np.asarray(l_um, float)
    r = np.asarray(r_ohm, float)
    basis = np.stack([np.ones_like(length), length], axis=1) / r[:, None]
    (head, per_um), *_ = np.linalg.lstsq(basis, np.ones_like(r), rcond=None)
    out = {"model": "R = r_head_ohm + r_per_um_ohm * L", "r_head_ohm": float(head), "r_per_um_ohm": float(per_um)}
    return out | _residual_summary(r, head + per_um * length)


def temperature_quadratic(temp_c, value, t0_c: float = 27.0) -> dict:
    """value(T) = value(t0) (1 + tc1 (T - t0) + tc2 (T - t0)^2), fitted by least squares."""
    t = np.asarray(temp_c, float) - t0_c
    v = np.asarray(value, float)
    if t.size < 3:
        raise PatapError(f"a quadratic temperature fit needs 3 temperatures or more, got {t.size}")
    c2, c1, c0 = np.polyfit(t, v, 2)
    out = {"model": f"x(T) = x{t0_c:g} * (1 + tc1 (T - {t0_c:g}) + tc2 (T - {t0_c:g})^2)", "t0_c": t0_c,
           "x_t0": float(c0), "tc1_per_k": float(c1 / c0), "tc2_per_k2": float(c2 / c0)}
    return out | _residual_summary(v, np.polyval([c2, c1, c0], t))


def temperature_quadratic_value(fit: dict, temp_c: float) -> float:
    dt = temp_c - fit["t0_c"]
    return fit["x_t0"] * (1 + fit["tc1_per_k"] * dt + fit["tc2_per_k2"] * dt * dt)


def res_sigma_area(l_um, sigma_rel) -> dict:
    """sigma_R/R = A_R / sqrt(L) (W fixed at 0.35 um), A_R in %*sqrt(um)."""
    x = 1 / np.sqrt(np.asarray(l_um, float))
    s = np.asarray(sigma_rel, float)
    a = float(np.sum(x / s) / np.sum((x / s) ** 2))
    out = {"model": "sigma_R/R = A_R / sqrt(L)", "a_r_pct_sqrt_um": 100 * a}
    out |= _residual_summary(s, a * x)
    out["holds"] = out["max_abs_residual"] <= HOLDS_MAX_RESIDUAL
    return out


def res_sigma_head(l_um, r_sigma_ohm, r_mean_ohm) -> dict:
    """sigma_R^2 = alpha^2 L + beta^2 (body mismatch grows as sqrt(L) in ohm, the two heads' is fixed), so that
    sigma_R/R = sqrt(alpha^2 L + beta^2) / R(L). Fitted on relative residuals of sigma_R."""
    length = np.asarray(l_um, float)
    sig = np.asarray(r_sigma_ohm, float)
    basis = np.stack([length, np.ones_like(length)], axis=1) / (sig ** 2)[:, None]
    (alpha2, beta2), _ = nnls(basis, np.ones_like(sig))
    model = np.sqrt(alpha2 * length + beta2)
    out = {"model": "sigma_R = sqrt(alpha^2 L + beta^2) ohm; sigma_R/R = sigma_R / R(L)",
           "alpha_ohm_per_sqrt_um": float(math.sqrt(alpha2)), "beta_ohm": float(math.sqrt(beta2))}
    out |= _residual_summary(sig, model)
    out["holds"] = out["max_abs_residual"] <= HOLDS_MAX_RESIDUAL
    out["sigma_rel_at_l"] = {f"{x:g}": float(m / r) for x, m, r in zip(length, model, np.asarray(r_mean_ohm, float))}
    return out
