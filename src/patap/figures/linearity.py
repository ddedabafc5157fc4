"""INL and DNL of a DAC from its code -> output current vector.

LSB is the END-POINT LSB: (I[full] - I[0]) / (2^N - 1). INL[k] = (I[k] - (I[0] + k*LSB)) / LSB, so INL is zero at
both end codes. DNL[k] = (I[k+1] - I[k]) / LSB - 1 for k = 0 .. 2^N - 2 (the step from code k to code k+1).
Monotonic means every step is > 0. Gain error and offset are not part of INL/DNL; the full-scale row holds gain.
"""
import numpy as np

from ..errors import PatapError


def _currents(currents) -> np.ndarray:
    i = np.asarray(currents, dtype=float)
    if i.ndim != 1 or i.size < 2 or i.size & (i.size - 1):
        raise PatapError(f"INL/DNL need one current per code, 2^N of them; got shape {i.shape}")
    if not np.all(np.isfinite(i)):
        raise PatapError("INL/DNL: a code current is not a finite number")
    return i


def end_point_lsb(currents) -> float:
    i = _currents(currents)
    lsb = (i[-1] - i[0]) / (i.size - 1)
    if not lsb > 0:
        raise PatapError(f"end-point LSB is {lsb:.3g} A: full scale does not exceed code 0")
    return float(lsb)


def inl(currents) -> np.ndarray:
    i = _currents(currents)
    lsb = end_point_lsb(i)
    return (i - (i[0] + np.arange(i.size) * lsb)) / lsb


def dnl(currents) -> np.ndarray:
    i = _currents(currents)
    return np.diff(i) / end_point_lsb(i) - 1.0


def bits_of(currents) -> int:
    return int(_currents(currents).size).bit_length() - 1


def major_carry_index(bits: int) -> int:
    """DNL index of the step 2^(N-1)-1 -> 2^(N-1), where every unit changes side."""
    return (1 << (bits - 1)) - 1


def carry_steps(bits: int) -> dict[str, int]:
    """DNL index of each carry step 2^b-1 -> 2^b (b >= 1), labelled '7->8'."""
    return {f"{(1 << b) - 1}->{1 << b}": (1 << b) - 1 for b in range(1, bits)}


def linearity(currents) -> dict:
    """All linearity figures of one code -> current vector (A)."""
    i = _currents(currents)
    d = dnl(i)
    n = inl(i)
    bits = bits_of(i)
    return {
        "lsb": end_point_lsb(i),
        "inl": n.tolist(),
        "dnl": d.tolist(),
        "inl_abs_max": float(np.max(np.abs(n))),
        "dnl_abs_max": float(np.max(np.abs(d))),
        "monotonic": bool(np.all(np.diff(i) > 0)),
        "dnl_carries": {k: float(d[v]) for k, v in carry_steps(bits).items()},
    }
