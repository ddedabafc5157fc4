"""Pulse synthesis: the four-tap pulse former's differential output voltage, in time and in frequency.

The hand model of one tap n (n = 0..3):
- the current-starved delay line fires the tap's glitch generator at n * tau (tap delay tau);
- the glitch switches the tap's cascode mirror on for one impulse: a current impulse I_n * p(t - n tau), where p
  is a unit-peak Gaussian of full width at half maximum tau_p (the glitch's width; the edges of a CMOS glitch
  are rounded by the switch gate and the cascode source node, so a Gaussian is the smooth shape closest to it);
- the cross-coupled switch, delayed by half a tap, sends the same impulse into the other output half a tap later:
  -I_n * p(t - n tau - tau/2).
The eight impulses alternate in sign every tau/2, so the carrier is at 1/tau and the weights I_n set its envelope.

Load: a 100 ohm differential load fed at its centre (a centre-tapped balun, or 2 x 50 ohm to VDD). A current
sunk from one side only splits into half differential and half common mode, so the differential voltage is
I * R_diff / 2 (the common half goes to the centre tap). The output node capacitance of each side (the drains of
the tap switches and cascodes, pad and ESD) makes a pole with that side's R_diff / 2.

Sign convention: the first impulse of every tap is counted positive in v_diff.
Everything is a closed form (Gaussian, and Gaussian through a one-pole RC: the exponentially modified
Gaussian), so the waveform on a time grid and the spectrum below are two independent routes to the same pulse.
"""
import math

import numpy as np
from scipy.special import erfc, erfcx

from ..errors import PatapError

FWHM_PER_SIGMA = 2.0 * math.sqrt(2.0 * math.log(2.0))   # a Gaussian's FWHM is 2.3548 sigma
LOAD_SIDE_FRACTION = 0.5       # one side of a centre-fed differential load presents R_diff / 2 (see above)
GRID_MARGIN_SIGMAS = 8.0       # the grid reaches 8 sigma past the first and last impulse: exp(-32) is nothing
GRID_MARGIN_RC = 12.0          # and 12 RC time constants past the last one for the pole's tail


def sigma_from_fwhm_s(fwhm_s: float) -> float:
    if not fwhm_s > 0:
        raise PatapError(f"impulse FWHM must be positive, got {fwhm_s!r} s (e.g. 125e-12)")
    return fwhm_s / FWHM_PER_SIGMA


def gaussian_impulse(t_s, fwhm_s: float) -> np.ndarray:
    """Unit-peak Gaussian centred at t = 0."""
    sigma = sigma_from_fwhm_s(fwhm_s)
    t = np.asarray(t_s, dtype=float)
    return np.exp(-0.5 * (t / sigma) ** 2)


def rc_filtered_gaussian(t_s, fwhm_s: float, rc_s: float) -> np.ndarray:
    """The unit-peak Gaussian after a unit-DC-gain one-pole low pass of time constant rc_s (0: no pole).

    Convolution with exp(-t/RC)/RC: sigma sqrt(2 pi)/(2 RC) * exp(-t^2/2sigma^2) * erfcx((sigma^2/RC - t)/(sigma
    sqrt 2)); where the erfcx argument is very negative the same value is written with erfc to avoid overflow.
    """
    if rc_s < 0:
        raise PatapError(f"RC time constant must be >= 0, got {rc_s!r} s")
    if rc_s == 0:
        return gaussian_impulse(t_s, fwhm_s)
    sigma = sigma_from_fwhm_s(fwhm_s)
    t = np.asarray(t_s, dtype=float)
    x = (sigma ** 2 / rc_s - t) / (sigma * math.sqrt(2.0))
    scale = sigma * math.sqrt(2.0 * math.pi) / (2.0 * rc_s)
    with np.errstate(over="ignore", under="ignore", invalid="ignore"):
        stable_right = np.exp(-0.5 * (t / sigma) ** 2) * erfcx(np.maximum(x, 0.0))
        stable_left = np.exp(sigma ** 2 / (2.0 * rc_s ** 2) - t / rc_s) * erfc(np.minimum(x, 0.0))
    return scale * np.where(x >= 0.0, stable_right, stable_left)


