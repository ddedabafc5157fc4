"""The V-to-I (patap.blocks.vtoi): its interface, its schematic, and every hand equation held against ngspice.

All ngspice runs happen once, in one module fixture, side by side: bench.figures on the schematic at tt and at ss
(one process per corner, each at -40, 27 and 125 C: every code, the full-scale compliance sweep, the loop gain and
a small step at code 1 and at full scale) and bench.monte_carlo at tt (tt_mm, 40 samples in two processes of 20,
each sample at the three temperatures). Tolerances are chosen to catch a factor of 2 (or a wrong sign, or min for
max) in any equation, not to restate the simulation.
"""
import math
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from patap import spec
from patap.blocks import get
from patap.blocks.vtoi import LOOP_PINS, OTA_PINS, PINS, bench, equations as eq, schematic
from patap.blocks.vtoi import sizing as vtoi_sizing
from patap.errors import PatapError
from patap.figures import linearity
from patap.simulate import ngspice
from patap.sizing import mos, resistor
from patap.sizing.equations import sigma_design_target
from patap.spice import subckts

BITS = 5
FULL = 2 ** BITS - 1
FULL_SCALE = 40e-6
WORKERS = 2                      # per bench; the figures and the Monte Carlo run side by side
CORNERS = ("tt", "ss")
MC_COUNT = 40
MC_SEED = 11
WITHIN_2X = (0.55, 1.8)          # sim/hand window: a hand figure off by 2x (either way) falls outside
TEMPS = [f"{t:g}" for t in spec.temperatures()]
ANALYSIS_TEMP = re.compile(r"Doing analysis at TEMP = ([-0-9.]+)")


@pytest.fixture(scope="module")
def sizing():
    return vtoi_sizing.size(BITS, FULL_SCALE)


@pytest.fixture(scope="module")
def sims(sizing, tmp_path_factory):
    root = tmp_path_factory.mktemp("vtoi")
    netlist = root / f"{sizing['cell']}.spice"
    netlist.write_text(schematic(sizing))
    with ThreadPoolExecutor(max_workers=2) as pool:
        figs = pool.submit(bench.figures, sizing, netlist, root / "pvt", "schematic",
                           {c: spec.temperatures() for c in CORNERS}, WORKERS)
        mc = pool.submit(bench.monte_carlo, sizing, netlist, root / "mc", "schematic", MC_COUNT, MC_SEED,
                         {"tt": spec.temperatures()}, WORKERS)
        figs, mc = figs.result(), mc.result()
    return {"fig": figs, "mc": mc, "root": root,
            "corner_logs": {c: (root / "pvt" / f"vtoi_schematic_{c}" / ngspice.LOG).read_text() for c in CORNERS},
            "mc_logs": {name: (root / "mc" / name / ngspice.LOG).read_text() for name in mc["runs"]}}


def within(ratio: float, window=WITHIN_2X) -> bool:
    return window[0] <= ratio <= window[1]


def points(sims):
    """(corner, temp, figures) of every PVT point the fixture ran."""
    return [(c, t, f) for c, temps in sims["fig"].items() for t, f in temps.items()]


# ---- interface and schematic (no ngspice) -------------------------------------------------------------------
def test_block_is_registered_as_a_cell(sizing):
    block = get("vtoi")
    assert block.kind == "cell" and block.default_bits == BITS
    assert block.signoff_module == "patap.blocks.vtoi.signoff"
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
    with pytest.raises(PatapError, match="no hand MOS"):
        mos.params("xx_fet")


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


def test_phase_margin_from_overshoot_against_second_order_values():
    """The second-order loop (unity feedback) of textbook tables: zeta 1 -> 76.3 deg, zeta 0.707 (4.3 %
    overshoot) -> 65.5 deg, zeta 0.6 (9.5 %) -> 59.2 deg, zeta 0.5 (16.3 %) -> 51.8 deg."""
    assert eq.phase_margin_from_damping_deg(1.0) == pytest.approx(76.35, abs=0.05)
    assert eq.phase_margin_from_overshoot_deg(0.0) == pytest.approx(76.35, abs=0.05)
    assert eq.damping_from_overshoot(0.043) == pytest.approx(0.707, abs=0.005)
    assert eq.phase_margin_from_overshoot_deg(0.043) == pytest.approx(65.5, abs=0.5)
    assert eq.damping_from_overshoot(0.095) == pytest.approx(0.600, abs=0.005)
    assert eq.phase_margin_from_overshoot_deg(0.095) == pytest.approx(59.2, abs=0.5)
    assert eq.phase_margin_from_overshoot_deg(0.163) == pytest.approx(51.8, abs=0.5)
    # the overshoot of a second-order step, exp(-pi zeta / sqrt(1 - zeta^2)), back to its zeta
    for zeta in (0.1, 0.3, 0.5, 0.7, 0.9):
        overshoot = math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
        assert eq.damping_from_overshoot(overshoot) == pytest.approx(zeta, rel=1e-9)
    # limits: no overshoot (or a negative reading) is zeta 1, a lower bound on the margin; 100 % or more is zeta 0
    assert eq.damping_from_overshoot(-0.01) == 1.0 and eq.phase_margin_from_overshoot_deg(-0.01) == pytest.approx(
        eq.phase_margin_from_damping_deg(1.0))
    assert eq.damping_from_overshoot(1.0) == 0.0 and eq.damping_from_overshoot(1.5) == 0.0
    assert eq.phase_margin_from_overshoot_deg(1.0) == pytest.approx(0.0, abs=1e-9)
    # more overshoot, less margin, everywhere between
    pms = [eq.phase_margin_from_overshoot_deg(o) for o in np.linspace(0.001, 0.99, 60)]
    assert all(a > b for a, b in zip(pms, pms[1:]))
    # the bench's no-overshoot limit is the zeta = 1 margin
    assert bench.PM_NO_OVERSHOOT_DEG == pytest.approx(eq.phase_margin_from_damping_deg(1.0), abs=0.1)


