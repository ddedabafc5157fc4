"""The chain, step by step: spec -> sizing -> netlist -> simulation -> layout -> sign-off -> figures.

Each step reads the JSON or files of the step before from build/<block>/ and rebuilds them when they are
missing or were made for another design, so any step can be rerun alone. Every block-specific part comes
through the block registry (patap.blocks): nothing here names a rival.
"""
import hashlib
import json
import shutil
import time
from contextlib import contextmanager
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import gdstk

from . import blocks, kit
from . import check as spec_check
from . import layout as draw
from . import spec, spice
from .area import drawn_area_um2, drawn_split_um2, klayout_area_um2
from .errors import PatapError, attempt
from .io import build_dir, quiet_c_stderr, read_json, write_bytes_atomic, write_json, write_text_atomic
from .layout import checks as layout_checks
from .layout.digest import geometry_sha256
from .report import signoff_summary
from .signoff.flow import signoff as tool_signoff
from .simulate import dac as dac_benches
from .simulate.plan import signoff_plan

IFS_DEFAULT = 40e-6       # the specification's full-scale reference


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
    return _write_sizing(name, block.size(_bits(block, bits), ifs or IFS_DEFAULT))


def _write_sizing(name: str, sizing: dict) -> dict:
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
    """The current sizing: sized again (a fraction of a second) for the bits and full scale asked for, else those
    on disk, and written only when it differs from the file, so that a step never runs on a stale sizing."""
    path = sizing_path(name)
    on_disk = read_json(path) if path.exists() else None
    if on_disk is not None:
        bits = on_disk.get("bits") if bits is None else bits
        ifs = on_disk.get("full_scale_current") if ifs is None else ifs
    block = blocks.get(name)
    fresh = json.loads(json.dumps(block.size(_bits(block, bits), ifs or IFS_DEFAULT)))
    return _write_sizing(name, fresh) if fresh != on_disk else fresh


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
    written = dac_benches.netlist_decks(block, sizing, corner, build_dir(name) / f"netlist_{corner}")
    for key, path in written.items():
        print(f"{key:14} {path}")
    return written


def dnl(name: str, count: int | None = None, seed: int | None = None, bits: int | None = None,
        ifs: float | None = None) -> int:
    """Monte Carlo INL/DNL of the schematic at every PVT point -> build/<dac>/mc.json; 1 when a limit is missed."""
    block = blocks.dac(name)
    sizing = ensure_sizing(name, bits, ifs)
    dac_path = ensure_schematic(block, sizing)
    count = spec.monte_carlo()["count"] if count is None else count
    # the specification's DNL bench (outputs at VDD/2); the tap load runs in the sign-off's short form
    mc = dac_benches.mc_figures(block, sizing, dac_path, sizing["cell"], count=count, seed=seed,
                            out_dir=build_dir(name) / "mc", loads=("vdd2",))
    write_json(build_dir(name) / "mc.json", mc)
    values = spec_check.measured_values({"block": name, "mc": {"schematic": mc}})
    ids = ("dnl_abs_max", "inl_abs_max", "monotonic", "dnl_sigma_major_carry", "full_scale_sigma_rel",
           "full_scale_current")
    rows = [spec_check.judge(spec.row(r), values[r]) for r in ids]
    print(f"Monte Carlo {mc['count']} samples seed {mc['seed']} at {len(mc['points'])} PVT points "
          f"-> {build_dir(name) / 'mc.json'}")
    print(mc_table(mc))
    unmet = spec.unmet(name)
    for r in rows:
        print(f"  {r.id:24} {spec_check.fmt(r.worst):>10}  {r.status}{'  (on the unmet list)' if r.id in unmet else ''}"
              f"  {r.where}")
    return 0 if all(r.status == spec_check.PASS or r.id in unmet for r in rows) else 1


