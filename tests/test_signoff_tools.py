"""Sign-off drivers on a small drawn cell (tests/cases/signoff_nfet_cell.py): clean on both DRC decks, a planted
spacing fault caught (and a spacing one grid step under the rule caught, at the rule passing), LVS clean and a
mis-sized reference failing, own subcells whose contents differ failing (tests/cases/lvs_subcell_netlists.py), a
missing top cell refused, R-C corners that really switch, and the parsers on captured tool outputs
(tests/fixtures/signoff_*)."""
import importlib.util
import json
import os
from pathlib import Path

import gdstk
import pytest

from patap import kit, spice
from patap.errors import PatapError
from patap.signoff import _run, drc, extract
from patap.signoff.lvs import parse_netgen
from patap.signoff import extract_lvs, extract_rc, klayout_drc, lvs, magic_drc, new_run_dir, rc_summary, signoff

from conftest import CASES, FIXTURES

_spec = importlib.util.spec_from_file_location("signoff_nfet_cell", CASES / "signoff_nfet_cell.py")
cell = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cell)
TOP = cell.TOP


@pytest.fixture(scope="module")
def work(tmp_path_factory):
    return tmp_path_factory.mktemp("signoff")


@pytest.fixture(scope="module")
def clean_gds(work):
    return cell.write(work / "clean.gds")


@pytest.fixture(scope="module")
def spaced_gds(work):
    return cell.write(work / "met1_space.gds", fault="met1_space")


@pytest.fixture(scope="module")
def layout_netlist(work, clean_gds):
    return extract_lvs(clean_gds, TOP, new_run_dir(work, "ext_lvs"))


# --- DRC -------------------------------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def flow(work, clean_gds):
    """The whole sign-off of the clean cell, nominal R-C only; the DRC verdicts are read from it."""
    out = work / "flow"
    return out, signoff(clean_gds, TOP, cell.REFERENCE, out, rc_styles=("ngspice()",))


@pytest.mark.tools
def test_clean_cell_has_zero_errors_on_both_decks(flow):
    _, result = flow
    k = result["drc_klayout"]
    assert k["errors"] == 0 and k["rules"] == {}
    assert k["decks"] == {deck.name: {"errors": 0, "rules": {}} for deck in drc.KIT_DECKS}
    assert result["drc_magic"] == {"errors": 0, "count_total": 0, "boxes": 0, "rules": {}}


@pytest.mark.tools
def test_the_kit_deck_runs_every_group_and_says_what_waits_for_a_tile(flow):
    _, result = flow
    k = result["drc_klayout"]
    assert k["groups"] == ["feol", "beol", "offgrid", "seal", "floating_met"]
    assert "density" in k["left_to_tile"] and "fill" in k["left_to_tile"] and "finished tile" in k["left_to_tile"]
    # every group switched on in the command the main deck ran with, and every deck of the kit but density
    main = [d for d in drc.KIT_DECKS if d.name == "main"][0]
    assert {f"{g}=1" for g in k["groups"]} <= set(main.switches)
    files = {d.file for d in drc.KIT_DECKS}
    kit_files = {f.name for f in drc.kit_deck_dir().iterdir() if f.suffix == ".drc"}
    assert files == kit_files and not any("density" in f for f in files)


@pytest.mark.tools
def test_met1_spacing_fault_is_caught_by_both_decks(work, spaced_gds):
    # the fault is a real edit of the GDS: one extra met1 bar 0.10 um from the drain strap (floating, too)
    k = klayout_drc(spaced_gds, TOP, new_run_dir(work, "drc_k_bad"))
    m = magic_drc(spaced_gds, TOP, new_run_dir(work, "drc_m_bad"))
    assert k["errors"] > 0 and set(k["rules"]) == {"m1.2", "m1.x"}
    assert m["errors"] > 0 and m["boxes"] > 0 and set(m["rules"]) == {"met1.2"}


@pytest.mark.tools
@pytest.mark.parametrize("fault, caught", [("met1_space_one_step", True), ("met1_space_at_rule", False)])
def test_met1_spacing_one_grid_step_past_the_rule(work, fault, caught):
    """A met1 bar held by its own mcon (no floating metal) 0.135 um from the drain strap, one 0.005 um grid step
    under m1.2's 0.14: KLayout m1.2 and Magic met1.2 each catch it, and nothing else; at 0.14 both decks pass."""
    gds = cell.write(work / f"{fault}.gds", fault=fault)
    k = klayout_drc(gds, TOP, new_run_dir(work, f"drc_k_{fault}"))
    m = magic_drc(gds, TOP, new_run_dir(work, f"drc_m_{fault}"))
    if caught:
        assert k["errors"] == 1 and k["rules"] == {"m1.2": 1}, k["rules"]
        assert m["errors"] > 0 and set(m["rules"]) == {"met1.2"}, m["rules"]
    else:
        assert k["errors"] == 0 and k["rules"] == {}, k["rules"]
        assert m["errors"] == 0 and m["rules"] == {}, m["rules"]


