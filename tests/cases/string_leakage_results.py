"""Results files of the string's tree-leakage bench (blocks/string/leakage.cir.j2), written here as ngspice's wrdata
writes them (wr_singlescale, wr_vecnames, appendwrite: each operating point appends a header, the op plot's scale
vector first, and one line of numbers), whole or damaged; and sign-off results holding the bench's figures.

    write(path, diffs, ...)        a file: one line a code, diffs in volts, the top tap at v_top_tap
    damaged(path, kind)            a file damaged one way (DAMAGES): short, doubled, garbled, cut, nan, another column,
                                   the wrong temperature asked, the circuit at another temperature than asked
    result(points, figures, bits)  a sign-off result (signoff.json's keys the bench's misses read)
"""
from __future__ import annotations

from pathlib import Path

BITS = 5
CODES = 1 << BITS
V_TOP_TAP = 0.41
LSB_V = V_TOP_TAP / (CODES - 1)
NAMES = ("vdd", "temp_c", "temp_circuit", "code", "v_in", "v_tap", "v_top_tap", "diff")


def _line(values) -> str:
    return " " + " ".join(f"{v:.8e}" if isinstance(v, float) else str(v) for v in values) + " "


def lines(diffs, v_top_tap=V_TOP_TAP, temp=125.0, temp_circuit=None, names=NAMES) -> list[str]:
    out = []
    for code, diff in enumerate(diffs):
        v_tap = v_top_tap * code / (CODES - 1)
        values = [1.62, float(temp), float(temp if temp_circuit is None else temp_circuit), float(code),
                  v_tap + diff, v_tap, v_top_tap, float(diff)]
        out += [" " + " ".join(f"{n:<15}" for n in names), _line(values)]
    return out


def write(path: Path, diffs, **kw) -> Path:
    Path(path).write_text("\n".join(lines(diffs, **kw)) + "\n")
    return Path(path)


def smooth(worst_v: float = 3e-7) -> list[float]:
    """A leakage curve like the schematic's at ss/125 C: largest at code 0, falling to 80 % of it at full scale."""
    return [worst_v * (1.0 - 0.2 * k / (CODES - 1)) for k in range(CODES)]


DAMAGES = ("short", "doubled", "garbled", "cut", "nan", "column", "asked", "circuit")


def _put(path: Path, text: list[str]) -> Path:
    Path(path).write_text("\n".join(text) + "\n")
    return Path(path)


def damaged(path: Path, kind: str) -> Path:
    diffs = smooth()
    if kind == "short":               # the bench stopped after code 30
        return write(path, diffs[:-1])
    if kind == "doubled":             # code 7 written twice (a rerun appended to an old file)
        text = lines(diffs)
        return _put(path, text[:16] + text[14:16] + text[16:])
    if kind == "garbled":             # a number of code 5 that is not one
        text = lines(diffs)
        text[11] = text[11].replace("e-07", "e-0?", 1)
        return _put(path, text)
    if kind == "cut":                 # the line of code 5 cut short (a write interrupted)
        text = lines(diffs)
        text[11] = text[11][:-32]
        return _put(path, text)
    if kind == "nan":
        return write(path, diffs[:12] + [float("nan")] + diffs[13:])
    if kind == "column":              # a header that is not the bench's (another deck's file)
        return write(path, diffs, names=NAMES[:-1] + ("vin_minus_tap",))
    if kind == "asked":               # a file of 27 C
        return write(path, diffs, temp=27.0)
    if kind == "circuit":             # asked 125 C, ran at 27 C (a redraw put the temperature back)
        return write(path, diffs, temp_circuit=27.0)
    raise ValueError(kind)


def figure(diffs_lsb) -> dict:
    """A point's figure as the bench keeps it, from its per-code differences in LSB."""
    worst = max(range(len(diffs_lsb)), key=lambda k: abs(diffs_lsb[k])) if diffs_lsb else -1
    return {"temp_c": 125.0, "lsb_v": LSB_V, "diff_v": [d * LSB_V for d in diffs_lsb], "diff_lsb": list(diffs_lsb),
            "worst_abs_v": abs(diffs_lsb[worst]) * LSB_V if diffs_lsb else None,
            "worst_abs_lsb": abs(diffs_lsb[worst]) if diffs_lsb else None, "worst_code": worst, "budget_lsb": 0.1,
            "hand_lsb": 2.65e-4}


def result(points, figures: dict, bits: int = BITS) -> dict:
    """A sign-off result: its planned points and {(corner, view, temp): figure} of the bench under its name."""
    out = {"block": "string", "bits": bits, "points": list(points), "figures": {}}
    for (corner, view, temp), fig in figures.items():
        out["figures"].setdefault(corner, {}).setdefault(view, {}).setdefault(temp, {})["tree_leakage"] = fig
    return out
