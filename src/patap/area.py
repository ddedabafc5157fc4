"""Drawn area: the bounding box of the top cell, from gdstk, cross-checked with KLayout's own reading."""
import subprocess
from pathlib import Path

import gdstk
import numpy as np

from .errors import PatapError
from .layout import checks

BBOX_SCRIPT = Path(__file__).parent / "signoff" / "scripts" / "klayout_bbox.py"


def drawn_area_um2(gds: Path, top: str) -> dict:
    """Bounding-box area of `top` (all layers, all subcells) in um2, with its width and height."""
    (x0, y0), (x1, y1) = _bbox(gds, top)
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


# The split is read off a raster of the flattened cell (patap.layout.checks, the ring checks' own): 0.01 um
# pixels, so a part's edge costs at most half a pixel along its length (the ring's: its perimeter, about 250 um
# on the largest DAC, x 0.005 um = 1.3 um2, 0.03 % of it).
SPLIT_STEP_UM = 0.01
SPLIT_PARTS = ("ring", "devices", "resistors", "wiring")


def drawn_split_um2(gds: Path, top: str, step_um: float = SPLIT_STEP_UM) -> dict:
    """Where the drawn bounding box goes, in um2, parts that do not overlap and add up to the box:

    ring       the p+ guard ring and everything outside it (its inner edge is where the field, flooded from
               outside, stops): what enclosing the block costs
    devices    inside the ring, diffusion (the MOS devices' source, channel and drain; MOS capacitors too)
    resistors  inside the ring, resistor poly (poly under rpm: bodies and heads), where no diffusion is
    wiring     the rest of the box: routing, well and tap straps, spacing between all of the above
    """
    got = checks.masks(gds, top, step_um, ("TAP", "PSDM", "DIFF", "POLY", "RPM"))
    if isinstance(got, str):
        raise PatapError(f"{gds}: the drawn area's split: {got}")
    m, (x0, y0) = got
    (bx0, by0), (bx1, by1) = _bbox(gds, top)
    ny, nx = m["TAP"].shape
    xc = x0 + (np.arange(nx) + 0.5) * step_um
    yc = y0 + (np.arange(ny) + 0.5) * step_um
    in_box = ((yc >= by0) & (yc < by1))[:, None] & ((xc >= bx0) & (xc < bx1))[None, :]
    ring_tap = m["TAP"] & m["PSDM"]
    if not ring_tap.any():
        raise PatapError(f"{gds}: the drawn area's split: {top} has no p+ tap (no guard ring to split at)")
    ring = (ring_tap | checks.reachable_from_outside(ring_tap)) & in_box
    inside = in_box & ~ring
    devices = inside & m["DIFF"]
    resistors = inside & m["POLY"] & m["RPM"] & ~m["DIFF"]
    pixel = step_um * step_um
    split = {"ring": float(ring.sum()) * pixel, "devices": float(devices.sum()) * pixel,
             "resistors": float(resistors.sum()) * pixel}
    split["wiring"] = (bx1 - bx0) * (by1 - by0) - sum(split.values())
    return {"parts_um2": split, "step_um": step_um,
            "raster_box_um2": float(in_box.sum()) * pixel}


def _bbox(gds: Path, top: str):
    library = gdstk.read_gds(str(gds))
    cells = {c.name: c for c in library.cells}
    if top not in cells:
        raise PatapError(f"{gds}: no cell named {top!r}")
    box = cells[top].bounding_box()
    if box is None:
        raise PatapError(f"{gds}: cell {top!r} is empty")
    return box
