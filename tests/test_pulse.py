"""The pulse former's hand model on hand-worked cases (no simulator). "The paper" is "High Voltage High Efficiency
UWB Pulse Generator for Precision Localization Wireless Sensor Network" (M. A. H. Ansari and C. L. Law)."""
import math
from dataclasses import replace

import numpy as np
import pytest

from patap import spec
from patap.errors import PatapError
from patap.pulse import design, figures, synthesis, weights

SIGMA_PER_FWHM = 1.0 / (2.0 * math.sqrt(2.0 * math.log(2.0)))


def grid(start_s, stop_s, step_s=1e-12):
    return start_s + step_s * np.arange(int(round((stop_s - start_s) / step_s)) + 1)


# ---- one impulse against the analytic formulas ----

def test_single_gaussian_fwhm_is_its_parameter():
    t = grid(-1e-9, 1e-9)
    assert figures.fwhm_s(t, synthesis.gaussian_impulse(t, 100e-12)) == pytest.approx(100e-12, abs=0.01e-12)
    # the half-maximum points of a unit Gaussian sit at +/- sigma sqrt(2 ln 2)
    sigma = synthesis.sigma_from_fwhm_s(100e-12)
    assert synthesis.gaussian_impulse(sigma * math.sqrt(2 * math.log(2)), 100e-12) == pytest.approx(0.5)


def test_envelope_fwhm_of_gaussian_modulated_carrier():
    # |hilbert| recovers the Gaussian envelope of a 4 GHz carrier: FWHM 0.85 ns within 0.5 %
    t = grid(-4e-9, 4e-9)
    pulse = figures.gaussian_target(t, 0.0, 0.85e-9, 4e9)
    assert figures.fwhm_s(t, figures.envelope(pulse)) == pytest.approx(0.85e-9, rel=5e-3)


def test_fwhm_needs_the_pulse_inside_the_grid():
    t = grid(0, 1e-9)
    with pytest.raises(PatapError, match="widen the time grid"):
        figures.fwhm_s(t, synthesis.gaussian_impulse(t, 1e-9))


def test_gaussian_spectrum_matches_closed_form():
    # FT of exp(-t^2/2 sigma^2) is sigma sqrt(2 pi) exp(-2 pi^2 sigma^2 f^2): 1/e^2 point at f = 1/(pi sigma)
    fwhm = 100e-12
    sigma = fwhm * SIGMA_PER_FWHM
    t = grid(-1e-9, 1e-9)
    f, spectrum = figures.spectrum_from_waveform_v_per_hz(t, synthesis.gaussian_impulse(t, fwhm))
    expected = sigma * math.sqrt(2 * math.pi) * np.exp(-2 * (math.pi * sigma * f) ** 2)
    band = f < 20e9
    assert np.max(np.abs(spectrum[band] - expected[band])) < 1e-6 * expected[0]
    assert np.abs(spectrum[0]) == pytest.approx(1.0645e-10, rel=1e-4)     # area = 1.0645 x FWHM


def test_rc_pole_keeps_area_and_delays_by_rc():
    t = grid(-1e-9, 3e-9)
    fwhm, rc = 100e-12, 40e-12
    filtered = synthesis.rc_filtered_gaussian(t, fwhm, rc)
    plain = synthesis.gaussian_impulse(t, fwhm)
    step = t[1] - t[0]
    assert filtered.sum() == pytest.approx(plain.sum(), rel=1e-9)           # unit DC gain
    centroid = (t * filtered).sum() / filtered.sum()
    assert centroid == pytest.approx(rc, rel=1e-6)                          # a pole delays the centroid by RC
    # and it is the convolution with exp(-t/RC)/RC, done numerically
    kernel = np.exp(-np.arange(0, 20 * rc, step) / rc) * step / rc
    numeric = np.convolve(plain, kernel)[: t.size]
    assert np.max(np.abs(numeric - filtered)) < 0.02
    assert np.all(np.isfinite(synthesis.rc_filtered_gaussian(grid(-5e-9, 50e-9, 1e-11), fwhm, rc)))


# ---- the four-tap waveform ----

def test_impulse_schedule_half_tap_inverted_copy():
    times, signs, taps = synthesis.impulse_schedule(4, 250e-12)
    assert np.allclose(times * 1e12, [0, 125, 250, 375, 500, 625, 750, 875])
    assert signs.tolist() == [1, -1] * 4
    assert taps.tolist() == [0, 0, 1, 1, 2, 2, 3, 3]


