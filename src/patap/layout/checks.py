"""patap's own layout checks: what no DRC deck checks (FLOW-NOTES: a gap in the guard ring passes KLayout,
Magic and LVS).

guard_ring_closed rasterises the tap layer of the flattened top cell on a grid finer than the drawing grid,
floods the field from outside the bounding box, and fails if the flood reaches any diffusion. It never infers
connectivity from polygon counts (gdstk's boolean can return touching pieces).
"""
from __future__ import annotations

import warnings
from pathlib import Path

import gdstk
import numpy as np
from scipy import ndimage

from . import layers as L

RASTER_UM = 0.005       # the drawing grid: pixel centres fall between grid lines, never on an edge


def _flat_polygons(gds_path: Path, top_cell: str) -> dict[tuple[int, int], list[np.ndarray]]:
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        lib = gdstk.read_gds(str(gds_path))
    cells = {c.name: c for c in lib.cells}
    if top_cell not in cells:
        raise KeyError(f"top cell {top_cell!r} is not in {gds_path} (cells: {sorted(cells)})")
    flat = cells[top_cell].copy(top_cell + "_flat").flatten()
    out: dict[tuple[int, int], list[np.ndarray]] = {}
    for p in flat.polygons:
        out.setdefault((p.layer, p.datatype), []).append(np.asarray(p.points, dtype=float))
    return out


def rasterise(polygons: list[np.ndarray], x0: float, y0: float, nx: int, ny: int,
              step: float = RASTER_UM) -> np.ndarray:
    """Boolean mask [ny, nx] of pixels whose centre lies inside any polygon (even-odd per polygon, then OR).

    Scanline: every edge toggles, on each row its span crosses, the pixels right of its crossing; a cumulative
    XOR along the row fills the inside. Works for any simple polygon, not only rectangles.
    """
    mask = np.zeros((ny, nx), dtype=bool)
    for pts in polygons:
        # work in the polygon's own window of rows and columns
        c0 = max(int(np.floor((pts[:, 0].min() - x0) / step)) - 1, 0)
        c1 = min(int(np.ceil((pts[:, 0].max() - x0) / step)) + 1, nx)
        r0 = max(int(np.floor((pts[:, 1].min() - y0) / step)) - 1, 0)
        r1 = min(int(np.ceil((pts[:, 1].max() - y0) / step)) + 1, ny)
        if c1 <= c0 or r1 <= r0:
            continue
        wx0 = x0 + c0 * step
        yc = y0 + (np.arange(r0, r1) + 0.5) * step
        w = c1 - c0
        toggle = np.zeros((r1 - r0, w + 1), dtype=np.int32)
        for (ax, ay), (bx, by) in zip(pts, np.roll(pts, -1, axis=0)):
            if ay == by:
                continue
            lo, hi = min(ay, by), max(ay, by)
            rows = np.nonzero((yc >= lo) & (yc < hi))[0]
            if rows.size == 0:
                continue
            xc = ax + (yc[rows] - ay) * (bx - ax) / (by - ay)
            cols = np.clip(np.ceil((xc - wx0) / step - 0.5).astype(int), 0, w)
            np.add.at(toggle, (rows, cols), 1)
        mask[r0:r1, c0:c1] |= (np.cumsum(toggle, axis=1)[:, :w] % 2).astype(bool)
    return mask


def guard_ring_closed(gds_path, top_cell: str, step_um: float = RASTER_UM) -> tuple[bool, str]:
    """(ok, message): the tap shapes of the flattened top cell form a closed ring round every diffusion."""
    try:
        shapes = _flat_polygons(Path(gds_path), top_cell)
    except (KeyError, OSError, RuntimeError) as err:
        return False, f"guard ring: cannot read the layout: {err}"
    tap, diff = shapes.get(L.TAP, []), shapes.get(L.DIFF, [])
    if not tap:
        return False, f"guard ring: {top_cell} has no tap ({L.TAP[0]}/{L.TAP[1]}) at all"
    if not diff:
        return False, f"guard ring: {top_cell} has no diffusion ({L.DIFF[0]}/{L.DIFF[1]}) to enclose"
    allpts = np.vstack(tap + diff)
    margin = 2 * step_um
    x0, y0 = allpts.min(axis=0) - margin
    x1, y1 = allpts.max(axis=0) + margin
    nx, ny = int(np.ceil((x1 - x0) / step_um)), int(np.ceil((y1 - y0) / step_um))
    tap_mask = rasterise(tap, x0, y0, nx, ny, step_um)
    diff_mask = rasterise(diff, x0, y0, nx, ny, step_um)
    # the field outside the tap, 8-connected: a ring closed only through a corner point counts as open
    labels, _ = ndimage.label(~tap_mask, structure=np.ones((3, 3), dtype=bool))
    border = np.unique(np.concatenate([labels[0], labels[-1], labels[:, 0], labels[:, -1]]))
    border = border[border > 0]
    outside = np.isin(labels, border)
    leak = outside & diff_mask
    if leak.any():
        iy, ix = np.argwhere(leak)[0]
        x, y = x0 + (ix + 0.5) * step_um, y0 + (iy + 0.5) * step_um
        return False, (f"guard ring: open; diffusion at ({x:.3f}, {y:.3f}) um is reachable from outside the tap "
                       f"ring of {top_cell} (tap must close round every diff shape)")
    return True, f"guard ring: closed round all {len(diff)} diffusion shapes of {top_cell}"
