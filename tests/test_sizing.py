"""Hand equations and the cs sizing: pure functions, bad input, and the numbers the sizing promises."""
import json
import math

import pytest

from patap import cli
from patap.errors import PatapError
from patap.sizing import cs, equations as eq
from patap.units import parse_current, parse_eng


def test_unit_current_is_full_scale_over_all_ones_code():
    assert eq.unit_current(40e-6, 2) == pytest.approx(40e-6 / 3)
    assert eq.unit_current(40e-6, 5) == pytest.approx(40e-6 / 31)


def test_major_carry_sigma_and_budget_are_inverse():
    for bits in (2, 5, 6):
        budget = eq.sigma_unit_budget(0.5, bits, 3.0)
        assert 3.0 * eq.sigma_dnl_lsb(budget, bits) == pytest.approx(0.5)
    assert eq.sigma_dnl_lsb(0.01, 5) == pytest.approx(0.01 * math.sqrt(31))


def test_pelgrom_area_gives_back_the_sigma():
    area = eq.pelgrom_area_um2(6.3, 0.02, 0.25)
    w = l = math.sqrt(area)
    assert eq.gm_over_id(0.25) * eq.sigma_vth(6.3, w, l) == pytest.approx(0.02)


def test_aspect_ratio_square_law():
    ratio = eq.aspect_ratio(10e-6, 200e-6, 0.25)
    assert 0.5 * 200e-6 * ratio * 0.25 ** 2 == pytest.approx(10e-6)


def test_snap_never_shrinks():
    assert eq.snap_um(2.131) == 2.14 and eq.snap_um(2.14) == 2.14 and eq.snap_um(0.75) == 0.75


@pytest.mark.parametrize("bits", [2, 3, 5, 6])
def test_sizing_meets_its_own_budget(bits):
    s = cs.size(bits, 40e-6)
    d = s["devices"]
    assert s["unit_current"] * s["n_units"] == pytest.approx(40e-6)
    assert s["n_sigma"] * s["predicted"]["sigma_dnl_lsb"] <= 0.5  # the DNL budget holds by hand
    assert d["cs"]["w"] == d["cas"]["w"] >= 0.42
    assert d["cas"]["l"] * 3 <= d["cs"]["l"] + 1e-9  # cascode 3x stronger: lower device in triode
    assert s["unit_area_um2"] >= s["pelgrom_area_min_um2"]
    slots = cs.row_order(bits)
    assert len(slots) == 2 ** bits and slots.count("ref") == 1
    for b in range(bits):  # each bit has 2^b units, centred on the row's centre (common centroid)
        where = [i for i, slot in enumerate(slots) if slot == f"b{b}"]
        assert len(where) == 2 ** b
        if b > 0:
            assert sum(where) / len(where) == pytest.approx((len(slots) - 1) / 2)


@pytest.mark.parametrize("bits", [1, 7, 0, -3])
def test_unsupported_bits(bits):
    with pytest.raises(PatapError, match="not supported"):
        cs.size(bits, 40e-6)


@pytest.mark.parametrize("text, value", [("40u", 40e-6), ("40e-6", 40e-6), ("40uA", 40e-6), ("0.04m", 40e-6),
                                         ("1.5meg", 1.5e6), ("2k", 2e3)])
def test_engineering_notation(text, value):
    assert parse_eng(text, "a") == pytest.approx(value)


@pytest.mark.parametrize("text", ["40q", "u40", "", "40 u", "4o", "40uV"])
def test_malformed_values(text):
    with pytest.raises(PatapError, match="cannot read"):
        parse_current(text)


@pytest.mark.parametrize("text", ["-40u", "0"])
def test_non_positive_current(text):
    with pytest.raises(PatapError, match="positive"):
        parse_current(text)


def test_size_command_writes_sizing(in_tmp, capsys):
    assert cli.main(["size", "cs", "--bits", "2", "--ifs", "40u"]) == 0
    sizing = json.loads((in_tmp / "build/cs/sizing.json").read_text())
    assert sizing["bits"] == 2 and sizing["unit_current"] == pytest.approx(40e-6 / 3)
    assert "sized cs_dac_b2" in capsys.readouterr().out


@pytest.mark.parametrize("argv, message", [
    (["size", "cs", "--ifs", "40q"], "cannot read '40q'"),
    (["size", "cs", "--ifs=-40u"], "must be positive"),
    (["size", "cs", "--bits", "9"], "9 bits is not supported"),
    (["size", "cs", "--bits", "five"], "whole number"),
    (["size", "foo"], "unknown DAC 'foo'"),
    (["size", "r2r"], "not built yet"),
    (["netlist", "cs", "--corner", "sf"], "nokit"),
    (["frobnicate"], "invalid choice"),
])
def test_bad_input_one_line_nonzero_and_earlier_results_intact(in_tmp, capsys, argv, message):
    assert cli.main(["size", "cs", "--bits", "3"]) == 0
    before = (in_tmp / "build/cs/sizing.json").read_bytes()
    capsys.readouterr()
    assert cli.main(argv) != 0
    err = capsys.readouterr().err
    assert message in err and err.count("\n") == 1 and err.startswith("patap: error:")
    assert (in_tmp / "build/cs/sizing.json").read_bytes() == before
    assert not list((in_tmp / "build/cs").glob(".*.tmp"))
