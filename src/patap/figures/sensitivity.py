"""Sigma of DNL and INL per code from a numpy DAC model, by first-order propagation of each parameter's sigma.

A model is any function f(params) -> output current per code (2^N of them); params is a dict of name -> float or
array. Each varied parameter gets a Spread: its sigma, relative to its nominal value (a resistor: sigma_R/R) or
absolute (an offset voltage: volts), the same for every element of an array, each element drawn independently.

    propagate(f, nominal, spreads)   first order: d(DNL, INL, FS)/d(each element) by central finite
                                     differences, times its sigma, summed in quadrature
    monte_carlo(f, nominal, spreads, count, seed)   the same figures from numpy random draws of the same model,
                                     the check that first order holds (and a tool where it would not)
    propagate_curves(nominal, moved) the same first-order sum when the model is a simulator: each element's curve
                                     with the element alone at +1 sigma (patap.simulate.mismatch)

DNL and INL use the end-point LSB of patap.figures.linearity, so a common gain or offset error is no DNL/INL;
full scale is the current at the last code, reported relative to its nominal value.
"""
from __future__ import annotations

from dataclasses import dataclass
from typing import Callable

import numpy as np

from ..errors import PatapError
from .linearity import carry_steps, dnl, inl

# Central differences with a step of 1e-3 sigma: well inside the linear range of every DAC model here, and far
# above float64 round-off of a current (1e-16 relative) against a DNL resolution of 1e-6 LSB.
STEP_IN_SIGMAS = 1e-3


@dataclass(frozen=True)
class Spread:
    """Independent Gaussian spread of every element of one parameter."""
    sigma: float
    relative: bool = True

    def absolute(self, nominal: np.ndarray) -> np.ndarray:
        """sigma of each element in the parameter's own unit."""
        return np.abs(nominal) * self.sigma if self.relative else np.full(nominal.shape, float(self.sigma))


def _figures(currents: np.ndarray) -> np.ndarray:
    """One vector of every figure of one code -> current curve: DNL per step, INL per code, full scale."""
    i = np.asarray(currents, dtype=float)
    return np.concatenate([dnl(i), inl(i), i[-1:]])


def _split(figures: np.ndarray, codes: int) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    steps = codes - 1
    return figures[..., :steps], figures[..., steps:steps + codes], figures[..., -1]


def _check(nominal: dict, spreads: dict) -> dict[str, np.ndarray]:
    unknown = sorted(set(spreads) - set(nominal))
    if unknown:
        raise PatapError(f"spread given for {', '.join(unknown)}, which the model's parameters do not have "
                         f"(it has {', '.join(sorted(nominal))})")
    out = {}
    for name in spreads:
        value = np.array(nominal[name], dtype=float)
        if spreads[name].relative and np.any(value == 0):
            raise PatapError(f"parameter {name} is 0, so a relative sigma means nothing: give it an absolute one")
        out[name] = value
    return out


def _with(nominal: dict, name: str, value: np.ndarray) -> dict:
    p = dict(nominal)
    p[name] = value if value.ndim else float(value)
    return p


def propagate(model: Callable[[dict], np.ndarray], nominal: dict, spreads: dict[str, Spread]) -> dict:
    """First-order sigma of DNL (per step), INL (per code) and full scale (relative), with each parameter's share.

    Returns {"dnl": array, "inl": array, "full_scale_rel": float, "nominal": {"dnl", "inl", "currents"},
             "by_parameter": {name: {"dnl", "inl", "full_scale_rel"}}} (sigmas; arrays over steps / codes)."""
    values = _check(nominal, spreads)
    base_currents = np.asarray(model(nominal), dtype=float)
    per_sigma: dict[str, list[np.ndarray]] = {}
    for name, spread in spreads.items():
        value = values[name]
        sigma = spread.absolute(value)
        flat = value.reshape(-1)
        per_sigma[name] = []
        for j in range(flat.size):
            step = STEP_IN_SIGMAS * sigma.reshape(-1)[j]
            if step == 0:
                continue
            up, down = flat.copy(), flat.copy()
            up[j] += step
            down[j] -= step
            f_up = _figures(model(_with(nominal, name, up.reshape(value.shape))))
            f_down = _figures(model(_with(nominal, name, down.reshape(value.shape))))
            per_sigma[name].append((f_up - f_down) / (2 * STEP_IN_SIGMAS))
    return _sum_in_quadrature(base_currents, per_sigma)


