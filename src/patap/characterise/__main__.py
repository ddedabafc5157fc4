"""`python -m patap.characterise [--short] [--out PATH]`: measure the kit and write the numbers as JSON.

The full run writes the committed src/patap/characterise/measured.json; --short (fewer copies, geometries,
lengths and corners) writes to --out, by default build/characterise/measured.short.json, and never over the
committed file unless --overwrite-committed is given.
"""
import argparse
import json
import sys
import time
from pathlib import Path

from .. import kit
from ..errors import PatapError
from . import MEASURED, runner

SHORT_OUT_PATH = Path("build/characterise/measured.short.json")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m patap.characterise", description=__doc__.splitlines()[0])
    parser.add_argument("--short", action="store_true", help="fewer copies and points (CI's short form)")
    parser.add_argument("--out", type=Path, default=None,
                        help=f"JSON to write (full: {MEASURED.name} beside the package; short: {SHORT_OUT_PATH})")
    parser.add_argument("--overwrite-committed", action="store_true",
                        help="let --short write over the committed measured.json")
    parser.add_argument("--run-dir", type=Path, default=Path("build/characterise"),
                        help="folder for the ngspice run folders")
    parser.add_argument("--workers", type=int, default=runner.MAX_WORKERS,
                        help=f"ngspice processes at once, 1..{runner.MAX_WORKERS}")
    parser.add_argument("--seed", type=int, default=1, help="mismatch seed (setseed before the deck is parsed)")
    args = parser.parse_args(argv)
    out = args.out or (SHORT_OUT_PATH if args.short else MEASURED)
    try:       # bad input: one line, exit 2, nothing made
        kit.require(files=True)   # another kit's name: refused before a run folder is made
        if args.short and out.resolve() == MEASURED.resolve() and not args.overwrite_committed:
            raise PatapError(f"--short would write over the committed {MEASURED}; give another --out, or "
                             f"--overwrite-committed if that is meant")
    except PatapError as err:
        print(f"patap characterise: {err}", file=sys.stderr)
        return 2
    try:       # a run that fails (a tool, a bench): exit 1
        data = runner.characterise(short=args.short, run_root=args.run_dir, workers=args.workers, seed=args.seed)
        start = time.perf_counter()
        runner.write_json_atomic(out, data)
        print(f"  write: {time.perf_counter() - start:.1f} s")
    except PatapError as err:
        print(f"patap characterise: {err}", file=sys.stderr)
        return 1
    for bench, headline in data["summary"].items():
        print(f"{bench}:")
        for key, value in headline.items():
            print(f"  {key}: {json.dumps(value)}")
    print(f"wrote {out} ({data['mode']}, total {data['wall_s']['total']:.1f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
