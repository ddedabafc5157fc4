"""Hand sizing of the R-2R rival: a voltage-mode ladder of res_high_po_0p35 into the shared V-to-I.

Circuit. Each 2R leg is ONE res_high_po_0p35 of the length that gives 2R (2L plus the heads' share: the heads'
963 ohm are counted once, not twice), switched by nfet_01v8 switches between a reference rail (d<i> high) and vss
(db<i> high); the termination is one such 2R unit to vss; the series R are single units of length L. The ladder's
MSB node is the V-to-I's input vin (a gate: no DC current). The rail is made from iref inside the DAC: a pfet copy
of the V-to-I's bias (gate on `vbp`) drives R_ref (n_ref units of their own length), and a unity-gain buffer (its
own small OTA, <cell>_bufota, plus an nfet follower with its drain on vdd) copies that voltage onto the rail,
because the current the ladder draws from the rail changes with the code.

    v_ref  = i_copy * R_ref + v_os_buf           (rail voltage)
    vin(k) = v_ref * k / 2^N                     (ideal ladder, code k: the ladder's own R cancels)
    iout   = vin / R_vi                          (V-to-I)
    full scale = i_copy * R_ref / R_vi * (2^N - 1) / 2^N: a ratio of like resistors times a pfet copy of iref.

Sizing, in order:
  1. ladder unit R: long enough that resistor mismatch keeps the major-carry DNL sigma inside its share of the
     sigma rule (first-order propagation through the ladder model with each 2R as two units: sigma_DNL(15->16) =
     13.9 sigma_unit at 5 bits). A 2R drawn as one unit matches at least as well as two in series (one pair of
     heads instead of two: sigma_R^2 = beta^2 + alpha^2 L, measured 0.424 % against 0.441 % at L 33.61 um), so
     the unit's budget holds for it with a little margin; the prediction propagates each device's own sigma;
  2. R_ref: whole units (n_ref), i_copy whole bias units (n_copy); R_ref's units are then tuned to their own
     length (at least the ladder's) so that full scale is exact; n_copy is the smallest that keeps R_ref within
     REF_UNITS_MAX units (supply is tighter than area). In voltage mode the ladder's R is free of full scale;
     R_ref's units stay long because they set it against R_vi;
  3. switches: on-resistance against the 2R leg at the worst PVT point (ss, 125 C: lowest mobility and
     overdrive);
  4. follower and the rail buffer's output resistance 1 / (gm_f (1 + A_buf));
  5. the buffer's OTA: its offset moves the rail, so full scale only (not the DNL): it is sized from what the
     full-scale sigma design target (0.8 of full_scale_sigma_rel) leaves after every other contributor, split
     equally between pair and load as the V-to-I splits its own; its pair keeps the V-to-I's pair W/L (PAIR_IC:
     same gm, so the same compensation) at the shortest L the equations allow, in the V-to-I's finger count;
     its load and tail are short (the gain only sets the rail's output resistance and the buffer's systematic
     offset, both predicted below), its tail at the vbp diode's W/L;
  6. the buffer's stability: a bleed nfet keeps the follower on at code 0, a MOS capacitor on its gate makes the
     OTA's output the dominant pole, sized by the loop model buffer_loop_gain at every PVT point of both codes the
     sign-off measures; then supply (the buffer's short tail copies vbp with more current than the
     diode: the vgs match of two lengths), area, full-scale budget, DNL/INL sigmas.
"""
from __future__ import annotations

import cmath
import math

import numpy as np

from patap import kit, spec
from patap.blocks import get
from patap.errors import PatapError
from patap.figures import linearity, sensitivity
from patap.sizing import mos, resistor
from patap.sizing.area import WIRING_FRACTION, framed_area_um2
from patap.sizing.equations import sigma_design_target

from ..vtoi import equations as vtoi_eq
from ..vtoi import host
from . import model

SUPPORTED_BITS = range(2, 7)
RES_MODEL = "sky130_fd_pr__res_high_po_0p35"
NFET_MODEL = "sky130_fd_pr__nfet_01v8"
PFET_MODEL = "sky130_fd_pr__pfet_01v8"

# ---- matching -------------------------------------------------------------------------------------------------
RESISTOR_SHARE_OF_SIGMA = 0.75    # resistors take 75 % of the major-carry sigma rule: the fit of the kit's
                                  # mismatch is from three points, and switches, rail and the V-to-I add a little
N_DUMMY_UNITS = 2                 # one dummy unit (the ladder's series length) at each end of the ladder's row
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
# follower's gate) is the dominant pole. At code 0 no leg is on the rail, so the ladder draws nothing and gm_f would
# collapse: a bleed keeps the follower on. The loop's lags near its crossover, found by ngspice on the whole DAC's
# loop bench (ss/125 C code 0 and tt/27 C code 31) and modelled in buffer_loop_gain: the rail, (gm_f + gmb_f + G_L)
# over the OTA's inverting input's gate (the largest share), the bleed's drain, the follower and the switches (at
# code 0, gm_f on the bleed alone: a pole near 8 MHz); vr, R_ref's top, dragged by the pair's tail through the other
# gate's Cgs (about 11 degrees at code 31: ngspice 52.7 -> 64.2 with vr held); the mirror's doublet and the pair's
# drain-charge zero (about 6 degrees); at full scale, the V-to-I's input capacitance seen through the ladder. The MOS
# capacitor on the gate is sized so that the worst PVT point of each code keeps PHASE_MARGIN_TARGET_DEG: 5 degrees
# above the spec's row, as the V-to-I is designed.
PHASE_MARGIN_TARGET_DEG = 65.0
BLEED_CURRENT_A = 1.0e-6          # at tt/27 C: supply it costs against the compensation capacitor it saves
BLEED_W_UM = 0.42
NFET_L_MAX_UM = 20.0              # the kit's nfet_01v8 bins end at L = 20.2 um: a longer bleed is a stack
# A long nfet at vdd in triode moves with process, supply and temperature: ngspice 0.49 uA at ss/1.62 V/125 C
# (the weakest), 0.93 uA at tt/27 C, 1.69 uA at ff/1.98 V/-40 C (the strongest, which the supply budget sees).
BLEED_LOW_FACTOR = 0.45
BLEED_HIGH_FACTOR = 1.7
NFET_COX_F_PER_UM2 = 8.3e-15      # tox 4.15 nm
JUNCTION_F_PER_UM_W = 0.8e-15      # a drain or source on the rail per um of width: junction (0.36 um stripe) and gate overlap as drawn
RAIL_WIRING_F = 10e-15
GATE_OTHER_F = 5e-15              # the OTA's own output node
# The buffer OTA's pair (8 x 4.94/1.0 pfet, weakly inverted) has less gate capacitance than patap's shared fit
# (mos.gate_capacitance_f, fitted on longer devices): ngspice's cgg 124 fF at ss/125 C against the fit's 154 fF.
PAIR_CGG_SCALE = 0.8
COMP_SIDE_MAX_UM = 20.0           # the MOS capacitor's side: 3.3 pF at most

