"""Hand equations of the res_high_po_0p35 poly resistor: R(L), L for an R, mismatch vs L, temperature, corner.

Numbers are the ones measured with the kit's models in ngspice 45 (shared/FLOW-NOTES.md and patap's own check in
tests/test_r2r.py): R = 963 ohm + 995 ohm/um * L at tt/27 C (the 963 ohm are the two contact heads); the body
width is fixed at 0.35 um. The mismatch comes from patap's own Monte Carlo of the resistor (patap.characterise,
measured.json: sigma_R = sqrt(alpha^2 L + beta^2), the body's area term and the heads' fixed term); the FLOW-NOTES
pair figures below stay as the independent check of it (tests/test_r2r.py).
"""
import math

from .. import kit
from ..errors import PatapError

HEAD_OHM = kit.RES_HIGH_PO_HEAD_OHM          # both heads together, tt/27 C
OHM_PER_UM = kit.RES_HIGH_PO_OHM_PER_UM      # body, tt/27 C
T_NOMINAL_C = 27.0
# Temperature: only the body moves (the kit's res model gives the body tc1 0.514e-3/K, tc2 0.122e-5/K^2 about
# tnom 30 C and the heads none), so a short resistor drifts less than a long one. At L = 20 um this gives
# -2.7 % at -40 C and +5.9 % at 125 C (ngspice: -2.75 %, +5.93 %); FLOW-NOTES' "about +474 ppm/K" averages it.
BODY_TC1_PER_K = 0.514e-3
BODY_TC2_PER_K2 = 0.122e-5
BODY_TNOM_C = 30.0
# Process: the res models move with poly CD only; tt/ss/ff sections measured at L = 20 um, 27 C.
PROCESS_FACTOR = {"tt": 1.0, "ss": 0.968, "ff": 1.034}
# Pair mismatch (sigma of the difference of two equal resistors, relative), tt_mm, FLOW-NOTES.
PAIR_SIGMA_REL_MEASURED = {5.0: 0.026, 10.0: 0.018, 20.0: 0.012}
L_MIN_UM = 1.0          # shorter than this the heads are most of the resistor: patap never sizes below it
LENGTH_GRID_UM = 0.01
# Footprint in a row of units (FLOW-NOTES' drawn values): heads of 2.16 um beyond the body at each end, rpm 0.2 um
# beyond the poly, and a pitch of 1.0 um (0.35 body, 0.65 space for the heads' li/met1 straps); to be calibrated
# on the drawn rows.
ROW_PITCH_UM = 1.0
HEAD_LENGTH_UM = 2.16
RPM_EXTENSION_UM = 0.2


def r_ohm(l_um: float, temp_c: float = T_NOMINAL_C, process: str = "tt") -> float:
    """Resistance of one res_high_po_0p35 of body length l_um."""
    if not l_um > 0:
        raise PatapError(f"res_high_po_0p35: length must be positive, got {l_um} um")
    return (HEAD_OHM + OHM_PER_UM * l_um * body_temperature_factor(temp_c)) * process_factor(process)


def body_temperature_factor(temp_c: float) -> float:
    """R_body(T) / R_body(27 C)."""
    def f(t: float) -> float:
        d = t - BODY_TNOM_C
        return 1.0 + BODY_TC1_PER_K * d + BODY_TC2_PER_K2 * d * d
    return f(temp_c) / f(T_NOMINAL_C)


def temperature_factor(l_um: float, temp_c: float) -> float:
    """R(L, T) / R(L, 27 C): the body's drift diluted by the heads."""
    return r_ohm(l_um, temp_c) / r_ohm(l_um)


def process_factor(process: str) -> float:
    if process not in PROCESS_FACTOR:
        raise PatapError(f"res_high_po_0p35: process {process!r} unknown; use one of {', '.join(PROCESS_FACTOR)}")
    return PROCESS_FACTOR[process]


