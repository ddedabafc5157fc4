"""Scratch: reads the one-leg Monte Carlo (leg_currents.txt of each corner's run folder): sigma of R, of R+R and of
one 2R unit, over all N dies and over the first 40, against patap's hand value (patap.sizing.resistor.sigma_rel:
the worst PVT point of patap.characterise)."""
import re, sys, json
import numpy as np
from patap.sizing import resistor

LENGTHS = (33.61, 25.0, 20.0)
root = sys.argv[1]
out = {}
for corner in ("tt", "ss", "ff"):
    vals = {}
    for line in open(f"{root}/{corner}/leg_currents.txt"):
        m = re.match(r"i\(v([usl])(\d)_(\d+)\) = (\S+)", line)
        if m:
            vals.setdefault((m.group(1), int(m.group(2))), {})[int(m.group(3))] = 1.0 / -float(m.group(4))
    for j, l in enumerate(LENGTHS):
        for kind in "usl":
            r = np.array([vals[(kind, j)][k] for k in sorted(vals[(kind, j)])])
            out[f"{corner} L{l:g} {kind}"] = {"mean_ohm": r.mean(), "sigma_rel_all": r.std(ddof=1) / r.mean(),
                                              "n": len(r), "sigma_rel_40": r[:40].std(ddof=1) / r[:40].mean()}
l2 = lambda l: round((2 * (963 + 995 * l) - 963) / 995, 2)


def sigma_long(l):
    """Beyond patap's measured 40 um: the two-term law sigma_R^2 = beta^2 + alpha^2 L through its 20 and 40 um
    points (worst PVT), in ohm, relative to R(L)."""
    s20, s40 = (resistor.sigma_rel(x) * resistor.r_ohm(x) for x in (20.0, 40.0))
    a2 = (s40 ** 2 - s20 ** 2) / 20.0
    b2 = s20 ** 2 - a2 * 20.0
    return (b2 + a2 * l) ** 0.5 / resistor.r_ohm(l)
print(f"{'point':18} {'mean kohm':>9} {'sigma N':>8} {'sigma 40':>8} {'hand':>7}")
for k, v in out.items():
    corner, lt, kind = k.split()
    l = float(lt[1:])
    hand = {"u": resistor.sigma_rel(l), "s": resistor.sigma_rel(l) / np.sqrt(2), "l": sigma_long(l2(l))}[kind]
    v["hand"] = hand
    print(f"{k:18} {v['mean_ohm'] / 1e3:9.2f} {v['sigma_rel_all']:8.4%} {v['sigma_rel_40']:8.4%} {hand:7.4%}")
json.dump(out, open(f"{root}/leg_summary.json", "w"), indent=1)
