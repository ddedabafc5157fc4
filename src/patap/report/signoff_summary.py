"""The committed summary of a block's full sign-off (docs/signoff/<block>.json and .md), its key, and the checks
that hold a later run against it.

`patap signoff <block>` (the full form, on the drawn design) writes the summary; nothing else does, and nothing
in it is typed by hand. It keeps:

    key        what the result depends on, hashed part by part: patap's sources the sign-off read (every module it
               imported, every data file and cell generator of the package but the reports), the sizing, the
               schematic netlist, the spec table, the kit's files (model library, DRC deck, magicrc, netgen
               setup) and the tools' versions; the list of source files is kept so a later check hashes the same
    verdicts   passed and its misses, the DRC counts on both decks, LVS and the pin order, the layout checks, the
               area and the drawn geometry's hash
    rows       every spec row's worst value, where, margin and status (patap.check)
    result     the sign-off's figures and Monte Carlo: what the rows are judged on, what the short form is compared
               with point by point, and the per-code vectors the datasheets plot (a DAC's INL and DNL at each point
               and view and their Monte Carlo envelope, the V-to-I's transfer and loop gain); the other per-code
               vectors stay in the run folders
    digest     the hash of all of the above: an edit by hand that does not come from patap breaks it

CI runs the specification's short form (`patap signoff <block> --short`) and holds it against the summary:
`stale(summary)` says when the sources differ from those signed off in full, `compare(summary, short)` names
every figure of the short run that differs from the full run's at the same point (same netlist, same seed, the
same samples: the short form's samples are the full run's first ones).
"""
from __future__ import annotations

import datetime
import hashlib
import json
import math
import subprocess
import sys
from pathlib import Path

from .. import blocks, kit, spec
from .. import check as spec_check
from ..errors import PatapError
from ..io import read_json, write_text_atomic
from ..signoff.versions import tool_versions

SUMMARY_DIR = Path("docs") / "signoff"     # under the checkout, as build/ is: the folder patap runs in
PACKAGE = Path(__file__).resolve().parents[1]
NOT_A_SOURCE = ("report",)                 # package folders no sign-off figure depends on
PER_CODE = ("v_out", "v_x")    # per-code vectors no datasheet plots: the run folders keep them
# A DAC's Monte Carlo envelope per code at each point and load (patap.simulate.dac.ENVELOPE, the same name): its
# lists are statistics over the samples, held between runs of the same count only.
ENVELOPE = "envelope"
# Per-code vectors in LSB the summary keeps (the datasheets plot them: a DAC's INL and DNL, its envelope's lists),
# each value rounded to LSB_DECIMALS: the currents they come from are read to 9 significant digits (ngspice's
# wrdata), 1e-13 A of a 40 uA full scale, so an INL finer than about 1e-7 LSB is not measured; the rounding keeps
# 1e-9 LSB and halves what the vectors cost (a value's 18 digits to 9). compare() rounds a later run's the same way.
LSB_VECTORS = ("inl", "dnl")
LSB_DECIMALS = 9
# A figure of the short form against the full run's at the same point: the same deck on the same netlist gives the
# same numbers (measured: equal to the last digit on the schematics of the V-to-I, the cs and the r2r DACs); this
# much is rounding.
FIGURE_AGREEMENT_REL = 1e-9
FIGURE_AGREEMENT_ABS = 1e-18
# On an R-C netlist the netlist itself is extracted again by the short run, and Magic rounds a value differently in
# its sixth digit from one extraction of the same layout to the next (measured on r2r: one capacitor of 1,900,
# 4.59514f against 4.59513f), which moved the step figures read off a transient (the loops' second reading) by up
# to 1.2e-5 of their value; DC figures did not move. A figure of an extracted view agrees within this.
EXTRACTED_AGREEMENT_REL = 1e-4
# A residual a transient leaves at the end of its run (a figure named *err_end_lsb: how far a signal still is from
# its final value, judged against half an LSB) is noise around zero, and on a netlist extracted again it moves by
# more than EXTRACTED_AGREEMENT_REL of itself while staying a millionth of an LSB (measured on the string's settling
# at ss/125 C: 6.780665e-06 against 6.782333e-06 LSB, 8.412504e-07 against 8.419691e-07): on an extracted view it
# agrees within this much, absolute.
RESIDUAL_SUFFIX = "err_end_lsb"
RESIDUAL_AGREEMENT_LSB = 1e-6


