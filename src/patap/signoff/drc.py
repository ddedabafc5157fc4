"""DRC on both decks: the kit's full KLayout deck (widths, spacings, metal enclosures, floating metal, pins and
zero-area shapes) and Magic's drc(full) (cuts, implants, latch-up). Each catches faults the other misses
(FLOW-NOTES), so sign-off needs both at zero. Density and fill wait for a finished tile (LEFT_TO_A_FINISHED_TILE)."""
import re
import time
import xml.etree.ElementTree as ET
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from .. import kit
from ..errors import PatapError
from ..io import write_json
from ._run import check_no_script_error, check_top_cell, fresh_run_dir, is_fresh, magic_cmd, run_tool, tool_env


def parse_klayout_report(path: Path) -> dict:
    """Count the <item> elements of a KLayout report database, by category (rule name)."""
    try:
        root = ET.parse(path).getroot()
    except (OSError, ET.ParseError) as exc:
        raise PatapError(f"cannot read the KLayout DRC report {path}: {exc}") from exc
    rules: Counter = Counter()
    for item in root.iter("item"):
        category = (item.findtext("category") or "?").strip().strip("'")
        rules[category] += 1
    return {"errors": sum(rules.values()), "rules": dict(sorted(rules.items()))}


@dataclass(frozen=True)
class KitDeck:
    """One of the kit's KLayout DRC decks (libs.tech/klayout/drc/<file>): the variable that names its top cell,
    the switches it needs, and whether it ends with a non-zero exit status when it finds errors (the kit's Ruby
    checks do; the main deck exits 0 whatever it finds)."""
    name: str
    file: str
    top_variable: str
    switches: tuple[str, ...]
    exits_nonzero_on_errors: bool


# The rule groups of the kit's main deck; each is off unless switched on, and without feol/beol the deck checks
# almost nothing and reports 0. seal has nothing to check on a block without a seal ring; floating_met (m1.x to
# m5.x: a metal shape that touches no contact or via) finds a pin that reaches nothing.
MAIN_DECK_GROUPS = ("feol", "beol", "offgrid", "seal", "floating_met")
# The kit's full KLayout deck as a block sees it: the main deck with every group, and the kit's two extra checks
# (a pin shape with no drawing under it; a zero-area shape).
KIT_DECKS = (
    KitDeck("main", "sky130A_mr.drc", "top_cell", tuple(f"{g}=1" for g in MAIN_DECK_GROUPS) + ("thr=1",), False),
    KitDeck("pin_over_drawing", "pin_label_purposes_overlapping_drawing.rb.drc", "top_cell_name", ("threads=1",),
            True),
    KitDeck("zero_area", "zeroarea.rb.drc", "top_cell_name", (), True),
)
# What the kit's decks hold that a block does not run, and why (the specification: density and fill only on a
# finished tile): written into every KLayout DRC result so that a reader of the count sees it.
LEFT_TO_A_FINISHED_TILE = ("density (met_min_ca_density.lydrc) and fill: checked only on a finished tile, as the "
                           "specification says; a block alone has no tile to fill")


def kit_deck_dir() -> Path:
    return kit.klayout_drc_deck().parent


def run_kit_deck(deck: KitDeck, gds: Path, top: str, run_dir: Path) -> dict:
    """One kit deck on `gds`; {"errors": n, "rules": {rule: n}} from its report database."""
    report = run_dir / f"drc_{deck.name}.lyrdb"
    cmd = ["klayout", "-b", "-r", str(kit_deck_dir() / deck.file),
           "-rd", f"input={gds}", "-rd", f"{deck.top_variable}={top}", "-rd", f"report={report}"]
    for switch in deck.switches:
        cmd += ["-rd", switch]
    # KLAYOUT_HOME in the run folder: nothing from the user's ~/.klayout reaches the run
    env = tool_env(KLAYOUT_HOME=str(run_dir / "klayout_home"))
    started = time.time()
    code, output, _ = run_tool(f"klayout_drc_{deck.name}", cmd, run_dir, env)
    fresh = is_fresh(report, started)
    result = parse_klayout_report(report) if fresh else None
    # a deck that reports its errors through its exit status must have found some to exit non-zero
    finished = fresh and (code == 0 or (deck.exits_nonzero_on_errors and result["errors"] > 0))
    if not finished:
        last = "; ".join(line for line in output.splitlines() if "ERROR" in line or "rror" in line)[-400:]
        raise PatapError(f"KLayout DRC deck {deck.file} failed (exit {code}, report "
                         f"{'stale' if report.exists() else 'missing'}): {last or 'see log'} (log in {run_dir})")
    return result