# Each of the kit's checks alone, on a copy of the clean cell with one shape added: the deck that owns it finds
# exactly that rule once, the others nothing, and the KLayout verdict is not zero.
ONE_DECK_FAULTS = {
    "met1_island": ("main", "m1.x"),
    "met2_island": ("main", "m2.x"),
    "pin_without_drawing": ("pin_over_drawing", "68/16: met1, pin/label not-over drawing:68/20"),
    "zero_area": ("zero_area", "zero_area_shape"),
}


@pytest.mark.tools
@pytest.mark.parametrize("fault", sorted(ONE_DECK_FAULTS))
def test_each_kit_deck_catches_its_own_fault_alone(work, fault):
    gds = cell.write(work / f"{fault}.gds", fault=fault)
    k = klayout_drc(gds, TOP, new_run_dir(work, f"drc_{fault}"))
    deck, rule = ONE_DECK_FAULTS[fault]
    assert k["errors"] == 1 and k["rules"] == {rule: 1}
    assert {name: found["errors"] for name, found in k["decks"].items()} == \
        {d.name: int(d.name == deck) for d in drc.KIT_DECKS}


@pytest.mark.parametrize("run", [klayout_drc, magic_drc])
def test_missing_top_cell_raises(work, clean_gds, run):
    with pytest.raises(PatapError, match="not in"):
        run(clean_gds, "cs_dac_b2", new_run_dir(work, "drc_missing"))


def test_empty_top_cell_raises(work):
    lib = gdstk.Library()
    lib.new_cell(TOP).add(gdstk.Label("vss", (0, 0), layer=68, texttype=5))
    gds = work / "empty.gds"
    lib.write_gds(str(gds))
    with pytest.raises(PatapError, match="empty"):
        magic_drc(gds, TOP, new_run_dir(work, "drc_empty"))


def test_missing_gds_raises(work):
    with pytest.raises(PatapError, match="no GDS"):
        klayout_drc(work / "nowhere.gds", TOP, new_run_dir(work, "drc_nogds"))


def test_a_used_run_folder_is_refused(work, clean_gds):
    used = new_run_dir(work, "used")
    (used / "old.spice").write_text("* a previous run\n")
    with pytest.raises(PatapError, match="not empty"):
        extract_lvs(clean_gds, TOP, used)


# --- extraction and LVS ----------------------------------------------------------------------------------------

@pytest.mark.tools
def test_extracted_netlist_holds_the_device(layout_netlist):
    body = extract.subckt_body(layout_netlist.read_text(), TOP)
    devices = [line for line in body if line.startswith("X")]
    assert len(devices) == 1 and "sky130_fd_pr__nfet_01v8" in devices[0] and "w=1 l=0.15" in devices[0]


@pytest.mark.tools
def test_lvs_matches_the_reference(work, layout_netlist):
    result = lvs(layout_netlist, cell.REFERENCE, TOP, new_run_dir(work, "lvs"))
    assert result["passed"] and result["match"] and result["pins_ok"]
    assert not result["property_errors"] and not result["empty_cells"] and result["black_boxes"] == []


@pytest.mark.tools
def test_mis_sized_w_in_the_reference_is_a_property_error(work, layout_netlist):
    reference = work / "w_mis_sized.spice"
    text = cell.REFERENCE.read_text()
    assert f"w={cell.W_UM:g} " in text
    reference.write_text(text.replace(f"w={cell.W_UM:g} ", "w=1.2 "))
    result = lvs(layout_netlist, reference, TOP, new_run_dir(work, "lvs_w"))
    assert result["property_errors"] and not result["passed"]


@pytest.mark.tools
def test_lvs_refuses_a_missing_netlist(work, layout_netlist):
    with pytest.raises(PatapError, match="no schematic netlist"):
        lvs(layout_netlist, work / "nowhere.spice", TOP, new_run_dir(work, "lvs_none"))


