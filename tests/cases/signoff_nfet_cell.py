"""Generated input for the sign-off driver tests: one nfet_01v8 (w 1.0, l 0.15 um) with contacts to met1,
a closed p+ tap ring and four met1 pins (d, g, s, vss). Drawn with the values of shared/FLOW-NOTES.md that
passed both decks. `fault="met1_space"` adds a met1 shape 0.10 um from the drain strap (m1.2 wants 0.14);
`fault="two_ports_one_net"` adds a second pin `vss2` on the vss strap (Magic's extresist crashes on it).
For the kit's full KLayout deck: `met1_island` and `met2_island` add a metal square that touches no contact or
via, 1 um right of the ring (m1.x, m2.x: floating metal; nothing else); `pin_without_drawing` adds a met1 pin
shape and label with no met1 under it (the kit's pin check); `zero_area` adds a met1 rectangle of no width.

`met1_space_one_step` and `met1_space_at_rule` put a met1 bar 0.135 um (one 0.005 grid step under m1.2's 0.14) and
0.14 um from the drain strap; this bar sits on an mcon over its own li pad, so that it is no floating metal (m1.x)
and the spacing is the only rule in question.

`draw_pair()` puts two of them under a parent cell, for the hierarchical R-C extraction.

Run as a script to write the GDS: python tests/cases/signoff_nfet_cell.py out.gds [FAULT] (one of FAULTS)
"""
import sys
from pathlib import Path

import gdstk

TOP = "signoff_nfet"
W_UM = 1.0
L_UM = 0.15
REFERENCE = Path(__file__).with_name("signoff_nfet_cell.spice")

DIFF, TAP, POLY, LICON, LI, MCON, MET1 = (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20)
MET2 = (69, 20)
MET1_PIN, MET1_LABEL = (68, 16), (68, 5)
NSDM, PSDM, NPC = (93, 44), (94, 20), (95, 20)

CUT = 0.17  # licon and mcon size
MET1_SPACE = 0.14  # m1.2 / met1.2
GRID = 0.005
SD_STRIPE = 0.36  # S/D stripe: licon 0.095 from gate and from the diff edge
LICON_PITCH, MCON_PITCH = 0.34, 0.36


def _rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def _cuts(cell, layer, x0, x1, y0, y1, pitch):
    """Cuts of CUT size, centred in the box [x0,x1]x[y0,y1] along its long side at `pitch`."""
    along_x = (x1 - x0) >= (y1 - y0)
    span = (x1 - x0) if along_x else (y1 - y0)
    count = max(1, int((span - CUT) / pitch + 1e-6) + 1)
    start = ((x0 if along_x else y0) + (x1 if along_x else y1)) / 2 - ((count - 1) * pitch) / 2
    for i in range(count):
        centre = start + i * pitch
        if along_x:
            cy = (y0 + y1) / 2
            _rect(cell, layer, centre - CUT / 2, cy - CUT / 2, centre + CUT / 2, cy + CUT / 2)
        else:
            cx = (x0 + x1) / 2
            _rect(cell, layer, cx - CUT / 2, centre - CUT / 2, cx + CUT / 2, centre + CUT / 2)


def _pin(cell, name, x0, y0, x1, y1):
    """A met1 pin: the 68/16 shape and a label (text alone gives a subcircuit without pins)."""
    _rect(cell, MET1_PIN, x0, y0, x1, y1)
    cell.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=MET1_LABEL[0], texttype=MET1_LABEL[1]))