def summary_path(block: str, folder: Path | None = None) -> Path:
    return Path(folder or SUMMARY_DIR) / f"{block}.json"


# ---- the key ------------------------------------------------------------------------------------------------------
def _wholesale(path: Path, blocks_read: set[str]) -> bool:
    """A package file that is a source of a sign-off whether it was imported or not: data files (templates, tool
    scripts, Makefiles, measured values) and the cell generators, which make runs in processes of their own; of a
    block's folder only those of the blocks the sign-off read (`blocks_read`: the block and the blocks it places,
    such as the V-to-I inside r2r)."""
    rel = path.relative_to(PACKAGE).parts
    if rel[0] == "blocks" and len(rel) > 2 and rel[1] not in blocks_read:
        return False
    return path.suffix != ".py" or "cells" in rel or rel[0] == "layout"


def _blocks_of(files) -> set[str]:
    """The blocks whose folders a list of package files reaches into."""
    return {Path(f).parts[1] for f in files if Path(f).parts[0] == "blocks" and len(Path(f).parts) > 2}


def _package_files() -> list[Path]:
    return sorted(p for p in PACKAGE.rglob("*") if p.is_file() and "__pycache__" not in p.parts
                  and p.relative_to(PACKAGE).parts[0] not in NOT_A_SOURCE and p.suffix != ".pyc")


def source_files() -> list[str]:
    """The package files this process's sign-off depends on, relative to the package: every patap module it has
    imported and every wholesale source (_wholesale), the reports left out."""
    imported = set()
    for name, module in list(sys.modules.items()):
        if (name == "patap" or name.startswith("patap.")) and getattr(module, "__file__", None):
            path = Path(module.__file__).resolve()
            if path.is_relative_to(PACKAGE) and path.relative_to(PACKAGE).parts[0] not in NOT_A_SOURCE:
                imported.add(path.relative_to(PACKAGE).as_posix())
    blocks_read = _blocks_of(imported)
    return sorted({p.relative_to(PACKAGE).as_posix() for p in _package_files() if _wholesale(p, blocks_read)}
                  | imported)


def _sha(data: bytes) -> str:
    return hashlib.sha256(data).hexdigest()


def _files_sha(files: list[str]) -> str:
    h = hashlib.sha256()
    for rel in files:
        path = PACKAGE / rel
        if not path.is_file():
            raise PatapError(f"{rel}: a source of the signed-off design is gone")
        h.update(rel.encode() + b"\0" + path.read_bytes() + b"\0")
    return h.hexdigest()


def sizing_sha256(sizing: dict) -> str:
    """The sizing as the key hashes it (its JSON, keys sorted): every sign-off records it beside its figures."""
    return _sha(json.dumps(sizing, sort_keys=True).encode())


def kit_files() -> list[Path]:
    return [kit.model_lib(), kit.klayout_drc_deck(), kit.magicrc(), kit.netgen_setup()]