def test_load_convention_one_tap_gives_i_r_pk_pk():
    # a 1 mA impulse sunk from one side of a centre-fed 100 ohm load gives 50 mV differential, and its inverted
    # copy -50 mV: 0.1 V pk-pk = I * R_diff (the half-tap delay is long enough here for no overlap)
    t = grid(-1e-9, 3e-9)
    v = synthesis.differential_voltage_v(t, [1e-3], 2e-9, 50e-12, 100.0)
    assert v.max() == pytest.approx(0.05, rel=1e-6)
    assert v.min() == pytest.approx(-0.05, rel=1e-6)
    assert figures.peak_to_peak_v(v) == pytest.approx(0.1, rel=1e-6)


def test_waveform_spectrum_matches_closed_form():
    # two independent routes: FFT of the time-domain waveform (EMG closed form) vs the spectrum formula
    currents = np.array([3e-3, 6e-3, 6e-3, 3e-3])
    tau, fwhm, c_out = 250e-12, 100e-12, 0.5e-12
    rc = synthesis.output_rc_s(100.0, c_out)
    assert rc == pytest.approx(25e-12)
    t = synthesis.time_grid_s(4, tau, fwhm, rc)
    v = synthesis.differential_voltage_v(t, currents, tau, fwhm, 100.0, c_out)
    f, from_fft = figures.spectrum_from_waveform_v_per_hz(t, v)
    band = (f > 0) & (f < 15e9)
    closed = synthesis.differential_spectrum_v_per_hz(f[band], currents, tau, fwhm, 100.0, c_out)
    assert np.max(np.abs(from_fft[band] - closed)) < 1e-4 * np.max(np.abs(closed))


def test_flat_weights_put_the_carrier_at_one_over_tau():
    f = np.arange(1e7, 15e9, 1e7)
    spectrum = synthesis.differential_spectrum_v_per_hz(f, [1e-3] * 4, 250e-12, 30e-12, 100.0)
    assert f[np.argmax(np.abs(spectrum))] == pytest.approx(4e9, rel=0.01)
    assert synthesis.carrier_hz(250e-12) == pytest.approx(4e9)


# ---- PSD, dBm, efficiency ----

def test_average_psd_hand_case():
    # 1 V peak Gaussian, sigma 100 ps, into 50 ohm, 1 MHz PRF: V(0) = sigma sqrt(2 pi) = 2.5066e-10 V/Hz;
    # ESD = 2 V^2 / R = 2.513e-21 J/Hz; x 1 MHz PRF x 1 MHz band = 2.513e-9 W = -56.00 dBm/MHz
    v0 = 100e-12 * math.sqrt(2 * math.pi)
    esd = figures.one_sided_esd_j_per_hz(v0, 50.0)
    assert esd == pytest.approx(2.5133e-21, rel=1e-4)
    assert figures.average_psd_dbm_per_mhz(esd, 1e6) == pytest.approx(-56.00, abs=0.01)
    # PSD is proportional to PRF: 0.5 MHz is 3.01 dB lower
    assert figures.average_psd_dbm_per_mhz(esd, 0.5e6) == pytest.approx(-59.01, abs=0.01)


def test_one_sided_esd_integrates_to_the_pulse_energy():
    # Parseval: integral of the one-sided ESD over f equals the energy sum(v^2) dt / R (catches a lost 2x)
    t = synthesis.time_grid_s(4, 250e-12, 100e-12, 25e-12)
    v = synthesis.differential_voltage_v(t, [3e-3, 6e-3, 6e-3, 3e-3], 250e-12, 100e-12, 100.0, 0.5e-12)
    f, spectrum = figures.spectrum_from_waveform_v_per_hz(t, v)
    energy_time = (v ** 2).sum() * (t[1] - t[0]) / 100.0
    energy_freq = figures.one_sided_esd_j_per_hz(spectrum, 100.0).sum() * (f[1] - f[0])
    assert energy_freq == pytest.approx(energy_time, rel=1e-3)


