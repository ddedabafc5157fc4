"""What the r2r cell tests share (tests/test_r2r_ladder_layout.py, _buffer_layout.py, _top_layout.py): a cell drawn
through r2r's one Makefile, and a cell signed off by the real tools against several references at once."""
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from patap.io import write_json
from patap.layout import checks
from patap.signoff import extract_lvs, klayout_drc, lvs, magic_drc, new_run_dir

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "src" / "patap" / "blocks" / "r2r" / "cells"


def make_target(target: str, sizing: dict, out: Path, cell: str) -> Path:
    """Draw one target of r2r's Makefile (core, buffer) from `sizing` into out/layout; the merged GDS of `cell`."""
    path = write_json(out / "sizing.json", sizing)
    env = dict(os.environ)
    env["PYTHONPATH"] = str(ROOT / "src") + (os.pathsep + env["PYTHONPATH"] if env.get("PYTHONPATH") else "")
    run = subprocess.run(["make", "-B", "-s", "-f", str(CELLS / "Makefile"), f"OUT={out / 'layout'}",
                          f"SIZING={path}", f"PYTHON={sys.executable}", target], env=env, capture_output=True,
                         text=True)
    assert run.returncode == 0, run.stderr
    gds = out / "layout" / f"{cell}.gds"
    assert gds.is_file()
    return gds


def sign_cell(gds: Path, cell: str, work: Path, references: dict[str, tuple[str, dict]]) -> dict:
    """Both DRC decks, the ring checks, one LVS extraction and netgen against every reference (name -> (text, the
    interfaces its pin-order check holds it to)), the tools in parallel."""
    refs = {}
    for name, (text, interfaces) in references.items():
        refs[name] = (work / f"ref_{name}.spice", interfaces)
        refs[name][0].write_text(text)

    def lvs_all():
        netlist = extract_lvs(gds, cell, new_run_dir(work, "x"))
        return netlist.read_text(), {name: lvs(netlist, ref, cell, new_run_dir(work, f"lvs_{name}"), interfaces)
                                     for name, (ref, interfaces) in refs.items()}

    with ThreadPoolExecutor(max_workers=3) as pool:
        k = pool.submit(klayout_drc, gds, cell, new_run_dir(work, "klayout"))
        m = pool.submit(magic_drc, gds, cell, new_run_dir(work, "magic"))
        x = pool.submit(lvs_all)
        rings = checks.run_all(gds, cell)
        netlist, verdicts = x.result()
        return {"gds": gds, "cell": cell, "klayout": k.result(), "magic": m.result(), "rings": rings,
                "netlist": netlist, "lvs": verdicts}