def mc_table(mc: dict, load: str = "vdd2") -> str:
    """One line per PVT point: worst INL/DNL, the two highest carries' sigmas (and the hand prediction of the
    major one), monotonic samples, full scale."""
    first = next(iter(mc["points"].values()))[load]
    carries = list(first["sigma_dnl_carries_lsb"])[-2:]
    head = "".join(f"{'s(' + c + ')':>10}" for c in carries)
    lines = [f"  {'point':8} {'|INL|':>6} {'|DNL|':>6}{head} {'hand':>6} {'mono':>5} {'FS mean':>8} {'sigma':>6} "
             f"{'min':>7} {'max':>7}  (LSB, uA, %)"]
    for point, p in mc["points"].items():
        s = p[load]
        # the point's own hand prediction where the block makes one per PVT point (cs), else the block's one
        # (r2r: resistor ratios, the same at every point)
        hand = ((p.get("predicted") or {}).get("sigma_dnl_lsb")
                or mc.get("predicted_sigma_dnl_lsb") or {}).get(s["major_carry"])
        sigmas = "".join(f"{s['sigma_dnl_carries_lsb'][c] or float('nan'):10.3f}" for c in carries)
        lines.append(f"  {point:8} {s['inl_abs_max']:6.3f} {s['dnl_abs_max']:6.3f}{sigmas} "
                     f"{hand if hand is not None else float('nan'):6.3f} "
                     f"{s['monotonic_count']:>2}/{s['count']:<2} {1e6 * s['full_scale_mean']:8.3f} "
                     f"{100 * (s['full_scale_sigma_rel'] or float('nan')):6.2f} {1e6 * s['full_scale_min']:7.3f} "
                     f"{1e6 * s['full_scale_max']:7.3f}")
    return "\n".join(lines)


def check() -> int:
    """Print every figure of build/*/signoff.json against the table, then the whole unmet list; 1 on a CI problem."""
    found = sorted(Path("build").glob("*/signoff.json"))
    if not found:
        print("no build/*/signoff.json yet: run `patap signoff cs` first")
    status = 0
    for path in found:
        data = read_json(path)
        results = spec_check.evaluate(data)
        unmet = spec.unmet(data.get("block"))
        print(f"== {path} ({data.get('form', 'full')} form at {', '.join(data.get('points') or ['?'])})")
        print(spec_check.report(results, unmet, data.get("block")))
        for problem in spec_check.problems(results, unmet):
            print(f"CI problem: {problem}")
            status = 1
        problems = summary_problems(data)
        for problem in problems[:SUMMARY_PROBLEMS_PRINTED]:
            print(f"CI problem: {problem}")
        if len(problems) > SUMMARY_PROBLEMS_PRINTED:
            print(f"CI problem: ... and {len(problems) - SUMMARY_PROBLEMS_PRINTED} more against the full sign-off")
        if problems:
            status = 1
        elif data.get("gds_source") == "drawn":
            print(f"against docs/signoff/{data.get('block')}.json (the committed full sign-off): every figure at "
                  f"the {len(data.get('points') or [])} points agrees, the key is current")
    print(unmet_list_text())
    return status


SUMMARY_PROBLEMS_PRINTED = 20


def summary_problems(data: dict) -> list[str]:
    """A drawn design's sign-off (short or full) held against its committed full sign-off: the summary is there
    and is patap's own (its digest), its key is that of the sources as they are, and every figure of the run
    equals the full run's at the same point and sample. A user's layout (--gds) is not held to it."""
    if data.get("gds_source") != "drawn":
        return []
    block = data.get("block")
    try:
        summary = signoff_summary.read(block)
    except PatapError as err:
        return [str(err)]
    where = signoff_summary.summary_path(block)
    out = [f"{where}: {p}" for p in signoff_summary.digest_problems(summary)]
    changed = signoff_summary.stale(summary)
    if changed:
        out.append(f"{where}: the design changed since its full sign-off ({'; '.join(changed)}): run `patap "
                   f"signoff {block}` and commit its summary")
    out += [f"{where}: {d}" for d in signoff_summary.compare(summary, data)]
    return out


