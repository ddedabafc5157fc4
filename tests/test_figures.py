"""INL/DNL and the numpy DAC model on hand-worked cases (no simulator)."""
import numpy as np
import pytest

from patap.errors import PatapError
from patap.figures import dac_model
from patap.figures.linearity import carry_steps, dnl, end_point_lsb, inl, linearity, major_carry_index
from patap.figures.monte_carlo import mc_statistics


def test_ideal_dac_has_zero_inl_dnl():
    i = 1e-6 * np.arange(8) + 3e-9          # an offset is not a linearity error
    lin = linearity(i)
    assert lin["lsb"] == pytest.approx(1e-6)
    assert lin["inl_abs_max"] < 1e-9 and lin["dnl_abs_max"] < 1e-9
    assert lin["monotonic"]
    assert len(lin["inl"]) == 8 and len(lin["dnl"]) == 7


def test_end_point_lsb_ignores_gain():
    # a gain error of 2x moves the LSB, not INL or DNL
    lin = linearity(2e-6 * np.arange(4))
    assert lin["lsb"] == pytest.approx(2e-6)
    assert lin["inl_abs_max"] == pytest.approx(0.0, abs=1e-12)


def test_two_bit_hand_case():
    # codes 0..3 = 0, 1.0, 2.5, 3.0: end-point LSB = 3.0/3 = 1.0
    i = np.array([0.0, 1.0, 2.5, 3.0])
    assert end_point_lsb(i) == pytest.approx(1.0)
    assert dnl(i) == pytest.approx([0.0, 0.5, -0.5])
    assert inl(i) == pytest.approx([0.0, 0.0, 0.5, 0.0])


def test_non_monotonic_case():
    # the MSB (2 units) is short by 1.2 units: code 2 gives less than code 1
    i = np.array([0.0, 1.0, 0.8, 1.8])
    lin = linearity(i)
    lsb = 1.8 / 3
    assert lin["lsb"] == pytest.approx(lsb)
    assert lin["dnl"][1] == pytest.approx((0.8 - 1.0) / lsb - 1)   # -1.333: a step backwards
    assert lin["dnl"][1] < -1
    assert not lin["monotonic"]
    assert lin["dnl_abs_max"] == pytest.approx(abs((0.8 - 1.0) / lsb - 1))


def test_flat_step_is_not_monotonic():
    assert not linearity([0.0, 1.0, 1.0, 2.0])["monotonic"]


def test_factor_two_unit_in_the_model():
    # 3 bits, 7 unit slots of 1 uA; one unit of bit 2 drawn twice as strong: bit currents 1, 2, 5 uA
    units = np.ones(7) * 1e-6
    unit_bits = [0, 1, 1, 2, 2, 2, 2]
    units[3] = 2e-6
    assert dac_model.bit_currents_from_units(units, unit_bits, 3) == pytest.approx([1e-6, 2e-6, 5e-6])
    i = dac_model.currents_from_units(units, unit_bits, 3)
    assert i == pytest.approx(1e-6 * np.array([0, 1, 2, 3, 5, 6, 7, 8]))
    lin = linearity(i)
    lsb = 8 / 7
    # major carry 3 -> 4: step of 2 units against an LSB of 8/7
    assert lin["dnl"][major_carry_index(3)] == pytest.approx(2 / lsb - 1)
    assert lin["dnl_carries"]["3->4"] == pytest.approx(2 / lsb - 1)
    assert lin["inl"][3] == pytest.approx((3 - 3 * lsb) / lsb)
    assert lin["monotonic"]


def test_model_with_offset_and_bits():
    i = dac_model.currents_from_bits([1.0, 2.0, 4.0], offset=0.5)
    assert i == pytest.approx(np.arange(8) + 0.5)
    assert dac_model.code_bits(2).tolist() == [[0, 0], [1, 0], [0, 1], [1, 1]]


def test_carry_indices():
    assert carry_steps(5) == {"1->2": 1, "3->4": 3, "7->8": 7, "15->16": 15}
    assert major_carry_index(5) == 15


def test_mc_statistics():
    rng = np.random.default_rng(1)
    base = np.arange(32, dtype=float)
    samples = base + rng.normal(0, 0.05, size=(20, 32))
    st = mc_statistics(samples)
    assert len(st["samples"]) == 20
    assert st["dnl_abs_max"] == max(s["dnl_abs_max"] for s in st["samples"])
    d15 = [s["dnl"][15] for s in st["samples"]]
    assert st["sigma_dnl_major_carry_lsb"] == pytest.approx(np.std(d15, ddof=1))
    assert st["major_carry"] == "15->16"


@pytest.mark.parametrize("bad", [[1.0, 2.0, 3.0], [[0.0, 1.0]], [0.0, np.nan], [1.0, 1.0]])
def test_bad_inputs_fail_clearly(bad):
    with pytest.raises(PatapError):
        linearity(bad)


def test_model_rejects_unit_bit_outside_range():
    with pytest.raises(PatapError, match="outside"):
        dac_model.bit_currents_from_units([1.0, 1.0], [0, 3], 2)
