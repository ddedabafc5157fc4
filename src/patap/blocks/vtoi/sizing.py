"""Hand sizing of the V-to-I shared by the r2r and string rivals.

Circuit. iref (a current into the pin) is sunk by an nfet diode and mirrored 1:1 into a pfet diode whose gate is
vbp: every pfet current source (the OTA's tail, the host DAC's copies) hangs on vbp. A one-stage OTA (pfet_01v8
input pair, nfet_01v8 mirror load, tail at vbp) drives the gate of the output nfet; the output nfet's source x is
the top of R_vi (res_high_po_0p35 units in parallel) and the OTA's inverting input. So v(x) = v(in) and the output
nfet's drain sinks iout = v(in) / R_vi from the pulse former's tap. A MOS capacitor on the OTA's output makes it
the dominant pole.

Why this circuit, with numbers from patap's own fits (patap.sizing.mos) and ngspice:
  * The input must reach 0 V (code 0): a pfet pair. Its tail sits at v(in) + Vsg and its drains on the nfet load's
    diode voltage, so at v(in) = 0 the pair needs Vsg > Vgs(load) + Vdsat. pfet_01v8 gives it (ff/125 C: Vsg
    0.75 V at 1 uA against 0.53 V for the load). pfet_01v8_lvt does NOT: at ff/125 C its Vsg at 1 uA is
    0.13-0.27 V (L = 1-2 um), below the load's 0.53 V, so the pair cannot work at code 0; it stays pfet_01v8.
  * The price is the top: at ss/1.62 V/-40 C pfet_01v8's Vth is 1.17 V (L = 2 um), the pair's Vsg 1.11 V, so at
    v(in) = v_fs the tail keeps 1.62 - v_fs - 1.11 V. v_fs = 0.4 V leaves it 0.11 V, a little under its Vdsat: the
    tail loses some current, the pair (weak inversion, gm/Id ~ 18) keeps its gain. That sets v_fs at 0.4 V; the
    output compliance (v_fs plus the few mV the output nfet needs in triode, 0.40-0.42 V) is well below the
    0.6 V row.
  * One stage: the output nfet's gate is at v(in) + Vgs(out), and the OTA's output reaches v(in) + Vsg(pair) minus a
    few Ut, so Vgs(out) must stay under the pair's Vsg at every PVT point (tightest at ss/125 C): the output nfet is
    wide (weak-moderate inversion) and 1 um long (nfet_01v8's Vth falls with L). Its body effect (source at up to
    v_fs) is counted.
  * Offset: x is sensed directly, so only the OTA's input offset matters; 4 sigma of it is held inside
    0.8 of the spec's offset row (sizing.equations.sigma_design_target), split equally between the pair and the load (the load's share scaled by gm_load/gm_in).
    The pair keeps one inversion level (PAIR_IC) whatever its area, so the area sets its length.
  * Stability: the output nfet's gm (so the loop gain) changes 24-fold from code 1 to full scale; the MOS
    capacitor is sized for PM_DESIGN_DEG at the worse of the two, by the loop model of equations.py (the mirror's
    doublet and the pair's and mirror's drain-charge zeros near their transit frequencies set the margin).
"""
from __future__ import annotations

import math

import numpy as np

from patap import kit, spec
from patap.errors import PatapError
from patap.figures import linearity
from patap.sizing import mos, resistor
from patap.sizing.area import RING_FRAME_TRANSISTORS_UM, WIRING_FRACTION, framed_area_um2
from patap.sizing.equations import sigma_design_target

from . import equations as eq

SUPPORTED_BITS = range(2, 7)
NFET = mos.NFET
PFET = mos.PFET
RES_MODEL = "sky130_fd_pr__res_high_po_0p35"

# ---- design constants ----------------------------------------------------------------------------------------
V_FS_V = 0.40                 # top input: the tail's headroom at ss/1.62 V/-40 C (see above) against the LSB
UNIT_CURRENT_A = 2.0e-6       # iref, the pfet diode and the OTA's tail: 6 uA of the 20 uA the 60 uA row leaves
                              # beside the 40 uA output, with room for the host's own copies
TAIL_UNITS = 1
OFFSET_N_SIGMA = 4.0          # how the offset at codes 0 and 1 is reported: a -4 sigma offset shortens the 0->1 step
PAIR_IC = 0.07                # weak inversion (gm/Id ~ 18): a low Vsg for the top, kept at every size so the
                              # headroom does not move with the offset target; the area then sets L (>= 1 um)
