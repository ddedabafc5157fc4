"""Scratch: reads cm.txt of each corner's run of current_mode_<corner>.cir: the reference node's spread over the
codes, full-scale sum current, DNL at the major carry and the worst |DNL|, |INL| (end-point LSB), per offset DV."""
import sys
import numpy as np
root = sys.argv[1]
print(f"{'point':10} {'DV mV':>5} | {'ideal src: v(r) spread mV':>24} {'I_fs uA':>7} {'DNL15':>7} {'|DNL|':>6} {'|INL|':>6}"
      f" | {'pfet copy: v(r) mV':>18} {'I_fs uA':>7} {'DNL15':>7} {'|INL|':>6}")
for corner in ("tt", "ss", "ff"):
    rows = np.array([[float(x) for x in l.split()[1:]] for l in open(f"{root}/{corner}/cm.txt") if l.startswith("row")])
    for t in (-40, 27, 125):
        for dv in (0.0, 0.001, 0.005):
            r = rows[(rows[:, 0] == t) & (np.abs(rows[:, 1] - dv) < 1e-9)]
            r = r[np.argsort(r[:, 2])]
            res = []
            for vcol, icol in ((3, 4), (5, 6)):
                i = -r[:, icol]           # current into vsum flows out of the + terminal: i(vsum) < 0 ... sign
                i = np.abs(i)
                lsb = (i[-1] - i[0]) / 31
                dnl = np.diff(i) / lsb - 1
                inl = (i - i[0]) / lsb - np.arange(32)
                res.append((1e3 * (r[:, vcol].max() - r[:, vcol].min()), 1e6 * i[-1], dnl[15], np.abs(dnl).max(),
                            np.abs(inl).max(), 1e3 * r[:, vcol].mean()))
            a, b = res
            print(f"{corner}/{t:<6} {dv * 1e3:5.0f} | {a[0]:24.3f} {a[1]:7.3f} {a[2]:7.3f} {a[3]:6.3f} {a[4]:6.3f}"
                  f" | {b[5]:9.1f} +-{b[0]:5.2f} {b[1]:7.3f} {b[2]:7.3f} {b[4]:6.3f}")