def unmet_list_text() -> str:
    """The one list of what the specification asks for and is not yet met or built (spec/unmet.toml): rows per
    block, then the items by kind (commands, faults, measurements, release); then the specification's checks that
    do not apply to patap's blocks, each with why."""
    entries = spec.unmet_entries()
    items = {i["id"]: i for i in spec.items()}
    rows = [e for e in entries if e["id"] not in items]
    unbuilt = [e for e in entries if e["id"] in items]
    if not entries:
        lines = ["The unmet list (spec/unmet.toml): empty"]
    else:
        lines = [f"The unmet list (spec/unmet.toml): {len(rows)} rows not met, {len(unbuilt)} items not built; "
                 f"no release while it holds a row"]
        for e in rows:
            lines.append(f"  - row {e['id']} [{', '.join(e.get('blocks', ['every block']))}]: {e['why']}")
        for kind in spec.ITEM_KINDS:
            for e in unbuilt:
                if items[e["id"]]["kind"] == kind:
                    lines.append(f"  - {kind} {e['id']} ({items[e['id']]['brief']}): {e['why']}")
    not_applicable = [i for i in spec.items() if not spec.item_applies(i)]
    if not_applicable:
        lines.append("Does not apply to patap's blocks:")
        for i in not_applicable:
            lines.append(f"  - {i['id']} ({i['brief']}): {i['why_not']}")
    return "\n".join(lines)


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


def layout(name: str, bits: int | None = None, ifs: float | None = None) -> Path:
    """Draw the block (make merges one GDS per cell) -> build/<block>/layout/<cell>.gds."""
    block = blocks.get(name)
    sizing = ensure_sizing(name, bits, ifs)
    gds = draw.build(block, sizing_path(name), build_dir(name) / "layout")
    print(f"layout {sizing['cell']} -> {gds}")
    return gds


def _root(name: str, user_gds: Path | None = None) -> Path:
    """A user's layout gets its own folder: it never overwrites the drawn design's results."""
    return build_dir(name) / f"user_{user_gds.stem}" if user_gds is not None else build_dir(name)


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


class Steps:
    """The steps of one sign-off that did not give a result: each one's reason, "failed: ..." (the step raised:
    a tool crashed, ngspice did not converge, a net the benches read is missing) or "not run: ..." (what it
    needs failed, or the run stopped at its first miss). A failed step never stops the others; it is a miss."""

    def __init__(self, stop_at_first_miss: bool = False):
        self.stop_at_first_miss = stop_at_first_miss
        self.first_miss: str | None = None
        self.reasons: dict[str, str] = {}

    def missed(self, misses: list[str]) -> None:
        """Misses found so far: with stop_at_first_miss the first of them stops every later step."""
        if self.stop_at_first_miss and misses and self.first_miss is None:
            self.first_miss = misses[0]

    def stopped(self) -> str | None:
        return f"stopped at the first miss ({self.first_miss})" if self.first_miss else None

    def run(self, name: str, call, missing: str | None = None):
        """call()'s value, or None with the reason recorded under `name`."""
        why = self.stopped() or missing
        if why:
            self.reasons[name] = f"not run: {why}"
            return None
        value, reason = attempt(call)
        if reason:
            self.reasons[name] = reason
        return value


