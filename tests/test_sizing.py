"""Hand equations and the cs sizing: pure functions (against a numpy Monte Carlo of the same array), bad input,
and the numbers the sizing promises."""
import json
import math

import pytest

import numpy as np

from patap import blocks, cli, spec
from patap.blocks.cs import sizing as cs
from patap.errors import PatapError
from patap.figures.linearity import linearity
from patap.sizing import equations as eq
from patap.units import parse_current, parse_eng


def test_unit_current_is_full_scale_over_all_ones_code():
    assert eq.unit_current(40e-6, 2) == pytest.approx(40e-6 / 3)
    assert eq.unit_current(40e-6, 5) == pytest.approx(40e-6 / 31)


def test_major_carry_sigma_and_budget_are_inverse():
    for bits in (2, 5, 6):
        budget = eq.sigma_unit_for_carry_dnl(0.125, bits)
        assert eq.carry_dnl_sigma_lsb(budget, bits, bits - 1) == pytest.approx(0.125)
    # 16 units against 15, less the end-point LSB's share: close to sqrt(31)
    assert eq.carry_dnl_sigma_lsb(0.01, 5, 4) == pytest.approx(0.01 * math.sqrt(31 - 1 / 31))
    assert eq.carry_dnl_sigma_lsb(0.01, 5, 3) == pytest.approx(0.01 * math.sqrt(15 - 1 / 31))


def test_array_sigmas_against_a_numpy_monte_carlo():
    """The closed forms for DNL, INL and full-scale sigma against 20000 draws of a 5-bit unit array fed to the
    end-point INL/DNL of patap.figures (fixed seed): a missing sqrt, a factor of 2 or a wrong code would show."""
    bits, sigma, n = 5, 0.02, 20000
    rng = np.random.default_rng(7)
    units = 1 + sigma * rng.standard_normal((n, 2 ** bits - 1))
    reference = 1 + sigma * rng.standard_normal(n)
    bit_of = np.repeat(np.arange(bits), 2 ** np.arange(bits))          # 1 unit of bit 0, 2 of bit 1, ...
    codes = np.arange(2 ** bits)
    on = ((codes[:, None] >> bit_of[None, :]) & 1).astype(float)       # (codes, units)
    currents = units @ on.T
    lin = [linearity(c) for c in currents[:2000]]
    dnl = np.array([x["dnl"] for x in lin])
    inl = np.array([x["inl"] for x in lin])
    for carry_bit in (3, 4):
        step = (1 << carry_bit) - 1
        assert np.std(dnl[:, step]) == pytest.approx(eq.carry_dnl_sigma_lsb(sigma, bits, carry_bit), rel=0.06)
    predicted_inl = eq.inl_sigma_by_code(sigma, bits)
    for code in (7, 8, 15, 16):
        assert np.std(inl[:, code]) == pytest.approx(predicted_inl[str(code)], rel=0.06)
    full_scale = currents[:, -1] / reference
    assert np.std(full_scale) / np.mean(full_scale) == pytest.approx(
        eq.full_scale_sigma_rel(sigma, 2 ** bits - 1, 1), rel=0.03)


def test_smallest_meeting_finds_the_edge_and_steps_over_gaps():
    sigma = lambda x: 0.1 / math.sqrt(x)    # noqa: E731  (a Pelgrom-like fall with size)
    x = eq.smallest_meeting(sigma, 0.02, 1.0, 100.0)
    assert sigma(x) <= 0.02 and sigma(x - 0.01) > 0.02
    assert eq.smallest_meeting(sigma, 0.5, 1.0, 100.0) == 1.0      # the floor already meets it
    with pytest.raises(ValueError):
        eq.smallest_meeting(sigma, 1e-6, 1.0, 100.0)
    # a size that may not be used (None) is stepped over, even where it would meet the budget
    gap = lambda x: None if 20 <= x < 30 else sigma(x)    # noqa: E731
    assert eq.smallest_meeting(gap, 0.02, 1.0, 100.0) == 30.0


def test_worst_case_sigma_against_a_numpy_monte_carlo():
    """sigma_for_worst_case: at that sigma, the worst |x| of `draws` normal samples passes the limit in 1 % of
    the trials (numpy, 20000 trials: 1 % +/- 0.07 %); at 1.2x the sigma much more often, so the equation is no
    factor off; a wrong quantile (one-sided, or per draw) would miss the 1 % by far."""
    rng = np.random.default_rng(7)
    limit, draws = 0.35, 120
    sigma = eq.sigma_for_worst_case(limit, draws, 0.99)
    assert sigma == pytest.approx(limit / 3.93, rel=0.01)
    worst = np.abs(rng.standard_normal((20000, draws))).max(axis=1)
    assert np.mean(worst * sigma > limit) == pytest.approx(0.01, abs=0.003)
    assert np.mean(worst * 1.2 * sigma > limit) > 0.05
    with pytest.raises(ValueError):
        eq.sigma_for_worst_case(limit, 0, 0.99)


def test_aspect_ratio_square_law():
    ratio = eq.aspect_ratio(10e-6, 200e-6, 0.25)
    assert 0.5 * 200e-6 * ratio * 0.25 ** 2 == pytest.approx(10e-6)


