"""What every sign-off driver shares: fresh run folders, the GDS top-cell check, and running one tool.

Every tool here exits 0 on failure (FLOW-NOTES), so a run records its command, exit status and time in
<tool>.run.json and its output in <tool>.log, and the drivers decide from the files the tool wrote.
"""
import os
import subprocess
import tempfile
import time
from pathlib import Path

import gdstk

from .. import kit
from ..errors import PatapError
from ..io import write_json

SCRIPTS = Path(__file__).parent / "scripts"
# A safety net against a tool waiting on its prompt forever, not a performance gate.
TOOL_TIMEOUT_S = 3600


def fresh_run_dir(run_dir: Path) -> Path:
    """Make `run_dir` for one run. An existing non-empty folder is refused: two runs in one folder mix their
    outputs, and a stale netlist could pass for a new one."""
    run_dir = Path(run_dir).resolve()
    if run_dir.exists() and any(run_dir.iterdir()):
        raise PatapError(f"run folder {run_dir} is not empty; give each run a new folder (see new_run_dir)")
    run_dir.mkdir(parents=True, exist_ok=True)
    return run_dir


def new_run_dir(parent: Path, step: str) -> Path:
    """A new, unique, empty folder below `parent` for one run of `step` (e.g. build/cs/signoff, "drc_klayout")."""
    parent = Path(parent)
    parent.mkdir(parents=True, exist_ok=True)
    stamp = time.strftime("%Y%m%d-%H%M%S")
    return Path(tempfile.mkdtemp(prefix=f"{step}-{stamp}-", dir=parent)).resolve()


def check_top_cell(gds: Path, top: str) -> Path:
    """The GDS exists and holds a non-empty cell `top`. Magic silently makes an empty cell for an unknown name
    and reports 0 errors, so no count is trusted without this."""
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise PatapError(f"no GDS at {gds}; run the layout step first")
    cells = {cell.name: cell for cell in gdstk.read_gds(str(gds)).cells}
    if top not in cells:
        names = ", ".join(sorted(cells)) or "none"
        raise PatapError(f"top cell {top!r} is not in {gds}; its cells are: {names}")
    cell = cells[top]
    if not (cell.polygons or cell.paths or cell.references):
        raise PatapError(f"top cell {top!r} in {gds} is empty (no shapes, no instances; labels alone do not count)")
    return gds


def tool_env(**extra: str) -> dict:
    """The caller's environment plus PDK_ROOT (the kit's magicrc needs it) and the script parameters."""
    env = dict(os.environ)
    env["PDK_ROOT"] = str(kit.pdk_root().parent)
    env.update({k: str(v) for k, v in extra.items()})
    return env


def run_tool(name: str, cmd: list[str], run_dir: Path, env: dict) -> tuple[int, str, float]:
    """Run `cmd` in `run_dir` with no stdin (a Tcl error would otherwise leave Magic waiting at its prompt).
    Writes <name>.log (stdout and stderr) and <name>.run.json (several tools may share one run folder); returns (exit status, output, seconds)."""
    start = time.perf_counter()
    try:
        proc = subprocess.run(cmd, cwd=run_dir, env=env, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, errors="replace", timeout=TOOL_TIMEOUT_S)
    except FileNotFoundError as exc:
        raise PatapError(f"{cmd[0]} is not installed or not on PATH ({exc})") from exc
    except subprocess.TimeoutExpired as exc:
        raise PatapError(f"{name} did not finish within {TOOL_TIMEOUT_S} s; see {run_dir}") from exc
    seconds = time.perf_counter() - start
    (run_dir / f"{name}.log").write_text(proc.stdout)
    write_json(run_dir / f"{name}.run.json", {"tool": name, "cmd": cmd, "returncode": proc.returncode,
                                      "seconds": round(seconds, 3)})
    return proc.returncode, proc.stdout, seconds


def magic_cmd(script: str) -> list[str]:
    """Magic without graphics, reading the kit's rc file only (nothing from HOME), running one of our scripts."""
    return ["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc()), str(SCRIPTS / script)]


def check_no_script_error(name: str, output: str, run_dir: Path) -> None:
    """Our Tcl scripts print PATAP-ERROR before quitting on a problem they detect themselves."""
    for line in output.splitlines():
        if "PATAP-ERROR" in line:
            raise PatapError(f"{name}: {line.split('PATAP-ERROR:', 1)[-1].strip()} (log in {run_dir})")


def is_fresh(path: Path, since_epoch: float) -> bool:
    """Written by this run: exists and modified no earlier than the run started (1 s slack for coarse clocks)."""
    return path.is_file() and path.stat().st_mtime >= since_epoch - 1.0