PAIR_L_MIN_UM = 1.0           # the Early voltage (the OTA's gain) falls fast below 1 um
LOAD_L_UM = 8.0               # long: the load runs in moderate inversion (gm_load < gm_in) at a small area
LOAD_IC_MAX = 3.0             # no stronger: its diode voltage must stay ~0.2 V under the pair's Vsg at 0 V input
FINGER_W_MAX_UM = 10.0        # fingers of at most 10 um, in pairs (common-centroid pair, even counts)
BIAS_N_L_UM = 8.0             # the iref -> vbp mirror: strong inversion (IC 10) and long for matching per area
BIAS_N_IC = 10.0
BIAS_P_L_UM = 6.0             # the vbp diode and every copy: moderate inversion (IC 2.7, Vdsat ~0.16 V) so the
BIAS_P_IC = 2.7               # tail fits under the pair at v_fs; gm/Id ~10 sets a host copy's mismatch
OUT_L_UM = 1.0
OUT_IC = 0.7                  # at full scale: Vgs low enough under the OTA's ceiling at ss/125 C
R_VI_DUMMIES = 2              # one dummy unit at each end of R_vi's row (drawn, and in the schematic)
R_VI_SIGMA_TARGET_REL = 0.01  # R_vi against the host's resistors enters full scale directly: 3 sigma = 3 % of
                              # the +-10 % row
PM_TARGET_DEG = 60.0          # the spec row
PM_DESIGN_DEG = 65.0          # hand target: the schematic has no junction or wiring capacitance yet
CAP_L_MAX_UM = 20.0
# Every PVT point the hand analysis visits: the spec's corners at its three temperatures.
CODES_CHECKED = ("code_1", "full_scale")
IOUT_CODES = (1, 8, 16)         # besides full scale: the codes whose output current the prediction lists

# ---- area model (um, um2): FLOW-NOTES' drawn values --------------------------------------------------------
SD_STRIPE_UM = 0.36           # licon 0.17 with 0.095 to the gate and to the diff edge
GATE_END_UM = 0.45            # an end-cap (0.15) on one side, a gate contact (~0.75) on the other: mean per side
NFET_HALO_UM = 0.3            # half the gap to a neighbour
PFET_HALO_UM = 0.7            # half the gap plus the nwell's enclosure and spacing to n-diffusion
RES_PITCH_UM = 1.0            # 0.35 body and the space to the next
RES_HEAD_UM = 2.16            # contact region beyond the body, each end
RING_UM = RING_FRAME_TRANSISTORS_UM   # p+ tap ring: 0.34 tap 0.6 from the devices


def _pvt_points() -> list[dict]:
    return [{"process": c.process, "vdd": c.vdd, "temp_c": float(t), "name": f"{c.name}/{t:g}C"}
            for c in spec.corners() for t in spec.temperatures()]


def _fingers(w_total_um: float) -> tuple[float, int]:
    """Even finger count of at most FINGER_W_MAX_UM each, and the finger width (grid, rounded up)."""
    m = 2 * max(1, math.ceil(w_total_um / (2.0 * FINGER_W_MAX_UM)))
    return mos.snap_um(w_total_um / m), m


def _device(model: str, w: float, l: float, m: int = 1, instances: tuple = ()) -> dict:
    return {"model": model, "w": w, "l": l, "m": m, "instances": list(instances)}


