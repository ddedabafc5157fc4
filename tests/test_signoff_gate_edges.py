"""Sign-off gates held just past and just inside their limits, on synthetic results (no tool runs): the drawn area
read twice (gdstk against KLayout), the V-to-I's missing-code threshold (an offset of -1 LSB), and the DAC
sign-off's two second readings, the .op bench's full scale (0.5 %) and the numpy model's INL (the
specification's 0.1 LSB)."""
import json

import numpy as np
import pytest

from patap import blocks, flow
from patap.blocks.vtoi import bench as vtoi_bench, signoff as vtoi_signoff
from patap.simulate import dac as benches, dac_signoff

REL = 1e-3       # "just": one part in a thousand of the limit
A = flow.AREA_AGREEMENT


# ---- the drawn area, gdstk against KLayout ------------------------------------------------------------------

def _area(klayout_um2: float, gdstk_um2: float = 1000.0) -> dict:
    return {"area": {"area_um2": gdstk_um2, "klayout_area_um2": klayout_um2}}


@pytest.mark.parametrize("klayout_um2, agrees", [
    (1000.0, True),
    (1000.0 * (1 + (1 - REL) * A), True), (1000.0 * (1 - (1 - REL) * A), True),     # just inside, each side
    (1000.0 * (1 + (1 + REL) * A), False), (1000.0 * (1 - (1 + REL) * A), False),   # just past, each side
    # the limit itself, in numbers: the two tools read the same polygons and agree to rounding (1e-6)
    (1000.0005, True), (999.9995, True), (1000.002, False), (999.998, False),
])
def test_area_agreement_at_its_edges(klayout_um2, agrees):
    misses = flow.layout_misses(_area(klayout_um2))
    assert (misses == []) is agrees, misses
    # the same with the two readings swapped: neither tool is the reference
    assert (flow.layout_misses(_area(1000.0, klayout_um2)) == []) is agrees
    if not agrees:
        assert "drawn area" in misses[0] and "KLayout" in misses[0]


# ---- the V-to-I's missing code: an offset of -1 LSB or below --------------------------------------------------

SIZING = {"v_fs": 0.4, "bits": 5}
LSB_V = SIZING["v_fs"] / (2 ** SIZING["bits"] - 1)


def _offsets(worst_lsb: float) -> dict:
    """Eight samples' offsets, the worst at `worst_lsb`, the others well inside; gains all alike."""
    vos = np.array([worst_lsb, -0.3, -0.1, 0.0, 0.1, 0.2, 0.3, 0.4]) * LSB_V
    return {"offset_iout_v": vos, "offset_vx_v": vos, "gain_s": np.full(vos.size, 1e-4),
            "gain_vx": np.ones(vos.size)}


@pytest.mark.parametrize("worst_lsb, missing", [
    (-1.0 - REL, 1),     # just past: code 1 gives no current, as code 0 does
    (-1.0, 1),           # at the limit: code 1's current is exactly zero, code 0's too
    (-1.0 + REL, 0),     # just inside: code 1 still gives a current
    (-0.5, 0),
])
def test_missing_code_threshold_at_minus_one_lsb(worst_lsb, missing):
    point = vtoi_bench.mc_point_figures(SIZING, _offsets(worst_lsb))
    assert point["missing_code_samples"] == missing
    assert point["first_step_min_lsb"] == pytest.approx(1.0 + worst_lsb)
    # the sign-off misses on it (every other gate of this result passes)
    result = {"figures": {}, "mc": {"schematic": {"count": 8, "seed": 11, "points": {"tt/27": point}}}}
    misses = vtoi_signoff.misses(result)
    if missing:
        assert len(misses) == 1 and misses[0].startswith("missing code at tt/27/schematic: 1 of 8 samples"), misses
    else:
        assert misses == []


# ---- the DAC sign-off's second readings ---------------------------------------------------------------------

FS = 40.0e-6
F = dac_signoff.FULL_SCALE_AGREEMENT_REL     # the .op bench's full scale against the sweep's
M = dac_signoff.MODEL_INL_AGREEMENT_LSB      # a numpy model's INL against ngspice's


