"""Generated inputs for the drawn area's split (patap.area.drawn_split_um2), drawn from bare rectangles on the kit's
layers (not with patap's primitives): a p+ tap ring 0.34 um wide whose inner box is (0, 0)-(10, 6) um, its psdm
0.125 um over the tap on both sides (so the cell's box reaches 0.465 um past the ring's inner edge on every side),
with inside it:

    a diffusion rectangle 2 x 1 um at (1, 1)                                  devices   2.00 um2
    a resistor: poly 0.35 x 4 um at (5, 1), under an rpm rectangle 1.35 x 5   resistors 1.40 um2
    a met1 strap 8 x 0.5 um at (1, 4.5) (neither device nor resistor)         wiring
    a poly gate 0.15 x 1.5 um across the diffusion (poly over diff counts as device, not resistor: no rpm there)

Every number of the split follows by hand (tests/test_area_split.py). Cases:

    clean          the cell above
    no_ring        the same without the ring's tap (nothing to split at: an error)
    diff_outside   the clean cell with a second diffusion 1 x 1 um outside the ring, inside the psdm's box:
                   it counts as ring (outside the ring's inner edge), not as devices

Run as a script to write one case: python tests/cases/area_split_cells.py out.gds CASE
"""
import sys
from pathlib import Path

import gdstk

TOP = "split_case"
DIFF, TAP, PSDM, POLY, RPM, MET1 = (65, 20), (65, 44), (94, 20), (66, 20), (86, 20), (68, 20)
RING = 0.34
IMPLANT_OVER_TAP = 0.125
X0, Y0, X1, Y1 = 0.0, 0.0, 10.0, 6.0
CASES = ("clean", "no_ring", "diff_outside")

OUTER = RING + IMPLANT_OVER_TAP                    # the box's reach past the inner box on every side
BOX_UM2 = (X1 - X0 + 2 * OUTER) * (Y1 - Y0 + 2 * OUTER)
INNER_UM2 = (X1 - X0) * (Y1 - Y0)
DEVICES_UM2 = 2.0
RESISTORS_UM2 = 0.35 * 4.0


def _rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def build(case: str) -> gdstk.Library:
    if case not in CASES:
        raise SystemExit(f"unknown case {case!r}: one of {', '.join(CASES)}")
    lib = gdstk.Library(unit=1e-6, precision=5e-9)
    cell = lib.new_cell(TOP)
    _rect(cell, PSDM, X0 - OUTER, Y0 - OUTER, X1 + OUTER, Y1 + OUTER)
    if case != "no_ring":
        for x0, y0, x1, y1 in ((X0 - RING, Y0 - RING, X1 + RING, Y0), (X0 - RING, Y1, X1 + RING, Y1 + RING),
                               (X0 - RING, Y0, X0, Y1), (X1, Y0, X1 + RING, Y1)):
            _rect(cell, TAP, x0, y0, x1, y1)
    _rect(cell, DIFF, 1.0, 1.0, 3.0, 2.0)
    _rect(cell, POLY, 1.9, 0.75, 2.05, 2.25)
    _rect(cell, POLY, 5.0, 1.0, 5.35, 5.0)
    _rect(cell, RPM, 4.5, 0.5, 5.85, 5.5)
    _rect(cell, MET1, 1.0, 4.5, 9.0, 5.0)
    if case == "diff_outside":
        # between the ring's outer edge (-0.34) and the psdm's (-0.465) there is no room for 1 um: put it below the
        # ring, inside the psdm's box widened for it
        _rect(cell, PSDM, 2.0, Y0 - OUTER - 1.5, 3.0, Y0 - OUTER)
        _rect(cell, DIFF, 2.0, Y0 - OUTER - 1.2, 3.0, Y0 - OUTER - 0.2)
    return lib


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: area_split_cells.py OUT.gds CASE")
    build(sys.argv[2]).write_gds(str(Path(sys.argv[1])))
