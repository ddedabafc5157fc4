"""Shared test setup: the repo root, the fixtures and generated cases folders; patap's command line as a user
runs it, sign-offs of faulty copies side by side, and the guard of the `tools` marker (below)."""
import json
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FIXTURES = ROOT / "tests" / "fixtures"
CASES = ROOT / "tests" / "cases"


# ---- the `tools` marker, enforced --------------------------------------------------------------------------------
# A test not marked `tools` runs with a folder of stubs first on PATH, one per tool (ngspice, magic, netgen,
# klayout): a stub appends its name to a record file and exits 1. The stubs go on PATH in pytest_runtest_setup,
# before any fixture of the test is set up (a session or module fixture first set up for this test runs under them
# too), and come off after its teardown; a test whose setup, call or teardown left a name in the record fails with
# "<test> runs <tool> but is not marked tools". When no selected test is marked `tools` (pytest -m "not tools"),
# the stubs stand on PATH for the whole session, so that no fixture of any scope reaches a real tool in that run.
# A test that sets PATH itself (monkeypatch) keeps working: its PATH stands until its own teardown.
TOOLS = ("ngspice", "magic", "netgen", "klayout")
_GUARD: dict = {}


def _stub_folder() -> tuple[Path, Path]:
    """(the folder of stubs, the record file they append to), made once a session (each xdist worker its own)."""
    if "folder" not in _GUARD:
        folder = Path(tempfile.mkdtemp(prefix="patap-tool-stubs-"))
        record = folder / "record"
        record.write_text("")
        for tool in TOOLS:
            stub = folder / tool
            stub.write_text(f"#!/bin/sh\necho {tool} >> '{record}'\n"
                            f"echo 'test guard: {tool} is a stub here (the test is not marked tools)' >&2\nexit 1\n")
            stub.chmod(0o755)
        _GUARD.update(folder=folder, record=record)
    return _GUARD["folder"], _GUARD["record"]


def _stubs_first_on_path(mp: pytest.MonkeyPatch) -> None:
    folder, _ = _stub_folder()
    mp.setenv("PATH", str(folder) + os.pathsep + os.environ.get("PATH", ""))


def pytest_collection_finish(session):
    """No selected test runs a tool: the stubs stand on PATH from here to the end of the session. Some selected
    test reads a design's sign-off: every drawn design's starts now, beside the tests (start_design_signoffs)."""
    if session.items and not any(item.get_closest_marker("tools") for item in session.items):
        _GUARD["session"] = pytest.MonkeyPatch()
        _stubs_first_on_path(_GUARD["session"])
    if any("design_signoff" in item.fixturenames for item in session.items):
        start_design_signoffs()


def pytest_unconfigure(config):
    for proc, _, _ in _DESIGN_RUNS.values():      # a session cut short leaves no sign-off running
        if proc.poll() is None:
            proc.terminate()
            proc.wait()
    if "session" in _GUARD:
        _GUARD.pop("session").undo()
    if "folder" in _GUARD:
        shutil.rmtree(_GUARD.pop("folder"), ignore_errors=True)


def _guarded(item) -> bool:
    return item.get_closest_marker("tools") is None


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_setup(item):
    if _guarded(item):
        _, record = _stub_folder()
        record.write_text("")
        item.stash[_PATH_KEY] = pytest.MonkeyPatch()
        _stubs_first_on_path(item.stash[_PATH_KEY])
    yield


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_teardown(item, nextitem):
    yield
    mp = item.stash.get(_PATH_KEY, None)
    if mp is not None:
        mp.undo()


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    """After each phase of a test not marked `tools`: a name in the record fails it (once; the record is then
    emptied)."""
    outcome = yield
    if not _guarded(item) or "record" not in _GUARD:
        return
    record = _GUARD["record"]
    ran = list(dict.fromkeys(record.read_text().split()))
    if ran:
        record.write_text("")
        report = outcome.get_result()
        report.outcome = "failed"
        report.longrepr = f"{item.nodeid} runs {', '.join(ran)} but is not marked tools"


_PATH_KEY = pytest.StashKey[pytest.MonkeyPatch]()


@pytest.fixture
def in_tmp(tmp_path, monkeypatch):
    """Run a command in a fresh folder, so that its build/ is its own."""
    monkeypatch.chdir(tmp_path)
    return tmp_path


