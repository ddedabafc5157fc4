"""First-order sigma of DNL/INL from a numpy model: against closed forms, and against a numpy Monte Carlo of the
same model (the r2r ladder, the string, a binary current array)."""
import math

import numpy as np
import pytest

from patap.blocks.r2r import model as r2r_model
from patap.blocks.string import model as string_model
from patap.errors import PatapError
from patap.figures import sensitivity as sens
from patap.figures.dac_model import currents_from_units
from patap.sizing import equations as eq

BITS = 5
MC_SAMPLES = 4000      # sample sigma within about 2.2 % (1/sqrt(2n)) of the truth at 1 sigma
MC_TOLERANCE = 0.08    # first order against Monte Carlo: 3.5 sample-sigmas of agreement


def unit_array(p):
    """A binary array of 2^N - 1 unit currents (bit b has 2^b of them): the cs DAC's model."""
    unit_bits = [b for b in range(BITS) for _ in range(1 << b)]
    return currents_from_units(p["units"], unit_bits, BITS)


UNITS = {"units": np.full(2 ** BITS - 1, 1e-6)}


def ladder():
    r = 30e3
    return {"r_leg": np.full((BITS, 2), r), "r_series": np.full(BITS - 1, r), "r_term": np.full(2, r),
            "ron_ref": 0.0, "ron_gnd": 0.0, "ron_term": 0.0, "v_ref": 0.465, "r_rail": 0.0, "r_vi": 11e3,
            "v_os": 0.0}


def test_unit_array_matches_the_closed_forms():
    """cs: DNL at the carry into bit b has var sigma^2 (2^(b+1) - 1 - 1/M); INL at k: sigma^2 k (M-k) / M."""
    sigma = 0.02
    r = sens.propagate(unit_array, UNITS, {"units": sens.Spread(sigma)})
    for label, b in (("7->8", 3), ("15->16", 4)):
        assert sens.carry_sigmas(r, BITS)[label] == pytest.approx(eq.carry_dnl_sigma_lsb(sigma, BITS, b), rel=1e-4)
    for k in (7, 8, 15, 16):
        assert r["inl"][k] == pytest.approx(eq.inl_sigma_lsb(sigma, BITS, k), rel=1e-4)
    assert r["inl"][0] == pytest.approx(0, abs=1e-9) and r["inl"][-1] == pytest.approx(0, abs=1e-9)
    assert r["full_scale_rel"] == pytest.approx(sigma / math.sqrt(31), rel=1e-4)


@pytest.mark.parametrize("case", ["units", "ladder", "string"])
def test_first_order_agrees_with_monte_carlo(case):
    if case == "units":
        model, nominal, spreads = unit_array, UNITS, {"units": sens.Spread(0.02)}
    elif case == "ladder":
        model, nominal = r2r_model.currents, ladder()
        spreads = {k: sens.Spread(0.007) for k in ("r_leg", "r_series", "r_term")}
        spreads["v_os"] = sens.Spread(2e-3, relative=False)
    else:
        model = string_model.currents
        nominal = {"r_seg": np.full(2 ** BITS, 7e3), "i_string": 2e-6, "r_vi": 11e3, "v_os": 0.0}
        spreads = {"r_seg": sens.Spread(0.016), "i_string": sens.Spread(0.03)}
    first = sens.propagate(model, nominal, spreads)
    mc = sens.monte_carlo(model, nominal, spreads, MC_SAMPLES, seed=7)
    for label in ("7->8", "15->16"):
        assert sens.carry_sigmas(mc, BITS)[label] == pytest.approx(sens.carry_sigmas(first, BITS)[label],
                                                                   rel=MC_TOLERANCE)
    for k in (7, 8, 15, 16):
        assert mc["inl"][k] == pytest.approx(first["inl"][k], rel=MC_TOLERANCE)
    assert mc["full_scale_rel"] == pytest.approx(first["full_scale_rel"], rel=MC_TOLERANCE)
    # the shares add up in quadrature to the total
    total = np.sqrt(sum(s["dnl"] ** 2 for s in first["by_parameter"].values()))
    assert np.allclose(total, first["dnl"])


def test_monte_carlo_is_reproducible_by_seed():
    spreads = {"units": sens.Spread(0.02)}
    a = sens.monte_carlo(unit_array, UNITS, spreads, 50, seed=3)
    b = sens.monte_carlo(unit_array, UNITS, spreads, 50, seed=3)
    c = sens.monte_carlo(unit_array, UNITS, spreads, 50, seed=4)
    assert np.array_equal(a["dnl"], b["dnl"]) and not np.array_equal(a["dnl"], c["dnl"])


def test_a_ladder_that_is_twice_as_mismatched_has_twice_the_sigma():
    one = sens.propagate(r2r_model.currents, ladder(), {"r_leg": sens.Spread(0.005)})
    two = sens.propagate(r2r_model.currents, ladder(), {"r_leg": sens.Spread(0.010)})
    assert np.allclose(two["dnl"], 2 * one["dnl"], rtol=1e-3)


def test_bad_spreads_are_one_line_errors():
    with pytest.raises(PatapError, match="do not have"):
        sens.propagate(unit_array, UNITS, {"xx": sens.Spread(0.01)})
    with pytest.raises(PatapError, match="absolute"):
        sens.propagate(r2r_model.currents, ladder(), {"v_os": sens.Spread(0.01)})
    with pytest.raises(PatapError, match="at least 2"):
        sens.monte_carlo(unit_array, UNITS, {"units": sens.Spread(0.01)}, 1, seed=1)
