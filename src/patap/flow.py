"""The chain, step by step: spec -> sizing -> netlist -> simulation -> layout -> sign-off -> figures.

Each step reads the JSON or files of the step before from build/<block>/ and rebuilds them when they are
missing or were made for another design, so any step can be rerun alone. Every block-specific part comes
through the block registry (patap.blocks): nothing here names a rival.
"""
import hashlib
import time
from contextlib import contextmanager
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import gdstk

from . import blocks
from . import check as spec_check
from . import layout as draw
from . import spec
from .area import drawn_area_um2, klayout_area_um2
from .errors import PatapError
from .io import build_dir, cores, quiet_c_stderr, read_json, write_json, write_text_atomic
from .layout import checks as layout_checks
from .signoff.flow import signoff as tool_signoff
from .simulate import dac as benches

DEFAULT_IFS = 40e-6       # the brief's full-scale reference


def sizing_path(name: str) -> Path:
    return build_dir(name) / "sizing.json"


def _bits(block: blocks.Block, bits: int | None) -> int:
    bits = block.default_bits if bits is None else bits
    if bits not in block.bits_range:
        raise PatapError(f"{block.name}: {bits} bits is not supported; it is sized for {block.bits_range.start} "
                         f"to {block.bits_range.stop - 1} bits")
    return bits


def size(name: str, bits: int | None = None, ifs: float | None = None) -> dict:
    """Hand sizing; writes build/<block>/sizing.json only when the sizing succeeded."""
    block = blocks.get(name)
    sizing = block.size(_bits(block, bits), ifs or DEFAULT_IFS)
    write_json(sizing_path(name), sizing)
    p = sizing["predicted"]
    carries = p.get("sigma_dnl_lsb") or {}
    major = list(carries)[-1] if carries else None
    print(f"sized {sizing['cell']}: iref {sizing['reference_current'] * 1e6:.3f} uA, predicted area "
          f"{p['area_um2']:.0f} um2, supply {p['supply_current'] * 1e6:.2f} uA"
          + (f", sigma(DNL {major}) {carries[major]:.3f} LSB" if major else "")
          + f" -> {sizing_path(name)}")
    return sizing


def ensure_sizing(name: str, bits: int | None = None, ifs: float | None = None) -> dict:
    """The current sizing, redone when asked for other bits or another full scale than the one on disk."""
    path = sizing_path(name)
    if path.exists():
        sizing = read_json(path)
        if (bits is None or bits == sizing["bits"]) and (ifs is None or ifs == sizing["full_scale_current"]):
            return sizing
    return size(name, bits, ifs)


def schematic_path(name: str, sizing: dict) -> Path:
    return build_dir(name) / "netlist" / f"{sizing['cell']}.spice"


def ensure_schematic(block: blocks.Block, sizing: dict) -> Path:
    """The schematic netlist (also the LVS reference), rewritten only when its text changes."""
    path = schematic_path(block.name, sizing)
    text = block.schematic(sizing)
    if not path.exists() or path.read_text() != text:
        write_text_atomic(path, text)
    return path


def netlist(name: str, corner: str, bits: int | None = None, ifs: float | None = None) -> dict:
    """The schematic netlist and every bench deck of one corner, self-contained in build/<dac>/netlist_<corner>/."""
    block = blocks.dac(name)
    corner = spec.corner(corner).name
    sizing = ensure_sizing(name, bits, ifs)
    written = benches.netlist_decks(block, sizing, corner, build_dir(name) / f"netlist_{corner}")
    for key, path in written.items():
        print(f"{key:14} {path}")
    return written


def dnl(name: str, count: int | None = None, seed: int | None = None, bits: int | None = None,
        ifs: float | None = None) -> int:
    """Monte Carlo INL/DNL of the schematic over all codes -> build/<dac>/mc.json; 1 when a limit is missed."""
    block = blocks.dac(name)
    sizing = ensure_sizing(name, bits, ifs)
    dac_path = ensure_schematic(block, sizing)
    mc = benches.mc_figures(block, sizing, dac_path, sizing["cell"], count=count, seed=seed,
                            out_dir=build_dir(name) / "mc")
    write_json(build_dir(name) / "mc.json", mc)
    values = spec_check.measured_values({"block": name, "mc": mc})
    ids = ("dnl_abs_max", "inl_abs_max", "monotonic", "dnl_sigma_major_carry", "full_scale_sigma_rel")
    rows = [spec_check.judge(spec.row(r), values[r]) for r in ids]
    print(f"Monte Carlo {mc['corner']} {mc['count']} samples seed {mc['seed']}: "
          f"|INL| max {mc['inl_abs_max']:.3f} LSB, |DNL| max {mc['dnl_abs_max']:.3f} LSB, "
          f"monotonic {mc['monotonic']} -> {build_dir(name) / 'mc.json'}")
    unmet = spec.unmet(name)
    for r in rows:
        print(f"  {r.id:24} {spec_check.fmt(r.worst):>10}  {r.status}{'  (on the unmet list)' if r.id in unmet else ''}")
    return 0 if all(r.status == spec_check.PASS or r.id in unmet for r in rows) else 1