NO_OS, AGREE = bench.PM_NO_OVERSHOOT_DEG, bench.PM_AGREEMENT_DEG
EPS = 0.01


@pytest.mark.parametrize("pm_ac, pm_step, agrees", [
    # a loop above the zeta = 1 margin: its step may tell any margin down to NO_OS - AGREE, no lower
    (NO_OS, NO_OS - AGREE + EPS, True), (NO_OS, NO_OS - AGREE - EPS, False),
    (NO_OS + 10, NO_OS - AGREE + EPS, True), (NO_OS + 10, NO_OS - AGREE - EPS, False),
    (NO_OS + 10, NO_OS, True),
    # below it: the step's margin within AGREE of the loop's, on either side
    (65.0, 65.0, True),
    (65.0, 65.0 + AGREE - EPS, True), (65.0, 65.0 + AGREE + EPS, False),
    (65.0, 65.0 - AGREE + EPS, True), (65.0, 65.0 - AGREE - EPS, False),
    (NO_OS - EPS, NO_OS - EPS - AGREE - EPS, False),
    # a 45 degree loop whose step does not ring (76.3 deg) disagrees: one of the two benches is wrong
    (45.0, NO_OS, False),
])
def test_step_agrees_just_past_each_limit(pm_ac, pm_step, agrees):
    assert bench.step_agrees(pm_ac, {"pm_from_overshoot_deg": pm_step}) is agrees


def test_inl_and_first_step_of_known_transfers():
    """bench.inl_lsb and bench.dnl_0_to_1_lsb on transfers whose answers are known, with their signs."""
    ideal = np.arange(32, dtype=float) * 1.25e-6
    assert bench.inl_lsb(ideal) == pytest.approx(0.0, abs=1e-12)
    assert bench.dnl_0_to_1_lsb(ideal) == pytest.approx(0.0, abs=1e-12)
    bowed = ideal.copy()
    bowed[16] += 0.25 * 1.25e-6
    assert bench.inl_lsb(bowed) == pytest.approx(0.25, rel=1e-9)
    # a gain error alone is no INL: the end-point LSB scales with it (an ideal LSB would read 0.225 here)
    assert bench.inl_lsb(ideal * 0.9) == pytest.approx(0.0, abs=1e-12)
    assert bench.inl_lsb(bowed * 0.9) == pytest.approx(0.25, rel=1e-9)
    # a bow at the last code but one, the first code above 0: every code is in the INL
    for code in (1, 30):
        bent = ideal.copy()
        bent[code] -= 0.2 * 1.25e-6
        assert bench.inl_lsb(bent) == pytest.approx(0.2, rel=1e-9), code
    lifted = ideal.copy()
    lifted[0] = 0.3 * 1.25e-6                       # a zero-code current: the first step is 0.7 LSB
    # code 0 is in the INL: the end-point line starts at 0.3, the LSB is 30.7/31, code 1 sits 0.3 * 30/31 under
    assert bench.inl_lsb(lifted) == pytest.approx(0.3 * 30 / 30.7, rel=1e-9)
    assert bench.inl_lsb(lifted) == pytest.approx(np.max(np.abs(linearity.inl(lifted))), rel=1e-12)
    assert bench.dnl_0_to_1_lsb(lifted) == pytest.approx(-0.3, rel=1e-9)
    with pytest.raises(PatapError):
        bench.inl_lsb(lifted[1:])                   # 31 codes: not a DAC's transfer
    sunk = ideal.copy()
    sunk[1:] += 0.4 * 1.25e-6                        # codes 1.. lifted: the first step is 1.4 LSB
    assert bench.dnl_0_to_1_lsb(sunk) == pytest.approx(0.4, rel=1e-9)


def lifted_code_0(inl: float, lsb: float = 1.25e-6) -> np.ndarray:
    """An ideal 5-bit transfer but for code 0, lifted so that the INL over codes 0..31 is `inl` (end-point LSB):
    lifting code 0 by d ideal LSBs puts code 1 d * 30/31 under the end-point line, whose LSB is (31 - d)/31, so
    the INL is 30 d / (31 - d) and d = 31 inl / (30 + inl). Codes 1..31 alone lie on a line: their INL is 0."""
    d = FULL * inl / (FULL - 1 + inl)
    i = np.arange(FULL + 1, dtype=float) * lsb
    i[0] = d * lsb
    return i


