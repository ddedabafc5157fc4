"""patap's own layout checks: what no DRC deck checks (FLOW-NOTES: a gap in the guard ring passes KLayout,
Magic and LVS).

guard_ring_closed rasterises the p+ tap (tap under psdm) of the flattened top cell on a grid finer than the
drawing grid, floods the field from outside the bounding box, and fails if the flood reaches any diffusion.
nwell_ring_closed does the same with the n+ tap (tap under nsdm) and the p+ diffusion (diff under psdm, the pfets
in an n-well): every pfet sits inside a closed n+ ring, the well's body contact. Neither infers connectivity from
polygon counts (gdstk's boolean can return touching pieces).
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


def masks(gds_path, top_cell: str, step_um: float, names: tuple) -> tuple[dict, tuple] | str:
    """Raster masks of the named layers (layers.py names) of the flattened top cell, all on one grid, or an error
    message when the layout cannot be read."""
    try:
        shapes = _flat_polygons(Path(gds_path), top_cell)
    except (KeyError, OSError, RuntimeError) as err:
        return f"cannot read the layout: {err}"
    layers = {name: shapes.get(getattr(L, name), []) for name in names}
    found = [pts for polys in layers.values() for pts in polys]
    if not found:
        return "nothing drawn on " + ", ".join(names)
    allpts = np.vstack(found)
    margin = 2 * step_um
    x0, y0 = allpts.min(axis=0) - margin
    x1, y1 = allpts.max(axis=0) + margin
    nx, ny = int(np.ceil((x1 - x0) / step_um)), int(np.ceil((y1 - y0) / step_um))
    return {name: rasterise(polys, x0, y0, nx, ny, step_um) for name, polys in layers.items()}, (x0, y0)


def reachable_from_outside(ring: np.ndarray) -> np.ndarray:
    """Pixels of the field outside `ring` connected (8-connected: a ring closed only through a corner point counts
    as open) to the border of the picture."""
    labels, _ = ndimage.label(~ring, structure=np.ones((3, 3), dtype=bool))
    border = np.unique(np.concatenate([labels[0], labels[-1], labels[:, 0], labels[:, -1]]))
    border = border[border > 0]
    return np.isin(labels, border)


def _leak(inside: np.ndarray, ring: np.ndarray, origin: tuple, step_um: float) -> tuple[float, float] | None:
    leak = reachable_from_outside(ring) & inside
    if not leak.any():
        return None
    iy, ix = np.argwhere(leak)[0]
    return origin[0] + (ix + 0.5) * step_um, origin[1] + (iy + 0.5) * step_um


def guard_ring_closed(gds_path, top_cell: str, step_um: float = RASTER_UM) -> tuple[bool, str]:
    """(ok, message): the p+ tap shapes (tap under psdm) of the flattened top cell form a closed ring round every
    diffusion."""
    got = masks(gds_path, top_cell, step_um, ("TAP", "PSDM", "DIFF"))
    if isinstance(got, str):
        return False, f"guard ring: {got}"
    m, origin = got
    ring = m["TAP"] & m["PSDM"]
    if not ring.any():
        return False, f"guard ring: {top_cell} has no p+ tap ({L.TAP[0]}/{L.TAP[1]} under psdm) at all"
    if not m["DIFF"].any():
        return False, f"guard ring: {top_cell} has no diffusion ({L.DIFF[0]}/{L.DIFF[1]}) to enclose"
    at = _leak(m["DIFF"], ring, origin, step_um)
    if at is not None:
        return False, (f"guard ring: open; diffusion at ({at[0]:.3f}, {at[1]:.3f}) um is reachable from outside the "
                       f"p+ tap ring of {top_cell} (tap must close round every diff shape)")
    return True, f"guard ring: closed round every diffusion of {top_cell}"


def nwell_ring_closed(gds_path, top_cell: str, step_um: float = RASTER_UM) -> tuple[bool, str]:
    """(ok, message): every p+ diffusion in an n-well (a pfet) sits inside a closed n+ tap ring (tap under nsdm)
    that lies in the well. A layout without p+ diffusion in an n-well passes with a message saying so."""
    got = masks(gds_path, top_cell, step_um, ("TAP", "NSDM", "PSDM", "DIFF", "NWELL"))
    if isinstance(got, str):
        return False, f"n-well ring: {got}"
    m, origin = got
    pdiff = m["DIFF"] & m["PSDM"] & m["NWELL"]
    if not pdiff.any():
        return True, f"n-well ring: {top_cell} has no p+ diffusion in an n-well (no pfet)"
    ring = m["TAP"] & m["NSDM"] & m["NWELL"]
    if not ring.any():
        return False, f"n-well ring: {top_cell} has pfets but no n+ tap (tap under nsdm) in its n-well"
    at = _leak(pdiff, ring, origin, step_um)
    if at is not None:
        return False, (f"n-well ring: open; the p+ diffusion at ({at[0]:.3f}, {at[1]:.3f}) um is reachable from "
                       f"outside every n+ tap ring of {top_cell} (each pfet needs a closed n+ ring in its well)")
    return True, f"n-well ring: closed round every pfet of {top_cell}"


CHECKS = {"guard_ring": guard_ring_closed, "nwell_ring": nwell_ring_closed}


def run_all(gds_path, top_cell: str) -> dict[str, dict]:
    """Every layout check of patap on one top cell: {name: {"ok", "message"}}."""
    out = {}
    for name, check in CHECKS.items():
        ok, message = check(gds_path, top_cell)
        out[name] = {"ok": bool(ok), "message": message}
    return out
