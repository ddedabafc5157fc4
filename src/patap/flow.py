"""The chain, step by step: spec -> sizing -> netlist -> simulation -> layout -> sign-off -> figures.

Each step reads the JSON or files of the step before from build/<dac>/ and rebuilds them when they are missing
or were made for another design, so any step can be rerun alone.
"""
import time
from contextlib import contextmanager
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import check as spec_check
from . import layout as draw
from . import spec
from .area import drawn_area_um2, klayout_area_um2
from .layout import checks as layout_checks
from .signoff.flow import signoff as tool_signoff
from .io import build_dir, cores, read_json, write_json, write_text_atomic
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
    """The schematic netlist and every bench deck of one corner, self-contained in build/<dac>/netlist_<corner>/."""
    sizing = ensure_sizing(dac, bits, ifs)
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
    write_json(build_dir(dac) / "mc.json", mc)
    rows = [spec_check.judge(spec.row(r), [(mc[k], f"{mc['count']} samples, seed {mc['seed']}")])
            for r, k in (("dnl_abs_max", "dnl_abs_max"), ("inl_abs_max", "inl_abs_max"),
                         ("monotonic", "monotonic"))]
    print(f"Monte Carlo {mc['corner']} {mc['count']} samples seed {mc['seed']}: "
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

    @contextmanager
    def __call__(self, name: str):
        start = time.monotonic()
        print(f"[{name}] ...", flush=True)
        yield
        self.times[name] = round(time.monotonic() - start, 2)
        print(f"[{name}] {self.times[name]:.1f} s", flush=True)


def layout(dac: str, plant: str | None = None, bits: int | None = None, ifs: float | None = None) -> Path:
    """Draw the DAC (make merges one GDS per cell) -> build/<dac>/layout/<cell>.gds, or a planted copy."""
    sizing = ensure_sizing(dac, bits, ifs)
    gds = draw.build(dac, sizing_path(dac), _root(dac, plant) / "layout", plant=plant)
    print(f"layout {sizing['cell']}{' with planted fault ' + plant if plant else ''} -> {gds}")
    return gds


def _root(dac: str, plant: str | None) -> Path:
    """A planted fault gets its own folder, so it never overwrites the clean design's results."""
    return build_dir(dac) / f"plant_{plant}" if plant else build_dir(dac)


def _figure_view(fig: dict) -> dict:
    """The figures signoff.json keeps per point (the full per-code vectors stay in the run folders' JSON)."""
    keep = ("full_scale_current", "supply_current", "zero_code_current", "v_iref", "lsb", "inl", "dnl",
            "inl_abs_max", "dnl_abs_max", "monotonic", "dnl_carries", "check")
    return {k: fig[k] for k in keep if k in fig}


def signoff(dac: str, plant: str | None = None, bits: int | None = None, ifs: float | None = None) -> int:
    """Build what is missing, sign the layout off and rerun the benches on its extracted R-C netlists.

    Writes <root>/signoff.json and returns 1 when any step misses: a DRC error on either deck, an LVS that is
    not a clean unique match, an open guard ring, a drawn area KLayout disagrees with, or a binding spec row
    missed that is not on the unmet list.
    """
    timer = StepTimer()
    root = _root(dac, plant)
    with timer("sizing"):
        sizing = ensure_sizing(dac, bits, ifs)
        schematic = ensure_schematic(dac, sizing)
    cell = sizing["cell"]
    corners = spec.corners()
    with ThreadPoolExecutor(max_workers=2) as pool:
        # the schematic benches need no layout: they run while the layout is drawn and signed off
        schematic_job = pool.submit(_schematic_benches, sizing, schematic, root / "sim", timer)
        with timer("layout"):
            gds = draw.build(dac, sizing_path(dac), root / "layout", plant=plant)
        with timer("layout_checks"):
            ring_ok, ring_msg = layout_checks.guard_ring_closed(gds, cell)
            area = drawn_area_um2(gds, cell)
            area_klayout = klayout_area_um2(gds, cell)
        with timer("drc_lvs_rcx"):
            tools = tool_signoff(gds, cell, schematic, root / "signoff", rc_styles=[c.rc_style for c in corners])
        with timer("extracted_benches"):
            extracted = _extracted_benches(sizing, tools, corners, root / "sim")
        schematic_figs, mc = schematic_job.result()

    figures = {c.name: {"schematic": {t: _figure_view(f) for t, f in schematic_figs[c.name].items()}}
               for c in corners}
    for name, temps in extracted.items():
        figures[name]["extracted"] = {t: _figure_view(f) for t, f in temps.items()}
    result = {
        "dac": dac, "cell": cell, "bits": sizing["bits"], "plant": plant, "gds": str(gds),
        "drc": {"klayout": tools["drc_klayout"]["errors"], "magic": tools["drc_magic"]["errors"],
                "klayout_rules": tools["drc_klayout"]["rules"], "magic_rules": tools["drc_magic"]["rules"]},
        # lvs.match is the sign-off verdict: a unique match AND no property, pin or empty-cell error
        "lvs": {**{k: v for k, v in tools["lvs"].items() if k not in ("passed", "match")},
                "unique_match": tools["lvs"]["match"], "match": bool(tools["lvs"]["passed"])},
        "layout_checks": {"guard_ring": {"ok": ring_ok, "message": ring_msg}},
        "area_um2": area["area_um2"], "area": {**area, "klayout_area_um2": area_klayout},
        "rc_style": {c.name: c.rc_style for c in corners},
        "rc": tools["rc"],
        "figures": figures,
        "mc": {k: v for k, v in mc.items() if k != "samples"},
        "seconds": {**timer.times, **{f"tool_{k}": v for k, v in tools["seconds"].items()}},
    }
    misses = signoff_misses(result)
    result["misses"] = misses
    result["passed"] = not misses
    write_json(root / "signoff.json", result)
    _print_signoff(result, root / "signoff.json")
    return 0 if result["passed"] else 1


def _schematic_benches(sizing: dict, schematic: Path, out: Path, timer: StepTimer):
    with timer("schematic_benches"):
        figs = cs_sim.figures(sizing, schematic, sizing["cell"], out_dir=out, rc_tag="schematic",
                              workers=cores())
        mc = cs_sim.mc_figures(sizing, schematic, sizing["cell"], out_dir=out)
    return figs, mc


def _extracted_benches(sizing: dict, tools: dict, corners, out: Path) -> dict:
    """Each corner runs on the R-C netlist of the extraction style the spec table pairs with it."""
    runnable = [c for c in corners if tools["rc"][c.rc_style]["netlist"]]  # a failed extraction is a miss
    with ThreadPoolExecutor(max_workers=max(1, len(runnable))) as pool:
        jobs = {c.name: pool.submit(cs_sim.figures, sizing, Path(tools["rc"][c.rc_style]["netlist"]), sizing["cell"],
                                    corners=[c.name], out_dir=out, rc_tag=f"extracted_{c.name}",
                                    workers=cores())
                for c in runnable}
        return {name: job.result()[name] for name, job in jobs.items()}


AREA_AGREEMENT = 1e-6  # gdstk and KLayout read the same polygons: their boxes agree to rounding


def signoff_misses(result: dict) -> list[str]:
    misses = []
    if result["drc"]["klayout"]:
        misses.append(f"KLayout DRC: {result['drc']['klayout']} errors {result['drc']['klayout_rules']}")
    if result["drc"]["magic"]:
        misses.append(f"Magic DRC: {result['drc']['magic']} errors {result['drc']['magic_rules']}")
    if not result["lvs"]["match"]:
        misses.append(f"LVS: {result['lvs'].get('summary', 'no clean unique match')}")
    for style, rc in result.get("rc", {}).items():
        if not rc.get("netlist"):
            misses.append(f"R-C extraction {style}: {rc.get('error', 'no netlist')}")
    for corner, views in result.get("figures", {}).items():
        if "extracted" not in views:
            misses.append(f"{corner}: no benches on the extracted netlist")
    if not result["layout_checks"]["guard_ring"]["ok"]:
        misses.append(f"guard ring: {result['layout_checks']['guard_ring']['message']}")
    a, k = result["area"]["area_um2"], result["area"]["klayout_area_um2"]
    if abs(a - k) > AREA_AGREEMENT * max(a, k):
        misses.append(f"drawn area {a:.3f} um2 (gdstk) but {k:.3f} um2 (KLayout)")
    unmet = spec.unmet()
    for r in spec_check.evaluate(result):
        if r.row["kind"] == "binding" and r.status != spec_check.PASS and r.id not in unmet:
            misses.append(f"spec row {r.id}: {r.status}, {spec_check.fmt(r.worst)} at {r.where}")
    return misses


def _print_signoff(result: dict, path: Path) -> None:
    print(f"signoff {result['cell']}{' (planted: ' + result['plant'] + ')' if result['plant'] else ''}: "
          f"DRC KLayout {result['drc']['klayout']}, Magic {result['drc']['magic']}; LVS "
          f"{'match' if result['lvs']['match'] else 'MISMATCH'}; guard ring "
          f"{'closed' if result['layout_checks']['guard_ring']['ok'] else 'OPEN'}; "
          f"area {result['area_um2']:.1f} um2")
    for corner, views in result["figures"].items():
        for view, temps in views.items():
            fs = [f["full_scale_current"] * 1e6 for f in temps.values()]
            print(f"  {corner} {view:10} full scale {min(fs):.3f}..{max(fs):.3f} uA, |INL| "
                  f"{max(f['inl_abs_max'] for f in temps.values()):.3f}, |DNL| "
                  f"{max(f['dnl_abs_max'] for f in temps.values()):.3f} LSB")
    print("  step times: " + ", ".join(f"{k} {v:.1f} s" for k, v in result["seconds"].items()))
    for miss in result["misses"]:
        print(f"  MISS: {miss}")
    print(f"{'PASSED' if result['passed'] else 'FAILED'} -> {path}")
