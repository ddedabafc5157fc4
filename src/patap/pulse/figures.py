"""Figures of a pulse: envelope and its FWHM, correlation to the Gaussian target, average PSD at a PRF, peak to
peak, and the Vpp -> dBm conversion and efficiency formula (2) of the paper, "High Voltage High Efficiency UWB
Pulse Generator for Precision Localization Wireless Sensor Network" (Section II.B, Pulse Former). Pure
numpy/scipy.
"""
import math

import numpy as np
from scipy.signal import correlate, hilbert

from ..errors import PatapError

FCC_AVERAGE_LIMIT_DBM_PER_MHZ = -41.3   # FCC 02-48 average EIRP limit, 3.1-10.6 GHz, in any 1 MHz
PSD_BAND_HZ = 1e6                       # the FCC average limit is stated per MHz
# FCC 02-48 indoor average mask: (upper band edge in Hz, limit in dBm/MHz below it), to print the whole-mask
# margin beside the row's flat -41.3 (below 0.96 GHz the general Part 15 limit, about the same -41.3).
FCC_INDOOR_MASK = ((0.96e9, -41.3), (1.61e9, -75.3), (1.99e9, -53.3), (3.1e9, -51.3), (10.6e9, -41.3),
                   (math.inf, -51.3))

# The paper's numbers: its Section III (Simulations and Results): the output pulse into 50 ohm, its peak power and
# the PRF, the 0.9 mW total and the claimed 19.9 %; its Table II (total DC power consumption): the two supplies.
PAPER_VPP_V = 12.2
PAPER_LOAD_OHM = 50.0
PAPER_PEAK_POWER_DBM = 25.7
PAPER_FWHM_S = 0.85e-9
PAPER_PRF_HZ = 0.5e6
PAPER_SUPPLIES_V_A = ((3.0, 95e-6), (10.0, 65e-6))   # impulse generator, pulse former (Table II)
PAPER_TOTAL_POWER_W = 0.9e-3                         # Section III's rounded total
PAPER_EFFICIENCY_CLAIMED = 0.199


def envelope(v) -> np.ndarray:
    """|analytic signal| of a real waveform sampled on a uniform grid that holds the whole pulse."""
    return np.abs(hilbert(np.asarray(v, dtype=float)))


def fwhm_s(t_s, y) -> float:
    """Full width at half maximum of a non-negative curve: from the first rise through half the peak to the last
    fall through it (linear interpolation between samples). Ripple inside the pulse never shortens it."""
    t = np.asarray(t_s, dtype=float)
    y = np.asarray(y, dtype=float)
    half = 0.5 * y.max()
    above = np.flatnonzero(y >= half)
    first, last = above[0], above[-1]
    if first == 0 or last == y.size - 1:
        raise PatapError("the curve does not fall below half its peak at the grid ends: widen the time grid")
    t_rise = np.interp(half, [y[first - 1], y[first]], [t[first - 1], t[first]])
    t_fall = np.interp(half, [y[last + 1], y[last]], [t[last + 1], t[last]])
    return float(t_fall - t_rise)


def gaussian_target(t_s, centre_s: float, envelope_fwhm_s: float, carrier_hz: float) -> np.ndarray:
    """The Gaussian target: a Gaussian envelope of the given FWHM on a sine carrier, zero phase at the centre,
    exp(-4 ln2 (t - t0)^2 / FWHM^2) * sin(2 pi fc (t - t0)).

    Why sine: a symmetric set of tap weights gives an odd pulse about the centre of its impulse train (the centre
    falls between a tap's inverted impulse and the next tap's first one), so sine is the carrier phase a
    Gaussian-weighted former aims at; the correlation below also slides in time, so the phase is a convention."""
    t = np.asarray(t_s, dtype=float) - centre_s
    return np.exp(-4.0 * math.log(2.0) * (t / envelope_fwhm_s) ** 2) * np.sin(2.0 * math.pi * carrier_hz * t)


def peak_normalised_correlation(v, target) -> float:
    """max over lag of sum v(t) g(t - lag) / (|v| |g|), both on the same uniform grid: 1 for the same shape at
    any delay and amplitude, sign-sensitive (an inverted pulse matches only at a half-period shift)."""
    v = np.asarray(v, dtype=float)
    g = np.asarray(target, dtype=float)
    norm = np.linalg.norm(v) * np.linalg.norm(g)
    if norm == 0:
        raise PatapError("cannot correlate an all-zero waveform")
    return float(correlate(v, g, mode="full", method="fft").max() / norm)


def spectrum_from_waveform_v_per_hz(t_s, v, n_fft: int | None = None):
    """(f, V(f)) by FFT: V(f) = dt * sum v(t_k) exp(-j 2 pi f t_k), with the grid's start time put back."""
    t = np.asarray(t_s, dtype=float)
    step = float(t[1] - t[0])
    n = n_fft or 1 << int(math.ceil(math.log2(max(t.size, 1 << 16))))
    f = np.fft.rfftfreq(n, step)
    spectrum = step * np.fft.rfft(np.asarray(v, dtype=float), n) * np.exp(-2j * math.pi * f * t[0])
    return f, spectrum


