"""GDS files and cells for tests that plant a fault in a COPY of a signed-off layout.

A fault is written as `edited_copy(src, dst, edit)`: the source file is read, `edit(lib)` changes the library in
memory and returns a one-line description, and the copy is written atomically (a temporary file beside `dst`,
then a rename). The source file is only read.

This module holds what needs a library or a cell: finding cells, changing a cell's own shapes, the hierarchy,
writing and comparing. What a shape is and how one is edited (boxes, layers, split, cut, resized, ...) lives in
shapes.py, the one module of shape-level helpers: a cell edit here is `replace(cell, old, shapes.<edit>(old))`.
A cell's own shapes on a layer are `shapes.on(cell.polygons, layer, ...)`; `flat` gives every polygon under a
cell, in that cell's coordinates.
"""
from __future__ import annotations

import hashlib
import os
import tempfile
from pathlib import Path
from typing import Callable, Iterable

import gdstk

from . import shapes as S


# ---- reading ------------------------------------------------------------------------------------------------
def read(path: Path | str) -> gdstk.Library:
    return gdstk.read_gds(str(path))


def cells(lib: gdstk.Library) -> dict[str, gdstk.Cell]:
    return {c.name: c for c in lib.cells}


def cell(lib: gdstk.Library, name: str) -> gdstk.Cell:
    """The cell called `name`; a missing one is an error naming the cells there are."""
    found = cells(lib)
    if name not in found:
        raise ValueError(f"no cell {name!r} in the GDS; it holds {', '.join(sorted(found))}")
    return found[name]


def children(c: gdstk.Cell) -> list[gdstk.Cell]:
    """The cells `c` references directly, once each, in reference order."""
    out = []
    for ref in c.references:
        if isinstance(ref.cell, gdstk.Cell) and all(ref.cell is not o for o in out):
            out.append(ref.cell)
    return out


def child_with(top: gdstk.Cell, layer: S.Layer) -> gdstk.Cell:
    """The one cell referenced by `top` that draws shapes of `layer` itself."""
    hits = [c for c in children(top) if S.on(c.polygons, layer)]
    if len(hits) != 1:
        raise ValueError(f"{top.name}: {len(hits)} subcells draw {layer}, not one: {[c.name for c in hits]}")
    return hits[0]


def placed_at_origin(top: gdstk.Cell, child: gdstk.Cell) -> None:
    """Refuse an edit that assumes `child` and `top` share coordinates when they do not."""
    refs = [r for r in top.references if r.cell is child]
    if len(refs) != 1:
        raise ValueError(f"{child.name} is placed {len(refs)} times in {top.name}, not once")
    r = refs[0]
    if (abs(r.origin[0]) > S.TOL or abs(r.origin[1]) > S.TOL or r.rotation or r.x_reflection
            or r.magnification != 1 or r.repetition.size > 1):
        raise ValueError(f"{child.name} is not placed at the origin of {top.name} untransformed")


def flat(c: gdstk.Cell, layer: S.Layer) -> list[gdstk.Polygon]:
    """Every polygon on `layer` under `c` (its subcells' too), in `c`'s coordinates."""
    return c.get_polygons(depth=None, layer=layer[0], datatype=layer[1])


# ---- edits of one cell's own shapes ---------------------------------------------------------------------------
def remove(c: gdstk.Cell, polys: Iterable[gdstk.Polygon]) -> int:
    polys = list(polys)
    if polys:
        c.remove(*polys)
    return len(polys)


def replace(c: gdstk.Cell, old: gdstk.Polygon, new: Iterable[gdstk.Polygon]) -> list[gdstk.Polygon]:
    """`old` (a shape of `c`) taken out and `new` put in; returns the new shapes."""
    new = list(new)
    c.remove(old)
    if new:
        c.add(*new)
    return new


def stretch(c: gdstk.Cell, area: S.Box, dx: float, dy: float = 0.0,
            layers: Iterable[S.Layer] | None = None) -> int:
    """shapes.stretched over every shape of `c` (only those on `layers`, when given): the shapes inside `area`
    move by (dx, dy), those across its edge lengthen or shorten. Returns how many shapes changed."""
    keep = None if layers is None else {tuple(layer) for layer in layers}
    changed = 0
    for p in list(c.polygons):
        if keep is not None and S.layer_of(p) not in keep:
            continue
        new = S.stretched(p, area, dx, dy)
        if new is not None:
            replace(c, p, [new])
            changed += 1
    return changed


