"""Hand sizing of the R-2R rival: a voltage-mode ladder of res_high_po_0p35 into the shared V-to-I.

Circuit. Each 2R leg (two unit resistors in series) is switched by nfet_01v8 switches between a reference rail
(d<i> high) and vss (db<i> high); the ladder's MSB node is the V-to-I's input vin (a gate: no DC current). The
rail is made from iref inside the DAC: a pfet copy of the V-to-I's bias (gate on `vbp`) drives R_ref (units like
the ladder's), and a unity-gain buffer (the V-to-I's OTA plus an nfet follower with its drain on vdd) copies that
voltage onto the rail, because the current the ladder draws from the rail changes with the code.

    v_ref  = i_copy * R_ref                      (rail voltage)
    vin(k) = v_ref * k / 2^N                     (ideal ladder, code k)
    iout   = vin / R_vi                          (V-to-I)
    full scale = i_copy * R_ref / R_vi * (2^N - 1) / 2^N: a ratio of like resistors times a pfet copy of iref.

Sizing, in order:
  1. unit R: long enough that resistor mismatch keeps the major-carry DNL sigma inside its share of the sigma rule
     (first-order propagation through the ladder model: sigma_DNL(15->16) = 14.1 sigma_unit at 5 bits);
  2. R_ref: whole units (n_ref) at the unit's length, i_copy whole bias units (n_copy): the unit's length is then
     tuned (longer, never shorter than matching asks) so that full scale is exact; n_copy is the smallest that
     keeps R_ref within REF_UNITS_MAX units (supply is tighter than area);
  3. switches: on-resistance against 2R at the worst PVT point (ss, 125 C: lowest mobility and overdrive);
  4. follower and the rail buffer's output resistance;
  5. the buffer's stability: a bleed nfet keeps the follower on at code 0, a MOS capacitor on its gate makes the
     OTA's output the dominant pole; then supply, area, full-scale budget, DNL/INL sigmas.
"""
from __future__ import annotations

import math

import numpy as np

from patap import kit, spec
from patap.blocks import get
from patap.errors import PatapError
from patap.figures import linearity, sensitivity
from patap.sizing import mos, resistor
from patap.sizing.area import framed_area_um2

from ..vtoi import host
from . import model

SUPPORTED_BITS = range(2, 7)
RES_MODEL = "sky130_fd_pr__res_high_po_0p35"
NFET_MODEL = "sky130_fd_pr__nfet_01v8"

# ---- matching -------------------------------------------------------------------------------------------------
RESISTOR_SHARE_OF_SIGMA = 0.75    # resistors take 75 % of the major-carry sigma rule: the fit of the kit's
                                  # mismatch is from three points, and switches, rail and the V-to-I add a little
N_DUMMY_UNITS = 2                 # one dummy unit at each end of the resistor row
REF_UNITS_MAX = 8                 # R_ref in at most 8 units: a unit costs ~40 um2 (1.5 % of the 3000 um2 row)
                                  # while a bias unit of current costs ~2 uA of the 20 uA left beside the output

# ---- switches (nfet_01v8 at L = 0.15 um, gate at the corner's vdd) --------------------------------------------
SWITCH_L_UM = 0.15
# Triode conductance per square G(Vs) = G0 (1 - Vs / V_CUT): square-law triode with the body effect linearised in
# the source voltage, gate at the corner's vdd, Vds 5 mV, Vs 0..0.5 V, fitted per PVT point to ngspice at W = 4 um
# (within 5 %). The kit's models are binned in W: the fit holds for 2-20 um (10 um agrees within 5 % except at
# ff/-40 C, where it conducts 1.2x more: on the safe side); narrower devices conduct less per square.
NFET_TRIODE = {
    ("tt", -40): (2.427e-04, 1.182), ("tt", 27): (1.992e-04, 1.227), ("tt", 125): (1.585e-04, 1.311),
    ("ss", -40): (2.007e-04, 0.810), ("ss", 27): (1.634e-04, 0.860), ("ss", 125): (1.286e-04, 0.935),
    ("ff", -40): (3.034e-04, 1.999), ("ff", 27): (2.319e-04, 1.856), ("ff", 125): (1.805e-04, 1.860),
}
SWITCH_W_UM = (2.0, 20.0)
# Ron/2R at the worst PVT point. Every leg's Ron lowers the binary weights like a 2R that is too long; the ladder
# model gives DNL(15->16) = -8.7 Ron/2R at 5 bits (and the code-dependent Ron_ref != Ron_gnd adds to it), so 0.3 %
# keeps the systematic major-carry DNL near 0.03 LSB, a quarter of the sigma rule.
RON_FRACTION_MAX = 0.003

