"""The loops inside a DAC, measured on the DAC's own netlist (schematic or extracted R-C): what a block's hook names
(Block.loops) runs here, for any DAC; none of this names a block. (The offsets a block names, Block.offsets, are
read by the DAC benches' Monte Carlo on its own samples: simulate.dac.mc_with_offsets.)

    loop deck    one process per corner and view: each loop's bench copy of the DAC (the block's netlist with the
                 loop broken where its amplifier drives its output net, both sides made pins) beside the others,
                 at the loop's smallest and largest code and every temperature of the corner: the loop gain by
                 Middlebrook's method (the V-to-I's own loop bench's), and a small current step injected at the
                 break, whose overshoot is the second reading of the margin

The second reading of a margin: the step's share that the drive side takes follows Ti / (1 + Ti), the closed loop
of the current-injection loop gain, in the time domain; its overshoot implies a margin in a two-pole loop
(patap.figures.loop.step_figures), held against the AC margin as the V-to-I holds its own (step_agrees).
"""
from __future__ import annotations

from pathlib import Path

from patap import io, spec, spice
from patap.blocks import Block
from patap.figures import loop as loop_figs
from patap.errors import PatapError
from patap.netlist import render
from patap.simulate import ngspice
from patap.simulate.dac import _context, check_log_temperatures, rows_by_temp

FILES = {"loop": "loop.txt", "step": "step.txt"}
# The frequency range and density of every loop bench (patap.figures.loop).
LOOP_POINTS_PER_DECADE = loop_figs.LOOP_POINTS_PER_DECADE
LOOP_F_HZ = loop_figs.LOOP_F_HZ
# The current step at the break: 1 ns edge at 0.2 us, 4 ns resolution (r2r's rail buffer crosses over at 6-9 MHz:
# 28 points a period or more; 2 ns moved no overshoot by more than 0.2 % and cost twice the time on the R-C
# netlist), 1.8 us after the edge (2.5 times the slowest 1 % settling measured inside r2r, 0.73 us, the V-to-I at
# code 1 and 125 C); settled when within 1 % of the final share.
STEP = {"t0": 0.2e-6, "t1": 0.201e-6, "tstep": 4e-9, "tstop": 2.0e-6, "band": 0.01}


def code_key(code: int) -> str:
    return f"code_{int(code)}"


def _bench_loop(block: Block, sizing: dict, loop, k: int) -> dict:
    """A loop as the deck template takes it: its copy, and each pin of the copy on its bench node (the DAC's pins
    by name with the loop's own suffix, but vdd and vss; the substrate on vss; drive and load on the probe)."""
    pins = [p for p in _copy_pins(loop) if p not in (loop.drive, loop.load)]
    base = render.bench_nodes(pins, block.pins(sizing))
    nodes = []
    for pin in _copy_pins(loop):
        if pin == loop.drive:
            nodes.append(f"{loop.name}_drive")
        elif pin == loop.load:
            nodes.append(f"{loop.name}_load")
        else:
            node = base[pins.index(pin)]
            nodes.append({"vdd_dac": "vdd", "vss": "vss"}.get(node, f"{node}_{loop.name}"))
    return {"id": k, "name": loop.name, "what": loop.what, "cell": loop.cell, "text": loop.text.rstrip(),
            "codes": [int(c) for c in loop.codes], "step_a": f"{loop.step_a:.6g}", "nodes": nodes}


def _copy_pins(loop) -> list[str]:
    found = spice.subckts(loop.text).get(loop.cell)
    if found is None:
        raise PatapError(f"loop {loop.name}: its copy defines no `.subckt {loop.cell}`")
    if loop.drive not in found.pins or loop.load not in found.pins:
        raise PatapError(f"loop {loop.name}: its copy {loop.cell} lacks the pins {loop.drive} and {loop.load}")
    return found.pins