def test_paper_pulse_psd_from_its_stated_numbers():
    # A 12.2 Vpp Gaussian-enveloped 4.25 GHz pulse of 0.85 ns FWHM into 50 ohm at 0.5 MHz (the paper's Section III):
    # its spectrum peaks at (A/2) sigma_env sqrt(2 pi) = 2.76e-9 V/Hz, i.e. -38.2 dBm/MHz (its Fig. 7 shows it under
    # -41.3, so its real pulse is less compact than these numbers say; printed, not asserted against the paper)
    t = grid(-4e-9, 4e-9)
    pulse = 6.1 * figures.gaussian_target(t, 0.0, 0.85e-9, 4.25e9)
    f, spectrum = figures.spectrum_from_waveform_v_per_hz(t, pulse)
    closed = 0.5 * 6.1 * 0.85e-9 * SIGMA_PER_FWHM * math.sqrt(2 * math.pi)
    assert np.abs(spectrum).max() == pytest.approx(closed, rel=1e-3)
    psd = figures.average_psd_dbm_per_mhz(figures.one_sided_esd_j_per_hz(spectrum, 50.0), 0.5e6)
    assert psd.max() == pytest.approx(-38.2, abs=0.05)


def test_fcc_indoor_mask_bands():
    f = np.array([0.5e9, 1.2e9, 1.8e9, 2.5e9, 4e9, 11e9])
    assert figures.fcc_indoor_limit_dbm_per_mhz(f).tolist() == [-41.3, -75.3, -53.3, -51.3, -41.3, -51.3]


def test_vpp_to_dbm_reproduces_the_paper():
    # (Vpp/2)^2 / (2R): 12.2 Vpp into 50 ohm is 372 mW = 25.7 dBm (the paper's 25.68 dBm, Section IV, to 0.03 dB)
    assert figures.vpp_to_dbm(12.2, 50.0) == pytest.approx(25.7, abs=0.01)
    assert figures.vpp_to_dbm(2.0, 50.0) == pytest.approx(10.0, abs=1e-9)     # 1 V peak sine: 10 mW
    with pytest.raises(PatapError):
        figures.vpp_to_dbm(0.0, 50.0)


def test_paper_efficiency_does_not_give_its_claim():
    report = figures.paper_efficiency_report()
    assert report["dc_power_table_ii_w"] == pytest.approx(935e-6)
    # 0.3721 W x 0.85 ns x 0.5 MHz / 935 uW = 16.9 %; / 0.9 mW = 17.6 %; neither is 19.9 %
    assert report["efficiency_table_ii"] == pytest.approx(0.1691, abs=5e-4)
    assert report["efficiency_text"] == pytest.approx(0.1757, abs=5e-4)
    assert abs(report["efficiency_table_ii"] - report["claimed"]) > 0.02
    assert abs(report["efficiency_text"] - report["claimed"]) > 0.02
    # 19.9 % would need t_eff = 1.0 ns with Table II's power; V_peak = Vpp gives 4x (67.7 %)
    assert report["t_eff_for_claim_table_ii_s"] == pytest.approx(1.000e-9, rel=5e-3)
    assert report["efficiency_table_ii_vpeak_is_vpp"] == pytest.approx(4 * report["efficiency_table_ii"])


# ---- correlation ----

def test_correlation_is_one_for_a_delayed_scaled_copy_and_sign_sensitive():
    t = grid(-3e-9, 3e-9)
    target = figures.gaussian_target(t, 0.0, 0.85e-9, 4e9)
    shifted = 0.3 * figures.gaussian_target(t, 0.4e-9, 0.85e-9, 4e9)
    assert figures.peak_normalised_correlation(shifted, target) == pytest.approx(1.0, abs=1e-6)
    # an inverted copy only matches half a period away, where the envelope is off by 125 ps: below 1
    assert figures.peak_normalised_correlation(-shifted, target) < 0.99
    # a wrong carrier (3 GHz against 4 GHz, envelope 0.85 ns) correlates poorly
    wrong = figures.gaussian_target(t, 0.0, 0.85e-9, 3e9)
    assert figures.peak_normalised_correlation(wrong, target) < 0.6
    with pytest.raises(PatapError):
        figures.peak_normalised_correlation(np.zeros(5), target)


# ---- weights ----

def test_sampled_weights_hand_case():
    # tap-pair centres sit at -1.5, -0.5, +0.5, +1.5 tau from the train centre; FWHM 4 tau gives
    # w_outer / w_inner = exp(-4 ln2 (1.5^2 - 0.5^2) / 16) = 2^(-1/2) = 0.7071
    w = weights.sampled_gaussian_weights(4, 250e-12, 1e-9)
    assert w == pytest.approx([2 ** -0.5, 1, 1, 2 ** -0.5], rel=1e-9)