# ---- rail buffer ---------------------------------------------------------------------------------------------
# The follower is sized like the V-to-I's own output nfet (L = 1 um, where nfet_01v8's Vth is lower than at
# 0.5 um; inversion coefficient 0.7 at its largest current): its gate sits at v_ref + Vgs(body effect), which the
# V-to-I's OTA must reach (ngspice, a 1.78/0.5 follower: 1.33-1.37 V at ss/1.62 V/-40 C for 5-10 uA).
FOLLOWER_L_UM = 1.0
FOLLOWER_IC = 0.7
# Stability of the rail buffer (spec row phase_margin_deg, at the smallest and largest code). The OTA's output (the
# follower's gate) is the dominant pole; the rail, loaded by the switches' junctions, is the second: (gm_f + G_L) /
# C_rail. At code 0 no leg is on the rail, so the ladder draws nothing and gm_f would collapse: a bleed keeps the
# follower on, and a MOS capacitor on the gate sets GBW = gm_ota / C_gate low enough under the rail's pole, at the
# weakest bleed (ss/125 C), for PHASE_MARGIN_TARGET_DEG in a two-pole model: 5 degrees above the spec's row, as
# the V-to-I is designed, since the schematic has no junction or wiring capacitance yet.
PHASE_MARGIN_TARGET_DEG = 65.0
BLEED_CURRENT_A = 1.0e-6          # at tt/27 C: supply it costs against the compensation capacitor it saves
BLEED_W_UM = 0.42
NFET_L_MAX_UM = 20.0              # the kit's nfet_01v8 bins end at L = 20.2 um: a longer bleed is a stack
# A long nfet at vdd in triode moves with process, supply and temperature: ngspice 0.49 uA at ss/1.62 V/125 C
# (the weakest), 0.93 uA at tt/27 C, 1.69 uA at ff/1.98 V/-40 C (the strongest, which the supply budget sees).
BLEED_LOW_FACTOR = 0.45
BLEED_HIGH_FACTOR = 1.7
NFET_COX_F_PER_UM2 = 8.3e-15      # tox 4.15 nm
JUNCTION_F_PER_UM_W = 0.8e-15     # a switch's drain on the rail: junction (0.36 um stripe) and gate overlap per um
RAIL_WIRING_F = 10e-15
GATE_OTHER_F = 5e-15              # the OTA's own output node

# ---- full-scale budget ---------------------------------------------------------------------------------------
# The pfet copy runs at Vds = vdd - v_ref (~1.1-1.5 V) against its reference device in the V-to-I (channel-length
# modulation), and the V-to-I's loop gain moves with PVT. The schematics measured full scale at the 9 PVT points
# -2.3..+0.5 % (r2r) and -1.6..+0.4 % (string) from the hand nominal: budgeted at 2.5 %.
COPY_PVT_ERROR_REL = 0.025

# ---- area model (um, um2): FLOW-NOTES' drawn values, to be calibrated on the drawn block -----------------------
# (the resistor row: patap.sizing.resistor.row_area_um2)
SWITCH_UM2_PER_UM_W = 1.6         # folded fingers: gate 0.15 + a 0.36 stripe per finger, contacts, spacing


# ---- hand equations --------------------------------------------------------------------------------------------
def switch_ron_ohm(w_um: float, v_source: float, process: str = "tt", temp_c: float = 27.0) -> float:
    """On-resistance of an nfet_01v8 switch (L = 0.15 um, W 2-20 um) with its gate at the corner's vdd and its
    source at v_source (V), body on vss: R = L / (W G0 (1 - Vs / V_cut))."""
    g0, v_cut = _triode(w_um, process, temp_c)
    if v_source >= v_cut:
        raise PatapError(f"switch with its source at {v_source} V is off at {process}/{temp_c} C "
                         f"(conducts below {v_cut} V)")
    return SWITCH_L_UM / (w_um * g0 * (1.0 - v_source / v_cut))


