"""Magic extraction: the LVS view (devices, connectivity) and the R-C view in one extract style (a corner).
Magic exits 0 when it writes nothing useful and extresist can segfault (exit 139), so each run is checked
for its exit status and for a netlist written by this run that holds the top subcircuit with devices."""
import time
from pathlib import Path

from .. import spice
from ..errors import PatapError
from ..units import parse_eng
from ._run import check_no_script_error, check_top_cell, fresh_run_dir, is_fresh, magic_cmd, run_tool, tool_env

# The extract styles of the kit's Magic tech: nominal and the four R-C corners (plus orig/si, not used here).
RC_STYLES = ("ngspice()", "ngspice(hrhc)", "ngspice(lrlc)", "ngspice(hrlc)", "ngspice(lrhc)")


def subckt_body(netlist_text: str, top: str) -> list[str] | None:
    """The element lines of `.subckt top`; None if the netlist has no such subcircuit."""
    found = spice.subckts(netlist_text).get(top)
    return None if found is None else found.body


def check_netlist(path: Path, top: str, started: float, what: str, run_dir: Path) -> Path:
    if not path.is_file():
        raise PatapError(f"{what}: Magic wrote no {path.name} (log in {run_dir})")
    if not is_fresh(path, started):
        raise PatapError(f"{what}: {path} is older than this run (stale); extract into a fresh folder")
    body = subckt_body(path.read_text(errors="replace"), top)
    if body is None:
        raise PatapError(f"{what}: {path} has no `.subckt {top}` (log in {run_dir})")
    if rc_summary(path, top)["devices"] == 0:
        raise PatapError(f"{what}: `.subckt {top}` in {path} holds no devices, not even in its subcells; "
                         "were the devices recognised (implants, poly over diff)?")
    return path


def _run_magic(script: str, what: str, gds: Path, top: str, run_dir: Path, **params: str) -> tuple[str, float]:
    gds = check_top_cell(gds, top)
    run_dir = fresh_run_dir(run_dir)
    env = tool_env(PATAP_GDS=gds, PATAP_TOP=top, **params)
    started = time.time()
    code, output, _ = run_tool(Path(script).stem, magic_cmd(script), run_dir, env)
    check_no_script_error(what, output, run_dir)
    if code != 0:
        crash = " (a crash; in R-C extraction, extresist segfaults when two labelled ports share a net)" \
            if code in (139, -11) else ""
        raise PatapError(f"{what}: Magic exited with status {code}{crash}; log in {run_dir}")
    return output, started


def extract_lvs(gds: Path, top: str, run_dir: Path) -> Path:
    """The LVS netlist run_dir/<top>_lvs.spice (no parasitics) of cell `top` of `gds`."""
    run_dir = Path(run_dir).resolve()
    _, started = _run_magic("magic_extract_lvs.tcl", "LVS extraction", gds, top, run_dir)
    return check_netlist(run_dir / f"{top}_lvs.spice", top, started, "LVS extraction", run_dir)


def extract_rc(gds: Path, top: str, style: str, run_dir: Path, lumped: tuple = ()) -> Path:
    """The R-C netlist run_dir/<top>_rc.spice in extract style `style` ("ngspice()" nominal, "ngspice(hrhc)",
    "ngspice(lrlc)", ...). Magic keeps the previous style on an unknown name, so its log must confirm the switch.
    `lumped`: nets extracted with their capacitance but no resistance (a block's supplies, where it says so)."""
    if style not in RC_STYLES:
        raise PatapError(f"unknown extract style {style!r}; use one of {', '.join(RC_STYLES)}")
    bad = [n for n in lumped if not n or any(ch.isspace() or ch in "{}[]$;\"" for ch in n)]
    if bad:
        raise PatapError(f"R-C extraction: lumped net names must be plain words, got {bad}")
    run_dir = Path(run_dir).resolve()
    output, started = _run_magic("magic_extract_rc.tcl", f"R-C extraction {style}", gds, top, run_dir,
                                 PATAP_STYLE=style, PATAP_RC_LUMPED=" ".join(lumped))
    if f'Extraction style is now "{style}"' not in output:
        raise PatapError(f"R-C extraction: Magic did not switch to extract style {style}; log in {run_dir}")
    netlist = check_netlist(run_dir / f"{top}_rc.spice", top, started, f"R-C extraction {style}", run_dir)
    # extresist writes <top>.res.ext; without it ext2spice gives a netlist with no resistors at all
    if not is_fresh(run_dir / f"{top}.res.ext", started):
        raise PatapError(f"R-C extraction {style}: extresist wrote no {top}.res.ext; log in {run_dir}")
    magic_text = netlist.read_text(errors="replace")
    (run_dir / f"{top}_rc.magic.spice").write_text(magic_text)
    netlist.write_text(canonical_capacitor_order(magic_text))
    return netlist


def canonical_capacitor_order(text: str) -> str:
    """The netlist with each run of consecutive capacitor lines in one order: sorted by what they connect and their
    value, the run's names given back in their places. Magic writes the coupling capacitors between named nets in
    another order, under other names, from one extraction of the same layout to the next (measured on r2r: the 20
    between its data pins); the benches solve the same circuit either way, but a matrix built in another order
    rounds differently (loop step figures moved 3e-5), and the short form must reproduce the full sign-off's
    figures exactly. Nothing but the order changes: the same elements, the same values, the same names used."""
    lines = text.splitlines(keepends=True)
    out, run = [], []

    def flush():
        names = [line.split(maxsplit=1)[0] for line in run]
        bodies = sorted(line.split(maxsplit=1)[1] for line in run)
        out.extend(f"{name} {body}" for name, body in zip(names, bodies))
        run.clear()
    for line in lines:
        if line[:1] in "Cc" and len(line.split()) >= 4:
            run.append(line)
            continue
        flush()
        out.append(line)
    flush()
    return "".join(out)


def _instance_of(line: str, known: dict) -> str | None:
    """The subcircuit an X line instantiates, if it is one of `known` (the last word before the parameters)."""
    words = [w for w in line.split()[1:] if "=" not in w]
    return words[-1] if words and words[-1] in known else None


def rc_summary(netlist: Path, top: str) -> dict:
    """Counts and totals over the whole hierarchy below `top`, each subcell counted once per instance:
    {"devices", "resistors", "r_total_ohm", "capacitors", "c_total_f"}. Used to compare R-C corners."""
    cells = {name: sub.body for name, sub in spice.subckts(Path(netlist).read_text(errors="replace")).items()}
    if top not in cells:
        raise PatapError(f"{netlist} has no `.subckt {top}`")

    def walk(name: str, depth: int = 0) -> dict:
        if depth > 50:
            raise PatapError(f"{netlist}: subcircuit nesting deeper than 50 below {top} (a loop?)")
        total = {"devices": 0, "resistors": 0, "r_total_ohm": 0.0, "capacitors": 0, "c_total_f": 0.0}
        for line in cells[name]:
            kind, words = line[:1].upper(), line.split()
            child = _instance_of(line, cells) if kind == "X" else None
            if child is not None:
                for key, value in walk(child, depth + 1).items():
                    total[key] += value
            elif kind in ("X", "M"):
                total["devices"] += 1
            elif kind == "R" and len(words) >= 4:
                total["resistors"] += 1
                total["r_total_ohm"] += parse_eng(words[3])
            elif kind == "C" and len(words) >= 4:
                total["capacitors"] += 1
                total["c_total_f"] += parse_eng(words[3])
        return total

    return walk(top)
