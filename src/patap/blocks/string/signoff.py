"""The string DAC's sign-off benches: the DAC benches every rival runs (patap.simulate.dac_signoff) and the string's
own (OWN), at the plan's points on the schematic and on each corner's R-C netlist. The four functions every
block's sign-off module gives (see patap.simulate.dac_signoff).

Each bench of OWN is a module with NAME and

    run(sizing, netlist, view, points, out_dir) -> {corner: {temp: figure}}   (view: "schematic" or
        "extracted_<corner>"; points: {corner: [temps]}, the plan's points it measures at)
    misses(result) -> [str]      what its figures in signoff.json fail
    summary(result) -> [str]     lines to print

and its figures ride in the "schematic" and "extracted" figures of each point it measures, under NAME.
"""
from __future__ import annotations

from pathlib import Path

from patap.errors import attempt
from patap.simulate import dac_signoff as dac

from . import leakage, settling

OWN = (leakage, settling)


def _attach(figures: dict, view: str, name: str, got: dict | None) -> None:
    for corner, temps in (got or {}).items():
        for temp, fig in temps.items():
            figures.setdefault(corner, {}).setdefault(view, {}).setdefault(temp, {})[name] = fig


def schematic(block, sizing: dict, netlist: Path, out: Path, timer, plan):
    figures, mc, reasons = dac.schematic(block, sizing, netlist, out, timer, plan)
    for bench in OWN:
        with timer(f"schematic_{bench.NAME}"):
            got, why = attempt(lambda: bench.run(sizing, netlist, "schematic", plan.points, out))
        if why:
            reasons[f"schematic {bench.NAME}"] = why
        _attach(figures, "schematic", bench.NAME, got)
    return figures, mc, reasons


def extracted(block, sizing: dict, netlists: dict, out: Path, plan):
    figures, mc, reasons = dac.extracted(block, sizing, netlists, out, plan)
    for bench in OWN:
        for corner, path in netlists.items():
            got, why = attempt(lambda: bench.run(sizing, path, f"extracted_{corner}", plan.at(corner), out))
            if why:
                reasons[f"extracted {bench.NAME} at {corner}"] = why
            _attach(figures, "extracted", bench.NAME, got)
    return figures, mc, reasons


def misses(result: dict) -> list[str]:
    return dac.misses(result) + [m for bench in OWN for m in bench.misses(result)]


def summary(result: dict) -> list[str]:
    return dac.summary(result) + [line for bench in OWN for line in bench.summary(result)]
