"""The one specification table (spec/spec.toml) and the one list of binding rows not yet met (spec/unmet.toml)."""
import tomllib
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from .errors import PatapError

SPEC_DIR = Path(__file__).resolve().parents[2] / "spec"
SPEC_FILE = SPEC_DIR / "spec.toml"
UNMET_FILE = SPEC_DIR / "unmet.toml"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    rc_style: str


@lru_cache(maxsize=None)
def table() -> dict:
    with open(SPEC_FILE, "rb") as handle:
        return tomllib.load(handle)


def corners() -> list[Corner]:
    return [Corner(**c) for c in table()["conditions"]["corners"]]


def corner(name: str) -> Corner:
    """A corner of the table; any other name is a one-line error that names it and the corners the table has."""
    for c in corners():
        if c.name == name:
            return c
    known = ", ".join(c.name for c in corners())
    raise PatapError(f"unknown corner {name!r}: the spec table has {known}")


def temperatures() -> list[float]:
    return list(table()["conditions"]["temperatures_c"])


def monte_carlo() -> dict:
    return dict(table()["monte_carlo"])


def point_name(corner_name: str, temp: float) -> str:
    """A PVT point's name: 'tt/27', 'ss/-40'."""
    return f"{corner_name}/{float(temp):g}"


def points(names=None) -> dict[str, list[float]]:
    """{corner: [temperatures]} of the PVT points named 'corner/temperature' (every point of the table when None),
    corners and temperatures in the table's order; an unknown corner, a temperature the table lacks or a name
    given twice is a one-line error."""
    temps = temperatures()
    if names is None:
        return {c.name: list(temps) for c in corners()}
    chosen: dict[str, set[float]] = {}
    for name in names:
        corner_name, sep, temp = str(name).partition("/")
        try:
            t = float(temp)
        except ValueError:
            t = None
        if not sep or t is None or t not in temps:
            raise PatapError(f"PVT point {name!r}: write it corner/temperature, a temperature of the table "
                             f"({', '.join(f'{x:g}' for x in temps)} C)")
        corner(corner_name)
        if t in chosen.get(corner_name, set()):
            raise PatapError(f"PVT point {name!r} is named twice")
        chosen.setdefault(corner_name, set()).add(t)
    return {c.name: [t for t in temps if t in chosen[c.name]] for c in corners() if c.name in chosen}


def point_names(plan: dict[str, list[float]]) -> list[str]:
    """The names of a plan's points ({corner: [temperatures]}), in its order."""
    return [point_name(c, t) for c, temps in plan.items() for t in temps]


def short_form() -> dict:
    """The specification's short form (spec [short_form]): the PVT points `patap signoff --short` runs its benches
    at, and its Monte Carlo count and seed."""
    form = dict(table()["short_form"])
    mc = monte_carlo()
    return {"points": list(form["points"]), "count": int(mc["count_short"]), "seed": int(mc["seed"])}


def bench() -> dict:
    return dict(table()["bench"])


GATING_KINDS = ("binding", "derived")   # a stretch row is measured and printed, and gates nothing
APPLIES_TO_DEFAULT = ("cs", "r2r", "string")   # the specification's rows are about each rival DAC


def rows(kind: str | None = None) -> list[dict]:
    return [r for r in table()["row"] if kind is None or r["kind"] == kind]


def gates(row: dict) -> bool:
    return row["kind"] in GATING_KINDS


def applies(row: dict, block: str | None) -> bool:
    """Whether a row is measured on `block` (None: on every block)."""
    return block is None or block in row.get("applies_to", APPLIES_TO_DEFAULT)


def row(row_id: str) -> dict:
    for r in rows():
        if r["id"] == row_id:
            return r
    raise PatapError(f"no row {row_id!r} in {SPEC_FILE.name}")


ITEM_KINDS = ("command", "fault", "measurement", "ci", "release", "check")


def ci() -> dict:
    """CI's own limit (spec [ci]): the minutes a run of the tests may take on the cores it runs on."""
    return dict(table()["ci"])


def items(kind: str | None = None) -> list[dict]:
    """What the specification asks to be built besides its rows (commands, planted faults, measurements, release
    items, and checks that do not apply to patap's blocks), in the user's words."""
    return [i for i in table().get("item", []) if kind is None or i["kind"] == kind]


def item(item_id: str) -> dict:
    for i in items():
        if i["id"] == item_id:
            return i
    raise PatapError(f"no item {item_id!r} in {SPEC_FILE.name}")


def item_applies(entry: dict) -> bool:
    return entry.get("applies", True)


def unmet_entries() -> list[dict]:
    """The unmet list as written: id (a row's or an item's), why and (where given) the blocks a row entry holds
    for."""
    if not UNMET_FILE.exists():
        return []
    with open(UNMET_FILE, "rb") as handle:
        return list(tomllib.load(handle).get("unmet", []))


def unmet(block: str | None = None) -> dict[str, str]:
    """Gating rows known not to be met yet, with why: the only rows CI lets miss. An entry may name the blocks
    it holds for (`blocks`); without, it holds for every block the row applies to. Items are unmet_items()."""
    item_ids = {i["id"] for i in items()}
    return {r["id"]: r["why"] for r in unmet_entries()
            if r["id"] not in item_ids and (block is None or block in r.get("blocks", [block]))}


def unmet_items() -> dict[str, str]:
    """Items of the specification not built yet, with why."""
    item_ids = {i["id"] for i in items()}
    return {r["id"]: r["why"] for r in unmet_entries() if r["id"] in item_ids}
