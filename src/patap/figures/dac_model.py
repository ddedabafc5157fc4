"""The numpy DAC model: output current of every code from unit (or bit) currents, then its INL/DNL.

A binary DAC's output at code k is the zero-code current plus the current of every unit whose bit is set in k.
Fed the unit currents ngspice (or an extraction) gives, it predicts INL/DNL without a transistor-level sweep.
"""
import numpy as np

from ..errors import PatapError


def code_bits(bits: int) -> np.ndarray:
    """(2^N, N) matrix of 0/1: row k holds the bits of code k, column i is bit i."""
    codes = np.arange(1 << bits)
    return ((codes[:, None] >> np.arange(bits)[None, :]) & 1).astype(float)


def currents_from_bits(bit_currents, offset: float = 0.0) -> np.ndarray:
    """Code -> current from one current per bit (bit i's current, i.e. all its units together)."""
    b = np.asarray(bit_currents, dtype=float)
    if b.ndim != 1 or b.size < 1:
        raise PatapError(f"one current per bit expected, got shape {b.shape}")
    return offset + code_bits(b.size) @ b


def bit_currents_from_units(unit_currents, unit_bits, bits: int) -> np.ndarray:
    """Sum the units of each bit: unit_bits[j] is the bit unit j belongs to."""
    u = np.asarray(unit_currents, dtype=float)
    ub = np.asarray(unit_bits, dtype=int)
    if u.shape != ub.shape or u.ndim != 1:
        raise PatapError(f"unit currents {u.shape} and unit bits {ub.shape} must be two equal 1-D lists")
    if ub.size and (ub.min() < 0 or ub.max() >= bits):
        raise PatapError(f"unit bit outside 0..{bits - 1}: {sorted(set(ub.tolist()))}")
    return np.bincount(ub, weights=u, minlength=bits)


def currents_from_units(unit_currents, unit_bits, bits: int, offset: float = 0.0) -> np.ndarray:
    return currents_from_bits(bit_currents_from_units(unit_currents, unit_bits, bits), offset)