def _triode(w_um: float, process: str, temp_c: float) -> tuple[float, float]:
    if not SWITCH_W_UM[0] <= w_um <= SWITCH_W_UM[1]:
        raise PatapError(f"switch on-resistance: no fit for W = {w_um} um; the fit covers "
                         f"{SWITCH_W_UM[0]}-{SWITCH_W_UM[1]} um")
    key = (process, int(round(temp_c)))
    if key not in NFET_TRIODE:
        raise PatapError(f"switch on-resistance: no fit for {process} at {temp_c} C; known points "
                         f"{sorted(NFET_TRIODE)}")
    return NFET_TRIODE[key]


def switch_w_for_ron_um(ron_ohm: float, v_source: float, process: str, temp_c: float) -> float:
    """Width (0.01 um grid, rounded up, at least the fit's 2 um) that gives at most ron_ohm at that point."""
    g0, v_cut = _triode(SWITCH_W_UM[0], process, temp_c)
    w = max(SWITCH_L_UM / (ron_ohm * g0 * (1.0 - v_source / v_cut)), SWITCH_W_UM[0])
    w = round(math.ceil(w / 0.01 - 1e-9) * 0.01, 6)
    if w > SWITCH_W_UM[1]:
        raise PatapError(f"switch: {ron_ohm:.0f} ohm at {process}/{temp_c} C needs W = {w} um, beyond the "
                         f"{SWITCH_W_UM[1]} um the fit covers; lengthen the ladder's unit instead")
    return w


def ladder_current_all_ones(v_ref: float, r_ohm: float, bits: int) -> float:
    """Current the ideal ladder draws from the rail at full scale: every leg on the rail, the only way to vss is
    the 2R termination, behind the legs seen from n0: z = 2R || (R + z_next), from the MSB's lone 2R leg down."""
    z = 2.0 * r_ohm
    for _ in range(bits - 1):
        z = 1.0 / (1.0 / (2.0 * r_ohm) + 1.0 / (r_ohm + z))
    return v_ref / (z + 2.0 * r_ohm)


def ideal_params(bits: int, r_ohm: float, v_ref: float, r_vi: float) -> dict:
    """Model parameters of a perfect ladder (no switch resistance, ideal rail)."""
    return {"r_leg": np.full((bits, 2), r_ohm), "r_series": np.full(bits - 1, r_ohm), "r_term": np.full(2, r_ohm),
            "ron_ref": 0.0, "ron_gnd": 0.0, "ron_term": 0.0, "v_ref": v_ref, "r_rail": 0.0, "r_vi": r_vi,
            "v_os": 0.0}


def dnl_sigma_per_unit_sigma(bits: int) -> float:
    """Major-carry DNL sigma (LSB) per unit of the unit resistor's relative sigma: first-order propagation
    through the ladder model (at 5 bits: 14.1)."""
    p = ideal_params(bits, 1.0e4, 0.5, 1.0e4)
    spreads = {k: sensitivity.Spread(1e-3) for k in ("r_leg", "r_series", "r_term")}
    r = sensitivity.propagate(model.currents, p, spreads)
    return float(r["dnl"][(1 << (bits - 1)) - 1]) / 1e-3


def follower_gm(current: float, w_um: float, temp_c: float = 27.0) -> float:
    """gm of the follower (EKV, patap.sizing.mos)."""
    return mos.gm_s(current, mos.NFET, w_um, FOLLOWER_L_UM, 1, temp_c)


def rail_output_ohm(gm_follower: float, ota_gain: float) -> float:
    """Closed-loop output resistance of the rail: 1 / (gm_follower * (1 + A_ota))."""
    return 1.0 / (gm_follower * (1.0 + ota_gain))


