"""The tools' part of a sign-off, in order: both DRC decks, LVS extraction and netgen, R-C extraction per corner.
One new run folder per step below `out_dir`; the tools' verdict goes to out_dir/tools.json (the whole chain's
verdict is build/<block>/signoff.json).

A tool that fails (a crash, a missing report, a tool not on PATH) is a finding of the sign-off, recorded beside
the verdicts of the others: its entry carries "error" ("failed: <why>"), and a step that needed it, or that came
after the first miss when the caller stops there, carries "error" ("not run: <why>"). Nothing here raises for a
layout the tools reject.
"""
import time
from pathlib import Path

from ..errors import PatapError, attempt
from ..io import write_json
from ._run import new_run_dir
from .drc import klayout_drc, magic_drc
from .extract import extract_lvs, extract_rc, rc_summary
from .lvs import lvs

NOMINAL_AND_CORNERS = ("ngspice()", "ngspice(hrhc)", "ngspice(lrlc)")


def _style_tag(style: str) -> str:
    return style.replace("ngspice(", "").rstrip(")") or "nom"


def _drc_entry(outcome: dict) -> dict:
    """A DRC deck's entry: {"errors": n, "rules": {...}}, or errors None with the error or why it did not run."""
    return outcome if "errors" in outcome else {"errors": None, "rules": {}, **outcome}


def _lvs_entry(outcome: dict) -> dict:
    return outcome if "passed" in outcome else {"passed": False, "match": False, "property_errors": None,
                                                "pins_ok": None, "pin_order": None, "summary": "", **outcome}


def _rc_entry(outcome: dict) -> dict:
    return outcome if "netlist" in outcome else {"netlist": None, **outcome}


def signoff(gds: Path | None, top: str, schematic: Path, out_dir: Path, rc_styles=NOMINAL_AND_CORNERS,
            rc_lumped: tuple = (), stop=None, missing: str | None = None,
            interfaces: dict | None = None) -> dict:
    """Returns {"passed", "drc_klayout", "drc_magic", "lvs", "rc": {style: {"netlist", ...rc_summary}},
    "seconds": {step: s}}. passed needs zero errors on both decks, a clean LVS and every R-C netlist.
    interfaces: {cell: pins in order} that parents instance by position (Block.interfaces); LVS holds both
    netlists' pin order to it beside netgen (None: netgen only).
    rc_lumped: nets the R-C view gives C but no R. stop(result so far) -> a reason to run no further step (the
    first miss, for a designer who iterates), or None to go on. missing: why no step can run at all (no layout,
    or the run stopped before its tools); every entry then says so."""
    out_dir = Path(out_dir)
    seconds: dict[str, float] = {}
    result: dict = {}
    blocked: list[str] = [missing] if missing else []     # why every later step does not run

    def step(key: str, call, needs: str | None = None) -> dict:
        """What call(run_dir) returned, as a dict ({"value": ...} for a path); {"error": "failed: ..."} when the
        tool failed, {"error": "not run: ..."} when what it needs is missing (`needs`) or the run stopped."""
        why = blocked[0] if blocked else needs
        if why:
            return {"error": f"not run: {why}"}
        start = time.perf_counter()
        value, reason = attempt(lambda: call(new_run_dir(out_dir, key)))
        seconds[key] = round(time.perf_counter() - start, 2)
        if reason:
            return {"error": reason}
        return value if isinstance(value, dict) else {"value": value}

    def check_stop() -> None:
        if stop is not None and not blocked:
            why = stop(result)
            if why:
                blocked.append(f"stopped at the first miss ({why})")

    result["drc_klayout"] = _drc_entry(step("drc_klayout", lambda run: klayout_drc(gds, top, run)))
    check_stop()
    result["drc_magic"] = _drc_entry(step("drc_magic", lambda run: magic_drc(gds, top, run)))
    check_stop()
    extracted = step("extract_lvs", lambda run: extract_lvs(gds, top, run))
    layout_netlist = extracted.get("value")
    no_netlist = None if layout_netlist else f"no layout netlist (Magic's LVS extraction {extracted['error']})"
    result["lvs"] = _lvs_entry(step("lvs", lambda run: lvs(layout_netlist, schematic, top, run, interfaces),
                                  no_netlist))
    result["lvs"]["layout_netlist"] = str(layout_netlist) if layout_netlist else None
    check_stop()
    result["rc"] = {}
    for style in rc_styles:
        # extresist crashes when a short joins two labelled ports: that corner has no netlist, the rest go on
        outcome = step(f"extract_rc_{_style_tag(style)}",
                       lambda run: extract_rc(gds, top, style, run, rc_lumped))
        if "value" in outcome:
            try:
                outcome = {"netlist": str(outcome["value"]), **rc_summary(outcome["value"], top)}
            except PatapError as err:
                outcome = {"error": f"failed: {err}"}
        result["rc"][style] = _rc_entry(outcome)
    check_stop()
    result["passed"] = (result["drc_klayout"]["errors"] == 0 and result["drc_magic"]["errors"] == 0
                        and result["lvs"]["passed"] and all(rc["netlist"] for rc in result["rc"].values()))
    result["stopped"] = blocked[0] if blocked else None
    result["seconds"] = seconds
    result["rc_lumped"] = list(rc_lumped)
    write_json(out_dir / "tools.json", {"gds": str(Path(gds).resolve()) if gds else None, "top": top,
                                        "schematic": str(Path(schematic).resolve()), **result})
    return result