def inl_of_codes_1_up(iout: np.ndarray) -> float:
    """The INL with code 0 left out (codes 1..31 against their own end points), to show what it would miss."""
    i = np.asarray(iout[1:], dtype=float)
    return float(np.max(np.abs(i - np.linspace(i[0], i[-1], len(i)))) / ((i[-1] - i[0]) / (len(i) - 1)))


@pytest.mark.parametrize("past, over", [(1e-3, True), (-1e-3, False)])
def test_inl_counts_code_0_just_past_and_just_inside_the_limit(past, over):
    """A transfer whose only nonlinearity is code 0: its INL is the specification's limit +- 1e-3 LSB, on the
    side of the limit it was put; with code 0 left out the same transfer reads 0."""
    limit = spec.row("vtoi_inl_lsb")["max"]
    i = lifted_code_0(limit + past)
    assert bench.inl_lsb(i) == pytest.approx(limit + past, rel=1e-9)
    assert (bench.inl_lsb(i) > limit) is over
    assert inl_of_codes_1_up(i) == pytest.approx(0.0, abs=1e-12)


def synthetic_point(sizing, iout: np.ndarray, corner: str, temp: str, view: str) -> dict:
    """bench.point_figures on made-up rows (the files' keys) carrying the transfer `iout`."""
    n, lsb = 2 ** sizing["bits"], sizing["lsb_v"]
    transfer = [{"v_in": k * lsb, "iout": float(iout[k]), "v_x": k * lsb, "i_vdd": 4e-6, "v_vbp": 0.51,
                 "v_iref": 0.8, "v_gate": 1.0} for k in range(n)][::-1]          # any order: it sorts by v_in
    compliance = {"v_compliance": 0.4, "v_drop_high": -1.0, "v_drop_low": -1.0, "i_at_bench": float(iout[-1]),
                  "i_at_zero": 0.0}
    loop = [{"code": c, "loop_gain_dc": 60.0, "unity_gain_hz": 2e6, "phase_dc_deg": 0.0, "phase_margin_deg": 80.0}
            for c in (1, n - 1)]
    step = [{"code": c, "i_initial": 0.0, "i_final": 1e-7, "i_peak": 1e-7, "i_trough": 0.0, "t_settle": 5e-7}
            for c in (1, n - 1)]
    r_ext = None if bench.view_kind(view) == "schematic" else bench.r_vi_design_ohm(sizing, corner, float(temp))
    return bench.point_figures(sizing, corner, temp, view, transfer, compliance, loop, step, None, r_ext)


@pytest.mark.parametrize("view", ["schematic", "extracted_tt"])
def test_point_figures_take_the_inl_over_every_code(sizing, view):
    """Both views' figures carry the INL of the whole transfer, code 0 included: a transfer lifted at code 0 just
    past the specification's limit reads past it (codes 1..31 alone would read 0)."""
    limit = spec.row("vtoi_inl_lsb")["max"]
    for past in (1e-3, -1e-3):
        i = lifted_code_0(limit + past, sizing["v_fs"] / FULL / sizing["r_vi_ohm"])
        fig = synthetic_point(sizing, i, "tt", "27", view)
        assert fig["vtoi_inl_lsb"] == pytest.approx(limit + past, rel=1e-9), (view, past)
        assert fig["iout"] == pytest.approx(i.tolist(), rel=1e-12)


# ---- split_drive_copy on a small extracted netlist in Magic's R-C form (no ngspice) ---------------------------
def _extracted(sizing, drivers=None, units="", gate_label=True):
    """A V-to-I cell as Magic's R-C extraction writes it (made up here, a few lines of each kind): the OTA's output
    drains (every finger of inn, and lo) and the output nfet's fingers on their own nodes gate.t<k>, joined to the
    labelled node `gate` through R lines; the MOS capacitor's gate on that net too; the pair's other device (inp)
    and the load's diode (ld) on d1; R and C lines between the nets. `drivers`: how many inn fingers to write."""
    d = sizing["devices"]
    out, cc, load, pair = d["out"], d["comp_cap"], d["ota_load"], d["ota_in"]
    n_inn = pair["m"] if drivers is None else drivers
    top = "gate" if gate_label else "gate.n0"
    lines = [f"* NGSPICE file created from {sizing['cell']}.ext - technology: sky130A", "",
             f".subckt {sizing['cell']} vdd iref vin iout vbp vss"]
    k = 0
    for _ in range(out["m"]):
        lines.append(f"X{k} iout.t{k} gate.t{k} x.t{k} vss.t0 {out['model']} ad=1.7046 pd=9.83 as=1.7046 ps=9.83 "
                     f"w={out['w']}{units} l={out['l']}{units}")
        k += 1
    for j in range(n_inn):                                 # inn: drain on the OTA's output, gate on x
        lines.append(f"X{k} gate.t{k} x.t{100 + j} tail.t{j} vdd.t0 {pair['model']} w={pair['w']}{units} "
                     f"l={pair['l']}{units}")
        k += 1
    for j in range(pair["m"]):                             # inp: drain on d1
        lines.append(f"X{k} d1.t{j} vin.t{j} tail.t{50 + j} vdd.t0 {pair['model']} w={pair['w']} l={pair['l']}")
        k += 1
    lines += [
        f"X{k} vss.t3 gate.t{k} vss.t2 vss.t1 {cc['model']} ad=2.664 pd=15.52 as=0 ps=0 w={cc['w']} l={cc['l']}",
        f"X{k + 1} d1.t90 d1.t91 vss.t5 vss.t4 {load['model']} ad=1.296 pd=7.92 as=0.648 ps=3.96 w={load['w']} "
        f"l={load['l']}",
        f"X{k + 2} vss.t6 d1.t92 gate.t{k + 2} vss.t4 {load['model']} w={load['w']} l={load['l']}",   # lo: source side
        f"X{k + 3} x.t99 vss.t7 vss.t8 {vtoi_sizing.RES_MODEL} l={d['r_vi']['l']}",
        f"R0 {top} gate.n1 0.55675", "R1 gate.n1 gate.n2 4.47",
    ]
    lines += [f"R{j + 2} gate.n2 gate.t{j} 122.4" for j in range(k + 3)]
    lines += ["R100 x x.n1 5.63", "R101 x.n1 x.t0 4.7", f"C0 {top} iout 3.33f", f"C1 x {top} 8.24f",
              "C2 gate.n1 vss 0.31f", f".ends {sizing['cell']}", ""]
    return "\n".join(lines)


