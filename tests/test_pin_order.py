"""The pin-order check beside netgen (patap.signoff.pins): netgen matches a top cell's pins by name, so a swapped
`.subckt` line still "matches uniquely" while a parent that instances the cell by position is wired wrong. Each
term of the verdict has a case just past it that fails and one that passes, on generated netlist text; then the
real product netlists of every block pass with the interfaces they declare, and the LVS step and the sign-off's
miss line carry the verdict. Pure and fast: netgen's run is replaced by its captured report."""
import importlib
import json

import pytest

from patap import blocks, flow
from patap.errors import PatapError
from patap.signoff import pins

lvs_step = importlib.import_module("patap.signoff.lvs")   # the module: patap.signoff.lvs is also its function

from conftest import FIXTURES

# ---- generated netlists: a DAC-like top over a V-to-I-like cell and an OTA, as r2r is built -------------------
OTA = ["vdd", "vss", "vbp", "inp", "inn", "out"]
VI = ["vdd", "vss", "iref", "vin", "iout", "vbp"]
TOP = ["vdd", "vss", "iref", "iout", "d0", "db0"]
INTERFACES = {"dac": TOP, "vi": VI, "ota": OTA}


def netlist(top_pins=TOP, vi_pins=VI, ota_pins=OTA, xvi="Xvi vdd vss iref vin iout vbp vi",
            xota="Xota vdd vss vbp vin x gate ota", extra_top_lines=()) -> str:
    """Three cells: ota, vi (instances ota), dac (instances vi and a kit device)."""
    lines = [f".subckt ota {' '.join(ota_pins)}",
             "Xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1",
             ".ends ota",
             f".subckt vi {' '.join(vi_pins)}",
             xota,
             "Xout iout gate x vss sky130_fd_pr__nfet_01v8 w=2 l=1",
             ".ends vi",
             f".subckt dac {' '.join(top_pins)}",
             xvi,
             "Xsw vin d0 rail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15",
             *extra_top_lines,
             ".ends dac"]
    return "\n".join(lines) + "\n"


def swapped(pins_, a, b):
    out = list(pins_)
    i, j = out.index(a), out.index(b)
    out[i], out[j] = out[j], out[i]
    return out


def test_the_right_netlist_passes_and_counts_what_it_checked():
    result = pins.check(netlist(), INTERFACES)
    assert result == {"passed": True, "problems": [], "subckts": 3, "instances": 2}


# ---- the declared `.subckt` lines -------------------------------------------------------------------------------
def test_two_top_ports_swapped_fail_and_are_named():
    result = pins.check(netlist(top_pins=swapped(TOP, "iref", "iout")), INTERFACES)
    assert not result["passed"] and len(result["problems"]) == 1
    problem = result["problems"][0]
    assert problem.startswith("`.subckt dac ") and "position 3 is iout where iref is declared" in problem
    assert "position 4 is iref where iout is declared" in problem


def test_one_pin_missing_fails():
    result = pins.check(netlist(top_pins=[p for p in TOP if p != "db0"]), INTERFACES)
    assert not result["passed"] and result["problems"] == [
        "`.subckt dac vdd vss iref iout d0` lacks db0 (declared: vdd vss iref iout d0 db0)"]


def test_one_extra_pin_fails():
    result = pins.check(netlist(top_pins=TOP + ["ioutn"]), INTERFACES)
    assert not result["passed"] and "has extra ioutn" in result["problems"][0]


def test_a_repeated_pin_fails():
    result = pins.check(netlist(top_pins=TOP + ["vss"]), INTERFACES)
    assert not result["passed"] and "repeats a pin" in result["problems"][0]


def test_a_declared_cell_without_a_subckt_fails():
    result = pins.check(netlist(), {**INTERFACES, "ladder": ["rail", "vss", "vin"]})
    assert result["problems"] == ["no `.subckt ladder` in the netlist (declared pins: rail vss vin)"]


def test_a_right_subckt_line_on_continuation_lines_with_a_comment_between_passes():
    text = netlist().replace(f".subckt dac {' '.join(TOP)}",
                             ".subckt dac vdd vss\n+ iref iout\n* the bits follow after a comment\n+ d0 db0")
    assert ".subckt dac vdd vss\n+" in text
    assert pins.check(text, INTERFACES)["passed"]
    wrong = text.replace("+ iref iout", "+ iout iref")
    assert not pins.check(wrong, INTERFACES)["passed"]


def test_a_subcell_swapped_under_a_right_top_fails_and_only_it_is_named():
    result = pins.check(netlist(ota_pins=swapped(OTA, "inp", "inn"), xota="Xota vdd vss vbp vin x gate ota"),
                        INTERFACES)
    declared = [p for p in result["problems"] if p.startswith("`.subckt")]
    assert len(declared) == 1 and declared[0].startswith("`.subckt ota ")
    assert not any("dac" in p for p in result["problems"])


