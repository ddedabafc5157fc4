"""DRC on both decks: the kit's KLayout deck (widths, spacings, metal enclosures) and Magic's drc(full) (cuts,
implants, latch-up). Each catches faults the other misses (FLOW-NOTES), so sign-off needs both at zero."""
import re
import time
import xml.etree.ElementTree as ET
from collections import Counter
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


def klayout_drc(gds: Path, top: str, run_dir: Path) -> dict:
    """The kit's KLayout deck with every group on (without feol/beol it checks almost nothing and reports 0).
    Returns {"errors": n, "rules": {rule: n}}; the report is run_dir/drc_klayout.lyrdb."""
    gds = check_top_cell(gds, top)
    run_dir = fresh_run_dir(run_dir)
    report = run_dir / "drc_klayout.lyrdb"
    cmd = ["klayout", "-b", "-r", str(kit.klayout_drc_deck()),
           "-rd", f"input={gds}", "-rd", f"top_cell={top}", "-rd", f"report={report}",
           "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1", "-rd", "thr=1"]
    # KLAYOUT_HOME in the run folder: nothing from the user's ~/.klayout reaches the run
    env = tool_env(KLAYOUT_HOME=str(run_dir / "klayout_home"))
    started = time.time()
    code, output, seconds = run_tool("klayout_drc", cmd, run_dir, env)
    if code != 0 or not is_fresh(report, started):
        last = "; ".join(line for line in output.splitlines() if "ERROR" in line)[-400:]
        raise PatapError(f"KLayout DRC failed (exit {code}, report {'missing' if not report.exists() else 'stale'})"
                         f": {last or 'see log'} (log in {run_dir})")
    result = parse_klayout_report(report)
    write_json(run_dir / "drc_klayout.json", {**result, "gds": str(gds), "top": top, "seconds": round(seconds, 3)})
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
