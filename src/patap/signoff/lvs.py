"""LVS with netgen and the kit's setup. netgen exits 0 whatever it finds, and a mis-sized device still ends in
"Circuits match uniquely." followed by a property-error line, so the verdict is parsed from its report.

netgen matches a top cell's pins by name: a reference whose `.subckt` line swaps two ports still matches, and a
parent that instances the cell by position is then wired wrong. The pin-order check (pins.py) runs beside it on
both netlists and the step passes only when both do."""
import re
from pathlib import Path

from .. import kit, spice
from ..errors import PatapError
from ..io import write_json
from . import pins as pin_order
from ._run import fresh_run_dir, run_tool, tool_env

# Cells netgen may treat as black boxes: the kit's primitives, which have no subcircuit in either netlist.
KIT_PRIMITIVE = re.compile(r"^sky130_fd_pr__")


def parse_netgen(report: str, stdout: str = "") -> dict:
    """Verdict from netgen's report file (and its stdout, which carries reading errors the report leaves out).
    The top cell's verdict is the report's text after its last "Final result:"; property errors, pin failures
    and empty cells fail the run wherever they appear (a subcell's mismatch may be healed by flattening)."""
    final = report.rsplit("Final result:", 1)[1] if "Final result:" in report else ""
    report = report + "\n" + stdout
    match = "Circuits match uniquely." in final and "Subcell(s) failed matching." not in final \
        and "The following subcells failed to match:" not in final
    property_errors = any(marker in report for marker in (
        "Property errors were found.", "Netlists match uniquely with property errors.",
        "The following cells had property errors:"))
    pins_ok = "failed pin matching" not in report
    empty_cells = re.search(r"has no elements and/or nodes\.\s+Not checked\.", report) is not None
    boxed = re.findall(r"Circuit [12] cell (\S+) and Circuit [12] cell (\S+) are black boxes", report)
    boxed += [(name,) for name in re.findall(r"cell (\S+) is a placeholder, treated as a black box", report)]
    # An own cell empty in one netlist and full in the other (a subcircuit with only its pins) is not compared:
    # netgen prints this line on stdout only and still ends in "Circuits match uniquely." (measured, netgen 1.5)
    boxed += [(name,) for name in re.findall(r"Circuit (\S+) contains no devices\.", report)]
    black_boxes = sorted({name for names in boxed for name in names if not KIT_PRIMITIVE.match(name)})
    summary_lines = [line.strip() for line in final.strip().splitlines() if line.strip() not in ("", ".")]
    summary = " ".join(summary_lines)[:500] if summary_lines else "netgen wrote no final result"
    if black_boxes:     # netgen's own words may still say "match": the miss line must say why it is none
        summary += f" Own cells not compared (black box, or no devices on one side): {', '.join(black_boxes)}"
    passed = match and not property_errors and pins_ok and not empty_cells and not black_boxes
    return {"match": match, "property_errors": property_errors, "pins_ok": pins_ok, "empty_cells": empty_cells,
            "black_boxes": black_boxes, "passed": passed, "summary": summary}


def _netgen_arg(netlist: Path, top: str) -> str:
    # netgen reads "file cell" as a Tcl list: brace the path so that spaces in it survive
    return f"{{{netlist}}} {top}"


def kit_models(netlist_text: str) -> list[str]:
    """The kit devices a netlist instances (sky130_fd_pr__*), sorted: the models whose properties netgen compares."""
    cells = (pin_order.instance_parts(line)[2].lower() for line in spice.logical_lines(netlist_text)
             if line[0].lower() == "x")
    return sorted({cell for cell in cells if KIT_PRIMITIVE.match(cell)})


def netgen_tolerances(models: list[str]) -> dict[str, dict[str, float]]:
    """{model: {property: relative tolerance}} that the kit's netgen setup (kit.netgen_tolerances) gives each of
    `models` (sky130A: 1 % on MOS w and l and on res_high_po w and l), recorded in lvs.json so that a verdict says
    how close "match" is; {} for a model the setup gives no tolerance."""
    tolerances = {model.lower(): found for model, found in kit.netgen_tolerances().items()}
    return {model: tolerances.get(model.lower(), {}) for model in models}


def lvs(layout_netlist: Path, schematic_netlist: Path, top: str, run_dir: Path,
        interfaces: dict[str, list[str]] | None = None) -> dict:
    """Compare cell `top` of the extracted and the reference netlist. Returns netgen's verdict {"match",
    "property_errors", "pins_ok", "empty_cells", "summary", "black_boxes" (own cells netgen could not look into),
    "netgen_passed" (all of them good)}, "pin_order" and "passed" (netgen's verdict and the pin order both good).
    lvs.json adds the property tolerances netgen worked with for the reference's kit models ("tolerance").
    interfaces: {cell: pins in order} of every cell a parent instances by position (Block.interfaces), the top
    among them; the pin-order check (patap.signoff.pins.verdict) holds the reference netlist and the extracted
    top to it. None or {}: netgen only, "pin_order" None. The report is run_dir/lvs.out, the verdict lvs.json."""
    nets = {"layout": Path(layout_netlist).resolve(), "schematic": Path(schematic_netlist).resolve()}
    for role, path in nets.items():
        if not path.is_file():
            raise PatapError(f"LVS: no {role} netlist at {path}")
    schematic_text = nets["schematic"].read_text(errors="replace")
    # the pin order and the kit's tolerances first: a bad `interfaces` or an unreadable setup stops before netgen
    pins = pin_order.verdict(schematic_text, nets["layout"].read_text(errors="replace"), top, interfaces) \
        if interfaces else None
    tolerance = netgen_tolerances(kit_models(schematic_text))
    run_dir = fresh_run_dir(run_dir)
    report = run_dir / "lvs.out"
    cmd = ["netgen", "-batch", "lvs", _netgen_arg(nets["layout"], top), _netgen_arg(nets["schematic"], top),
           str(kit.netgen_setup()), str(report)]
    code, output, seconds = run_tool("netgen_lvs", cmd, run_dir, tool_env())
    if code != 0 or not report.is_file():
        raise PatapError(f"netgen failed (exit {code}, report {'written' if report.is_file() else 'missing'}); "
                         f"log in {run_dir}")
    text = report.read_text(errors="replace")
    if "Final result:" not in text:
        raise PatapError(f"netgen's report {report} has no final result; log in {run_dir}")
    netgen = parse_netgen(text, output)
    result = {**netgen, "netgen_passed": netgen["passed"], "pin_order": pins,
              "passed": netgen["passed"] and (pins is None or pins["passed"])}
    write_json(run_dir / "lvs.json", {**result, "layout": str(nets["layout"]), "schematic": str(nets["schematic"]),
                                      "top": top, "interfaces": interfaces or {},
                                      "tolerance": tolerance,
                                      "seconds": round(seconds, 3)})
    return result
