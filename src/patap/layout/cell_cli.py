"""The command line every cell file shares: read sizing.json, draw ONE cell, write it alone to a GDS file.

Subcells are referenced by name only; src/patap/layout/merge.py joins the files into one library.
"""
import argparse
import sys
import warnings
from pathlib import Path
from typing import Callable

import gdstk

from ..io import read_json
from . import rules as R


def write_cell(cell: gdstk.Cell, out: Path) -> Path:
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    lib = gdstk.Library(unit=R.GDS_UNIT_M, precision=R.GDS_PRECISION_M)
    lib.add(cell)
    tmp = out.with_suffix(".gds.tmp")
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")       # references to cells in other files are resolved at merge
        lib.write_gds(str(tmp))
    tmp.replace(out)
    return out


def run(description: str, draw: Callable[..., gdstk.Cell], variants: tuple[str, ...] | None = None,
        argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--sizing", required=True, type=Path, help="sizing.json from `patap size`")
    parser.add_argument("--out", required=True, type=Path, help="GDS file to write (this one cell)")
    if variants:
        parser.add_argument("--variant", required=True, choices=variants)
    args = parser.parse_args(argv)
    sizing = read_json(args.sizing)
    kwargs = {"variant": args.variant} if variants else {}
    try:
        cell = draw(sizing, **kwargs)
    except ValueError as err:
        print(f"{parser.prog}: {err}", file=sys.stderr)
        return 2
    write_cell(cell, args.out)
    return 0
