"""CI's time as CI runs it: a fresh clone of a commit, `../shared` beside it, `.ci/run` (the README's `make test`,
venv install included) with an empty HOME, pinned to the given cores, timed by wall clock.

Run by hand (not a test: it times things), from the checkout:
    python3 benchmarks/ci_time.py [--cores 0,1] [--commit HEAD] [--out benchmarks/ci_2cores.json]
It clones the commit into a temporary folder beside a copy-free link to ../shared, runs
`HOME=$(mktemp -d) taskset -c <cores> bash .ci/run` there with pytest's JUnit report on (PYTEST_ADDOPTS, so that
the command is the README's own), and writes: the commit, the command, the cores, whether it passed, the minutes,
the test count, and the seconds per test file (the split), the slowest first. The spec's limit (spec [ci]) is
decided on this record by tests/test_unmet_list.py (the item ci_within_limit).
"""
import argparse
import json
import os
import subprocess
import sys
import tempfile
import time
import xml.etree.ElementTree as ET
from pathlib import Path

CHECKOUT = Path(__file__).resolve().parents[1]


def core_count(cores: str) -> int:
    """How many cores a taskset list names: '0,1' is 2, '0-7' is 8."""
    n = 0
    for part in cores.split(","):
        lo, _, hi = part.partition("-")
        n += int(hi or lo) - int(lo) + 1
    return n


def split_by_file(junit: Path) -> tuple[int, dict[str, float]]:
    """(tests, {test file: seconds}) from pytest's JUnit XML; a fixture's setup counts to the test that ran it."""
    root = ET.parse(junit).getroot()
    seconds: dict[str, float] = {}
    tests = 0
    for case in root.iter("testcase"):
        tests += 1
        parts = case.get("classname", "").split(".")      # tests.test_flow (a test module's tests)
        name = parts[1] if len(parts) > 1 and parts[0] == "tests" else parts[0] or "?"
        seconds[f"tests/{name}.py"] = seconds.get(f"tests/{name}.py", 0.0) + float(case.get("time", 0.0))
    return tests, dict(sorted(((k, round(v, 1)) for k, v in seconds.items()), key=lambda kv: -kv[1]))


def main() -> int:
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("--cores", default="0,1", help="taskset core list (CI has 2)")
    p.add_argument("--commit", default="HEAD")
    p.add_argument("--out", default=str(CHECKOUT / "benchmarks" / "ci_2cores.json"))
    args = p.parse_args()
    commit = subprocess.run(["git", "rev-parse", args.commit], cwd=CHECKOUT, capture_output=True, text=True,
                            check=True).stdout.strip()
    work = Path(tempfile.mkdtemp(prefix="ci_time-"))
    (work / "shared").symlink_to(CHECKOUT.parent / "shared")
    subprocess.run(["git", "clone", "-q", str(CHECKOUT), str(work / "main")], check=True)
    subprocess.run(["git", "checkout", "-q", commit], cwd=work / "main", check=True)
    junit = work / "junit.xml"
    home = tempfile.mkdtemp(prefix="ci_home-")
    env = {k: v for k, v in os.environ.items() if k not in ("VIRTUAL_ENV",)}
    env.update(HOME=home, PYTEST_ADDOPTS=f"--junitxml={junit}")
    command = f"HOME=$(mktemp -d) taskset -c {args.cores} bash .ci/run"
    start = time.monotonic()
    with open(work / "ci.log", "w") as log:
        run = subprocess.run(["taskset", "-c", args.cores, "bash", ".ci/run"], cwd=work / "main", env=env,
                             stdout=log, stderr=subprocess.STDOUT)
    minutes = round((time.monotonic() - start) / 60, 1)
    tests, per_file = split_by_file(junit) if junit.exists() else (0, {})
    record = {"commit": commit, "command": command, "cores": core_count(args.cores),
              "passed": run.returncode == 0, "minutes": minutes, "tests": tests,
              "date": time.strftime("%Y-%m-%d"), "log": str(work / "ci.log"), "seconds_per_file": per_file}
    Path(args.out).write_text(json.dumps(record, indent=1) + "\n")
    print(f"{command} at {commit[:10]}: {'passed' if record['passed'] else 'FAILED'} in {minutes} min, "
          f"{tests} tests -> {args.out}")
    return 0 if record["passed"] else 1


if __name__ == "__main__":
    sys.exit(main())
