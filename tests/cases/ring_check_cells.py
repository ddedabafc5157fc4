"""Generated inputs for patap's ring checks (patap.layout.checks: guard_ring_closed, nwell_ring_closed): one tap
ring 0.34 um wide round the box (0, 0)-(5, 3) um with a 1 um diffusion square inside, drawn from bare rectangles on
the kit's layers (not with patap's own primitives, so that the checks are held to geometry they did not draw).
Each case is one edit of the clean ring at the check's edge, on the 0.005 um drawing grid:

guard ring (p+: tap under psdm, round every diffusion)
    p_clean             the closed ring, psdm 0.125 over the tap on both sides
    p_corner_only       the ring's lower right corner square left out: the bottom side and the right side touch
                        at the point (5, 0) only
    p_corner_overlap    the same, the right side one grid step longer: the two sides share an edge one step long
    p_psdm_gap          the tap whole, its psdm cut across the right side by one grid step
    p_psdm_abut         the psdm of the right side in two pieces that abut (no gap)
    p_no_diff           the closed ring with no diffusion anywhere
    p_diff_outside      the closed ring with its only diffusion 2 um outside it
n-well ring (n+: tap under nsdm inside the n-well, round every p+ diffusion in the well)
    n_clean             a p+ diffusion (diff under psdm) in an n-well, the n+ ring round it, the well 0.18 over
                        the ring's outer edge
    n_tap_out_of_well   the well's right edge at the ring's inner edge: the ring's right side lies outside it
    n_tap_in_well_by_a_step  the well's right edge one grid step into the ring's right side
    n_ring_out_of_well  the well covers the p+ diffusion only: the whole ring lies outside it
    n_nsdm_gap          the tap whole, its nsdm cut across the right side by one grid step
    n_nsdm_abut         the nsdm of the right side in two pieces that abut (no gap)

The ring checks hold closure only: how far the well must enclose the tap, or the implant the tap, is the DRC
decks' business (the kit's nwell and nsdm/psdm enclosure rules).

Run as a script to write one case: python tests/cases/ring_check_cells.py out.gds CASE
"""
import sys
from pathlib import Path

import gdstk

TOP = "ring_case"
DIFF, TAP, PSDM, NSDM, NWELL = (65, 20), (65, 44), (94, 20), (93, 44), (64, 20)

GRID = 0.005
RING = 0.34              # tap ring width
IMPLANT_OVER_TAP = 0.125
WELL_OVER_TAP = 0.18
X0, Y0, X1, Y1 = 0.0, 0.0, 5.0, 3.0     # the ring's inner box
CUT_Y = 1.5                              # where a gap crosses the right side

CASES = ("p_clean", "p_corner_only", "p_corner_overlap", "p_psdm_gap", "p_psdm_abut", "p_no_diff",
         "p_diff_outside", "n_clean", "n_tap_out_of_well", "n_tap_in_well_by_a_step", "n_ring_out_of_well",
         "n_nsdm_gap", "n_nsdm_abut")


def _rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def _ring_sides(grow: float = 0.0) -> dict[str, tuple]:
    """The ring's four sides grown by `grow` on both edges; bottom and top run over the corners."""
    t, g = RING, grow
    return {"bottom": (X0 - t - g, Y0 - t - g, X1 + t + g, Y0 + g),
            "top": (X0 - t - g, Y1 - g, X1 + t + g, Y1 + t + g),
            "left": (X0 - t - g, Y0 - g, X0 + g, Y1 + g),
            "right": (X1 - g, Y0 - g, X1 + t + g, Y1 + g)}


def _split_right(box: tuple, gap: float) -> list[tuple]:
    """The right side's box in two pieces, `gap` apart across it at CUT_Y."""
    x0, y0, x1, y1 = box
    return [(x0, y0, x1, CUT_Y), (x0, CUT_Y + gap, x1, y1)]


def draw(case: str) -> gdstk.Library:
    if case not in CASES:
        raise ValueError(f"unknown case {case!r}; known: {', '.join(CASES)}")
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = lib.new_cell(TOP)
    implant = PSDM if case.startswith("p_") else NSDM
    taps = _ring_sides()
    implants = _ring_sides(IMPLANT_OVER_TAP)
    tap_boxes = [taps[s] for s in ("bottom", "top", "left")]
    implant_boxes = [implants[s] for s in ("bottom", "top", "left")]
    if case in ("p_corner_only", "p_corner_overlap"):
        # the bottom side stops at the inner box's right edge; the right side starts at y = 0 (touching the
        # bottom side at one point) or one grid step lower (sharing an edge one step long)
        tap_boxes[0] = (X0 - RING, Y0 - RING, X1, Y0)
        low = Y0 - (GRID if case == "p_corner_overlap" else 0.0)
        tap_boxes.append((X1, low, X1 + RING, Y1))
    else:
        tap_boxes.append(taps["right"])
    if case in ("p_psdm_gap", "n_nsdm_gap"):
        implant_boxes += _split_right(implants["right"], GRID)
    elif case in ("p_psdm_abut", "n_nsdm_abut"):
        implant_boxes += _split_right(implants["right"], 0.0)
    else:
        implant_boxes.append(implants["right"])
    for box in tap_boxes:
        _rect(cell, TAP, *box)
    for box in implant_boxes:
        _rect(cell, implant, *box)
    if case == "p_diff_outside":
        _rect(cell, DIFF, X1 + RING + 2.0, 1.0, X1 + RING + 3.0, 2.0)
    elif case != "p_no_diff":
        _rect(cell, DIFF, 1.0, 1.0, 2.0, 2.0)
    if case.startswith("n_"):
        _rect(cell, PSDM, 1.0 - IMPLANT_OVER_TAP, 1.0 - IMPLANT_OVER_TAP, 2.0 + IMPLANT_OVER_TAP,
              2.0 + IMPLANT_OVER_TAP)
        e = RING + WELL_OVER_TAP
        well = [X0 - e, Y0 - e, X1 + e, Y1 + e]
        if case == "n_tap_out_of_well":
            well[2] = X1
        elif case == "n_tap_in_well_by_a_step":
            well[2] = X1 + GRID
        elif case == "n_ring_out_of_well":
            well = [0.5, 0.5, 2.5, 2.5]
        _rect(cell, NWELL, *well)
    return lib


def write(path: Path, case: str) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    draw(case).write_gds(str(path))
    return path


if __name__ == "__main__":
    write(Path(sys.argv[1]), sys.argv[2])
