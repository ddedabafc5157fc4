"""The kit's netgen setup read: each device model's tolerances and merges (kit.netgen_tolerances,
kit.netgen_device_rules), on a generated setup in the kit's form and on the kit's own file."""
import pytest

from patap import kit
from patap.errors import PatapError

# The kit's form, two blocks: a model named in the first and again in the second takes the second's rules.
SETUP = """\
permute default
property default
set cells1 [cells list -all -circuit1]

set devices {}
lappend devices res_a
lappend devices res_b mos_x
foreach dev $devices {
    if {[lsearch $cells1 $dev] >= 0} {
\tpermute "-circuit1 $dev" 1 2
\tproperty "-circuit1 $dev" series enable
\tproperty "-circuit1 $dev" series {w critical}
\tproperty "-circuit1 $dev" series {l add}
\tproperty "-circuit1 $dev" parallel enable
\tproperty "-circuit1 $dev" parallel {l critical}
\tproperty "-circuit1 $dev" parallel {w add}
\tproperty "-circuit1 $dev" tolerance {l 0.02} {w 0.03}
\t# Ignore these properties
\tproperty "-circuit1 $dev" delete mult
    }
    if {[lsearch $cells2 $dev] >= 0} {
\tpermute "-circuit2 $dev" 1 2
\tproperty "-circuit2 $dev" series enable
\tproperty "-circuit2 $dev" series {w critical}
\tproperty "-circuit2 $dev" series {l add}
\tproperty "-circuit2 $dev" parallel enable
\tproperty "-circuit2 $dev" parallel {l critical}
\tproperty "-circuit2 $dev" parallel {w add}
\tproperty "-circuit2 $dev" tolerance {l 0.02} {w 0.03}
\tproperty "-circuit2 $dev" delete mult
    }
}

set devices {}
lappend devices mos_x
foreach dev $devices {
    if {[lsearch $cells1 $dev] >= 0} {
\tpermute "-circuit1 $dev" 1 3
\tproperty "-circuit1 $dev" parallel enable
\tproperty "-circuit1 $dev" parallel {l critical}
\tproperty "-circuit1 $dev" parallel {w add}
\tproperty "-circuit1 $dev" tolerance {w 0.005} {l 0.04}
    }
    if {[lsearch $cells2 $dev] >= 0} {
\tpermute "-circuit2 $dev" 1 3
\tproperty "-circuit2 $dev" parallel enable
\tproperty "-circuit2 $dev" parallel {l critical}
\tproperty "-circuit2 $dev" parallel {w add}
\tproperty "-circuit2 $dev" tolerance {w 0.005} {l 0.04}
    }
}

set devices {fixed_q}
foreach dev $devices {
    if {[lsearch $cells1 $dev] >= 0} {
\tproperty "-circuit1 $dev" parallel enable
    }
    if {[lsearch $cells2 $dev] >= 0} {
\tproperty "-circuit2 $dev" parallel enable
    }
}

foreach cell $cells1 {
    if {[regexp {sky130_fd_sc_[^_]+__decap_[[:digit:]]+} $cell match]} {
\tproperty "-circuit1 $cell" parallel enable
    }
}
"""


def test_tolerances_of_a_generated_setup():
    assert kit.parse_netgen_setup(SETUP)["res_a"].tolerance == {"l": 0.02, "w": 0.03}
    tolerances = {m: r.tolerance for m, r in kit.parse_netgen_setup(SETUP).items() if r.tolerance}
    # mos_x was a resistor in the first block and is re-declared in the second: the second's rules hold
    assert tolerances == {"res_a": {"l": 0.02, "w": 0.03}, "res_b": {"l": 0.02, "w": 0.03},
                          "mos_x": {"w": 0.005, "l": 0.04}}


def test_merges_of_a_generated_setup():
    rules = kit.parse_netgen_setup(SETUP)
    assert rules["res_a"].permute == ("1", "2")
    assert rules["res_a"].parallel == {"l": "critical", "w": "add"}
    assert rules["res_a"].series == {"w": "critical", "l": "add"}
    assert rules["mos_x"].permute == ("1", "3") and rules["mos_x"].series is None
    assert rules["fixed_q"].parallel == {} and rules["fixed_q"].series is None and not rules["fixed_q"].tolerance
    assert "match" not in rules and "$cell" not in rules           # the cell loops name no device


