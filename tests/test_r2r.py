"""r2r: the res_high_po_0p35 and switch hand equations, the ladder model and the hand sizing, each against ngspice.

One module fixture runs every ngspice process (at most 3 at once): the ladder alone with an ideal rail at tt/27 C
and at ss/1.62 V (-40 and 125 C), with its devices alone beside it; and the whole DAC's
schematic on the common benches at tt (-40, 27, 125 C). The ladder bench's resistors (each 2R leg and the
termination one resistor of the 2R length, the series R units) are set to deliberately unequal lengths (3 %, fixed
seed) by an edit of its netlist text, so that its INL is a few tenths of an LSB and the model has something to
predict. The rail buffer's own OTA is held to its hand offset budget, gain and tail current.
"""
import math

import numpy as np
import pytest

from patap import kit
from patap.blocks import r2r
from patap.blocks.r2r import model, sizing
from patap.errors import PatapError
from patap.figures import linearity as lin
from patap.simulate.ngspice import Run, read_wrdata
from patap.sizing import resistor

from conftest import whole_dac_beside
from faults.netlist import with_lengths

BITS = 5
# The V-to-I's interface as r2r and string read it, for the tests of the ladder and string alone (they must not
# move when the V-to-I's sizing does): the V-to-I's milestone-1 numbers, 0.40 V in for 40 uA out, a 2 uA bias unit.
STANDIN_VTOI = {"block": "vtoi", "cell": "vtoi_b5", "ota_cell": "vtoi_ota_b5", "v_fs": 0.40, "r_vi_ohm": 10000.0,
                "resistor": {"model": "sky130_fd_pr__res_high_po_0p35", "units": 2, "l": 19.13},
                "reference_current": 2e-6,
                "bias": {"unit_current": 2e-6, "device": {"model": "sky130_fd_pr__pfet_01v8", "w": 12.3, "l": 6.0}},
                "devices": {"ota_in": {"model": "sky130_fd_pr__pfet_01v8", "w": 7.9, "l": 1.6, "m": 8}},
                "predicted": {"area_um2": 1557.0, "supply_current_own": 6e-6, "ota_current": 2e-6, "ota_gm": 18.6e-6,
                              "ota_gain": 229.0, "offset_sigma_v": 0.97e-3, "bias_copy_sigma_rel": 0.0148,
                              "r_vi_sigma_rel": 0.0062, "input_capacitance": 455e-15, "phase_margin_deg": 64.0,
                              "offset_sigma_lsb": 0.087, "output_compliance_v": 0.41}}


LENGTH_SPREAD = 0.03
LENGTH_SEED = 3
LADDER_POINTS = [("tt", "tt", 1.8, [27.0]), ("ss", "ss", 1.62, [-40.0, 125.0])]
WORKERS = 3


@pytest.fixture(scope="module")
def sized():
    return sizing.size(BITS, 40e-6, STANDIN_VTOI)


@pytest.fixture(scope="module")
def lengths(sized):
    rng = np.random.default_rng(LENGTH_SEED)
    nominal = {name: sized["devices"][r2r.resistor_device(name)]["l"] for name, _, _ in r2r.resistors(sized)}
    return {name: round(l * (1 + LENGTH_SPREAD * rng.standard_normal()), 2) for name, l in nominal.items()}


@pytest.fixture(scope="module")
def spice(sized, lengths, tmp_path_factory):
    """Every ngspice run of this module, in parallel: {"ladder": {(process, temp): rows}, "dac": {...} or None}."""
    root = tmp_path_factory.mktemp("r2r")
    lib = str(kit.model_lib())
    runs = [Run(f"ladder_{name}", root / f"ladder_{name}",
                with_lengths(r2r.ladder_bench(sized, name, section, vdd, temps, lib), lengths),
                ("ladder.txt", "devices.txt"))
            for name, section, vdd, temps in LADDER_POINTS]
    dac, done = whole_dac_beside("r2r", runs, root, WORKERS)
    ladder = {}
    for name, section, _, temps in LADDER_POINTS:
        rows = read_wrdata(done[f"ladder_{name}"].files["ladder.txt"])
        devices = read_wrdata(done[f"ladder_{name}"].files["devices.txt"])
        for t in temps:
            ladder[(section, t)] = {"vin": np.array([r["vin"] for r in rows if r["temp_c"] == t]),
                                    "i_rail": np.array([r["i_rail"] for r in rows if r["temp_c"] == t]),
                                    "devices": next(r for r in devices if r["temp_c"] == t)}
    return {"ladder": ladder, "dac": dac}


