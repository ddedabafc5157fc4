"""Scratch: Monte Carlo of ONE 2R leg of res_high_po_0p35, three ways, N independent dies each (each instance draws
its own mismatch): a single unit R (length L), two units in series (2R as drawn today), and one unit of length
2L + 0.97 um (2R with one pair of heads). Writes leg_mc_<corner>.cir beside this file; run each in a folder whose
.spiceinit sets ngbehavior=hsa and num_threads=1."""
import os
from pathlib import Path

HERE = Path(__file__).resolve().parent
LIB = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice".replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/pdk"))
RES = "sky130_fd_pr__res_high_po_0p35"
N = int(os.environ.get("N_LEG", "400"))
LENGTHS = (33.61, 25.0, 20.0)


def l2(l):                       # 2R in one unit: 2 R(L) = 963 + 995 L2
    return round((2 * (963 + 995 * l) - 963) / 995, 2)


for corner, section, temp in (("tt", "tt_mm", 27), ("ss", "ss_mm", 125), ("ff", "ff_mm", -40)):
    lines = [f"* one-leg Monte Carlo, {section} at {temp} C: {N} dies of R, R+R and one 2R unit at L = {LENGTHS}",
             f".lib {LIB} {section}", ".option seed=11", "Vt t 0 1"]
    saves = []
    for j, l in enumerate(LENGTHS):
        for k in range(N):
            lines.append(f"Vu{j}_{k} u{j}_{k} 0 1\nXu{j}_{k} u{j}_{k} 0 0 {RES} l={l}")
            lines.append(f"Vs{j}_{k} s{j}_{k} 0 1\nXsa{j}_{k} s{j}_{k} m{j}_{k} 0 {RES} l={l}\n"
                         f"Xsb{j}_{k} m{j}_{k} 0 0 {RES} l={l}")
            lines.append(f"Vl{j}_{k} l{j}_{k} 0 1\nXl{j}_{k} l{j}_{k} 0 0 {RES} l={l2(l)}")
    lines += [".control", f"set temp = {temp}", "op", "set width=200"]
    cur = []
    for j in range(len(LENGTHS)):
        for k in range(N):
            cur += [f"i(vu{j}_{k})", f"i(vs{j}_{k})", f"i(vl{j}_{k})"]
    for a in range(0, len(cur), 60):
        lines.append(f"print {' '.join(cur[a:a + 60])} >> leg_currents.txt")
    lines += [".endc", ".end"]
    (HERE / f"leg_mc_{corner}.cir").write_text("\n".join(lines) + "\n")
print("written", [f"leg_mc_{c}.cir" for c in ("tt", "ss", "ff")])