# ---- hierarchy ------------------------------------------------------------------------------------------------
def copy_cell(lib: gdstk.Library, c: gdstk.Cell, new_name: str) -> gdstk.Cell:
    """A deep copy of `c` under a new name, added to the library (the original stays as it was)."""
    if new_name in cells(lib):
        raise ValueError(f"copy_cell: the GDS already holds a cell {new_name!r}")
    new = c.copy(new_name, deep_copy=True)
    lib.add(new)
    return new


def repoint(parent: gdstk.Cell, old: gdstk.Cell, new: gdstk.Cell,
            pick: Callable[[gdstk.Reference], bool] = lambda ref: True) -> list[gdstk.Reference]:
    """Every reference of `parent` to `old` that `pick` chooses is made a reference to `new` (placement kept)."""
    done = []
    for ref in parent.references:
        if ref.cell is old and pick(ref):
            ref.cell = new
            done.append(ref)
    return done


# ---- writing --------------------------------------------------------------------------------------------------
def write(lib: gdstk.Library, dst: Path | str) -> Path:
    """Write the library to `dst` atomically: a temporary file in the same folder, then a rename (gdstk writes
    binary to a path, so patap.io's text writer does not serve)."""
    dst = Path(dst)
    dst.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=dst.parent, prefix=f".{dst.name}.", suffix=".tmp")
    os.close(fd)
    try:
        lib.write_gds(tmp)
        os.replace(tmp, dst)
    except BaseException:
        Path(tmp).unlink(missing_ok=True)
        raise
    return dst


def sha256(path: Path | str) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def edited_copy(src: Path | str, dst: Path | str, edit: Callable[[gdstk.Library], str]) -> str:
    """Read `src`, apply `edit(lib)` (returns a one-line description), write the result to `dst` atomically.
    `src` is only read: writing over it is refused, and it is checked unchanged afterwards."""
    src, dst = Path(src), Path(dst)
    if dst.exists() and dst.resolve() == src.resolve():
        raise ValueError(f"a fault is written to a copy, never over its source {src}")
    before = sha256(src)
    lib = read(src)
    what = edit(lib)
    write(lib, dst)
    if sha256(src) != before:
        raise RuntimeError(f"the source {src} changed while its copy was edited")
    return what


def edited_cell_copy(src: Path | str, dst: Path | str, cell_name: str,
                     edit: Callable[[list[gdstk.Polygon]], list[gdstk.Polygon]]) -> Path:
    """edited_copy for a polygon-list edit (shapes.without, shapes.replaced, ...): the cell `cell_name`'s own
    polygons are replaced by edit(its polygons); its references and labels stay as drawn. Returns `dst`."""
    def apply(lib: gdstk.Library) -> str:
        c = cell(lib, cell_name)
        old = list(c.polygons)
        new = edit(old)
        remove(c, old)
        c.add(*new)
        return f"{cell_name}: {len(old)} polygons -> {len(new)}"
    edited_copy(src, dst, apply)
    return Path(dst)


# ---- comparing (for tests) -------------------------------------------------------------------------------------
def layers_under(c: gdstk.Cell) -> set[S.Layer]:
    return {S.layer_of(p) for p in c.get_polygons(depth=None)}


def xor(a: gdstk.Cell, b: gdstk.Cell, layer: S.Layer) -> list[gdstk.Polygon]:
    """Where the flattened `layer` of two cells differs (an empty list when they draw the same area)."""
    return gdstk.boolean(flat(a, layer), flat(b, layer), "xor", precision=1e-4, layer=layer[0],
                         datatype=layer[1])


def differences(a: gdstk.Cell, b: gdstk.Cell) -> dict[S.Layer, list[gdstk.Polygon]]:
    """Every layer on which two cells' flattened drawings differ, with the polygons of the difference."""
    out = {}
    for layer in sorted(layers_under(a) | layers_under(b)):
        diff = [p for p in xor(a, b, layer) if p.area() > 1e-8]
        if diff:
            out[layer] = diff
    return out