def key(block: str, sizing: dict, files: list[str] | None = None, versions: dict | None = None) -> dict:
    """The key of a sign-off of `block` at `sizing`: each part's hash, the source files hashed and the tools'
    versions. `files` defaults to this process's source_files(), `versions` to the tools on PATH."""
    files = source_files() if files is None else list(files)
    b = blocks.get(block)
    parts = {
        "sources": _files_sha(files),
        "sizing": sizing_sha256(sizing),
        "schematic": _sha(b.schematic(sizing).encode()),
        "spec": _sha(spec.SPEC_FILE.read_bytes()),
        "kit": _sha(b"".join(p.name.encode() + b"\0" + p.read_bytes() for p in kit_files())),
        "tools": _sha(json.dumps(versions if versions is not None else tool_versions(), sort_keys=True).encode()),
    }
    return {"sha256": _sha(json.dumps(parts, sort_keys=True).encode()), "parts": parts, "files": files,
            "versions": versions if versions is not None else tool_versions()}


KEY_PARTS = {"sources": "the sources differ", "sizing": "the sizing differs",
             "schematic": "the schematic netlist differs", "spec": "the spec table differs",
             "kit": "the kit's files differ", "tools": "the tools' versions differ"}


def stale(summary: dict, versions: dict | None = None) -> list[str]:
    """Why the sources as they are now differ from those `summary` was signed off from (nothing when they are the
    same): each part of the key that differs, a source file gone, a wholesale source added since. `versions`: the
    tools' versions to key with (default: those of the tools on PATH)."""
    recorded = summary["key"]
    block = blocks.get(summary["block"])
    sizing = json.loads(json.dumps(block.size(summary["bits"], summary["full_scale_current"])))
    files = list(recorded["files"])
    problems = []
    added = sorted({p.relative_to(PACKAGE).as_posix() for p in _package_files() if _wholesale(p, _blocks_of(files))}
                   - set(files))
    if added:
        problems.append(f"sources added since the full sign-off: {', '.join(added[:6])}"
                        + (" ..." if len(added) > 6 else ""))
    try:
        now = key(summary["block"], sizing, files, versions)
    except PatapError as err:
        return problems + [str(err)]
    for part, value in recorded["parts"].items():
        if now["parts"].get(part) != value:
            problems.append(KEY_PARTS.get(part, f"the {part} differ")
                            + (f" ({recorded['versions']} signed off, {now['versions']} now)" if part == "tools" else ""))
    return problems


# ---- the summary --------------------------------------------------------------------------------------------------
def compact(value):
    """A sign-off's figures and Monte Carlo without the per-code vectors no datasheet plots (PER_CODE) and the runs'
    wall times, the vectors in LSB it keeps (LSB_VECTORS) rounded to LSB_DECIMALS."""
    if isinstance(value, dict):
        return {k: (_rounded(v) if k in LSB_VECTORS else
                    {name: _rounded(vector) for name, vector in v.items()} if k == ENVELOPE else compact(v))
                for k, v in value.items() if k not in PER_CODE and k != "runs"}
    if isinstance(value, list):
        return [compact(v) for v in value]
    return value


def _rounded(values):
    """A per-code vector in LSB to LSB_DECIMALS (None, a sigma under two samples, stays None)."""
    if values is None:
        return None
    return [round(float(v), LSB_DECIMALS) for v in values]


def digest(summary: dict) -> str:
    """The hash of everything in a summary but its digest."""
    body = {k: v for k, v in summary.items() if k != "digest"}
    return _sha(json.dumps(body, sort_keys=True).encode())


def _git(*args: str) -> str | None:
    try:
        run = subprocess.run(["git", *args], capture_output=True, text=True, cwd=PACKAGE)
    except FileNotFoundError:
        return None
    return run.stdout.strip() if run.returncode == 0 else None