def _sum_in_quadrature(base_currents: np.ndarray, per_sigma: dict[str, list[np.ndarray]]) -> dict:
    """propagate's result from each element's change of every figure (_figures) per sigma of its own, the
    elements grouped by the name their share is reported under."""
    codes = base_currents.size
    base = _figures(base_currents)
    total = np.zeros_like(base)
    shares = {}
    for name, changes in per_sigma.items():
        var = np.zeros_like(base)
        for change in changes:
            var += change ** 2
        total += var
        d, n, fs = _split(np.sqrt(var), codes)
        shares[name] = {"dnl": d, "inl": n, "full_scale_rel": float(fs / base_currents[-1])}
    d, n, fs = _split(np.sqrt(total), codes)
    bd, bn, _ = _split(base, codes)
    return {"dnl": d, "inl": n, "full_scale_rel": float(fs / base_currents[-1]),
            "nominal": {"dnl": bd, "inl": bn, "currents": base_currents}, "by_parameter": shares}


def propagate_curves(nominal_currents, moved: dict[str, np.ndarray]) -> dict:
    """propagate()'s first-order sum when the model is a simulation: `moved` gives, for each independent element,
    the code -> current curve with that element alone at +1 sigma (its other elements nominal). Each element's
    change of every figure per sigma is f(+1) - f(0), the one-sided difference, whose error is the element's
    curvature (measured on the three rivals' schematics at their nine PVT points: within 0.5 % of the central
    difference (f(+1) - f(-1)) / 2 at the major carries, for half the sweeps).

    Returns propagate()'s dict, "by_parameter" holding each element alone."""
    base = np.asarray(nominal_currents, dtype=float)
    f0 = _figures(base)
    per_sigma = {}
    for name, up in moved.items():
        up = np.asarray(up, dtype=float)
        if up.shape != base.shape:
            raise PatapError(f"element {name}: a curve of {up.shape} codes against the nominal {base.shape}")
        per_sigma[name] = [_figures(up) - f0]
    return _sum_in_quadrature(base, per_sigma)


def monte_carlo(model: Callable[[dict], np.ndarray], nominal: dict, spreads: dict[str, Spread], count: int,
                seed: int) -> dict:
    """Sample sigma (ddof=1) of DNL per step, INL per code and relative full scale over `count` random draws,
    and the worst |DNL|, |INL| seen. Draws are numpy's default generator from `seed`: reproducible."""
    if count < 2:
        raise PatapError(f"a Monte Carlo sigma needs at least 2 samples, got {count}")
    values = _check(nominal, spreads)
    rng = np.random.default_rng(seed)
    base_currents = np.asarray(model(nominal), dtype=float)
    codes = base_currents.size
    rows = []
    for _ in range(count):
        p = dict(nominal)
        for name, spread in spreads.items():
            value = values[name]
            drawn = value + spread.absolute(value) * rng.standard_normal(value.shape)
            p[name] = drawn if drawn.ndim else float(drawn)
        rows.append(_figures(model(p)))
    figures = np.array(rows)
    d, n, fs = _split(figures, codes)
    return {"dnl": np.std(d, axis=0, ddof=1), "inl": np.std(n, axis=0, ddof=1),
            "full_scale_rel": float(np.std(fs, ddof=1) / base_currents[-1]),
            "dnl_abs_max": float(np.max(np.abs(d))), "inl_abs_max": float(np.max(np.abs(n)))}


def carry_sigmas(result: dict, bits: int) -> dict[str, float]:
    """DNL sigma at each carry step ('7->8', '15->16', ...) of a propagate() or monte_carlo() result."""
    return {label: float(result["dnl"][index]) for label, index in carry_steps(bits).items()}


def inl_sigmas(result: dict, codes: tuple[int, ...] = (7, 8, 15, 16)) -> dict[str, float]:
    """INL sigma at the given codes and the largest over all codes."""
    out = {str(c): float(result["inl"][c]) for c in codes}
    out["max"] = float(np.max(result["inl"]))
    return out
