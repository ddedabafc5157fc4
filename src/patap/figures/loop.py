"""A feedback loop's figures as every loop bench reads them (the V-to-I's own, patap.blocks.vtoi.bench, and the
loops inside a DAC, patap.simulate.dac_loops): the loop gain's range and what counts as negative feedback, and the
second reading of a phase margin, the step response's overshoot through a two-pole loop's equations (Ogata,
Modern Control Engineering, the second-order step response and its maximum overshoot)."""
from __future__ import annotations

import math

# The AC loop-gain sweep: 20 points a decade from 1 Hz to 1 GHz.
LOOP_POINTS_PER_DECADE = 20
LOOP_F_HZ = (1.0, 1e9)
# A negative-feedback loop starts at 0 degrees at the lowest frequency; a sign error starts near 180.
LOOP_DC_PHASE_MAX_DEG = 10.0
# The cross-check of a step against the loop gain: a loop whose phase margin is at least PM_NO_OVERSHOOT_DEG has
# no overshoot to speak of in its second-order equivalent (zeta >= 1); below it, the margin read from the
# overshoot must agree with the AC bench's within PM_AGREEMENT_DEG.
PM_AGREEMENT_DEG = 10.0


def damping_from_overshoot(overshoot: float) -> float:
    """Damping ratio of a second-order system whose step overshoots by `overshoot` (a fraction); no overshoot is
    zeta = 1 (critically damped: a larger zeta overshoots no more)."""
    if overshoot <= 0.0:
        return 1.0
    if overshoot >= 1.0:
        return 0.0
    ln = math.log(overshoot)
    return -ln / math.sqrt(math.pi ** 2 + ln ** 2)


def phase_margin_from_damping_deg(zeta: float) -> float:
    """Phase margin of the two-pole loop whose closed loop has damping zeta (unity feedback)."""
    return math.degrees(math.atan(2.0 * zeta / math.sqrt(math.sqrt(1.0 + 4.0 * zeta ** 4) - 2.0 * zeta ** 2)))


def phase_margin_from_overshoot_deg(overshoot: float) -> float:
    """The phase margin a step's overshoot implies in a two-pole loop: 0 % overshoot gives 76.3 degrees (zeta 1),
    a lower bound; 4.3 % gives 65 degrees, 9.5 % gives 59 degrees."""
    return phase_margin_from_damping_deg(damping_from_overshoot(overshoot))


PM_NO_OVERSHOOT_DEG = phase_margin_from_damping_deg(1.0)      # 76.3 degrees


def step_figures(row: dict) -> dict:
    """Overshoot and settling of one step (row: i_initial, i_final, i_peak, i_trough, t_settle); the phase
    margin its overshoot implies in a second-order loop."""
    rise = row["i_final"] - row["i_initial"]
    overshoot = max((row["i_peak"] - row["i_final"]) / rise, 0.0) if rise != 0 else float("nan")
    return {"i_initial": row["i_initial"], "i_final": row["i_final"], "overshoot": overshoot,
            "undershoot": max((row["i_initial"] - row["i_trough"]) / rise, 0.0) if rise != 0 else float("nan"),
            "t_settle_s": row["t_settle"],
            "pm_from_overshoot_deg": phase_margin_from_overshoot_deg(overshoot)}


def step_agrees(pm_ac: float, step: dict) -> bool:
    """The step response tells the same margin as the loop gain: no overshoot to speak of where the loop's margin
    is above a second-order loop's zeta = 1 point, else the overshoot's margin within PM_AGREEMENT_DEG."""
    if pm_ac >= PM_NO_OVERSHOOT_DEG:
        return step["pm_from_overshoot_deg"] >= PM_NO_OVERSHOOT_DEG - PM_AGREEMENT_DEG
    return abs(step["pm_from_overshoot_deg"] - pm_ac) <= PM_AGREEMENT_DEG