def summarise(result: dict, sizing: dict, signoff_key: dict, command: str, geometry: str) -> dict:
    """The summary of a full sign-off's result (signoff.json's dict)."""
    drc, lvs = result.get("drc") or {}, result.get("lvs") or {}
    rows = {}
    for r in spec_check.evaluate(result):
        if r.status == spec_check.NOT_APPLICABLE:
            continue
        rows[r.id] = {"kind": r.row["kind"], "limit": spec_check.limit_text(r.row), "status": r.status,
                      "worst": r.worst, "where": r.where, "margin": r.margin}
    dirty = _git("status", "--porcelain", "--untracked-files=no", "--", ".")
    summary = {
        "block": result["block"], "cell": result["cell"], "bits": result["bits"],
        "full_scale_current": sizing["full_scale_current"],
        "command": command, "date": datetime.date.today().isoformat(),
        "commit": _git("rev-parse", "HEAD"), "tree_modified": bool(dirty) if dirty is not None else None,
        "form": result["form"], "points": result["points"], "seed": result["seed"],
        "key": signoff_key,
        "passed": result["passed"], "misses": result["misses"],
        "drc": {k: drc.get(k) for k in ("klayout", "magic", "klayout_rules", "magic_rules", "klayout_decks")},
        "lvs": {"match": lvs.get("match"), "unique_match": lvs.get("unique_match"),
                "property_errors": lvs.get("property_errors"),
                "pin_order_problems": (lvs.get("pin_order") or {}).get("problems")},
        "layout_checks": {name: c["ok"] for name, c in (result.get("layout_checks") or {}).items()},
        "area_um2": result.get("area_um2"), "area": result.get("area"), "geometry_sha256": geometry,
        "devices": result.get("devices"),
        "rows": rows,
        "result": {"block": result["block"], "bits": result["bits"], "area_um2": result.get("area_um2"),
                   "figures": compact(result.get("figures") or {}), "mc": compact(result.get("mc") or {})},
    }
    summary["digest"] = digest(summary)
    return summary


def write(summary: dict, folder: Path | None = None) -> tuple[Path, Path]:
    """docs/signoff/<block>.json and its page, each written whole or not at all."""
    path = summary_path(summary["block"], folder)
    write_text_atomic(path, dumps(summary))
    page = write_text_atomic(path.with_suffix(".md"), markdown(summary))
    return path, page


def dumps(summary: dict) -> str:
    """A summary as its file holds it: JSON, one key a line, a list of numbers on one line (its per-code and
    per-sample vectors: thousands of values that one a line would double the file)."""
    def text(value, depth: int) -> str:
        pad = " " * (depth + 1)
        if isinstance(value, dict) and value:
            items = [f"{pad}{json.dumps(k)}: {text(v, depth + 1)}" for k, v in value.items()]
            return "{\n" + ",\n".join(items) + "\n" + " " * depth + "}"
        if isinstance(value, list) and any(isinstance(v, (dict, list)) for v in value):
            return "[\n" + ",\n".join(pad + text(v, depth + 1) for v in value) + "\n" + " " * depth + "]"
        return json.dumps(value)
    return text(summary, 0) + "\n"


# what every reader of a summary reads: a summary without one of them is not patap's, whatever else it holds
SUMMARY_KEYS = ("block", "bits", "full_scale_current", "form", "points", "seed", "key", "passed", "misses", "drc",
                "lvs", "layout_checks", "area_um2", "geometry_sha256", "rows", "result", "digest")


def read(block: str, folder: Path | None = None) -> dict:
    """A committed summary; a missing or unreadable one, one that lacks a key its readers read, or one of another
    block is a one-line PatapError."""
    path = summary_path(block, folder)
    try:
        summary = read_json(path)
    except FileNotFoundError:
        raise PatapError(f"{path}: no committed full sign-off of {block}; run `patap signoff {block}` and commit "
                         f"its summary") from None
    except ValueError as err:
        raise PatapError(f"{path}: not a readable summary ({err})") from None
    if not isinstance(summary, dict):
        missing = list(SUMMARY_KEYS)
    else:
        missing = [k for k in SUMMARY_KEYS if k not in summary]
        key = summary["key"] if isinstance(summary.get("key"), dict) else {}
        result = summary["result"] if isinstance(summary.get("result"), dict) else {}
        missing += [f"key.{k}" for k in ("parts", "files", "versions") if "key" in summary and k not in key]
        missing += [f"result.{k}" for k in ("figures", "mc") if "result" in summary and k not in result]
    if missing:
        raise PatapError(f"{path}: not a summary patap writes (no {', '.join(missing)}); run `patap signoff "
                         f"{block}` and commit its summary")
    if summary["block"] != block:
        raise PatapError(f"{path}: the summary of {summary['block']!r}, not of {block!r}")
    return summary


