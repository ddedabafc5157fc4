"""The other side of the r2r DAC's planted faults (tests/faults/r2r.py, signed off on copies by
tests/test_faults.py): the design the copies are made from passes each step they fail.

The design is the checkout's r2r, signed off once a session (conftest.design_signoff) and shared with the other
tests of the drawn blocks.
"""
import pytest

from patap import spec

pytestmark = pytest.mark.tools      # every test here reads a sign-off (conftest.design_signoff) or runs one


@pytest.fixture(scope="session")
def signed_off(design_signoff):
    return design_signoff("r2r")


def _extracted(s):
    return [f for v in s["figures"].values() for f in v.get("extracted", {}).values()]


def _major_carry(s) -> str:
    """The carry into the MSB: 15->16 at 5 bits."""
    half = 2 ** (s["bits"] - 1)
    return f"{half - 1}->{half}"


def _clean_drc(s) -> bool:
    return s["drc"]["klayout"] == 0 and s["drc"]["magic"] == 0


def test_the_signed_off_design_passes_what_each_fault_fails(signed_off):
    """The other side of every fault: the design the copies were made from is clean in each step they fail."""
    _, s, _ = signed_off
    assert _clean_drc(s) and s["lvs"]["match"] and not s["lvs"]["property_errors"]
    assert s["layout_checks"]["guard_ring"]["ok"]
    assert all(abs(f["dnl_carries"][_major_carry(s)]) <= spec.row("dnl_abs_max")["max"] for f in _extracted(s))
