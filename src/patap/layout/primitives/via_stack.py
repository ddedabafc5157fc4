"""Vertical connections: li -> met1 (mcon) and met1 -> met2 (via), each with the metal it needs round it."""
from .. import layers as L
from .. import rules as R
from ..geom import Port, Primitive, centred

LEVELS = ("li", "met1", "met2")


def mcon(x_um: float, y_um: float, name: str = "m1", vertical: bool = True) -> Primitive:
    """One mcon with its met1 landing: m1.4 across, m1.5 along (`vertical`: the landing's long side on y).

    The landing is TRACK_WIDTH across so that a met1 track of that width runs on from it without a jog.
    """
    across = max(R.MCON + 2 * R.MET1_MCON_ENC, R.TRACK_WIDTH)
    along = R.MCON + 2 * R.MET1_MCON_ENC_END
    w, h = (across, along) if vertical else (along, across)
    out = Primitive()
    out.polygons += [centred(x_um, y_um, R.MCON, R.MCON, L.MCON), centred(x_um, y_um, w, h, L.MET1)]
    out.ports[name] = Port(name, x_um, y_um, L.MET1)
    return out


def via(x_um: float, y_um: float, name: str = "m2", vertical: bool = True) -> Primitive:
    """One via with met1 (long on y when `vertical`) and met2 (long on x) round it: via.4a/5a, m2.4/5."""
    m1_across = R.VIA + 2 * R.MET1_VIA_ENC
    m1_along = R.VIA + 2 * R.MET1_VIA_ENC_END
    m2_across = R.VIA + 2 * R.MET2_VIA_ENC
    m2_along = R.VIA + 2 * R.MET2_VIA_ENC_END
    m1 = (m1_across, m1_along) if vertical else (m1_along, m1_across)
    out = Primitive()
    out.polygons += [
        centred(x_um, y_um, R.VIA, R.VIA, L.VIA),
        centred(x_um, y_um, m1[0], m1[1], L.MET1),
        centred(x_um, y_um, m2_along, m2_across, L.MET2),
    ]
    out.ports[name] = Port(name, x_um, y_um, L.MET2)
    return out


def via_stack(x_um: float, y_um: float, bottom: str = "li", top: str = "met2", name: str = "top") -> Primitive:
    """Every cut from `bottom` up to `top` at one point (li -> met1 -> met2)."""
    lo, hi = LEVELS.index(bottom), LEVELS.index(top)
    if not lo < hi:
        raise ValueError(f"via_stack: {bottom} -> {top} does not go up; levels are {LEVELS}")
    out = Primitive()
    if lo == 0:
        out.add(mcon(x_um, y_um))
    if hi == 2:
        out.add(via(x_um, y_um))
    out.ports = {name: Port(name, x_um, y_um, L.DRAWING[top])}
    return out
