"""Hand sizing of the binary current-steering DAC (cs).

Each unit is a self-cascode of nfet_01v8: a lower current source (`cs`, long L, driven into triode) under a
cascode (`cas`, same W, 1/4 of the length) with both gates on the reference node, then an nfet switch pair
steering the unit to iout or ioutn. The reference is one more unit, diode-connected, fed by `iref` = one unit
current. Why a self-cascode: a classic stacked-diode cascode mirror needs about 1.7 V at ss/-40 C (measured: Vgs
0.83 V for each diode), more than the 1.62 V supply; the self-cascode keeps the cascode action with one bias
node and about 0.4 V of compliance.

Matching: the unit's current mismatch is taken from a Monte Carlo of the unit itself at its own geometry
(patap.characterise, measured.json: vth0 AND voff vary), at the worst PVT point, not from A_VT of a 1/1 pair,
which under-predicts it (FLOW-NOTES). The unit is sized for the smaller of two major-carry DNL sigmas: 0.8 of the
spec table's sigma row (sizing.equations.DESIGN_SIGMA_FRACTION), and the sigma at which the worst |DNL| of a
Monte Carlo at the worst temperature (3 corners x 40 independent samples) stays within DNL_DESIGN_TARGET_LSB
with 99 % confidence, so that the |DNL| row holds on margin for seeds nobody has run.
"""
import math

from patap import kit, spec
from patap.errors import PatapError
from patap.sizing import equations as eq

SUPPORTED_BITS = range(2, 6)  # 2 (the first drawn) to 5; the 6-bit option of the next release needs a unit longer than
                              # the 10 um the unit's mismatch was characterised to
OVERDRIVE_V = 0.25            # gm/Id = 8: matching per area vs. Vgs ~0.76 V, which leaves > 0.3 V at VDD/2 (ss)
L_FLOOR_UM = 1.0              # below 1 um the composite's output resistance and Vth roll-off dominate
CASCODE_L_FRACTION = 0.25     # cascode takes 1/4 of the length: 3x stronger than the lower device, so that
                              # the lower device sits in triode and the cascode in saturation
N_DUMMY = 2                   # one dummy unit at each end of the row
REFERENCE_UNITS = 1           # the reference is one unit: a larger one would cost supply current (iref)
# Design targets inside the |DNL| and |INL| rows (0.5, 1 LSB), set when the cs DAC was resized at 5 bits: the
# worst of a point's 40 samples at most 0.35 and 0.7 LSB. The INL target binds nothing (the largest INL sigma is
# half the major carry's, against twice the limit).
DNL_DESIGN_TARGET_LSB = 0.35
INL_DESIGN_TARGET_LSB = 0.7
DESIGN_CONFIDENCE = 0.99      # of the worst-case rule: one seed in a hundred may touch the target, none the row
# Full-scale error over PVT from the mirror's systematic error (channel-length modulation between the diode
# reference at Vgs and the outputs at VDD/2 through the switch, which the self-cascode holds down): the first
# drawn DAC, at 2 bits, measured 39.14..40.38 uA over the 9 PVT points (-2.2 %..+0.9 %); budgeted at 2.5 %.
PVT_FULL_SCALE_ERROR_REL = 0.025

THERMAL_VOLTAGE_V = 0.0259     # kT/q at 27 C
# A moderate-inversion device saturates about 4 kT/q above its square-law overdrive (EKV): the self-cascode, a
# composite device of length l_cs + l_cas, is a current source from Vds = Vov + 4 kT/q across the stack.
SATURATION_EXTRA_THERMAL = 4.0

# Hand area model of the drawn row (blocks/cs/cells), its constants read off the drawn 2- to 5-bit rows: a slot is
# the unit's diffusion width plus the gate-contact columns on its left, the track columns on its right and the
# diffusion spacing; the row's height is the stack (L_total), its S/D stripes and the switch strip, one met2 bus
# pitch per bus, and the tap ring with its clearance.
SLOT_X_OVERHEAD_UM = 1.49     # slot pitch - W
FRAME_X_UM = 1.34             # ring and clearance, left and right together
FRAME_Y_UM = 4.58             # S/D stripes, strip space, switch strip, ring and clearance, bottom and top
BUS_PITCH_UM = 0.5            # met2 bus pitch (rules.BUS_PITCH)


