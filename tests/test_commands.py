"""The step commands a user types, each alone in a fresh folder: netlist per corner and Monte Carlo."""
import json
import re

import pytest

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
    """`patap netlist r2r --corner ss` (the brief's command): the same benches as cs, on the rival's own pins."""
    assert cli.main(["netlist", dac, "--corner", corner]) == 0
    folder = in_tmp / "build" / dac / f"netlist_{corner}"
    sweep = (folder / f"{dac}_{corner}_sweep.cir").read_text()
    assert re.findall(r"^\.lib\s+\S+\s+(\S+)", sweep, flags=re.M) == [corner]
    xdac = [line for line in sweep.splitlines() if line.startswith("Xdac ")]
    assert xdac == [f"Xdac vdd_dac vss iref iout {' '.join(f'd{i}' for i in range(5))} "
                    f"{' '.join(f'db{i}' for i in range(5))} {dac}_dac_b5"]
    assert "Von ioutn" not in sweep          # a DAC that steers nothing away has no ioutn
    assert (folder / f"{dac}_dac_b5.spice").read_text().count(".subckt") >= 3   # its own cells and the V-to-I's
