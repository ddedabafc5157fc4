"""The drawn area's split (patap.area.drawn_split_um2) on generated cells (tests/cases/area_split_cells.py) whose
every part follows by hand: ring, devices, resistors and wiring add up to the box; a diffusion outside the ring's
inner edge counts as ring; a cell without a ring cannot be split (an error, never a split with a zero ring)."""
import importlib.util
from pathlib import Path

import pytest

from patap.area import drawn_area_um2, drawn_split_um2
from patap.errors import PatapError

CASES = Path(__file__).parent / "cases"
_spec = importlib.util.spec_from_file_location("area_split_cells", CASES / "area_split_cells.py")
cells = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cells)

# a part's edges cost half a 0.01 um pixel along their length: the ring's perimeter (~34 um) -> 0.17 um2
EDGE_UM2 = 0.2


def _gds(tmp_path, case):
    path = tmp_path / f"{case}.gds"
    cells.build(case).write_gds(str(path))
    return path


def test_split_of_the_clean_cell_follows_by_hand(tmp_path):
    gds = _gds(tmp_path, "clean")
    box = drawn_area_um2(gds, cells.TOP)["area_um2"]
    assert box == pytest.approx(cells.BOX_UM2, rel=1e-9)
    parts = drawn_split_um2(gds, cells.TOP)["parts_um2"]
    assert set(parts) == {"ring", "devices", "resistors", "wiring"}
    assert sum(parts.values()) == pytest.approx(box, rel=1e-12)
    assert parts["ring"] == pytest.approx(cells.BOX_UM2 - cells.INNER_UM2, abs=EDGE_UM2)
    assert parts["devices"] == pytest.approx(cells.DEVICES_UM2, abs=0.02)
    assert parts["resistors"] == pytest.approx(cells.RESISTORS_UM2, abs=0.02)
    assert parts["wiring"] == pytest.approx(cells.INNER_UM2 - cells.DEVICES_UM2 - cells.RESISTORS_UM2, abs=EDGE_UM2)


def test_a_diffusion_outside_the_ring_is_ring_not_devices(tmp_path):
    clean = drawn_split_um2(_gds(tmp_path, "clean"), cells.TOP)["parts_um2"]
    outside = drawn_split_um2(_gds(tmp_path, "diff_outside"), cells.TOP)["parts_um2"]
    assert outside["devices"] == pytest.approx(clean["devices"], abs=0.05)   # the raster moved with the box
    assert outside["ring"] > clean["ring"] + 1.0       # the box grew below the ring: all of it is ring


def test_a_cell_without_a_ring_cannot_be_split(tmp_path):
    with pytest.raises(PatapError, match="no p\\+ tap"):
        drawn_split_um2(_gds(tmp_path, "no_ring"), cells.TOP)


def test_a_missing_cell_or_file_cannot_be_split(tmp_path):
    gds = _gds(tmp_path, "clean")
    with pytest.raises(PatapError):
        drawn_split_um2(gds, "no_such_cell")
    with pytest.raises(PatapError):
        drawn_split_um2(tmp_path / "missing.gds", cells.TOP)


# ---- the device count the sign-off records beside the area (patap.spice.device_counts) -------------------------
NETLIST = """* two levels of own cells, a multiplier at each, a kit resistor and a plain R and C
.subckt leaf a b vss
Xn a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2
Xr a b vss sky130_fd_pr__res_high_po_0p35 l=5
.ends leaf
.subckt mid a b vss
Xl1 a b vss leaf
Xl2 a b vss leaf m=3
Cx a b 1f
.ends mid
.subckt top a b vss
Xm a b vss mid
Xp a b vss vss sky130_fd_pr__pfet_01v8 w=1 l=1 mult=4
R1 a b 1k
.ends top
"""


def test_device_counts_expand_own_cells_and_multipliers():
    from patap import spice
    assert spice.device_counts(NETLIST, "top") == {"sky130_fd_pr__nfet_01v8": 8, "sky130_fd_pr__res_high_po_0p35": 4,
                                                  "C": 1, "sky130_fd_pr__pfet_01v8": 4, "R": 1}
    assert spice.device_counts(NETLIST, "leaf") == {"sky130_fd_pr__nfet_01v8": 2, "sky130_fd_pr__res_high_po_0p35": 1}
    with pytest.raises(ValueError, match="no .subckt"):
        spice.device_counts(NETLIST, "nothing")
    with pytest.raises(ValueError, match="instances itself"):
        spice.device_counts(".subckt loop a\nXa a loop\n.ends\n", "loop")