def follower_gate_v(current: float, w_um: float, v_rail: float, process: str = "tt", temp_c: float = 27.0) -> float:
    """The follower's gate: the rail plus its Vgs with the body effect of a source at the rail (body on vss)."""
    return v_rail + mos.vgs_v(current, mos.NFET, w_um, FOLLOWER_L_UM, 1, process, temp_c, vsb_v=v_rail)


def bleed_l_um(current: float, v_rail: float, w_um: float, vdd: float = 1.8) -> float:
    """Length of the bleed nfet (gate on vdd, drain on the rail, source on vss) that sinks `current` in triode:
    I = k' W/L ((vdd - Vth) V - V^2/2), square law with patap's tt fit (kit.NFET_KP_A_PER_V2, NFET_VTH_V)."""
    per_square = kit.NFET_KP_A_PER_V2 * ((vdd - kit.NFET_VTH_V) * v_rail - v_rail ** 2 / 2.0)
    return round(math.ceil(per_square * w_um / current / 0.01) * 0.01, 6)


def phase_margin_deg(gm_ota: float, c_gate: float, gm_f: float, g_load: float, c_rail: float) -> float:
    """Two-pole phase margin of the buffer loop: 90 deg minus atan(GBW / p2), GBW = gm_ota / C_gate,
    p2 = (gm_f + G_L) / C_rail (the follower's gain gm_f / (gm_f + G_L) < 1 only lowers the crossover)."""
    return 90.0 - math.degrees(math.atan((gm_ota / c_gate) / ((gm_f + g_load) / c_rail)))


def compensation_cap_f(gm_ota: float, gm_f: float, g_load: float, c_rail: float, pm_deg: float) -> float:
    """Gate capacitance that gives pm_deg: C_gate = gm_ota C_rail / ((gm_f + G_L) tan(90 - PM))."""
    return gm_ota * c_rail / ((gm_f + g_load) * math.tan(math.radians(90.0 - pm_deg)))


def vtoi_sizing(bits: int, full_scale: float) -> dict:
    """The shared V-to-I's own sizing, through the block registry."""
    return get("vtoi").size(bits, full_scale)


def gate_headroom(vtoi: dict, w_follower: float, current: float, v_rail: float) -> dict:
    """At every PVT point: how far the follower's gate (at its largest current) sits under the highest voltage the
    V-to-I's OTA can give with its input at the rail (the V-to-I's own ceiling equation); {} where the V-to-I's
    sizing does not offer its operating point."""
    try:
        from patap.blocks.vtoi.sizing import operating_point as op
        devices = vtoi["devices"]
    except (ImportError, KeyError):
        return {}
    out = {}
    for c in spec.corners():
        for t in spec.temperatures():
            ceiling = op(devices, v_rail, c.process, c.vdd, float(t))["gate_ceiling"]
            out[f"{c.name}/{t:g}"] = ceiling - follower_gate_v(current, w_follower, v_rail, c.process, float(t))
    return out


