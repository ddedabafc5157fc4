"""The netlist edits of tests/faults/netlist.py on generated text, fast: no netgen. swap_ports and scale_device
change exactly what they name and nothing else; lone_devices keeps the devices netgen compares alone and leaves
out those it merges (a parallel pair, a resistor chain), by the rules of the kit's netgen setup. Whether netgen
itself agrees is tests/test_lvs_damage.py's business."""
import difflib

import pytest

from faults import netlist as N
from patap import kit

NFET, PFET, RES = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__res_high_po_0p35"

# One of each case netgen's merges tell apart, in a cell whose port list runs over continuation lines.
CELL = f"""\
* a generated cell: every case lone_devices tells apart
.subckt dut vss iref
+ iout ioutn d0
+ db0 a b p
* a lone switch pair: each on a node of its own
Xswp iout d0 x vss {NFET} w=1.35 l=0.15
Xswn ioutn db0 x vss {NFET} w=1.35 l=0.15
* a self-cascode: the same gate, a shared node nothing else touches (the kit adds no MOS in series)
Xcs mid iref vss vss {NFET} w=1.35 l=4.89
Xcas x iref mid vss {NFET} w=1.35 l=1.63
* a parallel pair, drain and source swapped in the second: one device of twice the width to netgen
Xpa iref iref vss vss {NFET} w=2.2 l=8.0
Xpb vss iref iref vss {NFET} w=2.2 l=8.0
* the same terminals at another length: not merged with the pair (l critical)
Xpc iref iref vss vss {NFET} w=2.2 l=4.0
* a resistor chain through nodes nothing else touches: one resistor of three times the length to netgen
Xr1 a r1 vss {RES} l=10
Xr2 r1 r2 vss {RES} l=10
Xr3 r2 b vss {RES} l=10
* resistors joined at a port, and at a node a third device touches: not in series
Xr4 a p vss {RES} l=10
Xr5 p b vss {RES} l=10
Xr6 a t vss {RES} l=10
Xr7 t b vss {RES} l=10
Xtap t d0 vss vss {NFET} w=1 l=0.15
.ends dut
"""


def changed_lines(before: str, after: str) -> list[tuple[str, str]]:
    """(old line, new line) of every line that differs; the line count must not change."""
    old, new = before.splitlines(), after.splitlines()
    assert len(old) == len(new)
    return [(o, n) for o, n in zip(old, new) if o != n]


# ---- swap_ports ----------------------------------------------------------------------------------------------
def test_swap_ports_swaps_two_ports_in_place():
    out = N.swap_ports(CELL, "dut", "iout", "ioutn")
    assert changed_lines(CELL, out) == [("+ iout ioutn d0", "+ ioutn iout d0")]


def test_swap_ports_reaches_across_continuation_lines():
    out = N.swap_ports(CELL, "dut", "iref", "b")
    assert changed_lines(CELL, out) == [(".subckt dut vss iref", ".subckt dut vss b"),
                                        ("+ db0 a b p", "+ db0 a iref p")]
    # a continuation written "+word" keeps its "+"
    tight = CELL.replace("+ iout ioutn d0", "+iout ioutn d0")
    assert changed_lines(tight, N.swap_ports(tight, "dut", "vss", "iout")) == [
        (".subckt dut vss iref", ".subckt dut iout iref"), ("+iout ioutn d0", "+vss ioutn d0")]


def test_swap_ports_leaves_parameters_and_other_cells_alone():
    text = ".subckt other a b\nX1 a b vss cell\n.ends\n.subckt cell a b w=1\n+ l=2\nR1 a b 1\n.ends\n"
    out = N.swap_ports(text, "CELL", "a", "b")                     # SPICE names ignore case
    assert changed_lines(text, out) == [(".subckt cell a b w=1", ".subckt cell b a w=1")]
    with pytest.raises(ValueError, match="port w of cell found 0 times"):
        N.swap_ports(text, "cell", "a", "w")


@pytest.mark.parametrize("cell, a, b, message", [
    ("dut", "iout", "nope", "port nope of dut found 0 times"),
    ("dut", "iout", "IOUT", "one port"),
    ("nocell", "a", "b", "no `.subckt nocell`"),
])
def test_swap_ports_refuses_what_is_not_there_once(cell, a, b, message):
    with pytest.raises(ValueError, match=message):
        N.swap_ports(CELL, cell, a, b)


def test_swap_ports_refuses_a_port_listed_twice():
    with pytest.raises(ValueError, match="port a of twice found 2 times"):
        N.swap_ports(".subckt twice a b a\n.ends\n", "twice", "a", "b")


# ---- scale_device --------------------------------------------------------------------------------------------
def test_scale_device_changes_one_value_of_one_line():
    out = N.scale_device(CELL, "Xswp", "w", 1.011)
    assert changed_lines(CELL, out) == [(f"Xswp iout d0 x vss {NFET} w=1.35 l=0.15",
                                         f"Xswp iout d0 x vss {NFET} w=1.36485 l=0.15")]
    out = N.scale_device(CELL, "Xcas", "l", 1 - 0.011)
    assert changed_lines(CELL, out) == [(f"Xcas x iref mid vss {NFET} w=1.35 l=1.63",
                                         f"Xcas x iref mid vss {NFET} w=1.35 l=1.61207")]