# ---- the rail buffer's own OTA ----------------------------------------------------------------------------------
# A one-stage OTA like the V-to-I's (pfet_01v8 pair, nfet_01v8 mirror load, pfet tail at vbp), of its own size: its
# offset scales v_ref, i.e. full scale only (the V-to-I's copy, sized for the V-to-I's offset row in LSB, was 712
# um2 of the 3000 um2 row for 0.27 % of full-scale sigma). The pair keeps the V-to-I's inversion coefficient
# (vtoi.sizing.PAIR_IC: same gm at the same current, so the compensation below is unchanged) and finger count; its
# length comes from its share of the offset budget, no shorter than the V-to-I's PAIR_L_MIN_UM (the Early voltage).
# The load's offset share is far from binding: it is drawn short and narrow, L 4 um (half the V-to-I's: its gds
# sets the buffer's gain, which only sets the rail's output resistance and the buffer's systematic offset, both
# predicted) and W 1.0 um (inversion coefficient about 5: its two gates load the mirror node little). The tail
# carries no precise current: it is the vbp diode's W/L at L 2 um, whose shorter channel conducts more than the
# diode it copies (supply, predicted by the two devices' Vgs).
BUF_LOAD_L_UM = 4.0
BUF_LOAD_W_UM = 1.0
BUF_TAIL_L_UM = 2.0

# ---- full-scale budget ---------------------------------------------------------------------------------------
# The pfet copy runs at Vds = vdd - v_ref (~1.1-1.5 V) against its reference device in the V-to-I (channel-length
# modulation), and the V-to-I's loop gain moves with PVT. The schematics measured full scale at the 9 PVT points
# -2.3..+0.5 % (r2r) and -1.6..+0.4 % (string) from the hand nominal: budgeted at 2.5 %.
COPY_PVT_ERROR_REL = 0.025

# ---- area model (um, um2): FLOW-NOTES' drawn values, to be calibrated on the drawn block -----------------------
# (the resistor row: patap.sizing.resistor.row_area_um2)
SWITCH_UM2_PER_UM_W = 1.6         # folded fingers: gate 0.15 + a 0.36 stripe per finger, contacts, spacing
# The rail buffer's OTA uses the V-to-I's own area model (rows of fingers, vtoi.sizing.area_um2) with the V-to-I's
# wiring share, as the V-to-I states its own OTA (vtoi.host.ota_area_um2).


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


# ---- the rail buffer's loop ---------------------------------------------------------------------------------
def buffer_loop_gain(f_hz: float, loop: dict) -> complex:
    """Return ratio T(j 2 pi f) of the rail buffer's loop, broken at the OTA's output (a pure function of the
    small-signal values in `loop`, all in S, F, ohm and Hz).

    gate gf     the OTA's output: gm_in into g_out + jw c_gate (the MOS capacitor, the follower's gate share it
                does not bootstrap, the OTA's drains): the dominant pole.
    mirror      half the signal reaches gf directly, half through the load mirror: a doublet (pole
                gm_load / c_mirror, zero at twice it), and each half's drain-charge right-half-plane zero (z_in,
                z_mirror), as the V-to-I's loop model (vtoi.equations.loop_response).
    vr          the OTA's non-inverting input is R_ref's top, not a source: the pair's tail follows the driven input
                by half and drags vr through the other gate's Cgs (c_gs_vr) against vr's own capacitance c_vr and
                g_vr = 1 / R_ref; vr then moves k = jw c_gs R / (1 + jw (c_gs + c_vr) R) of the tail, and the pair
                sees 2 (1 - k) / (2 - k) of its input: a lag that grows above 1 / (2 pi R_ref (c_gs + c_vr)).
    rail        the follower's source: (gm_f + jw c_gs_f) / (gm_f + gmb_f + gds_f + g_rail + y_vin(jw) +
                jw (c_rail + c_gs_f)), its Cgs both a load and a path forward; c_rail carries the inverting input's
                gate (its Cgs to a tail that moves by half), the follower's source junction, the bleed's drain
                (half its channel: in triode) and the switches. y_vin: with legs on the rail, the ladder reaches the V-to-I's input capacitance c_vin at
                the ladder's output: the rail sees a2_over_r_th jw tau / (1 + jw tau) more, tau = r_th c_vin
                (a2_over_r_th = (k / 2^N)^2 / R_th by reciprocity: 0 at code 0).
    """
    w = 2.0 * math.pi * f_hz
    jw = 1j * w
    mirror = (1.0 - 1j * f_hz / loop["z_mirror_hz"]) / (1.0 + jw * loop["c_mirror"] / loop["gm_load"])
    ota = loop["gm_in"] * (1.0 + mirror) / 2.0 * (1.0 - 1j * f_hz / loop["z_in_hz"])
    r_vr = 1.0 / loop["g_vr"]
    k = jw * loop["c_gs_vr"] * r_vr / (1.0 + jw * (loop["c_gs_vr"] + loop["c_vr"]) * r_vr)
    ota *= 2.0 * (1.0 - k) / (2.0 - k)
    gate = ota / (loop["g_out"] + jw * loop["c_gate"])
    tau = loop["tau_vin_s"]
    y_vin = loop["a2_over_r_th"] * jw * tau / (1.0 + jw * tau)
    g_src = loop["gm_f"] + loop["gmb_f"] + loop["gds_f"] + loop["g_rail"]
    return gate * (loop["gm_f"] + jw * loop["c_gs_f"]) / (g_src + y_vin + jw * (loop["c_rail"] + loop["c_gs_f"]))


