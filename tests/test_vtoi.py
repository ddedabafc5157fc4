"""The V-to-I (patap.blocks.vtoi): its interface, its schematic, and every hand equation held against ngspice.

All ngspice runs happen once, in one module fixture, three processes at a time: tt/27 C (every code, the
full-scale compliance sweep, the loop gain at code 1 and full scale), ss/1.62 V/-40 C (the same: the worst
headroom) and a short Monte Carlo (tt_mm, 30 samples in one process, mc_source between samples). Tolerances are
chosen to catch a factor of 2 (or a wrong sign) in any equation, not to restate the simulation.
"""
import math
import re

import numpy as np
import pytest

from patap import spec
from patap.blocks import get
from patap.blocks.vtoi import LOOP_PINS, OTA_PINS, PINS, bench, equations as eq, schematic
from patap.blocks.vtoi import sizing as vtoi_sizing
from patap.errors import PatapError
from patap.simulate import ngspice
from patap.sizing import mos, resistor
from patap.sizing.equations import sigma_design_target
from patap.spice import subckts

BITS = 5
FULL_SCALE = 40e-6
WORKERS = 3
MC_COUNT = 30
WITHIN_2X = (0.55, 1.8)          # sim/hand window: a hand figure off by 2x (either way) falls outside


@pytest.fixture(scope="module")
def sizing():
    return vtoi_sizing.size(BITS, FULL_SCALE)


@pytest.fixture(scope="module")
def sims(sizing, tmp_path_factory):
    root = tmp_path_factory.mktemp("vtoi")
    seed = spec.monte_carlo()["seed"]
    runs = [bench.pvt_run(sizing, root / "tt", "tt", 27.0), bench.pvt_run(sizing, root / "ss", "ss", -40.0),
            bench.mc_run(sizing, root / "mc", MC_COUNT, seed)]
    done = ngspice.run_many(runs, WORKERS)
    return {"tt": bench.pvt_figures(sizing, root / "tt"), "ss": bench.pvt_figures(sizing, root / "ss"),
            "mc": bench.mc_figures(sizing, root / "mc", MC_COUNT),
            "mc_log": (done["vtoi_mc_tt_27"].run_dir / ngspice.LOG).read_text()}


def within(ratio: float, window=WITHIN_2X) -> bool:
    return window[0] <= ratio <= window[1]


# ---- interface and schematic (no ngspice) -------------------------------------------------------------------
def test_block_is_registered_as_a_cell(sizing):
    block = get("vtoi")
    assert block.kind == "cell" and block.default_bits == BITS and block.cells is None
    assert block.pins(sizing) == list(PINS)
    cells = subckts(block.schematic(sizing))
    assert cells[sizing["cell"]].pins == list(PINS)
    assert cells[sizing["ota_cell"]].pins == list(OTA_PINS)


def test_schematic_holds_kit_devices_only(sizing):
    """No ideal element in either subcircuit: every element is a kit device or the OTA subcircuit."""
    text = schematic(sizing)
    allowed = {d["model"] for d in sizing["devices"].values()} | {sizing["ota_cell"]}
    for name, cell in subckts(text).items():
        for line in cell.body:
            words = line.split()
            assert words[0][0].upper() == "X", f"{name}: {line}"
            model = next(w for w in words[1:] if w in allowed or "=" in w)
            assert model in allowed, f"{name}: {line}"


def test_every_device_is_drawn_at_its_sizing(sizing):
    """Each device line carries the sizing's w, l and m (m fingers: mult=m, one mismatch draw for the area)."""
    body = "\n".join(l for c in subckts(schematic(sizing)).values() for l in c.body)
    for d in sizing["devices"].values():
        for inst in d["instances"]:
            line = re.search(rf"^X{inst} .*$", body, re.M).group(0)
            assert f" {d['model']} " in line and f"l={d['l']}" in line, line
            if d["model"] != vtoi_sizing.RES_MODEL:
                assert f"w={d['w']}" in line, line
                assert (f"m={d['m']} mult={d['m']}" in line) == (d["m"] > 1), line


def test_loop_copy_differs_only_in_the_split_gate(sizing):
    cell = subckts(schematic(sizing))[sizing["cell"]]
    copy = subckts(schematic(sizing, loop_break=True))[sizing["cell"] + "_loop"]
    assert copy.pins == list(PINS) + list(LOOP_PINS)
    joined = [re.sub(r"\bgate_drive\b", "gate", line) for line in copy.body]
    assert joined == cell.body


