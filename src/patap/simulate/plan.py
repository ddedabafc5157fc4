"""What one sign-off's benches run: its form, its PVT points, and each Monte Carlo's plan (count, seed, and the
processes a corner's samples run in), chosen here alone so that every bench of every block draws the same dies for
the same plan.

    full   `patap signoff <block>`: every PVT point of the spec table (3 corners x 3 temperatures); the DAC
           benches' Monte Carlo at the full count on the schematic (each point's sigma judged alone) and at the
           short count on each R-C netlist (its sigma rows pooled over the extracted view's points, spec
           [monte_carlo]); a DAC's offset probes ride on its DAC Monte Carlo (same samples, same count); a cell's
           Monte Carlo at the full count on every view
    short  `patap signoff <block> --short`: the specification's short form (spec [short_form]): its PVT points
           only, every Monte Carlo at the short count and the spec's seed. `--points` names other points.

Every Monte Carlo splits a corner's samples into processes with mc_parts, so that a shorter run's samples are the
first samples of a longer one at the same seed: the short form's draws are the full run's first.
"""
from __future__ import annotations

from dataclasses import dataclass

from .. import spec
from ..errors import PatapError

# a DAC's benches (with its offset probes, Block.offsets, on the same samples), a cell's own Monte Carlo
MC_KINDS = ("dac", "cell")

# Monte Carlo samples per ngspice process: fixed, never taken from the core count, so that a seed gives the same
# samples on every machine. Measured on 6 cores, 9 points x 40 samples: 10 a process (12 processes) 29.7 s wall,
# 174 CPU-s; 14 (9 processes, two waves) 36.1 s; 20 (6 processes, one wave) 24.6 s, 135 CPU-s.
MC_SAMPLES_PER_PROCESS = 20


def run_seed(seed: int, corner_name: str, part: int) -> int:
    """The ngspice seed of part `part` (0, 1, ...) of one corner's samples: seed * 10000 + corner * 1000 + part,
    distinct for every (seed, corner, part), so that each corner and each part draws its own dies (the
    temperatures of a corner share them)."""
    names = [c.name for c in spec.corners()]
    if not 0 <= part < 1000:
        raise PatapError(f"Monte Carlo part {part}: at most 1000 parts of {MC_SAMPLES_PER_PROCESS} samples")
    return int(seed) * 10000 + 1000 * names.index(spec.corner(corner_name).name) + int(part)


def sample_parts(count: int) -> list[int]:
    """How many samples each process of a corner draws: MC_SAMPLES_PER_PROCESS each, the rest in the last."""
    full, rest = divmod(int(count), MC_SAMPLES_PER_PROCESS)
    return [MC_SAMPLES_PER_PROCESS] * full + ([rest] if rest else [])


def mc_parts(seed: int, corner_name: str, count: int) -> list[tuple[int, int]]:
    """One corner's processes of a Monte Carlo as (samples, ngspice seed), for every bench that runs one: the same
    seed and count draw the same dies in every bench, and a shorter run's samples are the first samples of a longer
    one (a process draws its samples one after another, whatever the count)."""
    return [(n, run_seed(seed, corner_name, k)) for k, n in enumerate(sample_parts(count))]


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