def test_one_of_many_subcells_wrong_names_only_that_one():
    cells = {f"cell{i}": ["a", "b", "c"] for i in range(3)}
    text = "".join(f".subckt cell{i} {'a c b' if i == 1 else 'a b c'}\n.ends cell{i}\n" for i in range(3))
    result = pins.check(text, cells)
    assert result["subckts"] == 3 and len(result["problems"]) == 1
    assert result["problems"][0].startswith("`.subckt cell1 a c b`")


def test_names_differing_in_case_pass():
    text = netlist().replace(".subckt dac vdd vss iref iout", ".SUBCKT DAC VDD vss IREF iout") \
        .replace("Xvi vdd vss iref vin iout vbp vi", "XVI VDD VSS iref VIN iout vbp VI")
    assert ".SUBCKT DAC" in text and "XVI VDD" in text
    result = pins.check(text, {"Dac": [p.upper() for p in TOP], "vi": VI, "OTA": OTA})
    assert result["passed"] and result["instances"] == 2


# ---- every instance of an own subcircuit ------------------------------------------------------------------------
def test_an_instance_with_one_net_too_few_fails():
    result = pins.check(netlist(xvi="Xvi vdd vss iref vin iout vi"), INTERFACES)
    assert result["problems"] == ["Xvi in dac gives 5 nets to the 6 pins of vi "
                                  "(vdd vss iref vin iout against vdd vss iref vin iout vbp)"]


def test_an_instance_with_one_net_too_many_fails():
    result = pins.check(netlist(xvi="Xvi vdd vss iref vin iout vbp extra vi"), INTERFACES)
    assert len(result["problems"]) == 1 and "gives 7 nets to the 6 pins of vi" in result["problems"][0]


def test_a_crossed_instance_fails():
    """The case the pin-order check is for: the parent connects vin and iout to each other's positions."""
    result = pins.check(netlist(xvi="Xvi vdd vss iref iout vin vbp vi"), INTERFACES)
    assert result["problems"] == ["Xvi in dac crosses vi's pins: net iout on pin vin, net vin on pin iout "
                                  "(vdd vss iref iout vin vbp against vdd vss iref vin iout vbp)"]


def test_nets_of_other_names_on_any_pin_pass():
    """Only a net that carries a pin's name is held to that pin's position (r2r's buffer: vr on inp)."""
    result = pins.check(netlist(xota="Xbuf vdd vss vbp vr rail gf ota"), INTERFACES)
    assert result["passed"] and result["instances"] == 2


def test_parameters_after_the_cell_are_not_nets():
    result = pins.check(netlist(xvi="Xvi vdd vss iref vin iout vbp vi m=2 mult = 2"), INTERFACES)
    assert result["passed"]
    assert pins.instance_parts("Xvi a b vi m=2 mult = 2") == ("Xvi", ["a", "b"], "vi")


def test_a_kit_device_line_is_skipped():
    """The kit's devices are defined in the model library, not here: any net count passes and none is counted."""
    text = netlist(extra_top_lines=["Xodd vss sky130_fd_pr__nfet_01v8 w=1 l=1",
                                    "Xdefined_elsewhere a b c some_library_cell"])
    result = pins.check(text, INTERFACES)
    assert result["passed"] and result["instances"] == 2


def test_an_instance_wrong_inside_a_subcell_is_found():
    result = pins.check(netlist(xota="Xota vdd vss vbp vin x ota"), INTERFACES)
    assert result["problems"] == ["Xota in vi gives 5 nets to the 6 pins of ota "
                                  "(vdd vss vbp vin x against vdd vss vbp inp inn out)"]


@pytest.mark.parametrize("bad", [["a", "b"], {"dac": "vdd vss"}, {"dac": ["vdd", ""]}, {"dac": ["vdd", 3]}])
def test_interfaces_that_are_no_cell_to_pins_map_are_one_line_errors(bad):
    with pytest.raises(PatapError, match="^pin-order check: "):
        pins.check(netlist(), bad)


# ---- the extracted layout: every declared pin by name, in any order, and only a substrate besides ---------------
def layout(pin_line: str, top: str = "dac") -> str:
    return f"* extracted\n.subckt {top} {pin_line}\nX0 iout d0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n"


def test_layout_pins_in_another_order_pass():
    result = pins.layout_pins(layout("db0 d0 iout iref vss vdd"), "dac", TOP)
    assert result == {"passed": True, "problems": [], "pins": ["db0", "d0", "iout", "iref", "vss", "vdd"]}


