"""Run ngspice decks: one fresh folder per run, several runs in parallel, each checked and timed.

ngspice exits 0 after many failures (a missing model, a failed operating point), so a run counts only when its
results files exist; the parsers in this module then check that every expected line is there.
"""
import os
import re
import shutil
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import PatapError
from ..io import cores
from ..netlist import render

NGSPICE = "ngspice"
TIMEOUT_S = 1800
LOG = "ngspice.log"        # ngspice's stdout: the analyses' own lines ("Doing analysis at TEMP = ...")
ERR = "ngspice.err"        # its stderr, kept apart: a note written there ("Starting dynamic gmin stepping") can
                           # land inside a stdout line when both share one stream (measured: TEMP = 125 read as 1)
SCRIPT = "run.sp"
LOG_TAIL_LINES = 25
# A node with no DC path (floating metal, an open in a layout): ngspice warns on stderr, fails gmin and source
# stepping and falls back to a transient's end point, which is not an operating point (measured: a floating met1
# piece in an R-C netlist gave DNL 1.35..2.3 LSB at -40 C on a DAC whose clean layout gives 0.002)
SINGULAR = re.compile(r"singular matrix:\s+check node (\S+)")
# One ngspice process a core, however many steps of one patap run ask for runs at once (the sign-off runs the
# schematic and the extracted benches side by side).
_SLOTS = threading.BoundedSemaphore(cores())


@dataclass(frozen=True)
class Run:
    """One ngspice process: a deck, the folder it runs in, the files it must leave there."""
    name: str
    run_dir: Path
    deck: str                      # text of the bench deck
    results: tuple[str, ...]       # files the deck writes (relative to run_dir)
    seed: int = 1
    deck_name: str = "bench.cir"


@dataclass
class Done:
    name: str
    run_dir: Path
    wall_s: float
    files: dict[str, Path] = field(default_factory=dict)


def prepare(run: Run) -> Path:
    """A fresh run folder holding the deck, the ng_script that sources it, and a .spiceinit.

    The folder is emptied first: wrdata appends, so a result left by an earlier run would be read twice.
    """
    run_dir = Path(run.run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    (run_dir / run.deck_name).write_text(run.deck)
    (run_dir / SCRIPT).write_text(render.ng_script(run.deck_name, run.seed))
    (run_dir / ".spiceinit").write_text(render.spiceinit())
    return run_dir


def _tail(path: Path, lines: int = LOG_TAIL_LINES) -> str:
    try:
        text = path.read_text(errors="replace").splitlines()
    except OSError:
        return "(no log)"
    return "\n".join(text[-lines:])


def _tails(run_dir: Path) -> str:
    """The last lines of the run's stdout and of its stderr, for an error message."""
    return f"stdout ({run_dir / LOG}):\n{_tail(run_dir / LOG)}\nstderr ({run_dir / ERR}):\n{_tail(run_dir / ERR)}"


def run_one(run: Run) -> Done:
    """Run one deck in its own folder; PatapError with the log tail unless ngspice exits 0 and wrote its files."""
    if shutil.which(NGSPICE) is None:
        raise PatapError(f"{NGSPICE} is not on PATH: install ngspice (45 is what patap is measured with)")
    run_dir = prepare(run)
    env = dict(os.environ)
    env["HOME"] = str(run_dir)   # no ~/.spiceinit of the user's may change a sign-off run
    with _SLOTS, open(run_dir / LOG, "w") as out, open(run_dir / ERR, "w") as err_out:
        start = time.perf_counter()    # from the process's start: the wait for a free core is not its cost
        try:
            proc = subprocess.run([NGSPICE, "-b", SCRIPT], cwd=run_dir, stdout=out, stderr=err_out,
                                  env=env, timeout=TIMEOUT_S, check=False)
        except subprocess.TimeoutExpired as err:
            raise PatapError(f"ngspice run {run.name} took over {TIMEOUT_S} s; {_tails(run_dir)}") from err
        wall = time.perf_counter() - start
    if proc.returncode != 0:
        raise PatapError(f"ngspice run {run.name} exited {proc.returncode}; {_tails(run_dir)}")
    singular = sorted(set(SINGULAR.findall((run_dir / ERR).read_text(errors="replace"))))
    if singular:
        raise PatapError(f"ngspice run {run.name}: singular matrix at node {', '.join(singular[:4])}"
                         f"{' ...' if len(singular) > 4 else ''}: a net with no DC path (floating metal, an open) has "
                         f"no operating point, so no figure of this run is trusted (log {run_dir / ERR})")
    files = {}
    for name in run.results:
        path = run_dir / name
        if not path.is_file() or path.stat().st_size == 0:
            raise PatapError(f"ngspice run {run.name} wrote no {name} in {run_dir}; {_tails(run_dir)}")
        files[name] = path
    return Done(run.name, run_dir, wall, files)


def run_many(runs: list[Run], workers: int | None = None) -> dict[str, Done]:
    """Run decks in parallel, one ngspice process per worker (each ngspice is single-threaded here).

    workers defaults to min(len(runs), cores()). Every run is waited for; the first failure is raised.
    """
    if not runs:
        return {}
    folders = [Path(r.run_dir).resolve() for r in runs]
    names = [r.name for r in runs]
    if len(set(folders)) != len(folders) or len(set(names)) != len(names):
        raise PatapError("two runs share a name or a run folder: every run needs its own folder")
    workers = max(1, min(len(runs), cores()) if workers is None else min(workers, len(runs)))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_one, r) for r in runs]
        errors = []
        done = {}
        for fut in futures:
            try:
                d = fut.result()
                done[d.name] = d
            except PatapError as err:
                errors.append(err)
    if errors:
        raise errors[0]
    return done


def read_wrdata(path: Path) -> list[dict[str, float]]:
    """Rows of a file that wrdata appended to with wr_vecnames and wr_singlescale: a header line, then values.

    Each append writes its own header, so rows are read by name, never by column position. Every header has numbers
    under it: a line that is not numbers followed by another such line or by the end of the file (a garbled or cut
    line) is damage, never a header to skip.
    """
    rows = []
    header: list[str] | None = None
    header_line, rows_under = 0, 0
    for n, line in enumerate(Path(path).read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(w) for w in words]
        except ValueError:
            if header is not None and rows_under == 0:
                raise PatapError(f"{path}:{header_line}: a line with no numbers under it; the bench output is "
                                 f"damaged")
            header, header_line, rows_under = words, n, 0
            continue
        rows_under += 1
        if header is None or len(header) != len(values):
            raise PatapError(f"{path}:{n}: {len(values)} numbers under a header of "
                             f"{0 if header is None else len(header)} names; the bench output is damaged")
        rows.append(dict(zip(header, values)))
    if header is not None and rows_under == 0:
        raise PatapError(f"{path}:{header_line}: a line with no numbers under it at the end; the bench output is "
                         f"damaged")
    return rows
