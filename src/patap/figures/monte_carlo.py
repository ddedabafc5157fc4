"""Statistics over Monte Carlo samples of a DAC's code -> current vectors."""
import numpy as np

from ..errors import PatapError
from .linearity import carry_steps, linearity, major_carry_index


def mc_statistics(sample_currents) -> dict:
    """Per-sample INL/DNL, their worst case over the samples, and the observed sigma of each carry DNL.

    sigma uses ddof=1 (sample standard deviation); it needs at least two samples.
    """
    s = np.asarray(sample_currents, dtype=float)
    if s.ndim != 2 or s.shape[0] < 1:
        raise PatapError(f"Monte Carlo currents must be (samples, codes), got shape {s.shape}")
    per = [linearity(row) for row in s]
    bits = s.shape[1].bit_length() - 1
    dnl = np.array([p["dnl"] for p in per])
    sigma = {}
    if s.shape[0] >= 2:
        sigma = {k: float(np.std(dnl[:, v], ddof=1)) for k, v in carry_steps(bits).items()}
    major = major_carry_index(bits)
    return {
        "samples": per,
        "inl_abs_max": max(p["inl_abs_max"] for p in per),
        "dnl_abs_max": max(p["dnl_abs_max"] for p in per),
        "monotonic": all(p["monotonic"] for p in per),
        "major_carry": f"{major}->{major + 1}",
        "sigma_dnl_major_carry_lsb": sigma.get(f"{major}->{major + 1}"),
        "sigma_dnl_carries_lsb": sigma,
        "full_scale_current_mean": float(np.mean(s[:, -1])),
        "full_scale_current_sigma": float(np.std(s[:, -1], ddof=1)) if s.shape[0] >= 2 else None,
    }


def pooled_sigmas(stats: list[dict]) -> dict:
    """Sigmas of several PVT points (mc_point statistics, equal sample counts) pooled as the rms of the points'
    sigmas: the major carry, every carry, the full scale; and how many samples the points hold."""
    def rms(values):
        values = [v for v in values if v is not None]
        return float(np.sqrt(np.mean(np.square(values)))) if values else None
    carries = stats[0]["sigma_dnl_carries_lsb"].keys() if stats else []
    return {"samples": sum(s["count"] for s in stats),
            "sigma_dnl_major_carry_lsb": rms([s["sigma_dnl_major_carry_lsb"] for s in stats]),
            "sigma_dnl_carries_lsb": {k: rms([s["sigma_dnl_carries_lsb"].get(k) for s in stats]) for k in carries},
            "full_scale_sigma_rel": rms([s["full_scale_sigma_rel"] for s in stats])}