# ---- the hand operating point ----------------------------------------------------------------------------------
def operating_point(devices: dict, vin: float, process: str = "tt", vdd: float = 1.8,
                    temp_c: float = 27.0) -> dict:
    """Every small-signal number of the loop at one PVT point and input voltage, from the device sizes alone."""
    d = devices
    i_tail = TAIL_UNITS * UNIT_CURRENT_A       # iref mirrored 1:1 into the pfet diode, copied into the tail
    i_half = i_tail / 2.0
    r_res = resistor.r_ohm(d["r_vi"]["l"], temp_c, process) / d["r_vi"]["m"]
    i_out = max(vin / r_res, 1e-12)

    pair, load, out, tail = d["ota_in"], d["ota_load"], d["out"], d["ota_tail"]
    # the pair's Vsg with its body effect (bodies on vdd, sources at the tail): a short fixed-point iteration
    vsg_in = mos.vgs_v(i_half, PFET, pair["w"], pair["l"], pair["m"], process, temp_c)
    for _ in range(20):
        vsg_in = mos.vgs_v(i_half, PFET, pair["w"], pair["l"], pair["m"], process, temp_c,
                           vsb_v=vdd - vin - vsg_in)
    v_tail = vin + vsg_in
    ic_in = mos.inversion_coefficient(i_half, PFET, pair["w"], pair["l"], pair["m"], temp_c)
    gm_in = mos.gm_s(i_half, PFET, pair["w"], pair["l"], pair["m"], temp_c)
    ic_load = mos.inversion_coefficient(i_half, NFET, load["w"], load["l"], load["m"], temp_c)
    gm_load = mos.gm_s(i_half, NFET, load["w"], load["l"], load["m"], temp_c)
    vgs_load = mos.vgs_v(i_half, NFET, load["w"], load["l"], load["m"], process, temp_c)
    ic_out = mos.inversion_coefficient(i_out, NFET, out["w"], out["l"], out["m"], temp_c)
    gm_out = mos.gm_s(i_out, NFET, out["w"], out["l"], out["m"], temp_c)
    gmb_out = mos.gmb_s(gm_out, NFET, vin)
    gds_out = mos.gds_s(i_out, NFET, out["l"])
    vgs_out = mos.vgs_v(i_out, NFET, out["w"], out["l"], out["m"], process, temp_c, vsb_v=vin)
    v_gate = vin + vgs_out
    ic_tail = mos.inversion_coefficient(i_tail, PFET, tail["w"], tail["l"], tail["m"], temp_c)

    # the output's two drain conductances at their own drain voltages: the pair's output device sees tail - gate
    gds_in = mos.gds_s(i_half, PFET, pair["l"], v_tail - v_gate)
    gds_load = mos.gds_s(i_half, NFET, load["l"], v_gate)
    a_ota = eq.ota_gain(gm_in, gds_in, gds_load)
    follower = eq.follower_gain(gm_out, gmb_out, gds_out, r_res)
    t0 = eq.loop_gain(a_ota, follower)

    cc = d["comp_cap"]
    c_comp = mos.moscap_f(NFET, cc["w"], cc["l"], v_gate - mos.vth_v(NFET, cc["l"], process, temp_c), cc["m"])
    c_gate_out = mos.gate_capacitance_f(NFET, out["w"], out["l"], out["m"], ic_out)
    c_pair = mos.gate_capacitance_f(PFET, pair["w"], pair["l"], pair["m"], ic_in)
    # the follower bootstraps the output nfet's gate-source share of its gate capacitance, not the rest
    c_out = c_comp + (1.0 - follower * mos.CGS_SHARE) * c_gate_out
    c_load = mos.gate_capacitance_f(NFET, load["w"], load["l"], load["m"], ic_load)
    c_mirror = 2.0 * c_load                               # both load gates hang on the diode node
    c_x = c_pair + c_gate_out * follower
    g_out_node = gds_in + gds_load
    loop = {"t0": t0, "p_out_hz": eq.pole_hz(g_out_node, c_out), "p_mirror_hz": eq.pole_hz(gm_load, c_mirror),
            "z_in_hz": eq.pole_hz(gm_in, mos.DRAIN_CHARGE_SHARE * c_pair),
            "z_mirror_hz": eq.pole_hz(gm_load, mos.DRAIN_CHARGE_SHARE * c_load),
            "p_x_hz": eq.pole_hz(gm_out + gmb_out + gds_out + 1.0 / r_res, c_x)}
    if t0 > 1.0:
        f_u = eq.unity_gain_hz(**loop)
        pm = eq.phase_margin_deg(**loop)
    else:
        f_u, pm = 0.0, 180.0                              # no crossover: nothing to ring
    vsd_in_min = mos.vdsat_v(ic_in, temp_c)
    return {
        "vin": vin, "r_vi_ohm": r_res, "iout": i_out, "ideal_iout": vin / r_res,
        "vsg_in": vsg_in, "v_tail": v_tail, "vsd_tail": vdd - v_tail, "vdsat_tail": mos.vdsat_v(ic_tail, temp_c),
        "vgs_load": vgs_load, "vgs_out": vgs_out, "v_gate": v_gate,
        "gate_ceiling": eq.output_ceiling_v(vin, vsg_in, vsd_in_min), "vsd_in_min": vsd_in_min,
        "gm_in": gm_in, "gm_load": gm_load, "gm_out": gm_out, "gmb_out": gmb_out, "gds_out": gds_out,
        "ic_in": ic_in, "ic_load": ic_load, "ic_out": ic_out, "ic_tail": ic_tail,
        "a_ota": a_ota, "ota_output_resistance_ohm": 1.0 / g_out_node, "follower_gain": follower,
        "loop_gain": t0, "gain_error_small_signal": eq.gain_error(t0),
        "vx_error_v": eq.systematic_error_v(vgs_load, v_gate, a_ota),
        "gain_error": eq.systematic_error_v(vgs_load, v_gate, a_ota) / vin if vin > 0 else 0.0,
        "c_comp_f": c_comp, "c_out_f": c_out, "c_mirror_f": c_mirror, "c_x_f": c_x,
        "cgg_f": {"in": c_pair, "load": c_load, "out": c_gate_out, "cc": c_comp},
        "p_out_hz": loop["p_out_hz"], "p_mirror_hz": loop["p_mirror_hz"], "p_x_hz": loop["p_x_hz"],
        "z_in_hz": loop["z_in_hz"], "z_mirror_hz": loop["z_mirror_hz"],
        "unity_gain_hz": f_u, "phase_margin_deg": pm,
    }


