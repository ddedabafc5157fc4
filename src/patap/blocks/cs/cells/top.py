"""The cs DAC top cell (named sizing["cell"]): the array, the p+ tap guard ring and the pins.

Pins: one met2 pin at the left end of every bus and ONE vss pin on the ring's met1. No vdd pin: the array takes
nothing from the supply, and a pin that reaches no device is a floating metal island (m2.x on the kit's full deck).
"""
import gdstk

from patap.layout import rules as R
from patap.layout.geom import Primitive
from patap.layout.primitives.pin import pin
from patap.layout.primitives.tap_ring import tap_ring
from patap.layout.cell_cli import run
from .array import array, cell_name as array_cell_name
from .floorplan import Floorplan


def pins_of(fp: Floorplan, ring: Primitive) -> Primitive:
    out = Primitive()
    x0 = fp.bus_x[0]
    for name, y in fp.bus_y.items():
        out.add(pin(name, x0, y - R.BUS_WIDTH / 2, x0 + R.PIN_LENGTH, y + R.BUS_WIDTH / 2, "met2"))
    p = ring.ports["ring"]
    t = R.TAP_RING_WIDTH
    out.add(pin("vss", p.x - R.PIN_LENGTH / 2, p.y - t / 2, p.x + R.PIN_LENGTH / 2, p.y + t / 2, "met1"))
    return out


def top(sizing: dict) -> tuple[Primitive, Floorplan]:
    """Ring and pins of the top cell (the array is placed as a reference) and the floorplan."""
    _, _, fp = array(sizing)
    ring = tap_ring(*fp.ring)
    out = Primitive()
    out.polygons += ring.polygons
    out.add(pins_of(fp, ring))
    return out, fp


def expected_netlist(sizing: dict) -> str:
    """The subcircuit the drawn layout should extract to, from the primitives' own device lines."""
    shapes, _, fp = array(sizing)
    pins = ["vss"] + list(fp.bus_y)
    lines = [f".subckt {sizing['cell']} {' '.join(pins)}"] + shapes.spice + [f".ends {sizing['cell']}"]
    return "\n".join(lines) + "\n"


def draw(sizing: dict) -> gdstk.Cell:
    shapes, _ = top(sizing)
    cell = shapes.to_cell(sizing["cell"])
    cell.add(gdstk.Reference(array_cell_name(sizing), (0.0, 0.0)))
    return cell


def main(argv: list[str] | None = None) -> int:
    return run("Draw the cs DAC top cell: array, guard ring and pins.", draw, None, argv)


if __name__ == "__main__":
    raise SystemExit(main())
