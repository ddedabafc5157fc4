"""Shared test setup: the repo root, the fixtures and generated cases folders; patap's command line as a user
runs it, and planted-fault sign-offs side by side."""
import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FIXTURES = ROOT / "tests" / "fixtures"
CASES = ROOT / "tests" / "cases"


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

    from patap import blocks
    from patap.simulate import dac as benches
    from patap.simulate.ngspice import run_many
    block = blocks.get(name)
    whole = block.size(5, 40e-6)
    netlist = root / f"{whole['cell']}.spice"
    netlist.write_text(block.schematic(whole))
    with ThreadPoolExecutor(max_workers=2) as pool:
        job = pool.submit(benches.figures, block, whole, netlist, whole["cell"], corners=["tt"],
                          out_dir=root / "dac", workers=2)
        done = run_many(runs, max(1, workers - 1))
        return {"sizing": whole, "figures": job.result()["tt"]}, done


PATAP = [sys.executable, "-m", "patap.cli"]


def run_patap(args, cwd):
    return subprocess.run(PATAP + args, cwd=cwd, capture_output=True, text=True)


def signoff_plants(block: str, names, tmp_path_factory, extra_args=()) -> dict:
    """`patap signoff <block> --plant NAME` for each fault, side by side, each in a folder of its own:
    {name: (the run, its signoff.json or None)}."""
    from concurrent.futures import ThreadPoolExecutor

    from patap.io import cores
    # folders made here, before the threads start: tmp_path_factory is not thread-safe on its first call
    folders = {name: tmp_path_factory.mktemp(f"plant_{block}_{name}") for name in names}

    def one(name):
        where = folders[name]
        run = run_patap(["signoff", block, *extra_args, "--plant", name], where)
        path = where / "build" / block / f"plant_{name}" / "signoff.json"
        return name, run, (json.loads(path.read_text()) if path.exists() else None)

    with ThreadPoolExecutor(max_workers=max(1, min(len(names), cores() // 2))) as pool:
        return {name: (run, data) for name, run, data in pool.map(one, names)}