def zero_code_vx(devices: dict, process: str = "tt", vdd: float = 1.8, temp_c: float = 27.0) -> float:
    """v(x) at v(in) = 0: the OTA's systematic error lifts x until the output nfet's own current needs a gate
    voltage x + Vgs(x / R) that the error (V_load - V_gate) / A just supplies (fixed point, damped)."""
    base = operating_point(devices, 1e-3, process, vdd, temp_c)
    out, r_res = devices["out"], base["r_vi_ohm"]
    x = 1e-4
    for _ in range(200):
        v_gate = x + mos.vgs_v(x / r_res, NFET, out["w"], out["l"], out["m"], process, temp_c, vsb_v=x)
        x = 0.5 * x + 0.5 * max(eq.systematic_error_v(base["vgs_load"], v_gate, base["a_ota"]), 1e-7)
    return x


def _compensation_side_um(devices: dict, v_fs: float, bits: int) -> float:
    """Side of the square MOS capacitor that gives PM_DESIGN_DEG at the worst of code 1 and full scale, tt/27 C
    (the hand model moves PM by only a few degrees over PVT; the corners are reported, not sized for)."""
    def worst_pm(side: float) -> float:
        trial = dict(devices, comp_cap=_device(NFET, side, side))
        return min(operating_point(trial, v)["phase_margin_deg"] for v in (eq.lsb_v(v_fs, bits), v_fs))
    lo, hi = 1.0, CAP_L_MAX_UM
    if worst_pm(hi) < PM_DESIGN_DEG:
        raise PatapError(f"vtoi: even a {hi} um square MOS capacitor leaves the phase margin under "
                         f"{PM_DESIGN_DEG} degrees; the OTA's mirror pole is too low")
    if worst_pm(lo) >= PM_DESIGN_DEG:
        return lo
    for _ in range(40):
        mid = 0.5 * (lo + hi)
        lo, hi = (mid, hi) if worst_pm(mid) < PM_DESIGN_DEG else (lo, mid)
    return mos.snap_um(hi, 0.1)


def area_um2(devices: dict) -> dict:
    """Hand estimate of the drawn cell: each device as a row of fingers (FLOW-NOTES' stripe and gate-end values)
    with a halo (pfets more: nwell), the resistors at their pitch with both heads, plus wiring and the ring."""
    parts = {}
    for name, d in devices.items():
        count = max(1, len(d["instances"]))
        if d["model"] == RES_MODEL:
            parts[name] = eq.resistor_footprint_um2(d["l"], d["m"], RES_HEAD_UM, RES_PITCH_UM)
            continue
        halo = PFET_HALO_UM if d["model"] == PFET else NFET_HALO_UM
        w, l, m = d["w"], d["l"], d["m"]
        row = (m * l + (m + 1) * SD_STRIPE_UM + 2.0 * halo) * (w + 2.0 * GATE_END_UM + 2.0 * halo)
        parts[name] = count * row
    devices_total = sum(parts.values())
    frame = framed_area_um2(devices_total, ring_frame_um=RING_UM)
    return {"devices_um2": {k: round(v, 1) for k, v in parts.items()}, "devices_total_um2": round(devices_total, 1),
            "wiring_um2": round(frame["wiring"], 1), "ring_um2": round(frame["ring"], 1),
            "total_um2": round(frame["total"], 1),
            "how": f"rows of fingers (gate L + {SD_STRIPE_UM} um stripes) x (W + gate ends {2 * GATE_END_UM} um), "
                   f"halo {NFET_HALO_UM}/{PFET_HALO_UM} um nfet/pfet, resistors at {RES_PITCH_UM} um pitch with "
                   f"{RES_HEAD_UM} um heads, +{WIRING_FRACTION:.0%} wiring, a {RING_UM} um tap ring around"}


