"""Shapes, ports and the Primitive every generator returns: polygons, named ports and the SPICE it extracts to."""
from __future__ import annotations

from dataclasses import dataclass, field

import gdstk

from .rules import GRID, snap


@dataclass(frozen=True)
class Port:
    """A connection point: centre (x, y) on `layer`; a strap port also gives its extent along x."""
    name: str
    x: float
    y: float
    layer: tuple[int, int]
    x_span: tuple[float, float] | None = None

    def moved(self, dx: float, dy: float, name: str | None = None) -> "Port":
        span = None if self.x_span is None else (snap(self.x_span[0] + dx), snap(self.x_span[1] + dx))
        return Port(name or self.name, snap(self.x + dx), snap(self.y + dy), self.layer, span)


@dataclass
class Primitive:
    """What a primitive or a cell generator draws: polygons, labels, named ports and its SPICE device lines."""
    polygons: list[gdstk.Polygon] = field(default_factory=list)
    labels: list[gdstk.Label] = field(default_factory=list)
    ports: dict[str, Port] = field(default_factory=dict)
    spice: list[str] = field(default_factory=list)

    def add(self, other: "Primitive", prefix: str = "") -> "Primitive":
        """Merge another primitive in; its ports are kept under `prefix` + name."""
        self.polygons.extend(other.polygons)
        self.labels.extend(other.labels)
        for name, port in other.ports.items():
            self.ports[prefix + name] = Port(prefix + name, port.x, port.y, port.layer, port.x_span)
        self.spice.extend(other.spice)
        return self

    def on(self, layer: tuple[int, int]) -> list[gdstk.Polygon]:
        return [p for p in self.polygons if (p.layer, p.datatype) == tuple(layer)]

    def to_cell(self, name: str) -> gdstk.Cell:
        cell = gdstk.Cell(name)
        cell.add(*self.polygons)
        cell.add(*self.labels)
        return cell


def rect(x0: float, y0: float, x1: float, y1: float, layer: tuple[int, int]) -> gdstk.Polygon:
    """An axis-aligned rectangle, corners snapped to the grid; refuses an empty or inverted one."""
    x0, y0, x1, y1 = snap(x0), snap(y0), snap(x1), snap(y1)
    if not (x1 > x0 and y1 > y0):
        raise ValueError(f"empty rectangle ({x0}, {y0})-({x1}, {y1}) on {layer}")
    return gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1])


def centred(x: float, y: float, w: float, h: float, layer: tuple[int, int]) -> gdstk.Polygon:
    return rect(x - w / 2, y - h / 2, x + w / 2, y + h / 2, layer)


def bbox(polygons: list[gdstk.Polygon]) -> tuple[float, float, float, float]:
    xs0, ys0, xs1, ys1 = [], [], [], []
    for p in polygons:
        (a, b), (c, d) = p.bounding_box()
        xs0.append(a); ys0.append(b); xs1.append(c); ys1.append(d)
    return min(xs0), min(ys0), max(xs1), max(ys1)


def fmt_um(value: float) -> str:
    """A size as SPICE and Magic write it: 2.14, 0.75, 1.07 (no trailing zeros)."""
    text = f"{snap(value):.3f}".rstrip("0").rstrip(".")
    return text if text else "0"


def cut_row(x0: float, x1: float, cut: float, space: float, enclosure: float) -> list[float]:
    """Centres of as many cuts as fit in [x0, x1] with `enclosure` at both ends, centred as a group."""
    length = x1 - x0 - 2 * enclosure - GRID        # one grid step of slack for snapping the group
    n = int((length + space) // (cut + space) + 1e-9)
    if n < 1:
        raise ValueError(f"no {cut} um cut fits in {x1 - x0:.3f} um with {enclosure} um enclosure")
    group = n * cut + (n - 1) * space
    # the first centre snapped once, then whole pitches: rounding each centre alone can shorten one space
    first = snap(x0 + (x1 - x0 - group) / 2 + cut / 2)
    if first - cut / 2 < x0 + enclosure - 1e-9:
        first = snap(first + GRID)
    pitch = snap(cut + space)
    return [snap(first + i * pitch) for i in range(n)]