def test_sizing_states_what_the_hosts_read(sizing):
    p = sizing["predicted"]
    for key in ("block", "bits", "cell", "ota_cell", "full_scale_current", "v_fs", "r_vi_ohm", "resistor",
                "reference_current", "bias", "devices", "predicted", "design_summary"):
        assert key in sizing, key
    for key in ("area_um2", "supply_current", "supply_current_own", "gm", "output_resistance_ohm", "loop_gain",
                "unity_gain_hz", "phase_margin_deg", "offset_sigma_v", "offset_sigma_lsb", "offset_at_codes",
                "input_range_v", "output_compliance_v", "gain_error_budget", "ota_gain", "ota_gm", "ota_current",
                "r_vi_sigma_rel", "input_capacitance", "vtoi_inl_lsb"):
        assert key in p, key
    assert set(sizing["bias"]["device"]) == {"model", "w", "l"}
    assert all({"model", "w", "l", "m"} <= set(d) for d in sizing["devices"].values())
    # R_vi: whole units in parallel at the kit's R(L); full scale = v_fs / R_vi
    res = sizing["resistor"]
    assert sizing["r_vi_ohm"] == pytest.approx(resistor.r_ohm(res["l"]) / res["units"])
    assert sizing["full_scale_current"] == pytest.approx(sizing["v_fs"] / sizing["r_vi_ohm"], rel=1e-3)
    assert res["sigma_rel"] <= vtoi_sizing.R_VI_SIGMA_TARGET_REL
    # the whole DAC's 60 uA: the V-to-I takes 40 uA of output and a few uA of its own
    assert p["supply_current"] == pytest.approx(FULL_SCALE + p["supply_current_own"])
    assert p["supply_current_own"] <= 8e-6


def test_hand_design_meets_its_own_targets_at_every_pvt_point(sizing):
    p = sizing["predicted"]
    # the offset at the shared design fraction of the spec's offset row
    assert p["offset_sigma_lsb"] <= sigma_design_target(spec.row("offset_sigma_lsb")["max"]) * 1.01
    assert p["phase_margin_deg"] >= vtoi_sizing.PM_TARGET_DEG
    assert p["output_compliance_v"] < spec.row("output_compliance_v")["max"]
    for name, point in p["pvt"].items():
        # the pair stays saturated at code 0 (pfet_01v8, not lvt: the reason for the choice)
        assert point["pair_vsd_at_zero_input_v"] > point["pair_vdsat_v"], name
        assert point["input_range_v"][0] < 0.0, name
        # the OTA can still drive the output nfet's gate at full scale
        assert point["gate_headroom_at_full_scale_v"] > 0.0, name


def test_sizing_follows_bits_and_full_scale():
    five, six = vtoi_sizing.size(5, FULL_SCALE), vtoi_sizing.size(6, FULL_SCALE)
    area = lambda s: s["devices"]["ota_in"]["m"] * s["devices"]["ota_in"]["w"] * s["devices"]["ota_in"]["l"]
    # half the LSB asks for half the offset: four times the pair's area (within the finger rounding)
    assert area(six) / area(five) == pytest.approx(4.0, rel=0.15)
    half = vtoi_sizing.size(5, FULL_SCALE / 2)
    assert half["r_vi_ohm"] == pytest.approx(2 * five["r_vi_ohm"], rel=0.01)
    with pytest.raises(PatapError, match="bits"):
        vtoi_sizing.size(9, FULL_SCALE)
    with pytest.raises(PatapError, match="full scale"):
        vtoi_sizing.size(5, 1.0)


# ---- the small equations (no ngspice) ---------------------------------------------------------------------------
def test_ekv_equations_meet_their_limits():
    n, ut = mos.slope_factor(mos.NFET), mos.thermal_voltage_v()
    assert mos.gm_over_id(1e-4, n) == pytest.approx(1 / (n * ut), rel=0.01)          # weak inversion
    ic = 400.0                                                                          # strong: 2 / Vov
    vov = 2 * n * ut * math.log(math.expm1(math.sqrt(ic)))
    assert mos.gm_over_id(ic, n) == pytest.approx(2 / vov, rel=0.08)
    i = mos.square_law_current_a(mos.kp_a_per_v2(mos.NFET), n, 4.0, vov)
    assert i == pytest.approx(ic * mos.specific_current_a(mos.NFET, 4.0, 1.0), rel=0.12)
    # Vgs for a current and back
    vgs = mos.vgs_v(2e-6, mos.NFET, 4.0, 8.0)
    assert vgs == pytest.approx(mos.vth_v(mos.NFET, 8.0) + 2 * n * ut * math.log(math.expm1(
        math.sqrt(mos.inversion_coefficient(2e-6, mos.NFET, 4.0, 8.0)))))
    assert mos.vgs_v(20e-6, mos.NFET, 4.0, 8.0) > vgs
    assert mos.vth_v(mos.PFET, 2.0, "ss", -40.0) > mos.vth_v(mos.PFET, 2.0) > mos.vth_v(mos.PFET, 2.0, "ff", 125.0)
    assert mos.vth_v(mos.NFET, 1.0, vsb_v=0.4) > mos.vth_v(mos.NFET, 1.0)
    assert mos.pelgrom_sigma_v(9.0, 10.0, 2.0, 8) == pytest.approx(9e-3 / math.sqrt(160.0))
    assert mos.pelgrom_area_um2(9.0, mos.pelgrom_sigma_v(9.0, 10.0, 2.0, 8)) == pytest.approx(160.0)
    vds = mos.triode_vds_v(40e-6, 400e-6, 1.4, 75.0, 0.3)
    assert mos.triode_current_a(400e-6, 1.4, 75.0, 0.3, vds) == pytest.approx(40e-6)
    with pytest.raises(PatapError, match="nokit|no hand MOS"):
        mos.params("nokit_fet")