def draw(fault: str | None = None) -> gdstk.Library:
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = lib.new_cell(TOP)
    half_l = L_UM / 2
    # device: gate poly at x = 0, diff 0 <= y <= W
    dx = half_l + SD_STRIPE
    _rect(cell, DIFF, -dx, 0.0, dx, W_UM)
    _rect(cell, NSDM, -dx - 0.125, -0.125, dx + 0.125, W_UM + 0.125)
    for sign, pin in ((-1, "s"), (1, "d")):
        lx0, lx1 = sorted((sign * (half_l + 0.095), sign * (half_l + 0.095 + CUT)))
        _cuts(cell, LICON, lx0, lx1, 0.0, W_UM, LICON_PITCH)
        _rect(cell, LI, lx0, -0.005, lx1, W_UM + 0.005)
        # two mcons centred on the stripe, met1 0.03 over the sides and 0.06 over the ends
        my0, my1 = W_UM / 2 - MCON_PITCH / 2 - CUT / 2, W_UM / 2 + MCON_PITCH / 2 + CUT / 2
        _cuts(cell, MCON, lx0, lx1, my0, my1, MCON_PITCH)
        _rect(cell, MET1, lx0 - 0.03, my0 - 0.06, lx1 + 0.03, my1 + 0.06)
        _pin(cell, pin, lx0 - 0.03, my0 - 0.06, lx1 + 0.03, my1 + 0.06)
    # gate: end-cap 0.15 below, contact 0.34 above the diff
    gy0 = W_UM + 0.34
    _rect(cell, POLY, -half_l, -0.15, half_l, gy0)
    _rect(cell, LICON, -CUT / 2, gy0, CUT / 2, gy0 + CUT)
    _rect(cell, POLY, -CUT / 2 - 0.08, gy0 - 0.08, CUT / 2 + 0.08, gy0 + CUT + 0.08)
    _rect(cell, NPC, -CUT / 2 - 0.10, gy0 - 0.10, CUT / 2 + 0.10, gy0 + CUT + 0.10)
    _rect(cell, LI, -0.165, gy0 + CUT / 2 - 0.165, 0.165, gy0 + CUT / 2 + 0.165)
    _rect(cell, MCON, -CUT / 2, gy0, CUT / 2, gy0 + CUT)
    _rect(cell, MET1, -CUT / 2 - 0.06, gy0 - 0.03, CUT / 2 + 0.06, gy0 + 0.56)
    _pin(cell, "g", -CUT / 2 - 0.06, gy0 - 0.03, CUT / 2 + 0.06, gy0 + 0.56)
    # p+ tap ring, 0.34 wide, inner edge 0.6 from the diff (further above, past the gate strap)
    ix0, iy0, ix1, iy1 = -dx - 0.6, -0.6, dx + 0.6, gy0 + 0.56 + 0.6
    t = 0.34
    for box in ((ix0 - t, iy0 - t, ix1 + t, iy0), (ix0 - t, iy1, ix1 + t, iy1 + t),
                (ix0 - t, iy0, ix0, iy1), (ix1, iy0, ix1 + t, iy1)):
        _rect(cell, TAP, *box)
    # psdm 0.125 over the ring on both sides, as four bars so it stays off the nfet's nsdm
    for box in ((ix0 - t - 0.125, iy0 - t - 0.125, ix1 + t + 0.125, iy0 + 0.125),
                (ix0 - t - 0.125, iy1 - 0.125, ix1 + t + 0.125, iy1 + t + 0.125),
                (ix0 - t - 0.125, iy0 - t - 0.125, ix0 + 0.125, iy1 + t + 0.125),
                (ix1 - 0.125, iy0 - t - 0.125, ix1 + t + 0.125, iy1 + t + 0.125)):
        _rect(cell, PSDM, *box)
    # ring contacts on the bottom side: licon row, li strap, mcons, met1 pin vss
    by0, by1 = iy0 - t, iy0
    rx0, rx1 = -dx, dx
    _cuts(cell, LICON, rx0, rx1, by0, by1, LICON_PITCH)
    _rect(cell, LI, rx0 - 0.08, (by0 + by1) / 2 - CUT / 2, rx1 + 0.08, (by0 + by1) / 2 + CUT / 2)
    mx0, mx1 = -MCON_PITCH - CUT / 2, MCON_PITCH + CUT / 2
    _cuts(cell, MCON, mx0, mx1, (by0 + by1) / 2 - CUT / 2, (by0 + by1) / 2 + CUT / 2, MCON_PITCH)
    _rect(cell, MET1, mx0 - 0.06, (by0 + by1) / 2 - CUT / 2 - 0.03, mx1 + 0.06, (by0 + by1) / 2 + CUT / 2 + 0.03)
    _pin(cell, "vss", mx0 - 0.06, (by0 + by1) / 2 - CUT / 2 - 0.03, mx1 + 0.06, (by0 + by1) / 2 + CUT / 2 + 0.03)
    if fault == "met1_space":
        # a floating met1 bar 0.10 right of the drain strap (minimum spacing 0.14)
        x = half_l + 0.095 + CUT + 0.03 + 0.10
        _rect(cell, MET1, x, 0.2, x + 0.3, 0.8)
    elif fault in ("met1_space_one_step", "met1_space_at_rule"):
        gap = MET1_SPACE - (GRID if fault == "met1_space_one_step" else 0.0)
        _landed_met1_bar(cell, half_l + 0.095 + CUT + 0.03 + gap)
    elif fault == "two_ports_one_net":
        # a second pin (shape and label, another name) on the vss strap: Magic's extresist segfaults on it
        x1 = mx1 + 0.06
        y0, y1 = (by0 + by1) / 2 - CUT / 2 - 0.03, (by0 + by1) / 2 + CUT / 2 + 0.03
        _pin(cell, "vss2", x1 - 0.3, y0, x1, y1)
    elif fault in ("met1_island", "met2_island"):
        # 1 um right of the ring, 0.5 um square: wide and far enough for every width and spacing rule
        x = ix1 + t + 1.0
        _rect(cell, MET1 if fault == "met1_island" else MET2, x, 0.0, x + 0.5, 0.5)
    elif fault == "pin_without_drawing":
        x = ix1 + t + 1.0
        _pin(cell, "stray", x, 0.0, x + 0.5, 0.5)
    elif fault == "zero_area":
        x = ix1 + t + 1.0
        _rect(cell, MET1, x, 0.0, x, 0.5)
    elif fault is not None:
        raise ValueError(f"unknown fault {fault!r}; known: {', '.join(FAULTS)}")
    return lib


