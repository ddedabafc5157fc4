"""r2r's Monte Carlo on its extracted R-C netlists at the specification's count, the numpy ladder model fed each
sample's extracted values.

The sign-off runs the short Monte Carlo (the spec table's count_short) on each corner's R-C netlist; this runs the
specification's full count (40) on the same netlists, the same bench (patap.simulate.dac.mc_figures, outputs at
VDD/2, each sample at its corner's three temperatures), and prints per PVT point the worst model-vs-ngspice INL
difference over the samples, the worst |INL| and |DNL|, and the sigma of the 7->8 and 15->16 carries; and the wall
time. It reads the R-C netlists of the last `patap signoff r2r` in this checkout (build/r2r/signoff.json).

Run by hand (not a test: 9 points x 40 samples of the R-C netlist take about a quarter of an hour on 2 cores):
    .venv/bin/python benchmarks/r2r_extracted_mc.py [--count 40] [--seed 11] [--out build/benchmarks/r2r_extracted_mc]
"""
import argparse
import json
import time
from pathlib import Path

from patap import blocks, spec
from patap.io import cores
from patap.simulate import dac as benches
from patap.simulate import dac_signoff


def main() -> None:
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("--count", type=int, default=int(spec.monte_carlo()["count"]))
    p.add_argument("--seed", type=int, default=int(spec.monte_carlo()["seed"]))
    p.add_argument("--out", default="build/benchmarks/r2r_extracted_mc")
    args = p.parse_args()
    block = blocks.get("r2r")
    signed = json.loads(Path("build/r2r/signoff.json").read_text())
    sizing = json.loads(Path("build/r2r/sizing.json").read_text())
    out = Path(args.out)
    result, walls = {}, {}
    for c in spec.corners():
        netlist = signed["rc"][c.rc_style]["netlist"]
        start = time.perf_counter()
        result[c.name] = benches.mc_figures(block, sizing, netlist, sizing["cell"], count=args.count, seed=args.seed,
                                            out_dir=out, rc_tag=f"extracted_{c.name}", corners=[c.name],
                                            workers=cores(), loads=("vdd2",))
        walls[c.name] = time.perf_counter() - start
    print(f"r2r extracted Monte Carlo, {args.count} samples, seed {args.seed}, {cores()} cores")
    print(f"  {'point':8} {'model-ngspice INL':>18} {'|INL|':>6} {'|DNL|':>6} {'s(7->8)':>8} {'s(15->16)':>9}  (LSB)")
    worst = 0.0
    for corner, mc in result.items():
        check = mc["check"]["ladder_from_devices_inl_max_diff_lsb"]
        worst = max(worst, check)
        for point, s in mc["points"].items():
            v = s["vdd2"]
            print(f"  {point:8} {'':>18} {v['inl_abs_max']:6.3f} {v['dnl_abs_max']:6.3f} "
                  f"{v['sigma_dnl_carries_lsb']['7->8']:8.3f} {v['sigma_dnl_carries_lsb']['15->16']:9.3f}")
        print(f"  {corner:8} {check:18.4f}  worst sample of the corner's 3 points; {walls[corner]:.0f} s wall")
    print(f"  worst model-vs-ngspice INL difference over every sample and point: {worst:.4f} LSB "
          f"(the specification: within {dac_signoff.MODEL_INL_AGREEMENT_LSB:g})")
    summary = {"count": args.count, "seed": args.seed, "cores": cores(), "wall_s": walls,
               "worst_model_inl_diff_lsb": worst,
               "per_corner_model_inl_diff_lsb": {c: mc["check"]["ladder_from_devices_inl_max_diff_lsb"]
                                                 for c, mc in result.items()}}
    out.mkdir(parents=True, exist_ok=True)
    (out / "summary.json").write_text(json.dumps(summary, indent=1))


if __name__ == "__main__":
    main()
