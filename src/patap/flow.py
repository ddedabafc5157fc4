"""The chain, step by step: spec -> sizing -> netlist -> simulation -> layout -> sign-off -> figures.

Each step reads the JSON or files of the step before from build/<dac>/ and rebuilds them when they are missing
or were made for another design, so any step can be rerun alone.
"""
import time
from pathlib import Path

from . import check as spec_check
from . import spec
from .errors import PatapError
from .io import build_dir, read_json, write_json, write_text_atomic
from .netlist import render
from .simulate import cs as cs_sim
from .sizing import cs as cs_sizing

DEFAULT_BITS = 2          # the default design of the spine (issue 2); the rivals are 5-bit
DEFAULT_IFS = 40e-6       # the brief's full-scale reference


def sizing_path(dac: str) -> Path:
    return build_dir(dac) / "sizing.json"


def size(dac: str, bits: int | None = None, ifs: float | None = None) -> dict:
    """Hand sizing; writes build/<dac>/sizing.json only when the sizing succeeded."""
    sizing = cs_sizing.size(bits or DEFAULT_BITS, ifs or DEFAULT_IFS)
    write_json(sizing_path(dac), sizing)
    print(f"sized {sizing['cell']}: unit {sizing['unit_current'] * 1e6:.3f} uA, "
          f"cs {sizing['devices']['cs']['w']}/{sizing['devices']['cs']['l']} um, "
          f"cas {sizing['devices']['cas']['w']}/{sizing['devices']['cas']['l']} um, "
          f"predicted sigma(DNL) {sizing['predicted']['sigma_dnl_lsb']:.3f} LSB -> {sizing_path(dac)}")
    return sizing


def ensure_sizing(dac: str, bits: int | None = None, ifs: float | None = None) -> dict:
    """The current sizing, redone when asked for other bits or another full scale than the one on disk."""
    path = sizing_path(dac)
    if path.exists():
        sizing = read_json(path)
        if (bits is None or bits == sizing["bits"]) and (ifs is None or ifs == sizing["full_scale_current"]):
            return sizing
    return size(dac, bits, ifs)


def schematic_path(dac: str, sizing: dict) -> Path:
    return build_dir(dac) / "netlist" / f"{sizing['cell']}.spice"


def ensure_schematic(dac: str, sizing: dict) -> Path:
    """The schematic netlist (also the LVS reference), rewritten only when its text changes."""
    path = schematic_path(dac, sizing)
    text = render.cs_dac(sizing)
    if not path.exists() or path.read_text() != text:
        write_text_atomic(path, text)
    return path


def netlist(dac: str, corner: str, bits: int | None = None, ifs: float | None = None) -> dict:
    """The schematic netlist and every bench deck of one corner, in build/<dac>/netlist_<corner>/."""
    sizing = ensure_sizing(dac, bits, ifs)
    ensure_schematic(dac, sizing)
    written = cs_sim.netlist_decks(sizing, corner, build_dir(dac) / f"netlist_{corner}")
    for name, path in written.items():
        print(f"{name:14} {path}")
    return written


def dnl(dac: str, count: int | None = None, seed: int | None = None, bits: int | None = None,
        ifs: float | None = None) -> int:
    """Monte Carlo INL/DNL of the schematic over all codes -> build/<dac>/mc.json; 1 when a limit is missed."""
    sizing = ensure_sizing(dac, bits, ifs)
    dac_path = ensure_schematic(dac, sizing)
    mc = cs_sim.mc_figures(sizing, dac_path, sizing["cell"], count=count, seed=seed,
                           out_dir=build_dir(dac) / "mc")
    summary = {k: v for k, v in mc.items() if k not in ("samples",)}
    write_json(build_dir(dac) / "mc.json", mc)
    rows = [spec_check.judge(spec.row(r), [(mc[k], f"{mc['count']} samples, seed {mc['seed']}")])
            for r, k in (("dnl_abs_max", "dnl_abs_max"), ("inl_abs_max", "inl_abs_max"),
                         ("monotonic", "monotonic"))]
    print(f"Monte Carlo {summary['corner']} {summary['count']} samples seed {summary['seed']}: "
          f"|INL| max {mc['inl_abs_max']:.3f} LSB, |DNL| max {mc['dnl_abs_max']:.3f} LSB, "
          f"monotonic {mc['monotonic']} -> {build_dir(dac) / 'mc.json'}")
    for r in rows:
        print(f"  {r.id:14} {r.status}")
    return 0 if all(r.status == spec_check.PASS for r in rows) else 1


def check() -> int:
    """Print every figure of build/*/signoff.json against the table, and the unmet list; 1 on a CI problem."""
    unmet = spec.unmet()
    found = sorted(Path("build").glob("*/signoff.json"))
    if not found:
        print("no build/*/signoff.json yet: run `patap signoff cs` first")
        print(spec_check.report([], unmet))
        return 0
    status = 0
    for path in found:
        results = spec_check.evaluate(read_json(path))
        print(f"== {path}")
        print(spec_check.report(results, unmet))
        for problem in spec_check.problems(results, unmet):
            print(f"CI problem: {problem}")
            status = 1
    return status


class StepTimer:
    """Wall time of each step, reported in signoff.json and printed as the flow goes."""

    def __init__(self):
        self.times: dict[str, float] = {}

    def __call__(self, name: str):
        timer = self

        class _Step:
            def __enter__(self):
                self.start = time.monotonic()
                print(f"[{name}] ...", flush=True)

            def __exit__(self, *exc):
                timer.times[name] = round(time.monotonic() - self.start, 2)
                print(f"[{name}] {timer.times[name]:.1f} s", flush=True)

        return _Step()


