"""Drawn area: the bounding box of the top cell, from gdstk, cross-checked with KLayout's own reading."""
import subprocess
from pathlib import Path

import gdstk

from .errors import PatapError

BBOX_SCRIPT = Path(__file__).parent / "signoff" / "scripts" / "klayout_bbox.py"


def drawn_area_um2(gds: Path, top: str) -> dict:
    """Bounding-box area of `top` (all layers, all subcells) in um2, with its width and height."""
    library = gdstk.read_gds(str(gds))
    cells = {c.name: c for c in library.cells}
    if top not in cells:
        raise PatapError(f"{gds}: no cell named {top!r}")
    box = cells[top].bounding_box()
    if box is None:
        raise PatapError(f"{gds}: cell {top!r} is empty")
    (x0, y0), (x1, y1) = box
    return {"area_um2": (x1 - x0) * (y1 - y0), "width_um": x1 - x0, "height_um": y1 - y0}


def klayout_area_um2(gds: Path, top: str) -> float:
    """The same bounding box as KLayout reads it (an independent reader of the GDS)."""
    run = subprocess.run(["klayout", "-b", "-r", str(BBOX_SCRIPT), "-rd", f"input={Path(gds).resolve()}",
                          "-rd", f"top_cell={top}"], capture_output=True, text=True)
    for line in run.stdout.splitlines():
        if line.startswith("BBOX "):
            x0, y0, x1, y1 = map(float, line.split()[1:])
            return (x1 - x0) * (y1 - y0)
    raise PatapError(f"KLayout could not read the bbox of {top} in {gds}: {run.stdout[-300:]} {run.stderr[-300:]}")