def signoff(name: str, bits: int | None = None, ifs: float | None = None, gds: Path | None = None,
            stop_at_first_miss: bool = False, short: bool = False, points: list[str] | None = None) -> int:
    """Build what is missing, sign the layout off and rerun the block's benches on its extracted R-C netlists.

    Any drawn block signs off the same way (a rival DAC or a cell such as the V-to-I): the layout checks, DRC on
    both decks, LVS and R-C extraction in each corner's style; what its benches are (the DAC benches on both loads
    and their short Monte Carlo, or a cell's own) comes from the block's sign-off module (Block.signoff_benches).
    With `gds`, the layout is the user's file (its top cell is the sizing's cell): it is read, never drawn or
    written. Every step that can run runs after a miss; one that cannot says why. With `stop_at_first_miss`
    (a designer iterating), the steps run one after another and none runs after the first miss.

    The full sign-off runs every PVT point and Monte Carlo of the spec (patap.simulate.plan); `short` runs the
    specification's short form (spec [short_form]: its points, the short Monte Carlo at the spec's seed), and
    `points` ("tt/27", ...) the short form at those points alone, each corner's R-C extraction only where a point
    needs it. The full sign-off of the drawn design also writes its committed summary (patap.report.summary).

    Always writes <root>/signoff.json; returns 1 when anything misses: a DRC error on either deck, an LVS that is
    not a clean unique match, an open guard ring, a drawn area KLayout disagrees with, a step that failed or did
    not run, a miss of the block's benches, or a gating spec row missed that is not on the unmet list. Bad input
    (an unknown block, a --gds that is no GDS) raises PatapError before anything is written.
    """
    block = blocks.get(name)
    plan = signoff_plan(short, points)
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
    root = _root(name, user_gds)
    corners = [spec.corner(c) for c in plan.corner_names()]
    benches = block.signoff_benches()
    steps = Steps(stop_at_first_miss)
    result = {"block": name, "cell": cell, "bits": sizing["bits"], "gds_source": "user" if user_gds else "drawn",
              "stop_at_first_miss": stop_at_first_miss, "form": plan.form, "points": plan.point_names(),
              "seed": plan.seed, "sizing_sha256": signoff_summary.sizing_sha256(sizing),
              "rc_style": {c.name: c.rc_style for c in corners}, "rc_lumped": list(block.rc_lumped),
              "predicted": sizing.get("predicted", {}), "figures": {c.name: {} for c in corners}, "mc": {},
              # what LVS holds the layout to: the schematic's devices, every own subcell expanded
              "devices": spice.device_counts(Path(schematic).read_text(), cell)}
    with ThreadPoolExecutor(max_workers=2) as pool:
        # the schematic benches need no layout: they run while the layout is drawn and signed off, unless the
        # run stops at its first miss (then they wait for the layout's steps to pass)
        # A schematic part finished for the same circuit, code and spec (this layout's earlier run, or the drawn
        # design's beside a user's layout) is read, not simulated again: it does not depend on the layout.
        key = schematic_key(sizing, schematic, plan)
        reused_from, schematic_part = reused_schematic(name, root, key)
        schematic_job = None if stop_at_first_miss or schematic_part else pool.submit(
            benches.schematic, block, sizing, schematic, root / "sim", timer, plan)
        with timer("layout"):
            layout_gds = user_gds or steps.run(
                "layout", lambda: draw.build(block, sizing_path(name), root / "layout"))
        no_layout = None if layout_gds else "no layout (the layout step failed)"
        result["gds"] = str(layout_gds) if layout_gds else None
        result["gds_sha256"] = user_hash or (_sha256(layout_gds) if layout_gds else None)
        result["geometry_sha256"] = steps.run("drawn geometry", lambda: geometry_sha256(layout_gds, cell),
                                              no_layout)
        with timer("layout_checks"):
            result["layout_checks"] = steps.run(
                "layout checks", lambda: layout_checks.run_all(layout_gds, cell), no_layout) or {}
            area = steps.run("drawn area", lambda: {**drawn_area_um2(layout_gds, cell),
                                                    "klayout_area_um2": klayout_area_um2(layout_gds, cell),
                                                    "split": drawn_split_um2(layout_gds, cell)},
                             no_layout)
            if area:
                result["area_um2"], result["area"] = area["area_um2"], area
        steps.missed(layout_misses(result) + step_misses(steps.reasons))
        with timer("drc_lvs_rcx"):
            tools = _tool_steps(steps, layout_gds, no_layout, sizing, schematic, root / "signoff", corners, block)
        result.update(_tool_view(tools))
        steps.missed(tool_misses(result))
        with timer("extracted_benches"):
            # a failed extraction has no netlist: its corner runs no benches (its R-C miss says why)
            netlists = {c.name: Path(tools["rc"][c.rc_style]["netlist"]) for c in corners
                        if tools["rc"].get(c.rc_style, {}).get("netlist")}
            if stop_at_first_miss and not steps.stopped() and not schematic_part:
                schematic_job = pool.submit(benches.schematic, block, sizing, schematic, root / "sim", timer, plan)
            extracted = steps.run("extracted benches",
                                  lambda: benches.extracted(block, sizing, netlists, root / "sim", plan),
                                  None if netlists else "no R-C netlist (see the R-C extraction misses)")
        if schematic_job:
            schematic_part = steps.run("schematic benches", schematic_job.result)
            if schematic_part and not schematic_part[2]:
                write_json(root / "sim" / SCHEMATIC_PART, {"key": key, "figures": schematic_part[0],
                                                          "mc": schematic_part[1]})
        elif not schematic_part:
            # no job and nothing reused: the run stopped at its first miss before the benches; run() records it
            schematic_part = steps.run("schematic benches", lambda: None)
    for part in (schematic_part, extracted):
        if part is None:
            continue
        figures, mc, reasons = part
        for corner_name, views in figures.items():
            result["figures"].setdefault(corner_name, {}).update(views)
        result["mc"].update(mc)
        steps.reasons.update(reasons)
    if user_gds is not None and _sha256(user_gds) != user_hash:
        raise PatapError(f"--gds {user_gds} changed during the sign-off; its verdict would be about another file")
    result["steps"] = dict(steps.reasons)
    result["seconds"] = {**timer.times, **{f"tool_{k}": v for k, v in tools.get("seconds", {}).items()}}
    # a step's wall time includes its wait for a free core (the steps share them): what each costs is here
    result["ngspice_seconds"] = ngspice_seconds(root / "sim")
    result["schematic_reused_from"] = str(reused_from) if reused_from else None
    if reused_from:   # the schematic's run records in the folder are an earlier run's, not this one's cost
        for kind in [k for k in result["ngspice_seconds"] if k.startswith("schematic_")]:
            result["ngspice_seconds"].pop(kind)
    misses = signoff_misses(result)
    result["misses"] = misses
    result["passed"] = not misses
    write_json(root / "signoff.json", result)
    _print_signoff(result, root / "signoff.json")
    if plan.form == "full" and user_gds is None:
        # the drawn design signed off in full: its committed summary, keyed by everything this run read
        command = " ".join(["patap signoff", name] + ([f"--bits {bits}"] if bits is not None else [])
                           + ([f"--ifs {ifs:g}"] if ifs is not None else []))
        written = signoff_summary.write(signoff_summary.summarise(
            result, sizing, signoff_summary.key(name, sizing), command, result.get("geometry_sha256")))
        print(f"summary of the full sign-off -> {written[0]} and {written[1]} (commit them)")
    return 0 if result["passed"] else 1


