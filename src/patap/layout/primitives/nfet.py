"""nfet_01v8, one finger, channel along y: [bottom S/D] [gate] [top S/D] on one diffusion rectangle.

A S/D end is either contacted (a SD_STRIPE with a licon row under an li strap) or a bare extension: a bare
extension of 0 lets the next device abut and share the diffusion (a stack), which needs no contact.
Magic sees poly over diff inside nsdm as nfet and writes one line per finger with w= l= (FLOW-NOTES).
"""
from dataclasses import dataclass

from .. import layers as L
from .. import rules as R
from ..geom import Port, Primitive, fmt_um, rect
from .contact import diff_contact_row, poly_contact, poly_contact_size

MODEL = "sky130_fd_pr__nfet_01v8"


@dataclass(frozen=True)
class Nets:
    """Nets of the four terminals, as the schematic names them."""
    d: str
    g: str
    s: str
    b: str


def spice_line(name: str, nets: Nets, w_um: float, l_um: float) -> str:
    """The device line the drawn finger must extract to (the schematic's form: X<name> d g s b model w= l=)."""
    return f"X{name} {nets.d} {nets.g} {nets.s} {nets.b} {MODEL} w={fmt_um(w_um)} l={fmt_um(l_um)}"


def gate_contact_offset() -> float:
    """Distance from a diffusion edge to the centre of its gate contact (licon.14 with margin)."""
    return R.POLY_LICON_DIFF_SPACE + R.LICON / 2


def nfet(w_um: float, l_um: float, *, name: str, nets: Nets, x_um: float = 0.0, y_um: float = 0.0,
         bottom_contact: bool = True, top_contact: bool = True,
         bottom_ext_um: float = 0.0, top_ext_um: float = 0.0,
         gate_contact: str | None = "left",
         gate_ext_left_um: float | None = None, gate_ext_right_um: float | None = None,
         implant: bool = True) -> Primitive:
    """One nfet finger with its diffusion's lower-left corner at (x, y).

    Ports: `bottom`, `top` (li straps of contacted ends, with their x extent), `gate` (li pad of the gate
    contact), `gate_poly` (centre of the gate over the diffusion) and `diff_top` (y of the diffusion's top edge,
    where a stacked device starts).
    """
    if w_um < R.NFET_W_MIN - 1e-9 or l_um < R.NFET_L_MIN - 1e-9:
        raise ValueError(f"nfet {name}: w={w_um} l={l_um} um is below the nfet_01v8 minimum "
                         f"w {R.NFET_W_MIN}, l {R.NFET_L_MIN}")
    if gate_contact not in (None, "left", "right"):
        raise ValueError(f"nfet {name}: gate_contact must be None, 'left' or 'right', not {gate_contact!r}")
    bottom_len = R.SD_STRIPE if bottom_contact else bottom_ext_um
    top_len = R.SD_STRIPE if top_contact else top_ext_um
    x0, x1 = x_um, x_um + w_um
    g0 = y_um + bottom_len
    g1 = g0 + l_um
    y_top = g1 + top_len
    out = Primitive()
    out.polygons.append(rect(x0, y_um, x1, y_top, L.DIFF))
    if implant:
        e = R.NSDM_ENC_DIFF
        out.polygons.append(rect(x0 - e, y_um - e, x1 + e, y_top + e, L.NSDM))

    pad = poly_contact_size()
    reach = gate_contact_offset() + pad / 2      # from the diffusion edge to the far side of a gate pad
    left = gate_ext_left_um if gate_ext_left_um is not None else (reach if gate_contact == "left" else R.GATE_ENDCAP)
    right = gate_ext_right_um if gate_ext_right_um is not None else (
        reach if gate_contact == "right" else R.GATE_ENDCAP)
    out.polygons.append(rect(x0 - left, g0, x1 + right, g1, L.POLY))
    gy = (g0 + g1) / 2
    if gate_contact is not None:
        gx = x0 - gate_contact_offset() if gate_contact == "left" else x1 + gate_contact_offset()
        out.add(poly_contact(gx, gy, name="gate"))

    if bottom_contact:
        out.add(diff_contact_row(x0, x1, y_um + R.SD_STRIPE / 2, name="bottom"))
    if top_contact:
        out.add(diff_contact_row(x0, x1, y_top - R.SD_STRIPE / 2, name="top"))
    out.ports["gate_poly"] = Port("gate_poly", (x0 + x1) / 2, gy, L.POLY)
    out.ports["diff_top"] = Port("diff_top", (x0 + x1) / 2, y_top, L.DIFF)
    out.spice.append(spice_line(name, nets, w_um, l_um))
    return out
