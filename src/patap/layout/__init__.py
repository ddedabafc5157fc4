"""Layout: gdstk generators with patap's own device primitives, one cell per file, merged by make.

The device primitives (primitives/), rules (rules.py), layers (layers.py) and the merge are shared; each block's
cells live in its own folder (src/patap/blocks/<name>/cells/, with a Makefile) and are found through the block
registry.
"""
from __future__ import annotations

import os
import subprocess
import sys
from pathlib import Path
from typing import TYPE_CHECKING

from ..errors import PatapError
from ..io import read_json

OWN_RING = "own_ring"      # sizing key of a drawn cell: True (the default) draws it inside its own p+ tap ring, as
                           # it is signed off alone; False leaves the ring to the parent that places it


def own_ring(sizing: dict) -> bool:
    """Whether a cell is drawn inside its own p+ tap ring (sizing[OWN_RING], True when absent)."""
    value = sizing.get(OWN_RING, True)
    if not isinstance(value, bool):
        raise ValueError(f"layout: sizing[{OWN_RING!r}] is {value!r}; it is true or false")
    return value

if TYPE_CHECKING:          # a type hint only: this layer takes a Block, it never imports the registry
    from ..blocks import Block


def build(block: Block, sizing_path, out_dir) -> Path:
    """Draw every cell of `block` from its sizing.json into out_dir/cells/ and merge to out_dir/<cell>.gds.

    make runs with -B: a cell depends on the generators' code as well as on the sizing, and the cells are cheap
    to draw.
    """
    if block.cells is None:
        raise PatapError(f"layout: {block.name} has no layout generator yet; drawn blocks have a cells/ folder")
    sizing_path, out_dir = Path(sizing_path).resolve(), Path(out_dir).resolve()
    if not sizing_path.is_file():
        raise PatapError(f"layout: no sizing at {sizing_path}; run `patap size {block.name}` first")
    cell = read_json(sizing_path)["cell"]
    src = str(Path(__file__).resolve().parents[2])
    env = dict(os.environ)
    env["PYTHONPATH"] = src + (os.pathsep + env["PYTHONPATH"] if env.get("PYTHONPATH") else "")
    cmd = ["make", "-B", "-s", "-f", str(block.cells / "Makefile"), f"OUT={out_dir}", f"SIZING={sizing_path}",
           f"PYTHON={sys.executable}"]
    run = subprocess.run(cmd, env=env, capture_output=True, text=True)
    if run.returncode != 0:
        raise PatapError(f"layout {block.name}: make failed ({run.returncode}): "
                         f"{run.stderr.strip() or run.stdout.strip()}")
    gds = out_dir / f"{cell}.gds"
    if not gds.is_file():
        raise PatapError(f"layout {block.name}: make ran but wrote no {gds}")
    return gds