# ---- res_high_po_0p35 ----------------------------------------------------------------------------------------
def test_resistance_equation_reproduces_flow_notes():
    for l_um, ohm in ((5, 5.94e3), (10, 10.9e3), (20, 20.9e3)):
        assert resistor.r_ohm(l_um) == pytest.approx(ohm, rel=0.005)
    assert resistor.l_um_for(resistor.r_ohm(12.34)) == pytest.approx(12.34, abs=0.005)


def test_measured_mismatch_against_flow_notes_and_falls_with_length():
    """patap's own resistor Monte Carlo (patap.characterise) against the FLOW-NOTES pair figures, an independent
    measurement: pair sigma = sqrt2 x one resistor's."""
    for l_um, pair in resistor.PAIR_SIGMA_REL_MEASURED.items():
        assert math.sqrt(2) * resistor.sigma_rel(l_um) == pytest.approx(pair, rel=0.1), l_um
        assert resistor.sigma_rel_pair_fit(l_um) == pytest.approx(pair, rel=0.05)
    lengths = [2.5, 5, 10, 20, 40]
    sigmas = [resistor.sigma_rel(l) for l in lengths]
    assert all(a > b for a, b in zip(sigmas, sigmas[1:]))
    target = resistor.sigma_rel(30.0)
    assert resistor.l_um_for_sigma(target) == pytest.approx(30.0, abs=0.02)
    with pytest.raises(PatapError, match="longer than patap has measured"):
        resistor.l_um_for_sigma(resistor.sigma_rel(40.0) / 2)


def test_temperature_moves_the_body_only():
    # a short resistor (more head) drifts less than a long one; both rise with temperature
    assert 1.0 < resistor.temperature_factor(5, 125) < resistor.temperature_factor(40, 125) < 1.07
    assert resistor.temperature_factor(40, -40) < resistor.temperature_factor(5, -40) < 1.0


def test_resistor_equation_errors():
    with pytest.raises(PatapError, match="process 'xx'"):
        resistor.r_ohm(10, process="xx")
    with pytest.raises(PatapError, match="positive"):
        resistor.r_ohm(0)
    with pytest.raises(PatapError, match="below"):
        resistor.l_um_for(1000.0)


@pytest.mark.tools
@pytest.mark.parametrize("point", [("tt", 27.0), ("ss", -40.0), ("ss", 125.0)])
def test_resistor_against_ngspice(spice, sized, point):
    d = spice["ladder"][point]["devices"]
    process, temp = point
    assert d["r_unit"] == pytest.approx(resistor.r_ohm(sized["devices"]["unit"]["l"], temp, process), rel=0.005)
    # the one-unit 2R: twice R at tt/27 C (heads once), and its own drift elsewhere
    assert d["r_two_r"] == pytest.approx(resistor.r_ohm(sized["devices"]["two_r"]["l"], temp, process), rel=0.005)
    if point == ("tt", 27.0):
        assert d["r_two_r"] == pytest.approx(2 * d["r_unit"], rel=0.002)
    assert d["r_5um"] == pytest.approx(resistor.r_ohm(5.0, temp, process), rel=0.005)


# ---- switches ---------------------------------------------------------------------------------------------------
def test_switch_equation_is_monotonic_and_inverts():
    assert sizing.switch_ron_ohm(4, 0.0) > sizing.switch_ron_ohm(8, 0.0)
    assert sizing.switch_ron_ohm(4, 0.4) > sizing.switch_ron_ohm(4, 0.0)
    assert sizing.switch_ron_ohm(4, 0.465, "ss", 125) > sizing.switch_ron_ohm(4, 0.465, "ss", -40)
    w = sizing.switch_w_for_ron_um(200.0, 0.465, "ss", 125)
    assert sizing.switch_ron_ohm(w, 0.465, "ss", 125) == pytest.approx(200.0, rel=0.005)
    with pytest.raises(PatapError, match="no fit for W"):
        sizing.switch_ron_ohm(1.0, 0.0)
    with pytest.raises(PatapError, match="no fit for xx"):
        sizing.switch_ron_ohm(4, 0.0, "xx", 27)
    with pytest.raises(PatapError, match="off"):
        sizing.switch_ron_ohm(4, 1.0, "ss", 27)


