"""The R-2R ladder core drawn as a cell of its own (src/patap/blocks/r2r/cells/): the devices its primitives say it
extracts to (the area study's circuit: units at 29.85 um, each 2R leg and the termination one unit of 60.67 um, a
dummy at each end, two nfet switches a bit), then the cell drawn through make into a tmp folder and signed off with
the real tools: the kit's full KLayout deck and Magic drc(full) at 0, patap's guard-ring check closed, Magic's LVS
extraction and netgen matching the cell's own expected netlist (device count and sizes, pins in the schematic's
order), and a reference with one 2R leg at R (the planted fault of the specification) caught as a property error.
The drawn area and its split are printed (pytest -s)."""
import collections
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from patap import blocks
from patap.io import write_json
from patap.layout import checks
from patap.blocks.r2r import ladder_cell, ladder_pins
from patap.blocks.r2r.cells import floorplan as fp, top as ladder_top
from patap.signoff import extract_lvs, klayout_drc, lvs, magic_drc, new_run_dir
from patap.sizing import resistor

R2R = blocks.get("r2r")
CELLS = Path(fp.__file__).resolve().parent
RES = "sky130_fd_pr__res_high_po_0p35"
NFET = "sky130_fd_pr__nfet_01v8"


@pytest.fixture(scope="module")
def sizing():
    return R2R.size(5, 40e-6)


def _devices(lines) -> collections.Counter:
    """(model, w, l) -> count over device lines (a MOS line's w, a resistor's l)."""
    out = collections.Counter()
    for line in lines:
        words = line.split()
        model = next(w for w in words if w.startswith("sky130_fd_pr__"))
        params = dict(w.split("=") for w in words if "=" in w)
        out[(model, float(params["w"]) if "w" in params else None, float(params["l"]))] += int(params.get("m", 1))
    return out


def test_study_values_are_the_defaults(sizing):
    p = fp.plan(sizing)
    assert p.unit_l == sizing["design"][fp.STUDY_UNIT] == 29.85      # the sizing's matching length
    # 2R as one unit: twice a unit's resistance with the heads counted once (the study's 60.67 um)
    assert p.two_r_l == 60.67 == resistor.l_um_for(2 * resistor.r_ohm(29.85))
    assert R2R.cells is None                       # the DAC's top is not drawn: CI does not sign r2r off


def test_expected_devices_are_the_circuit(sizing):
    d = sizing["devices"]
    lines = ladder_top.expected_devices(sizing)
    got = _devices(lines)
    assert got == {(RES, None, 29.85): 4,                           # the series units
                   (RES, None, 60.67): 5 + 1 + 2,                   # legs, termination, dummies
                   (NFET, d["sw_ref"]["w"] / 2, d["sw_ref"]["l"]): 10,   # each rail switch in two fingers
                   (NFET, d["sw_gnd"]["w"], d["sw_gnd"]["l"]): 5}
    nets = {line.split()[0]: line.split()[1:4] for line in lines}
    for i in range(5):
        node = "vin" if i == 4 else f"n{i}"
        assert sorted(nets[f"Xleg{i}"][:2]) == sorted([f"s{i}", node])
        assert nets[f"Xswr{i}a"] == nets[f"Xswr{i}b"] == [f"s{i}", f"d{i}", "rail"]
        assert nets[f"Xswg{i}"] == [f"s{i}", f"db{i}", "vss"]
    assert [nets[f"Xser{i}"] for i in range(4)] == [["n1", "n0", "vss"], ["n2", "n1", "vss"],
                                                    ["n2", "n3", "vss"], ["n3", "vin", "vss"]]
    assert nets["Xterm"] == ["vss", "n0", "vss"]
    head = ladder_top.expected_netlist(sizing).splitlines()[0].split()
    assert head[1:] == [ladder_cell(sizing)] + ladder_pins(sizing)


def test_lengths_are_parameters(sizing):
    p = fp.plan(sizing, unit_l_um=33.61)
    assert p.two_r_l == fp.two_r_length(33.61)
    assert _devices(ladder_top.expected_devices(sizing, unit_l_um=33.61, two_r_l_um=70.0))[(RES, None, 70.0)] == 8
    with pytest.raises(ValueError, match="longer"):
        fp.plan(sizing, unit_l_um=30.0, two_r_l_um=20.0)


def test_other_bit_counts_are_refused(sizing):
    for bits in (4, 6):
        with pytest.raises(ValueError, match="5 bits only"):
            fp.plan({**sizing, "bits": bits})


