"""Mismatch characterisation speed of the three rivals, patap's way against one ngspice process per (PVT point,
sample), and the Monte-Carlo-free prediction beside them, on the same cores, in one run.

The work, for each rival (cs, r2r, string) on its schematic: 9 PVT points x 40 samples x 32 codes (the brief's
`patap dnl <rival> --mc 40`, outputs at VDD/2), and the prediction of the same points' DNL and INL sigmas.

  patap       ngspice processes of 20 samples (2 a corner): models loaded once a process, then per sample one
              mismatch redraw (mc_source) and, at each of the corner's 3 temperatures, one DC sweep of the code (all
              32 codes, warm-started) and the operating point the block's probes read (cs: the unit currents).
  cace        the way CACE runs a Monte Carlo: one ngspice process per (point, sample), each loading the models,
              drawing its mismatch once (its own seed) and sweeping the 32 codes at its one temperature.
  prediction  patap.simulate.mismatch: one process per corner, models loaded once, every element's nominal and
              +1 sigma value read, then at each temperature one sweep as it is and one per element at +1 sigma.

Run by hand (not a test: it times things), from the checkout:
    .venv/bin/python benchmarks/mc_speed.py [--cores N] [--count 40] [--blocks cs r2r string] [--out build/benchmarks]
        [--record benchmarks/mc_speed.json]
It prints, per rival, the wall time of each way and the CPU seconds its ngspice processes took (the sum of their
wall times, each process on a core of its own), the ratios, and what bounds patap's way (model loads against the
per-(point, sample) work), and writes the numbers, with the command and the commit, to <out>/mc_speed.json.
"""
import argparse
import json
import os
import subprocess
import sys
import time
from pathlib import Path

from patap import blocks, spec
from patap.simulate import dac as benches
from patap.simulate import mismatch, ngspice, plan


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


def timed(call):
    start = time.perf_counter()
    value = call()
    return value, time.perf_counter() - start


def one_rival(name: str, count: int, cores: int, out: Path) -> dict:
    block = blocks.dac(name)
    sizing = block.size(5, 40e-6)
    out.mkdir(parents=True, exist_ok=True)
    netlist = out / f"{sizing['cell']}.spice"
    netlist.write_text(block.schematic(sizing))
    seed = spec.monte_carlo()["seed"]
    points = len(spec.corners()) * len(spec.temperatures())

    mc, patap_wall = timed(lambda: benches.mc_figures(block, sizing, netlist, sizing["cell"], count=count,
                                                      seed=seed, out_dir=out / "patap", workers=cores,
                                                      loads=("vdd2",)))
    patap_cpu = sum(mc["runs"].values())

    runs = cace_runs(block, sizing, netlist, count, seed, out / "cace")
    done, cace_wall = timed(lambda: ngspice.run_many(runs, cores))
    cace_cpu = sum(d.wall_s for d in done.values())

    predicted, pred_wall = timed(lambda: mismatch.predict(block, sizing, netlist, sizing["cell"], spec.points(),
                                                          out_dir=out / "prediction", workers=cores))
    record = json.loads((out / "prediction" / "mismatch_schematic.json").read_text())
    pred_cpu = sum(record["runs"].values())
    elements = len(record["elements"])
    quiet = sum(1 for e in record["elements"] if e["quiet"])
    # per point: the nominal sweep, one per swept element, and the quiet group's two (Block.quiet_mismatch)
    sweeps = points * (elements - quiet + 1 + (2 if quiet else 0))

    # what bounds patap's way: its processes' model loads (about one CACE process each: a load and one sweep)
    # against the per-(point, sample) part
    one = min(d.wall_s for d in done.values())
    loads = len(mc["runs"]) * one
    per_sample_patap = (patap_cpu - loads) / (count * points)
    carries = mismatch.top_carries(sizing["bits"])
    return {
        "work": f"{points} PVT points x {count} samples x {1 << sizing['bits']} codes, {name} {sizing['bits']}-bit "
                f"schematic; the prediction: {elements} mismatch elements ({quiet} of them swept as one quiet group), "
                f"{len(record['inert'])} inert",
        "patap": {"processes": len(mc["runs"]), "wall_s": round(patap_wall, 2), "cpu_s": round(patap_cpu, 2)},
        "cace": {"processes": len(done), "wall_s": round(cace_wall, 2), "cpu_s": round(cace_cpu, 2),
                 "fastest_process_s": round(one, 3)},
        "prediction": {"processes": len(record["runs"]), "elements": elements, "quiet": quiet,
                       "wall_s": round(pred_wall, 2), "cpu_s": round(pred_cpu, 2), "sweeps": sweeps,
                       "cpu_per_sweep_s": round((pred_cpu - len(record["runs"]) * one) / sweeps, 4)},
        "ratio_wall": round(cace_wall / patap_wall, 2),
        "ratio_cpu": round(cace_cpu / patap_cpu, 2),
        "prediction_over_patap_cpu": round(pred_cpu / patap_cpu, 2),
        "patap_per_point_sample_s": round(per_sample_patap, 4),
        "patap_model_loads_s": round(loads, 2),
        "sigma_dnl_lsb": {pt: {c: {"monte_carlo": mc["points"][pt]["vdd2"]["sigma_dnl_carries_lsb"][c],
                                   "prediction": predicted[pt.split("/")[0]][pt.split("/")[1]]["sigma"]["carries"][c]}
                               for c in carries} for pt in mc["points"]},
        "bound": f"patap's way: {100 * (1 - loads / patap_cpu):.0f} % of its CPU is the per-(point, sample) work, "
                 f"{100 * loads / patap_cpu:.0f} % the model loads it keeps (one a process of 20 samples). "
                 f"CACE's way pays a model load per (point, sample): "
                 f"{100 * (one - per_sample_patap) * len(done) / cace_cpu:.0f} % of its CPU. The prediction sweeps "
                 f"all codes {sweeps // points} times a point against the Monte Carlo's {count}.",
    }


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cores", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--count", type=int, default=spec.monte_carlo()["count"])
    parser.add_argument("--blocks", nargs="+", default=list(blocks.DACS), choices=list(blocks.DACS))
    parser.add_argument("--out", type=Path, default=Path("build/benchmarks"))
    parser.add_argument("--record", type=Path, help="also write the numbers here (benchmarks/mc_speed.json: commit it)")
    args = parser.parse_args(argv)
    out = args.out.resolve()

    def git(*words):
        return subprocess.run(["git", *words], capture_output=True, text=True).stdout.strip()
    result = {"command": " ".join(["benchmarks/mc_speed.py", *(argv if argv is not None else sys.argv[1:])]),
              "commit": git("rev-parse", "HEAD") or None,
              "tree_modified": bool(git("status", "--porcelain", "--untracked-files=no")),
              "cores": args.cores, "count": args.count, "rivals": {}}
    for name in args.blocks:
        result["rivals"][name] = one_rival(name, args.count, args.cores, out / name)
        print(json.dumps({name: result["rivals"][name]}, indent=2), flush=True)
    text = json.dumps(result, indent=2) + "\n"
    (out / "mc_speed.json").write_text(text)
    if args.record:
        args.record.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
