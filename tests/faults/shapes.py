"""Shapes and boxes for planted faults: where a shape is, which shapes a fault touches, and edited shapes.

The one place for shape-level work: the edits of GDS files (gds.py, and through it cs.py and vtoi.py) and the tests
that edit a primitive's or a cell's polygon list use these same helpers. Nothing here reads or writes a file or
changes a cell: every function returns new shapes (or a new list) and leaves what it was given as it was.

A shape is a gdstk polygon; a layer is (layer, datatype) as in patap.layout.layers; a box is (x0, y0, x1, y1) in
um. The edits that cut, clip, resize or shorten a shape take an axis-aligned rectangle, and every new vertex is
snapped to the kit's 5 nm grid (patap.layout.rules.snap), so that a tool sees exactly the edit a test means.
"""
from __future__ import annotations

from typing import Callable, Iterable

import gdstk

from patap.layout import rules as R
from patap.layout.geom import Primitive, rect

Layer = tuple[int, int]
Box = tuple[float, float, float, float]
TOL = 1e-6


# ---- one shape ------------------------------------------------------------------------------------------------
def layer_of(poly: gdstk.Polygon) -> Layer:
    return poly.layer, poly.datatype


def box(poly: gdstk.Polygon) -> Box:
    """(x0, y0, x1, y1) of a shape, on the grid."""
    (x0, y0), (x1, y1) = poly.bounding_box()
    return R.snap(x0), R.snap(y0), R.snap(x1), R.snap(y1)


def is_rectangle(poly: gdstk.Polygon) -> bool:
    """Four vertices filling their box: an axis-aligned rectangle."""
    x0, y0, x1, y1 = box(poly)
    return len(poly.points) == 4 and abs(poly.area() - (x1 - x0) * (y1 - y0)) < TOL


def rectangle(poly: gdstk.Polygon) -> Box:
    """The box of a shape that must be an axis-aligned rectangle (an edit that assumes one refuses anything else)."""
    if not is_rectangle(poly):
        raise ValueError(f"shape on {layer_of(poly)} at {box(poly)} is not an axis-aligned rectangle")
    return box(poly)


def extent(polys: Iterable[gdstk.Polygon]) -> Box:
    boxes = [box(p) for p in polys]
    if not boxes:
        raise ValueError("extent of no shapes")
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes),
            max(b[3] for b in boxes))


# ---- boxes ----------------------------------------------------------------------------------------------------
def inside(inner: Box, outer: Box, tol: float = TOL) -> bool:
    return (inner[0] >= outer[0] - tol and inner[1] >= outer[1] - tol and inner[2] <= outer[2] + tol
            and inner[3] <= outer[3] + tol)


def overlaps(a: Box, b: Box) -> bool:
    """The two boxes share area (touching edges do not count)."""
    return a[0] < b[2] - TOL and b[0] < a[2] - TOL and a[1] < b[3] - TOL and b[1] < a[3] - TOL


def touches(a: Box, b: Box) -> bool:
    """The two boxes share area or an edge (conductors that touch are one net)."""
    return a[0] <= b[2] + TOL and b[0] <= a[2] + TOL and a[1] <= b[3] + TOL and b[1] <= a[3] + TOL


def contains_point(b: Box, x: float, y: float) -> bool:
    return b[0] - TOL <= x <= b[2] + TOL and b[1] - TOL <= y <= b[3] + TOL


def gap(a: Box, b: Box) -> float:
    """Euclidean distance between two boxes (0 when they touch or overlap)."""
    dx = max(0.0, a[0] - b[2], b[0] - a[2])
    dy = max(0.0, a[1] - b[3], b[1] - a[3])
    return (dx * dx + dy * dy) ** 0.5


def grown(b: Box, by: float) -> Box:
    return b[0] - by, b[1] - by, b[2] + by, b[3] + by


# ---- picking shapes -------------------------------------------------------------------------------------------
def on(polygons: Iterable[gdstk.Polygon], layer: Layer, *, within: Box | None = None,
       touching: Box | None = None, at: tuple[float, float] | None = None,
       where: Callable[[gdstk.Polygon], bool] | None = None) -> list[gdstk.Polygon]:
    """The shapes on `layer`, optionally only those inside `within`, touching `touching`, containing the point
    `at`, or for which `where` is true. The shapes themselves, not copies: a cell edit removes them by identity."""
    out = []
    for p in polygons:
        if layer_of(p) != tuple(layer):
            continue
        b = box(p)
        if within is not None and not inside(b, within):
            continue
        if touching is not None and not touches(b, touching):
            continue
        if at is not None and not contains_point(b, *at):
            continue
        if where is not None and not where(p):
            continue
        out.append(p)
    return out


def one(found: list, what: str):
    """The single item of `found`; a fault that would land on none or several places is refused."""
    if len(found) != 1:
        raise ValueError(f"{what}: found {len(found)} shapes, not one")
    return found[0]


