"""pfet_01v8 in an nwell with an n+ tap ring to its body net: a mos_stack("pfet", ...) in its own well and ring
(tap_ring.nwell_ring, which a cell also uses to put several pfet stacks in one well), with the stack's columns
run on across the ring, and a body column from a corner landing of the ring, all ending on one edge line
WELL_RING_CLEARANCE beyond the nwell.
"""
from .. import layers as L
from .. import rules as R
from ..geom import Port, Primitive, rect
from .mos_stack import Device, mos_stack
from .tap_ring import corners, nwell_ring


def pfet(w_um: float, l_um: float, stripes: list[str], fingers: list[str], devices: dict[str, Device], *,
         x_um: float = 0.0, y_um: float = 0.0, toward: str = "up",
         column_x: dict[str, float] | None = None) -> Primitive:
    """A pfet_01v8 stack (see mos_stack) with its diffusion's lower-left corner at (x, y), in its own nwell and
    n+ tap ring. Every device's body must be one net (the ring's).

    Ports: `sd:<net>`, `g:<net>` (as mos_stack's) and `body` (Port name = the body net: a met1 column from the
    ring's corner landing on the `toward` side, left), all on one edge line WELL_RING_CLEARANCE beyond the
    nwell; `ll` / `ur`: the nwell.
    """
    bodies = sorted({dev.b for dev in devices.values()})
    if len(bodies) != 1:
        raise ValueError(f"pfet: the devices of one well share one body net, got {bodies}")
    body = bodies[0]
    stack = mos_stack("pfet", w_um, l_um, stripes, fingers, devices, x_um=x_um, y_um=y_um, toward=toward,
                      column_x=column_x)
    up = toward == "up"
    ll, ur = stack.ports["ll"], stack.ports["ur"]
    c = R.WELL_RING_CLEARANCE
    t = R.TAP_RING_WIDTH
    ix0, iy0, ix1, iy1 = R.snap(ll.x - c), R.snap(ll.y - c), R.snap(ur.x + c), R.snap(ur.y + c)
    corner = corners(ix0, iy0, ix1, iy1, t, "nring")["nring_ul" if up else "nring_ll"]
    well = nwell_ring(ll.x, ll.y, ur.x, ur.y, landings={"body": corner})
    out = Primitive()
    out.add(stack)
    out.add(well, "well.")
    old_edge = stack.ports[next(k for k in stack.ports if k.startswith("sd:"))].y
    edge = R.snap(well.ports["ur"].y + c) if up else R.snap(well.ports["ll"].y - c)
    half = R.TRACK_WIDTH / 2
    ports = {}
    for key, port in stack.ports.items():
        if key.startswith(("sd:", "g:")):
            a, b = (old_edge, edge) if up else (edge, old_edge)
            out.polygons.append(rect(port.x - half, a, port.x + half, b, L.MET1))
            ports[key] = Port(port.name, port.x, edge, L.MET1)
    bx, by = corner
    land = R.MCON / 2 + R.MET1_MCON_ENC_END
    a, b = (by - land, edge) if up else (edge, by + land)
    out.polygons.append(rect(bx - half, a, bx + half, b, L.MET1))
    ports["body"] = Port(body, bx, edge, L.MET1)
    ports["ll"] = Port("ll", well.ports["ll"].x, well.ports["ll"].y, L.NWELL)
    ports["ur"] = Port("ur", well.ports["ur"].x, well.ports["ur"].y, L.NWELL)
    out.ports = ports
    return out