@pytest.mark.tools
@pytest.mark.parametrize("point", [("tt", 27.0), ("ss", -40.0), ("ss", 125.0)])
def test_switch_on_resistance_against_ngspice(spice, sized, point):
    """Both switches at their own source voltage: the rail switch at v_ref, the vss switch at 0 V."""
    d = spice["ladder"][point]["devices"]
    dev = sized["devices"]
    assert d["ron_ref"] == pytest.approx(sizing.switch_ron_ohm(dev["sw_ref"]["w"], sized["v_ref"], *point), rel=0.08)
    assert d["ron_gnd"] == pytest.approx(sizing.switch_ron_ohm(dev["sw_gnd"]["w"], 0.0, *point), rel=0.08)
    # the sizing's promise at its worst point, measured: Ron / 2R within the budget (and 10 % of slack)
    if point == ("ss", 125.0):
        assert max(d["ron_ref"], d["ron_gnd"]) / d["r_two_r"] <= 1.1 * sizing.RON_FRACTION_MAX


@pytest.mark.tools
@pytest.mark.parametrize("point", [("tt", 27.0), ("ss", 125.0), ("ss", -40.0)])
def test_bleed_current_against_ngspice(spice, sized, point):
    """The bleed sinks about its hand current at tt/27 C and never less than the low factor the phase margin
    rests on (ss/125 C is the weakest point)."""
    i = spice["ladder"][point]["devices"]["i_bleed"]
    if point == ("tt", 27.0):
        assert i == pytest.approx(sizing.BLEED_CURRENT_A, rel=0.3)
    assert i >= sizing.BLEED_LOW_FACTOR * sizing.BLEED_CURRENT_A


def test_buffer_compensation_meets_its_phase_margin(sized):
    """The MOS capacitor keeps the target at the worst PVT point of each code; 0.01 um smaller it does not."""
    pm = sized["design"]["phase_margin_deg"]
    assert len(pm) == 2 and min(pm.values()) >= sizing.PHASE_MARGIN_TARGET_DEG
    side = sized["devices"]["comp_cap"]["w"]
    assert sized["devices"]["comp_cap"]["l"] == side
    worst = lambda s: min(min(v.values()) for v in sizing.buffer_margins(sized, s).values())  # noqa: E731
    assert worst(side) >= sizing.PHASE_MARGIN_TARGET_DEG > worst(round(side - 0.01, 2))
    assert sizing.compensation_side_um(sized, sizing.PHASE_MARGIN_TARGET_DEG) == side


def one_pole_loop(**kw) -> dict:
    """A buffer loop with one pole (the gate) and every other lag moved far away: unity gain at 1 MHz."""
    loop = {"gm_in": 2 * math.pi * 1e6 * 1e-12, "g_out": 1e-9, "c_gate": 1e-12, "gm_load": 1.0, "c_mirror": 1e-18,
            "z_in_hz": 1e15, "z_mirror_hz": 1e15, "g_vr": 1.0, "c_gs_vr": 1e-18, "c_vr": 1e-18, "gm_f": 1.0,
            "gmb_f": 0.0, "gds_f": 0.0, "g_rail": 0.0, "c_gs_f": 0.0, "c_rail": 1e-18, "a2_over_r_th": 0.0,
            "tau_vin_s": 1e-9}
    return dict(loop, **kw)


