"""patap's command line: one sub-command per step of the chain, each rerunnable alone.

  patap size cs --bits 5 --ifs 40u      hand sizing -> build/cs/sizing.json (also r2r, string, vtoi)
  patap netlist r2r --corner ss         ngspice decks for one corner -> build/r2r/netlist_ss/
  patap layout cs                       gdstk layout, merged by make -> build/cs/layout/<cell>.gds
  patap signoff cs [--gds FILE]         DRC (KLayout, Magic), LVS, R-C extraction, benches -> build/cs/signoff.json
  patap signoff cs --stop-at-first-miss the same, one step after another, none after the first miss
  patap signoff cs --short              the specification's short form (what CI runs): spec [short_form] points
  patap signoff cs --points tt/27       the short form at these PVT points only
  patap signoff vtoi                    the same for the V-to-I cell (its own benches) -> build/vtoi/signoff.json
  patap dnl cs --mc 40 --seed 11        Monte Carlo INL/DNL -> build/cs/mc.json
  patap check                           every figure against the spec table, and the unmet list
  patap compare [--no-build]            the three rivals side by side from their full sign-offs, and the winner on
                                        drawn, signed-off area -> docs/compare.md, build/compare.json
  patap milestone                       docs/milestone-1.md: hand prediction, limit and verdict of every row
  patap datasheet [block ...]           docs/datasheet/<block>.md and its plots and layout picture, from
                                        docs/signoff/<block>.json and the spec table (default: every drawn block)
"""
import argparse
import sys
from pathlib import Path

from . import blocks, flow, kit, spec
from .errors import PatapError
from .units import parse_current

# What each command reads of the kit, checked before it reads or writes anything else (kit.require): its numbers
# (the hand sizing's constants and patap's measured mismatch of it, so sizing and everything sized), or also its
# files (the model library in every deck, the DRC and LVS decks). `check` reads neither: it judges the figures
# of build/*/signoff.json against the spec table and prints the unmet list.
KIT_NEEDS = {"size": "numbers", "layout": "numbers", "milestone": "numbers",
             "netlist": "files", "dnl": "files", "signoff": "files", "check": None, "compare": "files",
             # the pins quote the sizing (its numbers); the layout picture draws the block when it is missing and
             # colours it with the kit's layer properties where the kit is installed, patap's own colours elsewhere
             "datasheet": "numbers"}


class _Parser(argparse.ArgumentParser):
    def error(self, message):  # one line, not the usage block: the message says what is wrong
        raise PatapError(message)


def _whole(text: str, flag: str) -> int:
    try:
        return int(text)
    except ValueError:
        raise PatapError(f"{flag} takes a whole number, got {text!r}") from None


def _parser() -> argparse.ArgumentParser:
    p = _Parser(prog="patap", description="weight-DAC sizing, layout and sign-off on SKY130")
    sub = p.add_subparsers(dest="command", required=True, parser_class=_Parser)

    def design(sp, names: str):
        sp.add_argument("block", help=names)
        sp.add_argument("--bits", default=None, help="resolution (default: the sized design, else 5)")
        sp.add_argument("--ifs", default=None, help="full-scale current, e.g. 40u (default 40u)")

    dacs = " | ".join(blocks.DACS)
    design(sub.add_parser("size", help="hand sizing -> build/<block>/sizing.json"), " | ".join(blocks.BLOCKS))
    sp = sub.add_parser("netlist", help="ngspice decks for one corner")
    design(sp, dacs)
    sp.add_argument("--corner", default="tt", help=" | ".join(c.name for c in spec.corners()))
    sp = sub.add_parser("layout", help="draw the block -> build/<block>/layout/")
    design(sp, " | ".join(blocks.BLOCKS))
    sp = sub.add_parser("signoff", help="DRC, LVS, R-C extraction, benches on the extracted netlist")
    design(sp, " | ".join(blocks.BLOCKS))
    sp.add_argument("--gds", default=None, help="sign off this GDS (top cell: the sizing's) instead of drawing one")
    sp.add_argument("--stop-at-first-miss", action="store_true",
                    help="run the steps one after another and none after the first miss (a designer iterating)")
    sp.add_argument("--short", action="store_true",
                    help="the specification's short form: benches at the spec's short-form PVT points, short Monte Carlo")
    sp.add_argument("--points", default=None,
                    help="the short form at these PVT points only, comma-separated (e.g. tt/27,ss/-40)")
    sp = sub.add_parser("dnl", help="Monte Carlo INL/DNL over all codes")
    design(sp, dacs)
    sp.add_argument("--mc", default=None, help="number of samples (default: the spec table's count)")
    sp.add_argument("--seed", default=None, help="seed (default: the spec table's)")
    sub.add_parser("check", help="figures of build/*/signoff.json against the spec table; the unmet list")
    sp = sub.add_parser("compare", help="the rivals side by side from their full sign-offs; the winner on area")
    sp.add_argument("--no-build", action="store_true",
                    help="sign nothing off: a rival without a current full sign-off is shown as not signed off")
    sp = sub.add_parser("milestone", help="write docs/milestone-1.md from the hand sizings and the spec table")
    sp.add_argument("--out", default=None, help="where to write it (default docs/milestone-1.md)")
    sp = sub.add_parser("datasheet", help="docs/datasheet/<block>.md with its plots and layout picture, from the "
                                          "committed full sign-off (docs/signoff/<block>.json) and the spec table")
    sp.add_argument("blocks", nargs="*", help=f"{' | '.join(blocks.BLOCKS)} (default: every drawn block)")
    sp.add_argument("--from", dest="summaries", default=None,
                    help="the folder of the summaries (default docs/signoff)")
    sp.add_argument("--out", default=None, help="the folder to write to (default docs/datasheet)")
    return p


def _design_args(args) -> dict:
    blocks.get(args.block)   # an unknown name fails here, before anything is read or written
    return {"name": args.block,
            "bits": _whole(args.bits, "--bits") if args.bits is not None else None,
            "ifs": parse_current(args.ifs) if args.ifs is not None else None}


def main(argv=None) -> int:
    try:
        args = _parser().parse_args(argv)
        if KIT_NEEDS[args.command]:
            kit.require(files=KIT_NEEDS[args.command] == "files")
        if args.command == "check":
            return flow.check()
        if args.command == "compare":
            return flow.compare(build=not args.no_build)
        if args.command == "datasheet":
            from .report import datasheet
            for name in args.blocks:
                blocks.get(name)      # an unknown name fails here, before anything is read or written
            datasheet.write(args.blocks, Path(args.summaries) if args.summaries else None,
                            Path(args.out) if args.out else None)
            return 0
        if args.command == "milestone":
            from .report import milestone
            milestone.write(Path(args.out) if args.out else None)
            return 0
        design = _design_args(args)
        if args.command == "size":
            flow.size(**design)
        elif args.command == "netlist":
            flow.netlist(corner=args.corner, **design)
        elif args.command == "layout":
            flow.layout(**design)
        elif args.command == "signoff":
            points = [p.strip() for p in args.points.split(",")] if args.points is not None else None
            if points is not None:
                spec.points(points)      # a malformed point is a one-line error before anything runs
            return flow.signoff(gds=Path(args.gds) if args.gds else None,
                                stop_at_first_miss=args.stop_at_first_miss, short=args.short, points=points,
                                **design)
        elif args.command == "dnl":
            count = _whole(args.mc, "--mc") if args.mc is not None else None
            seed = _whole(args.seed, "--seed") if args.seed is not None else None
            return flow.dnl(count=count, seed=seed, **design)
        return 0
    except PatapError as err:
        print(f"patap: error: {err}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
