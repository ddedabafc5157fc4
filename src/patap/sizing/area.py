"""Hand area of a block: its devices, the wiring between them and the p+ guard ring round them.

Every rival's hand area uses this one frame, so that the milestone compares like with like; the device areas
are each block's own (its sizing.py), and the constants are to be calibrated on the drawn blocks as they come
(the cs row's own model already is, blocks/cs/sizing.py).
"""
import math

WIRING_FRACTION = 0.25          # met1/met2 routing and the gaps between device groups, of the routed devices' area
RING_FRAME_RESISTORS_UM = 1.34  # 0.34 of tap 1.0 outside the rpm of a resistor row (FLOW-NOTES' drawn value)
RING_FRAME_TRANSISTORS_UM = 0.94  # 0.34 of tap 0.6 from the transistors (FLOW-NOTES' drawn value)


def framed_area_um2(devices_um2: float, routed_um2: float | None = None,
                    ring_frame_um: float = RING_FRAME_RESISTORS_UM) -> dict:
    """{"wiring", "ring", "total"} for devices of area devices_um2 placed in a square: wiring is a fraction of the
    devices that this block routes (routed_um2, default all of them: a subcell that states its own wiring is left
    out), and the ring runs round the square's outside."""
    routed = devices_um2 if routed_um2 is None else routed_um2
    wiring = WIRING_FRACTION * routed
    placed = devices_um2 + wiring
    side = math.sqrt(placed)
    ring = (side + 2.0 * ring_frame_um) ** 2 - placed
    return {"wiring": wiring, "ring": ring, "total": placed + ring}
