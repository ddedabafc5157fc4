"""LVS alone must catch a damaged reference netlist, on every drawn block's signed-off design.

The sign-off's LVS step (patap.signoff.lvs.lvs: real netgen, the kit's setup, the pin-order check) is run on the
design's own extracted netlist against a damaged COPY of the schematic reference the sign-off used, in a fresh
run folder. The layout is the signed-off one (both DRC decks 0, the layout checks passing), so whatever fails here
is LVS's catch alone:

    one device's W, and another's L, just past netgen's tolerance (1.1 x, both ways): a property error; the same
    device just inside it (0.9 x) passes
    a res_high_po_0p35 resistor's L likewise, where the block has one
    two ports of the top `.subckt` line swapped: netgen still says match (it pairs a top cell's pins by name),
    and the pin-order check fails the LVS

The tolerance is read from the kit's netgen setup (kit.netgen_tolerances), never typed. netgen merges devices
before it compares them (parallel: W adds; series: L adds), and a change to one member of a merge is diluted:
the damage goes to a device netgen compares alone (tests/faults/netlist.py lone_devices), and the first test
holds that reading against netgen itself.

Every block with a layout generator (Block.cells) is checked; a block drawn later is picked up from the registry.
Its design is signed off once a session (conftest.design_signoff), shared with its own sign-off tests.
"""
import json
import re
from pathlib import Path

import pytest

from conftest import ROOT
from faults import netlist as N
from patap import blocks, flow, kit
from patap.signoff.lvs import lvs

DRAWN = [name for name in blocks.BLOCKS if blocks.get(name).cells is not None]
PAST, INSIDE = 1.1, 0.9          # of the tolerance: a damage just past it, and one just inside it
MOS = re.compile(r"^sky130_fd_pr__[np]fet_")
RESISTOR = "sky130_fd_pr__res_high_po_0p35"


def _draws_resistors(name: str) -> bool:
    block = blocks.get(name)
    return RESISTOR in block.schematic(block.size(block.default_bits, 40e-6))


# the drawn blocks whose schematic holds a res_high_po_0p35 (the V-to-I, r2r and string; the cs DAC draws none)
WITH_RESISTORS = [name for name in DRAWN if _draws_resistors(name)]


def damaged_lvs(layout_netlist: Path, reference: str, top: str, folder: Path, label: str,
                interfaces: dict | None = None) -> dict:
    """The sign-off's LVS of `layout_netlist` against the reference text written to a copy in `folder`."""
    copy = folder / f"{top}_{label}.spice"
    copy.write_text(reference)
    return lvs(layout_netlist, copy, top, folder / f"lvs_{label}", interfaces=interfaces)


def model_of(text: str, cell: str, path: str) -> str:
    return next(d.model for d in N.flat_devices(text, cell) if d.path == path)


def scaled(text: str, cell: str, paths: list[str], prop: str, factor: float) -> str:
    for path in paths:
        text = N.scale_device(text, path, prop, factor, cell=cell)
    return text


# ---- lone_devices against netgen itself (no sign-off needed) -------------------------------------------------
NFET = "sky130_fd_pr__nfet_01v8"
MERGES = f"""\
.subckt merges vss g1 g2 d1 d2 a b c
* a lone switch
Xsw d1 g1 x vss {NFET} w=1.35 l=0.15
* a self-cascode (same gate, a node nothing else touches): the kit's setup adds no MOS in series
Xcs m g1 vss vss {NFET} w=1.35 l=4.89
Xcas x g1 m vss {NFET} w=1.35 l=1.63
* a parallel pair, drain and source swapped in the second: W adds
Xp1 d2 g2 vss vss {NFET} w=1 l=0.15
Xp2 vss g2 d2 vss {NFET} w=1 l=0.15
* a resistor chain through nodes nothing else touches: L adds
Xr1 a r1 vss {RESISTOR} l=10
Xr2 r1 r2 vss {RESISTOR} l=10
Xr3 r2 b vss {RESISTOR} l=10
* a lone resistor
Xr4 a c vss {RESISTOR} l=7
.ends merges
"""