# ---- the sizing ----------------------------------------------------------------------------------------------
def size(bits: int = 5, full_scale: float = 40e-6, vtoi: dict | None = None) -> dict:
    """Hand sizing of the r2r DAC; vtoi is the V-to-I's sizing (default: the vtoi block's own)."""
    if bits not in SUPPORTED_BITS:
        raise PatapError(f"r2r: {bits} bits is not supported; choose {SUPPORTED_BITS.start} to "
                         f"{SUPPORTED_BITS.stop - 1}")
    if not full_scale > 0:
        raise PatapError(f"r2r: full-scale current must be positive, got {full_scale}")
    vtoi = vtoi_sizing(bits, full_scale) if vtoi is None else vtoi
    vi = host.numbers(vtoi)
    codes = 1 << bits
    v_ref = vi["v_fs"] * codes / (codes - 1)

    # 1. the unit's shortest length from matching
    sigma_rule = float(spec.row("dnl_sigma_major_carry")["max"])
    coefficient = dnl_sigma_per_unit_sigma(bits)
    sigma_unit_budget = RESISTOR_SHARE_OF_SIGMA * sigma_rule / coefficient
    l_matching = resistor.l_um_for_sigma(sigma_unit_budget)
    r_matching = resistor.r_ohm(l_matching)

    # 2. R_ref in whole units, i_copy in whole bias units; the unit's length then makes full scale exact
    n_copy, n_ref = 1, 0
    while True:
        i_copy = n_copy * vi["bias_unit_current"]
        n_ref = int(v_ref / (i_copy * r_matching))
        if n_ref <= REF_UNITS_MAX:
            break
        n_copy += 1
    if n_ref < 1:
        raise PatapError(f"r2r: one bias unit ({vi['bias_unit_current']:.3g} A) already needs R_ref below one "
                         f"matched unit ({r_matching:.0f} ohm); the V-to-I's bias unit is too large")
    r_unit = v_ref / (i_copy * n_ref)
    l_unit = resistor.l_um_for(r_unit)
    r_unit = resistor.r_ohm(l_unit)

    # 3. switches at the worst PVT point: lowest G0 (1 - Vs/V_cut) over the table
    table = NFET_TRIODE
    worst = min(table, key=lambda k: table[k][0] * (1 - v_ref / table[k][1]))
    ron_max = RON_FRACTION_MAX * 2.0 * r_unit
    w_ref = switch_w_for_ron_um(ron_max, v_ref, *worst)
    worst_gnd = min(table, key=lambda k: table[k][0])
    w_gnd = switch_w_for_ron_um(ron_max, 0.0, *worst_gnd)

    # 4. follower, sized at the largest ladder current over the codes
    ideal = ideal_params(bits, r_unit, v_ref, vi["r_vi"])
    rail = model.rail_currents(ideal)
    i_rail_max = float(np.max(rail))
    i_rail_fs = float(rail[-1])
    i_follower_max = i_rail_max + BLEED_HIGH_FACTOR * BLEED_CURRENT_A
    w_follower = mos.snap_um(max(mos.w_over_l_for(i_follower_max, FOLLOWER_IC, mos.NFET) * FOLLOWER_L_UM,
                                 kit.NFET_W_MIN_UM))
    r_rail = rail_output_ohm(follower_gm(i_rail_fs + BLEED_CURRENT_A, w_follower), vi["ota_gain"])

    # 5. bleed and compensation: the weakest follower is at code 0 with the bleed alone at ss/125 C
    l_bleed = bleed_l_um(BLEED_CURRENT_A, v_ref, BLEED_W_UM)
    n_bleed = math.ceil(l_bleed / NFET_L_MAX_UM)
    l_bleed_each = round(math.ceil(l_bleed / n_bleed / 0.01) * 0.01, 2)
    gm_ota = vi["ota_gm"]
    c_rail = bits * w_ref * JUNCTION_F_PER_UM_W + RAIL_WIRING_F
    i_bleed_low = BLEED_LOW_FACTOR * BLEED_CURRENT_A
    gm_f_low = follower_gm(i_bleed_low, w_follower, 125.0)
    g_bleed = i_bleed_low / v_ref
    c_follower_gate = 0.0   # its Cgs is bootstrapped by the follower itself: counted as nothing, on the safe side
    c_needed = compensation_cap_f(gm_ota, gm_f_low, g_bleed, c_rail, PHASE_MARGIN_TARGET_DEG)
    c_comp = max(c_needed - c_follower_gate - GATE_OTHER_F, 0.0)
    side = math.sqrt(c_comp / NFET_COX_F_PER_UM2) if c_comp > 0 else 0.0
    w_cap = round(max(math.ceil(side / 0.01) * 0.01, 1.0), 2)
    c_gate = NFET_COX_F_PER_UM2 * w_cap * w_cap + c_follower_gate + GATE_OTHER_F
    pm = {
        "code 0, bleed alone (ss/125 C)": phase_margin_deg(gm_ota, c_gate, gm_f_low, g_bleed, c_rail),
        "full scale (tt/27 C)": phase_margin_deg(
            gm_ota, c_gate, follower_gm(i_rail_fs + BLEED_CURRENT_A, w_follower),
            1.0 / (3 * r_unit) + BLEED_CURRENT_A / v_ref, c_rail),
    }

    devices = {
        "unit": {"model": RES_MODEL, "l": l_unit, "w": kit.RES_HIGH_PO_W_UM},
        "sw_ref": {"model": NFET_MODEL, "w": w_ref, "l": SWITCH_L_UM},
        "sw_gnd": {"model": NFET_MODEL, "w": w_gnd, "l": SWITCH_L_UM},
        "bias_copy": dict(vi["bias_device"]),
        "follower": {"model": NFET_MODEL, "w": w_follower, "l": FOLLOWER_L_UM},
        "bleed": {"model": NFET_MODEL, "w": BLEED_W_UM, "l": l_bleed_each, "series": n_bleed},
        "comp_cap": {"model": NFET_MODEL, "w": w_cap, "l": w_cap},
    }
    sizing = {
        "block": "r2r",
        "bits": bits,
        "cell": f"r2r_dac_b{bits}",
        "full_scale_current": full_scale,
        "reference_current": vi["reference_current"],
        "v_ref": v_ref,
        "r_unit_ohm": r_unit,
        "n_ref_units": n_ref,
        "n_copy": n_copy,
        "i_copy": i_copy,
        "n_dummy_units": N_DUMMY_UNITS,
        "ladder_units": 2 * bits + (bits - 1) + 2,
        "devices": devices,
        "vtoi": vtoi,
        "design": {
            "sigma_rule_lsb": sigma_rule,
            "dnl_sigma_per_unit_sigma": coefficient,
            "sigma_unit_budget": sigma_unit_budget,
            "l_for_matching_um": l_matching,
            "mismatch_source": resistor.source(),
            "switch_worst_point": {"ref": list(worst), "gnd": list(worst_gnd)},
            "ron_max_ohm": ron_max,
            "rail_current_max": i_rail_max,
            "rail_current_full_scale": i_rail_fs,
            "rail_output_ohm": r_rail,
            "bleed_current": BLEED_CURRENT_A,
            "ota_gm": gm_ota,
            "rail_cap_f": c_rail,
            "gate_cap_f": c_gate,
            "phase_margin_deg": pm,
            "follower_gate_headroom_v": gate_headroom(vtoi, w_follower, i_follower_max, v_ref),
            "compensation": ("none: a dummy switch in the termination alone makes the major-carry error 7 % worse "
                             "(the series R then lack the same Ron/2); a double-width always-on switch in each "
                             "series R cancels the equal part of Ron exactly but not Ron_ref - Ron_gnd, which "
                             "varies 1.4-2.7x over PVT; the switches are sized so that Ron/2R <= 0.3 % instead"),
        },
    }
    sizing["predicted"] = predict(sizing)
    sizing["design_summary"] = summary(sizing)
    return sizing