def buffer_loop(sizing: dict, code: int, process: str = "tt", temp_c: float = 27.0, vdd: float = 1.8,
                i_bleed: float | None = None, comp_side_um: float | None = None) -> dict:
    """The rail buffer's small-signal loop (buffer_loop_gain's values) at one PVT point and code, from the hand
    equations: the follower at the ladder's current at that code plus the bleed's (i_bleed, default the nominal),
    the OTA at its tail's current there, the MOS capacitor of side comp_side_um (default the sized one)."""
    d = sizing["devices"]
    ota = buffer_ota_devices(sizing)
    pair, load, fol = ota["in"], ota["load"], d["follower"]
    bits, v_ref = sizing["bits"], sizing["v_ref"]
    i_bleed = sizing["design"]["bleed_current"] if i_bleed is None else i_bleed
    r = resistor.r_ohm(d["unit"]["l"], temp_c, process)
    r2 = resistor.r_ohm(d["two_r"]["l"], temp_c, process)
    p = ideal_params(bits, r, v_ref, 1.0)
    p["r_leg"], p["r_term"] = np.full(bits, r2), np.array([r2])
    i_ladder = float(model.rail_currents(p)[code])
    i_f = i_ladder + i_bleed
    v_gate = follower_gate_v(i_f, fol["w"], v_ref, process, temp_c)
    i_tail = buffer_tail_current(sizing, process, temp_c)
    o = buffer_ota_point(ota, i_tail, v_ref, v_gate, process, vdd, temp_c)
    i_half = i_tail / 2.0
    gm_f = mos.gm_s(i_f, mos.NFET, fol["w"], fol["l"], 1, temp_c)
    gmb_f = mos.gmb_s(gm_f, mos.NFET, v_ref)
    gds_f = mos.gds_s(i_f, mos.NFET, fol["l"], vdd - v_ref)
    g_rail = i_ladder / v_ref + i_bleed / v_ref
    follower = gm_f / (gm_f + gmb_f + gds_f + g_rail)
    c_gate_f = mos.gate_capacitance_f(mos.NFET, fol["w"], fol["l"], 1,
                                      mos.inversion_coefficient(i_f, mos.NFET, fol["w"], fol["l"], 1, temp_c))
    c_pair = PAIR_CGG_SCALE * mos.gate_capacitance_f(
        mos.PFET, pair["w"], pair["l"], pair["m"],
        mos.inversion_coefficient(i_half, mos.PFET, pair["w"], pair["l"], pair["m"], temp_c))
    c_load = mos.gate_capacitance_f(mos.NFET, load["w"], load["l"], load["m"],
                                    mos.inversion_coefficient(i_half, mos.NFET, load["w"], load["l"], load["m"],
                                                              temp_c))
    side = d["comp_cap"]["w"] if comp_side_um is None else comp_side_um
    c_comp = mos.moscap_f(mos.NFET, side, side, v_gate - mos.vth_v(mos.NFET, side, process, temp_c))
    c_gs_f = mos.CGS_SHARE * c_gate_f
    c_gs_pair = mos.CGS_SHARE * c_pair
    bleed = d["bleed"]
    c_rail = (c_pair - c_gs_pair / 2.0
              + 0.5 * NFET_COX_F_PER_UM2 * bleed["w"] * bleed["l"]
              + (bits * d["sw_ref"]["w"] + fol["w"]) * JUNCTION_F_PER_UM_W + RAIL_WIRING_F)
    r_th = r                                   # an R-2R ladder's output resistance, the rail grounded: R
    a = code / 2 ** bits
    c_vin = float(sizing["vtoi"]["predicted"]["input_capacitance"])
    g_out = (mos.gds_s(i_half, mos.PFET, pair["l"], o["v_tail"] - v_gate)
             + mos.gds_s(i_half, mos.NFET, load["l"], v_gate))
    return {"gm_in": o["gm_in"], "g_out": g_out,
            "c_gate": c_comp + c_gate_f - follower * c_gs_f + GATE_OTHER_F,
            "gm_load": o["gm_load"], "c_mirror": 2.0 * c_load,
            "z_in_hz": vtoi_eq.pole_hz(o["gm_in"], mos.DRAIN_CHARGE_SHARE * c_pair),
            "z_mirror_hz": vtoi_eq.pole_hz(o["gm_load"], mos.DRAIN_CHARGE_SHARE * c_load),
            "g_vr": 1.0 / (sizing["n_ref_units"] * resistor.r_ohm(d["ref_unit"]["l"], temp_c, process)),
            "c_gs_vr": c_gs_pair, "c_vr": c_pair - c_gs_pair + d["bias_copy"]["w"] * JUNCTION_F_PER_UM_W,
            "gm_f": gm_f, "gmb_f": gmb_f, "gds_f": gds_f, "g_rail": g_rail, "c_gs_f": c_gs_f, "c_rail": c_rail,
            "a2_over_r_th": a * a / r_th, "tau_vin_s": r_th * c_vin,
            "c_comp_f": c_comp, "follower_current": i_f, "follower_gain": follower}


# The bleed's current over PVT (a long nfet in triode, measured: BLEED_LOW_FACTOR at ss/125 C, BLEED_HIGH_FACTOR at
# ff/-40 C); the nominal elsewhere.
def bleed_current_at(process: str, temp_c: float) -> float:
    factor = {("ss", 125): BLEED_LOW_FACTOR, ("ff", -40): BLEED_HIGH_FACTOR}.get((process, int(round(temp_c))), 1.0)
    return factor * BLEED_CURRENT_A


def _point_args(process: str, temp_c: float) -> tuple:
    vdd = {c.process: c.vdd for c in spec.corners()}.get(process, 1.8)
    return process, temp_c, vdd, bleed_current_at(process, temp_c)


def buffer_margins(sizing: dict, comp_side_um: float | None = None) -> dict:
    """The hand phase margin of the rail buffer at the smallest and largest code (the codes its sign-off measures)
    at every PVT point: {code: {"<corner>/<temp>": deg}}."""
    full = 2 ** sizing["bits"] - 1
    return {code: {f"{c.name}/{t:g}": buffer_phase_margin_deg(
        buffer_loop(sizing, code, *_point_args(c.process, float(t)), comp_side_um=comp_side_um))
        for c in spec.corners() for t in spec.temperatures()} for code in (0, full)}