def markdown(summary: dict) -> str:
    """The summary as a page a designer reads: the run, the verdicts, every row's worst value and where."""
    s = summary
    lines = [f"# {s['block']}: full sign-off ({s['cell']}, {s['bits']} bits)", "",
             f"Written by `{s['command']}` on {s['date']} at commit {s['commit'] or 'unknown'}"
             f"{' with modified files' if s['tree_modified'] else ''} ({s['form']} form: "
             f"{len(s['points'])} PVT points, seed {s['seed']}); key {s['key']['sha256'][:16]}. Generated: do not "
             f"edit (CI holds the short form against this file and fails when the digest, the key or a figure "
             f"differs).", "",
             f"- verdict: **{'PASSED' if s['passed'] else 'FAILED'}**"
             + ("" if s["passed"] else f" ({len(s['misses'])} misses: " + "; ".join(s["misses"][:5]) + ")"),
             f"- DRC: KLayout (the kit's full deck) {s['drc']['klayout']}, Magic {s['drc']['magic']}",
             f"- LVS: {'match' if s['lvs']['match'] else 'NO MATCH'}, pin order "
             f"{'ok' if not s['lvs']['pin_order_problems'] else s['lvs']['pin_order_problems']}",
             "- layout checks: " + ", ".join(f"{k.replace('_', ' ')} {'ok' if ok else 'FAILED'}"
                                             for k, ok in s["layout_checks"].items()),
             (f"- drawn area: {s['area_um2']:.1f} um2" + _split_text(s)) if s["area_um2"] is not None
             else "- drawn area: not read",
             "- tools: " + ", ".join(f"{k} {v}" for k, v in s["key"]["versions"].items()), "",
             "| row | kind | limit | worst | margin | status | where |", "|---|---|---|---|---|---|---|"]
    unmet = spec.unmet(s["block"])
    for rid, r in s["rows"].items():
        margin = f"{100 * r['margin']:+.1f} %" if isinstance(r["margin"], (int, float)) else "-"
        status = r["status"] + (" (on the unmet list: spec/unmet.toml says why)"
                                if rid in unmet and r["status"] != spec_check.PASS else "")
        lines.append(f"| {rid} | {r['kind']} | {r['limit']} | {spec_check.fmt(r['worst'])} | {margin} | "
                     f"{status} | {r['where']} |")
    return "\n".join(lines) + "\n"


def _split_text(summary: dict) -> str:
    parts = ((summary.get("area") or {}).get("split") or {}).get("parts_um2")
    if not parts:
        return ""
    return " (" + ", ".join(f"{name} {value:.1f}" for name, value in parts.items()) + ")"


# ---- holding a later run against it --------------------------------------------------------------------------------
def flat_numbers(value, prefix: str = "") -> dict[str, float]:
    """Every number (and truth value) of a nested figure, by its dotted path; lists keep their index."""
    out: dict[str, float] = {}
    if isinstance(value, dict):
        for k, v in value.items():
            out.update(flat_numbers(v, f"{prefix}{k}."))
    elif isinstance(value, list):
        for i, v in enumerate(value):
            out.update(flat_numbers(v, f"{prefix}{i}."))
    elif isinstance(value, bool) or (isinstance(value, (int, float)) and value is not None):
        out[prefix[:-1]] = value
    return out


