"""Hand sizing of the resistor-string rival: 2^N res_high_po_0p35 segments and a binary tree of transmission gates
into the shared V-to-I.

Circuit. A pfet copy of the V-to-I's bias (gate on `vbp`) feeds the string's top; its bottom is vss (tap 0). Tap k
sits k segments above vss; an N-level binary tree of transmission gates (nfet_01v8 + pfet_01v8, level l switched
by d<l>/db<l>; 2^(N+1) - 2 gates) passes the selected tap to the V-to-I's input vin, a gate: no DC current.

    v(k)  = i_string * k * R_seg
    iout  = v(k) / R_vi
    full scale = i_string * (2^N - 1) R_seg / R_vi: a pfet copy of iref times a ratio of like resistors.

The string is monotonic by construction and its DNL is one segment's mismatch, so matching does not size it:
  1. i_string: whole bias units, as few as the segment length allows (each unit costs supply);
  2. R_seg = v_fs / ((2^N - 1) i_string), whole 0.01 um of length: full scale exact;
  3. gates at minimum size: the worst (top) tap settles through 31 segments of the string (a current source
     feeds its top) more than through N gates; the string's own RC (its Elmore constant) must settle to half an
     LSB within SETTLE_MAX_S, else more string current (a lower R_seg), not wider gates. The off gates' leakage at
     125 C across the on-path is checked, not sized for.
The whole DAC's settling is measured (settling.py), and it is not the string's RC that sets it: vin's RC phase
measured a time constant of 36..51 ns, and the settling to half an LSB (up to 926 ns, 31 -> 0 at tt/125 C on the
schematic) is the V-to-I's: its output slewing out of cut-off at code 0, and its loop gain collapsing near zero
current on the way back. More string current would not buy that time.
"""
from __future__ import annotations

import math

import numpy as np

from patap import kit, spec
from patap.blocks import get
from patap.errors import PatapError
from patap.figures import sensitivity
from patap.sizing import mos, resistor
from patap.sizing.area import framed_area_um2

from ..vtoi import host
from . import model

SUPPORTED_BITS = range(2, 7)
RES_MODEL = "sky130_fd_pr__res_high_po_0p35"
NFET_MODEL = "sky130_fd_pr__nfet_01v8"
PFET_MODEL = "sky130_fd_pr__pfet_01v8"
N_DUMMY_UNITS = 2                 # one dummy segment at each end of the row
MAX_COPY_UNITS = 16               # more string current than this is a V-to-I that does not suit the string
L_SEG_MAX_UM = 40.0               # beyond this a further bias unit (supply) is cheaper than string area
TG_W_UM = 0.42                    # minimum width: the string, not the gates, sets the settling; leakage is tiny
TG_L_UM = 0.15

# Settling of the worst tap to half an LSB: the weights are written between pulses (2 us apart at 0.5 MHz PRF) and
# must settle before the next one; half a period is the limit. (The V-to-I's input pair is large for its offset,
# ~0.45 pF, and the top tap sees 31 segments, v_fs / i_string ~ 200 kohm: by hand the string's RC takes ~0.6 us;
# measured, the V-to-I's own slewing and loop set the DAC's settling, see the module's docstring.)
SETTLE_MAX_S = 1.0e-6
# The V-to-I's loop inside the string DAC: its input vin hangs on the string (31 segments, about 200 kOhm, at the
# top tap) where the V-to-I alone is driven by an ideal source; the OTA's tail moves vin through the input pair's
# gate capacitance and the loop loses margin. Measured on the schematic at code 31 with nothing at vin: 54.9 deg at
# ff/-40 C and 58.6 at tt/27 C, against the 60-degree row; an ideal capacitor from vin gave 58.3 / 60.9 / 64.3 /
# 67.8 deg at ff/-40 C for 50 / 100 / 200 / 500 fF. A pfet MOS capacitor from vin to vdd (in the tree's n-well,
# inverted: vin is at most 0.4 V) of VIN_DECOUPLING_F holds vin; the settling below counts it.
VIN_DECOUPLING_F = 200e-15
# Capacitance of one tree node: three gates' source/drain junctions (two below, one above), nfet and pfet at
# 0.42 um (about 0.5 fF each with its overlap); the V-to-I's input is added at vin.
TG_NODE_CAP_F = 3.0e-15
# Off-state leakage of an nfet_01v8 + pfet_01v8 pair, W = 1 um each, 0.45 V across, ff/125 C (ngspice 45:
# 42 pA); scaled by width.
TG_LEAK_A_PER_UM_125C = 42e-12