def test_fitted_weights_beat_sampled_on_correlation():
    d = design.proposed_design()
    fitted = weights.gaussian_weights(4, d.tap_delay_s, d.impulse_fwhm_s, d.target_fwhm_s,
                                      r_load_diff_ohm=100.0, c_out_side_f=d.c_out_side_f)
    sampled = weights.gaussian_weights(4, d.tap_delay_s, d.impulse_fwhm_s, d.target_fwhm_s, method="sample")
    assert fitted.max() == 1.0 and np.all(fitted >= 0)
    assert fitted == pytest.approx(fitted[::-1], abs=0.05)                   # a symmetric target: near symmetric
    rho_fit = design.pulse_figures(d, fitted * d.peak_tap_current_a)["gaussian_correlation"]
    rho_sample = design.pulse_figures(d, sampled * d.peak_tap_current_a)["gaussian_correlation"]
    flat = design.pulse_figures(d, np.ones(4) * d.peak_tap_current_a)["gaussian_correlation"]
    assert rho_fit >= rho_sample - 1e-4
    assert rho_fit > flat + 0.02                                            # shaping the taps buys ~0.03
    with pytest.raises(PatapError, match="unknown weight method"):
        weights.gaussian_weights(4, 250e-12, 100e-12, 1e-9, method="guess")


def test_quantisation_to_five_bits():
    w = np.array([0.611, 0.993, 1.0, 0.623])
    codes = weights.quantise(w)
    assert codes.tolist() == [19, 31, 31, 19]
    assert np.max(np.abs(codes / 31 - w)) <= 0.5 / 31
    assert weights.quantise([0.2, 0.4]).tolist() == [16, 31]                 # the largest always lands at 31
    with pytest.raises(PatapError):
        weights.quantise([-0.1, 1.0])


def test_quantisation_costs_little_correlation():
    d = design.proposed_design()
    fitted = weights.gaussian_weights(4, d.tap_delay_s, d.impulse_fwhm_s, d.target_fwhm_s,
                                      r_load_diff_ohm=100.0, c_out_side_f=d.c_out_side_f)
    exact = design.pulse_figures(d, fitted * d.peak_tap_current_a)
    quantised = design.stretch_predictions(d)
    assert abs(exact["gaussian_correlation"] - quantised["gaussian_correlation"]) < 0.002
    assert abs(exact["envelope_fwhm_ns"] - quantised["envelope_fwhm_ns"]) < 0.02


def test_weights_from_codes_and_inl():
    assert weights.weights_from_codes([31, 0, 19]) == pytest.approx([1.0, 0.0, 19 / 31])
    assert weights.weights_from_codes([19, 31], error_lsb=[0.5, -1.0]) == pytest.approx([19.5 / 31, 30 / 31])
    inl = np.linspace(0, 1, 32)
    assert weights.errors_from_inl([0, 31, 19], inl) == pytest.approx([0.0, 1.0, 19 / 31])
    with pytest.raises(PatapError):
        weights.weights_from_codes([32])


# ---- the paper's relation (1) (Section II.B): the coupling-capacitor baseline ----

def test_coupling_relation_hand_case():
    # Cc = Cpi gives a divider of 1/2, Cc = 3 Cpi gives 3/4: A2/A1 = (3/4)/(1/2) = 1.5 with alpha l = 0
    w = weights.weights_from_coupling_caps([100e-15, 300e-15], 100e-15)
    assert w == pytest.approx([2 / 3, 1.0])
    # with alpha l = 0.1 Np per section, A2/A1 = exp(-0.1) * 1.5
    w = weights.weights_from_coupling_caps([100e-15, 300e-15], 100e-15, alpha_l_np=0.1)
    assert w[1] / w[0] == pytest.approx(1.5 * math.exp(-0.1))


@pytest.mark.parametrize("alpha_l", [0.0, 0.2])
def test_coupling_relation_round_trip(alpha_l):
    target = np.array([19, 31, 31, 19]) / 31
    cc = weights.coupling_caps_for_weights(target, cpi_f=200e-15, cc_max_f=1e-12, alpha_l_np=alpha_l)
    assert np.max(cc) == pytest.approx(1e-12)
    assert weights.weights_from_coupling_caps(cc, 200e-15, alpha_l) == pytest.approx(target, rel=1e-12)


def test_coupling_baseline_equals_the_same_weights_driven_directly():
    d = design.proposed_design()
    target = np.array(d.codes) / 31
    cc = weights.coupling_caps_for_weights(target, cpi_f=200e-15, cc_max_f=1e-12)
    baseline = design.coupling_cap_baseline(d, cc, 200e-15)
    assert baseline["diff_vpp"] == pytest.approx(design.stretch_predictions(d)["diff_vpp"], rel=1e-9)


