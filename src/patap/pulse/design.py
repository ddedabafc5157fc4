"""The pulse former's hand design and its four stretch figures (envelope FWHM, correlation to the Gaussian
target, average PSD at the PRF, differential peak to peak), and how a weight DAC's error reaches them.

A hand design is: tap delay tau (current-starved inverter), current-impulse FWHM tau_p (glitch generator and
switch), the weight DAC (40 uA full scale, 5 bits, code k -> k/31 of it), the tap mirror's ratio M (peak tap
current = full scale x M at code 31), the 100 ohm differential load and each output side's node capacitance,
and the four codes. Tap n's peak current is (code_n + error_n) / 31 * I_FS * M.

The Gaussian target of the correlation is figures.gaussian_target with the same taps: carrier 1/tau and the
design's target envelope FWHM, counted in tap delays (target_fwhm_taps), so a corner that stretches every delay
stretches the target with it; the FWHM row is what catches the stretch.

The paper: "High Voltage High Efficiency UWB Pulse Generator for Precision Localization Wireless Sensor Network"
(M. A. H. Ansari and C. L. Law), whose pulse former the specification takes.
"""
import itertools
from dataclasses import dataclass, replace

import numpy as np

from ..errors import PatapError
from . import figures, synthesis, weights

N_TAPS = 4                          # the specification's pulse former
DAC_BITS = 5                        # the specification's weight DAC
DAC_FULL_SCALE_A = 40e-6            # the specification's full-scale reference
R_LOAD_DIFF_OHM = 100.0             # the specification's differential load
PRF_HZ = 0.5e6                      # the PSD row's pulse repetition frequency
SPECTRUM_STOP_HZ = 20e9             # past 2 x 10.6 GHz: the pulse has nothing left there
SPECTRUM_STEP_HZ = 5e6              # the spectrum of a ~1 ns pulse changes over ~100 MHz; 5 MHz resolves its peak
TIME_STEP_S = 1e-12                 # 1 ps: 1/250 of a 4 GHz period
TARGET_GRID_FWHMS = 4.0             # the target is drawn out to +/-4 envelope FWHM (exp(-44): nothing)


@dataclass(frozen=True)
class PulseDesign:
    tap_delay_s: float
    impulse_fwhm_s: float
    mirror_ratio: float
    codes: tuple
    target_fwhm_taps: float                 # the Gaussian target's envelope FWHM in tap delays
    c_out_side_f: float = 0.5e-12
    dac_full_scale_a: float = DAC_FULL_SCALE_A
    r_load_diff_ohm: float = R_LOAD_DIFF_OHM
    prf_hz: float = PRF_HZ

    @property
    def peak_tap_current_a(self) -> float:
        return self.dac_full_scale_a * self.mirror_ratio

    @property
    def target_fwhm_s(self) -> float:
        return self.target_fwhm_taps * self.tap_delay_s


# ---- the proposed hand design at 1.8 V in SKY130: each number with its reason ----
PROPOSED_TAP_DELAY_S = 250e-12      # carrier 1/tau = 4.0 GHz, mid 3.1-10.6 GHz; 4 taps span ~3.8 tau = 0.94 ns
PROPOSED_IMPULSE_FWHM_S = 100e-12   # glitch + switch current impulse; tau_p/tau = 0.4 keeps the carrier
PROPOSED_TARGET_FWHM_S = 0.85e-9    # the paper's pulse FWHM (Section III) as the Gaussian target
PROPOSED_C_OUT_SIDE_F = 0.5e-12     # 4 switch drains (~60 fF each) + pad + ESD per output side
PROPOSED_VPP_V = 0.5                # 1.25x the 0.4 V row: still 0.45 V at the -10 % full-scale limit


def proposed_design() -> PulseDesign:
    return design_from_target(PROPOSED_TAP_DELAY_S, PROPOSED_IMPULSE_FWHM_S,
                              PROPOSED_TARGET_FWHM_S / PROPOSED_TAP_DELAY_S, PROPOSED_VPP_V, PROPOSED_C_OUT_SIDE_F)


def tap_currents_a(design: PulseDesign, weight_error_lsb=None) -> np.ndarray:
    """Each tap's peak current: (code + error) / 31 of full scale, times the mirror ratio."""
    if len(design.codes) != N_TAPS:
        raise PatapError(f"the pulse former has {N_TAPS} taps: give {N_TAPS} codes, got {list(design.codes)}")
    fraction = weights.weights_from_codes(design.codes, DAC_BITS, weight_error_lsb)
    return fraction * design.peak_tap_current_a


def waveform(design: PulseDesign, currents_a):
    """(t, v_diff) of the design with the given tap currents, on a grid that holds the whole pulse."""
    rc = synthesis.output_rc_s(design.r_load_diff_ohm, design.c_out_side_f)
    t = synthesis.time_grid_s(len(currents_a), design.tap_delay_s, design.impulse_fwhm_s, rc, TIME_STEP_S)
    return t, synthesis.differential_voltage_v(t, currents_a, design.tap_delay_s, design.impulse_fwhm_s,
                                               design.r_load_diff_ohm, design.c_out_side_f)