def compensation_side_um(sizing: dict, pm_deg: float) -> float:
    """Side (0.01 um grid) of the square MOS capacitor on the follower's gate that gives at least pm_deg at the
    worst PVT point of each code (bisection: a larger capacitor lowers the crossover under the rail's, the mirror's
    and vr's lags)."""
    def worst(side: float) -> float:
        return min(min(v.values()) for v in buffer_margins(sizing, side).values())
    lo, hi = 1.0, COMP_SIDE_MAX_UM
    if worst(hi) < pm_deg:
        raise PatapError(f"r2r: even a {hi} um square MOS capacitor leaves the rail buffer under {pm_deg} degrees")
    if worst(lo) >= pm_deg:
        return lo
    for _ in range(30):
        mid = (lo + hi) / 2.0
        lo, hi = (mid, hi) if worst(mid) < pm_deg else (lo, mid)
    return round(math.ceil(hi / 0.01 - 1e-9) * 0.01, 2)


def buffer_unity_gain_hz(loop: dict) -> float:
    """Frequency where |T| falls through 1 (bisection in log f over the V-to-I's search range)."""
    lo, hi = vtoi_eq.F_SEARCH_HZ
    if abs(buffer_loop_gain(lo, loop)) < 1.0 or abs(buffer_loop_gain(hi, loop)) > 1.0:
        raise PatapError(f"rail buffer: its loop gain does not cross 1 between {lo:g} and {hi:g} Hz")
    for _ in range(vtoi_eq.BISECTION_STEPS):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if abs(buffer_loop_gain(mid, loop)) > 1.0 else (lo, mid)
    return math.sqrt(lo * hi)


def buffer_phase_margin_deg(loop: dict) -> float:
    """180 degrees plus the phase of T at the unity-gain frequency."""
    return 180.0 + math.degrees(cmath.phase(buffer_loop_gain(buffer_unity_gain_hz(loop), loop)))


def vtoi_sizing(bits: int, full_scale: float) -> dict:
    """The shared V-to-I's own sizing, through the block registry."""
    return get("vtoi").size(bits, full_scale)


# ---- the ladder's resistors ------------------------------------------------------------------------------------
def two_r_l_um(l_unit: float) -> float:
    """Body length of ONE res_high_po_0p35 that gives 2R at tt/27 C: 2L plus the heads' share (the heads' 963 ohm
    are counted once)."""
    return resistor.l_um_for(2.0 * resistor.r_ohm(l_unit))


def sigma_rel_extended(l_um: float) -> float:
    """sigma(R)/R of one resistor; beyond the lengths patap measured (a one-unit 2R is), the two-term law
    sigma_R^2 = beta^2 + alpha^2 L (the heads' fixed term, the body's area term) fitted through the measured
    sigmas at the longest measured length and at half of it."""
    lo, hi = resistor.measured_length_range_um()
    if l_um <= hi:
        return resistor.sigma_rel(l_um)
    a, b = hi / 2.0, hi
    s2 = {x: (resistor.sigma_rel(x) * resistor.r_ohm(x)) ** 2 for x in (a, b)}
    alpha2 = (s2[b] - s2[a]) / (b - a)
    beta2 = max(s2[b] - alpha2 * b, 0.0)
    return math.sqrt(beta2 + alpha2 * l_um) / resistor.r_ohm(l_um)


# ---- the rail buffer's OTA -------------------------------------------------------------------------------------
def copy_current_a(i_ref: float, ref: dict, copy: dict, process: str = "tt", temp_c: float = 27.0) -> float:
    """Current of a pfet whose Vsg equals a pfet diode's (ref) at i_ref: the EKV Vgs of each, Vth by its own
    length (a shorter copy of the same W/L conducts more: its Vth is lower)."""
    vsg = mos.vgs_v(i_ref, mos.PFET, ref["w"], ref["l"], 1, process, temp_c)
    lo, hi = i_ref / 20.0, i_ref * 20.0
    for _ in range(80):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if mos.vgs_v(mid, mos.PFET, copy["w"], copy["l"], copy.get("m", 1), process,
                                         temp_c) < vsg else (lo, mid)
    return math.sqrt(lo * hi)


def buffer_ota_point(ota: dict, i_tail: float, v_rail: float, v_gate: float, process: str = "tt",
                     vdd: float = 1.8, temp_c: float = 27.0) -> dict:
    """The buffer OTA's small-signal numbers with its input at the rail and its output at the follower's gate:
    gm, gain gm_in / (gds_in + gds_load) (each gds at its own drain voltage) and the systematic input offset
    (V_load - V_gate) / A of a one-stage OTA whose output must sit away from its load's diode voltage."""
    pair, load = ota["in"], ota["load"]
    i_half = i_tail / 2.0
    vsg = mos.vgs_v(i_half, mos.PFET, pair["w"], pair["l"], pair["m"], process, temp_c)
    for _ in range(20):        # the pair's body effect: bodies on vdd, sources at the tail
        vsg = mos.vgs_v(i_half, mos.PFET, pair["w"], pair["l"], pair["m"], process, temp_c, vsb_v=vdd - v_rail - vsg)
    v_tail = v_rail + vsg
    gm_in = mos.gm_s(i_half, mos.PFET, pair["w"], pair["l"], pair["m"], temp_c)
    gm_load = mos.gm_s(i_half, mos.NFET, load["w"], load["l"], load["m"], temp_c)
    v_load = mos.vgs_v(i_half, mos.NFET, load["w"], load["l"], load["m"], process, temp_c)
    a = vtoi_eq.ota_gain(gm_in, mos.gds_s(i_half, mos.PFET, pair["l"], v_tail - v_gate),
                         mos.gds_s(i_half, mos.NFET, load["l"], v_gate))
    ic_in = mos.inversion_coefficient(i_half, mos.PFET, pair["w"], pair["l"], pair["m"], temp_c)
    return {"gm_in": gm_in, "gm_load": gm_load, "gain": a, "v_load": v_load, "v_tail": v_tail,
            "systematic_offset_v": vtoi_eq.systematic_error_v(v_load, v_gate, a),
            "gate_ceiling": vtoi_eq.output_ceiling_v(v_rail, vsg, mos.vdsat_v(ic_in, temp_c))}


def buffer_offset_sigma_v(ota: dict, i_tail: float) -> dict:
    """Input-referred offset sigma of the buffer's OTA (the V-to-I's equation: pair, and load times gm_load/gm_in)
    and its two parts."""
    pair, load = ota["in"], ota["load"]
    sigma_pair = mos.pelgrom_sigma_v(mos.params(mos.PFET)["a_vt_pair_mv_um"], pair["w"], pair["l"], pair["m"])
    sigma_load = mos.pelgrom_sigma_v(mos.params(mos.NFET)["a_vt_pair_mv_um"], load["w"], load["l"], load["m"])
    ratio = mos.gm_s(i_tail / 2, mos.NFET, load["w"], load["l"], load["m"]) / \
        mos.gm_s(i_tail / 2, mos.PFET, pair["w"], pair["l"], pair["m"])
    return {"total": vtoi_eq.offset_sigma_v(sigma_pair, sigma_load, ratio), "pair": sigma_pair,
            "load_input_referred": ratio * sigma_load}


