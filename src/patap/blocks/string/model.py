"""numpy model of the resistor-string DAC: the string's tap voltages, the tree, then the V-to-I.

The string is 2^N segments in series from vss (tap 0) up to the top node, fed by the pfet current copy i_string;
tap k sits k segments above vss. The selected tap reaches the V-to-I's vin through N transmission gates. vin is a
gate, so no DC current flows in the tree except leakage: i_leak (A) is the current the off gates inject into the
selected path, flowing through the N on gates (ron_tg each) into the tap; it lifts vin by i_leak * N * ron_tg
(an upper bound: leakage enters at every level, not all at vin). The string current does not depend on the code.

Output current: iout = (v_tap + v_os) / r_vi, the V-to-I's transfer; with clip_at_zero, no less than 0 (the V-to-I
cannot source current: a negative offset cuts off code 0). Off by default, so that propagation sees a smooth model.
"""
from __future__ import annotations

import numpy as np

from ...errors import PatapError


def tap_voltages(p: dict) -> np.ndarray:
    """Voltage of taps 0 .. 2^N - 1 (V): i_string times the segments below each tap. p: r_seg (2^N,), i_string."""
    r_seg = np.asarray(p["r_seg"], dtype=float)
    if r_seg.ndim != 1 or r_seg.size < 2 or r_seg.size & (r_seg.size - 1):
        raise PatapError(f"string model: r_seg must hold 2^N segment resistances, got shape {r_seg.shape}")
    below = np.concatenate([[0.0], np.cumsum(r_seg)[:-1]])
    return float(p["i_string"]) * below


def vin(p: dict) -> np.ndarray:
    """The V-to-I's input at every code: the tap, moved by leakage through the tree's on-path (if given)."""
    v = tap_voltages(p)
    levels = int(np.log2(v.size))
    return v + float(p.get("i_leak", 0.0)) * levels * float(p.get("ron_tg", 0.0))


def vtoi_transfer(v: np.ndarray, p: dict) -> np.ndarray:
    """The V-to-I: (vin + v_os) / r_vi, clipped at 0 when p["clip_at_zero"]."""
    i = (np.asarray(v, dtype=float) + float(p.get("v_os", 0.0))) / float(p["r_vi"])
    return np.maximum(i, 0.0) if p.get("clip_at_zero", False) else i


def fit_vtoi(v: np.ndarray, iout: np.ndarray) -> tuple[float, float]:
    """(r_vi, v_os) of a measured V-to-I: least squares of iout against vin over the codes above 0."""
    slope, intercept = np.polyfit(np.asarray(v, dtype=float)[1:], np.asarray(iout, dtype=float)[1:], 1)
    return 1.0 / slope, intercept / slope


def currents(p: dict) -> np.ndarray:
    """Code -> output current (A). p: r_seg, i_string, r_vi, and optionally v_os, i_leak, ron_tg."""
    return vtoi_transfer(vin(p), p)