def summary(sizing: dict) -> str:
    """One paragraph for the milestone report: what was chosen and why, with the numbers."""
    d, dev, p = sizing["design"], sizing["devices"], sizing["predicted"]
    return (f"R = {sizing['r_unit_ohm'] / 1e3:.1f} kOhm units of res_high_po_0p35 (L = {dev['unit']['l']:g} um, "
            f"2R as two units), long enough for the major-carry sigma ({p['sigma_dnl_lsb']['15->16']:.3f} LSB) and "
            f"to keep the ladder's current from the rail small; the rail ({sizing['v_ref']:.3f} V) is a pfet copy "
            f"of the V-to-I's bias through R_ref = {sizing['n_ref_units']} units, buffered by a second OTA and an "
            f"nfet follower (W/L {dev['follower']['w']:g}/{dev['follower']['l']:g}) because the ladder's input "
            f"current changes with the code; a bleed keeps the follower on at code 0 and a MOS capacitor makes its "
            f"gate the dominant pole. Switches {dev['sw_ref']['w']:g}/{dev['sw_ref']['l']:g} (to the rail) and "
            f"{dev['sw_gnd']['w']:g}/{dev['sw_gnd']['l']:g} (to vss) keep Ron under 0.3 % of 2R at the worst PVT "
            f"point; no dummy switch, since Ron_ref - Ron_gnd moves 1.4-2.7x over PVT. The second amplifier and "
            f"the ladder's current are what r2r pays over string.")