def test_buffer_loop_model_limits():
    """The pure loop model: one pole gives 90 degrees at 1 MHz; a rail pole takes atan(f_u / p); a pair whose
    other input floats (c_vr = c_gs, R huge) keeps 2/3 of its gain at high frequency; the ladder's path to the
    V-to-I's input loads the follower with a2 / R_th more at high frequency."""
    one = one_pole_loop()
    assert sizing.buffer_unity_gain_hz(one) == pytest.approx(1e6, rel=1e-3)
    assert sizing.buffer_phase_margin_deg(one) == pytest.approx(90.0, abs=0.1)
    # the rail's pole at 1 MHz (gm_f / C_rail = 2 pi 1 MHz), the crossover near it
    rail = one_pole_loop(gm_f=2 * math.pi * 1e6 * 1e-12, c_rail=1e-12, gm_in=2 * math.pi * 1.554e6 * 1e-12)
    assert sizing.buffer_phase_margin_deg(rail) == pytest.approx(
        180 - 90 - math.degrees(math.atan(sizing.buffer_unity_gain_hz(rail) / 1e6)), abs=0.1)
    # vr floating: at high frequency k -> c_gs / (c_gs + c_vr) = 1/2, and the pair sees 2 (1 - k) / (2 - k) = 2/3
    half = one_pole_loop(g_vr=1e-12, c_gs_vr=1e-12, c_vr=1e-12)
    assert abs(sizing.buffer_loop_gain(1e8, half)) == pytest.approx(abs(sizing.buffer_loop_gain(1e8, one)) * 2 / 3,
                                                                    rel=1e-3)
    # the ladder: at high frequency the rail sees a2 / R_th more (the V-to-I's input capacitance shorted)
    ladder = one_pole_loop(gm_f=1e-4, a2_over_r_th=1e-4, tau_vin_s=1e-3)
    assert abs(sizing.buffer_loop_gain(1e5, ladder)) == pytest.approx(abs(sizing.buffer_loop_gain(1e5, one)) / 2,
                                                                      rel=1e-3)


# ---- the ladder model ----------------------------------------------------------------------------------------
def hand_params(sized, lengths, process, temp, with_switches=True):
    """Ladder model parameters from the hand equations at one PVT point, each unit at its drawn length."""
    r = lambda name: resistor.r_ohm(lengths[name], temp, process)  # noqa: E731
    dev = sized["devices"]
    return {"r_leg": np.array([r(f"leg{i}") for i in range(BITS)]),
            "r_series": np.array([r(f"ser{i}") for i in range(BITS - 1)]),
            "r_term": np.array([r("term")]),
            "ron_ref": sizing.switch_ron_ohm(dev["sw_ref"]["w"], sized["v_ref"], process, temp) if with_switches else 0,
            "ron_gnd": sizing.switch_ron_ohm(dev["sw_gnd"]["w"], 0.0, process, temp) if with_switches else 0,
            "ron_term": 0.0, "v_ref": sized["v_ref"], "r_rail": 0.0}


def test_ideal_ladder_is_exactly_binary():
    p = sizing.ideal_params(BITS, 30e3, 0.5, 10e3)
    assert np.allclose(model.ladder_voltages(p), 0.5 * np.arange(32) / 32, atol=1e-12)
    rail = model.rail_currents(p)
    assert rail[0] == pytest.approx(0, abs=1e-15)
    assert rail[-1] == pytest.approx(sizing.ladder_current_all_ones(0.5, 30e3, BITS), rel=1e-9)
    assert rail[16] == pytest.approx(0.5 / (4 * 30e3), rel=1e-9)   # the MSB leg alone: 2R into 2R
    # each 2R as one resistor (the drawn ladder) is the same ladder as two units in series
    one = dict(p, r_leg=np.full(BITS, 60e3), r_term=np.array([60e3]))
    assert np.allclose(model.ladder_voltages(one), model.ladder_voltages(p), atol=1e-15)
    with pytest.raises(PatapError, match="r_leg must be"):
        model.ladder_voltages(dict(p, r_leg=np.zeros((BITS, 2, 1))))


def test_where_a_dummy_switch_compensates():
    """Equal Ron in every leg: a dummy in the termination alone does not help; Ron/2 in each series R cancels."""
    r, ron = 30e3, 300.0

    def carry(ron_term, series_extra):
        p = dict(sizing.ideal_params(BITS, r, 0.5, 10e3), ron_ref=ron, ron_gnd=ron, ron_term=ron_term,
                 r_series=np.full(BITS - 1, r + series_extra))
        return lin.dnl(model.currents(p))[15]

    bare = carry(0.0, 0.0)
    assert bare == pytest.approx(-8.7 * ron / (2 * r), rel=0.05)   # the coefficient RON_FRACTION_MAX rests on
    assert abs(carry(ron, 0.0)) > abs(bare)
    assert abs(carry(ron, ron / 2)) < 1e-9


