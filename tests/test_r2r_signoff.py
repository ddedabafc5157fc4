"""The r2r DAC's planted faults, each a test's edit of a copy of the signed-off layout (tests/faults/r2r.py) that
must make the real sign-off, `patap signoff r2r --gds COPY`, fail in the step named for it.

The design is the checkout's r2r, signed off once a session (conftest.design_signoff) and shared with the other
tests of the drawn blocks. A fault that needs no figure stops at its first miss (as a designer iterating would);
the MSB leg drawn at R must show in the extracted netlist's DNL, so it runs every step.
"""
from pathlib import Path

import pytest

from conftest import assert_fault_caught, first_miss, signoff_copies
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


CAUGHT = {
    # (stop at the first miss, what the catching step must show)
    # the MSB leg at the unit's length: LVS sees its l, and the extracted netlist's DNL at the major carry misses at
    # every point (each corner and temperature); the layout is clean and every other step ran
    "leg-at-r": (False, lambda s: s["lvs"]["property_errors"] and not s["lvs"]["match"] and _clean_drc(s)
                 and any(m.startswith("spec row dnl_abs_max: FAIL") for m in s["misses"])
                 and len(_extracted(s)) == 3 * len(spec.corners())
                 and all(abs(f["dnl_carries"][_major_carry(s)]) > spec.row("dnl_abs_max")["max"]
                         for f in _extracted(s))
                 and {"schematic"} | {f"extracted_{c.name}" for c in spec.corners()} <= set(s["mc"])
                 and not s["steps"]),
    # a licon slot of a ladder head split under licon.2: the KLayout deck sees it (Magic regenerates its own cuts)
    "res-cut-spacing": (True, lambda s: first_miss(s).startswith("KLayout DRC:")
                        and "licon.2" in s["drc"]["klayout_rules"] and s["drc"]["magic_error"].startswith("not run: stopped at the first miss")),
    # the MSB's vss switch at half width: LVS property error, the layout clean
    "switch-half-width": (True, lambda s: first_miss(s).startswith("LVS:") and s["lvs"]["property_errors"]
                          and not s["lvs"]["match"] and _clean_drc(s)),
    "spacing": (True, lambda s: first_miss(s).startswith("KLayout DRC:") and "m1.2" in s["drc"]["klayout_rules"]
                and s["drc"]["magic_error"].startswith("not run: stopped at the first miss")),
    "short": (True, lambda s: first_miss(s).startswith("LVS:") and _clean_drc(s) and not s["lvs"]["unique_match"]),
    "open": (True, lambda s: first_miss(s).startswith("LVS:") and _clean_drc(s) and not s["lvs"]["unique_match"]),
    "no-ring": (True, lambda s: first_miss(s).startswith("guard ring:") and not s["layout_checks"]["guard_ring"]["ok"]
                and s["drc"]["klayout_error"].startswith("not run: stopped at the first miss")),
}


@pytest.fixture(scope="session")
def planted(signed_off, tmp_path_factory):
    """Every fault of tests/faults/r2r.py on a copy of the signed-off layout, signed off side by side."""
    from faults import r2r as r2r_faults
    _, data, sizing = signed_off
    return signoff_copies("r2r", Path(data["gds"]), sizing, r2r_faults.FAULTS, CAUGHT, tmp_path_factory)


@pytest.mark.parametrize("name", list(CAUGHT))
def test_planted_fault_fails_in_its_step(planted, name):
    assert assert_fault_caught(planted, name, CAUGHT)["bits"] == 5


def test_the_signed_off_design_passes_what_each_fault_fails(signed_off):
    """The other side of every fault: the design the copies were made from is clean in each step they fail."""
    _, s, _ = signed_off
    assert _clean_drc(s) and s["lvs"]["match"] and not s["lvs"]["property_errors"]
    assert s["layout_checks"]["guard_ring"]["ok"]
    assert all(abs(f["dnl_carries"][_major_carry(s)]) <= spec.row("dnl_abs_max")["max"] for f in _extracted(s))