def test_split_drive_copy_moves_only_the_otas_output_terminals(sizing, tmp_path):
    cell, d = sizing["cell"], sizing["devices"]
    text = _extracted(sizing)
    original = subckts(text)[cell]
    expected = bench.drive_terminals(sizing)
    assert expected == d["ota_in"]["m"] + d["ota_load"]["m"]
    copy = subckts(bench.split_drive_copy(text, cell, expected))[cell + "_loop"]
    # the pins: the originals, then the driver's new pin and the gate net's labelled node (the load's side)
    assert copy.pins[:len(original.pins)] == original.pins and len(copy.pins) == len(original.pins) + 2
    drive, load = copy.pins[-2:]
    assert load == "gate" and drive not in {w for line in original.body for w in line.split()}
    moved = []
    for before, after in zip(original.body, copy.body):
        b, a = before.split(), after.split()
        if a != b:
            changed = [i for i, (x, y) in enumerate(zip(b, a)) if x != y]
            assert len(changed) == 1 and changed[0] in (1, 3) and a[changed[0]] == drive, (before, after)
            assert b[changed[0]].split(".")[0] == "gate"
            moved.append(b[5] + (" lo" if b[5] == d["ota_load"]["model"] else " inn"))
        else:
            # nothing else moves: the output nfet's and the capacitor's gates, inp, ld, R and C lines
            assert b[0][0] in "RC" or not any(w.split(".")[0] == "gate" for w in (b[1], b[3]) if len(b) > 5), before
    assert sorted(moved) == sorted([f"{d['ota_in']['model']} inn"] * d["ota_in"]["m"] + [f"{d['ota_load']['model']} lo"])
    assert len(copy.body) == len(original.body)
    # through loop_copy, as the extracted bench reads it: the driver is the bench's gate_drive, the load its gate
    path = tmp_path / "rc.spice"
    path.write_text(text)
    loop_text, extra = bench.loop_copy(sizing, "extracted_tt", path)
    assert extra == {drive: "gate_drive", load: "gate"}
    nodes = bench.bench_nodes(subckts(loop_text)[cell + "_loop"].pins, "_l", extra)
    assert nodes[-2:] == ["gate_drive", "gate"] and nodes[:len(PINS)] == [
        {"vdd": "vdd_cell_l", "iref": "iref_l", "vin": "vin", "iout": "iout_l", "vbp": "vbp_l", "vss": "vss"}[p]
        for p in original.pins]


def test_split_drive_copy_reads_unit_suffixes_and_an_unlabelled_gate(sizing):
    cell, expected = sizing["cell"], bench.drive_terminals(sizing)
    copy = subckts(bench.split_drive_copy(_extracted(sizing, units="u"), cell, expected))[cell + "_loop"]
    assert sum(copy.pins[-2] in line.split()[1:5] for line in copy.body) == expected
    # no node called gate: the net's first remaining node is the load's pin
    copy = subckts(bench.split_drive_copy(_extracted(sizing, gate_label=False), cell, expected))[cell + "_loop"]
    assert copy.pins[-1] == "gate.n0"


@pytest.mark.parametrize("drivers", [-1, +1])
def test_split_drive_copy_refuses_the_wrong_driver_count(sizing, drivers):
    m = sizing["devices"]["ota_in"]["m"]
    with pytest.raises(PatapError, match="terminals"):
        bench.split_drive_copy(_extracted(sizing, m + drivers), sizing["cell"], bench.drive_terminals(sizing))
    with pytest.raises(PatapError, match="no `.subckt"):
        bench.split_drive_copy(_extracted(sizing), "xx_cell", bench.drive_terminals(sizing))


def test_bench_nodes_and_labels_of_an_extracted_cell(sizing, tmp_path):
    assert bench.bench_nodes(list(PINS) + ["VSUBS"], "")[-1] == "vss"
    with pytest.raises(PatapError, match="does not know"):
        bench.bench_nodes(list(PINS) + ["xx"], "")
    with pytest.raises(PatapError, match="lacks"):
        bench.bench_nodes([p for p in PINS if p != "vbp"], "")
    path = tmp_path / "rc.spice"
    path.write_text(_extracted(sizing))
    assert bench.internal_nodes("extracted_tt", path, sizing["cell"]) == bench.NODES["extracted"]
    path.write_text(_extracted(sizing, gate_label=False))
    with pytest.raises(PatapError, match="gate"):
        bench.internal_nodes("extracted_tt", path, sizing["cell"])


