"""LVS with netgen and the kit's setup. netgen exits 0 whatever it finds, and a mis-sized device still ends in
"Circuits match uniquely." followed by a property-error line, so the verdict is parsed from its report."""
import re
from pathlib import Path

from .. import kit
from ..errors import PatapError
from ..io import write_json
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
    black_boxes = sorted({name for names in boxed for name in names if not KIT_PRIMITIVE.match(name)})
    summary_lines = [line.strip() for line in final.strip().splitlines() if line.strip() not in ("", ".")]
    summary = " ".join(summary_lines)[:500] if summary_lines else "netgen wrote no final result"
    passed = match and not property_errors and pins_ok and not empty_cells and not black_boxes
    return {"match": match, "property_errors": property_errors, "pins_ok": pins_ok, "empty_cells": empty_cells,
            "black_boxes": black_boxes, "passed": passed, "summary": summary}


def _netgen_arg(netlist: Path, top: str) -> str:
    # netgen reads "file cell" as a Tcl list: brace the path so that spaces in it survive
    return f"{{{netlist}}} {top}"


def lvs(layout_netlist: Path, schematic_netlist: Path, top: str, run_dir: Path) -> dict:
    """Compare cell `top` of the extracted and the reference netlist. Returns {"match", "property_errors",
    "pins_ok", "empty_cells", "summary"} plus "black_boxes" (own cells netgen could not look into) and "passed"
    (all of them good). The report is run_dir/lvs.out."""
    nets = {"layout": Path(layout_netlist).resolve(), "schematic": Path(schematic_netlist).resolve()}
    for role, path in nets.items():
        if not path.is_file():
            raise PatapError(f"LVS: no {role} netlist at {path}")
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
    result = parse_netgen(text, output)
    write_json(run_dir / "lvs.json", {**result, "layout": str(nets["layout"]), "schematic": str(nets["schematic"]),
                                      "top": top, "seconds": round(seconds, 3)})
    return result