@pytest.mark.tools
def test_rc_corners_switch_style_and_order_r_and_c(work, clean_gds):
    summary = {}
    for style in ("ngspice()", "ngspice(hrhc)", "ngspice(lrlc)"):
        netlist = extract_rc(clean_gds, TOP, style, new_run_dir(work, "ext_rc"))
        summary[style] = rc_summary(netlist, TOP)
        assert summary[style]["devices"] == 1 and summary[style]["resistors"] > 0
    nom, hi, lo = summary["ngspice()"], summary["ngspice(hrhc)"], summary["ngspice(lrlc)"]
    assert lo["r_total_ohm"] < nom["r_total_ohm"] < hi["r_total_ohm"]
    assert lo["c_total_f"] < nom["c_total_f"] < hi["c_total_f"]


@pytest.mark.tools
def test_rc_extraction_flattens_so_subcell_nets_get_resistors(work):
    # extresist only resists the nets of the cell it is given: the script flattens first, keeping top labels only
    gds = cell.write(work / "pair.gds", pair=True)
    netlist = extract_rc(gds, cell.TOP_PAIR, "ngspice()", new_run_dir(work, "ext_rc_pair"))
    cells = {n: sub.body for n, sub in spice.subckts(netlist.read_text()).items()}
    assert list(cells) == [cell.TOP_PAIR]
    devices = [line.split() for line in cells[cell.TOP_PAIR] if line.startswith("X")]
    assert len(devices) == 2
    # the pin on the left gate got its resistor to the device's gate terminal; the subcells' equal labels did
    # not merge the two devices' drains into one net
    assert any(words[2] == "gl.t0" for words in devices)
    assert any(line.split()[1:3] == ["gl", "gl.t0"] for line in cells[cell.TOP_PAIR] if line.startswith("R"))
    assert devices[0][1].split(".")[0] != devices[1][1].split(".")[0]


@pytest.mark.tools
def test_extresist_crash_is_an_error_not_a_netlist(work):
    # two labelled ports on one net make Magic's extresist segfault (exit 139 / signal 11) with no R-C netlist
    gds = cell.write(work / "two_ports.gds", fault="two_ports_one_net")
    with pytest.raises(PatapError, match=r"status (139|-11) \(a crash"):   # the segfault, not the run folder's name
        extract_rc(gds, TOP, "ngspice()", new_run_dir(work, "ext_rc_crash"))


def test_unknown_extract_style_is_refused(work, clean_gds):
    with pytest.raises(PatapError, match="unknown extract style"):
        extract_rc(clean_gds, TOP, "ngspice(typ)", new_run_dir(work, "ext_bad_style"))


def test_netlist_check_rejects_a_stale_or_deviceless_netlist(work):
    folder = new_run_dir(work, "check")
    path = folder / f"{TOP}_lvs.spice"
    path.write_text(f".subckt {TOP} a b\nC0 a b 1f\n.ends\n")
    with pytest.raises(PatapError, match="no devices"):
        extract.check_netlist(path, TOP, 0.0, "test", folder)
    os.utime(path, (1.0e9, 1.0e9))
    with pytest.raises(PatapError, match="stale"):
        extract.check_netlist(path, TOP, 2.0e9, "test", folder)
    with pytest.raises(PatapError, match="no `.subckt other`"):
        extract.check_netlist(path, "other", 0.0, "test", folder)


# --- parsers on captured outputs -------------------------------------------------------------------------------

def _netgen(case):
    return parse_netgen((FIXTURES / f"signoff_netgen_{case}.out").read_text(),
                                (FIXTURES / f"signoff_netgen_{case}.stdout.txt").read_text())


def test_netgen_parser_on_captured_reports():
    assert _netgen("match")["passed"]
    prop = _netgen("property")
    assert prop["match"] and prop["property_errors"] and not prop["passed"]
    pin = _netgen("pin")
    assert not pin["pins_ok"] and not pin["passed"]
    empty = _netgen("empty")
    assert empty["empty_cells"] and not empty["passed"]
    nomatch = _netgen("nomatch")
    assert not nomatch["match"] and not nomatch["passed"] and "do not match" in nomatch["summary"]


def test_netgen_parser_property_error_without_the_closing_line():
    # netgen can print this line without a later "Property errors were found." (FLOW-NOTES)
    report = "Netlists match uniquely with property errors.\n\nFinal result: Circuits match uniquely.\n"
    result = parse_netgen(report)
    assert result["match"] and result["property_errors"] and not result["passed"]