# ---- the benches themselves ---------------------------------------------------------------------------------
@pytest.mark.tools
def test_every_point_ran_at_its_temperature(sims):
    assert set(sims["fig"]) == set(CORNERS)
    for c in CORNERS:
        assert list(sims["fig"][c]) == TEMPS
        seen = [float(t) for t in ANALYSIS_TEMP.findall(sims["corner_logs"][c])]
        runs = [t for k, t in enumerate(seen) if k == 0 or t != seen[k - 1]]
        assert runs == [float(t) for t in TEMPS], (c, runs)
    for c, t, f in points(sims):
        assert f["internal"]["temp_circuit"] == pytest.approx(float(t)), (c, t)
        assert len(f["v_in"]) == len(f["iout"]) == len(f["v_x"]) == 2 ** BITS


# ---- hand equations against ngspice, tt/27 C ---------------------------------------------------------------
@pytest.mark.tools
def test_bias_currents_and_vbp(sims, sizing):
    tt, p = sims["fig"]["tt"]["27"], sizing["predicted"]
    unit = sizing["bias"]["unit_current"]
    assert tt["internal"]["i_pdio"] == pytest.approx(sizing["reference_current"], rel=0.03)   # 1:1 nfet mirror
    assert tt["internal"]["i_tail"] == pytest.approx(unit * vtoi_sizing.TAIL_UNITS, rel=0.05)
    assert tt["vbp_v"] == pytest.approx(p["vbp_v"], abs=0.04)
    assert tt["v_iref_v"] == pytest.approx(p["v_iref_v"], abs=0.04)
    assert tt["supply_current_own"] == pytest.approx(p["supply_current_own"], rel=0.1)
    assert tt["supply_current"] == pytest.approx(tt["supply_current_own"] + tt["full_scale_current"], rel=1e-9)


@pytest.mark.tools
def test_transconductances_and_gate_capacitances(sims, sizing):
    """The EKV gm and the gate-capacitance fits, device by device, at full scale."""
    p, dev = sizing["predicted"], sims["fig"]["tt"]["27"]["internal"]
    gm = p["gm"]["full_scale"]
    for name, hand in (("in", gm["in"]), ("load", gm["load"]), ("out", gm["out"])):
        assert within(dev[f"gm_{name}"] / hand), (name, dev[f"gm_{name}"], hand)
    for name, hand in p["gate_capacitance_f"].items():
        assert within(dev[f"cgg_{name}"] / hand), (name, dev[f"cgg_{name}"], hand)


@pytest.mark.tools
def test_output_current_is_v_over_r(sims, sizing):
    tt, p = sims["fig"]["tt"]["27"], sizing["predicted"]
    v_in, iout, v_x = (np.array(tt[k]) for k in ("v_in", "iout", "v_x"))
    r_vi = v_x[FULL] / iout[FULL]
    assert r_vi == pytest.approx(sizing["r_vi_ohm"], rel=0.01)
    for code in (1, 8, 16, FULL):
        assert v_in[code] == pytest.approx(code * sizing["lsb_v"], rel=1e-6)
        assert iout[code] == pytest.approx(v_in[code] / sizing["r_vi_ohm"], rel=0.06), code
        assert iout[code] == pytest.approx(p["iout_at_codes"][str(code)], rel=0.03), code
    # the OTA's systematic error v(x) - v(in): positive at code 1, negative at full scale, hand within 2x
    for code in (1, FULL):
        sim = v_x[code] - v_in[code]
        assert tt["vx_error_v"][str(code)] == pytest.approx(sim, rel=1e-6, abs=1e-12)
        assert within(sim / p["vx_error_v"][str(code)]), (code, sim)
    assert within(tt["zero_code_current"] / p["zero_code_current"])
    assert tt["zero_code_current"] == pytest.approx(iout[0])
    assert tt["dnl_0_to_1_lsb"] == pytest.approx(p["dnl_0_to_1_lsb_systematic"], abs=0.03)
    assert tt["full_scale_current"] == pytest.approx(iout[FULL])
    assert abs(tt["gain_error"]) < 0.01
    assert tt["vtoi_inl_lsb"] <= spec.row("vtoi_inl_lsb")["max"]


# The hand INL over codes 0..31 against ngspice's: the hand model (v(x) at code 0 by sizing.zero_code_vx, each
# other code's v(x) by sizing.operating_point, at the point's process, VDD and temperature): at tt and ss ngspice
# reads 1.27..1.33 of it at -40 and 27 C and 1.85..1.90 at 125 C (the hand error grows less with temperature). A
# code left out (ngspice's codes 1..31: 0.48..0.69 of the hand's; the hand's codes 1..31: ngspice 3.9..5.8 of it)
# or a factor of 2 at -40 or 27 C (0.64..0.67 or 2.5..2.7) falls outside.
INL_HAND_WINDOW = (0.8, 2.2)