def test_msb_leg_drawn_at_r_is_a_dnl_failure(sized):
    """The fault "one 2R leg drawn at R": the MSB's one-unit 2R drawn at the unit's length. The model puts the major
    carry far outside the DNL row (the MSB weighs 2/3 instead of 1/2 of the rail), so the fault cannot pass
    unseen."""
    p = sizing.ideal_params(BITS, sized["r_unit_ohm"], sized["v_ref"], STANDIN_VTOI["r_vi_ohm"])
    p["r_leg"] = np.full(BITS, sized["r_two_r_ohm"])
    p["r_term"] = np.array([sized["r_two_r_ohm"]])
    assert abs(lin.dnl(model.currents(p))[15]) < 0.01
    p["r_leg"][BITS - 1] = sized["r_unit_ohm"]
    d = lin.dnl(model.currents(p))
    assert d[15] > 5.0


@pytest.mark.tools
@pytest.mark.parametrize("point", [("tt", 27.0), ("ss", -40.0), ("ss", 125.0)])
def test_ladder_model_against_ngspice(spice, sized, lengths, point):
    """INL of the ladder alone, model (hand values at the drawn lengths) against ngspice: the specification's 0.1 LSB,
    and 0.005 LSB, which the model's switch term is needed for at ss/125 C."""
    sim = spice["ladder"][point]["vin"]
    with_sw = lin.inl(model.ladder_voltages(hand_params(sized, lengths, *point)))
    assert np.max(np.abs(lin.inl(sim))) > 0.2                    # the perturbed ladder has INL to predict
    assert np.max(np.abs(with_sw - lin.inl(sim))) <= 0.1
    assert np.max(np.abs(with_sw - lin.inl(sim))) <= 0.005
    assert np.max(np.abs(lin.dnl(model.ladder_voltages(hand_params(sized, lengths, *point))) - lin.dnl(sim))) <= 0.005
    # full scale of the ladder: v_ref * 31/32 through the drawn lengths, to 0.1 %
    assert sim[-1] == pytest.approx(model.ladder_voltages(hand_params(sized, lengths, *point))[-1], rel=1e-3)


@pytest.mark.tools
def test_ladder_current_against_ngspice(spice, sized, lengths):
    sim = spice["ladder"][("tt", 27.0)]["i_rail"]
    hand = model.rail_currents(hand_params(sized, lengths, "tt", 27.0))
    assert np.allclose(sim, hand, rtol=0.01, atol=1e-9)
    # the closed form at nominal lengths (the bench's lengths are 3 % apart, and the full-scale current runs through
    # the termination alone, one resistor since 2R is drawn as one: it is held through the model above)
    nominal = {name: sized["devices"][r2r.resistor_device(name)]["l"] for name in lengths}
    assert sizing.ladder_current_all_ones(sized["v_ref"], sized["r_unit_ohm"], BITS) == pytest.approx(
        model.rail_currents(hand_params(sized, nominal, "tt", 27.0))[-1], rel=0.01)


# ---- the sizing ----------------------------------------------------------------------------------------------
def test_sizing_meets_its_own_budgets(sized):
    p = sized["predicted"]
    d = sized["design"]
    assert d["dnl_sigma_per_unit_sigma"] == pytest.approx(14.0, rel=0.05)
    assert p["sigma_unit"] <= d["sigma_unit_budget"] * 1.001
    assert p["sigma_dnl_lsb"]["15->16"] <= sizing.RESISTOR_SHARE_OF_SIGMA * d["sigma_rule_lsb"] * 1.001
    assert p["sigma_dnl_lsb"]["7->8"] < p["sigma_dnl_lsb"]["15->16"]
    assert p["sigma_inl_lsb"]["max"] < p["sigma_dnl_lsb"]["15->16"]
    # full scale exact by construction: i_copy * n_ref * R_ref_unit * 31/32 / R_vi; the prediction adds the rail
    # buffer's systematic offset (a few mV: a few tenths of a percent)
    exact = sized["i_copy"] * sized["n_ref_units"] * sized["r_ref_unit_ohm"] * 31 / 32 / STANDIN_VTOI["r_vi_ohm"]
    assert exact == pytest.approx(40e-6, rel=1e-3)
    v_sys = p["rail_buffer"]["systematic_offset_v"]["tt/27"]
    assert -0.01 < v_sys / sized["v_ref"] < 0
    assert p["full_scale"]["nominal"] == pytest.approx(exact * (1 + v_sys / sized["v_ref"]), rel=2e-3)
    assert 1 <= sized["n_ref_units"] <= sizing.REF_UNITS_MAX
    # the ladder's units at the matching length, each 2R one unit of twice R; R_ref's units no shorter
    dev = sized["devices"]
    assert dev["unit"]["l"] == d["l_for_matching_um"]
    assert sized["r_two_r_ohm"] == pytest.approx(2 * sized["r_unit_ohm"], rel=1e-3)
    assert dev["ref_unit"]["l"] >= dev["unit"]["l"]
    assert p["sigma_two_r"] < p["sigma_unit"] / math.sqrt(2)          # one pair of heads instead of two
    assert max(p["switch_ron_ohm"]["ref_worst"], p["switch_ron_ohm"]["gnd_worst"]) <= \
        sizing.RON_FRACTION_MAX * sized["r_two_r_ohm"] * 1.001
    for point in p["systematic_by_pvt"].values():
        assert abs(point["dnl_major_carry"]) < 0.03 and point["inl_abs_max"] < 0.05
    split = p["supply_split"]
    assert p["supply_current"] == pytest.approx(sum(split.values()))
    assert split["ladder"] == pytest.approx(sizing.ladder_current_all_ones(sized["v_ref"], sized["r_unit_ohm"], BITS),
                                            rel=0.01)
    assert p["area_um2"] == pytest.approx(sum(v for k, v in p["area_split"].items() if k not in ("total", "n_units")))


