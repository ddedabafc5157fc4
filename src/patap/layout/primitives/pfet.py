"""pfet_01v8 in an nwell with an n+ tap ring to its body net.

`nwell_ring` draws the pieces round any box (so a cell can put several pfet stacks in one well): an n+ tap ring
(nsdm, li only, so met1 columns cross it) WELL_RING_CLEARANCE outside the box, and the nwell NWELL_ENC_NTAP
outside the ring (the p+ diffusion inside is then enclosed by far more than NWELL_ENC_PDIFF). `pfet` is a
mos_stack("pfet", ...) in its own well and ring, with the stack's columns run on across the ring, and a body
column from a corner landing of the ring, all ending on one edge line WELL_RING_CLEARANCE beyond the nwell.
"""
from .. import layers as L
from .. import rules as R
from ..geom import Port, Primitive, rect
from .mos_stack import Device, mos_stack
from .tap_ring import corners, tap_ring


def nwell_ring(x0_um: float, y0_um: float, x1_um: float, y1_um: float, *,
               clearance_um: float = R.WELL_RING_CLEARANCE, landings: dict[str, tuple[float, float]] | None = None,
               metal: bool = False, name: str = "nring") -> Primitive:
    """An n+ tap ring `clearance_um` outside the box (x0, y0)-(x1, y1) and the nwell round it.

    Ports: the tap ring's (`ring`, `<name>_bottom/top/left/right`, and with metal=False its met1 landings: by
    default the corners `<name>_ll/lr/ul/ur`), `inner_ll` / `inner_ur` (the ring's inner box) and `ll` / `ur`
    (the nwell).
    """
    if clearance_um < R.WELL_RING_CLEARANCE - 1e-9:
        raise ValueError(f"nwell_ring: clearance {clearance_um} um is below WELL_RING_CLEARANCE "
                         f"{R.WELL_RING_CLEARANCE} um (tap to p+ diff, nsdm clear of psdm)")
    ix0, iy0 = R.snap(x0_um - clearance_um), R.snap(y0_um - clearance_um)
    ix1, iy1 = R.snap(x1_um + clearance_um), R.snap(y1_um + clearance_um)
    t = R.TAP_RING_WIDTH
    out = tap_ring(ix0, iy0, ix1, iy1, t, name, implant="n", metal=metal, landings=landings)
    e = t + R.NWELL_ENC_NTAP
    nx0, ny0, nx1, ny1 = R.snap(ix0 - e), R.snap(iy0 - e), R.snap(ix1 + e), R.snap(iy1 + e)
    out.polygons.append(rect(nx0, ny0, nx1, ny1, L.NWELL))
    out.ports["inner_ll"] = Port("inner_ll", ix0, iy0, L.TAP)
    out.ports["inner_ur"] = Port("inner_ur", ix1, iy1, L.TAP)
    out.ports["ll"] = Port("ll", nx0, ny0, L.NWELL)
    out.ports["ur"] = Port("ur", nx1, ny1, L.NWELL)
    return out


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
