"""Synthetic results of the string's settling bench (patap.blocks.string.settling), no tool run: the rows its deck
writes (settling.txt, as ngspice's wrdata appends them: a header over each line, the scale column temp_c twice) and
the sign-off result they ride in. Every transition settles with room to spare by default; each row holds its own
values so that a reading can be traced back to where it came from.

The values are hand-made, not computed by patap: the bench's timing (the edge at 20 ns, the run 2.2 us after it) is
written here as the deck's plan states it, and a test holds the module to it.

    rows(temps, overrides)          {(temp, "a->b"): row} at the given temperatures, one transition's columns
                                    overridden by overrides[(temp, "a->b")]
    text(rows, order=None)          the file ngspice writes, rows in `order` (default: temperature, then transition)
    result(figures, points)         a sign-off result holding settling figures {corner: {view: {temp: figure}}}
"""
from __future__ import annotations

T_EDGE_S = 20e-9
T_STOP_S = 20e-9 + 2.2e-6
TRANSITIONS = ("0->31", "31->0", "15->16", "16->15")
LSB_A = 40e-6 / 31
LSB_V = 0.4 / 31
COLUMNS = ("temp_c", "temp_circuit", "code_from", "code_to", "lsb_i", "lsb_v", "i_final", "v_final", "err_i_start",
           "err_v_start", "t_i", "t_v", "t_half_v", "err_i_end", "err_v_end", "t_stop")
# seconds from the edge to inside half an LSB (iout, vin), and until vin first comes half its step, as the schematic
# measured them at tt/27 C, rounded
SETTLE_S = {"0->31": (437e-9, 383e-9, 33e-9), "31->0": (434e-9, 16e-9, 5e-9), "15->16": (67e-9, 16e-9, 1e-9),
            "16->15": (64e-9, 16e-9, 1e-9)}


def _row(temp: float, name: str) -> dict:
    a, b = (int(x) for x in name.split("->"))
    t_i, t_v, t_half = SETTLE_S[name]
    step = float(abs(b - a))
    return {"temp_c": temp, "temp_circuit": temp, "code_from": float(a), "code_to": float(b), "lsb_i": LSB_A,
            "lsb_v": LSB_V, "i_final": b * LSB_A, "v_final": b * LSB_V, "err_i_start": step, "err_v_start": step,
            "t_i": T_EDGE_S + t_i, "t_v": T_EDGE_S + t_v, "t_half_v": T_EDGE_S + t_half, "err_i_end": 1e-3, "err_v_end": 2e-4, "t_stop": T_STOP_S}


def rows(temps=(27.0,), overrides: dict | None = None) -> dict:
    out = {(float(t), name): _row(float(t), name) for t in temps for name in TRANSITIONS}
    for key, values in (overrides or {}).items():
        out[(float(key[0]), key[1])].update(values)
    return out


def text(rows_: dict, order=None) -> str:
    lines = []
    for key in (order or list(rows_)):
        r = rows_[key]
        lines.append(" " + " ".join(f"{c:<15}" for c in ("temp_c",) + COLUMNS))
        lines.append(" " + " ".join(f"{v: .8e}" for v in [r["temp_c"]] + [r[c] for c in COLUMNS]))
    return "\n".join(lines) + "\n"


def result(figures: dict, points: list[str], full_scale: float = 40e-6) -> dict:
    """A sign-off result with settling figures only: {corner: {view: {temp: figure}}} under each point's figures."""
    out = {"block": "string", "points": list(points), "predicted": {"full_scale": {"nominal": full_scale}},
           "figures": {}}
    for corner, views in figures.items():
        for view, temps in views.items():
            for temp, fig in temps.items():
                out["figures"].setdefault(corner, {}).setdefault(view, {})[temp] = {"settling": fig}
    return out