def agrees(a, b, rel: float = FIGURE_AGREEMENT_REL) -> bool:
    """Two readings of one figure by the same deck: equal up to `rel` of the larger and FIGURE_AGREEMENT_ABS (a NaN
    agrees with a NaN, a truth value only with itself)."""
    if isinstance(a, bool) or isinstance(b, bool):
        return type(a) is type(b) and a == b
    if math.isnan(a) or math.isnan(b):
        return math.isnan(a) and math.isnan(b)
    return abs(a - b) <= rel * max(abs(a), abs(b)) + FIGURE_AGREEMENT_ABS


def residual_agrees(key: str, a, b) -> bool:
    """A transient's end residual (RESIDUAL_SUFFIX) within RESIDUAL_AGREEMENT_LSB of its other reading."""
    return (key.endswith(RESIDUAL_SUFFIX) and not isinstance(a, bool) and not isinstance(b, bool)
            and abs(a - b) <= RESIDUAL_AGREEMENT_LSB)


def view_agreement(view: str) -> float:
    """How closely a view's figures must repeat: exactly (rounding) on the schematic, within
    EXTRACTED_AGREEMENT_REL on a netlist the run extracts again."""
    return EXTRACTED_AGREEMENT_REL if view.startswith("extracted") else FIGURE_AGREEMENT_REL


def _differences(full: dict, short: dict, where: str, rel: float) -> list[str]:
    """The numbers of `short` that `full` has and that differ (beyond `rel`), and those it lacks or has beside
    them."""
    a, b = flat_numbers(full), flat_numbers(short)
    out = [f"{where}: {k} is {b[k]!r} in the short run, {a[k]!r} in the full sign-off"
           for k in sorted(set(a) & set(b)) if not agrees(a[k], b[k], rel)
           and not (rel == EXTRACTED_AGREEMENT_REL and residual_agrees(k, a[k], b[k]))]
    for k in sorted(set(a) ^ set(b)):
        out.append(f"{where}: {k} is only in the {'full sign-off' if k in a else 'short run'}")
    return out


def _mc_point_differences(full_mc: dict, short_mc: dict, point: str, where: str, rel: float) -> list[str]:
    """One Monte Carlo point: every figure when both ran the same count, else each per-sample figure of the short
    run's samples against the full run's first samples (the same dies), each within `rel`."""
    full_point, short_point = full_mc["points"].get(point), short_mc["points"].get(point)
    if full_point is None:
        return [f"{where}: the full sign-off has no Monte Carlo point {point}"]
    if full_mc["count"] == short_mc["count"]:
        return _differences(full_point, short_point, where, rel)
    n = short_mc["count"]
    a, b = flat_numbers(full_point), flat_numbers(short_point)
    out = []
    # a list's entries are per-sample figures, but for the envelope's (per code, over the samples)
    samples = [k for k in b if k.rsplit(".", 1)[-1].isdigit() and ENVELOPE not in k.split(".")]
    if not samples:
        return [f"{where}: no per-sample figure to compare ({short_mc['count']} samples against "
                f"{full_mc['count']})"]
    for k in sorted(samples):
        if int(k.rsplit(".", 1)[1]) >= n:
            continue
        if k not in a:
            out.append(f"{where}: {k} is only in the short run")
        elif not agrees(a[k], b[k], rel):
            out.append(f"{where}: {k} is {b[k]!r} in the short run, {a[k]!r} in the full sign-off (the same sample)")
    return out


