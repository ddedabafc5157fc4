"""The guard of the `tools` marker (tests/conftest.py), on a small suite of its own run by a second pytest in a tmp
folder with a copy of tests/conftest.py: a test not marked `tools` that runs ngspice, Magic, netgen or KLayout
(itself, or through a fixture of any scope first set up for it) fails with one line naming the test and the tool;
a test marked `tools` gets the machine's PATH; a test that sets PATH itself keeps its own; and under
-m "not tools" the stubs stand for the whole session. No real tool runs here: the stubs answer every call."""
import os
import subprocess
import sys

import pytest

from conftest import ROOT

PYPROJECT = """[tool.pytest.ini_options]
addopts = ["--strict-markers"]
markers = ["tools: runs a tool"]
"""

SUITE = '''
import shutil
import subprocess

import pytest

import conftest


def stubbed(tool):
    return (shutil.which(tool) or "").startswith(str(conftest._GUARD.get("folder", "/nowhere")))


def test_unmarked_runs_ngspice():
    subprocess.run(["ngspice", "-b"], capture_output=True)


def test_unmarked_runs_nothing():
    assert all(stubbed(tool) for tool in conftest.TOOLS)


def test_unmarked_sets_its_own_path(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert shutil.which("ngspice") is None


@pytest.fixture(scope="session")
def session_drc():
    return subprocess.run(["klayout", "-b"], capture_output=True).returncode


def test_unmarked_reads_a_session_fixture_that_runs_klayout(session_drc):
    pass


@pytest.mark.tools
def test_marked_sees_no_stub():
    assert not any(stubbed(tool) for tool in conftest.TOOLS)
'''


@pytest.fixture
def suite(tmp_path):
    (tmp_path / "conftest.py").write_text((ROOT / "tests" / "conftest.py").read_text())
    (tmp_path / "pyproject.toml").write_text(PYPROJECT)
    (tmp_path / "test_suite.py").write_text(SUITE)
    return tmp_path


def _pytest(where, *args):
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "-rfEp", *args],
                          cwd=where, capture_output=True, text=True, env=dict(os.environ))


def _outcomes(text: str) -> dict[str, str]:
    """{test name: PASSED, FAILED or ERROR} from the -r summary lines."""
    out = {}
    for line in text.splitlines():
        word, _, rest = line.partition(" ")
        if word in ("PASSED", "FAILED", "ERROR") and "::" in rest:
            out[rest.split("::")[1].split(" ")[0]] = word
    return out


def test_an_unmarked_tool_call_fails_naming_the_test_and_the_tool(suite):
    run = _pytest(suite)
    assert run.returncode == 1, run.stdout + run.stderr
    assert _outcomes(run.stdout) == {"test_unmarked_runs_ngspice": "FAILED", "test_unmarked_runs_nothing": "PASSED",
                                     "test_unmarked_sets_its_own_path": "PASSED",
                                     "test_unmarked_reads_a_session_fixture_that_runs_klayout": "ERROR",
                                     "test_marked_sees_no_stub": "PASSED"}
    assert "test_suite.py::test_unmarked_runs_ngspice runs ngspice but is not marked tools" in run.stdout
    assert ("test_suite.py::test_unmarked_reads_a_session_fixture_that_runs_klayout runs klayout but is not marked "
            "tools") in run.stdout


def test_not_tools_stubs_the_whole_session(suite):
    run = _pytest(suite, "-m", "not tools")
    assert run.returncode == 1, run.stdout + run.stderr
    outcomes = _outcomes(run.stdout)
    assert "test_marked_sees_no_stub" not in outcomes and outcomes["test_unmarked_runs_ngspice"] == "FAILED"
    assert outcomes["test_unmarked_reads_a_session_fixture_that_runs_klayout"] == "ERROR"
    assert outcomes["test_unmarked_runs_nothing"] == outcomes["test_unmarked_sets_its_own_path"] == "PASSED"


def test_a_passing_suite_passes(suite):
    """The guard fails nothing that runs no tool: the suite without its two tool callers passes."""
    run = _pytest(suite, "-k", "not runs_ngspice and not runs_klayout")
    assert run.returncode == 0, run.stdout + run.stderr