def _point(op_meter: float = FS, op_kcl: float = FS, model_inl_diff: float = 0.0) -> dict:
    """One PVT point on the vdd2 load as signoff.json keeps it: the sweep's full scale, the .op bench's two
    readings of it and the numpy models' distance from ngspice's INL/DNL."""
    model = {"inl_abs_max": 0.01, "dnl_abs_max": 0.01, "monotonic": True, "dnl_max_diff_lsb": 0.0}
    return {"full_scale_current": FS, "supply_current": 41e-6, "monotonic": True, "inl_abs_max": 0.01,
            "dnl_abs_max": 0.01, "output_compliance_v": 0.35,
            "check": {"full_scale_current_op_meter": op_meter, "full_scale_current_op_kcl": op_kcl,
                      "supply_current_op": 41e-6,
                      "model_from_bits": {**model, "inl_max_diff_lsb": 0.0},
                      "model_from_units": {**model, "inl_max_diff_lsb": model_inl_diff}}}


def _tap_point() -> dict:
    """The tap load: no .op bench, the model fed its own sweep."""
    return {"full_scale_current": FS, "supply_current": 41e-6, "monotonic": True, "inl_abs_max": 0.01,
            "dnl_abs_max": 0.01, "tap_input_v": 0.9, "tap_margin_v": 0.3,
            "check": {"model_from_bits": {"inl_abs_max": 0.01, "dnl_abs_max": 0.01, "monotonic": True,
                                          "inl_max_diff_lsb": 0.0, "dnl_max_diff_lsb": 0.0}}}


def _mc(inl_diff: float = 0.0) -> dict:
    return {"count": 8, "seed": 11, "loads": ["vdd2"], "points": {},
            "check": {"model_from_bits_inl_max_diff_lsb": 0.0, "model_from_bits_dnl_max_diff_lsb": 0.0,
                      "model_from_units_inl_max_diff_lsb": inl_diff, "model_from_units_dnl_max_diff_lsb": 0.0}}


def _result(point: dict | None = None, mc_inl_diff: float = 0.0) -> dict:
    """A DAC sign-off at one corner, both views and loads, with its Monte Carlo on both views: the DAC benches'
    part of a signoff.json."""
    return json.loads(json.dumps({
        "block": "cs", "points": ["tt/27"],
        "figures": {"tt": {"schematic": {"27": point or _point()}, "schematic_tap": {"27": _tap_point()},
                           "extracted": {"27": _point()}, "extracted_tap": {"27": _tap_point()}}},
        "mc": {"schematic": _mc(mc_inl_diff), "extracted_tt": _mc()}}))


def test_the_clean_dac_result_has_no_miss():
    assert dac_signoff.misses(_result()) == []
    # every DAC's sign-off module is this one, or one that adds its own benches' misses to these (the string's tree
    # leakage and settling): flow.signoff_misses reads these misses either way
    missing_mc = _result()
    del missing_mc["mc"]["schematic"]
    assert dac_signoff.misses(missing_mc) == ["no Monte Carlo on the schematic"]
    for name in blocks.DACS:
        module = blocks.get(name).signoff_benches()
        assert module is dac_signoff or dac_signoff.misses(missing_mc) == module.misses(missing_mc)[:1], name


def test_the_second_readings_are_sign_off_misses():
    """Through the whole sign-off verdict (flow.signoff_misses), tools and layout clean: each disagreement just past
    its limit is a miss of the sign-off, as the tap margin is."""
    def whole(result):
        result.update({"bits": 5, "drc": {"klayout": 0, "magic": 0, "klayout_rules": {}, "magic_rules": {}},
                       "lvs": {"match": True, "summary": "Circuits match uniquely."},
                       "layout_checks": {"guard_ring": {"ok": True, "message": "closed"}},
                       "area_um2": 1000.0, "area": {"area_um2": 1000.0, "klayout_area_um2": 1000.0},
                       "rc": {"ngspice()": {"netlist": "a.spice"}}, "steps": {}})
        return [m for m in flow.signoff_misses(result) if not m.startswith("spec row")]
    assert whole(_result()) == []
    assert whole(_result(_point(op_kcl=FS * (1 + (1 + REL) * F))))[0].startswith("full scale at tt/27C/schematic")
    assert whole(_result(mc_inl_diff=(1 + REL) * M))[0].startswith("numpy model model_from_units in the Monte Carlo")


