"""Scratch: hand major-carry DNL sigma of the ladder from resistor mismatch alone (patap's numpy ladder model,
20000 numpy samples): 2R as two units (each sigma_unit) or one unit of 2L + 0.97 um (sigma from the two-term law),
series and termination units as drawn; sigma_unit from patap.sizing.resistor.sigma_rel (worst PVT point)."""
import numpy as np
from patap.blocks.r2r import model
from patap.sizing import resistor
rng = np.random.default_rng(1)
s20, s40 = (resistor.sigma_rel(x) * resistor.r_ohm(x) for x in (20.0, 40.0))
A2 = (s40 ** 2 - s20 ** 2) / 20.0; B2 = s20 ** 2 - A2 * 20.0
sig = lambda l: resistor.sigma_rel(l) if l <= 40 else (B2 + A2 * l) ** 0.5 / resistor.r_ohm(l)
N = 20000
for l in (33.61, 29.85, 25.0, 20.0):
    for legs in ("2u", "1u"):
        r, su = resistor.r_ohm(l), sig(l)
        l2 = round((2 * r - resistor.HEAD_OHM) / resistor.OHM_PER_UM, 2)
        d = []
        for _ in range(N // 1000):
            pass
        out = []
        for k in range(2000):
            if legs == "2u":
                leg = r * (1 + su * rng.standard_normal((5, 2)))
                term = r * (1 + su * rng.standard_normal(2))
            else:
                leg = np.stack([2 * r * (1 + sig(l2) * rng.standard_normal(5)), np.zeros(5)], axis=1)
                term = np.array([2 * r * (1 + sig(l2) * rng.standard_normal()), 0.0])
            p = {"r_leg": leg, "r_series": r * (1 + su * rng.standard_normal(4)), "r_term": term, "ron_ref": 0.0,
                 "ron_gnd": 0.0, "ron_term": 0.0, "v_ref": 0.4129, "r_rail": 0.0}
            v = model.ladder_voltages(p)
            lsb = (v[-1] - v[0]) / 31
            out.append((v[16] - v[15]) / lsb - 1)
        print(f"L {l:6.2f} {legs}: sigma_unit {su:.4%}  DNL15 sigma {np.std(out):.4f} LSB")