def test_scale_device_writes_enough_digits_for_a_tenth_of_a_percent():
    out = N.scale_device(CELL, "Xswp", "l", 1.009)
    assert "l=0.15135" in out
    (old, new), = changed_lines(CELL, N.scale_device(CELL, "Xr1", "l", 1 + 1e-4))
    assert new.endswith("l=10.001")


def test_scale_device_finds_a_value_on_a_continuation_line_and_in_a_subcircuit():
    text = (f".subckt inner a b\nXm a b a a {PFET} w=7.9\n+ l=1.6 m=8\n.ends inner\n"
            f".subckt outer a b\nXi a b inner\nXm a b a a {PFET} w=1 l=1\n.ends outer\n")
    assert changed_lines(text, N.scale_device(text, "Xi/Xm", "l", 1.011, cell="outer")) == [
        ("+ l=1.6 m=8", "+ l=1.6176 m=8")]
    assert changed_lines(text, N.scale_device(text, "Xm", "w", 2, cell="outer")) == [
        (f"Xm a b a a {PFET} w=1 l=1", f"Xm a b a a {PFET} w=2 l=1")]
    with pytest.raises(ValueError, match="instance Xm found 2 times"):
        N.scale_device(text, "Xm", "w", 2)                         # the whole text: two lines of that name


@pytest.mark.parametrize("instance, prop, message", [
    ("Xnone", "w", "instance Xnone found 0 times"),
    ("Xr1", "w", "Xr1 has 0 w= parameters"),
])
def test_scale_device_refuses_what_is_not_there_once(instance, prop, message):
    with pytest.raises(ValueError, match=message):
        N.scale_device(CELL, instance, prop, 1.011)


def test_scale_device_refuses_a_value_with_a_suffix():
    with pytest.raises(ValueError, match="'1.35u' is not a plain number"):
        N.scale_device(f"Xa d g s b {NFET} w=1.35u l=0.15u\n", "Xa", "w", 1.011)


# ---- lone_devices --------------------------------------------------------------------------------------------
def test_lone_devices_keep_the_switches_and_the_self_cascode():
    lone = N.lone_devices(CELL, "dut")
    assert lone == ["Xswp", "Xswn", "Xcs", "Xcas", "Xpc", "Xr4", "Xr5", "Xr6", "Xr7", "Xtap"]


def test_a_parallel_pair_and_a_resistor_chain_are_one_device_each():
    groups = N.compared_groups(CELL, "dut")
    assert ["Xpa", "Xpb"] in groups                          # drain and source swapped: still parallel
    assert ["Xr1", "Xr2", "Xr3"] in groups                   # a chain, merged pair by pair until nothing changes
    assert sorted(p for g in groups for p in g) == sorted(d.path for d in N.flat_devices(CELL, "dut"))


def test_a_mos_stack_is_merged_where_the_setup_adds_mos_in_series():
    # the kit's setup merges MOS in parallel only; a setup that enables series merges the self-cascode (same
    # gate, same body, a node nothing else touches) and not the switch pair (different gates)
    rules = dict(kit.netgen_device_rules())
    rules[NFET] = kit.NetgenDevice(tolerance={"w": 0.01, "l": 0.01}, permute=("1", "3"),
                                   parallel={"l": "critical", "w": "add"}, series={"w": "critical", "l": "add"})
    groups = N.compared_groups(CELL, "dut", rules)
    assert ["Xcs", "Xcas"] in groups
    assert ["Xswp"] in groups and ["Xswn"] in groups
    # series members must have the same W (w critical)
    wider = CELL.replace("Xcas x iref mid vss " + NFET + " w=1.35", "Xcas x iref mid vss " + NFET + " w=2.7")
    assert ["Xcs"] in N.compared_groups(wider, "dut", rules)


def test_series_resistors_need_the_same_body_and_model():
    text = (f".subckt c a b\nXr1 a n vss {RES} l=10\nXr2 n b vb {RES} l=10\n"
            f"Xr3 b m vss {RES} l=10\nXr4 m a vss sky130_fd_pr__res_high_po_0p69 l=10\n.ends c\n")
    assert N.lone_devices(text, "c") == ["Xr1", "Xr2", "Xr3", "Xr4"]


def test_merges_are_seen_through_the_hierarchy():
    # a resistor of the top in series with one of a subcircuit; a subcircuit instanced twice makes two devices of
    # one line (scaling that line damages both): neither is offered
    text = (f".subckt half a b vss\nXr a b vss {RES} l=10\n.ends half\n"
            f".subckt twice a b\nXm a b a a {NFET} w=1 l=1\n.ends twice\n"
            f".subckt top p q vss g\nXh p n vss half\nXr n q vss {RES} l=10\n"
            f"Xt1 g q twice\nXt2 q g twice\nXs q g vss vss {NFET} w=1 l=0.15\n.ends top\n")
    assert N.compared_groups(text, "top") == [["Xh/Xr", "Xr"], ["Xs"]]
    assert N.lone_devices(text, "top") == ["Xs"]
    assert [d.nets for d in N.flat_devices(text, "top")][:2] == [("p", "n", "vss"), ("n", "q", "vss")]