def hand_inl_lsb(sizing, corner: str, temp: str) -> tuple[float, int]:
    """(|INL| over codes 0..31, its code) of the hand model's v(x) (iout = v(x) / R_vi: one R_vi at every code)."""
    c, d, lsb = spec.corner(corner), sizing["devices"], sizing["lsb_v"]
    vx = [vtoi_sizing.zero_code_vx(d, c.process, c.vdd, float(temp))] + [
        k * lsb + vtoi_sizing.operating_point(d, k * lsb, c.process, c.vdd, float(temp))["vx_error_v"]
        for k in range(1, FULL + 1)]
    n = np.abs(linearity.inl(vx))
    return float(n.max()), int(n.argmax())


def raw_transfers(sims, corner: str) -> dict[str, np.ndarray]:
    """{temp: iout by code} read here from the corner deck's own results file (its header, written again before
    each temperature's sweep, names the columns)."""
    path = sims["root"] / "pvt" / f"vtoi_schematic_{corner}" / bench.FILES["transfer"]
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    header = lines[0]
    data = np.array([[float(w) for w in line] for line in lines if line != header])
    col = {name: data[:, k] for k, name in enumerate(header)}
    out = {}
    for t in TEMPS:
        rows = np.isclose(col["temp_c"], float(t))
        order = np.argsort(col["v_in"][rows])
        out[t] = col["iout"][rows][order]
    return out


@pytest.mark.tools
def test_inl_over_every_code_against_the_raw_transfer_and_the_hand_model(sims, sizing):
    """At every point: the figure is the INL of codes 0..31 in the end-point LSB, recomputed here from the deck's
    results file (tight: a code left out or a factor of 2 is far outside 1e-6), within the specification's limit,
    at a low code (the zero-code floor bends the first codes), and against the hand model in INL_HAND_WINDOW."""
    limit = spec.row("vtoi_inl_lsb")["max"]
    for c in CORNERS:
        raw = raw_transfers(sims, c)
        for t in TEMPS:
            where, f = f"{c}/{t}C", sims["fig"][c][t]
            i = raw[t]
            assert len(i) == FULL + 1, where
            assert f["iout"] == pytest.approx(i.tolist(), rel=1e-6, abs=1e-15), where
            lsb = (i[FULL] - i[0]) / FULL
            dev = np.abs(i - (i[0] + lsb * np.arange(FULL + 1))) / lsb
            assert f["vtoi_inl_lsb"] == pytest.approx(dev.max(), rel=1e-6), where
            assert f["vtoi_inl_lsb"] > 1.5 * inl_of_codes_1_up(i), where       # code 0 counts here
            assert f["vtoi_inl_lsb"] <= limit, where
            assert 1 <= int(dev.argmax()) <= 8, (where, int(dev.argmax()))
            hand, code = hand_inl_lsb(sizing, c, t)
            assert 1 <= code <= 8, (where, code)
            assert INL_HAND_WINDOW[0] <= f["vtoi_inl_lsb"] / hand <= INL_HAND_WINDOW[1], (where, f["vtoi_inl_lsb"],
                                                                                           hand)


@pytest.mark.tools
def test_transconductance_is_one_over_r_vi_at_every_point(sims, sizing):
    """The slope of iout against v(in) against 1/R_vi by the kit's resistor equations at that PVT point (the
    loop's own error is under 1 %; 1.5 % catches a resistor off by a few percent, and a factor of 2 by far), and
    v(x)/iout at full scale is that resistor. The loop's gain error is negative (a finite loop gain only loses
    current) and within 2x of the hand's at that point."""
    r = sizing["devices"]["r_vi"]
    for c, t, f in points(sims):
        where = f"{c}/{t}C"
        process = spec.corner(c).process
        assert f["r_vi_design_ohm"] == pytest.approx(resistor.r_ohm(r["l"], float(t), process) / r["m"], rel=1e-9)
        v_in, iout, v_x = (np.array(f[k]) for k in ("v_in", "iout", "v_x"))
        g = np.polyfit(v_in[1:], iout[1:], 1)[0]
        assert f["transconductance_s"] == pytest.approx(g, rel=1e-6), where
        assert f["check"]["gain_vs_design_r"] == pytest.approx(g * f["r_vi_design_ohm"] - 1.0, abs=1e-9), where
        assert abs(f["check"]["gain_vs_design_r"]) <= 0.015, (where, f["check"]["gain_vs_design_r"])
        assert v_x[FULL] / iout[FULL] == pytest.approx(f["r_vi_design_ohm"], rel=0.01), where
        assert f["gain_error"] == pytest.approx(iout[FULL] * f["r_vi_design_ohm"] / sizing["v_fs"] - 1, rel=1e-9)
        assert -0.01 < f["gain_error"] < 0.0, (where, f["gain_error"])
        assert within(f["gain_error"] / sizing["predicted"]["pvt"][where]["gain_error_full_scale"]), where


@pytest.mark.tools
def test_dc_loop_gain(sims, sizing):
    tt = sims["fig"]["tt"]["27"]
    for code in vtoi_sizing.CODES_CHECKED:
        sim = tt["loop"][code]["loop_gain"]
        assert within(sim / sizing["predicted"]["loop_gain"][code]), (code, sim)
    assert tt["loop"]["full_scale"]["loop_gain"] > tt["loop"]["code_1"]["loop_gain"]