def test_a_substrate_pin_passes():
    assert pins.layout_pins(layout("vdd vss iref iout d0 db0 VSUBS"), "dac", TOP)["passed"]


def test_a_layout_pin_missing_fails():
    result = pins.layout_pins(layout("vdd vss iref d0 db0"), "dac", TOP)
    assert not result["passed"] and result["problems"] == [
        "the extracted dac lacks pin(s) iout (no port of that name, or one merged into another net)"]


def test_an_extra_layout_pin_that_is_no_substrate_fails():
    result = pins.layout_pins(layout("vdd vss iref iout d0 db0 VSUBS gate"), "dac", TOP)
    assert not result["passed"] and len(result["problems"]) == 1
    assert result["problems"][0].startswith("the extracted dac has pin(s) gate that it does not declare")


def test_a_repeated_layout_pin_fails_and_a_missing_top_is_a_problem():
    assert "repeats pin(s) vss" in pins.layout_pins(layout("vdd vss iref iout d0 db0 VSS"), "dac", TOP)["problems"][0]
    result = pins.layout_pins(layout("vdd vss", top="other"), "dac", TOP)
    assert result == {"passed": False, "problems": ["no `.subckt dac` in the extracted netlist"], "pins": []}


def test_the_verdict_joins_both_netlists_and_names_the_reference():
    result = pins.verdict(netlist(top_pins=swapped(TOP, "iref", "iout")), layout("vdd vss iref d0 db0 VSUBS"),
                          "dac", INTERFACES)
    assert not result["passed"] and len(result["problems"]) == 2
    assert result["problems"][0].startswith("reference netlist: `.subckt dac ")
    assert result["problems"][1].startswith("the extracted dac lacks pin(s) iout")
    assert result["layout_pins"] == ["vdd", "vss", "iref", "d0", "db0", "VSUBS"]
    assert pins.verdict(netlist(), layout("iout vdd vss iref d0 db0"), "DAC", INTERFACES)["passed"]
    with pytest.raises(PatapError, match="declare no pins for the top cell dac"):
        pins.verdict(netlist(), layout("vdd"), "dac", {"vi": VI})


# ---- the product's own netlists ------------------------------------------------------------------------------
@pytest.fixture(scope="module", params=blocks.BLOCKS)
def sized(request):
    block = blocks.get(request.param)
    return block, block.size(block.default_bits, 40e-6)


def test_every_block_schematic_keeps_the_pin_order_it_declares(sized):
    block, s = sized
    interfaces = block.interfaces(s)
    assert list(interfaces)[0] == s["cell"] and interfaces[s["cell"]] == block.pins(s)
    result = pins.check(block.schematic(s), interfaces)
    assert result["passed"], result["problems"]
    assert result["subckts"] == len(interfaces)


@pytest.mark.parametrize("name", ["r2r", "string"])
def test_the_dacs_that_end_in_the_v_to_i_declare_its_cells_through_the_registry(name):
    block = blocks.get(name)
    s = block.size(block.default_bits, 40e-6)
    vtoi = blocks.get("vtoi")
    interfaces = block.interfaces(s)
    assert {cell: interfaces[cell] for cell in vtoi.interfaces(s["vtoi"])} == vtoi.interfaces(s["vtoi"])
    # the top, its own subcells (the ladder; r2r also its rail buffer's OTA), the V-to-I and its OTA
    assert len(interfaces) == {"r2r": 5, "string": 4}[name]
    assert pins.check(block.schematic(s), interfaces)["instances"] >= 3


def test_a_v_to_i_swapped_inside_r2r_is_caught_twice():
    """The same case on the real r2r: the V-to-I's `.subckt` line with vin and iout swapped. netgen would match
    the V-to-I alone by name; here its line and r2r's positional Xvi both fail."""
    r2r = blocks.get("r2r")
    s = r2r.size(r2r.default_bits, 40e-6)
    cell = s["vtoi"]["cell"]
    text = r2r.schematic(s)
    line = f".subckt {cell} vdd vss iref vin iout vbp"
    assert text.count(line) == 1
    result = pins.check(text.replace(line, f".subckt {cell} vdd vss iref iout vin vbp"), r2r.interfaces(s))
    assert len(result["problems"]) == 2
    assert result["problems"][0].startswith(f"`.subckt {cell} ")
    assert result["problems"][1].startswith(f"Xvi in {s['cell']} crosses {cell}'s pins")


def test_the_loop_copy_of_the_v_to_i_adds_its_two_pins_after_the_cells():
    vtoi = blocks.get("vtoi")
    s = vtoi.size(vtoi.default_bits, 40e-6)
    copy = vtoi.schematic(s, loop_break=True)
    loop_pins = {f"{s['cell']}_loop": vtoi.pins(s) + ["gate_drive", "gate"]}
    assert pins.check(vtoi.schematic(s) + copy, {**vtoi.interfaces(s), **loop_pins})["passed"]