# The gate's nfet at L = 0.15 um, W 0.42-0.7 um, gate at the corner's vdd: triode conductance per square
# G(Vs) = G0 (1 - Vs / V_CUT), fitted per PVT point to ngspice at W = 0.42 um, Vds 5 mV, Vs 0..0.5 V (within 5 %,
# 9 % at ss/-40 C). Narrow devices conduct 0.5-0.95x per square of a 4 um one (the kit's models are binned in W).
NFET_TRIODE_NARROW = {
    ("tt", -40): (1.908e-04, 1.116), ("tt", 27): (1.566e-04, 1.166), ("tt", 125): (1.246e-04, 1.264),
    ("ss", -40): (1.417e-04, 0.690), ("ss", 27): (1.142e-04, 0.741), ("ss", 125): (8.958e-05, 0.822),
    ("ff", -40): (2.343e-04, 1.719), ("ff", 27): (1.952e-04, 1.757), ("ff", 125): (1.570e-04, 1.880),
}
NARROW_W_UM = (0.42, 0.7)
# Full scale over PVT: the pfet copy at Vds = vdd - v_top against the V-to-I's diode, and the V-to-I's loop gain.
# The schematic measured -1.6..+0.4 % from the hand nominal at the 9 PVT points: budgeted at 2 %.
COPY_PVT_ERROR_REL = 0.02

# ---- area model (um, um2): the segment row is patap.sizing.resistor.row_area_um2 ----------------------------
TG_UM2 = 6.0                      # nfet + pfet at minimum size with their gate contacts, nwell share included
TAP_WIRING_UM2_PER_TAP = 8.0      # one met1 track per tap from the string to the tree's first level


def tg_ron_ohm(w_um: float, v_signal: float, process: str = "tt", temp_c: float = 27.0) -> float:
    """On-resistance of a transmission gate at a signal of v_signal (V): its nfet's, L / (W G0 (1 - Vs/V_cut)).
    Below about 0.5 V the pfet (gate at 0 V, source at v_signal) is off or in weak inversion at every PVT point
    (ngspice: above 600 kohm for 1 um at 0.465 V even at ff/125 C), so it adds nothing the hand equation needs."""
    if not NARROW_W_UM[0] <= w_um <= NARROW_W_UM[1]:
        raise PatapError(f"gate on-resistance: no fit for W = {w_um} um; the fit covers "
                         f"{NARROW_W_UM[0]}-{NARROW_W_UM[1]} um")
    key = (process, int(round(temp_c)))
    if key not in NFET_TRIODE_NARROW:
        raise PatapError(f"gate on-resistance: no fit for {process} at {temp_c} C; known points "
                         f"{sorted(NFET_TRIODE_NARROW)}")
    g0, v_cut = NFET_TRIODE_NARROW[key]
    if v_signal >= v_cut:
        raise PatapError(f"gate with its signal at {v_signal} V is off at {process}/{temp_c} C "
                         f"(its nfet conducts below {v_cut} V)")
    return TG_L_UM / (w_um * g0 * (1.0 - v_signal / v_cut))


def string_thevenin_ohm(r_seg: float, k: int) -> float:
    """Resistance seen into tap k of a string fed at its top by a current source: only the k segments below it."""
    return k * r_seg


