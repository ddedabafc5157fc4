"""Generated input for the LVS tests of own subcells: a top cell with two instances of an own subcell `unit`, the
layout's `unit` one nfet_01v8, and references that differ from it only inside `unit`:

    same       the layout's own text: a clean unique match (the case just inside)
    differs    `unit` holds a pfet_01v8 instead: netgen flattens the mismatched subcell and the top fails; with
               `-noflatten=unit` it keeps it whole and ends in "Subcell(s) failed matching." instead
    empty      `unit` has its pins and no devices: netgen compares nothing inside it and still ends in "Circuits
               match uniquely." (it says "Circuit unit contains no devices." on stdout only)

tests/fixtures/signoff_netgen_subcell.* and signoff_netgen_own_empty.* are netgen 1.5's report and stdout for
`differs` with -noflatten=unit and for `empty`, with the kit's setup.

Run as a script to write the netlists: python tests/cases/lvs_subcell_netlists.py FOLDER
"""
import sys
from pathlib import Path

TOP = "top"
SUBCELL = "unit"

_TOP_CELL = f""".subckt {TOP} d s g1 g2 vss
X1 d s g1 vss {SUBCELL}
X2 d s g2 vss {SUBCELL}
.ends
"""
_UNIT = {
    "nfet": f".subckt {SUBCELL} a b g vss\nX0 a g b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n",
    "pfet": f".subckt {SUBCELL} a b g vss\nX0 a g b vss sky130_fd_pr__pfet_01v8 w=1 l=0.15\n.ends\n",
    "empty": f".subckt {SUBCELL} a b g vss\n.ends\n",
}
REFERENCES = {"same": "nfet", "differs": "pfet", "empty": "empty"}


def layout_text() -> str:
    return f"* layout: two instances of the own subcell {SUBCELL}, one nfet each\n" + _UNIT["nfet"] + _TOP_CELL


def reference_text(case: str) -> str:
    if case not in REFERENCES:
        raise ValueError(f"unknown reference {case!r}; known: {', '.join(REFERENCES)}")
    return f"* reference {case}: {SUBCELL} holds {REFERENCES[case]}\n" + _UNIT[REFERENCES[case]] + _TOP_CELL


def write(folder: Path) -> dict[str, Path]:
    """layout.spice and reference_<case>.spice for every case in `folder`: {"layout": path, case: path}."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    out = {"layout": folder / "layout.spice"}
    out["layout"].write_text(layout_text())
    for case in REFERENCES:
        out[case] = folder / f"reference_{case}.spice"
        out[case].write_text(reference_text(case))
    return out


if __name__ == "__main__":
    write(Path(sys.argv[1]))
