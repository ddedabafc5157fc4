"""Monte Carlo speed, patap's way against one ngspice process per (PVT point, sample), on the same cores.

The work: the full characterisation of the 5-bit cs DAC on its schematic, 9 PVT points x 40 samples x 32 codes
(the brief's `patap dnl cs --mc 40`, outputs at VDD/2).

  patap  ngspice processes of 20 samples (2 a corner): models loaded once a process, then per sample one mismatch
         redraw (mc_source) and, at each of the corner's 3 temperatures, one DC sweep of the code (all 32 codes,
         warm-started) and one operating point for the unit currents.
  cace   the way CACE runs a Monte Carlo: one ngspice process per (point, sample), each loading the models,
         drawing its mismatch once (its own seed) and sweeping the 32 codes at its one temperature.

Run by hand (not a test: it times things), from the checkout:
    .venv/bin/python benchmarks/mc_speed.py [--cores N] [--count 40] [--out build/benchmarks]
It prints the wall time of each way, the CPU seconds its ngspice processes took, the ratio, and what bounds
patap's way (model loading, redraws, sweeps), and writes the numbers to <out>/mc_speed.json.
"""
import argparse
import json
import os
import sys
import time
from pathlib import Path

from patap import blocks, spec
from patap.simulate import dac as benches
from patap.simulate import ngspice, plan


def cace_runs(block, sizing, netlist: Path, count: int, seed: int, out: Path) -> list[ngspice.Run]:
    """One deck per (corner, temperature, sample): the same bench, one sample at one temperature, its own seed."""
    runs = []
    for corner in spec.corners():
        for temp in spec.temperatures():
            for sample in range(count):
                # the same deck as patap's, one sample at one temperature, its own seed
                runs.append(benches.mc_run(block, sizing, netlist, sizing["cell"], 1,
                                           plan.run_seed(seed, corner.name, sample), out, "schematic",
                                           corner.name, loads=("vdd2",), temps=[temp]))
    return runs


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cores", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--count", type=int, default=spec.monte_carlo()["count"])
    parser.add_argument("--out", type=Path, default=Path("build/benchmarks"))
    args = parser.parse_args(argv)
    out = args.out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    block = blocks.get("cs")
    sizing = block.size(5, 40e-6)
    netlist = out / f"{sizing['cell']}.spice"
    netlist.write_text(block.schematic(sizing))
    seed = spec.monte_carlo()["seed"]
    points = len(spec.corners()) * len(spec.temperatures())

    start = time.perf_counter()
    mc = benches.mc_figures(block, sizing, netlist, sizing["cell"], count=args.count, seed=seed,
                            out_dir=out / "patap", workers=args.cores, loads=("vdd2",))
    patap_wall = time.perf_counter() - start
    patap_cpu = sum(mc["runs"].values())

    runs = cace_runs(block, sizing, netlist, args.count, seed, out / "cace")
    start = time.perf_counter()
    done = ngspice.run_many(runs, args.cores)
    cace_wall = time.perf_counter() - start
    cace_cpu = sum(d.wall_s for d in done.values())

    # what bounds patap's way: its processes' model loads (about one CACE process each: a load and one sweep)
    # against the per-(point, sample) part
    one = min(d.wall_s for d in done.values())
    loads = len(mc["runs"]) * one
    per_sample_patap = (patap_cpu - loads) / (args.count * points)
    result = {
        "work": f"{points} PVT points x {args.count} samples x {1 << sizing['bits']} codes, cs {sizing['bits']}-bit "
                f"schematic ({4 * (sizing['n_units'] + 1 + sizing['n_dummy'])} devices)",
        "cores": args.cores,
        "patap": {"processes": len(mc["runs"]), "wall_s": round(patap_wall, 2), "cpu_s": round(patap_cpu, 2)},
        "cace": {"processes": len(done), "wall_s": round(cace_wall, 2), "cpu_s": round(cace_cpu, 2),
                 "fastest_process_s": round(one, 3)},
        "ratio_wall": round(cace_wall / patap_wall, 2),
        "ratio_cpu": round(cace_cpu / patap_cpu, 2),
        "patap_per_point_sample_s": round(per_sample_patap, 4),
        "patap_model_loads_s": round(loads, 2),
        "bound": f"patap's way: {100 * (1 - loads / patap_cpu):.0f} % of its CPU is the per-(point, sample) work "
                 f"(a third of a redraw, one 32-code sweep, one operating point for the unit currents), "
                 f"{100 * loads / patap_cpu:.0f} % the model loads it keeps (one a process of 20 samples). "
                 f"CACE's way pays a model load per (point, sample): "
                 f"{100 * (one - per_sample_patap) * len(done) / cace_cpu:.0f} % of its CPU.",
    }
    (out / "mc_speed.json").write_text(json.dumps(result, indent=2) + "\n")
    print(json.dumps(result, indent=2))
    return 0


if __name__ == "__main__":
    sys.exit(main())
