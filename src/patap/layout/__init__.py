"""Layout: gdstk generators with patap's own device primitives, one cell per file, merged by make."""
import os
import subprocess
import sys
from pathlib import Path

from ..errors import PatapError
from ..io import read_json

CELLS = Path(__file__).parent / "cells"
DACS = ("cs",)
PLANTS = ("spacing", "short", "open", "missize", "no-ring")


def build(dac: str, sizing_path, out_dir, plant: str | None = None) -> Path:
    """Draw every cell of `dac` from its sizing.json into out_dir/cells/ and merge to out_dir/<cell>.gds.

    `plant` draws one planted fault (spacing, short, open, missize, no-ring). make runs with -B: the cells are
    cheap to draw and a change of plant must never reuse a stale cell.
    """
    if dac not in DACS:
        raise PatapError(f"layout: no generator for {dac!r}; drawn DACs are {DACS}")
    if plant is not None and plant not in PLANTS:
        raise PatapError(f"layout: unknown plant {plant!r}; use one of {PLANTS} or none")
    sizing_path, out_dir = Path(sizing_path).resolve(), Path(out_dir).resolve()
    if not sizing_path.is_file():
        raise PatapError(f"layout: no sizing at {sizing_path}; run `patap size {dac}` first")
    cell = read_json(sizing_path)["cell"]
    src = str(Path(__file__).resolve().parents[2])
    env = dict(os.environ)
    env["PYTHONPATH"] = src + (os.pathsep + env["PYTHONPATH"] if env.get("PYTHONPATH") else "")
    cmd = ["make", "-B", "-s", "-f", str(CELLS / dac / "Makefile"), f"OUT={out_dir}", f"SIZING={sizing_path}",
           f"PYTHON={sys.executable}", f"PLANT={plant or 'none'}"]
    run = subprocess.run(cmd, env=env, capture_output=True, text=True)
    if run.returncode != 0:
        raise PatapError(f"layout {dac}: make failed ({run.returncode}): {run.stderr.strip() or run.stdout.strip()}")
    gds = out_dir / f"{cell}.gds"
    if not gds.is_file():
        raise PatapError(f"layout {dac}: make ran but wrote no {gds}")
    return gds