def check() -> int:
    """Print every figure of build/*/signoff.json against the table, and the unmet list; 1 on a CI problem."""
    found = sorted(Path("build").glob("*/signoff.json"))
    if not found:
        print("no build/*/signoff.json yet: run `patap signoff cs` first")
        print(spec_check.report([], spec.unmet()))
        return 0
    status = 0
    for path in found:
        data = read_json(path)
        results = spec_check.evaluate(data)
        unmet = spec.unmet(data.get("block"))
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


def layout(name: str, plant: str | None = None, bits: int | None = None, ifs: float | None = None) -> Path:
    """Draw the DAC (make merges one GDS per cell) -> build/<dac>/layout/<cell>.gds, or a planted copy."""
    block = blocks.get(name)
    sizing = ensure_sizing(name, bits, ifs)
    gds = draw.build(block, sizing_path(name), _root(name, plant) / "layout", plant=plant)
    print(f"layout {sizing['cell']}{' with planted fault ' + plant if plant else ''} -> {gds}")
    return gds


def _root(name: str, plant: str | None, user_gds: Path | None = None) -> Path:
    """A planted fault or a user's layout gets its own folder: neither ever overwrites the drawn design's results."""
    if user_gds is not None:
        return build_dir(name) / f"user_{user_gds.stem}"
    return build_dir(name) / f"plant_{plant}" if plant else build_dir(name)


def _figure_view(fig: dict) -> dict:
    """The figures signoff.json keeps per point (the full per-code vectors stay in the run folders' JSON)."""
    keep = ("full_scale_current", "supply_current", "vdd_current", "zero_code_current", "v_iref", "lsb", "inl",
            "dnl", "inl_abs_max", "dnl_abs_max", "monotonic", "dnl_carries", "output_compliance_v",
            "compliance_check", "check")
    return {k: fig[k] for k in keep if k in fig}


