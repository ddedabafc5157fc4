"""The whole sign-off of one cell in order: both DRC decks, LVS extraction and netgen, R-C extraction per corner.
One new run folder per step below `out_dir`; the tools' verdict goes to out_dir/tools.json (the whole chain's
verdict is build/<dac>/signoff.json)."""
import time
from pathlib import Path

from ..errors import PatapError
from ..io import write_json
from ._run import new_run_dir
from .drc import klayout_drc, magic_drc
from .extract import extract_lvs, extract_rc, rc_summary
from .lvs import lvs

NOMINAL_AND_CORNERS = ("ngspice()", "ngspice(hrhc)", "ngspice(lrlc)")


def _style_tag(style: str) -> str:
    return style.replace("ngspice(", "").rstrip(")") or "nom"


def signoff(gds: Path, top: str, schematic: Path, out_dir: Path, rc_styles=NOMINAL_AND_CORNERS,
            rc_lumped: tuple = ()) -> dict:
    """Returns {"passed", "drc_klayout", "drc_magic", "lvs", "rc": {style: {"netlist", ...rc_summary}},
    "seconds": {step: s}}. passed needs zero errors on both decks and a clean LVS; the R-C netlists must exist
    (extraction raises otherwise) and feed the benches. rc_lumped: nets the R-C view gives C but no R."""
    out_dir = Path(out_dir)
    seconds: dict[str, float] = {}

    def timed(step, call):
        """call(run_dir) in a new run folder for `step`, timed"""
        start = time.perf_counter()
        result = call(new_run_dir(out_dir, step))
        seconds[step] = round(time.perf_counter() - start, 2)
        return result

    result = {"drc_klayout": timed("drc_klayout", lambda run: klayout_drc(gds, top, run)),
              "drc_magic": timed("drc_magic", lambda run: magic_drc(gds, top, run))}
    layout_netlist = timed("extract_lvs", lambda run: extract_lvs(gds, top, run))
    result["lvs"] = timed("lvs", lambda run: lvs(layout_netlist, schematic, top, run))
    result["lvs"]["layout_netlist"] = str(layout_netlist)
    result["rc"] = {}
    for style in rc_styles:
        # a failed R-C extraction (extresist crashes when a short joins two labelled ports) is a finding of the
        # sign-off, recorded beside the DRC and LVS verdicts, not a reason to lose them
        try:
            netlist = timed(f"extract_rc_{_style_tag(style)}", lambda run: extract_rc(gds, top, style, run, rc_lumped))
            result["rc"][style] = {"netlist": str(netlist), **rc_summary(netlist, top)}
        except PatapError as err:
            result["rc"][style] = {"netlist": None, "error": str(err)}
    result["passed"] = (result["drc_klayout"]["errors"] == 0 and result["drc_magic"]["errors"] == 0
                        and result["lvs"]["passed"] and all(rc["netlist"] for rc in result["rc"].values()))
    result["seconds"] = seconds
    result["rc_lumped"] = list(rc_lumped)
    write_json(out_dir / "tools.json", {"gds": str(Path(gds).resolve()), "top": top,
                                          "schematic": str(Path(schematic).resolve()), **result})
    return result