def size_buffer_ota(vtoi: dict, sigma_budget_v: float) -> dict:
    """The buffer OTA's devices from its offset budget (V): pair at the V-to-I's PAIR_IC and finger count, L from
    half the budget (by Pelgrom), no shorter than the V-to-I's PAIR_L_MIN_UM; load BUF_LOAD_W_UM/BUF_LOAD_L_UM
    unless its half of the budget asks for more area; tail at the vbp diode's W/L and BUF_TAIL_L_UM."""
    from patap.blocks.vtoi.sizing import PAIR_IC, PAIR_L_MIN_UM
    i_unit = float(vtoi["bias"]["unit_current"])
    share = sigma_budget_v / math.sqrt(2.0)
    a_p = mos.params(mos.PFET)["a_vt_pair_mv_um"]
    a_n = mos.params(mos.NFET)["a_vt_pair_mv_um"]
    aspect = mos.w_over_l_for(i_unit / 2.0, PAIR_IC, mos.PFET)
    l_pair = mos.snap_um(max(math.sqrt(mos.pelgrom_area_um2(a_p, share) / aspect), PAIR_L_MIN_UM), 0.1)
    m_pair = int(vtoi["devices"]["ota_in"]["m"])  # the V-to-I's finger count: its OTA cell, shorter fingers
    w_pair = mos.snap_um(max(aspect * l_pair / m_pair, kit.PFET_W_MIN_UM))
    ratio = mos.gm_s(i_unit / 2, mos.NFET, BUF_LOAD_W_UM, BUF_LOAD_L_UM) / \
        mos.gm_s(i_unit / 2, mos.PFET, w_pair, l_pair, m_pair)
    w_load = mos.snap_um(max(mos.pelgrom_area_um2(a_n * ratio, share) / BUF_LOAD_L_UM, BUF_LOAD_W_UM), 0.1)
    diode = vtoi["bias"]["device"]                  # the vbp diode, which every host copy copies
    w_tail = mos.snap_um(diode["w"] * BUF_TAIL_L_UM / diode["l"], 0.1)
    return {"in": {"model": PFET_MODEL, "w": w_pair, "l": l_pair, "m": m_pair, "instances": ["inp", "inn"]},
            "load": {"model": NFET_MODEL, "w": w_load, "l": BUF_LOAD_L_UM, "m": 1, "instances": ["ld", "lo"]},
            "tail": {"model": PFET_MODEL, "w": w_tail, "l": BUF_TAIL_L_UM, "m": 1, "instances": ["tail"]}}


def buffer_ota_devices(sizing: dict) -> dict:
    d = sizing["devices"]
    return {"in": d["buf_ota_in"], "load": d["buf_ota_load"], "tail": d["buf_ota_tail"]}


def buffer_tail_current(sizing: dict, process: str = "tt", temp_c: float = 27.0) -> float:
    vi = host.numbers(sizing["vtoi"])
    return copy_current_a(vi["bias_unit_current"], vi["bias_device"], sizing["devices"]["buf_ota_tail"],
                          process, temp_c)


def buffer_systematic_offset_v(sizing: dict, process: str = "tt", temp_c: float = 27.0, vdd: float = 1.8) -> float:
    """The buffer's systematic offset at a PVT point, its follower at the bleed's current alone (code 0; what
    the ladder adds with the code is the rail's output resistance)."""
    dev = sizing["devices"]
    v_gate = follower_gate_v(sizing["design"]["bleed_current"], dev["follower"]["w"], sizing["v_ref"], process,
                             temp_c)
    return buffer_ota_point(buffer_ota_devices(sizing), buffer_tail_current(sizing, process, temp_c),
                            sizing["v_ref"], v_gate, process, vdd, temp_c)["systematic_offset_v"]