SCHEMATIC_PART = "schematic_part.json"     # a finished schematic part (figures, Monte Carlo) and its key


def schematic_key(sizing: dict, schematic: Path, plan) -> str:
    """What the schematic benches' figures depend on, hashed: patap's own code and templates, the spec table, the
    sizing, the schematic netlist, the plan (form, points, Monte Carlo counts and seed), and the kit's model
    library and the simulator (by path, size and time). The same key is the same simulation, on any layout."""
    h = hashlib.sha256()
    h.update(repr(plan).encode())
    package = Path(__file__).resolve().parent
    for path in sorted(package.rglob("*")):
        if path.is_file() and "__pycache__" not in path.parts:
            h.update(path.relative_to(package).as_posix().encode() + b"\0" + path.read_bytes())
    h.update(spec.SPEC_FILE.read_bytes())
    h.update(json.dumps(sizing, sort_keys=True).encode())
    h.update(Path(schematic).read_bytes())
    for tool in (kit.model_lib(), Path(shutil.which("ngspice") or "ngspice")):
        st = tool.stat() if tool.exists() else None
        h.update(f"{tool}:{st and st.st_size}:{st and st.st_mtime_ns}".encode())
    return h.hexdigest()


def reused_schematic(name: str, root: Path, key: str):
    """(where, (figures, Monte Carlo, {})) of a finished schematic part with this key, in this run's folder or the
    drawn design's; (None, None) when there is none (or it cannot be read)."""
    for folder in dict.fromkeys((root / "sim", build_dir(name) / "sim")):
        path = folder / SCHEMATIC_PART
        try:
            saved = read_json(path)
        except (OSError, ValueError):
            continue
        if saved.get("key") == key:
            return path.resolve(), (saved["figures"], saved["mc"], {})
    return None, None


