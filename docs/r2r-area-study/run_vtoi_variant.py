"""Scratch driver: a compacted V-to-I (device edits on patap's vtoi sizing), its schematic written beside this file,
patap's own V-to-I benches (9 PVT points: transfer, loop gain, compliance; 40 Monte Carlo samples a corner) run
into /tmp; prints the rows the V-to-I answers to and the hand area (the vtoi area model).

  PYTHONPATH=src taskset -c 2-7 python docs/r2r-area-study/run_vtoi_variant.py VARIANT
"""
import copy, json, sys
from pathlib import Path

from patap.blocks import get
from patap.blocks.vtoi import bench, sizing as vs

HERE = Path(__file__).resolve().parent
VARIANTS = {
    "vtoi_base": {},
    # the OTA's tail 2 um long at the vbp unit's W/L (its current need not match anything); MOS capacitor 6.2 um
    "vtoi_c1": {"ota_tail": {"w": 4.1, "l": 2.0}, "comp_cap": {"w": 6.2, "l": 6.2}},
    # and the output nfet at half its width (inversion coefficient 1.4 at full scale)
    "vtoi_c2": {"ota_tail": {"w": 4.1, "l": 2.0}, "comp_cap": {"w": 6.2, "l": 6.2}, "out": {"w": 4.74}},
}


def main():
    name = sys.argv[1]
    s = copy.deepcopy(get("vtoi").size(5, 40e-6))
    for dev, edit in VARIANTS[name].items():
        s["devices"][dev].update(edit)
    s["predicted"] = vs.predict(s["devices"], s["v_fs"], s["bits"], s["full_scale_current"])
    path = HERE / f"{name}.spice"
    path.write_text(f"* V-to-I area study, variant {name} (scratch)\n" + get("vtoi").schematic(s))
    out = Path("/tmp/r2rs") / name
    out.mkdir(parents=True, exist_ok=True)
    fig = bench.figures(s, path, out, workers=6)
    mc = bench.monte_carlo(s, path, out, count=40, seed=11, workers=6)
    rows = {}
    for c, temps in fig.items():
        for t, f in temps.items():
            rows[f"{c}/{t}"] = {k: f.get(k) for k in ("phase_margin_deg", "vtoi_inl_lsb", "output_compliance_v",
                                                       "gain_error", "supply_current")}
    summ = {"variant": name, "area_hand": s["predicted"]["area"], "predicted_pm": s["predicted"]["phase_margin_deg"],
            "predicted_offset_lsb": s["predicted"]["offset_sigma_lsb"], "points": rows,
            "mc_offset_sigma_lsb": {p: v["offset_sigma_lsb"] for p, v in mc["points"].items()}}
    (out / "summary.json").write_text(json.dumps(summ, indent=1, default=float))
    print(json.dumps(summ, indent=1, default=float))


if __name__ == "__main__":
    main()