@pytest.mark.tools
def test_netgen_catches_a_damage_just_past_tolerance_exactly_on_the_lone_devices(tmp_path):
    """Each device, MOS by its W and resistors by their L, 1.1 x the tolerance off, compared by netgen with the
    undamaged text: a property error on every device lone_devices says netgen compares alone; in every merged
    group some member's damage passes, diluted (not every member's: netgen 1.5.321 caught the chain's first
    resistor, whose network it did not reduce, and passed the other two)."""
    tolerance = kit.netgen_tolerances()
    reference = tmp_path / "merges.spice"
    reference.write_text(MERGES)
    lone = N.lone_devices(MERGES, "merges")
    assert lone == ["Xsw", "Xcs", "Xcas", "Xr4"]
    caught = {}
    for device in N.flat_devices(MERGES, "merges"):
        prop = "w" if MOS.match(device.model) else "l"
        factor = 1 + PAST * tolerance[device.model][prop]
        result = damaged_lvs(reference, N.scale_device(MERGES, device.path, prop, factor), "merges", tmp_path,
                             device.path)
        assert result["match"] is True, (device.path, result["summary"])
        caught[device.path] = result["property_errors"]
    assert all(caught[path] for path in lone), caught
    merged = [g for g in N.compared_groups(MERGES, "merges") if len(g) > 1]
    assert merged == [["Xp1", "Xp2"], ["Xr1", "Xr2", "Xr3"]]
    assert all(not all(caught[path] for path in group) for group in merged), caught


# ---- the drawn blocks' designs ---------------------------------------------------------------------------------
class Design:
    """A block's signed-off design as its LVS saw it: the extracted netlist, the reference text the sign-off
    compared it with, the top cell and its declared interfaces."""

    def __init__(self, name: str, data: dict, sizing: dict):
        self.name, self.data, self.sizing = name, data, sizing
        self.block = blocks.get(name)
        self.top = sizing["cell"]
        self.layout_netlist = Path(data["lvs"]["layout_netlist"])
        # the reference the sign-off's LVS read: named in the tools' record beside the extraction's run folder
        tools = json.loads((self.layout_netlist.parent.parent / "tools.json").read_text())
        self.reference_path = Path(tools["schematic"])
        self.reference = self.reference_path.read_text()
        self.interfaces = self.block.interfaces(sizing)
        self.tolerance = kit.netgen_tolerances()

    def lone(self, pattern) -> list[str]:
        """The lone devices of models matching `pattern`, in netlist order."""
        return [p for p in N.lone_devices(self.reference, self.top)
                if re.match(pattern, model_of(self.reference, self.top, p))]

    def check(self, text: str, folder: Path, label: str) -> dict:
        return damaged_lvs(self.layout_netlist, text, self.top, folder, label, self.interfaces)


@pytest.fixture(scope="module", params=DRAWN)
def design(request, design_signoff) -> Design:
    _, data, sizing = design_signoff(request.param)
    return Design(request.param, data, sizing)


@pytest.fixture(scope="module", params=WITH_RESISTORS)
def resistor_design(request, design_signoff) -> Design:
    _, data, sizing = design_signoff(request.param)
    return Design(request.param, data, sizing)


def test_every_drawn_block_is_checked():
    assert {"cs", "vtoi"} <= set(DRAWN) and "vtoi" in WITH_RESISTORS and "cs" not in WITH_RESISTORS
    assert all(blocks.get(name).cells is not None for name in DRAWN)


@pytest.mark.tools
def test_the_design_is_clean_but_for_what_lvs_alone_reads(design, tmp_path):
    """Both DRC decks 0 and the layout checks passing on the signed-off layout: a failure below is LVS's alone.
    The reference is the schematic the flow writes, and the undamaged copy passes the same LVS."""
    data = design.data
    assert data["drc"]["klayout"] == 0 and data["drc"]["magic"] == 0, data["drc"]
    assert data["layout_checks"] and all(check["ok"] for check in data["layout_checks"].values())
    assert data["lvs"]["match"] is True, data["lvs"]
    assert design.reference_path == (ROOT / flow.schematic_path(design.name, design.sizing)).resolve()
    assert design.reference == design.block.schematic(design.sizing)
    result = design.check(design.reference, tmp_path, "undamaged")
    assert result["passed"] is True and result["pin_order"]["passed"] is True, result


