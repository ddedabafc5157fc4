"""patap's ring checks at their edges, on generated rings (tests/cases/ring_check_cells.py): each way a ring can be
open one grid step past closed fails, the case just inside passes. The guard ring (p+ tap under psdm round every
diffusion) and the n-well ring (n+ tap under nsdm, in the well, round every pfet's diffusion)."""
import importlib.util

import pytest

from patap.layout import checks, rules

from conftest import CASES

_spec = importlib.util.spec_from_file_location("ring_check_cells", CASES / "ring_check_cells.py")
cells = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cells)

# case: (closed, a word of the check's message)
GUARD_RING = {
    "p_clean": (True, "closed"),
    "p_corner_only": (False, "open"),          # two sides touching at one point are no closed ring
    "p_corner_overlap": (True, "closed"),      # sharing an edge one grid step long they are
    "p_psdm_gap": (False, "open"),             # tap whole, implant cut by one grid step: not p+ all round
    "p_psdm_abut": (True, "closed"),
    "p_no_diff": (False, "no diffusion"),      # a ring round nothing guards nothing
    "p_diff_outside": (False, "open"),         # a diffusion outside the ring is reachable from outside it
}
NWELL_RING = {
    "n_clean": (True, "closed"),
    "n_tap_out_of_well": (False, "open"),          # the ring's right side outside the well
    "n_tap_in_well_by_a_step": (True, "closed"),   # one grid step of it in the well closes the ring
    "n_ring_out_of_well": (False, "no n+ tap"),    # the whole ring outside the well
    "n_nsdm_gap": (False, "open"),
    "n_nsdm_abut": (True, "closed"),
}


def test_every_generated_case_is_held():
    assert set(GUARD_RING) | set(NWELL_RING) == set(cells.CASES)
    assert cells.GRID == rules.GRID        # "one grid step" is the product's drawing grid


@pytest.mark.parametrize("case", sorted(GUARD_RING))
def test_guard_ring_check_at_its_edges(tmp_path, case):
    closed, word = GUARD_RING[case]
    ok, message = checks.guard_ring_closed(cells.write(tmp_path / f"{case}.gds", case), cells.TOP)
    assert ok is closed and word in message, message


@pytest.mark.parametrize("case", sorted(NWELL_RING))
def test_nwell_ring_check_at_its_edges(tmp_path, case):
    closed, word = NWELL_RING[case]
    ok, message = checks.nwell_ring_closed(cells.write(tmp_path / f"{case}.gds", case), cells.TOP)
    assert ok is closed and word in message, message


@pytest.mark.parametrize("case", ["n_clean", "n_nsdm_gap"])
def test_an_n_plus_ring_is_no_guard_ring(tmp_path, case):
    """The guard-ring check sees p+ tap only: an n+ ring, closed or not, guards nothing (its diffusion is p+)."""
    ok, message = checks.guard_ring_closed(cells.write(tmp_path / f"{case}.gds", case), cells.TOP)
    assert not ok and "no p+ tap" in message, message


@pytest.mark.parametrize("case", ["p_clean", "p_psdm_gap"])
def test_a_layout_without_pfets_needs_no_n_well_ring(tmp_path, case):
    ok, message = checks.nwell_ring_closed(cells.write(tmp_path / f"{case}.gds", case), cells.TOP)
    assert ok and "no pfet" in message, message