def _sha256(path: Path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def user_layout(gds, cell: str) -> Path:
    """A layout the user supplies: it must exist and hold the sizing's top cell; patap only reads it."""
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise PatapError(f"--gds {gds}: no such file")
    try:
        with quiet_c_stderr():
            cells = {c.name for c in gdstk.read_gds(str(gds)).cells}
    except Exception as err:  # gdstk raises plain RuntimeError on a file that is not GDS
        raise PatapError(f"--gds {gds}: not a readable GDS file ({err})") from None
    if cell not in cells:
        raise PatapError(f"--gds {gds}: no top cell {cell!r} (the sizing's cell); it holds "
                         f"{', '.join(sorted(cells)) or 'no cells'}")
    return gds


def signoff(name: str, plant: str | None = None, bits: int | None = None, ifs: float | None = None,
            gds: Path | None = None) -> int:
    """Build what is missing, sign the layout off and rerun the benches on its extracted R-C netlists.

    With `gds`, the layout is the user's file (its top cell is the sizing's cell): it is read, never drawn or
    written. Writes <root>/signoff.json and returns 1 when any step misses: a DRC error on either deck, an LVS
    that is not a clean unique match, an open guard ring, a drawn area KLayout disagrees with, or a gating spec
    row missed that is not on the unmet list.
    """
    block = blocks.dac(name)
    if gds is not None and plant is not None:
        raise PatapError("--gds and --plant do not go together: a planted fault is drawn by patap")
    timer = StepTimer()
    with timer("sizing"):
        sizing = ensure_sizing(name, bits, ifs)
        schematic = ensure_schematic(block, sizing)
    cell = sizing["cell"]
    user_gds = user_layout(gds, cell) if gds is not None else None
    if user_gds is None and block.cells is None:
        raise PatapError(f"{name} has no layout generator yet: sign off your own with "
                         f"`patap signoff {name} --gds FILE`")
    user_hash = _sha256(user_gds) if user_gds else None
    root = _root(name, plant, user_gds)
    corners = spec.corners()
    with ThreadPoolExecutor(max_workers=2) as pool:
        # the schematic benches need no layout: they run while the layout is drawn and signed off
        schematic_job = pool.submit(_schematic_benches, block, sizing, schematic, root / "sim", timer)
        with timer("layout"):
            layout_gds = user_gds or draw.build(block, sizing_path(name), root / "layout", plant=plant)
        with timer("layout_checks"):
            ring_ok, ring_msg = layout_checks.guard_ring_closed(layout_gds, cell)
            area = drawn_area_um2(layout_gds, cell)
            area_klayout = klayout_area_um2(layout_gds, cell)
        with timer("drc_lvs_rcx"):
            tools = tool_signoff(layout_gds, cell, schematic, root / "signoff",
                                 rc_styles=[c.rc_style for c in corners])
        with timer("extracted_benches"):
            extracted = _extracted_benches(block, sizing, tools, corners, root / "sim")
        schematic_figs, mc = schematic_job.result()
    if user_gds is not None and _sha256(user_gds) != user_hash:
        raise PatapError(f"--gds {user_gds} changed during the sign-off; its verdict would be about another file")

    figures = {c.name: {"schematic": {t: _figure_view(f) for t, f in schematic_figs[c.name].items()}}
               for c in corners}
    for corner_name, temps in extracted.items():
        figures[corner_name]["extracted"] = {t: _figure_view(f) for t, f in temps.items()}
    result = {
        "block": name, "cell": cell, "bits": sizing["bits"], "plant": plant, "gds": str(layout_gds),
        "gds_source": "user" if user_gds else "drawn", "gds_sha256": user_hash or _sha256(layout_gds),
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
        "predicted": sizing.get("predicted", {}),
        "seconds": {**timer.times, **{f"tool_{k}": v for k, v in tools["seconds"].items()}},
    }
    misses = signoff_misses(result)
    result["misses"] = misses
    result["passed"] = not misses
    write_json(root / "signoff.json", result)
    _print_signoff(result, root / "signoff.json")
    return 0 if result["passed"] else 1


def _schematic_benches(block, sizing: dict, schematic: Path, out: Path, timer: StepTimer):
    with timer("schematic_benches"):
        figs = benches.figures(block, sizing, schematic, sizing["cell"], out_dir=out, rc_tag="schematic",
                               workers=cores())
        mc = benches.mc_figures(block, sizing, schematic, sizing["cell"], out_dir=out)
    return figs, mc


def _extracted_benches(block, sizing: dict, tools: dict, corners, out: Path) -> dict:
    """Each corner runs on the R-C netlist of the extraction style the spec table pairs with it."""
    runnable = [c for c in corners if tools["rc"][c.rc_style]["netlist"]]  # a failed extraction is a miss
    with ThreadPoolExecutor(max_workers=max(1, len(runnable))) as pool:
        jobs = {c.name: pool.submit(benches.figures, block, sizing, Path(tools["rc"][c.rc_style]["netlist"]),
                                    sizing["cell"], corners=[c.name], out_dir=out, rc_tag=f"extracted_{c.name}",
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
    unmet = spec.unmet(result.get("block"))
    for r in spec_check.evaluate(result):
        if r.gates and r.status != spec_check.PASS and r.id not in unmet:
            misses.append(f"spec row {r.id}: {r.status}, {spec_check.fmt(r.worst)} at {r.where}")
    return misses


def _print_signoff(result: dict, path: Path) -> None:
    print(f"signoff {result['cell']}{' (planted: ' + result['plant'] + ')' if result['plant'] else ''}"
          f"{' (user layout ' + result['gds'] + ')' if result['gds_source'] == 'user' else ''}: "
          f"DRC KLayout {result['drc']['klayout']}, Magic {result['drc']['magic']}; LVS "
          f"{'match' if result['lvs']['match'] else 'MISMATCH'}; guard ring "
          f"{'closed' if result['layout_checks']['guard_ring']['ok'] else 'OPEN'}; "
          f"area {result['area_um2']:.1f} um2")
    for corner, views in result["figures"].items():
        for view, temps in views.items():
            fs = [f["full_scale_current"] * 1e6 for f in temps.values()]
            print(f"  {corner} {view:10} full scale {min(fs):.3f}..{max(fs):.3f} uA, |INL| "
                  f"{max(f['inl_abs_max'] for f in temps.values()):.3f}, |DNL| "
                  f"{max(f['dnl_abs_max'] for f in temps.values()):.3f} LSB, compliance "
                  f"{max(f['output_compliance_v'] for f in temps.values()):.3f} V")
    print("  step times: " + ", ".join(f"{k} {v:.1f} s" for k, v in result["seconds"].items()))
    for miss in result["misses"]:
        print(f"  MISS: {miss}")
    print(f"{'PASSED' if result['passed'] else 'FAILED'} -> {path}")
