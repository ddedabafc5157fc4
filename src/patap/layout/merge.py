"""Merge one-cell GDS files into one library holding the top cell and every cell it reaches.

    python -m patap.layout.merge --top cs_dac_b2 --out build/cs/layout/cs_dac_b2.gds cells/*.gds
"""
import argparse
import sys
import warnings
from pathlib import Path

import gdstk

from ..io import quiet_c_stderr
from . import rules as R


def _cells(path: Path) -> list[gdstk.Cell]:
    if not Path(path).is_file():
        raise ValueError(f"merge: no input file {path}")
    with warnings.catch_warnings(), quiet_c_stderr():
        warnings.simplefilter("ignore")        # each file references cells of the others
        return list(gdstk.read_gds(str(path)).cells)


def merge(inputs: list[Path], top: str, out: Path) -> Path:
    cells: dict[str, gdstk.Cell] = {}
    for path in inputs:
        for cell in _cells(path):
            if cell.name in cells:
                raise ValueError(f"merge: cell {cell.name!r} is in more than one input ({path}); one cell a file")
            cells[cell.name] = cell
    if top not in cells:
        raise ValueError(f"merge: top cell {top!r} is in none of {[str(p) for p in inputs]}")
    keep: list[str] = []
    todo = [top]
    while todo:                                  # only what the top reaches, parents before children
        name = todo.pop()
        if name in keep:
            continue
        keep.append(name)
        for ref in cells[name].references:
            child = ref.cell if isinstance(ref.cell, str) else ref.cell.name
            if child not in cells:
                raise ValueError(f"merge: {name!r} references {child!r}, which no input file holds")
            todo.append(child)
    lib = gdstk.Library(unit=R.GDS_UNIT_M, precision=R.GDS_PRECISION_M)
    for name in keep:
        lib.add(cells[name])
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_suffix(".gds.tmp")
    lib.write_gds(str(tmp))
    tmp.replace(out)
    return out


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--top", required=True)
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("inputs", nargs="+", type=Path)
    args = parser.parse_args(argv)
    try:
        merge(args.inputs, args.top, args.out)
    except ValueError as err:
        print(err, file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
