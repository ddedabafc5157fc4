"""Hand equations of a binary current-steering DAC: small pure functions, each tested against ngspice."""
import math


def unit_current(full_scale: float, bits: int) -> float:
    """Full scale is the all-ones code, 2^N - 1 units."""
    return full_scale / (2 ** bits - 1)


def major_carry_dnl_units(bits: int) -> int:
    """Units whose errors add in the worst DNL step, at the major carry 2^(N-1)-1 -> 2^(N-1): all 2^N - 1 of them."""
    return 2 ** bits - 1


def sigma_dnl_lsb(sigma_unit: float, bits: int) -> float:
    """Predicted sigma of the major-carry DNL in LSB, from the relative sigma of one unit current."""
    return sigma_unit * math.sqrt(major_carry_dnl_units(bits))


def sigma_unit_budget(dnl_limit_lsb: float, bits: int, n_sigma: float) -> float:
    """Largest relative unit-current sigma that keeps n_sigma * sigma(DNL) within the DNL limit."""
    return dnl_limit_lsb / (n_sigma * math.sqrt(major_carry_dnl_units(bits)))


def gm_over_id(overdrive: float) -> float:
    """Square-law transconductance efficiency, 2 / Vov."""
    return 2.0 / overdrive


def sigma_vth(a_vt_pair_mv_um: float, w_um: float, l_um: float) -> float:
    """Single-device Vth sigma in volts: A_VT (pair) / sqrt(2 W L)."""
    return a_vt_pair_mv_um * 1e-3 / math.sqrt(2.0 * w_um * l_um)


def pelgrom_area_um2(a_vt_pair_mv_um: float, sigma_unit: float, overdrive: float) -> float:
    """Gate area W*L that gives a relative current sigma of sigma_unit: (gm/Id * A_VT / sigma)^2 / 2."""
    return (gm_over_id(overdrive) * a_vt_pair_mv_um * 1e-3 / sigma_unit) ** 2 / 2.0


def aspect_ratio(current: float, kp: float, overdrive: float) -> float:
    """Square-law W/L for a current at an overdrive: 2 I / (k' Vov^2)."""
    return 2.0 * current / (kp * overdrive ** 2)


def snap_um(value: float, grid_um: float = 0.01) -> float:
    """Round a dimension up to the drawing grid, so a size never shrinks below what the equation asked."""
    return round(math.ceil(value / grid_um - 1e-9) * grid_um, 6)