def build(sizing: dict, out: Path) -> Path:
    """Draw the ladder core's cells through its Makefile and merge them (what patap.layout.build does for a drawn
    block; r2r's Block.cells stays None until its top is drawn)."""
    path = write_json(out / "sizing.json", sizing)
    env = dict(os.environ)
    src = str(Path(__file__).resolve().parents[1] / "src")
    env["PYTHONPATH"] = src + (os.pathsep + env["PYTHONPATH"] if env.get("PYTHONPATH") else "")
    run = subprocess.run(["make", "-B", "-s", "-f", str(CELLS / "Makefile"), f"OUT={out / 'layout'}",
                          f"SIZING={path}", f"PYTHON={sys.executable}"], env=env, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    gds = out / "layout" / f"{ladder_cell(sizing)}.gds"
    assert gds.is_file()
    return gds


def _leg_at_r(reference: str, unit_l: float) -> str:
    """The reference with leg 2 at one unit's length: the planted fault "one 2R leg drawn at R"."""
    return "\n".join(line.replace("l=60.67", f"l={unit_l:g}") if line.startswith("Xleg2 ") else line
                     for line in reference.splitlines()) + "\n"


def _sign(gds: Path, cell: str, work: Path, references: dict[str, str], interfaces: dict) -> dict:
    """Both DRC decks, the ring check, one extraction and netgen against every reference, tools in parallel."""
    refs = {}
    for name, text in references.items():
        refs[name] = work / f"ref_{name}.spice"
        refs[name].write_text(text)

    def lvs_all():
        netlist = extract_lvs(gds, cell, new_run_dir(work, "x"))
        return netlist.read_text(), {name: lvs(netlist, ref, cell, new_run_dir(work, f"lvs_{name}"), interfaces)
                                     for name, ref in refs.items()}

    with ThreadPoolExecutor(max_workers=3) as pool:
        k = pool.submit(klayout_drc, gds, cell, new_run_dir(work, "klayout"))
        m = pool.submit(magic_drc, gds, cell, new_run_dir(work, "magic"))
        x = pool.submit(lvs_all)
        ring = checks.guard_ring_closed(gds, cell)
        netlist, verdicts = x.result()
        return {"gds": gds, "cell": cell, "klayout": k.result(), "magic": m.result(), "ring": ring,
                "netlist": netlist, "lvs": verdicts}


@pytest.fixture(scope="module")
def signed(tmp_path_factory, sizing):
    """The default drawing (the study's lengths), built through make."""
    work = tmp_path_factory.mktemp("r2r_ladder")
    gds = build(sizing, work)
    cell = ladder_cell(sizing)
    reference = ladder_top.expected_netlist(sizing)
    out = _sign(gds, cell, work, {"same": reference, "leg_at_r": _leg_at_r(reference, 29.85)},
                {cell: ladder_pins(sizing)})
    return {**out, "area": ladder_top.drawn_area_um2(sizing)}


@pytest.fixture(scope="module")
def signed_sizing_length(tmp_path_factory, sizing):
    """The same cell at the sizing's own full-scale-tuned unit (33.61 um; 2R one unit of twice its resistance),
    drawn in this process through the plan's parameters."""
    work = tmp_path_factory.mktemp("r2r_ladder_sizing_l")
    kw = {"unit_l_um": sizing["devices"]["unit"]["l"]}
    cell = ladder_cell(sizing)
    gds = work / f"{cell}.gds"
    ladder_top.library(sizing, **kw).write_gds(str(gds))
    out = _sign(gds, cell, work, {"same": ladder_top.expected_netlist(sizing, **kw)}, {cell: ladder_pins(sizing)})
    return {**out, "area": ladder_top.drawn_area_um2(sizing, **kw)}


def test_drawn_area_printed(signed):
    area = signed["area"]
    print(f"\nr2r ladder core drawn: {area['width_um']} x {area['height_um']} um = {area['total_um2']} um2 "
          f"(unit {area['unit_l_um']} um, 2R {area['two_r_l_um']} um)")
    for band, um2 in area["split_um2"].items():
        print(f"  {band:52s} {um2:7.1f} um2")
    assert sum(area["split_um2"].values()) == pytest.approx(area["total_um2"], abs=0.5)
    assert 0 < area["total_um2"] < 1200


def test_klayout_full_deck_is_clean(signed):
    k = signed["klayout"]
    assert k["errors"] == 0 and k["rules"] == {}
    assert {"feol", "beol", "offgrid", "floating_met"} <= set(k["groups"])


def test_magic_drc_is_clean(signed):
    assert signed["magic"]["errors"] == 0 and signed["magic"]["rules"] == {}


def test_guard_ring_is_closed(signed):
    ok, message = signed["ring"]
    assert ok, message


def test_extracted_devices_are_the_expected_ones(signed, sizing):
    """Every device line Magic extracts (row and switches, through the top's hierarchy), by model and size."""
    from patap import spice
    cells = spice.subckts(signed["netlist"])
    lines = [line for c in cells.values() for line in c.body
             if line.startswith("X") and "sky130_fd_pr__" in line]
    assert _devices(lines) == _devices(ladder_top.expected_devices(sizing))
    assert len(lines) == 12 + 15


def test_lvs_matches_the_cells_own_netlist(signed):
    result = signed["lvs"]["same"]
    assert result["match"] and not result["property_errors"] and result["pins_ok"]
    assert result["pin_order"]["passed"] and result["passed"]


def test_a_2r_leg_at_r_is_a_property_error(signed):
    result = signed["lvs"]["leg_at_r"]
    assert result["match"] and result["property_errors"] and not result["passed"]


def test_the_sizings_unit_length_signs_off_too(signed_sizing_length, sizing):
    out = signed_sizing_length
    area = out["area"]
    print(f"\nat the sizing's unit {area['unit_l_um']} um (2R {area['two_r_l_um']} um): {area['width_um']} x "
          f"{area['height_um']} um = {area['total_um2']} um2")
    assert area["unit_l_um"] == sizing["devices"]["unit"]["l"] and area["two_r_l_um"] == fp.two_r_length(
        area["unit_l_um"])
    assert out["klayout"]["errors"] == 0 and out["magic"]["errors"] == 0 and out["ring"][0]
    assert out["lvs"]["same"]["passed"] and not out["lvs"]["same"]["property_errors"]