def test_loop_model_limits():
    one_pole = dict(t0=100.0, p_out_hz=1e4, p_mirror_hz=1e12, z_in_hz=1e13, z_mirror_hz=1e13, p_x_hz=1e12)
    assert eq.unity_gain_hz(**one_pole) == pytest.approx(1e6, rel=0.01)
    assert eq.phase_margin_deg(**one_pole) == pytest.approx(90.0 + math.degrees(math.atan(0.01)), abs=0.01)
    # a second pole near the crossover takes about 45 degrees; a mirror doublet (zero at twice its pole) at most
    # atan(sqrt2) - atan(1/sqrt2) = 19.5 degrees, wherever it sits
    assert 40.0 < eq.phase_margin_deg(**dict(one_pole, p_x_hz=0.786e6)) < 55.0
    doublets = [eq.phase_margin_deg(**dict(one_pole, p_mirror_hz=f)) for f in np.geomspace(1e5, 1e7, 21)]
    assert 90.0 - 19.6 < min(doublets) < 90.0 - 15.0
    assert eq.follower_gain(1e-3, 0.0, 0.0, 1e4) == pytest.approx(10.0 / 11.0)
    assert eq.systematic_error_v(0.6, 1.1, 250.0) == pytest.approx(-0.002)
    codes = eq.offset_at_codes(1e-3, 4.0, 0.0129, 1e4, systematic_v=1e-3)
    assert codes["dnl_0_to_1_lsb_negative"] == pytest.approx(-3e-3 / 0.0129)
    assert codes["code0_current_a_positive"] == pytest.approx(5e-3 / 1e4)


# ---- hand equations against ngspice, tt/27 C ---------------------------------------------------------------
def test_bias_currents_and_vbp(sims, sizing):
    tt, p = sims["tt"], sizing["predicted"]
    unit = sizing["bias"]["unit_current"]
    assert tt["i_pfet_diode"] == pytest.approx(sizing["reference_current"], rel=0.03)   # 1:1 nfet mirror
    assert tt["i_tail"] == pytest.approx(unit * vtoi_sizing.TAIL_UNITS, rel=0.05)
    assert tt["vbp_v"] == pytest.approx(p["vbp_v"], abs=0.04)
    assert tt["v_iref_v"] == pytest.approx(p["v_iref_v"], abs=0.04)
    assert tt["supply_current_own"] == pytest.approx(p["supply_current_own"], rel=0.1)


def test_transconductances_and_gate_capacitances(sims, sizing):
    """The EKV gm and the gate-capacitance fits, device by device, at full scale."""
    p, dev = sizing["predicted"], sims["tt"]["full_scale_devices"]
    gm = p["gm"]["full_scale"]
    for name, hand in (("in", gm["in"]), ("load", gm["load"]), ("out", gm["out"])):
        assert within(dev[name]["gm"] / hand), (name, dev[name]["gm"], hand)
    for name, hand in p["gate_capacitance_f"].items():
        assert within(dev[name]["cgg"] / hand), (name, dev[name]["cgg"], hand)


