"""p+ tap guard ring: tap in psdm, licons under an li ring, mcons under a met1 ring; the ring is the body (vss)."""
from .. import layers as L
from .. import rules as R
from ..geom import Port, Primitive, centred, cut_row, rect


def _sides(x0: float, y0: float, x1: float, y1: float, t: float) -> list[tuple[float, float, float, float]]:
    """Four rectangles of a ring of width t outside the inner box: bottom and top run over the corners."""
    return [(x0 - t, y0 - t, x1 + t, y0), (x0 - t, y1, x1 + t, y1 + t),
            (x0 - t, y0, x0, y1), (x1, y0, x1 + t, y1)]


def tap_ring(x0_um: float, y0_um: float, x1_um: float, y1_um: float, width_um: float = R.TAP_RING_WIDTH,
             name: str = "ring") -> Primitive:
    """A closed ring round the inner box (x0, y0)-(x1, y1).

    Ports: `ring` (centre of the met1 bottom side, a place for the body pin) and `<name>_bottom/top/left/right`
    (centres of the sides on met1, with the x extent of bottom and top).
    """
    if width_um < R.LICON + 2 * R.LICON_DIFF_ENC:
        raise ValueError(f"tap ring {width_um} um wide cannot hold a {R.LICON} um licon; use >= "
                         f"{R.LICON + 2 * R.LICON_DIFF_ENC}")
    t = width_um
    out = Primitive()
    for a, b, c, d in _sides(x0_um, y0_um, x1_um, y1_um, t):
        out.polygons.append(rect(a, b, c, d, L.TAP))
        out.polygons.append(rect(a, b, c, d, L.LI))
        out.polygons.append(rect(a, b, c, d, L.MET1))
    e = R.PSDM_ENC_TAP
    # psdm: the tap ring grown by PSDM_ENC_TAP outwards and inwards
    for a, b, c, d in _sides(x0_um + e, y0_um + e, x1_um - e, y1_um - e, t + 2 * e):
        out.polygons.append(rect(a, b, c, d, L.PSDM))

    # cuts along the centre line; horizontal sides take the corners, vertical sides keep a cut space from them
    yb, yt = y0_um - t / 2, y1_um + t / 2
    xl, xr = x0_um - t / 2, x1_um + t / 2
    for cut, space, end_enc, layer in ((R.LICON, R.LICON_SPACE, R.TAP_LICON_ENC_END, L.LICON),
                                       (R.MCON, R.MCON_SPACE, R.MET1_MCON_ENC_END, L.MCON)):
        for y in (yb, yt):
            for x in cut_row(x0_um - t, x1_um + t, cut, space, end_enc):
                out.polygons.append(centred(x, y, cut, cut, layer))
        for x in (xl, xr):
            for y in cut_row(y0_um, y1_um, cut, space, space):
                out.polygons.append(centred(x, y, cut, cut, layer))
    out.ports["ring"] = Port("ring", (x0_um + x1_um) / 2, yb, L.MET1, (x0_um - t, x1_um + t))
    out.ports[f"{name}_bottom"] = out.ports["ring"]
    out.ports[f"{name}_top"] = Port(f"{name}_top", (x0_um + x1_um) / 2, yt, L.MET1, (x0_um - t, x1_um + t))
    out.ports[f"{name}_left"] = Port(f"{name}_left", xl, (y0_um + y1_um) / 2, L.MET1)
    out.ports[f"{name}_right"] = Port(f"{name}_right", xr, (y0_um + y1_um) / 2, L.MET1)
    return out