def whole_dac_beside(name: str, runs: list, root: Path, workers: int) -> tuple[dict, dict]:
    """The 5-bit rival `name` sized as patap sizes it, run on the common DAC benches at tt (every temperature)
    while `runs` (a module's own benches of the rival's parts) run beside it; returns ({"sizing", "figures"
    at tt}, the parts' finished runs)."""
    from concurrent.futures import ThreadPoolExecutor

    from patap import blocks, spec
    from patap.simulate import dac as benches
    from patap.simulate.ngspice import run_many
    block = blocks.get(name)
    whole = block.size(5, 40e-6)
    netlist = root / f"{whole['cell']}.spice"
    netlist.write_text(block.schematic(whole))
    with ThreadPoolExecutor(max_workers=2) as pool:
        job = pool.submit(benches.figures, block, whole, netlist, whole["cell"], {"tt": spec.temperatures()},
                          out_dir=root / "dac", workers=2)
        done = run_many(runs, max(1, workers - 1))
        return {"sizing": whole, "figures": job.result()["tt"]}, done


PATAP = [sys.executable, "-m", "patap.cli"]


def run_patap(args, cwd):
    return subprocess.run(PATAP + args, cwd=cwd, capture_output=True, text=True)


# How each drawn block's design is signed off in the checkout: the default design with the arguments `make main`
# gives it, every other block as a user asks for it, each in the specification's short form (`--short`: its PVT
# points and short Monte Carlo), which CI holds against the committed full sign-off (docs/signoff/<block>.json).
SIGNOFF_ARGS = {"cs": ["--bits", "5", "--ifs", "40u"]}


_DESIGN_RUNS: dict = {}     # block -> (its running `patap signoff`, its stdout file, its stderr file)


def start_design_signoffs() -> None:
    """Every drawn block's design signed off in the short form in the checkout's build/<block>/ (each folder wiped
    first, so that nothing of an earlier session is read back), all at once as the session starts: they share the
    cores with each other and with the tests that need no tool, where one after another, each in its turn, would
    leave a core idle through its single-threaded steps (layout checks, DRC). Started once a session."""
    from patap import blocks
    if _DESIGN_RUNS:
        return
    logs = Path(tempfile.mkdtemp(prefix="patap-design-signoffs-"))
    for name in blocks.BLOCKS:
        if blocks.get(name).cells is None:
            continue
        shutil.rmtree(ROOT / "build" / name, ignore_errors=True)
        out, err = logs / f"{name}.stdout", logs / f"{name}.stderr"
        with open(out, "w") as o, open(err, "w") as e:
            proc = subprocess.Popen(PATAP + ["signoff", name, "--short", *SIGNOFF_ARGS.get(name, [])], cwd=ROOT,
                                    stdout=o, stderr=e, stdin=subprocess.DEVNULL)
        _DESIGN_RUNS[name] = (proc, out, err)


@pytest.fixture(scope="session")
def design_signoff():
    """design_signoff(block) -> (the run, its signoff.json, its sizing.json): the block's design signed off in the
    specification's short form in the checkout's build/<block>/, once a session however many test modules ask (all
    drawn blocks started together, start_design_signoffs), so that `patap check` reads it afterwards and every test
    of the design reads the same sign-off."""
    done: dict[str, tuple] = {}

    def signed_off(name: str) -> tuple:
        if name not in done:
            start_design_signoffs()
            proc, out, err = _DESIGN_RUNS[name]
            proc.wait()
            run = subprocess.CompletedProcess(proc.args, proc.returncode, out.read_text(), err.read_text())
            print(run.stdout[-3000:])
            folder = ROOT / "build" / name
            data = json.loads((folder / "signoff.json").read_text())
            sizing = json.loads((folder / "sizing.json").read_text())
            done[name] = (run, data, sizing)
        return done[name]
    return signed_off


def full_signoff(block: str) -> dict:
    """The block's committed full sign-off (docs/signoff/<block>.json, written by `patap signoff <block>`): its
    figures at every PVT point and its Monte Carlo at the full run's counts, for the tests that hold statistics or
    every point against a hand model. CI holds it to the sources (its key) and to the session's short form (every
    figure at the short form's points): tests/test_signoff_summary.py."""
    from patap.report import signoff_summary
    summary = signoff_summary.read(block, ROOT / "docs" / "signoff")
    return dict(summary["result"], block=block, form=summary["form"], points=summary["points"],
                seed=summary["seed"], misses=summary["misses"], passed=summary["passed"])


