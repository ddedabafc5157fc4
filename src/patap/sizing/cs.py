"""Sizing of the binary current-steering DAC.

Each unit is a self-cascode of nfet_01v8: a lower current source (`cs`, long L, driven into triode) under a
cascode (`cas`, same W, L/3 of it) with both gates on the reference node, then an nfet switch pair steering the
unit to ioutp or ioutn. The reference is one more unit, diode-connected, fed by `iref` = one unit current.
Why a self-cascode: a classic stacked-diode cascode mirror needs about 1.7 V at ss/-40 C (measured: Vgs 0.83 V
for each diode), more than the 1.62 V supply; the self-cascode keeps the cascode action with one bias node and
about 0.4 V of compliance.
"""
import math

from .. import kit
from ..errors import PatapError
from . import equations as eq

SUPPORTED_BITS = range(2, 7)  # 2 (the spine) up to the 6-bit option of the next release
OVERDRIVE_V = 0.25            # gm/Id = 8: matching per area vs. Vgs ~0.76 V, which leaves > 0.3 V at VDD/2 (ss)
N_SIGMA = 3.0                 # 3 sigma of the major-carry DNL within the limit: 40 samples pass with margin
L_FLOOR_UM = 1.0              # below 1 um the composite's output resistance and Vth roll-off dominate
CASCODE_L_FRACTION = 0.25     # cascode takes 1/4 of the length: 3x stronger than the lower device, so that
                              # the lower device sits in triode and the cascode in saturation
N_DUMMY = 2                   # one dummy unit at each end of the row


def size(bits: int, full_scale: float, dnl_limit_lsb: float = 0.5) -> dict:
    if bits not in SUPPORTED_BITS:
        raise PatapError(f"cs: {bits} bits is not supported; the generator draws {SUPPORTED_BITS.start} to "
                         f"{SUPPORTED_BITS.stop - 1} bits")
    if not full_scale > 0:
        raise PatapError(f"cs: full-scale current must be positive, got {full_scale}")
    unit = eq.unit_current(full_scale, bits)
    sigma_budget = eq.sigma_unit_budget(dnl_limit_lsb, bits, N_SIGMA)
    area_min = eq.pelgrom_area_um2(kit.NFET_A_VT_PAIR_MV_UM, sigma_budget, OVERDRIVE_V)
    ratio = eq.aspect_ratio(unit, kit.NFET_KP_A_PER_V2, OVERDRIVE_V)
    l_eq = max(math.sqrt(area_min / ratio), L_FLOOR_UM)
    w = eq.snap_um(max(ratio * l_eq, kit.NFET_W_MIN_UM))
    l_eq = w / ratio if w > ratio * l_eq + 0.01 else l_eq   # W clamped at its minimum: lengthen to keep Vov
    l_cas = eq.snap_um(max(CASCODE_L_FRACTION * l_eq, kit.NFET_L_MIN_UM))
    l_cs = eq.snap_um(max(l_eq - l_cas, 3 * l_cas))
    l_total = l_cs + l_cas
    sigma_vt = eq.sigma_vth(kit.NFET_A_VT_PAIR_MV_UM, w, l_total)
    sigma_unit = eq.gm_over_id(OVERDRIVE_V) * sigma_vt
    return {
        "dac": "cs",
        "bits": bits,
        "cell": f"cs_dac_b{bits}",
        "full_scale_current": full_scale,
        "unit_current": unit,
        "reference_current": unit,
        "n_units": 2 ** bits - 1,
        "n_dummy": N_DUMMY,
        "units_per_bit": [2 ** b for b in range(bits)],
        "units": units(bits),
        "mirror_overdrive_v": OVERDRIVE_V,
        "gm_over_id": eq.gm_over_id(OVERDRIVE_V),
        "a_vt_pair_mv_um": kit.NFET_A_VT_PAIR_MV_UM,
        "a_vt_source": "shared/FLOW-NOTES.md: tt_mm pair mismatch, nfet_01v8 1/1 (largest of 1/1, 2/2, 4/4)",
        "kp_a_per_v2": kit.NFET_KP_A_PER_V2,
        "n_sigma": N_SIGMA,
        "sigma_unit_budget": sigma_budget,
        "pelgrom_area_min_um2": area_min,
        "unit_area_um2": w * l_total,
        "devices": {
            "cs": {"model": "sky130_fd_pr__nfet_01v8", "w": w, "l": l_cs},
            "cas": {"model": "sky130_fd_pr__nfet_01v8", "w": w, "l": l_cas},
            "sw": {"model": "sky130_fd_pr__nfet_01v8", "w": w, "l": kit.NFET_L_MIN_UM},
        },
        "predicted": {
            "sigma_vth_v": sigma_vt,
            "sigma_unit": sigma_unit,
            "sigma_dnl_lsb": eq.sigma_dnl_lsb(sigma_unit, bits),
            "supply_current": full_scale + unit,
        },
    }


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