def _landed_met1_bar(cell, x: float) -> None:
    """A met1 bar 0.3 x 0.6 um from x rightwards beside the drain strap, held by an mcon on an li pad of its own:
    met1 0.065 over the mcon at its sides (m1.4 0.03, m1.5 0.06), li 0.1 over its ends (li.5 0.08) and 0.17 wide,
    0.0629 um2 (li.6 0.0561); the pad is 0.23 um from the drain's li strap (li.3 0.17)."""
    _rect(cell, MET1, x, 0.2, x + 0.3, 0.8)
    cx, cy = x + 0.15, 0.5
    _rect(cell, MCON, cx - CUT / 2, cy - CUT / 2, cx + CUT / 2, cy + CUT / 2)
    _rect(cell, LI, cx - CUT / 2, cy - CUT / 2 - 0.1, cx + CUT / 2, cy + CUT / 2 + 0.1)


FAULTS = ("met1_space", "met1_space_one_step", "met1_space_at_rule", "two_ports_one_net", "met1_island",
          "met2_island", "pin_without_drawing", "zero_area")
TOP_PAIR = "signoff_pair"


def draw_pair() -> gdstk.Library:
    """Two levels: two instances of the nfet cell 5 um apart under TOP_PAIR, whose one own pin `gl` sits on the
    left device's gate strap. The subcells' labels are the same names twice (d, g, s, vss)."""
    lib = draw()
    unit = lib.cells[0]
    pair = lib.new_cell(TOP_PAIR)
    pair.add(gdstk.Reference(unit, (0, 0)), gdstk.Reference(unit, (5.0, 0)))
    gy0 = W_UM + 0.34
    _pin(pair, "gl", -CUT / 2 - 0.06, gy0 - 0.03, CUT / 2 + 0.06, gy0 + 0.56)
    return lib


def write(path: Path, fault: str | None = None, pair: bool = False) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    if pair and fault is not None:
        raise ValueError("faults are drawn on the single cell only")
    (draw_pair() if pair else draw(fault)).write_gds(str(path))
    return path


if __name__ == "__main__":
    write(Path(sys.argv[1]), sys.argv[2] if len(sys.argv) > 2 else None)