# What a faulty copy of a block is signed off with besides --gds and the record's stop or points (the cs copies at the
# design's 5 bits, as `make main` signs it off).
COPY_ARGS = {"cs": ["--bits", "5"]}


def signoff_copies(records: list, designs: dict, tmp_path_factory) -> dict:
    """Each planted fault (records: tests/faults Fault): its edit writes a faulty COPY of its block's signed-off
    layout (designs: {block: (its signoff.json, its sizing)}), `record.edit(source_gds, copy, sizing)`, then the
    real sign-off runs on it as on any user's layout, `patap signoff <block> --gds COPY` with the record's
    --stop-at-first-miss or --points, every copy side by side. The copies lie in folders of their own; the
    sign-offs run in the checkout beside the signed-off design (build/<block>/user_<fault>/), as a designer signs
    off a variant, so that a copy of the design's plan reads its schematic part instead of simulating the same
    circuit again. Returns {record.id: (the run, its signoff.json or None, what the edit did)}."""
    from concurrent.futures import ThreadPoolExecutor

    from patap.io import cores
    assert len({r.id for r in records}) == len(records), "a planted fault is signed off once"
    # folders made here, before the threads start: tmp_path_factory is not thread-safe on its first call
    folders = {r.id: tmp_path_factory.mktemp(f"fault_{r.block}_{r.name}") for r in records}

    def one(record):
        data, sizing = designs[record.block]
        copy = folders[record.id] / f"{record.name}.gds"
        what = record.edit(Path(data["gds"]), copy, sizing)
        result_dir = ROOT / "build" / record.block / f"user_{copy.stem}"
        shutil.rmtree(result_dir, ignore_errors=True)        # no earlier session's verdict is read back
        run = run_patap(["signoff", record.block, *COPY_ARGS.get(record.block, []), "--gds", str(copy),
                         *record.signoff_args()], ROOT)
        path = result_dir / "signoff.json"
        return record.id, run, (json.loads(path.read_text()) if path.exists() else None), what

    with ThreadPoolExecutor(max_workers=max(1, min(len(records), cores()))) as pool:
        return {key: (run, data, what) for key, run, data, what in pool.map(one, records)}


def assert_fault_caught(planted: dict, record, design: dict) -> dict:
    """A faulty copy's sign-off (planted[record.id]) against its record: exit 1 (a miss, never a crash), a
    signoff.json that does not pass, run the way the record asks (to its first miss, or the short form at its
    points), the catching step's reading (record.caught), one MISS line printed a miss, and every step that gave
    no result saying why in one of them. design: the signed-off design's signoff.json, whose schematic part a copy
    of the same plan reads back."""
    run, data, what = planted[record.id]
    assert run.returncode == 1, (f"{record.id} ({what}): exit {run.returncode}\n{run.stdout[-2000:]}"
                                 f"{run.stderr[-1000:]}")
    assert data is not None, f"{record.id} wrote no signoff.json: {run.stderr[-1000:]}"
    assert "Traceback" not in run.stderr, run.stderr[-2000:]
    assert data["passed"] is False and data["gds_source"] == "user" and data["block"] == record.block
    assert data["stop_at_first_miss"] is record.stops
    if not record.stops:
        assert data["form"] == "short" and data["points"] == list(record.points), (data["form"], data["points"])
    assert record.caught(data), (what, data["misses"][:8])
    printed = [line for line in run.stdout.splitlines() if line.startswith("  MISS: ")]
    assert len(printed) == len(data["misses"]) > 0
    for step, why in data["steps"].items():
        assert why.startswith(("failed: ", "not run: ")), (step, why)
        assert any(m.startswith(f"{step} {why}") for m in data["misses"]), (step, why)
    # a copy of the layout is the same circuit on the schematic: under the design's plan its schematic part is the
    # design's, read back; under another plan (a copy at its own points) the key differs and none is read
    same_plan = (data.get("form"), data.get("points")) == (design.get("form"), design.get("points"))
    part = str(ROOT / "build" / record.block / "sim" / "schematic_part.json")
    assert data["schematic_reused_from"] == (part if same_plan else None), (data["schematic_reused_from"], same_plan)
    return data