def _tool_steps(steps: Steps, gds, no_layout, sizing, schematic, out_dir, corners, block) -> dict:
    """The tools' part (patap.signoff.flow), stopping inside it at the first miss when the run does. Its LVS holds
    the pin order of every cell a parent instances by position (the block's interfaces) beside netgen."""
    def stop(partial: dict):
        steps.missed(tool_misses(_tool_view(partial)))
        return steps.first_miss

    return tool_signoff(gds, sizing["cell"], schematic, out_dir, rc_styles=[c.rc_style for c in corners],
                        rc_lumped=block.rc_lumped, stop=stop if steps.stop_at_first_miss else None,
                        missing=steps.stopped() or no_layout, interfaces=block.interfaces(sizing))


def _tool_view(tools: dict) -> dict:
    """The tools' verdicts as signoff.json keeps them (drc, lvs, rc); a deck or step with no result keeps its
    reason ("failed: ..." or "not run: ...") under "error"."""
    out, drc = {}, {}
    for deck in ("klayout", "magic"):          # only the decks that ran so far (the first miss is read on the way)
        if f"drc_{deck}" in tools:
            entry = tools[f"drc_{deck}"]
            drc.update({deck: entry.get("errors"), f"{deck}_rules": entry.get("rules", {}),
                        f"{deck}_error": entry.get("error")})
            if deck == "klayout" and "decks" in entry:
                # which of the kit's decks and groups ran, and what waits for a finished tile
                drc.update({"klayout_decks": {name: found["errors"] for name, found in entry["decks"].items()},
                            "klayout_groups": entry["groups"], "left_to_tile": entry["left_to_tile"]})
    if drc:
        out["drc"] = drc
    if "lvs" in tools:
        lvs_result = tools["lvs"]
        # lvs.match is the sign-off verdict: a unique match AND no property, pin or empty-cell error
        out["lvs"] = {**{k: v for k, v in lvs_result.items() if k not in ("passed", "match")},
                      "unique_match": lvs_result.get("match", False), "match": bool(lvs_result.get("passed"))}
    if "rc" in tools:
        out["rc"] = tools["rc"]
    return out


def ngspice_seconds(sim: Path) -> dict:
    """Seconds of ngspice processes per kind of bench of one sign-off, summed from the run records the benches
    write (<view>_figures.json, mc_<view>_*.json, whose processes also read a DAC's offsets; a DAC's loops,
    loops_<view>_figures.json; a block's own bench, under the kind its record names)."""
    out: dict[str, float] = {}
    for path in sorted(Path(sim).glob("*.json")):
        record = read_json(path)
        runs = record.get("runs", {})
        # a block's own bench names its kind in its record (the string's settling: "settling")
        kind = record.get("kind") or ("monte_carlo" if path.name.startswith("mc_") else
                                      "loops" if path.name.startswith("loops_") else "sweeps")
        view = "schematic" if "schematic" in path.name else "extracted"
        key = f"{view}_{kind}"
        out[key] = round(out.get(key, 0.0) + sum(runs.values()), 2)
    return out


MISS_LINE_MAX = 400   # characters of a printed MISS line
AREA_AGREEMENT = 1e-6  # gdstk and KLayout read the same polygons: their boxes agree to rounding


def layout_misses(result: dict) -> list[str]:
    """An open ring (or another layout check), the drawn area read twice and not agreeing."""
    misses = []
    for name, check in (result.get("layout_checks") or {}).items():
        if not check["ok"]:      # a check's message names it already ("guard ring: open; ...")
            label, message = name.replace("_", " "), check["message"]
            misses.append(message if message.startswith(f"{label}:") else f"{label}: {message}")
    if "area" in result:
        a, k = result["area"]["area_um2"], result["area"]["klayout_area_um2"]
        if abs(a - k) > AREA_AGREEMENT * max(a, k):
            misses.append(f"drawn area {a:.3f} um2 (gdstk) but {k:.3f} um2 (KLayout)")
    return misses


