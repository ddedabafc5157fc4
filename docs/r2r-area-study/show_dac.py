"""Scratch: one line per PVT point of a DAC variant's summary.json (from run_dac_variant.py), and the 40-sample
Monte Carlo per point."""
import json, sys
for name in sys.argv[1:]:
    d = json.load(open(f"/tmp/r2rs/{name}/summary.json"))
    print(f"== {name}: unit L {d['unit_l']}, switches {d['sw_ref_w']}/{d['sw_gnd_w']}")
    print(f"{'point':8} {'FS uA':>7} {'DNL15':>7} {'|DNL|':>6} {'|INL|':>6} {'supply':>7} {'compl V':>7} | "
          f"{'sig15':>6} {'MC|DNL|':>7} {'MC|INL|':>7} {'FSsig%':>6} {'FSmin':>6} {'FSmax':>6} {'Imax':>6}")
    for p, v in d["points"].items():
        m = d.get("mc", {}).get(p.replace("/", "/"), {})
        key = next((k for k in d.get("mc", {}) if k.split("/")[0] == p.split("/")[0] and
                    float(k.split("/")[1].rstrip("C")) == float(p.split("/")[1].rstrip("C"))), None)
        m = d["mc"][key] if key else {}
        print(f"{p:8} {v['full_scale_current'] * 1e6:7.2f} {v['dnl_major']:+7.3f} {v['dnl_abs_max']:6.3f} "
              f"{v['inl_abs_max']:6.3f} {v['supply_current'] * 1e6:7.2f} {v['output_compliance_v']:7.3f} | "
              + (f"{m['sigma_major']:6.3f} {m['dnl_abs_max']:7.3f} {m['inl_abs_max']:7.3f} {m['fs_sigma_rel'] * 100:6.2f} "
                 f"{m['fs_min'] * 1e6:6.2f} {m['fs_max'] * 1e6:6.2f} {m['supply_max'] * 1e6:6.2f}" if m else ""))
    if "mc_pooled" in d:
        print("pooled:", {k: (round(v, 4) if not isinstance(v, dict) else {a: round(b, 4) for a, b in v.items()})
                          for k, v in d["mc_pooled"].items()})