# ---- the hand design and its stretch figures ----

def test_stretch_constants_agree_with_the_spec_table():
    assert spec.row("average_psd_dbm_per_mhz")["prf_hz"] == design.PRF_HZ
    assert spec.row("average_psd_dbm_per_mhz")["max"] == figures.FCC_AVERAGE_LIMIT_DBM_PER_MHZ


def test_proposed_design_meets_the_four_stretch_rows_with_margin():
    d = design.proposed_design()
    assert d.codes == (19, 31, 31, 19)
    assert d.mirror_ratio == 150.0 and d.peak_tap_current_a == pytest.approx(6.0e-3)
    p = design.stretch_predictions(d)
    assert p["envelope_fwhm_ns"] == pytest.approx(0.94, abs=0.01)
    assert p["envelope_fwhm_ns"] * 1.2 <= spec.row("envelope_fwhm_ns")["max"]
    assert p["gaussian_correlation"] == pytest.approx(0.947, abs=0.003)
    assert p["gaussian_correlation_matched_width"] >= spec.row("gaussian_correlation")["min"] + 0.02
    assert p["average_psd_dbm_per_mhz"] == pytest.approx(-69.9, abs=0.1)
    assert p["average_psd_dbm_per_mhz"] <= spec.row("average_psd_dbm_per_mhz")["max"] - 20.0
    assert p["diff_vpp"] == pytest.approx(0.50, abs=0.005)
    assert p["diff_vpp"] >= 1.2 * spec.row("diff_vpp")["min"]
    assert 3.1e9 < p["psd_peak_hz"] < 10.6e9


def test_figures_scale_as_the_circuit_says():
    # twice the mirror ratio: twice the swing and +6.02 dB PSD; shape figures unchanged
    d = design.proposed_design()
    base = design.stretch_predictions(d)
    double = design.stretch_predictions(replace(d, mirror_ratio=2 * d.mirror_ratio))
    assert double["diff_vpp"] == pytest.approx(2 * base["diff_vpp"], rel=1e-9)
    assert double["average_psd_dbm_per_mhz"] - base["average_psd_dbm_per_mhz"] == pytest.approx(6.02, abs=0.01)
    assert double["gaussian_correlation"] == pytest.approx(base["gaussian_correlation"], abs=1e-9)
    # every delay 1.25x longer (a slow corner): the envelope is ~1.25x wider
    slow = design.stretch_predictions(design.delay_scaled(d, 1.25))
    assert slow["envelope_fwhm_ns"] / base["envelope_fwhm_ns"] == pytest.approx(1.25, rel=0.02)


@pytest.mark.parametrize("error_lsb, fwhm_max, rho_min, psd_max, vpp_min", [
    (0.5, 0.955, 0.946, -69.72, 0.491),
    (1.0, 0.965, 0.945, -69.55, 0.482),
])
def test_weight_error_sensitivity(error_lsb, fwhm_max, rho_min, psd_max, vpp_min):
    # worst over all 16 sign patterns of +/-error on the four taps: a DAC within |INL| <= 1 LSB moves the
    # stretch figures by a few percent at most, each the bad way from nominal (a min taken for a max would not)
    d = design.proposed_design()
    nominal = design.stretch_predictions(d)
    worst = design.weight_error_sensitivity(d, error_lsb)
    assert nominal["envelope_fwhm_ns"] < worst["envelope_fwhm_ns"] <= fwhm_max
    assert nominal["gaussian_correlation"] > worst["gaussian_correlation"] >= rho_min
    assert nominal["average_psd_dbm_per_mhz"] < worst["average_psd_dbm_per_mhz"] <= psd_max
    assert nominal["diff_vpp"] > worst["diff_vpp"] >= vpp_min


def test_weight_errors_from_a_dac_inl():
    d = design.proposed_design()
    inl = np.zeros(32)
    inl[19] = 1.0                               # +1 LSB at the outer taps' code
    p = design.stretch_predictions(d, weights.errors_from_inl(d.codes, inl))
    assert p == design.stretch_predictions(replace(d, codes=(20, 31, 31, 20)))


def test_design_input_errors():
    with pytest.raises(PatapError, match="4 codes"):
        design.stretch_predictions(replace(design.proposed_design(), codes=(31, 31)))
    with pytest.raises(PatapError):
        design.delay_scaled(design.proposed_design(), 0.0)
    with pytest.raises(PatapError):
        synthesis.sigma_from_fwhm_s(-1e-12)