def size(bits: int = 5, full_scale: float = 40e-6) -> dict:
    if bits not in SUPPORTED_BITS:
        raise PatapError(f"cs: {bits} bits is not supported; the generator draws {SUPPORTED_BITS.start} to "
                         f"{SUPPORTED_BITS.stop - 1} bits")
    if not full_scale > 0:
        raise PatapError(f"cs: full-scale current must be positive, got {full_scale}")
    from patap import characterise   # the measured unit mismatch (a small committed view)
    unit = eq.unit_current(full_scale, bits)
    sigma_rule = spec.row("dnl_sigma_major_carry")["max"]
    sigma_dnl_target = design_sigma_dnl_lsb(sigma_rule)
    sigma_budget = eq.sigma_unit_for_carry_dnl(sigma_dnl_target, bits)
    ratio = eq.aspect_ratio(unit, kit.NFET_KP_A_PER_V2, OVERDRIVE_V)

    def sigma_at(l_eq: float) -> float | None:
        """The measured unit's sigma at this length (W follows for the overdrive), None where it was not
        measured or where the kit's model bins the devices with twice the vth0 mismatch."""
        w = max(ratio * l_eq, kit.NFET_W_MIN_UM)
        try:
            return characterise.cs_unit_sigma_rel(w, l_eq)
        except PatapError:
            return None

    # search only the geometries the unit's mismatch was measured at: outside, the fit is not trusted
    measured = characterise.measured()["cs_unit"]["geometries"]
    l_measured_max = min(max(g["l_total_um"] for g in measured), max(g["w_um"] for g in measured) / ratio)
    try:
        l_eq = eq.smallest_meeting(sigma_at, sigma_budget, L_FLOOR_UM, ceiling=l_measured_max)
    except ValueError:
        raise PatapError(f"cs: no unit up to L = {l_measured_max:g} um (the measured range) meets a unit sigma of "
                         f"{100 * sigma_budget:.2f} %; extend patap.characterise's cs geometries") from None
    w = eq.snap_um(max(ratio * l_eq, kit.NFET_W_MIN_UM))
    l_eq = w / ratio if w > ratio * l_eq + 0.01 else l_eq   # W clamped at its minimum: lengthen to keep Vov
    l_cas = eq.snap_um(max(CASCODE_L_FRACTION * l_eq, kit.NFET_L_MIN_UM))
    l_cs = eq.snap_um(max(l_eq - l_cas, 3 * l_cas))
    l_total = l_cs + l_cas
    sigma_unit = characterise.cs_unit_sigma_rel(w, l_total)
    n_units = 2 ** bits - 1
    reference = unit * REFERENCE_UNITS
    n_slots = n_units + REFERENCE_UNITS + N_DUMMY
    n_buses = 3 + 2 * bits                        # iref, iout, ioutn, d<i>, db<i>
    width = n_slots * (w + SLOT_X_OVERHEAD_UM) + FRAME_X_UM
    height = l_total + FRAME_Y_UM + n_buses * BUS_PITCH_UM
    fs_sigma = eq.full_scale_sigma_rel(sigma_unit, n_units, REFERENCE_UNITS)
    sizing = {
        "block": "cs",
        "bits": bits,
        "cell": f"cs_dac_b{bits}",
        "full_scale_current": full_scale,
        "unit_current": unit,
        "reference_current": reference,
        "reference_units": REFERENCE_UNITS,
        "n_units": n_units,
        "n_dummy": N_DUMMY,
        "units_per_bit": [2 ** b for b in range(bits)],
        "units": units(bits),
        "mirror_overdrive_v": OVERDRIVE_V,
        "gm_over_id": eq.gm_over_id(OVERDRIVE_V),
        "kp_a_per_v2": kit.NFET_KP_A_PER_V2,
        "sigma_rule_lsb": sigma_rule,
        "sigma_dnl_design_lsb": sigma_dnl_target,
        "sigma_unit_budget": sigma_budget,
        "mismatch_source": "patap.characterise: Monte Carlo of the unit itself, worst PVT point",
        "unit_area_um2": w * l_total,
        "devices": {
            "cs": {"model": "sky130_fd_pr__nfet_01v8", "w": w, "l": l_cs},
            "cas": {"model": "sky130_fd_pr__nfet_01v8", "w": w, "l": l_cas},
            "sw": {"model": "sky130_fd_pr__nfet_01v8", "w": w, "l": kit.NFET_L_MIN_UM},
        },
        "predicted": {
            "sigma_unit": sigma_unit,
            "sigma_dnl_lsb": {k: eq.carry_dnl_sigma_lsb(sigma_unit, bits, b) for k, b in _carries(bits).items()},
            "sigma_inl_lsb": eq.inl_sigma_by_code(sigma_unit, bits),
            "supply_current": full_scale + reference,
            "supply_split": {"output": full_scale, "reference": reference, "vdd": 0.0},
            "full_scale": {"nominal": full_scale, "pvt_error_rel": PVT_FULL_SCALE_ERROR_REL,
                           "sigma_rel": fs_sigma,
                           "worst_rel_3sigma": PVT_FULL_SCALE_ERROR_REL + 3 * fs_sigma,
                           "budget": {"reference unit mismatch": sigma_unit / math.sqrt(REFERENCE_UNITS),
                                      "output units (mean of all)": sigma_unit / math.sqrt(n_units),
                                      "mirror systematic over PVT": PVT_FULL_SCALE_ERROR_REL}},
            "area_um2": width * height,
            "area_split": {"units": n_slots * w * l_total, "width_um": width, "height_um": height},
            "output_compliance_v": output_compliance_v(unit, w, kit.NFET_L_MIN_UM),
            "per_point": per_point_prediction(w, l_total, bits, n_units),
        },
    }
    sizing["design_summary"] = summary(sizing)
    return sizing