def test_a_merge_rule_never_enabled_is_no_merge():
    text = SETUP.replace('property "-circuit1 $dev" series enable\n', "").replace(
        'property "-circuit2 $dev" series enable\n', "")
    assert kit.parse_netgen_setup(text)["res_a"].series is None


def test_the_setup_file_is_read(tmp_path):
    path = tmp_path / "setup.tcl"
    path.write_text(SETUP)
    assert kit.netgen_tolerances(path)["res_b"] == {"l": 0.02, "w": 0.03}


@pytest.mark.parametrize("text, message", [
    ("puts hello\n", "no `foreach dev \\$devices` device block"),
    ("set devices {}\nlappend devices a\nforeach dev $devices {\n  property \"-circuit1 $dev\" tolerance {l x}\n}\n",
     "a's tolerance {l x} is not a number"),
    ("set devices {}\nlappend devices a\nforeach dev $devices {\n  property \"-circuit1 $dev\" tolerance {l 0.01}\n",
     "never closed"),
    ("set devices {}\nlappend devices a\nforeach dev $devices {\n  property \"-circuit1 $dev\" tolerance {l 0.01}\n"
     "  property \"-circuit2 $dev\" tolerance {l 0.02}\n}\n", "different rules for circuit1 and circuit2"),
])
def test_a_setup_patap_cannot_read_is_one_line(tmp_path, text, message):
    path = tmp_path / "setup.tcl"
    path.write_text(text)
    with pytest.raises(PatapError, match=message) as err:
        kit.netgen_tolerances(path)
    assert "\n" not in str(err.value) and str(path) in str(err.value)


def test_a_missing_or_binary_setup_is_one_line(tmp_path):
    with pytest.raises(PatapError, match="cannot be read") as err:
        kit.netgen_tolerances(tmp_path / "none.tcl")
    assert "\n" not in str(err.value)
    binary = tmp_path / "setup.tcl"
    binary.write_bytes(b"\xff\xfe\x00\x81")
    with pytest.raises(PatapError, match="cannot be read"):
        kit.netgen_tolerances(binary)


def test_a_setup_without_tolerances_is_refused(tmp_path):
    path = tmp_path / "setup.tcl"
    path.write_text('set devices {a}\nforeach dev $devices {\n  property "-circuit1 $dev" parallel enable\n'
                    '  property "-circuit2 $dev" parallel enable\n}\n')
    with pytest.raises(PatapError, match="no device tolerance"):
        kit.netgen_tolerances(path)


# ---- the kit's own file ------------------------------------------------------------------------------------
def test_the_kits_setup_gives_one_percent_for_the_devices_patap_draws():
    tolerances = kit.netgen_tolerances()
    for model in ("nfet_01v8", "pfet_01v8", "pfet_01v8_lvt"):
        assert tolerances[f"sky130_fd_pr__{model}"] == {"w": 0.01, "l": 0.01}, model
    assert tolerances["sky130_fd_pr__res_high_po_0p35"] == {"w": 0.01, "l": 0.01}
    # what the parser tells apart in the same file: the ESD devices' wider W, the metal resistors' 10, diodes' area
    assert tolerances["sky130_fd_pr__esd_nfet_g5v0d10v5"] == {"w": 0.07, "l": 0.01}
    assert tolerances["sky130_fd_pr__res_generic_m1"] == {"w": 10.0, "l": 10.0}
    assert tolerances["sky130_fd_pr__diode_pw2nd_05v5"] == {"area": 0.02, "perim": 0.02}


def test_the_kits_setup_merges_mos_in_parallel_only_and_resistors_both_ways():
    rules = kit.netgen_device_rules()
    nfet, res = rules["sky130_fd_pr__nfet_01v8"], rules["sky130_fd_pr__res_high_po_0p35"]
    assert nfet.permute == ("1", "3") and nfet.parallel == {"l": "critical", "w": "add"} and nfet.series is None
    assert res.permute == ("1", "2") and res.parallel["w"] == "add" and res.parallel["l"] == "critical"
    assert res.series == {"w": "critical", "l": "add"}


def test_the_kit_path_comes_from_kit_netgen_setup(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(PatapError, match="nokit"):
        kit.netgen_tolerances()