# ---- the sizing ----------------------------------------------------------------------------------------------
def size(bits: int = 5, full_scale: float = 40e-6) -> dict:
    """Hand sizing of the V-to-I for a DAC of `bits` bits and `full_scale` amperes."""
    if bits not in SUPPORTED_BITS:
        raise PatapError(f"vtoi: {bits} bits is not supported; choose {SUPPORTED_BITS.start} to "
                         f"{SUPPORTED_BITS.stop - 1}")
    if not 1e-6 <= full_scale <= 200e-6:
        raise PatapError(f"vtoi: full scale {full_scale} A is outside 1-200 uA, where the output nfet and R_vi "
                         f"are sized; give a current in that range")
    v_fs = V_FS_V
    lsb = eq.lsb_v(v_fs, bits)
    r_vi = eq.r_vi_ohm(v_fs, full_scale)

    # R_vi: the fewest parallel units whose mismatch meets its target
    for n_res in range(1, 9):
        l_res = resistor.l_um_for(r_vi * n_res)
        sigma_r = resistor.sigma_rel(l_res) / math.sqrt(n_res)
        if sigma_r <= R_VI_SIGMA_TARGET_REL:
            break
    else:
        raise PatapError(f"vtoi: R_vi = {r_vi:.0f} ohm cannot reach {R_VI_SIGMA_TARGET_REL:.1%} with 8 units")
    r_drawn = resistor.r_ohm(l_res) / n_res

    # bias: iref -> nfet diode -> nfet mirror -> pfet diode (vbp); the tail is TAIL_UNITS copies at vbp
    w_bias_n = mos.snap_um(mos.w_over_l_for(UNIT_CURRENT_A, BIAS_N_IC, NFET) * BIAS_N_L_UM, 0.1)
    w_bias_p = mos.snap_um(mos.w_over_l_for(UNIT_CURRENT_A, BIAS_P_IC, PFET) * BIAS_P_L_UM, 0.1)

    # offset: sigma_target split equally between pair and load (the load's share divided by gm_load/gm_in)
    # the spec's offset row at the shared design fraction (sizing.equations.DESIGN_SIGMA_FRACTION)
    sigma_target = sigma_design_target(spec.row("offset_sigma_lsb")["max"]) * lsb
    share = sigma_target / math.sqrt(2.0)
    a_p = mos.params(PFET)["a_vt_pair_mv_um"]
    a_n = mos.params(NFET)["a_vt_pair_mv_um"]
    i_half = TAIL_UNITS * UNIT_CURRENT_A / 2.0
    aspect_pair = mos.w_over_l_for(i_half, PAIR_IC, PFET)
    l_pair = mos.snap_um(max(math.sqrt(mos.pelgrom_area_um2(a_p, share) / aspect_pair), PAIR_L_MIN_UM), 0.1)
    w_pair, m_pair = _fingers(max(aspect_pair * l_pair, kit.PFET_W_MIN_UM))
    gm_in = mos.gm_s(i_half, PFET, w_pair, l_pair, m_pair)
    w_load_min = max(mos.w_over_l_for(i_half, LOAD_IC_MAX, NFET) * LOAD_L_UM, kit.NFET_W_MIN_UM)
    w_load = w_load_min
    for _ in range(30):        # gm_load depends on the load's own width: iterate to a fixed point
        ratio = mos.gm_s(i_half, NFET, w_load, LOAD_L_UM) / gm_in
        w_load = max(mos.pelgrom_area_um2(a_n * ratio, share) / LOAD_L_UM, w_load_min)
    w_load = mos.snap_um(w_load, 0.1)

    w_out, m_out = _fingers(mos.w_over_l_for(full_scale, OUT_IC, NFET) * OUT_L_UM)

    devices = {
        "bias_n_diode": _device(NFET, w_bias_n, BIAS_N_L_UM, 1, ("nref",)),
        "bias_n_mirror": _device(NFET, w_bias_n, BIAS_N_L_UM, 1, ("nmir",)),
        "bias_p_diode": _device(PFET, w_bias_p, BIAS_P_L_UM, 1, ("pdio",)),
        "ota_tail": _device(PFET, w_bias_p, BIAS_P_L_UM, TAIL_UNITS, ("tail",)),
        "ota_in": _device(PFET, w_pair, l_pair, m_pair, ("inp", "inn")),
        "ota_load": _device(NFET, w_load, LOAD_L_UM, 1, ("ld", "lo")),
        "out": _device(NFET, w_out, OUT_L_UM, m_out, ("out",)),
        "r_vi": {"model": RES_MODEL, "w": kit.RES_HIGH_PO_W_UM, "l": l_res, "m": n_res,
                 "instances": [f"rvi{i}" for i in range(n_res)]},
        # a dummy unit at each end of R_vi's row, every terminal on vss: the active units see the same
        # neighbours (etch, implant) as they would in the middle of a longer row
        "r_vi_dummy": {"model": RES_MODEL, "w": kit.RES_HIGH_PO_W_UM, "l": l_res, "m": R_VI_DUMMIES,
                       "instances": [f"rvidum{i}" for i in range(R_VI_DUMMIES)]},
    }
    side = _compensation_side_um(dict(devices, comp_cap=_device(NFET, 1.0, 1.0)), v_fs, bits)
    devices["comp_cap"] = _device(NFET, side, side, 1, ("cc",))

    predicted = predict(devices, v_fs, bits, full_scale)
    for name, point in predicted["pvt"].items():
        if point["pair_vsd_at_zero_input_v"] <= point["pair_vdsat_v"]:
            raise PatapError(f"vtoi: at {name} the input pair leaves saturation at 0 V input (its load's diode "
                             f"voltage is too close to its Vsg); lower LOAD_IC_MAX or lengthen the pair")
        if point["gate_headroom_at_full_scale_v"] <= 0.0:
            raise PatapError(f"vtoi: at {name} the OTA cannot reach the output nfet's gate at full scale; widen the "
                             f"output nfet (lower OUT_IC) or lower V_FS_V")
    return {
        "block": "vtoi",
        "bits": bits,
        "cell": f"vtoi_b{bits}",
        "ota_cell": f"vtoi_ota_b{bits}",
        "full_scale_current": full_scale,
        "v_fs": v_fs,
        "lsb_v": lsb,
        "r_vi_ohm": r_drawn,
        "r_vi_target_ohm": r_vi,
        "resistor": {"model": RES_MODEL, "units": n_res, "connection": "parallel", "l": l_res,
                     "unit_ohm": resistor.r_ohm(l_res), "sigma_rel": sigma_r},
        "reference_current": UNIT_CURRENT_A,
        "bias": {"unit_current": UNIT_CURRENT_A, "device": {"model": PFET, "w": w_bias_p, "l": BIAS_P_L_UM},
                 "gate": "vbp", "source": "vdd", "body": "vdd"},
        "devices": devices,
        "predicted": predicted,
        "design_summary": summary(devices, v_fs, r_drawn, predicted),
    }