def compare(summary: dict, short: dict) -> list[str]:
    """Every figure of a short-form sign-off (signoff.json's dict) that differs from the committed full sign-off
    at the same PVT point and view, and every verdict that differs (DRC counts, LVS, layout checks, area, the
    drawn geometry); nothing when they agree. A short run of another block, bits or seed, or of a point the full
    sign-off lacks, is a difference too."""
    out = []
    for k in ("block", "bits", "seed"):
        if summary.get(k) != short.get(k):
            out.append(f"{k}: {short.get(k)!r} in the short run, {summary.get(k)!r} in the full sign-off")
    if out:
        return out
    if short.get("sizing_sha256") != summary["key"]["parts"]["sizing"]:
        out.append("the sizing differs from the one signed off in full")
    drc, lvs = short.get("drc") or {}, short.get("lvs") or {}
    for deck in ("klayout", "magic"):
        if drc.get(deck) != summary["drc"][deck]:
            out.append(f"DRC {deck}: {drc.get(deck)} in the short run, {summary['drc'][deck]} in the full sign-off")
    if bool(lvs.get("match")) != bool(summary["lvs"]["match"]):
        out.append(f"LVS match: {lvs.get('match')} in the short run, {summary['lvs']['match']} in the full sign-off")
    checks = {name: c["ok"] for name, c in (short.get("layout_checks") or {}).items()}
    if checks != summary["layout_checks"]:
        out.append(f"layout checks: {checks} in the short run, {summary['layout_checks']} in the full sign-off")
    if short.get("area_um2") is None or not agrees(short["area_um2"], summary["area_um2"]):
        out.append(f"area: {short.get('area_um2')} um2 in the short run, {summary['area_um2']} in the full sign-off")
    if short.get("geometry_sha256") != summary["geometry_sha256"]:
        out.append("the drawn geometry differs from the one signed off in full")
    full_split = ((summary.get("area") or {}).get("split") or {}).get("parts_um2") or {}
    short_split = ((short.get("area") or {}).get("split") or {}).get("parts_um2") or {}
    for part in sorted(set(full_split) | set(short_split)):
        if part not in short_split or part not in full_split or not agrees(short_split[part], full_split[part]):
            out.append(f"area split, {part}: {short_split.get(part)} um2 in the short run, {full_split.get(part)} "
                       f"in the full sign-off")
    full_figures = summary["result"]["figures"]
    for corner, views in (short.get("figures") or {}).items():
        for view, temps in views.items():
            for temp, fig in temps.items():
                where = f"{corner}/{temp}/{view}"
                full = (full_figures.get(corner) or {}).get(view, {}).get(temp)
                if full is None:
                    out.append(f"{where}: the full sign-off has no figures here")
                    continue
                out += _differences(full, compact(fig), where, view_agreement(view))
    full_mc = summary["result"]["mc"]
    for view, mc in (short.get("mc") or {}).items():
        if view not in full_mc:
            out.append(f"Monte Carlo {view}: the full sign-off has none")
            continue
        if mc.get("seed") != full_mc[view].get("seed"):
            out.append(f"Monte Carlo {view}: seed {mc.get('seed')} in the short run, {full_mc[view].get('seed')} "
                       f"in the full sign-off")
            continue
        if mc["count"] > full_mc[view]["count"]:
            out.append(f"Monte Carlo {view}: {mc['count']} samples in the short run, more than the full sign-off's "
                       f"{full_mc[view]['count']}")
            continue
        for point in mc["points"]:
            out += _mc_point_differences(full_mc[view], compact(mc), point, f"Monte Carlo {view} at {point}",
                                         view_agreement(view))
    return out


def digest_problems(summary: dict) -> list[str]:
    """A summary whose digest is not its own content's, or whose rows are not those its figures give."""
    out = []
    if summary.get("digest") != digest(summary):
        out.append("its digest does not match its content: it was edited after patap wrote it")
    rows = {r.id: r for r in spec_check.evaluate(dict(summary["result"], **{"block": summary["block"]}))}
    for rid, recorded in summary.get("rows", {}).items():
        r = rows.get(rid)
        if r is None:
            out.append(f"row {rid}: not a row of the spec table")
        elif r.status != recorded["status"] or (r.worst != recorded["worst"] and not (
                isinstance(r.worst, (int, float)) and isinstance(recorded["worst"], (int, float))
                and agrees(float(r.worst), float(recorded["worst"])))):
            out.append(f"row {rid}: {recorded['status']} {recorded['worst']!r} recorded, its figures give "
                       f"{r.status} {r.worst!r}")
    return out
