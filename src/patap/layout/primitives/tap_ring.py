"""Tap guard ring: tap in its implant, licons under an li ring and, by default, mcons under a met1 ring.

By default it is the p+ ring (psdm) of the substrate (vss) with met1 all round. `implant="n"` draws an n+ tap ring
(nsdm) for the caller to put inside an nwell (`nwell_ring` draws both round a box: the n-well of pfet.py and of a
cell's group of pfets); `metal=False` leaves met1 off the ring (tap, licon and
li only) so that met1 columns can cross it, and puts mcon + met1 landings only where the caller connects it.
"""
from .. import layers as L
from .. import rules as R
from ..geom import Port, Primitive, centred, cut_row, rect
from .via_stack import mcon

TAP_DOPINGS = {"p": (L.PSDM, R.PSDM_ENC_TAP), "n": (L.NSDM, R.NSDM_ENC_TAP)}


def _sides(x0: float, y0: float, x1: float, y1: float, t: float) -> list[tuple[float, float, float, float]]:
    """Four rectangles of a ring of width t outside the inner box: bottom and top run over the corners."""
    return [(x0 - t, y0 - t, x1 + t, y0), (x0 - t, y1, x1 + t, y1 + t),
            (x0 - t, y0, x0, y1), (x1, y0, x1 + t, y1)]


def corners(x0_um: float, y0_um: float, x1_um: float, y1_um: float, width_um: float = R.TAP_RING_WIDTH,
            name: str = "ring") -> dict[str, tuple[float, float]]:
    """Centres of the ring's four corner squares, keyed `<name>_ll`, `_lr`, `_ul`, `_ur`."""
    h = width_um / 2
    return {f"{name}_ll": (x0_um - h, y0_um - h), f"{name}_lr": (x1_um + h, y0_um - h),
            f"{name}_ul": (x0_um - h, y1_um + h), f"{name}_ur": (x1_um + h, y1_um + h)}


def tap_ring(x0_um: float, y0_um: float, x1_um: float, y1_um: float, width_um: float = R.TAP_RING_WIDTH,
             name: str = "ring", *, implant: str = "p", metal: bool = True,
             landings: dict[str, tuple[float, float]] | None = None) -> Primitive:
    """A closed ring round the inner box (x0, y0)-(x1, y1).

    Ports: `ring` (centre of the bottom side, a place for the body pin) and `<name>_bottom/top/left/right`
    (centres of the sides, with the x extent of bottom and top), on met1, or on li when `metal` is False.
    With `metal=False` the ring also gets an mcon with its met1 landing (via_stack.mcon) at each point of
    `landings` ({port name: (x, y)}, each on the ring; default: the four corners, see `corners`), exported as
    met1 ports of those names.
    """
    if width_um < R.LICON + 2 * R.LICON_DIFF_ENC:
        raise ValueError(f"tap ring {width_um} um wide cannot hold a {R.LICON} um licon; use >= "
                         f"{R.LICON + 2 * R.LICON_DIFF_ENC}")
    if implant not in TAP_DOPINGS:
        raise ValueError(f"tap ring implant {implant!r}: use 'p' (psdm, substrate) or 'n' (nsdm, in an nwell)")
    if metal and landings is not None:
        raise ValueError("tap ring: landings are for metal=False (a met1 ring connects anywhere)")
    t = width_um
    sides = _sides(x0_um, y0_um, x1_um, y1_um, t)
    out = Primitive()
    for a, b, c, d in sides:
        out.polygons.append(rect(a, b, c, d, L.TAP))
        out.polygons.append(rect(a, b, c, d, L.LI))
        if metal:
            out.polygons.append(rect(a, b, c, d, L.MET1))
    layer, e = TAP_DOPINGS[implant]
    # the implant: the tap ring grown by its enclosure outwards and inwards
    for a, b, c, d in _sides(x0_um + e, y0_um + e, x1_um - e, y1_um - e, t + 2 * e):
        out.polygons.append(rect(a, b, c, d, layer))

    # cuts along the centre line; horizontal sides take the corners, vertical sides keep a cut space from them
    yb, yt = y0_um - t / 2, y1_um + t / 2
    xl, xr = x0_um - t / 2, x1_um + t / 2
    cuts = [(R.LICON, R.LICON_SPACE, R.TAP_LICON_ENC_END, L.LICON)]
    if metal:
        cuts.append((R.MCON, R.MCON_SPACE, R.MET1_MCON_ENC_END, L.MCON))
    for cut, space, end_enc, cut_layer in cuts:
        for y in (yb, yt):
            for x in cut_row(x0_um - t, x1_um + t, cut, space, end_enc):
                out.polygons.append(centred(x, y, cut, cut, cut_layer))
        for x in (xl, xr):
            for y in cut_row(y0_um, y1_um, cut, space, space):
                out.polygons.append(centred(x, y, cut, cut, cut_layer))
    side_layer = L.MET1 if metal else L.LI
    out.ports["ring"] = Port("ring", (x0_um + x1_um) / 2, yb, side_layer, (x0_um - t, x1_um + t))
    out.ports[f"{name}_bottom"] = out.ports["ring"]
    out.ports[f"{name}_top"] = Port(f"{name}_top", (x0_um + x1_um) / 2, yt, side_layer, (x0_um - t, x1_um + t))
    out.ports[f"{name}_left"] = Port(f"{name}_left", xl, (y0_um + y1_um) / 2, side_layer)
    out.ports[f"{name}_right"] = Port(f"{name}_right", xr, (y0_um + y1_um) / 2, side_layer)
    if not metal:
        points = corners(x0_um, y0_um, x1_um, y1_um, t, name) if landings is None else landings
        h = R.MCON / 2
        for port, (x, y) in points.items():
            if not any(a - 1e-9 <= x - h and x + h <= c + 1e-9 and b - 1e-9 <= y - h and y + h <= d + 1e-9
                       for a, b, c, d in sides):
                raise ValueError(f"tap ring landing {port!r} at ({x}, {y}) is not on the ring (its mcon must lie "
                                 f"on the li ring)")
            out.add(mcon(x, y, name=port))
    return out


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