# ---- predictions ---------------------------------------------------------------------------------------------
def corner_params(sizing: dict, process: str, temp_c: float) -> dict:
    """Model parameters at one PVT point from the hand equations: resistors by R(L, T, process), switches by
    their triode fit, the rail by its closed-loop output resistance; the V-to-I's R_vi tracks the units."""
    bits = sizing["bits"]
    dev = sizing["devices"]
    vi = host.numbers(sizing["vtoi"])
    r = resistor.r_ohm(dev["unit"]["l"], temp_c, process)
    v_ref = sizing["v_ref"]
    return {"r_leg": np.full((bits, 2), r), "r_series": np.full(bits - 1, r), "r_term": np.full(2, r),
            "ron_ref": switch_ron_ohm(dev["sw_ref"]["w"], v_ref, process, temp_c),
            "ron_gnd": switch_ron_ohm(dev["sw_gnd"]["w"], 0.0, process, temp_c), "ron_term": 0.0,
            "i_copy": sizing["i_copy"], "r_ref": np.full(sizing["n_ref_units"], r), "v_os_buf": 0.0,
            "r_rail": sizing["design"]["rail_output_ohm"],
            "r_vi": host.r_vi_at(vi, process, temp_c), "v_os": 0.0}


def predict(sizing: dict) -> dict:
    bits = sizing["bits"]
    vi = host.numbers(sizing["vtoi"])
    dev = sizing["devices"]
    fs = sizing["full_scale_current"]
    nominal = corner_params(sizing, "tt", 27.0)

    # systematic figures at every PVT point
    pvt = {}
    for c in spec.corners():
        for t in spec.temperatures():
            i = model.currents(corner_params(sizing, c.process, t))
            d, n = linearity.dnl(i), linearity.inl(i)
            pvt[f"{c.name}/{t:g}"] = {"full_scale": float(i[-1]),
                                      "dnl_major_carry": float(d[linearity.major_carry_index(bits)]),
                                      "dnl_abs_max": float(np.max(np.abs(d))),
                                      "inl_abs_max": float(np.max(np.abs(n)))}
    fs_values = [p["full_scale"] for p in pvt.values()]
    ron_error = max(abs(v / fs - 1.0) for v in fs_values)

    # random: every unit resistor, the copy, the buffer's and the V-to-I's offsets, R_vi
    sigma_unit = resistor.sigma_rel(dev["unit"]["l"])
    # the V-to-I states the sigma of one copy against iref; n_copy > 1 averages only the copies' own share: taken
    # as not averaging, on the safe side
    sigma_copy = vi["bias_copy_sigma_rel"]
    spreads = {"r_leg": sensitivity.Spread(sigma_unit), "r_series": sensitivity.Spread(sigma_unit),
               "r_term": sensitivity.Spread(sigma_unit), "r_ref": sensitivity.Spread(sigma_unit),
               "i_copy": sensitivity.Spread(sigma_copy),
               "v_os_buf": sensitivity.Spread(vi["offset_sigma_v"], relative=False),
               "v_os": sensitivity.Spread(vi["offset_sigma_v"], relative=False)}
    if vi["r_vi_sigma_rel"] > 0:
        spreads["r_vi"] = sensitivity.Spread(vi["r_vi_sigma_rel"])
    prop = sensitivity.propagate(model.currents, nominal, spreads)
    fs_sigma = prop["full_scale_rel"]
    budget = {name: share["full_scale_rel"] for name, share in prop["by_parameter"].items()}

    # supply at full scale (current out of vss)
    supply_split = {"output": fs, "vtoi_own": vi["supply_own"], "reference_copy": sizing["i_copy"],
                    "ladder": sizing["design"]["rail_current_full_scale"], "rail_buffer_ota": vi["ota_current"],
                    "bleed": sizing["design"]["bleed_current"]}
    area = area_estimate(sizing, vi)
    # the largest supply over PVT: full scale at its PVT high, the ladder at the lowest R (ss, -40 C), the bleed at
    # its strongest; the V-to-I's own part as it states it
    r_low = resistor.r_ohm(dev["unit"]["l"], -40.0, "ss") / resistor.r_ohm(dev["unit"]["l"])
    fs_high = max(v["full_scale"] for v in pvt.values()) * (1 + COPY_PVT_ERROR_REL)
    supply_worst = (fs_high + vi["supply_own"] + sizing["i_copy"] + supply_split["ladder"] / r_low
                    + vi["ota_current"] + BLEED_HIGH_FACTOR * sizing["design"]["bleed_current"])
    return {
        "sigma_unit": sigma_unit,
        "sigma_copy": sigma_copy,
        "sigma_dnl_lsb": sensitivity.carry_sigmas(prop, bits),
        "sigma_inl_lsb": sensitivity.inl_sigmas(prop, tuple(c for c in (7, 8, 15, 16) if c < (1 << bits))),
        "supply_current": float(sum(supply_split.values())),
        "supply_split": supply_split,
        "supply_current_pvt_worst": float(supply_worst),
        "full_scale": {"nominal": float(model.currents(nominal)[-1]), "pvt_error_rel": ron_error + COPY_PVT_ERROR_REL,
                       "sigma_rel": fs_sigma,
                       "worst_rel_3sigma": ron_error + COPY_PVT_ERROR_REL + 3 * fs_sigma,
                       "budget": {"sigma_rel by parameter": budget,
                                  "pvt: R_ref against R_vi, switches, rail (model, worst point)": ron_error,
                                  "pvt: pfet copy and V-to-I gain (budget, measured)": COPY_PVT_ERROR_REL}},
        "systematic_by_pvt": pvt,
        "switch_ron_ohm": {"ref_worst": switch_ron_ohm(dev["sw_ref"]["w"], sizing["v_ref"],
                                                       *sizing["design"]["switch_worst_point"]["ref"]),
                           "gnd_worst": switch_ron_ohm(dev["sw_gnd"]["w"], 0.0,
                                                       *sizing["design"]["switch_worst_point"]["gnd"]),
                           "ref_tt": switch_ron_ohm(dev["sw_ref"]["w"], sizing["v_ref"]),
                           "gnd_tt": switch_ron_ohm(dev["sw_gnd"]["w"], 0.0)},
        "area_um2": area["total"],
        "area_split": area,
        # the rival's loops are the V-to-I and the rail buffer: the worse margin of the two; the V-to-I's offset
        # and output compliance are the rival's own
        "phase_margin_deg": min(sizing["vtoi"]["predicted"]["phase_margin_deg"],
                                min(sizing["design"]["phase_margin_deg"].values())),
        "offset_sigma_lsb": sizing["vtoi"]["predicted"]["offset_sigma_lsb"],
        "output_compliance_v": sizing["vtoi"]["predicted"]["output_compliance_v"],
    }