@pytest.mark.tools
def test_unity_gain_and_phase_margin(sims, sizing):
    p = sizing["predicted"]
    tt = sims["fig"]["tt"]["27"]
    for code in vtoi_sizing.CODES_CHECKED:
        sim = tt["loop"][code]
        assert within(sim["unity_gain_hz"] / p["unity_gain_hz"][code]), (code, sim)
        assert sim["phase_margin_deg"] == pytest.approx(p["phase_margin_deg_by_code"][code], abs=10.0), code
        assert sim["phase_margin_deg"] >= spec.row("phase_margin_deg")["min"], code


@pytest.mark.tools
def test_loop_against_the_hand_model_at_every_point(sims, sizing):
    """Loop gain and crossover within 2x, margin within 10 degrees of the hand model at each PVT point run; the
    point's phase_margin_deg (the spec row) is the worse code's."""
    for c, t, f in points(sims):
        hand = sizing["predicted"]["pvt"][f"{c}/{t}C"]
        for code in vtoi_sizing.CODES_CHECKED:
            loop = f["loop"][code]
            assert within(loop["loop_gain"] / hand["loop_gain"][code]), (c, t, code)
            assert within(loop["unity_gain_hz"] / hand["unity_gain_hz"][code]), (c, t, code)
            assert loop["phase_margin_deg"] == pytest.approx(hand["phase_margin_deg"][code], abs=10.0), (c, t, code)
            assert loop["phase_margin_deg"] >= spec.row("phase_margin_deg")["min"], (c, t, code)
        assert f["phase_margin_deg"] == min(f["loop"][k]["phase_margin_deg"] for k in f["loop"])
        # full scale has the most loop gain and the least margin
        assert f["phase_margin_deg"] == f["loop"]["full_scale"]["phase_margin_deg"] < f["loop"]["code_1"][
            "phase_margin_deg"], (c, t)


@pytest.mark.tools
def test_step_agrees_with_the_loop_gain_at_every_point(sims):
    """The small step's overshoot tells the AC bench's margin (bench.step_agrees), at each code and PVT point; the
    step is the transconductance times the 1 mV input step; full scale, with less margin, overshoots more."""
    dv = bench.STEP["dv"]
    for c, t, f in points(sims):
        for code in vtoi_sizing.CODES_CHECKED:
            step, loop = f["step"][code], f["loop"][code]
            assert step["pm_from_overshoot_deg"] == pytest.approx(
                eq.phase_margin_from_overshoot_deg(step["overshoot"]), abs=1e-9)
            assert bench.step_agrees(loop["phase_margin_deg"], step), (c, t, code, loop, step)
            assert f["check"]["step_agrees_with_loop"][code] is True
            rise = step["i_final"] - step["i_initial"]
            assert rise == pytest.approx(dv * f["transconductance_s"], rel=0.05), (c, t, code)
            assert 0.0 < step["t_settle_s"] < bench.STEP["tstop"] - bench.STEP["t0"], (c, t, code)
        assert f["step"]["full_scale"]["overshoot"] > f["step"]["code_1"]["overshoot"], (c, t)
        assert f["step"]["full_scale"]["i_final"] == pytest.approx(f["full_scale_current"] + dv *
                                                                    f["transconductance_s"], rel=1e-3)


@pytest.mark.tools
def test_output_compliance(sims, sizing):
    """The spec row's window definition (the lowest output voltage where full scale is within 1 % of its value
    0.2 V higher) against the hand's v_fs + vds_min (x at v_fs, the output nfet in triode with the gate at the
    OTA's ceiling). The hand figure is a point on a smooth knee and the bench's is where that knee has lost 1 %, and
    the hand's few-mV triode term moves with temperature: 0.03 V, a few times the triode term and far under v_fs,
    catches a wrong v_fs (a factor 2 is 0.2 V) or a compliance read from the wrong end of the sweep."""
    tt = sims["fig"]["tt"]["27"]
    sim = tt["output_compliance_v"]
    assert sim == pytest.approx(sizing["predicted"]["output_compliance_v"], abs=0.03)
    step = float(spec.bench()["compliance_step_v"])
    for c, t, f in points(sims):
        v = f["output_compliance_v"]
        assert v < spec.row("output_compliance_v")["max"], (c, t)
        assert f["compliance_check"]["found"] is True
        # no nfet sinks with its drain below its source: the knee sits at or just above x
        assert f["v_x"][FULL] - step <= v <= f["v_x"][FULL] + 0.03, (c, t, v)
        # the same knee read the other way (1 % under the bench voltage's value), and the sweep's own full scale
        assert f["compliance_1pct_v"] == pytest.approx(v, abs=0.01), (c, t)
        assert f["check"]["full_scale_vs_compliance_sweep_rel"] == pytest.approx(0.0, abs=1e-3)
        # at 0 V the output sinks nothing
        assert abs(f["compliance_check"]["iout_at_zero_volt"]) < 0.01 * f["full_scale_current"]