def one_sided_esd_j_per_hz(spectrum_v_per_hz, r_ohm: float) -> np.ndarray:
    """Energy per Hz of positive frequency delivered into r_ohm: 2 |V(f)|^2 / R."""
    return 2.0 * np.abs(np.asarray(spectrum_v_per_hz)) ** 2 / r_ohm


def average_psd_dbm_per_mhz(esd_j_per_hz, prf_hz: float) -> np.ndarray:
    """Average power in 1 MHz of a pulse repeated at prf_hz: its lines, prf apart, each carry 2|V|^2 prf^2 / R,
    so the average PSD is ESD * prf (W/Hz), times 1 MHz, in dBm. Holds for a random-polarity or dithered train
    too (same average), and needs prf << 1 MHz-wide features of the spectrum (a sub-ns pulse has none)."""
    power_w = np.asarray(esd_j_per_hz, dtype=float) * prf_hz * PSD_BAND_HZ
    with np.errstate(divide="ignore"):
        return 10.0 * np.log10(power_w / 1e-3)


def fcc_indoor_limit_dbm_per_mhz(f_hz) -> np.ndarray:
    """The FCC indoor average mask at each frequency (information only: the stretch row is -41.3 flat)."""
    f = np.asarray(f_hz, dtype=float)
    edges = np.array([edge for edge, _ in FCC_INDOOR_MASK])
    limits = np.array([limit for _, limit in FCC_INDOOR_MASK])
    return limits[np.searchsorted(edges, f, side="right").clip(max=edges.size - 1)]


def peak_to_peak_v(v) -> float:
    v = np.asarray(v, dtype=float)
    return float(v.max() - v.min())


def vpp_to_dbm(vpp_v: float, r_ohm: float) -> float:
    """The paper's peak output power: the sine power of the peak amplitude, (Vpp/2)^2 / (2R), in dBm.
    12.2 Vpp into 50 ohm -> 372 mW -> 25.7 dBm; the other readings give 28.7 dBm ((Vpp/2)^2/R) or 34.7 dBm
    (Vpp^2/R), so this is the convention the paper used."""
    if not (vpp_v > 0 and r_ohm > 0):
        raise PatapError(f"Vpp and R must be positive, got {vpp_v!r} V, {r_ohm!r} ohm")
    return 10.0 * math.log10((0.5 * vpp_v) ** 2 / (2.0 * r_ohm) / 1e-3)


def efficiency_formula_2(v_peak_v: float, r_ohm: float, t_eff_s: float, prf_hz: float, dc_power_w: float) -> float:
    """The paper's formula (2) (Section II.B): eta = (V_peak^2 / 2R) * t_eff * PRF / P_DC. Reported only, never
    gated."""
    if not dc_power_w > 0:
        raise PatapError(f"DC power must be positive, got {dc_power_w!r} W")
    return (v_peak_v ** 2 / (2.0 * r_ohm)) * t_eff_s * prf_hz / dc_power_w


def paper_efficiency_report() -> dict:
    """Formula (2) with the paper's own numbers (Section III, Table II), beside its claimed 19.9 %, and what t_eff
    19.9 % would need."""
    v_peak = 0.5 * PAPER_VPP_V
    table_ii_w = sum(v * i for v, i in PAPER_SUPPLIES_V_A)
    peak_power_w = v_peak ** 2 / (2.0 * PAPER_LOAD_OHM)
    report = {
        "v_peak_v": v_peak,
        "peak_power_dbm": vpp_to_dbm(PAPER_VPP_V, PAPER_LOAD_OHM),
        "dc_power_table_ii_w": table_ii_w,
        "dc_power_text_w": PAPER_TOTAL_POWER_W,
        "claimed": PAPER_EFFICIENCY_CLAIMED,
    }
    for key, p_dc in (("table_ii", table_ii_w), ("text", PAPER_TOTAL_POWER_W)):
        report[f"efficiency_{key}"] = efficiency_formula_2(v_peak, PAPER_LOAD_OHM, PAPER_FWHM_S, PAPER_PRF_HZ, p_dc)
        report[f"t_eff_for_claim_{key}_s"] = PAPER_EFFICIENCY_CLAIMED * p_dc / (peak_power_w * PAPER_PRF_HZ)
    # Reading V_peak as the whole 12.2 V swing instead gives 4x: no reading lands on 19.9 %.
    report["efficiency_table_ii_vpeak_is_vpp"] = efficiency_formula_2(
        PAPER_VPP_V, PAPER_LOAD_OHM, PAPER_FWHM_S, PAPER_PRF_HZ, table_ii_w)
    return report