def tool_misses(result: dict) -> list[str]:
    """A DRC error on either deck, an LVS that is not a clean unique match or whose pin order is wrong, an R-C
    corner without a netlist; a deck or step that failed or did not run says why."""
    misses = []
    drc = result.get("drc") or {}
    for key, deck in (("klayout", "KLayout DRC"), ("magic", "Magic DRC")):
        if key not in drc:
            continue
        if drc[key] is None:
            misses.append(f"{deck} {drc.get(key + '_error') or 'not run: no result'}")
        elif drc[key]:
            misses.append(f"{deck}: {drc[key]} errors {drc[key + '_rules']}")
    lvs = result.get("lvs")
    if lvs is not None and not lvs["match"]:
        misses.append(lvs_miss(lvs))
    for style, rc in (result.get("rc") or {}).items():
        if not rc.get("netlist"):
            misses.append(f"R-C extraction {style} {rc.get('error') or 'failed: no netlist'}")
    return misses


def lvs_miss(lvs: dict) -> str:
    """The LVS miss line: why it did not run, or netgen's summary (unless netgen passed) and each pin-order
    problem by name (netgen matches pins by name, so a swapped `.subckt` line shows only here)."""
    if lvs.get("error"):
        return f"LVS {lvs['error']}"
    pin_problems = (lvs.get("pin_order") or {}).get("problems") or []
    terms = [] if lvs.get("netgen_passed") and pin_problems else [lvs.get("summary") or "no clean unique match"]
    return "LVS: " + "; ".join(terms + [f"pin order: {problem}" for problem in pin_problems])


def lvs_word(lvs: dict) -> str:
    """LVS in the sign-off's one-line printout: match, MISMATCH (netgen), the pin-order problems, or why it did
    not run."""
    if lvs.get("match"):
        return "match"
    if lvs.get("error"):
        return lvs["error"].split(":")[0]
    pin_problems = (lvs.get("pin_order") or {}).get("problems") or []
    netgen = "netgen match" if lvs.get("netgen_passed") else "MISMATCH"
    return f"{netgen}, pin order {len(pin_problems)} problem(s)" if pin_problems else netgen


def step_misses(reasons: dict) -> list[str]:
    """Every other step that gave no result: "<step> failed: ..." or "<step> not run: ..."."""
    return [f"{name} {why}" for name, why in reasons.items()]


def signoff_misses(result: dict) -> list[str]:
    """Everything that fails a sign-off: the layout checks and the drawn area read twice, the tools' verdicts,
    every step that failed or did not run, a corner without its extracted benches, what the block's benches found
    (its sign-off module's misses) and every gating spec row missed off the unmet list."""
    misses = layout_misses(result) + tool_misses(result) + step_misses(result.get("steps") or {})
    for key, step in (("drc", None), ("lvs", None), ("layout_checks", "layout checks"), ("area", "drawn area")):
        if key not in result and step not in (result.get("steps") or {}):
            misses.append(f"{key.replace('_', ' ')}: no result in this sign-off")
    for corner, views in result.get("figures", {}).items():
        if "extracted" not in views:
            misses.append(f"{corner}: no benches on the extracted netlist")
        if "schematic" not in views:
            misses.append(f"{corner}: no benches on the schematic")
    misses += point_presence_misses(result)
    misses += blocks.get(result["block"]).signoff_benches().misses(result)
    unmet = spec.unmet(result.get("block"))
    for r in spec_check.evaluate(result):
        if r.gates and r.status != spec_check.PASS and r.id not in unmet:
            misses.append(f"spec row {r.id}: {r.status}, {spec_check.fmt(r.worst)} at {r.where}")
    return misses


def point_presence_misses(result: dict) -> list[str]:
    """Every PVT point the sign-off planned (result["points"]) has its figures on the schematic and on the
    extracted netlist, and no view holds a point it did not plan; a sign-off without its plan cannot pass."""
    planned = result.get("points")
    if not planned:
        return ["no PVT points planned in this sign-off (its plan is missing)"]
    misses = []
    figures = result.get("figures") or {}
    for view in ("schematic", "extracted"):
        have = {spec.point_name(corner, float(t)) for corner, views in figures.items()
                for t in (views.get(view) or {})}
        for name in planned:
            if name not in have and (name.split("/")[0] in figures and view in figures[name.split("/")[0]]):
                misses.append(f"{name}: no benches on the {view} at this point")
        for name in sorted(have - set(planned)):
            misses.append(f"{name}: figures on the {view} at a point the sign-off did not plan")
    return misses