# ---- the offset Monte Carlo at tt: 40 samples, each at -40, 27 and 125 C ------------------------------------------
@pytest.mark.tools
def test_monte_carlo_ran_each_sample_at_every_temperature(sims):
    mc = sims["mc"]
    assert mc["count"] == MC_COUNT and mc["seed"] == MC_SEED and mc["view"] == "schematic"
    assert set(mc["points"]) == {f"tt/{t}" for t in TEMPS}
    assert sum(int(name.rsplit("_n", 1)[1]) for name in mc["runs"]) == MC_COUNT
    for name, log in sims["mc_logs"].items():
        n = int(name.rsplit("_n", 1)[1])
        seen = [float(t) for t in ANALYSIS_TEMP.findall(log)]
        # every operating point after a redraw ran at the bench's temperature (mc_source resets it to 27 C)
        assert seen == [float(t) for _ in range(n) for t in TEMPS for _ in bench.MC_CODES], name
    # one die serves its three temperatures: the offsets of a sample follow it from -40 to 125 C
    off = {t: np.array(sims["mc"]["points"][f"tt/{t}"]["offsets_lsb"]) for t in TEMPS}
    for t in TEMPS:
        assert len(off[t]) == MC_COUNT and len(set(np.round(off[t], 9))) == MC_COUNT
    assert np.corrcoef(off["-40"], off["125"])[0, 1] > 0.9


@pytest.mark.tools
def test_offset_sigma_from_monte_carlo(sims, sizing):
    """Per point: 40 samples give sigma to about +-11 %; a window of 0.6..1.6 of the hand's sigma allows that and
    the hand's own ~10 % and still catches a factor of 2 either way. The mean offset is the OTA's systematic one at
    the two inputs' line (hand, at that temperature) within 3 standard errors of a 40-sample mean."""
    p = sizing["predicted"]
    lsb = sizing["lsb_v"]
    lo, hi = (k * lsb for k in bench.MC_CODES)
    for name, point in sims["mc"]["points"].items():
        temp = float(point["temp"])
        assert point["count"] == MC_COUNT
        assert within(point["offset_sigma_v"] / p["offset_sigma_v"], (0.6, 1.6)), (name, point["offset_sigma_v"])
        assert point["offset_sigma_lsb"] == pytest.approx(point["offset_sigma_v"] / lsb, rel=1e-9)
        assert point["offset_sigma_lsb"] <= spec.row("offset_sigma_lsb")["max"], name
        offsets = np.array(point["offsets_lsb"])
        assert np.std(offsets, ddof=1) == pytest.approx(point["offset_sigma_lsb"], rel=1e-6)
        # the same OTA read at the output current and at x: the two sigmas differ by the follower's gain only
        assert point["offset_vx_sigma_v"] == pytest.approx(point["offset_sigma_v"], rel=0.02), name
        e_lo = vtoi_sizing.operating_point(sizing["devices"], lo, "tt", 1.8, temp)["vx_error_v"]
        e_hi = vtoi_sizing.operating_point(sizing["devices"], hi, "tt", 1.8, temp)["vx_error_v"]
        systematic = e_lo - (e_hi - e_lo) / (hi - lo) * lo          # the line's value at v(in) = 0
        assert abs(point["offset_mean_v"] - systematic) < 3 * p["offset_sigma_v"] / math.sqrt(MC_COUNT), name
        # the first codes: no sample loses code 1 (hand: a missing code is 12 sigma away)
        assert p["offset_at_codes"]["missing_code_at_sigma"] > 4
        assert point["missing_code_samples"] == 0 and point["offset_min_lsb"] == pytest.approx(offsets.min())
        assert point["first_step_min_lsb"] == pytest.approx(1.0 + min(offsets.min(), 0.0))
        # the gain's spread is R_vi's own mismatch (the loop adds none): the hand's sigma within 0.6..1.6
        assert within(point["gain_sigma_rel"] / p["r_vi_sigma_rel"], (0.6, 1.6)), (name, point["gain_sigma_rel"])
    assert sims["mc"]["predicted_offset_sigma_v"] == p["offset_sigma_v"]


# ---- the worst headroom: ss/1.62 V/-40 C -----------------------------------------------------------------
@pytest.mark.tools
def test_full_scale_headroom_at_ss_cold(sims, sizing):
    ss, hand = sims["fig"]["ss"]["-40"], sizing["predicted"]["pvt"]["ss/-40C"]
    # full scale still v(in)/R: the tail has left saturation a little, the pair's gain carries the loop
    assert abs(ss["gain_error"]) < 0.01
    r_vi = ss["v_x"][FULL] / ss["iout"][FULL]
    assert ss["full_scale_current"] == pytest.approx(sizing["v_fs"] / r_vi, rel=0.01)
    assert ss["internal"]["v_tail"] == pytest.approx(1.62 - hand["tail_vsd_at_full_scale_v"], abs=0.03)
    assert ss["internal"]["i_tail"] > 0.75 * sizing["bias"]["unit_current"]
    assert ss["output_compliance_v"] < spec.row("output_compliance_v")["max"]
    for code in vtoi_sizing.CODES_CHECKED:
        loop = ss["loop"][code]
        assert within(loop["loop_gain"] / hand["loop_gain"][code]), code
        assert loop["phase_margin_deg"] >= spec.row("phase_margin_deg")["min"], code
        assert loop["phase_margin_deg"] == pytest.approx(hand["phase_margin_deg"][code], abs=10.0), code
