"""Tap weights: the Gaussian solve, 5-bit quantisation, and the coupling-capacitor relation (1) of the paper, "High
Voltage High Efficiency UWB Pulse Generator for Precision Localization Wireless Sensor Network" (Section II.B,
Pulse Former).

A weight is a tap's peak current as a fraction of the largest tap's (0..1). The weight DAC sets it: code k of a
5-bit DAC gives k/31 of full scale, so the quantised weights are codes / 31 with the largest tap at code 31.

What the Gaussian solve fits, and why: non-negative least squares of the synthesised differential waveform
(impulse shape, half-tap inverted copy and output pole included) against the Gaussian target of
figures.gaussian_target, with the target's centre slid over half a carrier period to find the best fit. The
waveform is linear in the weights, so this is an exact, convex fit, and minimising |v - c g| over the scale c is
maximising the normalised correlation to g: the fit optimises the stretch row itself, for any impulse width and
output pole. Sampling a Gaussian at the tap-pair centres (method "sample") knows neither; it is kept as the
check (for the proposed design the two agree to 1e-4 in correlation and give the same 5-bit codes).
"""
import math

import numpy as np
from scipy.optimize import nnls

from ..errors import PatapError
from .figures import gaussian_target
from .synthesis import differential_voltage_v, output_rc_s, time_grid_s

CENTRE_SEARCH_POINTS = 41     # target centres tried across one half carrier period: 1/40 of it, ~3 ps at 4 GHz


def tap_basis(t_s, n_taps: int, tap_delay_s: float, impulse_fwhm_s: float, r_load_diff_ohm: float,
              c_out_side_f: float) -> np.ndarray:
    """(len(t), n_taps): column n is the waveform of tap n alone at unit peak current."""
    return np.column_stack([
        differential_voltage_v(t_s, np.eye(n_taps)[n], tap_delay_s, impulse_fwhm_s, r_load_diff_ohm, c_out_side_f)
        for n in range(n_taps)])


def train_centre_s(n_taps: int, tap_delay_s: float) -> float:
    """Middle of the impulse train: between the first impulse (0) and the last ((n - 1/2) tau)."""
    return 0.5 * (n_taps - 0.5) * tap_delay_s


def normalise(weights) -> np.ndarray:
    w = np.asarray(weights, dtype=float)
    if w.ndim != 1 or np.any(w < 0) or not w.max() > 0:
        raise PatapError(f"weights must be non-negative with at least one above zero, got {w.tolist()}")
    return w / w.max()


def sampled_gaussian_weights(n_taps: int, tap_delay_s: float, envelope_fwhm_s: float) -> np.ndarray:
    """A Gaussian of the target FWHM sampled at each tap's pair centre (n tau + tau/4), normalised."""
    centres = np.arange(n_taps) * tap_delay_s + 0.25 * tap_delay_s
    offset = centres - train_centre_s(n_taps, tap_delay_s)
    return normalise(np.exp(-4.0 * math.log(2.0) * (offset / envelope_fwhm_s) ** 2))


def fitted_gaussian_weights(n_taps: int, tap_delay_s: float, impulse_fwhm_s: float, envelope_fwhm_s: float,
                            r_load_diff_ohm: float = 100.0, c_out_side_f: float = 0.0,
                            step_s: float = 1e-12) -> np.ndarray:
    """Non-negative least squares of the waveform against the Gaussian target (module docstring), normalised."""
    rc = output_rc_s(r_load_diff_ohm, c_out_side_f)
    t = time_grid_s(n_taps, tap_delay_s, impulse_fwhm_s, rc, step_s)
    basis = tap_basis(t, n_taps, tap_delay_s, impulse_fwhm_s, r_load_diff_ohm, c_out_side_f)
    carrier = 1.0 / tap_delay_s
    best = None
    # The output pole delays the pulse: slide the target's centre over half a period past the train's centre.
    for centre in train_centre_s(n_taps, tap_delay_s) + np.linspace(0.0, 0.5 / carrier, CENTRE_SEARCH_POINTS):
        target = gaussian_target(t, centre, envelope_fwhm_s, carrier)
        w, _ = nnls(basis, target)
        v = basis @ w
        fit = float(v @ target / (np.linalg.norm(v) * np.linalg.norm(target))) if w.any() else -1.0
        if best is None or fit > best[0]:
            best = (fit, w)
    return normalise(best[1])