@pytest.mark.parametrize("bits", [1, 7])
def test_unsupported_bits(bits):
    with pytest.raises(PatapError, match="not supported"):
        sizing.size(bits, 40e-6, STANDIN_VTOI)


def test_schematic_ladder_has_the_units_and_switches(sized):
    text = r2r.ladder_netlist(sized)
    lines = [ln for ln in text.splitlines() if ln.startswith("X")]
    units = [ln for ln in lines if "res_high_po_0p35" in ln]
    assert len(units) == sized["ladder_units"] + sized["n_dummy_units"] == 2 * BITS + 2
    assert sum("nfet_01v8" in ln for ln in lines) == 2 * BITS
    # each 2R leg and the termination one resistor of the 2R length, the series R and the dummies units; a test
    # that wants another length edits a copy of the text
    unit, two_r = sized["devices"]["unit"]["l"], sized["devices"]["two_r"]["l"]
    long = [ln.split()[0] for ln in units if ln.endswith(f" l={two_r}")]
    assert long == [f"Xleg{i}" for i in range(BITS)] + ["Xterm"]
    assert all(ln.endswith(f" l={unit}") for ln in units if ln.split()[0] not in long)
    edited = with_lengths(text, {"leg4": unit})
    assert f"Xleg4 vin s4 vss sky130_fd_pr__res_high_po_0p35 l={unit}" in edited
    assert [ln for ln in edited.splitlines() if ln not in text.splitlines()] == \
        [f"Xleg4 vin s4 vss sky130_fd_pr__res_high_po_0p35 l={unit}"]


def test_schematic_buffer_has_its_own_ota():
    """The rail buffer instances r2r's own OTA cell (declared in subcell_pins, its `.subckt` line rendered from
    that list), not the V-to-I's; R_ref's units keep their own length."""
    sized = sizing.size(BITS, 40e-6)
    text = r2r.schematic(sized)
    cell = sized["buffer_ota_cell"]
    assert r2r.subcell_pins(sized)[cell] == ["vdd", "vss", "vbp", "inp", "inn", "out"]
    assert text.count(f".subckt {cell} vdd vss vbp inp inn out") == 1
    assert "Xbuf vdd vss vbp vr rail gf " + cell in text
    assert sized["vtoi"]["ota_cell"] != cell
    dev = sized["devices"]
    for key in ("buf_ota_in", "buf_ota_load", "buf_ota_tail"):
        assert f"w={dev[key]['w']} l={dev[key]['l']}" in text
    refs = [ln for ln in text.splitlines() if ln.startswith("Xref")]
    assert len(refs) == sized["n_ref_units"] and all(ln.endswith(f" l={dev['ref_unit']['l']}") for ln in refs)