def worst_case_draws() -> int:
    """Independent Monte Carlo samples at one temperature: every corner draws its own `count` dies."""
    return spec.monte_carlo()["count"] * len(spec.corners())


def design_sigma_dnl_lsb(sigma_rule: float) -> float:
    """The major-carry DNL sigma the unit is sized for: the sigma row's design fraction, or the worst-case rule
    for DNL_DESIGN_TARGET_LSB over a temperature's independent samples, whichever is smaller."""
    return min(eq.sigma_design_target(sigma_rule),
               eq.sigma_for_worst_case(DNL_DESIGN_TARGET_LSB, worst_case_draws(), DESIGN_CONFIDENCE))


def per_point_prediction(w_um: float, l_total_um: float, bits: int, n_units: int) -> dict:
    """The hand equations at each PVT point, fed the unit's mismatch measured at that point: what the Monte Carlo
    of that point must agree with (sigma of each carry DNL, of the full scale, of a unit)."""
    from patap import characterise
    out = {}
    for point in characterise.pvt_points():
        sigma_unit = characterise.cs_unit_sigma_rel(w_um, l_total_um, point)
        out[point] = {"sigma_unit": sigma_unit,
                      "sigma_dnl_lsb": {k: eq.carry_dnl_sigma_lsb(sigma_unit, bits, b) for k, b in _carries(bits).items()},
                      "full_scale_sigma_rel": eq.full_scale_sigma_rel(sigma_unit, n_units, REFERENCE_UNITS)}
    return out


def summary(sizing: dict) -> str:
    """One paragraph for the milestone report: what was chosen and why, with the numbers."""
    d, p = sizing["devices"], sizing["predicted"]
    major = list(p["sigma_dnl_lsb"])[-1]
    return (f"{sizing['n_units']} unit current sources of {sizing['unit_current'] * 1e6:.3g} uA, each a self-cascode "
            f"of nfet_01v8 ({d['cs']['w']:g}/{d['cs']['l']:g} under {d['cas']['w']:g}/{d['cas']['l']:g}, "
            f"Vov {OVERDRIVE_V:g} V) and a switch pair {d['sw']['w']:g}/{d['sw']['l']:g}, mirrored from "
            f"{REFERENCE_UNITS} diode-connected unit fed with iref; a 1-D common-centroid row with a dummy at each "
            f"end and a p+ guard ring. The unit's area is set by its own measured mismatch "
            f"({100 * p['sigma_unit']:.2f} % at the worst PVT point, patap.characterise) for a major-carry sigma of "
            f"{p['sigma_dnl_lsb'][major]:.3f} LSB; no amplifier, no resistor, no vdd current: its area is the "
            f"array and its buses.")


def output_compliance_v(unit: float, w_um: float, l_sw_um: float, vdd: float = 1.62) -> float:
    """Lowest iout voltage at which a unit is still a current source: the composite's saturation voltage plus
    the drop across its on switch (gate at vdd, source near the stack's top)."""
    v_sat = OVERDRIVE_V + SATURATION_EXTRA_THERMAL * THERMAL_VOLTAGE_V
    r_on = 1.0 / (kit.NFET_KP_A_PER_V2 * (w_um / l_sw_um) * (vdd - v_sat - kit.NFET_VTH_V))
    return v_sat + unit * r_on


def _carries(bits: int) -> dict[str, int]:
    """Carry step label -> the bit that turns on there ('15->16': 4 at 5 bits)."""
    return {f"{(1 << b) - 1}->{1 << b}": b for b in range(1, bits)}


def row_order(bits: int) -> list[str]:
    """Unit slots of the 1-D common-centroid row, left to right, without the end dummies.

    2^N slots (2^N - 1 units and the reference) form mirror pairs (i, 2^N-1-i). The centre pair holds bit 0
    and the reference; pair p (counted from the centre outwards) goes to bit N-1-tz(p), tz = trailing zeros,
    so every bit's units are spread evenly and each bit's centroid is the row's centre.
    """
    half = 2 ** (bits - 1)
    left = ["b0"]  # centre pair: bit 0 on the left, reference on the right
    right = ["ref"]
    for p in range(1, half):
        tz = (p & -p).bit_length() - 1
        bit = f"b{bits - 1 - tz}"
        left.append(bit)
        right.append(bit)
    return list(reversed(left)) + right


def units(bits: int) -> list[dict]:
    """Every active slot with a unique name (b<bit>u<k> or ref), in row order."""
    count: dict[str, int] = {}
    out = []
    for slot_index, slot in enumerate(row_order(bits)):
        if slot == "ref":
            out.append({"name": "ref", "bit": None, "slot": slot_index})
            continue
        k = count.get(slot, 0)
        count[slot] = k + 1
        out.append({"name": f"{slot}u{k}", "bit": int(slot[1:]), "slot": slot_index})
    return out
