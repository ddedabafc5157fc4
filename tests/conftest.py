"""Shared test setup: the repo root, the fixtures and generated cases folders."""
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