def area_estimate(sizing: dict, vi: dict) -> dict:
    """Hand area of the drawn block: the resistor row (ladder, R_ref, dummies), the switches, the rail buffer
    (a second copy of the V-to-I's OTA as the V-to-I's own area model counts it, the follower, bleed and MOS
    capacitor) and the copy, the V-to-I as its sizing states (its own ring and wiring included), wiring as a
    fraction of this block's devices, and the guard ring around the bounding box."""
    bits = sizing["bits"]
    dev = sizing["devices"]
    n_units = sizing["ladder_units"] + sizing["n_ref_units"] + sizing["n_dummy_units"]
    resistors = resistor.row_area_um2(n_units, dev["unit"]["l"])
    switches = bits * (dev["sw_ref"]["w"] + dev["sw_gnd"]["w"]) * SWITCH_UM2_PER_UM_W
    copy = sizing["n_copy"] * (dev["bias_copy"]["w"] + 1.0) * (dev["bias_copy"]["l"] + 1.0)
    small = sum((dev[k]["w"] + 1.0) * (dev[k]["l"] + 1.0) * dev[k].get("series", 1)
                for k in ("follower", "bleed", "comp_cap"))
    buffer = vi["ota_area_um2"] + small + copy
    # the V-to-I states its own wiring and ring: only this block's devices are routed here
    frame = framed_area_um2(resistors + switches + buffer + vi["area_um2"], resistors + switches + buffer)
    return {"total": frame["total"], "resistors": resistors, "switches": switches,
            "rail_buffer_and_copy": buffer, "vtoi": vi["area_um2"], "wiring": frame["wiring"], "ring": frame["ring"],
            "n_units": n_units}