def test_output_current_is_v_over_r(sims, sizing):
    tt, p = sims["tt"], sizing["predicted"]
    assert tt["r_vi_ohm"] == pytest.approx(sizing["r_vi_ohm"], rel=0.01)
    codes = tt["codes"]
    for code in (1, 8, 16, 2 ** BITS - 1):
        assert codes["iout"][code] == pytest.approx(codes["v_in"][code] / sizing["r_vi_ohm"], rel=0.06), code
        assert codes["iout"][code] == pytest.approx(p["iout_at_codes"][str(code)], rel=0.03), code
    # the OTA's systematic error v(x) - v(in): positive at code 1, negative at full scale, hand within 2x
    for code in (1, 2 ** BITS - 1):
        sim = codes["v_x"][code] - codes["v_in"][code]
        assert within(sim / p["vx_error_v"][str(code)]), (code, sim)
    assert within(tt["zero_code_current"] / p["zero_code_current"])
    assert tt["dnl_0_to_1_lsb"] == pytest.approx(p["dnl_0_to_1_lsb_systematic"], abs=0.03)
    assert abs(tt["gain_error"][2 ** BITS - 1]) < 0.01
    assert tt["inl_lsb"] <= spec.row("vtoi_inl_lsb")["max"]
    assert within(tt["inl_lsb"] / p["inl_lsb"])


def test_dc_loop_gain(sims, sizing):
    for code in vtoi_sizing.CODES_CHECKED:
        sim = sims["tt"]["loop"][code]["loop_gain"]
        assert within(sim / sizing["predicted"]["loop_gain"][code]), (code, sim)
    assert sims["tt"]["loop"]["full_scale"]["loop_gain"] > sims["tt"]["loop"]["code_1"]["loop_gain"]


def test_unity_gain_and_phase_margin(sims, sizing):
    p = sizing["predicted"]
    for code in vtoi_sizing.CODES_CHECKED:
        sim = sims["tt"]["loop"][code]
        assert within(sim["unity_gain_hz"] / p["unity_gain_hz"][code]), (code, sim)
        assert sim["phase_margin_deg"] == pytest.approx(p["phase_margin_deg_by_code"][code], abs=10.0), code
        assert sim["phase_margin_deg"] >= spec.row("phase_margin_deg")["min"], code


def test_output_compliance(sims, sizing):
    sim = sims["tt"]["compliance_v"]
    assert sim == pytest.approx(sizing["predicted"]["output_compliance_v"], abs=0.03)
    assert sim < spec.row("output_compliance_v")["max"]
    sweep = sims["tt"]["compliance_sweep"]
    at = np.interp(spec.row("output_compliance_v")["max"], sweep["v_out"][::-1], sweep["iout"][::-1])
    assert at == pytest.approx(sweep["iout"][0], rel=float(spec.bench()["compliance_tolerance"]))


def test_offset_sigma_from_monte_carlo(sims, sizing):
    mc, p = sims["mc"], sizing["predicted"]
    assert len(mc["offsets_v"]) == MC_COUNT and len(set(np.round(mc["offsets_v"], 9))) == MC_COUNT
    # 30 samples give sigma to about +-13 %; the window still catches a factor of 2 either way
    assert within(mc["offset_sigma_v"] / p["offset_sigma_v"], (0.6, 1.6))
    assert abs(mc["offset_mean_v"]) < 3 * p["offset_sigma_v"] / math.sqrt(MC_COUNT) + 1e-3
    assert mc["offset_sigma_lsb"] <= spec.row("offset_sigma_lsb")["max"]
    # every operating point after a redraw ran at the bench's temperature (mc_source resets it)
    temps = re.findall(r"Doing analysis at TEMP = ([-0-9.]+)", sims["mc_log"])
    assert len(temps) == MC_COUNT * len(bench.MC_CODES) and {float(t) for t in temps} == {27.0}


# ---- the worst headroom: ss/1.62 V/-40 C -----------------------------------------------------------------
def test_full_scale_headroom_at_ss_cold(sims, sizing):
    ss, hand = sims["ss"], sizing["predicted"]["pvt"]["ss/-40C"]
    # full scale still v(in)/R: the tail has left saturation a little, the pair's gain carries the loop
    assert abs(ss["gain_error"][2 ** BITS - 1]) < 0.01
    assert ss["full_scale_current"] == pytest.approx(sizing["v_fs"] / ss["r_vi_ohm"], rel=0.01)
    assert ss["v_tail_full_scale"] == pytest.approx(1.62 - hand["tail_vsd_at_full_scale_v"], abs=0.03)
    assert ss["i_tail"] > 0.75 * sizing["bias"]["unit_current"]
    assert ss["compliance_v"] < spec.row("output_compliance_v")["max"]
    for code in vtoi_sizing.CODES_CHECKED:
        loop = ss["loop"][code]
        assert within(loop["loop_gain"] / hand["loop_gain"][code]), code
        assert loop["phase_margin_deg"] >= spec.row("phase_margin_deg")["min"], code
        assert loop["phase_margin_deg"] == pytest.approx(hand["phase_margin_deg"][code], abs=10.0), code
