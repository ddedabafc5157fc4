"""Every planted fault of the drawn blocks (tests/faults: one record per fault, faults.ALL), each a test's edit of a
COPY of its block's signed-off layout, signed off as any user's layout, `patap signoff <block> --gds COPY`, and
caught in the step its record names.

How far each copy runs is its record's: a fault that DRC, LVS or a layout check catches stops at its first miss
(--stop-at-first-miss); a fault the specification asks to see in a figure (the MSB unit at half width, a 2R leg
drawn at R, R_vi at half length, a tree's pfet without its gate) runs LVS and the extracted benches at its one PVT point (--points tt/27), since
LVS misses first. The designs are the checkout's, signed off once a session (conftest.design_signoff) and shared
with the blocks' own sign-off tests; the copies of the faults selected in this run are signed off side by side.
"""
from pathlib import Path

import pytest

import faults
from conftest import assert_fault_caught, signoff_copies

pytestmark = pytest.mark.tools      # every test here signs off a design and its faulty copies


def _selected(session) -> list:
    """The records whose test is selected in this session (all of them, unless -k or a node id picks some), in
    faults.ALL's order."""
    here = Path(__file__)
    chosen = {item.callspec.params["fault"].id for item in session.items
              if item.path == here and "fault" in getattr(getattr(item, "callspec", None), "params", {})}
    return [f for f in faults.ALL if f.id in chosen]


@pytest.fixture(scope="session")
def designs(design_signoff):
    """designs(block) -> (its signoff.json, its sizing): the block's design signed off in the checkout's build/."""
    def signed_off(block):
        _, data, sizing = design_signoff(block)
        return data, sizing
    return signed_off


@pytest.fixture(scope="session")
def planted(request, designs, tmp_path_factory):
    """Every selected fault's copy signed off, side by side: {record.id: (run, signoff.json, what the edit did)}."""
    records = _selected(request.session)
    signed = {block: designs(block) for block in dict.fromkeys(r.block for r in records)}
    return signoff_copies(records, signed, tmp_path_factory)


@pytest.mark.parametrize("fault", faults.ALL, ids=lambda f: f.id)
def test_planted_fault_fails_in_its_step(planted, designs, fault):
    design, sizing = designs(fault.block)
    data = assert_fault_caught(planted, fault, design)
    assert data["bits"] == sizing["bits"] == 5