# W on the first lone MOS, L on the second: in cs the reference unit's cascode, whose L netgen does not add to its
# current source's (the kit's setup adds no MOS in series, though they share a gate and a node nothing else touches)
@pytest.mark.tools
@pytest.mark.parametrize("prop, pick", [("w", 0), ("l", 1)])
def test_a_lone_mos_just_past_tolerance_fails_lvs_and_just_inside_passes(design, tmp_path, prop, pick):
    """One lone MOS with its W, another with its L: x (1 +- 1.1 tol) is a property error (netgen still pairs every
    device), x (1 + 0.9 tol) passes."""
    lone = design.lone(MOS)
    assert len(lone) > 1, f"{design.name}: fewer than two MOS that netgen compares alone: {lone}"
    device = lone[pick]
    tolerance = design.tolerance[model_of(design.reference, design.top, device)][prop]
    for sign in (+1, -1):
        factor = 1 + sign * PAST * tolerance
        result = design.check(N.scale_device(design.reference, device, prop, factor, cell=design.top),
                              tmp_path, f"{prop}_past_{sign:+d}")
        assert result["property_errors"] is True and result["passed"] is False, (device, factor, result)
        assert result["match"] is True and result["pin_order"]["passed"] is True
    factor = 1 + INSIDE * tolerance
    result = design.check(N.scale_device(design.reference, device, prop, factor, cell=design.top),
                          tmp_path, f"{prop}_inside")
    assert result["passed"] is True and result["property_errors"] is False, (device, factor, result)


@pytest.mark.tools
def test_a_resistor_length_just_past_tolerance_fails_lvs_and_just_inside_passes(resistor_design, tmp_path):
    """A res_high_po_0p35 compared alone, with its L; where the block has none alone (the V-to-I: R_vi's two units
    in parallel, the dummies in parallel), every member of the first merged group, which scales the one
    resistor netgen compares (parallel: L is critical, shared; series: L adds) by the same factor."""
    design = resistor_design
    groups = [g for g in N.compared_groups(design.reference, design.top)
              if model_of(design.reference, design.top, g[0]) == RESISTOR]
    assert groups, f"{design.name} draws a {RESISTOR} but netgen compares none"
    group = next((g for g in groups if len(g) == 1), groups[0])
    tolerance = design.tolerance[RESISTOR]["l"]
    for sign in (+1, -1):
        factor = 1 + sign * PAST * tolerance
        result = design.check(scaled(design.reference, design.top, group, "l", factor), tmp_path,
                              f"res_past_{sign:+d}")
        assert result["property_errors"] is True and result["passed"] is False, (group, factor, result)
        assert result["match"] is True
    factor = 1 + INSIDE * tolerance
    result = design.check(scaled(design.reference, design.top, group, "l", factor), tmp_path, "res_inside")
    assert result["passed"] is True, (group, factor, result)


@pytest.mark.tools
def test_two_ports_swapped_pass_netgen_and_fail_the_pin_order(design, tmp_path):
    """iout and the port after it swapped in the top `.subckt` line: netgen pairs a top cell's pins by name and
    still says "match" (why the pin-order check exists); the pin-order check fails the LVS and names them."""
    ports = design.block.pins(design.sizing)
    a = "iout" if "iout" in ports else ports[0]
    b = ports[(ports.index(a) + 1) % len(ports)]
    result = design.check(N.swap_ports(design.reference, design.top, a, b), tmp_path, "ports_swapped")
    assert result["match"] is True and result["property_errors"] is False and result["netgen_passed"] is True
    assert result["pin_order"]["passed"] is False and result["passed"] is False
    problems = " ".join(result["pin_order"]["problems"])
    assert a in problems and b in problems, problems