def test_netgen_parser_uses_the_top_cells_final_result():
    # a subcell that matched earlier must not pass a top cell that did not
    report = "Circuits match uniquely.\n\nFinal result: Netlists do not match.\n"
    assert not parse_netgen(report)["match"]
    own_box = "Circuit 1 cell unit_cell and Circuit 2 cell unit_cell are black boxes.\n" \
              "Final result: Circuits match uniquely.\n"
    assert parse_netgen(own_box)["black_boxes"] == ["unit_cell"]
    assert not parse_netgen(own_box)["passed"]


def test_netgen_parser_on_captured_subcell_reports():
    """Two netgen 1.5 runs of tests/cases/lvs_subcell_netlists.py: an own subcell whose contents differ, kept whole
    (-noflatten): "Subcell(s) failed matching." and the cell treated as a black box; an own subcell empty in the
    reference: "Circuits match uniquely." in netgen's own words, "contains no devices" on its stdout only."""
    subcell = _netgen("subcell")
    assert "Subcell(s) failed matching." in subcell["summary"]
    assert not subcell["match"] and subcell["black_boxes"] == ["unit"] and not subcell["passed"]
    empty = _netgen("own_empty")
    assert "Final result: Circuits match uniquely." in (FIXTURES / "signoff_netgen_own_empty.out").read_text()
    assert empty["match"] and not empty["property_errors"] and empty["pins_ok"]
    assert empty["black_boxes"] == ["unit"] and not empty["passed"] and "unit" in empty["summary"]


CLEAN_FINAL = "Final result: Circuits match uniquely.\n.\n"


@pytest.mark.parametrize("report, terms", [
    # each of netgen's terms alone, after words that would otherwise pass: each must fail the verdict by itself
    ("Final result: Circuits match uniquely.\nSubcell(s) failed matching.\n", {"match": False}),
    ("Final result: Circuits match uniquely.\n\nThe following subcells failed to match:\n unit\n", {"match": False}),
    ("Warning: Equate pins:  cell unit is a placeholder, treated as a black box.\n" + CLEAN_FINAL,
     {"black_boxes": ["unit"]}),
    ("Circuit 1 cell unit and Circuit 2 cell unit are black boxes.\n" + CLEAN_FINAL, {"black_boxes": ["unit"]}),
    ("Circuit unit contains no devices.\n" + CLEAN_FINAL, {"black_boxes": ["unit"]}),
    ("Cell unit (1) disconnected node: a\nCell unit has no elements and/or nodes.  Not checked.\n" + CLEAN_FINAL,
     {"empty_cells": True}),
])
def test_netgen_parser_each_term_fails_alone(report, terms):
    result = parse_netgen(report)
    assert {k: result[k] for k in terms} == terms and not result["passed"]


def test_netgen_parser_passes_the_kits_own_black_boxes():
    """The kit's devices have no subcircuit in either netlist: netgen calls them black boxes, placeholders and
    circuits with no devices on every clean run (the case just inside)."""
    report = ("Circuit 1 cell sky130_fd_pr__nfet_01v8 and Circuit 2 cell sky130_fd_pr__nfet_01v8 are black boxes.\n"
              "Warning: Equate pins:  cell sky130_fd_pr__nfet_01v8 is a placeholder, treated as a black box.\n"
              + CLEAN_FINAL)
    result = parse_netgen(report, "Circuit sky130_fd_pr__nfet_01v8 contains no devices.\n")
    assert result["passed"] and result["black_boxes"] == []