def settling_tau_s(r_seg: float, ron_tg: float, bits: int, input_cap_f: float) -> float:
    """Elmore time constant of the worst (top) tap: the string below the tap and the gates charge every tree node
    on the path and the V-to-I's input."""
    taps = 1 << bits
    r_source = string_thevenin_ohm(r_seg, taps - 1)
    tau = 0.0
    for level in range(1, bits + 1):
        cap = TG_NODE_CAP_F + (input_cap_f if level == bits else 0.0)
        tau += (r_source + level * ron_tg) * cap
    return tau


def leak_error_v(ron_tg: float, bits: int, w_um: float) -> float:
    """The vin error from the off gates' leakage at 125 C, by hand: one off gate leaks into each node of the
    selected path, and all of it is taken to flow through all N on gates. It bounds the schematic's (measured 2.3e-5
    to 3.3e-5 LSB at the 125 C points, leakage.py) but not the drawn tree's: the drawn junctions of the long output
    stripes leak more (3.1e-4 to 5.5e-4 LSB on the R-C netlists, up to 2x this figure)."""
    i_leak = bits * TG_LEAK_A_PER_UM_125C * w_um
    return i_leak * bits * ron_tg


def vin_cap_side_um(cap_f: float = VIN_DECOUPLING_F) -> float:
    """Side (0.01 um grid, rounded up) of the square pfet MOS capacitor of cap_f, inverted (vin <= 0.4 V, its
    body at vdd)."""
    side = 1.0
    while mos.moscap_f(PFET_MODEL, side, side, mos.MOSCAP_INVERTED_VOV_V) < cap_f:
        side = round(side + 0.01, 2)
    return side


def size(bits: int = 5, full_scale: float = 40e-6, vtoi: dict | None = None) -> dict:
    """Hand sizing of the string DAC; vtoi is the V-to-I's sizing (default: the vtoi block's own)."""
    if bits not in SUPPORTED_BITS:
        raise PatapError(f"string: {bits} bits is not supported; choose {SUPPORTED_BITS.start} to "
                         f"{SUPPORTED_BITS.stop - 1}")
    if not full_scale > 0:
        raise PatapError(f"string: full-scale current must be positive, got {full_scale}")
    vtoi = get("vtoi").size(bits, full_scale) if vtoi is None else vtoi
    vi = host.numbers(vtoi)
    taps = 1 << bits

    table = NFET_TRIODE_NARROW
    worst = min(table, key=lambda k: table[k][0] * (1 - vi["v_fs"] / table[k][1]))
    ron_worst = tg_ron_ohm(TG_W_UM, vi["v_fs"], *worst)
    n_copy = 0
    while True:
        n_copy += 1
        i_string = n_copy * vi["bias_unit_current"]
        r_seg = vi["v_fs"] / ((taps - 1) * i_string)
        if (r_seg - resistor.HEAD_OHM) / resistor.OHM_PER_UM > L_SEG_MAX_UM:
            continue
        l_trial = max((r_seg - resistor.HEAD_OHM) / resistor.OHM_PER_UM, resistor.L_MIN_UM)
        r_slowest = resistor.r_ohm(l_trial, 125.0, "ff")     # the highest segment resistance over PVT
        tau = settling_tau_s(r_slowest, ron_worst, bits, vi["input_cap_f"] + VIN_DECOUPLING_F)
        if tau * math.log(2 * taps) <= SETTLE_MAX_S:
            break
        if n_copy >= MAX_COPY_UNITS:
            raise PatapError(f"string: the top tap settles in {tau * math.log(2 * taps) * 1e9:.0f} ns even with "
                             f"{n_copy} bias units in the string; the V-to-I's input ({vi['input_cap_f']:.3g} F) "
                             f"is too large for a {SETTLE_MAX_S * 1e9:.0f} ns limit")
    l_seg = resistor.l_um_for(r_seg)
    r_seg = resistor.r_ohm(l_seg)

    devices = {
        "segment": {"model": RES_MODEL, "l": l_seg, "w": kit.RES_HIGH_PO_W_UM},
        "tg_n": {"model": NFET_MODEL, "w": TG_W_UM, "l": TG_L_UM},
        "tg_p": {"model": PFET_MODEL, "w": TG_W_UM, "l": TG_L_UM},
        "bias_copy": dict(vi["bias_device"]),
        "vin_cap": {"model": PFET_MODEL, "w": vin_cap_side_um(), "l": vin_cap_side_um()},
    }
    sizing = {
        "block": "string",
        "bits": bits,
        "cell": f"string_dac_b{bits}",
        "full_scale_current": full_scale,
        "reference_current": vi["reference_current"],
        "n_copy": n_copy,
        "i_string": i_string,
        "r_seg_ohm": r_seg,
        "n_segments": taps,
        "n_dummy_units": N_DUMMY_UNITS,
        "n_tgs": 2 * taps - 2,
        "devices": devices,
        "vtoi": vtoi,
        "design": {
            "tg_worst_point": list(worst),
            "tg_ron_worst_ohm": ron_worst,
            "tg_ron_tt_ohm": tg_ron_ohm(TG_W_UM, vi["v_fs"]),
            "settling_tau_s": tau,
            "settle_max_s": SETTLE_MAX_S,
            "settling_to_half_lsb_s": tau * math.log(2 * taps),
            "leak_error_v_125c": leak_error_v(ron_worst, bits, TG_W_UM),
            "leak_error_lsb_125c": leak_error_v(ron_worst, bits, TG_W_UM) / (vi["v_fs"] / (taps - 1)),
            "mismatch_source": resistor.source(),
        },
    }
    sizing["predicted"] = predict(sizing)
    sizing["design_summary"] = summary(sizing)
    return sizing