def gate_headroom(ota: dict, i_tail: float, w_follower: float, current: float, v_rail: float) -> dict:
    """At every PVT point: how far the follower's gate (at its largest current) sits under the highest voltage the
    buffer's OTA can give with its input at the rail (the V-to-I's ceiling equation)."""
    out = {}
    for c in spec.corners():
        for t in spec.temperatures():
            v_gate = follower_gate_v(current, w_follower, v_rail, c.process, float(t))
            ceiling = buffer_ota_point(ota, i_tail, v_rail, v_gate, c.process, c.vdd, float(t))["gate_ceiling"]
            out[f"{c.name}/{t:g}"] = ceiling - v_gate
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

    # 1. the ladder unit's length from matching; each 2R (legs and termination) one unit of the 2R length
    sigma_rule = float(spec.row("dnl_sigma_major_carry")["max"])
    coefficient = dnl_sigma_per_unit_sigma(bits)
    sigma_unit_budget = RESISTOR_SHARE_OF_SIGMA * sigma_rule / coefficient
    l_unit = resistor.l_um_for_sigma(sigma_unit_budget)
    r_unit = resistor.r_ohm(l_unit)
    l_two_r = two_r_l_um(l_unit)
    r_two_r = resistor.r_ohm(l_two_r)

    # 2. R_ref in whole units, i_copy in whole bias units; R_ref's units then take the length that makes full
    #    scale exact (never shorter than the ladder's unit)
    n_copy, n_ref = 1, 0
    while True:
        i_copy = n_copy * vi["bias_unit_current"]
        n_ref = int(v_ref / (i_copy * r_unit))
        if n_ref <= REF_UNITS_MAX:
            break
        n_copy += 1
    if n_ref < 1:
        raise PatapError(f"r2r: one bias unit ({vi['bias_unit_current']:.3g} A) already needs R_ref below one "
                         f"matched unit ({r_unit:.0f} ohm); the V-to-I's bias unit is too large")
    l_ref = resistor.l_um_for(v_ref / (i_copy * n_ref))
    r_ref_unit = resistor.r_ohm(l_ref)

    # 3. switches at the worst PVT point: lowest G0 (1 - Vs/V_cut) over the table, Ron against the 2R leg
    table = NFET_TRIODE
    worst = min(table, key=lambda k: table[k][0] * (1 - v_ref / table[k][1]))
    ron_max = RON_FRACTION_MAX * r_two_r
    w_ref = switch_w_for_ron_um(ron_max, v_ref, *worst)
    worst_gnd = min(table, key=lambda k: table[k][0])
    w_gnd = switch_w_for_ron_um(ron_max, 0.0, *worst_gnd)

    # 4. follower, sized at the largest ladder current over the codes
    ideal = ideal_params(bits, r_unit, v_ref, vi["r_vi"])
    ideal["r_leg"] = np.full(bits, r_two_r)
    ideal["r_term"] = np.array([r_two_r])
    rail = model.rail_currents(ideal)
    i_rail_max = float(np.max(rail))
    i_rail_fs = float(rail[-1])
    i_follower_max = i_rail_max + BLEED_HIGH_FACTOR * BLEED_CURRENT_A
    w_follower = mos.snap_um(max(mos.w_over_l_for(i_follower_max, FOLLOWER_IC, mos.NFET) * FOLLOWER_L_UM,
                                 kit.NFET_W_MIN_UM))

    devices = {
        "unit": {"model": RES_MODEL, "l": l_unit, "w": kit.RES_HIGH_PO_W_UM},
        "two_r": {"model": RES_MODEL, "l": l_two_r, "w": kit.RES_HIGH_PO_W_UM},
        "ref_unit": {"model": RES_MODEL, "l": l_ref, "w": kit.RES_HIGH_PO_W_UM},
        "sw_ref": {"model": NFET_MODEL, "w": w_ref, "l": SWITCH_L_UM},
        "sw_gnd": {"model": NFET_MODEL, "w": w_gnd, "l": SWITCH_L_UM},
        "bias_copy": dict(vi["bias_device"]),
        "follower": {"model": NFET_MODEL, "w": w_follower, "l": FOLLOWER_L_UM},
    }
    sizing = {
        "block": "r2r",
        "bits": bits,
        "cell": f"r2r_dac_b{bits}",
        "buffer_ota_cell": f"r2r_bufota_b{bits}",
        "full_scale_current": full_scale,
        "reference_current": vi["reference_current"],
        "v_ref": v_ref,
        "r_unit_ohm": r_unit,
        "r_two_r_ohm": r_two_r,
        "r_ref_unit_ohm": r_ref_unit,
        "n_ref_units": n_ref,
        "n_copy": n_copy,
        "i_copy": i_copy,
        "n_dummy_units": N_DUMMY_UNITS,
        "ladder_units": bits + 1 + (bits - 1),
        "ladder_split": {"series R (unit)": bits - 1, "2R legs and termination (two_r)": bits + 1},
        "devices": devices,
        "vtoi": vtoi,
        "design": {"rail_output_ohm": 0.0, "bleed_current": BLEED_CURRENT_A},
    }

    # 5. the buffer's OTA from what the full-scale sigma design target leaves after every other contributor
    fs_target = sigma_design_target(float(spec.row("full_scale_sigma_rel")["max"]))
    others = sensitivity.propagate(model.currents, corner_params(sizing, "tt", 27.0, systematic=False),
                                   mismatch_spreads(sizing, buffer_sigma_v=None))["full_scale_rel"]
    if others >= fs_target:
        raise PatapError(f"r2r: full-scale sigma {others:.2%} without the rail buffer already reaches the design "
                         f"target {fs_target:.2%}; nothing is left for the buffer's offset")
    buffer_budget_v = math.sqrt(fs_target ** 2 - others ** 2) * v_ref
    ota = size_buffer_ota(vtoi, buffer_budget_v)
    devices.update(buf_ota_in=ota["in"], buf_ota_load=ota["load"], buf_ota_tail=ota["tail"])
    i_tail_buf = buffer_tail_current(sizing)
    offset = buffer_offset_sigma_v(ota, i_tail_buf)
    if offset["total"] > buffer_budget_v:
        raise PatapError(f"r2r: the rail buffer's OTA offset {offset['total'] * 1e3:.2f} mV exceeds its "
                         f"{buffer_budget_v * 1e3:.2f} mV budget")
    v_gate_fs = follower_gate_v(i_rail_fs + BLEED_CURRENT_A, w_follower, v_ref)
    ota_fs = buffer_ota_point(ota, i_tail_buf, v_ref, v_gate_fs)
    r_rail = rail_output_ohm(follower_gm(i_rail_fs + BLEED_CURRENT_A, w_follower), ota_fs["gain"])

    # 6. bleed and compensation: the weakest follower is at code 0 with the bleed alone at ss/125 C
    l_bleed = bleed_l_um(BLEED_CURRENT_A, v_ref, BLEED_W_UM)
    n_bleed = math.ceil(l_bleed / NFET_L_MAX_UM)
    l_bleed_each = round(math.ceil(l_bleed / n_bleed / 0.01) * 0.01, 2)
    gm_ota = ota_fs["gm_in"]
    sizing["devices"]["bleed"] = {"model": NFET_MODEL, "w": BLEED_W_UM, "l": l_bleed_each, "series": n_bleed}
    side = compensation_side_um(sizing, PHASE_MARGIN_TARGET_DEG)
    w_cap = side
    pm = buffer_margins(sizing, side)
    at = {code: min(pm[code], key=pm[code].get) for code in pm}
    pm_worst = {f"code {code}, worst ({at[code]})": pm[code][at[code]] for code in pm}
    loop0 = buffer_loop(sizing, 0, *_point_args("ss", 125.0), comp_side_um=side)
    c_rail, c_gate = loop0["c_rail"], loop0["c_gate"]
    devices["comp_cap"] = {"model": NFET_MODEL, "w": w_cap, "l": w_cap}

    sizing["design"] = {
        "sigma_rule_lsb": sigma_rule,
        "dnl_sigma_per_unit_sigma": coefficient,
        "sigma_unit_budget": sigma_unit_budget,
        "l_for_matching_um": l_unit,
        "two_r": "each 2R leg and the termination one unit of L = %.2f um (2L plus the heads' share)" % l_two_r,
        "mismatch_source": resistor.source(),
        "switch_worst_point": {"ref": list(worst), "gnd": list(worst_gnd)},
        "ron_max_ohm": ron_max,
        "rail_current_max": i_rail_max,
        "rail_current_full_scale": i_rail_fs,
        "rail_output_ohm": r_rail,
        "bleed_current": BLEED_CURRENT_A,
        "buffer_ota": {"full_scale_sigma_target_rel": fs_target, "full_scale_sigma_others_rel": others,
                       "offset_budget_v": buffer_budget_v, "offset_sigma_v": offset["total"],
                       "offset_parts_v": {"pair": offset["pair"], "load_input_referred":
                                          offset["load_input_referred"]},
                       "tail_current": i_tail_buf, "gain": ota_fs["gain"],
                       "systematic_offset_full_scale_v": ota_fs["systematic_offset_v"]},
        "ota_gm": gm_ota,
        "rail_cap_f": c_rail,
        "gate_cap_f": c_gate,
        "phase_margin_deg": pm_worst,
        "phase_margin_deg_by_point": {f"code {code}": v for code, v in pm.items()},
        "follower_gate_headroom_v": gate_headroom(ota, i_tail_buf, w_follower, i_follower_max, v_ref),
        "compensation": ("none: a dummy switch in the termination alone makes the major-carry error 7 % worse "
                         "(the series R then lack the same Ron/2); a double-width always-on switch in each "
                         "series R cancels the equal part of Ron exactly but not Ron_ref - Ron_gnd, which "
                         "varies 1.4-2.7x over PVT; the switches are sized so that Ron/2R <= 0.3 % instead"),
    }
    sizing["predicted"] = predict(sizing)
    sizing["design_summary"] = summary(sizing)
    return sizing


