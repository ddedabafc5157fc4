"""What one sign-off's benches run: its form, its PVT points, and each Monte Carlo's count and seed, chosen here
alone so that every bench of every block draws the same dies for the same plan.

    full   `patap signoff <block>`: every PVT point of the spec table (3 corners x 3 temperatures); the DAC
           benches' Monte Carlo at the full count on the schematic (each point's sigma judged alone) and at the
           short count on each R-C netlist (its sigma rows pooled over the extracted view's points, spec
           [monte_carlo]); a DAC's offset probes ride on its DAC Monte Carlo (same samples, same count); a cell's
           Monte Carlo at the full count on every view
    short  `patap signoff <block> --short`: the specification's short form (spec [short_form]): its PVT points
           only, every Monte Carlo at the short count and the spec's seed. `--points` names other points.

Every Monte Carlo splits a corner's samples into processes with simulate.dac.mc_parts, so that a shorter run's
samples are the first samples of a longer one at the same seed: the short form's draws are the full run's first.
"""
from __future__ import annotations

from dataclasses import dataclass

from .. import spec

FORMS = ("full", "short")
# a DAC's benches (with its offset probes, Block.offsets, on the same samples), a cell's own Monte Carlo
MC_KINDS = ("dac", "cell")


@dataclass(frozen=True)
class Plan:
    form: str
    points: dict          # {corner: [temperatures]}
    seed: int
    count_full: int
    count_short: int

    def point_names(self) -> list[str]:
        return spec.point_names(self.points)

    def corner_names(self) -> list[str]:
        return list(self.points)

    def at(self, corner_name: str) -> dict:
        """The plan's points of one corner alone ({corner: [temperatures]}), for a corner's R-C netlist."""
        return {corner_name: list(self.points[corner_name])}

    def mc_count(self, kind: str, view: str) -> int:
        """The samples of a Monte Carlo of `kind` (MC_KINDS) on `view` ("schematic" or an extracted view): the
        short count in the short form; in the full form the full count but for a DAC's on an R-C netlist (its
        sigma rows pooled over the extracted view's points). A DAC's offset probes share its DAC Monte Carlo's."""
        if kind not in MC_KINDS:
            raise ValueError(f"Monte Carlo kind {kind!r}: one of {MC_KINDS}")
        if self.form == "short" or (kind == "dac" and view != "schematic"):
            return self.count_short
        return self.count_full


def signoff_plan(short: bool = False, point_names=None) -> Plan:
    """The full plan, or the short form at the spec's points (or at `point_names`, which implies the short form)."""
    mc = spec.monte_carlo()
    form = "short" if short or point_names else "full"
    names = point_names if point_names else (spec.short_form()["points"] if form == "short" else None)
    return Plan(form=form, points=spec.points(names), seed=int(mc["seed"]), count_full=int(mc["count"]),
                count_short=int(mc["count_short"]))