def loop_run(block: Block, sizing: dict, netlist: Path, corner: str, out_dir: Path, view: str,
             temps=None) -> ngspice.Run | None:
    """The loop deck of one corner and view at `temps` (the table's when None); None when the block names no
    loop."""
    loops = block.loops(sizing, "schematic" if view == "schematic" else "extracted", Path(netlist))
    if not loops:
        return None
    c = spec.corner(corner)
    b = _context(block, sizing, netlist, sizing["cell"], c, view, temps=list(temps or spec.temperatures()))
    b.update(loops=[_bench_loop(block, sizing, lp, k) for k, lp in enumerate(loops)], files=FILES,
             points_per_decade=LOOP_POINTS_PER_DECADE, f_start=LOOP_F_HZ[0], f_stop=LOOP_F_HZ[1],
             step={k: f"{v:.9g}" for k, v in STEP.items()})
    name = f"loops_{view}_{c.name}"
    return ngspice.Run(name, Path(out_dir) / name, render.render("dac_loops.cir.j2", b=b),
                       (FILES["loop"], FILES["step"]))


def step_figures(row: dict) -> dict:
    """One step's figures (patap.figures.loop.step_figures) from the share y the drive side takes: 0 before the
    step."""
    return loop_figs.step_figures({"i_initial": 0.0, "i_final": row["y_final"], "i_peak": row["y_peak"],
                                    "i_trough": row["y_trough"], "t_settle": row["t_settle"]})


def loop_figures(names: list[str], loop_rows: list[dict], step_rows: list[dict]) -> dict:
    """One PVT point: {"loops": {loop: {code_<c>: figures, "phase_margin_deg": worst}}, "phase_margin_deg": the
    worst of every loop and code}. No unity-gain crossing in the bench's range claims no margin (0)."""
    steps = {(int(r["loop"]), int(r["code"])): r for r in step_rows}
    loops: dict[str, dict] = {n: {} for n in names}
    for r in loop_rows:
        k, code = int(r["loop"]), int(r["code"])
        crossed = r["unity_gain_hz"] > 0
        pm = float(r["phase_margin_deg"]) if crossed else 0.0
        step = step_figures(steps[(k, code)])
        loops[names[k]][code_key(code)] = {
            "loop_gain": r["loop_gain_dc"], "unity_gain_hz": r["unity_gain_hz"], "phase_dc_deg": r["phase_dc_deg"],
            "phase_margin_deg": pm, "step": step, "step_agrees": bool(loop_figs.step_agrees(pm, step))}
    for name, codes in loops.items():
        codes["phase_margin_deg"] = min(v["phase_margin_deg"] for v in codes.values())
    return {"loops": loops, "phase_margin_deg": min(v["phase_margin_deg"] for v in loops.values())}


def loops(block: Block, sizing: dict, netlist: Path, out_dir: Path, view: str, points=None,
          workers: int | None = None) -> dict:
    """{corner: {temp: loop figures}} of every loop the block names, on one view's netlist, at the PVT points
    `points` ({corner: [temperatures]}, every point of the spec when None); {} when it names none. Writes
    <out_dir>/loops_<view>_figures.json with the figures and each run's wall time."""
    plan = spec.points() if points is None else dict(points)
    runs = {name: loop_run(block, sizing, netlist, name, out_dir, view, temps) for name, temps in plan.items()}
    if not any(runs.values()):
        return {}
    done = ngspice.run_many(list(runs.values()), workers)
    loop_names = [lp.name for lp in block.loops(sizing, "schematic" if view == "schematic" else "extracted",
                                                Path(netlist))]
    result = {}
    for name, run in runs.items():
        d = done[run.name]
        temps = plan[name]
        check_log_temperatures(d.run_dir / ngspice.LOG, temps)
        per = 2 * len(loop_names)
        loop_rows = rows_by_temp(d.files[FILES["loop"]], temps, per, "loop-gain")
        step_rows = rows_by_temp(d.files[FILES["step"]], temps, per, "step")
        result[name] = {k: loop_figures(loop_names, loop_rows[k], step_rows[k]) for k in loop_rows}
    io.write_json(Path(out_dir) / f"loops_{view}_figures.json",
                  {"cell": sizing["cell"], "netlist": str(Path(netlist).resolve()), "view": view, "figures": result,
                   "runs": {n: round(x.wall_s, 3) for n, x in done.items()}})
    return result