@pytest.fixture(scope="module")
def subcell_netlists(work):
    spec = importlib.util.spec_from_file_location("lvs_subcell_netlists", CASES / "lvs_subcell_netlists.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module, module.write(work / "subcells")


@pytest.mark.tools
@pytest.mark.parametrize("reference, passed", [("same", True), ("differs", False), ("empty", False)])
def test_lvs_of_own_subcells_whose_contents_differ(work, subcell_netlists, reference, passed):
    """Real netgen through the sign-off's LVS step: the same hierarchy passes (just inside); an own subcell that
    holds another device, or none, fails, in either netlist."""
    module, paths = subcell_netlists
    result = lvs(paths["layout"], paths[reference], module.TOP, new_run_dir(work, f"lvs_sub_{reference}"))
    assert result["passed"] is passed, result["summary"]
    swapped = lvs(paths[reference], paths["layout"], module.TOP, new_run_dir(work, f"lvs_sub_{reference}_swap"))
    assert swapped["passed"] is passed, swapped["summary"]
    if reference == "empty":
        assert result["black_boxes"] == swapped["black_boxes"] == [module.SUBCELL]


@pytest.mark.tools
def test_netgen_keeping_a_mismatched_subcell_says_subcells_failed(work, subcell_netlists):
    """netgen run by hand with -noflatten (the sign-off's run lets netgen flatten it): the subcell that differs is
    kept whole, the top ends in "Subcell(s) failed matching." and the cell is a black box; the parser fails it."""
    module, paths = subcell_netlists
    run_dir = new_run_dir(work, "netgen_noflatten")
    report = run_dir / "lvs.out"
    cmd = ["netgen", "-batch", "lvs", f"{{{paths['layout']}}} {module.TOP}", f"{{{paths['differs']}}} {module.TOP}",
           str(kit.netgen_setup()), str(report), f"-noflatten={module.SUBCELL}"]
    code, output, _ = _run.run_tool("netgen_lvs", cmd, run_dir, _run.tool_env())
    assert code == 0
    result = parse_netgen(report.read_text(), output)
    assert "Subcell(s) failed matching." in result["summary"]
    assert not result["match"] and result["black_boxes"] == [module.SUBCELL] and not result["passed"]


def test_klayout_report_parser_on_captured_report():
    assert drc.parse_klayout_report(FIXTURES / "signoff_klayout_m1_2.lyrdb") == {"errors": 1, "rules": {"m1.2": 1}}


def test_magic_drc_parser_on_captured_output():
    result = drc.parse_magic_drc((FIXTURES / "signoff_magic_met1_2_why.txt").read_text(),
                                 (FIXTURES / "signoff_magic_met1_2_count.txt").read_text())
    assert result["boxes"] == 14 and result["count_total"] == 2 and result["errors"] == 14
    assert result["rules"] == {"met1.2": 14}
    # either count alone gates
    assert drc.parse_magic_drc("", "3\n")["errors"] == 3
    assert drc.rule_name("Metal1 spacing < 0.14um (met1.2)") == "met1.2"
    assert drc.rule_name("No rule here") == "No rule here"


def test_spice_numbers_in_rc_summary(work):
    path = work / "rc_numbers.spice"
    path.write_text(f".subckt {TOP} a b\nX0 a b a b sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
                    "R0 a a.t0 1.5k\nR1 b b.t0 250\nC0 a b 0.5f\nC1 a 0 2e-15\n.ends\n")
    summary = rc_summary(path, TOP)
    assert summary["r_total_ohm"] == pytest.approx(1750.0)
    assert summary["c_total_f"] == pytest.approx(2.5e-15)
    # a hierarchy counts each subcell once per instance
    path.write_text(".subckt leaf a b\nX0 a b a b sky130_fd_pr__nfet_01v8 w=1 l=0.15\nR0 a b 100\n.ends\n"
                    f".subckt {TOP} x y\nX1 x y leaf\nX2 y x leaf\nC0 x y 1f\n.ends\n")
    assert rc_summary(path, TOP) == {"devices": 2, "resistors": 2, "r_total_ohm": 200.0, "capacitors": 1,
                                     "c_total_f": pytest.approx(1e-15)}


def test_tools_see_the_kit_root_not_the_home(monkeypatch, tmp_path):
    monkeypatch.setenv("HOME", str(tmp_path))
    env = _run.tool_env(PATAP_TOP=TOP)
    assert Path(env["PDK_ROOT"], "sky130A", "libs.tech").is_dir() and env["PATAP_TOP"] == TOP
    assert "-rcfile" in _run.magic_cmd("magic_drc.tcl")


@pytest.mark.tools
def test_whole_flow_writes_one_verdict(flow):
    out, result = flow
    assert result["passed"] and result["rc"]["ngspice()"]["resistors"] > 0
    assert json.loads((out / "tools.json").read_text())["passed"] is True
    # one run folder a step, none shared
    assert len([p for p in out.iterdir() if p.is_dir()]) == len(result["seconds"]) == 5


@pytest.mark.tools
def test_stop_at_the_first_miss_runs_nothing_after_it(work, spaced_gds):
    """stop(result so far) names a miss: the steps after it are recorded as not run, with that reason."""
    out = work / "flow_stop"

    def stop(partial):
        k = partial.get("drc_klayout", {})
        return f"KLayout DRC: {k['errors']} errors" if k.get("errors") else None
    result = signoff(spaced_gds, TOP, cell.REFERENCE, out, rc_styles=("ngspice()",), stop=stop)
    assert result["drc_klayout"]["errors"] > 0 and not result["passed"]
    why = f"not run: stopped at the first miss (KLayout DRC: {result['drc_klayout']['errors']} errors)"
    assert result["stopped"] == why[len("not run: "):]
    assert result["drc_magic"] == {"errors": None, "rules": {}, "error": why}
    assert result["lvs"]["error"] == why and result["lvs"]["passed"] is False
    assert result["rc"]["ngspice()"] == {"netlist": None, "error": why}
    assert list(result["seconds"]) == ["drc_klayout"]          # no other tool started


def test_nothing_runs_without_a_layout(work):
    """No layout (its step failed): every deck, LVS and R-C corner says it did not run and why; no tool starts."""
    result = signoff(None, TOP, cell.REFERENCE, work / "flow_no_layout", rc_styles=("ngspice()", "ngspice(hrhc)"),
                     missing="no layout (the layout step failed)")
    why = "not run: no layout (the layout step failed)"
    assert result["drc_klayout"]["error"] == why and result["drc_klayout"]["errors"] is None
    assert result["drc_magic"]["error"] == why and result["lvs"]["error"] == why
    assert all(rc == {"netlist": None, "error": why} for rc in result["rc"].values()) and len(result["rc"]) == 2
    assert result["seconds"] == {} and result["passed"] is False


@pytest.mark.tools
def test_a_tool_that_fails_is_recorded_and_the_rest_go_on(work, clean_gds, monkeypatch):
    """Magic's LVS extraction crashing leaves no layout netlist: LVS says it did not run and why, both DRC decks
    and the R-C extraction keep their verdicts; nothing is raised."""
    from patap.signoff import flow as tool_flow

    def crash(gds, top, run_dir):
        raise PatapError("LVS extraction: Magic exited with status 139 (a crash)")
    monkeypatch.setattr(tool_flow, "extract_lvs", crash)
    result = signoff(clean_gds, TOP, cell.REFERENCE, work / "flow_crash", rc_styles=("ngspice()",))
    assert result["drc_klayout"]["errors"] == 0 and result["drc_magic"]["errors"] == 0
    assert result["lvs"]["error"] == ("not run: no layout netlist (Magic's LVS extraction failed: LVS extraction: "
                                      "Magic exited with status 139 (a crash))")
    assert result["rc"]["ngspice()"]["netlist"] and not result["passed"]


@pytest.mark.parametrize("bad", [("vss vdd",), ("",), ("vss;quit",), ("{vss}",)])
def test_lumped_net_names_must_be_plain_words(work, clean_gds, bad):
    """The nets an R-C extraction lumps reach Magic's Tcl: anything but a plain word is refused before it runs."""
    with pytest.raises(PatapError, match="plain words"):
        extract_rc(clean_gds, TOP, "ngspice()", new_run_dir(work, "rc_bad_lumped"), bad)


def test_the_capacitor_runs_of_an_rc_netlist_come_in_one_order():
    """Magic writes the coupling capacitors between named nets in another order and under other names from one
    extraction to the next: extract.canonical_capacitor_order sorts each run of capacitor lines by what they
    connect and their value and gives the run's names back in their places, so that two extractions of one layout
    are one text; nothing else moves."""
    from patap.signoff.extract import canonical_capacitor_order
    first = "* top\n.subckt top a b c\nR0 a b 1\nC0 db2 db3 0.01f\nC1 db2 d2 0.003f\nC2 a c 1f\nR1 b c 2\nC3 c b 2f\n.ends\n"
    second = "* top\n.subckt top a b c\nR0 a b 1\nC0 a c 1f\nC1 db2 db3 0.01f\nC2 db2 d2 0.003f\nR1 b c 2\nC3 c b 2f\n.ends\n"
    assert canonical_capacitor_order(first) == canonical_capacitor_order(second)
    canonical = canonical_capacitor_order(first).splitlines()
    assert canonical[3:6] == ["C0 a c 1f", "C1 db2 d2 0.003f", "C2 db2 db3 0.01f"]
    assert canonical[:3] == first.splitlines()[:3] and canonical[6:] == first.splitlines()[6:]
    assert sorted(canonical) == sorted(canonical_capacitor_order(canonical_capacitor_order(first)).splitlines())
    assert canonical_capacitor_order("") == "" and canonical_capacitor_order("R0 a b 1\n") == "R0 a b 1\n"