# ---- a shape edited (new shapes; the given one unchanged) -------------------------------------------------------
def split(poly: gdstk.Polygon, gap: float, at: float | None = None) -> list[gdstk.Polygon]:
    """A rectangle cut across its long side into two pieces `gap` apart; the gap is centred on `at` (along the
    long side; default the middle), its start on the grid."""
    x0, y0, x1, y1 = rectangle(poly)
    along_x = x1 - x0 >= y1 - y0
    lo, hi = (x0, x1) if along_x else (y0, y1)
    centre = (lo + hi) / 2 if at is None else at
    g0 = R.snap(centre - gap / 2)
    g1 = R.snap(g0 + gap)
    if g0 <= lo + TOL or g1 >= hi - TOL:
        raise ValueError(f"split: a {gap} gap at {centre} does not fit inside {(x0, y0, x1, y1)}")
    layer = layer_of(poly)
    if along_x:
        return [rect(x0, y0, g0, y1, layer), rect(g1, y0, x1, y1, layer)]
    return [rect(x0, y0, x1, g0, layer), rect(x0, g1, x1, y1, layer)]


def cut(poly: gdstk.Polygon, area: Box) -> list[gdstk.Polygon]:
    """A shape less its part inside `area` (what is left may be several polygons, or none)."""
    left = gdstk.boolean(poly, rect(*area, layer_of(poly)), "not", precision=1e-4, layer=poly.layer,
                         datatype=poly.datatype)
    return [gdstk.Polygon([(R.snap(x), R.snap(y)) for x, y in q.points], layer=poly.layer, datatype=poly.datatype)
            for q in left]


def clipped(poly: gdstk.Polygon, area: Box) -> gdstk.Polygon | None:
    """The part of a rectangle inside `area` (None when nothing is left)."""
    x0, y0, x1, y1 = rectangle(poly)
    a = (max(x0, area[0]), max(y0, area[1]), min(x1, area[2]), min(y1, area[3]))
    if a[2] <= a[0] or a[3] <= a[1]:
        return None
    return rect(*a, layer_of(poly))


def resized(poly: gdstk.Polygon, **edges: float) -> gdstk.Polygon:
    """A rectangle with some of its edges moved: resized(p, x1=2.5) has its right edge at 2.5."""
    b = dict(zip(("x0", "y0", "x1", "y1"), rectangle(poly)))
    unknown = set(edges) - set(b)
    if unknown:
        raise ValueError(f"resized: no edge {sorted(unknown)}; edges are x0, y0, x1, y1")
    b.update(edges)
    return rect(b["x0"], b["y0"], b["x1"], b["y1"], layer_of(poly))


def shortened(poly: gdstk.Polygon, fraction: float) -> gdstk.Polygon:
    """A rectangle shortened along its long side to `fraction` of its length, its lower (left or bottom) end kept."""
    x0, y0, x1, y1 = rectangle(poly)
    if x1 - x0 >= y1 - y0:
        return resized(poly, x1=R.snap(x0 + fraction * (x1 - x0)))
    return resized(poly, y1=R.snap(y0 + fraction * (y1 - y0)))


def moved(poly: gdstk.Polygon, dx: float, dy: float = 0.0) -> gdstk.Polygon:
    return gdstk.Polygon([(R.snap(x + dx), R.snap(y + dy)) for x, y in poly.points], layer=poly.layer,
                         datatype=poly.datatype)


def stretched(poly: gdstk.Polygon, area: Box, dx: float, dy: float = 0.0) -> gdstk.Polygon | None:
    """A layout editor's stretch of one shape: its vertices inside `area` move by (dx, dy), so a shape wholly
    inside moves and one across the edge of `area` is lengthened or shortened. None when no vertex moves."""
    pts = [(x, y) for x, y in poly.points]
    new = [(R.snap(x + dx), R.snap(y + dy)) if contains_point(area, x, y) else (x, y) for x, y in pts]
    if new == pts:
        return None
    return gdstk.Polygon(new, layer=poly.layer, datatype=poly.datatype)


# ---- a list of shapes edited (a new list of copies) ---------------------------------------------------------------
def without(polygons: Iterable[gdstk.Polygon], layers: Iterable[Layer],
            within: Iterable[Box] | None = None) -> list[gdstk.Polygon]:
    """The shapes less those on `layers` (only those inside one of the boxes `within`, when given)."""
    layers = {tuple(layer) for layer in layers}
    areas = None if within is None else list(within)

    def dropped(p: gdstk.Polygon) -> bool:
        return layer_of(p) in layers and (areas is None or any(inside(box(p), a) for a in areas))

    return [p.copy() for p in polygons if not dropped(p)]


def replaced(polygons: Iterable[gdstk.Polygon], old: gdstk.Polygon, new: Iterable[gdstk.Polygon]) -> list:
    """The shapes with `old` (the very object) replaced by `new`."""
    polygons = list(polygons)
    if not any(p is old for p in polygons):
        raise ValueError("replaced: the shape to replace is not among the shapes")
    out = []
    for p in polygons:
        out.extend(list(new) if p is old else [p.copy()])
    return out


def copy(prim: Primitive) -> Primitive:
    """A primitive whose shapes can be edited without touching the drawn one (ports and SPICE kept)."""
    return Primitive(polygons=[p.copy() for p in prim.polygons], labels=[lab.copy() for lab in prim.labels],
                     ports=dict(prim.ports), spice=list(prim.spice))
