"""licon contacts: a row of diffusion contacts under an li strap, and a poly gate contact."""
from .. import layers as L
from .. import rules as R
from ..geom import Port, Primitive, centred, cut_row, rect


def diff_contact_li_span(x0_um: float, x1_um: float) -> tuple[float, float]:
    """x extent of the li strap that diff_contact_row draws over a stripe [x0, x1]."""
    xs = cut_row(x0_um, x1_um, R.LICON, R.LICON_SPACE, R.LICON_DIFF_ENC)
    return xs[0] - R.LICON / 2 - R.LI_LICON_ENC_END, xs[-1] + R.LICON / 2 + R.LI_LICON_ENC_END


def diff_contact_row(x0_um: float, x1_um: float, y_um: float, name: str) -> Primitive:
    """licons across a diffusion stripe [x0, x1] centred on y, under one li strap.

    Diffusion encloses the end cuts by more than licon.5a; li runs li.5 beyond the end cuts and exactly covers
    the cuts across (li.5 asks 0.08 in one direction only).
    """
    out = Primitive()
    xs = cut_row(x0_um, x1_um, R.LICON, R.LICON_SPACE, R.LICON_DIFF_ENC)
    for x in xs:
        out.polygons.append(centred(x, y_um, R.LICON, R.LICON, L.LICON))
    li_x0 = xs[0] - R.LICON / 2 - R.LI_LICON_ENC_END
    li_x1 = xs[-1] + R.LICON / 2 + R.LI_LICON_ENC_END
    out.polygons.append(rect(li_x0, y_um - R.LICON / 2, li_x1, y_um + R.LICON / 2, L.LI))
    out.ports[name] = Port(name, (li_x0 + li_x1) / 2, y_um, L.LI, (li_x0, li_x1))
    return out


def poly_contact(x_um: float, y_um: float, name: str = "g") -> Primitive:
    """A licon on a poly pad with npc round it and an li pad over it, centred on (x, y).

    The caller joins the pad to its gate with poly; the pad is POLY_LICON_ENC larger than the cut all round.
    """
    out = Primitive()
    pad = R.LICON + 2 * R.POLY_LICON_ENC
    npc = max(R.LICON + 2 * R.NPC_ENC_POLY_LICON, R.NPC_WIDTH)
    li = R.LICON + 2 * R.LI_LICON_ENC_END
    out.polygons += [
        centred(x_um, y_um, R.LICON, R.LICON, L.LICON),
        centred(x_um, y_um, pad, pad, L.POLY),
        centred(x_um, y_um, npc, npc, L.NPC),
        centred(x_um, y_um, li, li, L.LI),
    ]
    out.ports[name] = Port(name, x_um, y_um, L.LI)
    return out


def poly_contact_size() -> float:
    """Side of the poly pad of a gate contact."""
    return R.LICON + 2 * R.POLY_LICON_ENC
