"""The 5-bit cs DAC over mismatch at every PVT point: the full sign-off's schematic Monte Carlo (docs/signoff/cs.json,
`patap signoff cs`: 40 samples a point at seed 11, the dies `patap dnl cs --mc 40 --seed 11` draws, through the same
function and seeds), its figures on the outputs at VDD/2 against the spec table and against the hand equations of
milestone 1 at each point. CI holds that summary to the sources and to the session's short form; `patap dnl` itself
is run at a short count in tests/test_commands.py, whose samples are held to this run's first samples.

The cs DAC's design targets at 5 bits sit inside the table's rows, so that the rows hold on margin for seeds
nobody has run: worst |DNL| over a point's 40 samples 0.35 LSB (the row: 0.5) and worst |INL| 0.7 LSB (the row:
1.0); the cs sizing holds them (blocks/cs/sizing.py). The hand equations (the unit's mismatch measured by
patap.characterise at that point, propagated to each carry step and to full scale) must predict each Monte Carlo
sigma within 20 %.
"""
import math

import numpy as np
import pytest

from conftest import full_signoff
from patap import spec
from patap.blocks.cs.sizing import DNL_DESIGN_TARGET_LSB as DNL_TARGET_LSB
from patap.blocks.cs.sizing import INL_DESIGN_TARGET_LSB as INL_TARGET_LSB

HAND_AGREEMENT = 0.2


@pytest.fixture(scope="module")
def mc():
    """(the full sign-off's schematic Monte Carlo, the printout: none, the run is the committed one)."""
    return full_signoff("cs")["mc"]["schematic"], ""


def test_every_pvt_point_runs_its_40_samples(mc):
    data, _ = mc
    m = spec.monte_carlo()
    assert data["count"] == m["count"] and data["seed"] == m["seed"]
    assert sorted(data["points"]) == sorted(f"{c.name}/{t:g}" for c in spec.corners() for t in spec.temperatures())
    for name, p in data["points"].items():
        assert p["corner"] == name.split("/")[0] and p["temp"] == name.split("/")[1]
        assert p["vdd2"]["count"] == m["count"] and len(p["vdd2"]["full_scale_current"]) == m["count"]


def test_each_point_meets_the_rows_and_the_design_targets(mc):
    data, _ = mc
    fs_row = spec.row("full_scale_current")
    for name, p in data["points"].items():
        s = p["vdd2"]
        assert s["sigma_dnl_major_carry_lsb"] <= spec.row("dnl_sigma_major_carry")["max"], name
        assert s["dnl_abs_max"] <= DNL_TARGET_LSB and s["inl_abs_max"] <= INL_TARGET_LSB, name
        assert s["monotonic_count"] == s["count"], name
        assert fs_row["min"] <= s["full_scale_min"] and s["full_scale_max"] <= fs_row["max"], name
        assert s["full_scale_sigma_rel"] <= spec.row("full_scale_sigma_rel")["max"], name


def _sampling_band(n: int, p: float = 0.005) -> tuple[float, float]:
    """The two-sided 99 % interval of a sample sigma over its true value, n samples (chi-square, n-1 dof)."""
    from scipy.stats import chi2
    return math.sqrt(chi2.ppf(p, n - 1) / (n - 1)), math.sqrt(chi2.ppf(1 - p, n - 1) / (n - 1))


def test_hand_equations_predict_each_sigma_within_20_percent(mc):
    """The hand equations against the Monte Carlo at every point.

    The model: each carry's and the full scale's sigma follow from the unit's sigma by exact algebra (independent
    units; the numpy model fed each sample's unit currents reproduces its ngspice INL/DNL to 1e-5 LSB), so the
    model's accuracy is the unit's: per point, 31 units x 40 samples (about +/-2 % sampling error), within 20 %.
    A carry or full-scale sigma of one point rests on 40 samples and scatters +/-11 % by itself: per point it must
    lie within 20 % of the hand value widened by its own 99 % sampling interval; pooled over the three corners
    at each temperature (3 x 40 independent samples, +/-6.5 %) within 20 %, as the unit is.
    """
    data, _ = mc
    n = data["count"]
    low, high = _sampling_band(n)
    temps = sorted({p["temp"] for p in data["points"].values()}, key=float)
    for name, p in data["points"].items():
        hand, s = p["predicted"], p["vdd2"]
        assert p["sigma_unit_rel"] == pytest.approx(hand["sigma_unit"], rel=HAND_AGREEMENT), name
        pairs = [(s["sigma_dnl_carries_lsb"][c], hand["sigma_dnl_lsb"][c]) for c in ("7->8", "15->16")]
        pairs.append((s["full_scale_sigma_rel"], hand["full_scale_sigma_rel"]))
        for measured, predicted in pairs:
            assert (1 - HAND_AGREEMENT) * low <= measured / predicted <= (1 + HAND_AGREEMENT) * high, name
    for t in temps:
        points = [p for p in data["points"].values() if p["temp"] == t]
        for key, hand_of in ((c, lambda h, c=c: h["sigma_dnl_lsb"][c]) for c in ("7->8", "15->16")):
            measured = math.sqrt(np.mean([p["vdd2"]["sigma_dnl_carries_lsb"][key] ** 2 for p in points]))
            predicted = math.sqrt(np.mean([hand_of(p["predicted"]) ** 2 for p in points]))
            assert measured == pytest.approx(predicted, rel=HAND_AGREEMENT), (t, key)
        measured = math.sqrt(np.mean([p["vdd2"]["full_scale_sigma_rel"] ** 2 for p in points]))
        predicted = math.sqrt(np.mean([p["predicted"]["full_scale_sigma_rel"] ** 2 for p in points]))
        assert measured == pytest.approx(predicted, rel=HAND_AGREEMENT), (t, "full scale")
    # the numpy model fed every sample's unit currents reproduces its ngspice INL/DNL
    assert data["check"]["model_from_units_inl_max_diff_lsb"] < 0.1
    assert data["check"]["model_from_units_dnl_max_diff_lsb"] < 0.1
