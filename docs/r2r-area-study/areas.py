"""Scratch: the hand area of each candidate through patap's own area model (patap.sizing.area.framed_area_um2,
patap.sizing.resistor.row_area_um2, the r2r sizing's switch and buffer terms, the V-to-I's area_um2)."""
import copy, json, sys
from patap.blocks import get
from patap.blocks.vtoi import sizing as vs
from patap.blocks.r2r import sizing as rs
from patap.sizing import resistor
from patap.sizing.area import framed_area_um2

S = get("r2r").size(5, 40e-6)
VI = get("vtoi").size(5, 40e-6)
DEV = S["devices"]
HEAD = 2 * resistor.HEAD_LENGTH_UM + 2 * resistor.RPM_EXTENSION_UM
PF, NF = "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__nfet_01v8"


def dev_area(model, w, l, m=1, count=1):
    halo = vs.PFET_HALO_UM if model == PF else vs.NFET_HALO_UM
    return count * (m * l + (m + 1) * vs.SD_STRIPE_UM + 2 * halo) * (w + 2 * vs.GATE_END_UM + 2 * halo)


def ota_area(pair=(7.9, 1.6, 8), load=(3.6, 8.0), tail=(12.3, 6.0)):
    """OTA devices as the V-to-I's model counts them, with the V-to-I's wiring share (host.ota_area_um2)."""
    a = VI["predicted"]["area"]
    share = 1 + a["wiring_um2"] / a["devices_total_um2"]
    return share * (dev_area(PF, *pair[:2], pair[2], 2) + dev_area(NF, *load, 1, 2) + dev_area(PF, *tail))


def vtoi_area(edits):
    d = copy.deepcopy(VI["devices"])
    for k, e in edits.items():
        d[k].update(e)
    return vs.area_um2(d)["total_um2"]


def r2r(ladder_l=DEV["unit"]["l"], legs="2u", ref_units=6, ref_l=DEV["unit"]["l"], sw_scale=1.0,
        ota=None, vtoi=None, copy_area=None):
    if legs == "2u":
        lad = resistor.row_area_um2(18, ladder_l)                 # 5 legs x 2, 4 series, termination 2, 2 dummies
    else:
        l2 = round((2 * resistor.r_ohm(ladder_l) - resistor.HEAD_OHM) / resistor.OHM_PER_UM, 2)
        lad = resistor.row_area_um2(6, l2) + resistor.row_area_um2(6, ladder_l)
    res = lad + resistor.row_area_um2(ref_units, ref_l)
    sw = 5 * (DEV["sw_ref"]["w"] + DEV["sw_gnd"]["w"]) * rs.SWITCH_UM2_PER_UM_W * sw_scale
    small = sum((DEV[k]["w"] + 1.0) * (DEV[k]["l"] + 1.0) * DEV[k].get("series", 1)
                for k in ("follower", "bleed", "comp_cap"))
    cp = S["n_copy"] * (DEV["bias_copy"]["w"] + 1.0) * (DEV["bias_copy"]["l"] + 1.0) if copy_area is None else copy_area
    buf = (ota_area() if ota is None else ota) + small + cp
    vi = VI["predicted"]["area_um2"] if vtoi is None else vtoi
    f = framed_area_um2(res + sw + buf + vi, res + sw + buf)
    return {"total": f["total"], "resistors": res, "switches": sw, "buffer_and_copy": buf, "vtoi": vi,
            "wiring": f["wiring"], "ring": f["ring"]}


SMALL_OTA = ota_area(pair=(4.94, 1.0, 8), load=(1.0, 4.0), tail=(4.1, 2.0))
VTOI_C1 = vtoi_area({"ota_tail": {"w": 4.1, "l": 2.0}, "comp_cap": {"w": 6.2, "l": 6.2}})
VTOI_C2 = vtoi_area({"ota_tail": {"w": 4.1, "l": 2.0}, "comp_cap": {"w": 6.2, "l": 6.2}, "out": {"w": 4.74}})
cands = {
    "baseline (as sized)": r2r(),
    "(b) ladder L 25, 2R two units": r2r(ladder_l=25.0),
    "(b) ladder L 25, 2R one unit": r2r(ladder_l=25.0, legs="1u"),
    "(b) ladder L 20, 2R one unit": r2r(ladder_l=20.0, legs="1u"),
    "(b') 2R one unit at L 33.61": r2r(legs="1u"),
    "(c) V-to-I c1 (tail 4.1/2, cap 6.2)": r2r(vtoi=VTOI_C1),
    "(c) V-to-I c2 (c1 + output nfet half W)": r2r(vtoi=VTOI_C2),
    "(d) buffer OTA shrunk": r2r(ota=SMALL_OTA),
    "(e) switches at half W": r2r(sw_scale=0.5),
    "(d)+(b') ": r2r(ota=SMALL_OTA, legs="1u"),
    "(d)+(b') +(c1)": r2r(ota=SMALL_OTA, legs="1u", vtoi=VTOI_C1),
    "(d)+(b) L25 one unit +(c1)": r2r(ota=SMALL_OTA, legs="1u", ladder_l=25.0, vtoi=VTOI_C1),
    "(d)+(b) L25 one unit +(c1), vtoi as drawn x1643/1463": r2r(ota=SMALL_OTA, legs="1u", ladder_l=25.0,
                                                                 vtoi=VTOI_C1 * 1643.4 / 1463.0),
}
# the no-buffer bound: no OTA, follower, bleed, capacitor or copy
res = r2r()
nb = framed_area_um2(res["resistors"] + res["switches"] + res["vtoi"], res["resistors"] + res["switches"])
cands["no buffer at all (bound)"] = {"total": nb["total"], "resistors": res["resistors"], "switches": res["switches"],
                                     "buffer_and_copy": 0.0, "vtoi": res["vtoi"], "wiring": nb["wiring"],
                                     "ring": nb["ring"]}
print(f"small OTA {SMALL_OTA:.1f} (V-to-I's OTA {ota_area():.1f}); V-to-I c1 {VTOI_C1:.1f}, c2 {VTOI_C2:.1f}, "
      f"as sized {VI['predicted']['area_um2']:.1f}")
print(f"{'candidate':55} {'total':>7} {'res':>6} {'sw':>5} {'buf':>6} {'vtoi':>6} {'wire':>5} {'ring':>5}")
for k, v in cands.items():
    print(f"{k:55} {v['total']:7.0f} {v['resistors']:6.0f} {v['switches']:5.0f} {v['buffer_and_copy']:6.0f} "
          f"{v['vtoi']:6.0f} {v['wiring']:5.0f} {v['ring']:5.0f}")
