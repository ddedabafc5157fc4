"""The step commands a user types, each alone in a fresh folder: netlist per corner and Monte Carlo; another kit
refused by every command that reads the kit or its numbers; an unknown corner named."""
import json
import os
import re
import subprocess

import pytest

from conftest import PATAP, full_signoff
from patap import cli, kit, spec


@pytest.mark.parametrize("corner", [c.name for c in spec.corners()])
def test_netlist_command_one_lib_load_per_corner(in_tmp, corner):
    assert cli.main(["netlist", "cs", "--corner", corner]) == 0
    c = spec.corner(corner)
    folder = in_tmp / "build" / "cs" / f"netlist_{corner}"
    sweep = (folder / f"cs_{corner}_sweep.cir").read_text()
    libs = re.findall(r"^\.lib\s+(\S+)\s+(\S+)", sweep, flags=re.M)
    assert libs == [(str(kit.model_lib()), c.process)]  # ONE load of the combined library, the corner's section
    assert re.search(rf"^Vdd vdd 0 {c.vdd}\b", sweep, flags=re.M)
    for t in spec.temperatures():  # every temperature in the same process
        assert re.search(rf"foreach t .*{t:g}", sweep)
    assert (folder / "cs_dac_b5.spice").read_text().startswith("* cs_dac_b5")   # 5 bits unless --bits
    mc = (folder / f"cs_{corner}_mc.cir").read_text()
    assert re.findall(r"^\.lib\s+\S+\s+(\S+)", mc, flags=re.M) == [f"{c.process}_mm"]


@pytest.mark.tools
def test_dnl_command_same_seed_same_numbers(in_tmp, capsys):
    first = second = None
    for _ in range(2):
        assert cli.main(["dnl", "cs", "--mc", "3", "--seed", "11"]) == 0
        data = json.loads((in_tmp / "build/cs/mc.json").read_text())
        first, second = second, data
    assert first["count"] == 3 and first["seed"] == 11 and first["loads"] == ["vdd2"]
    assert len(first["points"]) == len(spec.corners()) * len(spec.temperatures())
    assert first["points"] == second["points"]
    assert first["run_seeds"] == {"tt": [110000], "ss": [111000], "ff": [112000]}   # each corner its own dies
    # the same dies as the full sign-off's schematic Monte Carlo (docs/signoff/cs.json, 40 a point at seed 11): each
    # of these 3 samples is one of its first 3, figure for figure, at every point
    full = full_signoff("cs")["mc"]["schematic"]
    for name, p in first["points"].items():
        for key in ("full_scale_current", "supply_current", "sample_inl_abs_max", "sample_dnl_abs_max"):
            assert p["vdd2"][key] == pytest.approx(full["points"][name]["vdd2"][key][:3], rel=1e-9), (name, key)
    assert cli.main(["dnl", "cs", "--mc", "3", "--seed", "12"]) == 0
    other = json.loads((in_tmp / "build/cs/mc.json").read_text())
    assert other["points"] != second["points"]
    out = capsys.readouterr().out
    assert "Monte Carlo 3 samples seed 12 at 9 PVT points" in out and "ss/-40" in out


@pytest.mark.parametrize("argv, message", [(["dnl", "cs", "--mc", "x"], "--mc takes a whole number"),
                                           (["dnl", "cs", "--mc", "0"], "at least one sample")])
def test_dnl_bad_input(in_tmp, capsys, argv, message):
    assert cli.main(argv) == 2
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("dac, corner", [("r2r", "ss"), ("string", "ff")])
def test_netlist_command_for_the_voltage_rivals(in_tmp, dac, corner):
    """`patap netlist r2r --corner ss` (the command as the user wrote it): the same benches as cs, on the rival's
    own pins."""
    assert cli.main(["netlist", dac, "--corner", corner]) == 0
    folder = in_tmp / "build" / dac / f"netlist_{corner}"
    sweep = (folder / f"{dac}_{corner}_sweep.cir").read_text()
    assert re.findall(r"^\.lib\s+\S+\s+(\S+)", sweep, flags=re.M) == [corner]
    xdac = [line for line in sweep.splitlines() if line.startswith("Xdac ")]
    assert xdac == [f"Xdac vdd_dac vss iref iout {' '.join(f'd{i}' for i in range(5))} "
                    f"{' '.join(f'db{i}' for i in range(5))} {dac}_dac_b5"]
    assert "Von ioutn" not in sweep          # a DAC that steers nothing away has no ioutn
    assert (folder / f"{dac}_dac_b5.spice").read_text().count(".subckt") >= 3   # its own cells and the V-to-I's


def _files(folder) -> dict:
    """Every file under a folder with its bytes: what a refused command must leave as it was."""
    return {p.relative_to(folder).as_posix(): p.read_bytes() for p in sorted(folder.rglob("*")) if p.is_file()}


def _patap(argv, cwd, **env):
    return subprocess.run(PATAP + argv, cwd=cwd, env={**os.environ, **env}, capture_output=True, text=True)


# Every command that reads the kit or its numbers (cli.KIT_NEEDS), as a user types it; milestone writes into the
# test's folder, so that a failure to refuse could not touch docs/.
KIT_COMMANDS = {"size": ["size", "cs"], "netlist": ["netlist", "r2r", "--corner", "ss"], "layout": ["layout", "cs"],
                "signoff": ["signoff", "cs"], "dnl": ["dnl", "cs", "--mc", "3"],
                "milestone": ["milestone", "--out", "milestone-1.md"], "compare": ["compare", "--no-build"],
                "datasheet": ["datasheet", "cs"]}


def test_every_command_that_reads_the_kit_is_listed():
    assert set(KIT_COMMANDS) == {c for c, needs in cli.KIT_NEEDS.items() if needs}
    assert cli.KIT_NEEDS["check"] is None


@pytest.mark.parametrize("command", sorted(KIT_COMMANDS))
def test_another_kit_is_refused_in_one_line_writing_nothing(in_tmp, command):
    """PDK=nokit: one line on stderr naming nokit, exit 2, and the folder as it was (an earlier result kept)."""
    assert cli.main(["size", "cs", "--bits", "3"]) == 0      # an earlier result, on the kit patap has
    before = _files(in_tmp)
    run = _patap(KIT_COMMANDS[command], in_tmp, PDK="nokit")
    assert run.returncode == 2, run.stderr
    assert run.stderr.startswith("patap: error: nokit: ") and run.stderr.count("\n") == 1, run.stderr
    assert "PDK=nokit" in run.stderr and run.stdout == ""
    assert _files(in_tmp) == before


def test_check_reads_no_kit(in_tmp):
    """`patap check` judges build/*/signoff.json against the spec table: neither the kit nor its numbers, so the
    kit's name does not stop it."""
    run = _patap(["check"], in_tmp, PDK="nokit")
    assert run.returncode != 2 and run.stderr == ""
    assert "no build/*/signoff.json yet" in run.stdout


def test_unknown_corner_is_named_with_the_tables_corners(in_tmp):
    """A corner is not a kit: `patap netlist r2r --corner xx` names the corner and the ones the table has."""
    assert cli.main(["size", "r2r"]) == 0
    before = _files(in_tmp)
    run = _patap(["netlist", "r2r", "--corner", "xx"], in_tmp)
    assert run.returncode == 2
    assert run.stderr == "patap: error: unknown corner 'xx': the spec table has tt, ss, ff\n"
    assert _files(in_tmp) == before