@pytest.mark.parametrize("reading", ["op_meter", "op_kcl"])
@pytest.mark.parametrize("factor, agrees", [
    (1 + (1 - REL) * F, True), (1 - (1 - REL) * F, True),      # just inside, high and low
    (1 + (1 + REL) * F, False), (1 - (1 + REL) * F, False),    # just past, high and low
])
def test_full_scale_agreement_at_its_edges(reading, factor, agrees):
    """The .op bench's reading (either ammeter) against the sweep's full scale: a sign-off miss just past 0.5 %."""
    result = _result(_point(**{reading: FS * factor}))
    misses = dac_signoff.misses(result)
    assert (misses == []) is agrees, misses
    if not agrees:
        assert misses[0].startswith("full scale at tt/27C/schematic") and ".op bench" in misses[0]
    assert dac_signoff.full_scale_rel_diff(result["figures"]["tt"]["schematic"]["27"]) == \
        pytest.approx((1 - REL if agrees else 1 + REL) * F)


def test_full_scale_agreement_is_the_benches_own():
    """The bench records full_scale_agrees with the same limit the sign-off gates on; a dead output the .op bench
    sees a current in is a miss, not a division by zero; the tap load (no .op bench) has no reading."""
    assert F == benches.FULL_SCALE_CHECK_REL == 0.005
    dead = _point(op_meter=1e-9)
    dead["full_scale_current"] = 0.0
    assert dac_signoff.full_scale_rel_diff(dead) == float("inf")
    assert dac_signoff.agreement_misses(dead, "x")[0].startswith("full scale at x")
    assert dac_signoff.full_scale_rel_diff(_tap_point()) is None


@pytest.mark.parametrize("diff, agrees", [
    (0.0, True), ((1 - REL) * M, True), (M, True),          # "within 0.1 LSB": the limit itself is inside
    ((1 + REL) * M, False), (float("nan"), False),         # just past; a model that gave no number
])
def test_model_inl_agreement_at_its_edges(diff, agrees):
    """The specification's "a numpy DAC model fed the extracted unit values must match ngspice INL within
    0.1 LSB": at a point (schematic and extracted, either load) and in a Monte Carlo sample."""
    assert M == 0.1
    for view in ("schematic", "extracted", "schematic_tap", "extracted_tap"):
        result = _result()
        result["figures"]["tt"][view]["27"]["check"]["model_from_bits"]["inl_max_diff_lsb"] = diff
        misses = dac_signoff.misses(result)
        assert (misses == []) is agrees, (view, misses)
        if not agrees:
            assert misses == [m for m in misses if m.startswith(f"numpy model model_from_bits at tt/27C/{view}:")]
    misses = dac_signoff.misses(_result(_point(model_inl_diff=diff)))      # the model fed each unit's current
    assert (misses == []) is agrees, misses
    if not agrees:
        assert misses[0].startswith("numpy model model_from_units at tt/27C/schematic:")
    misses = dac_signoff.misses(_result(mc_inl_diff=diff))
    assert (misses == []) is agrees, misses
    if not agrees:
        assert "numpy model model_from_units in the Monte Carlo on schematic" in misses[0]


def test_model_inl_agreement_reads_what_the_bench_computes():
    """benches.model_check, fed a model whose code 9 is off ngspice's by d LSB of the end-point line, reports an
    INL distance of d (codes 0 and full scale fixed, so the line does not move): the gate's input is in LSB."""
    bits = 5
    simulated = np.arange(2 ** bits) * 1.25e-6
    lin = benches.linearity(simulated)
    for d in ((1 - REL) * M, (1 + REL) * M):
        model = simulated.copy()
        model[9] += d * 1.25e-6
        found = benches.model_check(lin, model)["inl_max_diff_lsb"]
        assert found == pytest.approx(d, rel=1e-9)
        point = _point()
        point["check"]["model_from_units"]["inl_max_diff_lsb"] = found
        assert bool(dac_signoff.agreement_misses(point, "x")) is (d > M)
