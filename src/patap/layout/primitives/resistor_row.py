"""A matched row of equal res_high_po_0p35 units: bodies parallel at a pitch of RES_HPO_W + RES_HPO_SPACE,
dummies at both ends, one rpm, psdm and npc over the whole row (separate rpm shapes would break rpm.2).

The caller wires the heads (series or parallel, e.g. with `strap`); dummies' heads go to the body net too.
"""
from .. import layers as L
from .. import rules as R
from ..geom import Port, Primitive, rect
from .res_high_po import check_length, implant_rects, poly_length, res_high_po


def pitch() -> float:
    """Centre-to-centre distance of neighbouring units."""
    return R.snap(R.RES_HPO_W + R.RES_HPO_SPACE)


def resistor_row(l_um: float, units: list[tuple[str, str, str]], *, body: str, prefix: str = "",
                 n_dummy_each_end: int = 1, x_um: float = 0.0, y_um: float = 0.0, vertical: bool = True) -> Primitive:
    """Units of body length l_um side by side, the lower-left corner of the first (dummy) unit's poly at (x, y).

    `units`: the active units as (name, r0_net, r1_net), placed in that order between the dummies (their SPICE
    lines are X<name>). With
    `vertical` (default) every body runs along y, heads r0 at the bottom, and the units step along x.
    Dummies are named f"{prefix}dum{i}" (i = 0.. from the row's start) with r0, r1 and body on `body`.
    Ports: "<name>.r0", "<name>.r1" for every unit (dummies too, to tie their heads), "rpm_ll", "rpm_ur" (the
    row's rpm) and "<name>.body".
    """
    l_um = check_length(l_um, prefix + "row")
    if not units:
        raise ValueError("resistor_row: no active units")
    if n_dummy_each_end < 0:
        raise ValueError(f"resistor_row: n_dummy_each_end must be >= 0, not {n_dummy_each_end}")
    names = [name for name, _, _ in units]
    if len(set(names)) != len(names):
        raise ValueError(f"resistor_row: unit names repeat: {names}")
    dummies = [(f"{prefix}dum{i}", body, body) for i in range(2 * n_dummy_each_end)]
    order = dummies[:n_dummy_each_end] + list(units) + dummies[n_dummy_each_end:]
    if len({n for n, _, _ in order}) != len(order):
        raise ValueError(f"resistor_row: a unit name repeats a dummy name: {[n for n, _, _ in order]}")
    step = pitch()
    out = Primitive()
    for i, (name, r0, r1) in enumerate(order):
        offset = i * step
        ux, uy = (x_um + offset, y_um) if vertical else (x_um, y_um + offset)
        unit = res_high_po(l_um, name=name, r0=r0, r1=r1, body=body, x_um=ux, y_um=uy, vertical=vertical,
                           implants=False)
        for port in ("r0", "r1", "body"):
            out.ports[f"{name}.{port}"] = unit.ports[port].moved(0, 0, f"{name}.{port}")
        unit.ports = {}
        out.add(unit)
    span = R.snap((len(order) - 1) * step + R.RES_HPO_W)
    along = poly_length(l_um)
    x1, y1 = (x_um + span, y_um + along) if vertical else (x_um + along, y_um + span)
    implants = implant_rects(x_um, y_um, x1, y1)
    out.add(implants)
    (rx0, ry0), (rx1, ry1) = implants.on(L.RPM)[0].bounding_box()
    out.ports["rpm_ll"] = Port("rpm_ll", R.snap(rx0), R.snap(ry0), L.RPM)
    out.ports["rpm_ur"] = Port("rpm_ur", R.snap(rx1), R.snap(ry1), L.RPM)
    return out


def strap(a: Port, b: Port, *, width_um: float = R.TRACK_WIDTH) -> Primitive:
    """A met1 bar joining two head landings that share a row line (same y, or same x), e.g. the r0 heads of
    adjacent units for a parallel pair. Only straight bars: the caller routes anything else."""
    half = width_um / 2
    if abs(a.y - b.y) < 1e-9:
        x0, x1 = sorted((a.x, b.x))
        bar = rect(x0 - half, a.y - half, x1 + half, a.y + half, L.MET1)
    elif abs(a.x - b.x) < 1e-9:
        y0, y1 = sorted((a.y, b.y))
        bar = rect(a.x - half, y0 - half, a.x + half, y1 + half, L.MET1)
    else:
        raise ValueError(f"strap: {a.name} ({a.x}, {a.y}) and {b.name} ({b.x}, {b.y}) are not on one line")
    out = Primitive()
    out.polygons.append(bar)
    return out