def test_snap_never_shrinks():
    assert eq.snap_um(2.131) == 2.14 and eq.snap_um(2.14) == 2.14 and eq.snap_um(0.75) == 0.75


@pytest.mark.parametrize("bits", [2, 3, 4, 5])
def test_sizing_meets_its_own_budget(bits):
    s = cs.size(bits, 40e-6)
    d = s["devices"]
    major = f"{2 ** (bits - 1) - 1}->{2 ** (bits - 1)}"
    assert s["unit_current"] * s["n_units"] == pytest.approx(40e-6)
    # the sigma rule of the spec table holds by hand, at the unit mismatch measured at the unit's own geometry
    assert s["predicted"]["sigma_dnl_lsb"][major] <= spec.row("dnl_sigma_major_carry")["max"] * (1 + 1e-6)
    # and the worst-case rule for the |DNL| design target: the major carry's sigma at most the target over z
    assert s["predicted"]["sigma_dnl_lsb"][major] <= s["sigma_dnl_design_lsb"] * (1 + 1e-6)
    assert s["sigma_dnl_design_lsb"] == min(0.8 * spec.row("dnl_sigma_major_carry")["max"],
                                            eq.sigma_for_worst_case(cs.DNL_DESIGN_TARGET_LSB, 120, 0.99))
    assert d["cs"]["w"] == d["cas"]["w"] >= 0.42
    # the specification's fault "the MSB unit drawn at half width", which the tests draw on a copy of the layout,
    # must be drawable: half the width is still a device
    assert d["cs"]["w"] / 2 >= 0.42
    assert d["cas"]["l"] * 3 <= d["cs"]["l"] + 1e-9  # cascode 3x stronger: lower device in triode
    assert s["predicted"]["supply_current"] == pytest.approx(40e-6 + s["reference_current"])
    assert 0 < s["predicted"]["area_um2"] < 3000
    slots = cs.row_order(bits)
    assert len(slots) == 2 ** bits and slots.count("ref") == 1
    for b in range(bits):  # each bit has 2^b units, centred on the row's centre (common centroid)
        where = [i for i, slot in enumerate(slots) if slot == f"b{b}"]
        assert len(where) == 2 ** b
        if b > 0:
            assert sum(where) / len(where) == pytest.approx((len(slots) - 1) / 2)


@pytest.mark.parametrize("bits", [1, 6, 0, -3])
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


@pytest.mark.parametrize("name", ["r2r", "string", "vtoi"])
def test_size_command_for_every_block(in_tmp, capsys, name):
    assert cli.main(["size", name]) == 0
    sizing = json.loads((in_tmp / f"build/{name}/sizing.json").read_text())
    p = sizing["predicted"]
    assert sizing["bits"] == 5 and p["area_um2"] > 0 and p["supply_current"] > 0
    if name in blocks.DACS:
        assert {"7->8", "15->16"} <= set(p["sigma_dnl_lsb"]) and "max" in p["sigma_inl_lsb"]
        assert p["supply_current"] > 40e-6 and p["full_scale"]["sigma_rel"] > 0
    assert f"sized {sizing['cell']}" in capsys.readouterr().out


def test_size_command_writes_sizing(in_tmp, capsys):
    assert cli.main(["size", "cs", "--bits", "2", "--ifs", "40u"]) == 0
    sizing = json.loads((in_tmp / "build/cs/sizing.json").read_text())
    assert sizing["bits"] == 2 and sizing["unit_current"] == pytest.approx(40e-6 / 3)
    assert "sized cs_dac_b2" in capsys.readouterr().out
    assert cli.main(["size", "cs"]) == 0          # 5 bits unless --bits says otherwise
    assert json.loads((in_tmp / "build/cs/sizing.json").read_text())["bits"] == 5


@pytest.mark.parametrize("argv, message", [
    (["size", "cs", "--ifs", "40q"], "cannot read '40q'"),
    (["size", "cs", "--ifs=-40u"], "must be positive"),
    (["size", "cs", "--bits", "9"], "9 bits is not supported"),
    (["size", "cs", "--bits", "five"], "whole number"),
    (["size", "foo"], "unknown block 'foo'"),
    (["netlist", "vtoi"], "unknown DAC 'vtoi'"),
    (["netlist", "cs", "--corner", "xx"], "unknown corner 'xx': the spec table has tt, ss, ff"),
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


def test_framed_area_hand_case():
    """100 um2 of devices, all routed: 25 um2 of wiring, a square of 125 um2, a 1 um frame round its side."""
    from patap.sizing.area import framed_area_um2
    f = framed_area_um2(100.0, ring_frame_um=1.0)
    assert f["wiring"] == pytest.approx(25.0)
    assert f["total"] == pytest.approx((math.sqrt(125.0) + 2.0) ** 2)
    assert f["ring"] == pytest.approx(f["total"] - 125.0)
    # a subcell that states its own wiring is not routed again
    assert framed_area_um2(100.0, 40.0, 1.0)["wiring"] == pytest.approx(10.0)