# ---- the LVS step and the sign-off's miss line ----------------------------------------------------------------
@pytest.fixture
def fake_netgen(monkeypatch):
    """netgen replaced by its captured report of a unique match: what lvs() adds to netgen's verdict is tested
    without the tool."""
    def run_tool(name, cmd, run_dir, env):
        (run_dir / "lvs.out").write_text((FIXTURES / "signoff_netgen_match.out").read_text())
        return 0, (FIXTURES / "signoff_netgen_match.stdout.txt").read_text(), 0.01
    monkeypatch.setattr(lvs_step, "run_tool", run_tool)
    monkeypatch.setattr(lvs_step, "tool_env", lambda **extra: {})
    monkeypatch.setattr(lvs_step.kit, "netgen_setup", lambda: "setup.tcl")
    monkeypatch.setattr(lvs_step.kit, "netgen_tolerances", lambda setup=None: {
        "sky130_fd_pr__nfet_01v8": {"w": 0.01, "l": 0.01}, "sky130_fd_pr__res_high_po_0p35": {"l": 0.01}})


def _lvs(tmp_path, reference_text, layout_text, interfaces):
    (tmp_path / "ref.spice").write_text(reference_text)
    (tmp_path / "lay.spice").write_text(layout_text)
    run = tmp_path / "run"
    return lvs_step.lvs(tmp_path / "lay.spice", tmp_path / "ref.spice", "dac", run, interfaces), run


def test_lvs_passes_only_with_the_pin_order_and_records_it(tmp_path, fake_netgen):
    result, run = _lvs(tmp_path, netlist(top_pins=swapped(TOP, "iref", "iout")), layout("vdd vss iref iout d0 db0"),
                       INTERFACES)
    assert result["netgen_passed"] and not result["passed"]
    assert result["pin_order"]["problems"][0].startswith("reference netlist: `.subckt dac ")
    recorded = json.loads((run / "lvs.json").read_text())
    assert recorded["pin_order"] == result["pin_order"] and recorded["passed"] is False
    assert recorded["interfaces"] == INTERFACES
    # the tolerances netgen worked with, for the reference's own kit models only
    assert recorded["tolerance"] == {"sky130_fd_pr__nfet_01v8": {"w": 0.01, "l": 0.01},
                                     "sky130_fd_pr__pfet_01v8": {}}
    (tmp_path / "good").mkdir()
    good, _ = _lvs(tmp_path / "good", netlist(), layout("vdd vss iref iout d0 db0"), INTERFACES)
    assert good["passed"] and good["pin_order"]["passed"]


def test_lvs_without_interfaces_is_netgen_alone(tmp_path, fake_netgen):
    result, _ = _lvs(tmp_path, netlist(top_pins=swapped(TOP, "iref", "iout")), layout("vdd"), None)
    assert result["passed"] and result["pin_order"] is None


def test_a_bad_interfaces_is_refused_before_netgen_runs(tmp_path, fake_netgen):
    with pytest.raises(PatapError, match="declare no pins for the top cell dac"):
        _lvs(tmp_path, netlist(), layout("vdd"), {"vi": VI})
    assert not (tmp_path / "run").exists()


def test_the_lvs_miss_line_names_each_pin_order_problem():
    problems = ["reference netlist: `.subckt dac ...` order differs", "the extracted dac lacks pin(s) iout"]
    lvs = {"match": False, "netgen_passed": True, "summary": "Circuits match uniquely.",
           "pin_order": {"passed": False, "problems": problems}}
    misses = flow.tool_misses({"lvs": lvs})
    assert misses == [f"LVS: pin order: {problems[0]}; pin order: {problems[1]}"]
    assert flow.lvs_word(lvs) == "netgen match, pin order 2 problem(s)"
    netgen_too = {**lvs, "netgen_passed": False, "summary": "Netlists do not match."}
    assert flow.tool_misses({"lvs": netgen_too}) == [
        f"LVS: Netlists do not match.; pin order: {problems[0]}; pin order: {problems[1]}"]
    assert flow.lvs_word(netgen_too) == "MISMATCH, pin order 2 problem(s)"
    clean = {"match": True, "netgen_passed": True, "pin_order": {"passed": True, "problems": []}}
    assert flow.tool_misses({"lvs": clean}) == [] and flow.lvs_word(clean) == "match"
    # netgen alone failing, and a step that did not run, read as before
    assert flow.tool_misses({"lvs": {"match": False, "summary": "Netlists do not match."}}) == [
        "LVS: Netlists do not match."]
    assert flow.lvs_word({"match": False, "error": "not run: no layout netlist"}) == "not run"