def klayout_drc(gds: Path, top: str, run_dir: Path) -> dict:
    """The kit's full KLayout deck (KIT_DECKS: the main deck with every rule group, and the kit's pin and
    zero-area checks). Returns {"errors": n over every deck, "rules": {rule: n}, "decks": {deck: {"errors",
    "rules"}}, "groups": the main deck's groups, "left_to_tile": what waits for a finished tile}; the reports
    are run_dir/drc_<deck>.lyrdb."""
    gds = check_top_cell(gds, top)
    run_dir = fresh_run_dir(run_dir)
    started = time.perf_counter()
    decks = {deck.name: run_kit_deck(deck, gds, top, run_dir) for deck in KIT_DECKS}
    rules: Counter = Counter()
    for found in decks.values():
        rules.update(found["rules"])
    result = {"errors": sum(found["errors"] for found in decks.values()), "rules": dict(sorted(rules.items())),
              "decks": decks, "groups": list(MAIN_DECK_GROUPS), "left_to_tile": LEFT_TO_A_FINISHED_TILE}
    write_json(run_dir / "drc_klayout.json", {**result, "gds": str(gds), "top": top,
                                              "seconds": round(time.perf_counter() - started, 3)})
    return result


_RULE = re.compile(r"\(([^()]+)\)\s*$")


def rule_name(why: str) -> str:
    """Magic's explanation ends with the rule in brackets, "Metal1 spacing < 0.14um (met1.2)" -> "met1.2";
    an explanation without one is kept whole."""
    found = _RULE.search(why.strip())
    return found.group(1) if found else why.strip()


def parse_magic_drc(why_text: str, count_text: str) -> dict:
    """drc_why.txt (one box a line: why <tab> llx lly urx ury) and drc_count.txt (`drc list count total`).
    The two counts differ in kind (boxes vs Magic's own total), so errors is non-zero when either is."""
    rules: Counter = Counter()
    for line in why_text.splitlines():
        if line.strip():
            rules[rule_name(line.split("\t", 1)[0])] += 1
    numbers = re.findall(r"-?\d+", count_text)
    if not numbers:
        raise PatapError(f"no number in Magic's `drc list count total` output: {count_text!r}")
    count_total = int(numbers[-1])
    boxes = sum(rules.values())
    return {"errors": max(boxes, count_total), "count_total": count_total, "boxes": boxes,
            "rules": dict(sorted(rules.items()))}


def magic_drc(gds: Path, top: str, run_dir: Path) -> dict:
    """Magic drc(full), euclidean. Returns {"errors", "count_total", "boxes", "rules"}; gate on errors == 0."""
    gds = check_top_cell(gds, top)
    run_dir = fresh_run_dir(run_dir)
    env = tool_env(PATAP_GDS=gds, PATAP_TOP=top, PATAP_OUT=run_dir)
    started = time.time()
    code, output, seconds = run_tool("magic_drc", magic_cmd("magic_drc.tcl"), run_dir, env)
    check_no_script_error("Magic DRC", output, run_dir)
    files = {name: run_dir / name for name in ("drc_why.txt", "drc_count.txt", "drc_done.txt")}
    if code != 0 or not all(is_fresh(path, started) for path in files.values()):
        missing = [name for name, path in files.items() if not is_fresh(path, started)]
        raise PatapError(f"Magic DRC did not finish (exit {code}, missing {missing}); log in {run_dir}")
    result = parse_magic_drc(files["drc_why.txt"].read_text(), files["drc_count.txt"].read_text())
    write_json(run_dir / "drc_magic.json", {**result, "gds": str(gds), "top": top, "seconds": round(seconds, 3)})
    return result
