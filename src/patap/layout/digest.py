"""The drawn geometry of a cell as one hash: what a layout IS, apart from the GDS file's own timestamps (gdstk
writes the time of writing into every library and cell header, so two draws of the same layout differ in bytes)."""
import hashlib
from pathlib import Path

import gdstk

from ..io import quiet_c_stderr

NM_PER_UM = 1000


def geometry_sha256(gds: Path, cell: str) -> str:
    """Every polygon of `cell` flattened (layer, datatype, its points in whole nanometres, from its lowest-left
    point on) and every label (text, layer, texttype, origin), sorted, hashed."""
    with quiet_c_stderr():
        lib = gdstk.read_gds(str(gds))
    cells = {c.name: c for c in lib.cells}
    if cell not in cells:
        raise ValueError(f"{gds}: no cell {cell!r}")
    flat = cells[cell].copy(f"{cell}__flat").flatten()
    shapes = []
    polygons = list(flat.polygons) + [poly for path in flat.paths for poly in path.to_polygons()]
    for poly in polygons:
        points = [(round(x * NM_PER_UM), round(y * NM_PER_UM)) for x, y in poly.points]
        start = points.index(min(points))
        shapes.append(("polygon", poly.layer, poly.datatype, tuple(points[start:] + points[:start])))
    for label in flat.labels:
        shapes.append(("label", label.layer, label.texttype, label.text,
                       (round(label.origin[0] * NM_PER_UM), round(label.origin[1] * NM_PER_UM))))
    h = hashlib.sha256()
    for shape in sorted(shapes, key=repr):
        h.update(repr(shape).encode())
    return h.hexdigest()