def target_waveform(design: PulseDesign, step_s: float = TIME_STEP_S) -> np.ndarray:
    half = int(TARGET_GRID_FWHMS * design.target_fwhm_s / step_s)
    t = step_s * np.arange(-half, half + 1)
    return figures.gaussian_target(t, 0.0, design.target_fwhm_s, synthesis.carrier_hz(design.tap_delay_s))


def pulse_figures(design: PulseDesign, currents_a) -> dict:
    """The four stretch figures of one pulse, plus where the PSD peaks and the whole FCC indoor mask margin."""
    t, v = waveform(design, currents_a)
    f = np.arange(SPECTRUM_STEP_HZ, SPECTRUM_STOP_HZ, SPECTRUM_STEP_HZ)
    spectrum = synthesis.differential_spectrum_v_per_hz(
        f, currents_a, design.tap_delay_s, design.impulse_fwhm_s, design.r_load_diff_ohm, design.c_out_side_f)
    psd = figures.average_psd_dbm_per_mhz(figures.one_sided_esd_j_per_hz(spectrum, design.r_load_diff_ohm),
                                          design.prf_hz)
    peak = int(np.argmax(psd))
    fwhm = figures.fwhm_s(t, figures.envelope(v))
    matched = replace(design, target_fwhm_taps=fwhm / design.tap_delay_s)
    return {
        "envelope_fwhm_ns": fwhm * 1e9,
        "gaussian_correlation": figures.peak_normalised_correlation(v, target_waveform(design)),
        # the same target at the width the pulse has: the figure no choice of target width can flatter
        "gaussian_correlation_matched_width": figures.peak_normalised_correlation(v, target_waveform(matched)),
        "average_psd_dbm_per_mhz": float(psd[peak]),
        "diff_vpp": figures.peak_to_peak_v(v),
        "psd_peak_hz": float(f[peak]),
        "fcc_indoor_mask_margin_db": float(np.min(figures.fcc_indoor_limit_dbm_per_mhz(f) - psd)),
    }


def stretch_predictions(design: PulseDesign, weight_error_lsb=None) -> dict:
    """The four stretch figures of a hand design, each tap's weight optionally off by weight_error_lsb (one
    value, or one per tap, e.g. weights.errors_from_inl(codes, the DAC's INL))."""
    return pulse_figures(design, tap_currents_a(design, weight_error_lsb))


# Which way each figure gets worse: the worst case of a set of predictions takes this side.
WORSE = {"envelope_fwhm_ns": max, "gaussian_correlation": min, "average_psd_dbm_per_mhz": max, "diff_vpp": min}


def weight_error_sensitivity(design: PulseDesign, error_lsb: float) -> dict:
    """Worst case of each stretch figure over every sign pattern of +/-error_lsb on the four taps (16 patterns):
    independent DACs per tap, each off by up to error_lsb at its code (code 31 included: the gain error of one
    tap's DAC against the others is a weight error too)."""
    runs = [stretch_predictions(design, np.array(signs) * error_lsb)
            for signs in itertools.product((-1.0, 1.0), repeat=N_TAPS)]
    return {key: pick(run[key] for run in runs) for key, pick in WORSE.items()}


def delay_scaled(design: PulseDesign, scale: float) -> PulseDesign:
    """The same design with every gate delay (tap delay and glitch width) times scale, as a slow or fast corner
    moves them; the output pole and the currents stay."""
    if not scale > 0:
        raise PatapError(f"delay scale must be positive, got {scale!r}")
    return replace(design, tap_delay_s=design.tap_delay_s * scale, impulse_fwhm_s=design.impulse_fwhm_s * scale)


def mirror_ratio_for_vpp(design: PulseDesign, vpp_v: float) -> float:
    """The mirror ratio that gives vpp_v with the design's codes (the pulse scales linearly with current)."""
    per_ratio = pulse_figures(design, tap_currents_a(replace(design, mirror_ratio=1.0)))["diff_vpp"]
    return vpp_v / per_ratio


def design_from_target(tap_delay_s: float, impulse_fwhm_s: float, target_fwhm_taps: float, vpp_v: float,
                       c_out_side_f: float = 0.5e-12) -> PulseDesign:
    """Solve the weights for the Gaussian target, quantise them to 5-bit codes, then size the mirror ratio for
    vpp_v (rounded up to a whole number of mirror units)."""
    fitted = weights.gaussian_weights(N_TAPS, tap_delay_s, impulse_fwhm_s, target_fwhm_taps * tap_delay_s,
                                      r_load_diff_ohm=R_LOAD_DIFF_OHM, c_out_side_f=c_out_side_f)
    draft = PulseDesign(tap_delay_s, impulse_fwhm_s, 1.0, tuple(int(c) for c in weights.quantise(fitted, DAC_BITS)),
                        target_fwhm_taps, c_out_side_f)
    return replace(draft, mirror_ratio=float(np.ceil(mirror_ratio_for_vpp(draft, vpp_v))))


def coupling_cap_baseline(design: PulseDesign, cc_f, cpi_f: float) -> dict:
    """The paper's fixed-weight former (Section II.B, relation (1), alpha*l = 0): the weights the coupling
    capacitors give, unquantised, driving the same taps at the same peak current."""
    fraction = weights.weights_from_coupling_caps(cc_f, cpi_f)
    return pulse_figures(design, fraction * design.peak_tap_current_a)
