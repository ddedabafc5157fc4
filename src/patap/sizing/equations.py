"""Hand equations of a binary-weighted DAC and its units: small pure functions, each tested against ngspice
or against a numpy Monte Carlo of the same model."""
import math
from typing import Callable

# A sigma row is judged on the sample sigma of 40 Monte Carlo samples, which scatters +/-11 % (1 sigma) about the
# true sigma; every rival is sized to 0.8 of the row, so that a design at its target passes the row on about
# 97 % of seeds, with the rest of the gap left to the hand model's own error.
DESIGN_SIGMA_FRACTION = 0.8


def sigma_design_target(row_limit: float) -> float:
    """The sigma a hand sizing aims at for a sigma row of the spec table."""
    return DESIGN_SIGMA_FRACTION * row_limit


def sigma_for_worst_case(limit: float, draws: int, confidence: float = 0.99) -> float:
    """Largest sigma of a zero-mean normal figure whose |value| stays within `limit` in every one of `draws`
    independent draws with probability `confidence`: limit / z, z the two-sided normal quantile of
    1 - confidence^(1/draws). (120 draws at 99 %: z = 3.93.)"""
    from scipy.stats import norm
    if not (limit > 0 and draws >= 1 and 0 < confidence < 1):
        raise ValueError(f"worst case of {draws} draws within {limit} at confidence {confidence}: out of range")
    p = 1.0 - confidence ** (1.0 / draws)
    return limit / norm.isf(p / 2.0)


def unit_current(full_scale: float, bits: int) -> float:
    """Full scale is the all-ones code, 2^N - 1 units."""
    return full_scale / (2 ** bits - 1)


def gm_over_id(overdrive: float) -> float:
    """Square-law transconductance efficiency, 2 / Vov."""
    return 2.0 / overdrive


def aspect_ratio(current: float, kp: float, overdrive: float) -> float:
    """Square-law W/L for a current at an overdrive: 2 I / (k' Vov^2)."""
    return 2.0 * current / (kp * overdrive ** 2)


def snap_um(value: float, grid_um: float = 0.01) -> float:
    """Round a dimension up to the drawing grid, so a size never shrinks below what the equation asked."""
    return round(math.ceil(value / grid_um - 1e-9) * grid_um, 6)


def carry_dnl_sigma_lsb(sigma_unit: float, bits: int, carry_bit: int) -> float:
    """Sigma of the DNL at the carry into bit b (code 2^b - 1 -> 2^b) of a unary-per-bit array of 2^N - 1
    independent units, with the end-point LSB: the step is 2^b units against the 2^b - 1 below, and the LSB
    normalisation takes 1/M of every unit (M = 2^N - 1), so var = sigma^2 * (2^(b+1) - 1 - 1/M)."""
    m = 2 ** bits - 1
    return sigma_unit * math.sqrt(2 ** (carry_bit + 1) - 1 - 1 / m)


def sigma_unit_for_carry_dnl(sigma_dnl_lsb: float, bits: int) -> float:
    """Largest unit sigma that keeps the major-carry DNL sigma at sigma_dnl_lsb (inverse of the above)."""
    return sigma_dnl_lsb / carry_dnl_sigma_lsb(1.0, bits, bits - 1)


def inl_sigma_lsb(sigma_unit: float, bits: int, code: int) -> float:
    """Sigma of the end-point INL at `code`: code k holds k units against k/M of all M, var = sigma^2 k(M-k)/M."""
    m = 2 ** bits - 1
    return sigma_unit * math.sqrt(code * (m - code) / m)


def inl_sigma_by_code(sigma_unit: float, bits: int) -> dict[str, float]:
    """INL sigma at the codes either side of each carry and its largest value (mid-scale)."""
    m = 2 ** bits - 1
    codes = sorted({c for b in range(1, bits) for c in ((1 << b) - 1, 1 << b)})
    out = {str(c): inl_sigma_lsb(sigma_unit, bits, c) for c in codes}
    out["max"] = max(inl_sigma_lsb(sigma_unit, bits, c) for c in range(m + 1))
    return out


def full_scale_sigma_rel(sigma_unit: float, n_units: int, reference_units: int = 1) -> float:
    """Relative sigma of full scale: the mean of the n output units against the mean of the reference units."""
    return sigma_unit * math.sqrt(1 / reference_units + 1 / n_units)


def smallest_meeting(sigma_at: Callable[[float], float | None], budget: float, floor: float, ceiling: float,
                     step: float = 0.01) -> float:
    """Smallest size x on a grid of `step` from floor to ceiling with sigma_at(x) <= budget. sigma_at returns
    None where a size may not be used (outside what was measured, or in a model bin with another mismatch), so
    the search steps over such gaps instead of assuming that sigma falls smoothly everywhere."""
    n = int(math.floor((ceiling - floor) / step + 1e-9))
    for k in range(n + 1):
        x = round(floor + k * step, 6)
        sigma = sigma_at(x)
        if sigma is not None and sigma <= budget:
            return x
    raise ValueError(f"no size from {floor} to {ceiling} meets a sigma of {budget:.4g}")