def summary(sizing: dict) -> str:
    """One paragraph for the milestone report: what was chosen and why, with the numbers."""
    d, dev, p = sizing["design"], sizing["devices"], sizing["predicted"]
    o = d["buffer_ota"]
    return (f"R = {sizing['r_unit_ohm'] / 1e3:.1f} kOhm units of res_high_po_0p35 (L = {dev['unit']['l']:g} um, "
            f"each 2R one unit of L = {dev['two_r']['l']:g} um), long enough for the major-carry sigma "
            f"({p['sigma_dnl_lsb']['15->16']:.3f} LSB); the rail ({sizing['v_ref']:.3f} V) is a pfet copy "
            f"of the V-to-I's bias through R_ref = {sizing['n_ref_units']} units of L = {dev['ref_unit']['l']:g} um, "
            f"buffered by its own small OTA (pair {dev['buf_ota_in']['m']} x {dev['buf_ota_in']['w']:g}/"
            f"{dev['buf_ota_in']['l']:g} um, offset {o['offset_sigma_v'] * 1e3:.2f} mV of a "
            f"{o['offset_budget_v'] * 1e3:.2f} mV full-scale budget: its offset moves full scale only) and an "
            f"nfet follower (W/L {dev['follower']['w']:g}/{dev['follower']['l']:g}) because the ladder's input "
            f"current changes with the code; a bleed keeps the follower on at code 0 and a MOS capacitor makes its "
            f"gate the dominant pole. Switches {dev['sw_ref']['w']:g}/{dev['sw_ref']['l']:g} (to the rail) and "
            f"{dev['sw_gnd']['w']:g}/{dev['sw_gnd']['l']:g} (to vss) keep Ron under 0.3 % of 2R at the worst PVT "
            f"point; no dummy switch, since Ron_ref - Ron_gnd moves 1.4-2.7x over PVT. The second amplifier and "
            f"the ladder's current are what r2r pays over string.")


# ---- predictions ---------------------------------------------------------------------------------------------
def corner_params(sizing: dict, process: str, temp_c: float, systematic: bool = True) -> dict:
    """Model parameters at one PVT point from the hand equations: resistors by R(L, T, process) (the one-unit 2R
    drifts a little against R: its heads are counted once), switches by their triode fit, the rail by its
    closed-loop output resistance and (systematic) the buffer OTA's systematic offset; the V-to-I's R_vi tracks
    the units."""
    bits = sizing["bits"]
    dev = sizing["devices"]
    vi = host.numbers(sizing["vtoi"])
    r = resistor.r_ohm(dev["unit"]["l"], temp_c, process)
    r2 = resistor.r_ohm(dev["two_r"]["l"], temp_c, process)
    v_ref = sizing["v_ref"]
    vdd = {c.process: c.vdd for c in spec.corners()}.get(process, 1.8)
    return {"r_leg": np.full(bits, r2), "r_series": np.full(bits - 1, r), "r_term": np.array([r2]),
            "ron_ref": switch_ron_ohm(dev["sw_ref"]["w"], v_ref, process, temp_c),
            "ron_gnd": switch_ron_ohm(dev["sw_gnd"]["w"], 0.0, process, temp_c), "ron_term": 0.0,
            "i_copy": sizing["i_copy"],
            "r_ref": np.full(sizing["n_ref_units"], resistor.r_ohm(dev["ref_unit"]["l"], temp_c, process)),
            "v_os_buf": buffer_systematic_offset_v(sizing, process, temp_c, vdd) if systematic else 0.0,
            "r_rail": sizing["design"]["rail_output_ohm"],
            "r_vi": host.r_vi_at(vi, process, temp_c), "v_os": 0.0}