def _print_signoff(result: dict, path: Path) -> None:
    checks = ", ".join(f"{name.replace('_', ' ')} {'ok' if c['ok'] else 'FAILED'}"
                       for name, c in (result.get("layout_checks") or {}).items()) or "layout checks not run"
    drc, lvs = result.get("drc", {}), result.get("lvs", {})

    def count(key):
        return "not run" if drc.get(key) is None else drc[key]
    area = f"{result['area_um2']:.1f} um2" if "area_um2" in result else "not read"
    print(f"signoff {result['cell']} ({result['form']} form: {', '.join(result['points'])})"
          f"{' (user layout ' + result['gds'] + ')' if result['gds_source'] == 'user' else ''}: "
          f"DRC KLayout {count('klayout')}, Magic {count('magic')}; LVS "
          f"{lvs_word(lvs)}; {checks}; "
          f"area {area}")
    if drc.get("klayout_groups"):
        print(f"  KLayout: the kit's full deck ({', '.join(drc['klayout_groups'])}; "
              + ", ".join(f"{name} {n}" for name, n in drc["klayout_decks"].items())
              + f"); not run: {drc['left_to_tile']}")
    if result.get("schematic_reused_from"):
        print(f"  schematic benches and Monte Carlo: reused from {result['schematic_reused_from']} (the same circuit, "
              f"code and spec table; they do not depend on the layout)")
    for line in blocks.get(result["block"]).signoff_benches().summary(result):
        print(line)
    print("  step times: " + ", ".join(f"{k} {v:.1f} s" for k, v in result["seconds"].items()))
    print("  ngspice time by bench: " + ", ".join(f"{k} {v:.1f} s" for k, v in result["ngspice_seconds"].items()))
    for miss in result["misses"]:
        # one line a miss (a tool's log tail can span many): signoff.json keeps the whole text
        line = " | ".join(part.strip() for part in miss.splitlines() if part.strip())
        print(f"  MISS: {line[:MISS_LINE_MAX] + ' ...' if len(line) > MISS_LINE_MAX else line}")
    print(f"{'PASSED' if result['passed'] else 'FAILED'} -> {path}")


def summary_state(name: str) -> tuple[dict | None, str | None]:
    """(summary, None) when docs/signoff/<name>.json is a current full sign-off of the drawn design: patap's own
    (its digest), keyed by the sources, sizing, kit and tools as they are; else (None, why not)."""
    try:
        summary = signoff_summary.read(name)
    except PatapError as err:
        return None, str(err)
    problems = signoff_summary.digest_problems(summary)
    if problems:
        return None, f"{signoff_summary.summary_path(name)}: {problems[0]}"
    if summary.get("form") != "full":
        return None, f"{signoff_summary.summary_path(name)}: a {summary.get('form')} sign-off, not the full one"
    changed = signoff_summary.stale(summary)
    if changed:
        return None, f"the design changed since its full sign-off ({'; '.join(changed)})"
    return summary, None


COMPARE_PAGE = Path("docs") / "compare.md"
COMPARE_JSON = Path("build") / "compare.json"


def compare(build: bool = True) -> int:
    """The rivals side by side from their full sign-offs, and the winner on drawn, signed-off area
    (patap.report.compare): prints it, writes docs/compare.md and build/compare.json. A rival whose summary is
    missing or stale is signed off in full first (`build`), else shown as not signed off. 0 when a winner is named
    or every rival's stopping rows are; the comparison itself never fails on a rival's figures."""
    from .report import compare as rivals
    columns = []
    for name in blocks.DACS:
        summary, why = summary_state(name)
        if summary is None and build:
            print(f"== {name}: {why}; signing it off in full", flush=True)
            signoff(name)
            summary, why = summary_state(name)
        columns.append(rivals.column(name, summary) if summary else rivals.unsigned(name, why))
    data = rivals.report(columns)
    write_json(COMPARE_JSON, data)
    picture = rivals.area_picture(data)
    if picture is not None:
        write_bytes_atomic(COMPARE_PAGE.parent / rivals.AREA_PICTURE, picture)
    text = rivals.page(data)
    write_text_atomic(COMPARE_PAGE, text)
    print(text)
    print(f"-> {COMPARE_PAGE} and {COMPARE_JSON}")
    return 0