def l_um_for(r_target_ohm: float) -> float:
    """Body length (um, on the 0.01 um grid, rounded to the nearest) that gives r_target_ohm at tt/27 C."""
    l_exact = (r_target_ohm - HEAD_OHM) / OHM_PER_UM
    if l_exact < L_MIN_UM:
        raise PatapError(f"res_high_po_0p35: {r_target_ohm:.0f} ohm needs L = {l_exact:.2f} um, below the "
                         f"{L_MIN_UM} um patap allows; ask for at least {r_ohm(L_MIN_UM):.0f} ohm")
    return round(round(l_exact / LENGTH_GRID_UM) * LENGTH_GRID_UM, 6)


def _fit_pair_mismatch() -> tuple[float, float]:
    """Least-squares fit of sigma_pair(R)^2 = h^2 + a^2 L (ohm^2): a head term h and a body term a sqrt(L).

    The body of a long resistor averages over its area (sigma_abs grows as sqrt(L), sigma_rel falls as 1/sqrt(L));
    the heads add a fixed absolute sigma that dominates short resistors."""
    rows = [(1.0, l) for l in PAIR_SIGMA_REL_MEASURED]
    y = [(s * (HEAD_OHM + OHM_PER_UM * l)) ** 2 for l, s in PAIR_SIGMA_REL_MEASURED.items()]
    s11 = sum(a * a for a, _ in rows)
    s12 = sum(a * b for a, b in rows)
    s22 = sum(b * b for _, b in rows)
    t1 = sum(a * v for (a, _), v in zip(rows, y))
    t2 = sum(b * v for (_, b), v in zip(rows, y))
    det = s11 * s22 - s12 * s12
    h2 = (s22 * t1 - s12 * t2) / det
    a2 = (s11 * t2 - s12 * t1) / det
    return h2, a2


HEAD_SIGMA2_PAIR_OHM2, BODY_SIGMA2_PAIR_OHM2_PER_UM = _fit_pair_mismatch()


def sigma_rel_pair_fit(l_um: float) -> float:
    """Relative sigma of the difference of two equal resistors, from the FLOW-NOTES fit."""
    return math.sqrt(HEAD_SIGMA2_PAIR_OHM2 + BODY_SIGMA2_PAIR_OHM2_PER_UM * l_um) / (HEAD_OHM + OHM_PER_UM * l_um)


def sigma_rel(l_um: float) -> float:
    """Relative sigma of ONE resistor of length l_um at the worst measured PVT point (patap.characterise)."""
    from .. import characterise
    if not l_um > 0:
        raise PatapError(f"res_high_po_0p35: length must be positive, got {l_um} um")
    return float(characterise.res_sigma_rel(l_um))


def measured_length_range_um() -> tuple[float, float]:
    """The lengths the resistor's mismatch was measured at: sizing searches no further."""
    from .. import characterise
    lengths = [p["l_um"] for p in characterise.measured()["res_high_po_0p35"]["points"]]
    return min(lengths), max(lengths)


def source() -> str:
    """Where sigma_rel's numbers come from, for the sizing report."""
    return "patap.characterise measured.json: Monte Carlo of res_high_po_0p35, worst PVT point"


def l_um_for_sigma(sigma_rel_target: float) -> float:
    """Shortest length (0.01 um grid) whose single-resistor relative sigma is at most sigma_rel_target."""
    lo, hi = measured_length_range_um()
    if sigma_rel(hi) > sigma_rel_target:
        raise PatapError(f"res_high_po_0p35: sigma {sigma_rel_target:.3%} needs L > {hi} um, longer than patap has "
                         f"measured the resistor's mismatch at; relax the target or extend patap.characterise")
    if sigma_rel(lo) <= sigma_rel_target:
        return lo
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        lo, hi = (mid, hi) if sigma_rel(mid) > sigma_rel_target else (lo, mid)
    return round(math.ceil(hi / LENGTH_GRID_UM - 1e-9) * LENGTH_GRID_UM, 6)


def row_area_um2(n_units: int, l_um: float) -> float:
    """Area of a row of n_units resistors of body length l_um side by side, heads and rpm included (no ring)."""
    return n_units * ROW_PITCH_UM * (l_um + 2 * HEAD_LENGTH_UM + 2 * RPM_EXTENSION_UM)