def mismatch_spreads(sizing: dict, buffer_sigma_v: float | None) -> dict:
    """The random parts of the model: every ladder resistor by its own length (the one-unit 2R by the two-term
    law), R_ref's units, the copy, the V-to-I's offset and R_vi, and (unless None) the buffer's offset."""
    dev = sizing["devices"]
    vi = host.numbers(sizing["vtoi"])
    sigma_unit = resistor.sigma_rel(dev["unit"]["l"])
    sigma_two_r = sigma_rel_extended(dev["two_r"]["l"])
    # the V-to-I states the sigma of one copy against iref; n_copy > 1 averages only the copies' own share: taken
    # as not averaging, on the safe side
    out = {"r_leg": sensitivity.Spread(sigma_two_r), "r_series": sensitivity.Spread(sigma_unit),
           "r_term": sensitivity.Spread(sigma_two_r), "r_ref": sensitivity.Spread(resistor.sigma_rel(dev["ref_unit"]["l"])),
           "i_copy": sensitivity.Spread(vi["bias_copy_sigma_rel"]),
           "v_os": sensitivity.Spread(vi["offset_sigma_v"], relative=False)}
    if buffer_sigma_v is not None:
        out["v_os_buf"] = sensitivity.Spread(buffer_sigma_v, relative=False)
    if vi["r_vi_sigma_rel"] > 0:
        out["r_vi"] = sensitivity.Spread(vi["r_vi_sigma_rel"])
    return out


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

    # random: every resistor, the copy, the buffer's and the V-to-I's offsets, R_vi
    buf = sizing["design"]["buffer_ota"]
    spreads = mismatch_spreads(sizing, buf["offset_sigma_v"])
    prop = sensitivity.propagate(model.currents, nominal, spreads)
    fs_sigma = prop["full_scale_rel"]
    budget = {name: share["full_scale_rel"] for name, share in prop["by_parameter"].items()}

    # supply at full scale (current out of vss); the buffer's tail at its own current (a shorter copy of vbp)
    supply_split = {"output": fs, "vtoi_own": vi["supply_own"], "reference_copy": sizing["i_copy"],
                    "ladder": sizing["design"]["rail_current_full_scale"], "rail_buffer_ota": buf["tail_current"],
                    "bleed": sizing["design"]["bleed_current"]}
    area = area_estimate(sizing, vi)
    # the largest supply over PVT: full scale at its PVT high, the ladder at the lowest R (ss, -40 C), the bleed at
    # its strongest, the buffer's tail at its largest over the PVT points; the V-to-I's own part as it states it
    r_low = resistor.r_ohm(dev["unit"]["l"], -40.0, "ss") / resistor.r_ohm(dev["unit"]["l"])
    fs_high = max(v["full_scale"] for v in pvt.values()) * (1 + COPY_PVT_ERROR_REL)
    tail_high = max(buffer_tail_current(sizing, c.process, float(t)) for c in spec.corners()
                    for t in spec.temperatures())
    supply_worst = (fs_high + vi["supply_own"] + sizing["i_copy"] + supply_split["ladder"] / r_low
                    + tail_high + BLEED_HIGH_FACTOR * sizing["design"]["bleed_current"])
    return {
        "sigma_unit": spreads["r_series"].sigma,
        "sigma_two_r": spreads["r_leg"].sigma,
        "sigma_copy": vi["bias_copy_sigma_rel"],
        "sigma_dnl_lsb": sensitivity.carry_sigmas(prop, bits),
        "sigma_inl_lsb": sensitivity.inl_sigmas(prop, tuple(c for c in (7, 8, 15, 16) if c < (1 << bits))),
        "supply_current": float(sum(supply_split.values())),
        "supply_split": supply_split,
        "supply_current_pvt_worst": float(supply_worst),
        "full_scale": {"nominal": float(model.currents(nominal)[-1]), "pvt_error_rel": ron_error + COPY_PVT_ERROR_REL,
                       "sigma_rel": fs_sigma,
                       "worst_rel_3sigma": ron_error + COPY_PVT_ERROR_REL + 3 * fs_sigma,
                       "budget": {"sigma_rel by parameter": budget,
                                  "sigma_rel design target (0.8 of the row)": buf["full_scale_sigma_target_rel"],
                                  # the rail includes the buffer OTA's systematic offset
                                  "pvt: R_ref against R_vi, switches, rail (model, worst point)": ron_error,
                                  "pvt: pfet copy and V-to-I gain (budget, measured)": COPY_PVT_ERROR_REL}},
        "systematic_by_pvt": pvt,
        "rail_buffer": {"offset_sigma_v": buf["offset_sigma_v"], "offset_budget_v": buf["offset_budget_v"],
                        "gain": buf["gain"], "tail_current": buf["tail_current"],
                        "systematic_offset_v": {k: buffer_systematic_offset_v(sizing, c.process, float(t), c.vdd)
                                                for c in spec.corners() for t in spec.temperatures()
                                                for k in [f"{c.name}/{t:g}"]},
                        "rail_output_ohm": sizing["design"]["rail_output_ohm"],
                        "ota_area_um2": buffer_ota_area_um2(sizing)},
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


def buffer_ota_area_um2(sizing: dict) -> float:
    """The buffer's OTA by the V-to-I's own area model, with the V-to-I's wiring share (or patap's where the
    V-to-I's sizing states no parts)."""
    from patap.blocks.vtoi.sizing import area_um2
    parts = area_um2({f"ota_{k}": v for k, v in buffer_ota_devices(sizing).items()})["devices_total_um2"]
    area = sizing["vtoi"]["predicted"].get("area", {})
    share = (area["wiring_um2"] / area["devices_total_um2"] if area.get("devices_total_um2") else WIRING_FRACTION)
    return parts * (1.0 + share)


def area_estimate(sizing: dict, vi: dict) -> dict:
    """Hand area of the drawn block: the resistor rows (the ladder's series units and dummies at L, its one-unit 2R
    legs and termination at the 2R length, R_ref's units at theirs), the switches, the rail buffer (its own OTA,
    the follower, bleed and MOS capacitor) and the copy, the V-to-I as its sizing states (its own ring and wiring
    included), wiring as a fraction of this block's devices, and the guard ring around the bounding box."""
    bits = sizing["bits"]
    dev = sizing["devices"]
    n_units = sizing["ladder_units"] + sizing["n_ref_units"] + sizing["n_dummy_units"]
    resistors = (resistor.row_area_um2(bits - 1 + sizing["n_dummy_units"], dev["unit"]["l"])
                 + resistor.row_area_um2(bits + 1, dev["two_r"]["l"])
                 + resistor.row_area_um2(sizing["n_ref_units"], dev["ref_unit"]["l"]))
    switches = bits * (dev["sw_ref"]["w"] + dev["sw_gnd"]["w"]) * SWITCH_UM2_PER_UM_W
    copy = sizing["n_copy"] * (dev["bias_copy"]["w"] + 1.0) * (dev["bias_copy"]["l"] + 1.0)
    small = sum((dev[k]["w"] + 1.0) * (dev[k]["l"] + 1.0) * dev[k].get("series", 1)
                for k in ("follower", "bleed", "comp_cap"))
    ota = buffer_ota_area_um2(sizing)
    buffer = ota + small + copy
    # the V-to-I states its own wiring and ring: only this block's devices are routed here
    frame = framed_area_um2(resistors + switches + buffer + vi["area_um2"], resistors + switches + buffer)
    return {"total": frame["total"], "resistors": resistors, "switches": switches,
            "rail_buffer_and_copy": buffer, "vtoi": vi["area_um2"],
            "wiring": frame["wiring"], "ring": frame["ring"], "n_units": n_units}