def summary(sizing: dict) -> str:
    """One paragraph for the milestone report: what was chosen and why, with the numbers."""
    d, dev, vi = sizing["design"], sizing["devices"], sizing["vtoi"]
    return (f"{sizing['n_segments']} segments of res_high_po_0p35 L = {dev['segment']['l']:g} um "
            f"({sizing['r_seg_ohm'] / 1e3:.2f} kOhm) carry {sizing['i_string'] * 1e6:.3g} uA from a pfet copy "
            f"of the V-to-I's bias, so the top tap sits at the V-to-I's full-scale input {vi['v_fs']:g} V; "
            f"{sizing['n_tgs']} transmission gates of {dev['tg_n']['w']:g}/{dev['tg_n']['l']:g} (nfet and pfet) "
            f"select the tap. The tree carries no DC current: its on-resistance ({d['tg_ron_worst_ohm'] / 1e3:.1f} "
            f"kOhm worst) only sets settling ({d['settling_to_half_lsb_s'] * 1e9:.0f} ns to half an LSB, against "
            f"a {d['settle_max_s'] * 1e6:g} us budget) and turns off-gate leakage into "
            f"{d['leak_error_lsb_125c']:.1e} LSB at 125 C. A string is monotonic by construction and matches "
            f"easily; its area is the tree and the V-to-I.")


def corner_params(sizing: dict, process: str, temp_c: float) -> dict:
    """Model parameters at one PVT point from the hand equations."""
    vi = host.numbers(sizing["vtoi"])
    r = resistor.r_ohm(sizing["devices"]["segment"]["l"], temp_c, process)
    return {"r_seg": np.full(sizing["n_segments"], r), "i_string": sizing["i_string"],
            "r_vi": host.r_vi_at(vi, process, temp_c), "v_os": 0.0}


