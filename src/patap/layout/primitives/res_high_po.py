"""sky130_fd_pr__res_high_po_0p35: a 0.35 um p+ poly body between two contacted heads, in rpm, psdm and npc.

Along the body: [head 0][body: marker 66/13, length l][head 1], one poly strip RES_HPO_W wide. Each head carries a
licon slot (RES_HPO_SLOT_W x RES_HPO_SLOT_L) starting at the marker's edge, li over the slot, an mcon row and a
met1 landing. Magic reads the body as rpm & 66/13 & poly & psdm & npc and extracts
`X r0 r1 sub sky130_fd_pr__res_high_po_0p35 l=<marker length>`; the third terminal is the substrate, i.e. the
net of the p+ tap ring round the device (FLOW-NOTES).
"""
from .. import layers as L
from .. import rules as R
from ..geom import Port, Primitive, cut_row, fmt_um, rect

MODEL = "sky130_fd_pr__res_high_po_0p35"


def spice_line(name: str, r0: str, r1: str, body: str, l_um: float) -> str:
    """The device line the drawn resistor extracts to, in the schematics' form (no w: the model fixes it)."""
    return f"X{name} {r0} {r1} {body} {MODEL} l={fmt_um(l_um)}"


def check_length(l_um: float, name: str = "") -> float:
    """The body length, refused below the kit's minimum or off the 5 nm grid."""
    who = f"res_high_po {name}".strip()
    if l_um < R.RES_HPO_L_MIN - 1e-9:
        raise ValueError(f"{who}: l={l_um} um is below the res_high_po_0p35 minimum length {R.RES_HPO_L_MIN} um")
    if abs(l_um - R.snap(l_um)) > 1e-9:
        raise ValueError(f"{who}: l={l_um} um is not on the {R.GRID} um grid (the marker length is the "
                         f"extracted l); use {R.snap(l_um)}")
    return R.snap(l_um)


def poly_length(l_um: float) -> float:
    """Length of the poly strip along the body: two heads and the body."""
    return R.snap(2 * R.RES_HPO_HEAD + l_um)


def rpm_outline(l_um: float, *, x_um: float = 0.0, y_um: float = 0.0,
                vertical: bool = False) -> tuple[float, float, float, float]:
    """(x0, y0, x1, y1) of the rpm a lone resistor draws: the poly grown RES_HPO_RPM_ENC, at least
    RES_HPO_RPM_WIDTH across. Keep RES_HPO_RPM_SPACE between two such outlines (rpm.2)."""
    along = poly_length(l_um)
    e = R.RES_HPO_RPM_ENC
    grow = max(e, (R.RES_HPO_RPM_WIDTH - R.RES_HPO_W) / 2)
    a0, a1, c0, c1 = -e, along + e, -grow, R.RES_HPO_W + grow
    if vertical:
        return R.snap(x_um + c0), R.snap(y_um + a0), R.snap(x_um + c1), R.snap(y_um + a1)
    return R.snap(x_um + a0), R.snap(y_um + c0), R.snap(x_um + a1), R.snap(y_um + c1)


def implant_rects(x0: float, y0: float, x1: float, y1: float) -> Primitive:
    """rpm, psdm and npc round resistor poly whose bounding box is (x0, y0)-(x1, y1); rpm at least
    RES_HPO_RPM_WIDTH both ways. A row draws these once over all its units."""
    out = Primitive()
    for enc, layer, minimum in ((R.RES_HPO_RPM_ENC, L.RPM, R.RES_HPO_RPM_WIDTH),
                                (R.RES_HPO_PSDM_ENC, L.PSDM, 0.0),
                                (R.RES_HPO_NPC_ENC, L.NPC, 0.0)):
        gx = max(enc, (minimum - (x1 - x0)) / 2)
        gy = max(enc, (minimum - (y1 - y0)) / 2)
        out.polygons.append(rect(x0 - gx, y0 - gy, x1 + gx, y1 + gy, layer))
    return out


def res_high_po(l_um: float, *, name: str, r0: str, r1: str, body: str, x_um: float = 0.0, y_um: float = 0.0,
                vertical: bool = False, implants: bool = True) -> Primitive:
    """One res_high_po_0p35 of body length l_um, the lower-left corner of its poly at (x, y); the body runs
    along x (head r0 on the left), or along y when `vertical` (head r0 at the bottom).

    Ports: "r0", "r1" (centres of the met1 landings on the heads), "rpm_ll", "rpm_ur" (corners of the rpm
    outline, the device's footprint) and "body" (centre of the body, on poly). `implants=False` leaves rpm,
    psdm and npc to the caller (a row draws them once over all units).
    """
    l_um = check_length(l_um, name)
    w, head, enc = R.RES_HPO_W, R.RES_HPO_HEAD, R.RES_HPO_SLOT_ENC
    along = poly_length(l_um)

    def box(a0: float, c0: float, a1: float, c1: float, layer: tuple[int, int]):
        """A rectangle in device coordinates: a along the body from the poly's start, c across it."""
        if vertical:
            return rect(x_um + c0, y_um + a0, x_um + c1, y_um + a1, layer)
        return rect(x_um + a0, y_um + c0, x_um + a1, y_um + c1, layer)

    def point(a: float, c: float) -> tuple[float, float]:
        return (R.snap(x_um + c), R.snap(y_um + a)) if vertical else (R.snap(x_um + a), R.snap(y_um + c))

    out = Primitive()
    out.polygons.append(box(0.0, 0.0, along, w, L.POLY))
    out.polygons.append(box(head, 0.0, head + l_um, w, L.POLY_RES_ID))
    mid = w / 2
    across = max(R.MCON + 2 * R.MET1_MCON_ENC, R.TRACK_WIDTH)
    # each head: (slot start, slot end) along the body, the slot abutting the marker
    slots = {"r0": (head - R.RES_HPO_SLOT_L, head), "r1": (head + l_um, head + l_um + R.RES_HPO_SLOT_L)}
    for port, (s0, s1) in slots.items():
        out.polygons.append(box(s0, mid - R.RES_HPO_SLOT_W / 2, s1, mid + R.RES_HPO_SLOT_W / 2, L.LICON))
        out.polygons.append(box(s0 - enc, 0.0, s1 + enc, w, L.LI))
        cuts = cut_row(s0, s1, R.MCON, R.MCON_SPACE, 0.0)
        for a in cuts:
            out.polygons.append(box(a - R.MCON / 2, mid - R.MCON / 2, a + R.MCON / 2, mid + R.MCON / 2, L.MCON))
        m0, m1 = cuts[0] - R.MCON / 2 - R.MET1_MCON_ENC_END, cuts[-1] + R.MCON / 2 + R.MET1_MCON_ENC_END
        out.polygons.append(box(m0, mid - across / 2, m1, mid + across / 2, L.MET1))
        px, py = point((m0 + m1) / 2, mid)
        out.ports[port] = Port(port, px, py, L.MET1)
    if implants:
        x0, y0 = point(0.0, 0.0)
        x1, y1 = point(along, w)
        out.add(implant_rects(x0, y0, x1, y1))
    ox0, oy0, ox1, oy1 = rpm_outline(l_um, x_um=x_um, y_um=y_um, vertical=vertical)
    out.ports["rpm_ll"] = Port("rpm_ll", ox0, oy0, L.RPM)
    out.ports["rpm_ur"] = Port("rpm_ur", ox1, oy1, L.RPM)
    bx, by = point(head + l_um / 2, mid)
    out.ports["body"] = Port("body", bx, by, L.POLY)
    out.spice.append(spice_line(name, r0, r1, body, l_um))
    return out
