"""Faults the tests make: edits of copies of what patap draws (shapes, GDS files) and of the netlists it writes.
patap itself carries no fault switch; every faulty copy is made here, by the test that checks it.

The planted faults of the drawn blocks are records (Fault), one per fault: each block's module
(tests/faults/<block>.py) ends with its list FAULTS, and ALL below holds every block's, in a fixed order (cs, vtoi,
r2r, string, each in its module's order). tests/test_faults.py signs off one copy per record; tests/test_unmet_list.py
decides a `fault` item built from the records.

A record says how its copy is signed off (what CI pays for it): a fault that DRC, LVS or a layout check catches
stops at its first miss (`--stop-at-first-miss`: nothing runs after its catching step); a fault that must show in a
figure runs LVS and the extracted benches at its PVT points alone (`--points tt/27`: one R-C extraction, the
benches and Monte Carlo there), not stopping, since LVS misses first.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path
from typing import Callable

STOPPED = "not run: stopped at the first miss"    # how a step that the first miss stopped says why


@dataclass(frozen=True)
class Fault:
    """One planted fault of a drawn block.

    block, name   the block ("cs", "vtoi", "r2r", "string") and the fault's name; the test id is "block:name"
    edit          (src_gds, dst_gds, sizing) -> str: writes the faulty copy, returns what it changed (one line)
    step          the sign-off step that catches it, in words
    stops         its copy is signed off with --stop-at-first-miss (DRC, LVS or a layout check catches it)
    caught        signoff.json of the copy -> bool: what the catching step must show
    points        the PVT points its copy is signed off at (--points), for a fault that must show in a figure;
                  empty for a fault that stops
    """
    block: str
    name: str
    edit: Callable[[Path, Path, dict], str]
    step: str
    stops: bool
    caught: Callable[[dict], bool]
    points: tuple[str, ...] = ()

    def __post_init__(self):
        if self.stops == bool(self.points):
            raise ValueError(f"{self.id}: a fault stops at its first miss (no points) or runs at its points "
                             f"(and does not stop); stops={self.stops}, points={self.points}")

    @property
    def id(self) -> str:
        return f"{self.block}:{self.name}"

    def signoff_args(self) -> list[str]:
        """What `patap signoff <block> --gds COPY` is given besides: the stop, or the points."""
        return ["--stop-at-first-miss"] if self.stops else ["--points", ",".join(self.points)]


# ---- what the predicates read of a signoff.json -----------------------------------------------------------------
def first_miss(s: dict) -> str:
    return s["misses"][0] if s["misses"] else ""


def clean_drc(s: dict) -> bool:
    """Both DRC decks ran and found nothing."""
    return s["drc"]["klayout"] == 0 and s["drc"]["magic"] == 0


def stopped(reason: str | None) -> bool:
    """A step's recorded reason says the run stopped before it (at the first miss)."""
    return bool(reason) and reason.startswith(STOPPED)


def extracted(s: dict) -> list[dict]:
    """The figures of the extracted view (outputs at VDD/2, or a cell's own benches) at every point that has them."""
    return [f for v in s["figures"].values() for f in (v.get("extracted") or {}).values()]


def only_at(s: dict, points: tuple[str, ...]) -> bool:
    """The copy ran the short form at `points` alone: signoff.json says so; the R-C extraction ran in the styles of
    those points' corners only; the schematic and extracted figures stand at exactly those points; the Monte Carlo
    runs are the schematic's and those corners' R-C netlists', each at its own of the points."""
    at: dict[str, set] = {}
    for p in points:
        corner, temp = p.split("/")
        at.setdefault(corner, set()).add(temp)
    if s.get("form") != "short" or list(s.get("points") or []) != list(points):
        return False
    if set(s.get("rc_style") or {}) != set(at) or set(s.get("rc") or {}) != {s["rc_style"][c] for c in at}:
        return False
    figured = {c: views for c, views in s["figures"].items() if views}
    if set(figured) != set(at):
        return False
    for corner, views in figured.items():
        if not {"schematic", "extracted"} <= set(views) or any(set(v) != at[corner] for v in views.values()):
            return False
    if not {"schematic"} | {f"extracted_{c}" for c in at} <= set(s["mc"]):
        return False
    for view, mc in s["mc"].items():
        corner = view.split("_")[1] if view.startswith("extracted_") else None
        if corner is not None and corner not in at:
            return False
        want = set(points) if corner is None else {f"{corner}/{t}" for t in at[corner]}
        if set(mc.get("points") or {}) != want:
            return False
    return True


# ---- every block's records, in a fixed order --------------------------------------------------------------------
from . import cs, r2r, string, vtoi  # noqa: E402  (each module's records use Fault and the readers above)

ALL: list[Fault] = [*cs.FAULTS, *vtoi.FAULTS, *r2r.FAULTS, *string.FAULTS]
BY_ID: dict[str, Fault] = {f.id: f for f in ALL}
if len(BY_ID) != len(ALL):
    raise ValueError("two planted faults share a block and a name")