def impulse_schedule(n_taps: int, tap_delay_s: float):
    """(times, signs, taps) of every impulse: tap n at n*tau with +1, and half a tap later with -1."""
    if n_taps < 1 or not tap_delay_s > 0:
        raise PatapError(f"need >= 1 tap and a positive tap delay, got {n_taps} taps, {tap_delay_s!r} s")
    taps = np.repeat(np.arange(n_taps), 2)
    signs = np.tile([1.0, -1.0], n_taps)
    times = taps * tap_delay_s + np.tile([0.0, 0.5 * tap_delay_s], n_taps)
    return times, signs, taps


def output_rc_s(r_load_diff_ohm: float, c_out_side_f: float) -> float:
    """Time constant of one output side: its share of the load times its node capacitance."""
    return LOAD_SIDE_FRACTION * r_load_diff_ohm * c_out_side_f


def time_grid_s(n_taps: int, tap_delay_s: float, impulse_fwhm_s: float, rc_s: float = 0.0,
                step_s: float = 1e-12) -> np.ndarray:
    """A uniform grid that holds the whole pulse and its tails (the pulse is ~0 at both ends)."""
    sigma = sigma_from_fwhm_s(impulse_fwhm_s)
    start = -GRID_MARGIN_SIGMAS * sigma
    stop = (n_taps - 0.5) * tap_delay_s + GRID_MARGIN_SIGMAS * sigma + GRID_MARGIN_RC * rc_s
    return start + step_s * np.arange(int(math.ceil((stop - start) / step_s)) + 1)


def differential_voltage_v(t_s, tap_currents_a, tap_delay_s: float, impulse_fwhm_s: float,
                           r_load_diff_ohm: float, c_out_side_f: float = 0.0) -> np.ndarray:
    """v_diff(t) = R_diff/2 * sum_n I_n [p(t - n tau) - p(t - n tau - tau/2)], p after the output pole."""
    currents = np.asarray(tap_currents_a, dtype=float)
    if currents.ndim != 1:
        raise PatapError(f"one peak current per tap expected, got shape {currents.shape}")
    t = np.asarray(t_s, dtype=float)
    rc = output_rc_s(r_load_diff_ohm, c_out_side_f)
    times, signs, taps = impulse_schedule(currents.size, tap_delay_s)
    current = np.zeros_like(t)
    for t_n, sign, tap in zip(times, signs, taps):
        current += sign * currents[tap] * rc_filtered_gaussian(t - t_n, impulse_fwhm_s, rc)
    return LOAD_SIDE_FRACTION * r_load_diff_ohm * current


def differential_spectrum_v_per_hz(f_hz, tap_currents_a, tap_delay_s: float, impulse_fwhm_s: float,
                                   r_load_diff_ohm: float, c_out_side_f: float = 0.0) -> np.ndarray:
    """Fourier transform V(f) of v_diff (two-sided convention, V/Hz) in closed form:
    R_diff/2 * P(f) * H(f) * (1 - exp(-j pi f tau)) * sum_n I_n exp(-j 2 pi f n tau),
    P(f) = sigma sqrt(2 pi) exp(-2 pi^2 sigma^2 f^2) (the Gaussian), H(f) = 1 / (1 + j 2 pi f RC) (the pole)."""
    currents = np.asarray(tap_currents_a, dtype=float)
    f = np.asarray(f_hz, dtype=float)
    sigma = sigma_from_fwhm_s(impulse_fwhm_s)
    rc = output_rc_s(r_load_diff_ohm, c_out_side_f)
    impulse = sigma * math.sqrt(2.0 * math.pi) * np.exp(-2.0 * (math.pi * sigma * f) ** 2)
    pole = 1.0 / (1.0 + 2j * math.pi * f * rc)
    half_tap_pair = 1.0 - np.exp(-1j * math.pi * f * tap_delay_s)
    taps = np.exp(-2j * math.pi * np.outer(f, np.arange(currents.size)) * tap_delay_s) @ currents
    return LOAD_SIDE_FRACTION * r_load_diff_ohm * impulse * pole * half_tap_pair * taps


def carrier_hz(tap_delay_s: float) -> float:
    """The impulses alternate every tau/2: one carrier period per tap delay."""
    return 1.0 / tap_delay_s