def predict(sizing: dict) -> dict:
    bits = sizing["bits"]
    vi = host.numbers(sizing["vtoi"])
    dev = sizing["devices"]
    fs = sizing["full_scale_current"]
    nominal = corner_params(sizing, "tt", 27.0)
    pvt = {f"{c.name}/{t:g}": float(model.currents(corner_params(sizing, c.process, t))[-1])
           for c in spec.corners() for t in spec.temperatures()}
    tracking = max(abs(v / fs - 1.0) for v in pvt.values())

    sigma_seg = resistor.sigma_rel(dev["segment"]["l"])
    sigma_copy = vi["bias_copy_sigma_rel"]   # n_copy > 1 would average only the copies' share: not counted
    spreads = {"r_seg": sensitivity.Spread(sigma_seg), "i_string": sensitivity.Spread(sigma_copy),
               "v_os": sensitivity.Spread(vi["offset_sigma_v"], relative=False)}
    if vi["r_vi_sigma_rel"] > 0:
        spreads["r_vi"] = sensitivity.Spread(vi["r_vi_sigma_rel"])
    prop = sensitivity.propagate(model.currents, nominal, spreads)
    budget = {name: share["full_scale_rel"] for name, share in prop["by_parameter"].items()}
    supply_split = {"output": fs, "vtoi_own": vi["supply_own"], "string": sizing["i_string"]}
    area = area_estimate(sizing, vi)
    pvt_error = tracking + COPY_PVT_ERROR_REL
    supply_worst = fs * (1 + pvt_error) + vi["supply_own"] + sizing["i_string"]
    return {
        "sigma_segment": sigma_seg,
        "sigma_copy": sigma_copy,
        "sigma_dnl_lsb": sensitivity.carry_sigmas(prop, bits),
        "sigma_inl_lsb": sensitivity.inl_sigmas(prop, tuple(c for c in (7, 8, 15, 16) if c < (1 << bits))),
        "supply_current": float(sum(supply_split.values())),
        "supply_split": supply_split,
        "supply_current_pvt_worst": float(supply_worst),
        "full_scale": {"nominal": float(model.currents(nominal)[-1]), "pvt_error_rel": pvt_error,
                       "sigma_rel": prop["full_scale_rel"],
                       "worst_rel_3sigma": pvt_error + 3 * prop["full_scale_rel"],
                       "budget": {"sigma_rel by parameter": budget,
                                  "pvt: R_seg against R_vi (heads do not drift)": tracking,
                                  "pvt: pfet copy and V-to-I gain (budget, measured)": COPY_PVT_ERROR_REL}},
        "full_scale_by_pvt": pvt,
        "area_um2": area["total"],
        "area_split": area,
        # the V-to-I's figures are the rival's own: the loop, its offset and the output compliance
        "phase_margin_deg": sizing["vtoi"]["predicted"]["phase_margin_deg"],
        "offset_sigma_lsb": sizing["vtoi"]["predicted"]["offset_sigma_lsb"],
        "output_compliance_v": sizing["vtoi"]["predicted"]["output_compliance_v"],
    }


def area_estimate(sizing: dict, vi: dict) -> dict:
    """Hand area: the segment row (segments and dummies), the tree (gates and the tap tracks into it), the copy,
    the V-to-I as its sizing states, wiring as a fraction of the devices, and the guard ring."""
    dev = sizing["devices"]
    resistors = resistor.row_area_um2(sizing["n_segments"] + sizing["n_dummy_units"], dev["segment"]["l"])
    tree = sizing["n_tgs"] * TG_UM2 + sizing["n_segments"] * TAP_WIRING_UM2_PER_TAP
    copy = sizing["n_copy"] * (dev["bias_copy"]["w"] + 1.0) * (dev["bias_copy"]["l"] + 1.0)
    # the V-to-I states its own wiring and ring: only this block's devices are routed here
    frame = framed_area_um2(resistors + tree + copy + vi["area_um2"], resistors + tree + copy)
    return {"total": frame["total"], "resistors": resistors, "tree": tree, "copy": copy,
            "vtoi": vi["area_um2"], "wiring": frame["wiring"], "ring": frame["ring"]}