def predict(devices: dict, v_fs: float, bits: int, full_scale: float) -> dict:
    """The figures the hand analysis predicts; tests/test_vtoi.py holds each against ngspice."""
    lsb = eq.lsb_v(v_fs, bits)
    vin_code1 = lsb
    tt = {name: operating_point(devices, v) for name, v in zip(CODES_CHECKED, (vin_code1, v_fs))}
    fs = tt["full_scale"]

    # offset
    pair, load = devices["ota_in"], devices["ota_load"]
    sigma_pair = mos.pelgrom_sigma_v(mos.params(PFET)["a_vt_pair_mv_um"], pair["w"], pair["l"], pair["m"])
    sigma_load = mos.pelgrom_sigma_v(mos.params(NFET)["a_vt_pair_mv_um"], load["w"], load["l"], load["m"])
    sigma_os = eq.offset_sigma_v(sigma_pair, sigma_load, fs["gm_load"] / fs["gm_in"])

    # PVT: loop gain, phase margin, headroom at both ends of the code range
    pvt = {}
    for p in _pvt_points():
        pts = {name: operating_point(devices, v, p["process"], p["vdd"], p["temp_c"])
               for name, v in zip(CODES_CHECKED, (vin_code1, v_fs))}
        low = operating_point(devices, 0.0 + 1e-6, p["process"], p["vdd"], p["temp_c"])
        f = pts["full_scale"]
        pvt[p["name"]] = {
            "loop_gain": {k: v["loop_gain"] for k, v in pts.items()},
            "phase_margin_deg": {k: v["phase_margin_deg"] for k, v in pts.items()},
            "unity_gain_hz": {k: v["unity_gain_hz"] for k, v in pts.items()},
            "gain_error_full_scale": f["gain_error"],
            "tail_vsd_at_full_scale_v": f["vsd_tail"], "tail_vdsat_v": f["vdsat_tail"],
            "gate_headroom_at_full_scale_v": f["gate_ceiling"] - f["v_gate"],
            "pair_vsd_at_zero_input_v": low["v_tail"] - low["vgs_load"], "pair_vdsat_v": low["vsd_in_min"],
            "input_range_v": eq.input_range_v(p["vdd"], f["vsg_in"], f["vdsat_tail"], low["vgs_load"],
                                              low["vsd_in_min"]),
        }
    worst_ge = max(abs(v["gain_error_full_scale"]) for v in pvt.values())
    worst_pm = min(min(v["phase_margin_deg"].values()) for v in pvt.values())

    # output compliance at tt/27 C: the output nfet driven to the OTA's ceiling, in triode
    out = devices["out"]
    vov_max = fs["gate_ceiling"] - v_fs - mos.vth_v(NFET, out["l"], vsb_v=v_fs)
    vds_min = mos.triode_vds_v(full_scale, mos.kp_a_per_v2(NFET), mos.slope_factor(NFET),
                               out["m"] * out["w"] / out["l"], vov_max)

    # INL of iout against v(in) over every code 0..2^N-1, end-point LSB (as the benches read it): the systematic
    # error moves with the gate voltage, i.e. with the output nfet's Vgs (logarithmic at low codes); at code 0 the
    # loop leaves vx0 across R_vi
    vx0 = zero_code_vx(devices)
    vx = [vx0] + [operating_point(devices, c * lsb)["vx_error_v"] for c in range(1, 2 ** bits)]
    inl = float(np.max(np.abs(linearity.inl([c * lsb + e for c, e in enumerate(vx)]))))

    i_vdd = UNIT_CURRENT_A * (2 + TAIL_UNITS)          # iref, the pfet diode branch, the tail
    area = area_um2(devices)
    sigma_r = resistor.sigma_rel(devices["r_vi"]["l"]) / math.sqrt(devices["r_vi"]["m"])
    return {
        "area_um2": area["total_um2"],
        "area": area,
        "supply_current": i_vdd + full_scale,
        "supply_current_own": i_vdd,
        "supply_split": {"iref": UNIT_CURRENT_A, "pfet_diode": UNIT_CURRENT_A,
                         "ota_tail": TAIL_UNITS * UNIT_CURRENT_A, "output_full_scale": full_scale},
        "vbp_v": 1.8 - mos.vgs_v(UNIT_CURRENT_A, PFET, devices["bias_p_diode"]["w"], devices["bias_p_diode"]["l"]),
        "v_iref_v": mos.vgs_v(UNIT_CURRENT_A, NFET, devices["bias_n_diode"]["w"], devices["bias_n_diode"]["l"]),
        "bias_copy_sigma_rel": _copy_sigma(devices),
        "ota_current": TAIL_UNITS * UNIT_CURRENT_A,
        "ota_gm": fs["gm_in"],
        "ota_gain": fs["a_ota"],
        "gm": {k: {"in": v["gm_in"], "load": v["gm_load"], "out": v["gm_out"], "out_body": v["gmb_out"]}
               for k, v in tt.items()},
        "output_resistance_ohm": {k: v["ota_output_resistance_ohm"] for k, v in tt.items()},
        "output_resistance_note": "of the OTA's output (the dominant pole's node); iout's own output resistance "
                                  "is the output nfet's ro times the loop gain",
        "iout_output_resistance_ohm": {k: (1.0 + v["loop_gain"]) / v["gds_out"] for k, v in tt.items()},
        "follower_gain": {k: v["follower_gain"] for k, v in tt.items()},
        "loop_gain": {k: v["loop_gain"] for k, v in tt.items()},
        "loop_gain_db": {k: 20.0 * math.log10(v["loop_gain"]) for k, v in tt.items()},
        "unity_gain_hz": {k: v["unity_gain_hz"] for k, v in tt.items()},
        "phase_margin_deg_by_code": {k: v["phase_margin_deg"] for k, v in tt.items()},
        "phase_margin_deg": worst_pm,               # the spec row's figure: worst PVT point and code
        "phase_margin_tt_deg": min(v["phase_margin_deg"] for v in tt.values()),
        "poles_hz": {k: {"out": v["p_out_hz"], "mirror": v["p_mirror_hz"], "x": v["p_x_hz"]} for k, v in tt.items()},
        "rhp_zeros_hz": {k: {"pair": v["z_in_hz"], "mirror": v["z_mirror_hz"]} for k, v in tt.items()},
        "compensation_cap_f": fs["c_comp_f"],
        "gate_capacitance_f": fs["cgg_f"],
        "offset_sigma_v": sigma_os,
        "offset_sigma_lsb": sigma_os / lsb,
        "offset_parts_v": {"pair": sigma_pair, "load_input_referred": fs["gm_load"] / fs["gm_in"] * sigma_load},
        "offset_at_codes": eq.offset_at_codes(sigma_os, OFFSET_N_SIGMA, lsb, fs["r_vi_ohm"], vx0),
        "systematic_offset_code0_v": vx0,
        "dnl_0_to_1_lsb_systematic": (operating_point(devices, lsb)["vx_error_v"] - vx0) / lsb,
        "zero_code_current": vx0 / fs["r_vi_ohm"],
        "iout_at_codes": {str(c): (c * lsb + operating_point(devices, c * lsb)["vx_error_v"]) / fs["r_vi_ohm"]
                          for c in IOUT_CODES if c < 2 ** bits}
        | {str(2 ** bits - 1): fs["iout"] * (1 + fs["gain_error"])},
        "vx_error_v": {str(c): operating_point(devices, c * lsb)["vx_error_v"] for c in IOUT_CODES if c < 2 ** bits}
        | {str(2 ** bits - 1): fs["vx_error_v"]},
        "input_range_v": eq.input_range_v(1.8, fs["vsg_in"], fs["vdsat_tail"],
                                          operating_point(devices, 1e-6)["vgs_load"], fs["vsd_in_min"]),
        "input_capacitance": mos.gate_capacitance_f(PFET, pair["w"], pair["l"], pair["m"], fs["ic_in"]),
        "output_compliance_v": eq.output_compliance_v(v_fs, vds_min),
        "inl_lsb": inl,
        "vtoi_inl_lsb": inl,
        "gain_error_tt": fs["gain_error"],
        "gain_error_small_signal_tt": fs["gain_error_small_signal"],
        "gain_error_budget": {
            "loop_worst_pvt": -worst_ge,
            "r_vi_sigma_rel": sigma_r,
            "offset_sigma_rel_at_full_scale": sigma_os / v_fs,
            "three_sigma_rel": 3.0 * math.hypot(sigma_r, sigma_os / v_fs),
            "total_worst_rel": worst_ge + 3.0 * math.hypot(sigma_r, sigma_os / v_fs),
            "note": "iout R_vi / v(in) - 1 at full scale at each PVT point (R_vi at that point): the OTA's systematic "
                    "error (V_load - V_gate) / A; R_vi's own drift cancels against the host's like resistors; "
                    "the host's copy of vbp adds bias_copy_sigma_rel",
        },
        "r_vi_sigma_rel": sigma_r,
        "pvt": pvt,
    }