def test_buffer_ota_sized_from_the_full_scale_budget(sized):
    """Its offset scales v_ref (full scale only): the budget is what the full-scale sigma design target leaves
    after every other contributor; the offset fits in it, and the whole full-scale sigma stays inside the target
    and the specification's row."""
    d, p = sized["design"]["buffer_ota"], sized["predicted"]
    row = 0.025
    assert d["full_scale_sigma_target_rel"] == pytest.approx(0.8 * row)
    assert d["offset_budget_v"] == pytest.approx(
        math.sqrt(d["full_scale_sigma_target_rel"] ** 2 - d["full_scale_sigma_others_rel"] ** 2) * sized["v_ref"])
    assert d["offset_sigma_v"] <= d["offset_budget_v"]
    assert p["full_scale"]["sigma_rel"] <= d["full_scale_sigma_target_rel"] * 1.001 < row
    share = p["full_scale"]["budget"]["sigma_rel by parameter"]["v_os_buf"]
    assert share == pytest.approx(d["offset_sigma_v"] / sized["v_ref"], rel=0.05)
    # the pair at the V-to-I's W/L (same gm for the compensation) and its shortest length; a tighter budget
    # lengthens it
    from patap.blocks.vtoi.sizing import PAIR_IC, PAIR_L_MIN_UM
    from patap.sizing import mos
    pair = sized["devices"]["buf_ota_in"]
    assert pair["l"] == PAIR_L_MIN_UM and pair["m"] == STANDIN_VTOI["devices"]["ota_in"]["m"]
    assert pair["m"] * pair["w"] / pair["l"] == pytest.approx(mos.w_over_l_for(1e-6, PAIR_IC, mos.PFET), rel=0.01)
    tight = sizing.size_buffer_ota(sized["vtoi"], 0.5e-3)
    assert tight["in"]["l"] > pair["l"]
    assert sizing.buffer_offset_sigma_v(tight, 2e-6)["total"] < d["offset_sigma_v"]


# ---- the whole DAC on the common benches (patap.simulate.dac) ------------------------------------------------------------------------
@pytest.mark.tools
def test_whole_dac_full_scale_and_supply_against_hand(spice):
    dac = spice["dac"]
    p = dac["sizing"]["predicted"]
    f = dac["figures"]["27"]
    assert f["full_scale_current"] == pytest.approx(p["full_scale"]["nominal"], rel=0.02)
    assert f["supply_current"] == pytest.approx(p["supply_current"], rel=0.03)
    assert f["monotonic"] and f["check"]["full_scale_agrees"]
    # the V-to-I's output compliance, as the common bench measures it, against the hand figure
    assert f["compliance_check"]["found"]
    assert f["output_compliance_v"] == pytest.approx(p["output_compliance_v"], abs=0.05)


@pytest.mark.tools
def test_whole_dac_inl_against_the_model(spice):
    dac = spice["dac"]
    for t, f in dac["figures"].items():
        # the model fed the probes at full scale, as the common bench runs it
        assert f["check"]["ladder_from_devices"]["inl_max_diff_lsb"] <= 0.1, t
    f = dac["figures"]["27"]
    hand = model.currents(sizing.corner_params(dac["sizing"], "tt", 27.0))
    assert np.max(np.abs(lin.inl(hand) - np.array(f["inl"]))) <= 0.1


@pytest.mark.tools
def test_whole_dac_rail_buffer_against_hand(spice):
    """The rail buffer's own OTA in the whole DAC at full scale, against its hand equations: the tail's current
    (a shorter copy of the vbp diode: more than the diode's), and the rail's offset from R_ref's top (the one-stage
    OTA's systematic offset with the follower's gate at its full-scale current), each to a factor that catches a
    factor of 2 and a swapped sign."""
    dac = spice["dac"]
    s = dac["sizing"]
    for t, f in dac["figures"].items():
        probes = f["check"]["probes"]
        hand_tail = sizing.buffer_tail_current(s, "tt", float(t))
        assert abs(probes["i_buf_tail"]) == pytest.approx(hand_tail, rel=0.2), t
        assert abs(probes["i_buf_tail"]) > s["vtoi"]["bias"]["unit_current"], t
        if t == "27":
            measured = probes["v_rail"] - probes["v_ref_in"]
            hand = s["design"]["buffer_ota"]["systematic_offset_full_scale_v"]
            assert measured < 0 and 0.5 * hand > measured > 2 * hand
