"""The row of slots (a dummy at each end) with its routing: met1 tracks from every slot port to its met2 bus
(iref below the row; iout, ioutn, d<i>, db<i> above) or on to the tap ring (vss).
"""
import gdstk

from patap.layout import layers as L
from patap.layout import rules as R
from patap.layout.geom import Primitive, bbox, rect
from patap.layout.primitives.via_stack import via
from patap.layout.cell_cli import run
from .floorplan import Floorplan, floorplan
from .unit import VARIANTS, cell_name as unit_cell_name, unit

# spacing each layer of one slot needs to the same layer of the next slot
SLOT_SPACING = {L.DIFF: R.DIFF_SPACE, L.POLY: R.POLY_SPACE, L.LICON: R.LICON_SPACE, L.LI: R.LI_SPACE,
                L.MCON: R.MCON_SPACE, L.MET1: R.MET1_SPACE, L.NPC: R.NPC_SPACE, L.NSDM: R.NSDM_SPACE}


def cell_name(sizing: dict) -> str:
    return f"{sizing['cell']}_array"


def slot_pitch(devices: dict) -> tuple[float, tuple[float, float, float, float]]:
    """The smallest pitch at which any two slots keep every same-layer spacing, and the slots' common extent."""
    shapes = [p for v in VARIANTS for p in unit(devices, v).polygons]
    pitch = 0.0
    for layer, space in SLOT_SPACING.items():
        on = [p for p in shapes if (p.layer, p.datatype) == layer]
        if on:
            x0, _, x1, _ = bbox(on)
            pitch = max(pitch, x1 - x0 + space)
    return R.snap(pitch + R.GRID / 2), bbox(shapes)


def plan(sizing: dict) -> Floorplan:
    pitch, extent = slot_pitch(sizing["devices"])
    return floorplan(sizing, pitch, extent)


def bus_of(role: str, bit: int | None) -> str:
    return f"{role}{bit}" if role in ("d", "db") else role


def array(sizing: dict) -> tuple[Primitive, list[tuple[str, float]], Floorplan]:
    """Routing shapes of the row, the slot cells to place (name, x) and the floorplan."""
    fp = plan(sizing)
    t = R.TAP_RING_WIDTH
    ring_y = {"down": fp.ring[1] - t / 2, "up": fp.ring[3] + t / 2}
    via_half = R.VIA / 2 + R.MET1_VIA_ENC_END
    hw = R.TRACK_WIDTH / 2
    out = Primitive()
    places = []
    for i, slot in enumerate(fp.slots):
        x0 = i * fp.pitch
        places.append((unit_cell_name(sizing, slot["kind"]), x0))
        u = unit(sizing["devices"], slot["kind"], slot["name"], slot["bit"])
        out.spice.extend(u.spice)
        for key, port in u.ports.items():
            if not (key.startswith("up.") or key.startswith("down.")):
                continue
            direction, role, _ = key.split(".")
            x = x0 + port.x
            if role == "vss":
                end = ring_y[direction]
            else:
                bus_y = fp.bus_y[bus_of(role, slot["bit"])]
                end = bus_y - via_half if direction == "down" else bus_y + via_half
                out.add(via(x, bus_y))
            y_a, y_b = sorted((port.y, end))
            out.polygons.append(rect(x - hw, y_a, x + hw, y_b, L.MET1))
    for name, y in fp.bus_y.items():
        out.polygons.append(rect(fp.bus_x[0], y - R.BUS_WIDTH / 2, fp.bus_x[1], y + R.BUS_WIDTH / 2, L.MET2))
    return out, places, fp


def draw(sizing: dict) -> gdstk.Cell:
    shapes, places, _ = array(sizing)
    cell = shapes.to_cell(cell_name(sizing))
    for name, x in places:
        cell.add(gdstk.Reference(name, (x, 0.0)))
    return cell


def main(argv: list[str] | None = None) -> int:
    return run("Draw the cs DAC row of slots with its routing.", draw, None, argv)


if __name__ == "__main__":
    raise SystemExit(main())