def gaussian_weights(n_taps: int, tap_delay_s: float, impulse_fwhm_s: float, envelope_fwhm_s: float,
                     method: str = "fit", **load) -> np.ndarray:
    if method == "fit":
        return fitted_gaussian_weights(n_taps, tap_delay_s, impulse_fwhm_s, envelope_fwhm_s, **load)
    if method == "sample":
        return sampled_gaussian_weights(n_taps, tap_delay_s, envelope_fwhm_s)
    raise PatapError(f"unknown weight method {method!r}: use 'fit' or 'sample'")


def quantise(weights, bits: int = 5) -> np.ndarray:
    """Nearest codes 0..2^bits-1 with the largest weight at full scale (31 for 5 bits)."""
    full = (1 << bits) - 1
    return np.rint(normalise(weights) * full).astype(int)


def weights_from_codes(codes, bits: int = 5, error_lsb=None) -> np.ndarray:
    """Weights (fractions of the DAC full scale) from codes, optionally each off by error_lsb (e.g. the DAC's INL
    at that code, per tap)."""
    full = (1 << bits) - 1
    c = np.asarray(codes, dtype=float)
    if np.any(c < 0) or np.any(c > full) or np.any(c != np.rint(c)):
        raise PatapError(f"codes must be integers 0..{full}, got {np.asarray(codes).tolist()}")
    error = np.zeros_like(c) if error_lsb is None else np.broadcast_to(np.asarray(error_lsb, dtype=float), c.shape)
    return np.clip(c + error, 0.0, None) / full


def errors_from_inl(codes, inl_lsb) -> np.ndarray:
    """Each tap's weight error in LSB: the DAC's INL (one value per code) at the code that tap is set to."""
    return np.asarray(inl_lsb, dtype=float)[np.asarray(codes, dtype=int)]


# ---- the paper's relation (1) (Section II.B), alpha*l = 0 for the fixed-weight baseline ----

def coupling_gain(cc_f, cpi_f: float) -> np.ndarray:
    """The capacitive divider Cc / (Cc + Cpi): the share of the impulse reaching the device's input."""
    cc = np.asarray(cc_f, dtype=float)
    if not cpi_f > 0 or np.any(cc < 0):
        raise PatapError(f"Cpi must be positive and Cc non-negative, got Cpi={cpi_f!r}, Cc={cc.tolist()}")
    return cc / (cc + cpi_f)


def weights_from_coupling_caps(cc_f, cpi_f: float, alpha_l_np: float = 0.0) -> np.ndarray:
    """Relation (1): A(n+1)/An = exp(-alpha l) [Cc(n+1)/(Cc(n+1)+Cpi)] / [Ccn/(Ccn+Cpi)], so
    An = A0 exp(-n alpha l) gain_n / gain_0: the weights, normalised to the largest."""
    gain = coupling_gain(cc_f, cpi_f)
    return normalise(gain * np.exp(-alpha_l_np * np.arange(gain.size)))


def coupling_caps_for_weights(weights, cpi_f: float, cc_max_f: float, alpha_l_np: float = 0.0) -> np.ndarray:
    """The Cc of every tap that gives the weights through relation (1), the largest-gain tap at cc_max_f:
    gain_n = w_n exp(n alpha l) scaled so max gain = cc_max/(cc_max+Cpi); Cc_n = Cpi gain_n / (1 - gain_n)."""
    if not cc_max_f > 0:
        raise PatapError(f"the largest coupling capacitor must be positive, got {cc_max_f!r} F")
    w = normalise(weights)
    needed = w * np.exp(alpha_l_np * np.arange(w.size))
    gain = needed / needed.max() * (cc_max_f / (cc_max_f + cpi_f))
    return cpi_f * gain / (1.0 - gain)
