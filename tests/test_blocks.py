"""One test walks the block registry: every block fills the same hooks, and no shared step imports a rival."""
import ast
import importlib
import math
from pathlib import Path

import numpy as np
import pytest

from patap import blocks, spice
from patap.errors import PatapError

SRC = Path(__file__).resolve().parents[1] / "src" / "patap"
PREDICTED = ("area_um2", "supply_current", "full_scale", "sigma_dnl_lsb", "sigma_inl_lsb")


@pytest.fixture(scope="module", params=blocks.BLOCKS)
def sized(request):
    block = blocks.get(request.param)
    return block, block.size(block.default_bits, 40e-6)


def test_registry_lists_each_block_once():
    assert blocks.DACS == ("cs", "r2r", "string") and blocks.CELLS == ("vtoi",)
    assert len(set(blocks.BLOCKS)) == len(blocks.BLOCKS)
    for name in blocks.BLOCKS:
        block = blocks.get(name)
        assert block.name == name and block.kind == ("dac" if name in blocks.DACS else "cell")
        assert block.cells is None or (block.cells / "Makefile").is_file()


def test_unknown_names_are_one_line_errors():
    with pytest.raises(PatapError, match="unknown block 'xx'"):
        blocks.get("xx")
    with pytest.raises(PatapError, match="unknown DAC 'vtoi'"):
        blocks.dac("vtoi")


def test_size_writes_the_common_keys(sized):
    block, s = sized
    assert s["block"] == block.name and s["bits"] == block.default_bits and s["cell"]
    assert s["full_scale_current"] == 40e-6 and s["reference_current"] > 0
    p = s["predicted"]
    if block.kind == "dac":
        for key in PREDICTED:
            assert key in p, (block.name, key)
        assert 0 < p["area_um2"] < 1e5 and 40e-6 < p["supply_current"] < 1e-3
        # the sigmas at the major carries of a 5-bit DAC, and the INL sigma at the codes around them
        assert {"7->8", "15->16"} <= set(p["sigma_dnl_lsb"])
        assert all(0 < v < 1 for v in p["sigma_dnl_lsb"].values())
        assert {"7", "8", "15", "16", "max"} <= set(p["sigma_inl_lsb"])
        fs = p["full_scale"]
        assert fs["sigma_rel"] > 0 and fs["pvt_error_rel"] >= 0
    assert not math.isnan(p["supply_current"])


def test_schematic_defines_the_cell_with_its_pins(sized):
    block, s = sized
    subckts = spice.subckts(block.schematic(s))
    assert s["cell"] in subckts
    assert subckts[s["cell"]].pins == block.pins(s)
    if block.kind == "dac":
        steers, supplied = "ioutn" in block.pins(s), "vdd" in block.pins(s)
        assert block.pins(s) == blocks.dac_pins(s["bits"], steers, supplied)
        # cs steers and takes nothing from vdd; r2r and string feed a V-to-I from vdd and do not steer
        assert (steers, supplied) == ((True, False) if block.name == "cs" else (False, True))
    # no ideal element inside a block: only subcircuit instances (kit devices, own cells) and nothing else
    for name, sub in subckts.items():
        kinds = {line[0].upper() for line in sub.body}
        assert kinds <= {"X"}, (name, kinds)


def test_probes_and_models(sized):
    """Only the DAC benches (patap.simulate.dac) read a block's probes and feed its numpy models. A DAC's probes
    name the bench's instance of it ({dac}), once each, and its schematic has some (the numpy model is fed the
    unit values ngspice measures); each model gives one current per code. A DAC's sign-off module is the DACs' or
    one that runs them and adds its own benches (the string's tree leakage). A cell runs its own benches: it has no
    probes on any view and no model, whatever it is fed, and its sign-off module is not the DACs'."""
    block, s = sized
    ideal = np.arange(2 ** s["bits"]) * s["full_scale_current"] / (2 ** s["bits"] - 1)
    dac_benches = blocks.Block.__dataclass_fields__["signoff_module"].default
    if block.kind == "cell":
        assert all(block.probes(s, view) == [] for view in ("schematic", "extracted"))
        assert block.models(s, {"iout": ideal, "probes": {}}) == {}
        assert block.models(s, {"iout": ideal, "probes": {"iu_u0": 1e-6}}) == {}
        assert block.signoff_module != dac_benches
        assert {"schematic", "extracted", "misses", "summary"} <= set(dir(block.signoff_benches()))
        return
    assert block.kind == "dac"
    if block.signoff_module != dac_benches:
        # a module of its own that runs the DAC benches and adds its own (the string's)
        own = block.signoff_benches()
        assert importlib.import_module(dac_benches) in vars(own).values(), block.signoff_module
        assert {"schematic", "extracted", "misses", "summary", "OWN"} <= set(dir(own))
    schematic_probes = block.probes(s, "schematic")
    assert schematic_probes, block.name
    for view in ("schematic", "extracted"):
        found = block.probes(s, view)
        assert len({p.name for p in found}) == len(found), view
        for probe in found:
            assert isinstance(probe, blocks.Probe) and "{dac}" in probe.vector, probe
    for name, currents in block.models(s, {"iout": ideal, "probes": {}}).items():
        assert np.shape(currents) == ideal.shape, name


def test_no_shared_step_imports_a_rival_by_name():
    """Outside a rival's own folder nothing imports it: shared steps reach it through patap.blocks.get."""
    offenders = []
    for path in SRC.rglob("*.py"):
        rel = path.relative_to(SRC)
        own = rel.parts[1] if rel.parts[0] == "blocks" and len(rel.parts) > 2 else None
        for node in ast.walk(ast.parse(path.read_text())):
            names = []
            if isinstance(node, ast.Import):
                names = [a.name for a in node.names]
            elif isinstance(node, ast.ImportFrom):
                module = node.module or ""
                if node.level:   # relative: resolve against the file's package
                    package = list(("patap",) + rel.parts[:-1])[: len(rel.parts) - node.level + 1]
                    module = ".".join(package + ([module] if module else []))
                names = [module] + [f"{module}.{a.name}" for a in node.names]
            for name in names:
                parts = name.split(".")
                if len(parts) >= 3 and parts[:2] == ["patap", "blocks"] and parts[2] in blocks.DACS \
                        and parts[2] != own:
                    offenders.append(f"{rel}: {name}")
    assert not offenders, offenders
