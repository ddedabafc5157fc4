"""The row of slots (a dummy at each end) with its routing: met1 tracks from every slot port to its met2 bus
(iref below the row; iout, ioutn, d<i>, db<i> above) or on to the tap ring (vss).

The planted faults "spacing", "short", "open" and "missize" are edits of this cell (missize by placing the
`half` slot for every unit of the MSB).
"""
import gdstk

from patap.layout import layers as L
from patap.layout import rules as R
from patap.layout.geom import Primitive, bbox, rect
from patap.layout.primitives.via_stack import via
from patap.layout.cell_cli import run
from .floorplan import Floorplan, floorplan, unit_names
from .unit import VARIANTS, cell_name as unit_cell_name, unit

# spacing each layer of one slot needs to the same layer of the next slot
SLOT_SPACING = {L.DIFF: R.DIFF_SPACE, L.POLY: R.POLY_SPACE, L.LICON: R.LICON_SPACE, L.LI: R.LI_SPACE,
                L.MCON: R.MCON_SPACE, L.MET1: R.MET1_SPACE, L.NPC: R.NPC_SPACE, L.NSDM: R.NSDM_SPACE}


def cell_name(sizing: dict) -> str:
    return f"{sizing['cell']}_array"


def slot_pitch(devices: dict) -> tuple[float, tuple[float, float, float, float]]:
    """The smallest pitch at which any two slots keep every same-layer spacing, and the slots' common extent."""
    # the half slot (a fault) is a narrower copy of the active one: leaving it out keeps the pitch of a faulty
    # layout identical to the clean one
    shapes = [p for v in VARIANTS if v != "half" for p in unit(devices, v).polygons]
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


def slot_variants(sizing: dict, plant: str | None) -> list[str]:
    """Variant of each slot; "missize" draws the MSB (every unit of it) with its cs devices at half width.

    The brief's fault is "the MSB unit drawn at half width", caught by DNL: halving the whole MSB moves the
    major-carry step by far more than 0.5 LSB, where one of its 2^(N-1) units alone would not (at 2 bits
    one half unit gives -0.33 LSB against the end-point LSB)."""
    slots = unit_names(sizing)
    variants = [s["kind"] for s in slots]
    if plant == "missize":
        msb = sizing["bits"] - 1
        for i, s in enumerate(slots):
            if s["bit"] == msb:
                variants[i] = "half"
    return variants


def bus_of(role: str, bit: int | None) -> str:
    return f"{role}{bit}" if role in ("d", "db") else role


def array(sizing: dict, plant: str | None = None) -> tuple[Primitive, list[tuple[str, float]], Floorplan]:
    """Routing shapes of the row, the slot cells to place (name, x) and the floorplan."""
    fp = plan(sizing)
    variants = slot_variants(sizing, plant)
    t = R.TAP_RING_WIDTH
    ring_y = {"down": fp.ring[1] - t / 2, "up": fp.ring[3] + t / 2}
    via_half = R.VIA / 2 + R.MET1_VIA_ENC_END
    hw = R.TRACK_WIDTH / 2
    out = Primitive()
    places = []
    fault_done = False
    msb = sizing["bits"] - 1
    for i, (slot, variant) in enumerate(zip(fp.slots, variants)):
        x0 = i * fp.pitch
        places.append((unit_cell_name(sizing, variant), x0))
        u = unit(sizing["devices"], variant, slot["name"], slot["bit"])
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
            if plant == "open" and not fault_done and role == "d" and slot["bit"] == msb:
                # cut the gate track of the first MSB unit's swp: its gate net is left floating
                mid = (y_a + y_b) / 2
                out.polygons.append(rect(x - hw, y_a, x + hw, mid - R.FAULT_OPEN_GAP / 2, L.MET1))
                out.polygons.append(rect(x - hw, mid + R.FAULT_OPEN_GAP / 2, x + hw, y_b, L.MET1))
                fault_done = True
                continue
            out.polygons.append(rect(x - hw, y_a, x + hw, y_b, L.MET1))
        if plant in ("short", "spacing") and not fault_done and slot["bit"] == msb:
            f = fp.frame
            y0 = f.y["b_top"]                       # above strip B, below the first bus
            if plant == "short":
                # iout track (R0) joined to ioutn track (R2) by a met1 bar
                out.polygons.append(rect(x0 + f.col["R0"], y0, x0 + f.col["R2"], y0 + R.TRACK_WIDTH, L.MET1))
            else:
                # a floating met1 square FAULT_SPACE from the iout track (m1.2 asks MET1_SPACE)
                xa = x0 + f.col["R0"] + hw + R.FAULT_SPACE
                out.polygons.append(rect(xa, y0, xa + R.TRACK_WIDTH, y0 + R.FAULT_SHAPE, L.MET1))
            fault_done = True
    for name, y in fp.bus_y.items():
        out.polygons.append(rect(fp.bus_x[0], y - R.BUS_WIDTH / 2, fp.bus_x[1], y + R.BUS_WIDTH / 2, L.MET2))
    return out, places, fp


def draw(sizing: dict, plant: str | None = None) -> gdstk.Cell:
    shapes, places, _ = array(sizing, plant)
    cell = shapes.to_cell(cell_name(sizing))
    for name, x in places:
        cell.add(gdstk.Reference(name, (x, 0.0)))
    return cell


def main(argv: list[str] | None = None) -> int:
    return run("Draw the cs DAC row of slots with its routing.", draw, None, argv)


if __name__ == "__main__":
    raise SystemExit(main())