def summary(devices: dict, v_fs: float, r_vi: float, p: dict) -> str:
    """One paragraph for the milestone report."""
    d = devices
    return (f"one-stage OTA (pfet_01v8 pair {d['ota_in']['m']} x {d['ota_in']['w']}/{d['ota_in']['l']} um, nfet "
            f"load {d['ota_load']['w']}/{d['ota_load']['l']} um) holds R_vi ({d['r_vi']['m']} x res_high_po_0p35 "
            f"L {d['r_vi']['l']} um, {r_vi / 1e3:.2f} kohm) at v(in) through an nfet "
            f"{d['out']['m']} x {d['out']['w']}/{d['out']['l']} um; v_fs {v_fs} V; MOS capacitor "
            f"{d['comp_cap']['w']} um square on the gate. Predicted: loop gain {p['loop_gain']['code_1']:.0f} to "
            f"{p['loop_gain']['full_scale']:.0f}, phase margin >= {p['phase_margin_deg']:.0f} deg over PVT, "
            f"offset sigma {p['offset_sigma_v'] * 1e3:.2f} mV ({p['offset_sigma_lsb']:.3f} LSB), compliance "
            f"{p['output_compliance_v']:.2f} V, {p['supply_current_own'] * 1e6:.0f} uA from vdd, "
            f"{p['area_um2']:.0f} um2")


def _copy_sigma(devices: dict) -> float:
    """Relative sigma of one host copy of the vbp unit against iref: the nfet mirror and the pfet diode/copy pair,
    each gm/Id times its pair's Vgs sigma."""
    n, p = devices["bias_n_diode"], devices["bias_p_diode"]
    i = UNIT_CURRENT_A
    gmid_n = mos.gm_s(i, NFET, n["w"], n["l"]) / i
    gmid_p = mos.gm_s(i, PFET, p["w"], p["l"]) / i
    return math.hypot(gmid_n * mos.pelgrom_sigma_v(mos.params(NFET)["a_vt_pair_mv_um"], n["w"], n["l"]),
                      gmid_p * mos.pelgrom_sigma_v(mos.params(PFET)["a_vt_pair_mv_um"], p["w"], p["l"]))
