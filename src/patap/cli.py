"""patap's command line: one sub-command per step of the chain, each rerunnable alone.

  patap size cs --bits 2 --ifs 40u      hand sizing -> build/cs/sizing.json
  patap netlist cs --corner ss          ngspice decks for one corner -> build/cs/netlist/
  patap layout cs                       gdstk layout, merged by make -> build/cs/layout/<cell>.gds
  patap signoff cs --bits 2             DRC (KLayout, Magic), LVS, R-C extraction, benches -> build/cs/signoff.json
  patap dnl cs --mc 40 --seed 11        Monte Carlo INL/DNL -> build/cs/mc.json
  patap check                           every figure against the spec table, and the unmet list
"""
import argparse
import sys

from . import flow, spec
from .errors import PatapError
from .units import parse_current

DACS = ("cs", "r2r", "string")
BUILT = ("cs",)
PLANTS = ("spacing", "short", "open", "missize", "no-ring")


class _Parser(argparse.ArgumentParser):
    def error(self, message):  # one line, not the usage block: the message says what is wrong
        raise PatapError(message)


def _dac(name: str) -> str:
    if name not in DACS:
        raise PatapError(f"unknown DAC {name!r}: choose one of {', '.join(DACS)}")
    if name not in BUILT:
        raise PatapError(f"DAC {name!r} is not built yet: patap builds {', '.join(BUILT)} so far")
    return name


def _whole(text: str, flag: str) -> int:
    try:
        return int(text)
    except ValueError:
        raise PatapError(f"{flag} takes a whole number, got {text!r}") from None


def _parser() -> argparse.ArgumentParser:
    p = _Parser(prog="patap", description="weight-DAC sizing, layout and sign-off on SKY130")
    sub = p.add_subparsers(dest="command", required=True, parser_class=_Parser)

    def design(sp):
        sp.add_argument("dac", help="cs | r2r | string")
        sp.add_argument("--bits", default=None, help="resolution (default: the sized design, else 2)")
        sp.add_argument("--ifs", default=None, help="full-scale current, e.g. 40u (default 40u)")

    design(sub.add_parser("size", help="hand sizing -> build/<dac>/sizing.json"))
    sp = sub.add_parser("netlist", help="ngspice decks for one corner")
    design(sp)
    sp.add_argument("--corner", default="tt", help="tt | ss | ff")
    sp = sub.add_parser("layout", help="draw the DAC -> build/<dac>/layout/")
    design(sp)
    sp.add_argument("--plant", default=None, choices=PLANTS, help="draw one planted fault")
    sp = sub.add_parser("signoff", help="DRC, LVS, R-C extraction, benches on the extracted netlist")
    design(sp)
    sp.add_argument("--plant", default=None, choices=PLANTS, help="sign off a layout with one planted fault")
    sp = sub.add_parser("dnl", help="Monte Carlo INL/DNL over all codes")
    design(sp)
    sp.add_argument("--mc", default=None, help="number of samples (default: the spec table's count)")
    sp.add_argument("--seed", default=None, help="seed (default: the spec table's)")
    sub.add_parser("check", help="figures of build/*/signoff.json against the spec table; the unmet list")
    return p


def _design_args(args) -> dict:
    return {"dac": _dac(args.dac),
            "bits": _whole(args.bits, "--bits") if args.bits is not None else None,
            "ifs": parse_current(args.ifs) if args.ifs is not None else None}


def main(argv=None) -> int:
    try:
        args = _parser().parse_args(argv)
        if args.command == "check":
            return flow.check()
        design = _design_args(args)
        if args.command == "size":
            flow.size(**design)
        elif args.command == "netlist":
            flow.netlist(corner=spec.corner(args.corner).name, **design)
        elif args.command == "layout":
            flow.layout(plant=args.plant, **design)
        elif args.command == "signoff":
            return flow.signoff(plant=args.plant, **design)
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
