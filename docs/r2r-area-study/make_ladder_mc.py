"""Scratch: Monte Carlo of the 5-bit voltage-mode ladder alone (units of res_high_po_0p35, nfet_01v8 switches at
L 0.15 with gates at the corner's vdd), an ideal rail at v_ref, the output node open (the V-to-I's input is a
gate). N independent ladders in one netlist (each instance draws its own mismatch), every code by `alter`; the
major-carry DNL of each ladder read from its output voltage. Configurations: unit length L, 2R as two units (2u)
or as one unit of 2L + 0.97 um (1u), switch widths. Writes ladder_mc_<config>_<corner>.cir beside this file."""
import os, sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
LIB = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice")
RES = "sky130_fd_pr__res_high_po_0p35"
NFET = "sky130_fd_pr__nfet_01v8"
V_REF = 0.4129
CORNERS = {"tt": ("tt_mm", 1.8, 27), "ss": ("ss_mm", 1.62, 125), "ff": ("ff_mm", 1.98, -40)}


def l2(l):
    return round((2 * (963 + 995 * l) - 963) / 995, 2)


def ladder(l, legs, w_ref, w_gnd):
    s = [f".subckt lad rail out " + " ".join(f"d{i}" for i in range(5)) + " " + " ".join(f"db{i}" for i in range(5))]
    node = ["n0", "n1", "n2", "n3", "out"]
    for i in range(5):
        if legs == "2u":
            s += [f"Xa{i} {node[i]} m{i} 0 {RES} l={l}", f"Xb{i} m{i} s{i} 0 {RES} l={l}"]
        else:
            s += [f"Xa{i} {node[i]} s{i} 0 {RES} l={l2(l)}"]
        s += [f"Xr{i} s{i} d{i} rail 0 {NFET} w={w_ref} l=0.15", f"Xg{i} s{i} db{i} 0 0 {NFET} w={w_gnd} l=0.15"]
    for i in range(4):
        s.append(f"Xs{i} {node[i]} {node[i + 1]} 0 {RES} l={l}")
    s += ([f"Xta n0 t0 0 {RES} l={l}", f"Xtb t0 0 0 {RES} l={l}"] if legs == "2u" else [f"Xta n0 0 0 {RES} l={l2(l)}"])
    s.append(".ends lad")
    return s


def deck(config, corner, n):
    l, legs, w_ref, w_gnd = config
    section, vdd, temp = CORNERS[corner]
    name = f"L{l:g}_{legs}_w{w_ref:g}"
    out = [f"* ladder Monte Carlo {name}, {section} {vdd} V {temp} C, {n} ladders", f".lib {LIB} {section}",
           ".option seed=11"] + ladder(l, legs, w_ref, w_gnd)
    out += [f"Vrail rail 0 {V_REF}"] + [f"Vd{i} d{i} 0 0\nVdb{i} db{i} 0 {vdd}" for i in range(5)]
    pins = " ".join(f"d{i}" for i in range(5)) + " " + " ".join(f"db{i}" for i in range(5))
    out += [f"X{k} rail o{k} {pins} lad" for k in range(n)]
    out += [".control", f"set temp = {temp}", "set width=400", "set wr_singlescale"]
    for code in range(32):
        for i in range(5):
            b = (code >> i) & 1
            out.append(f"alter vd{i} dc = {vdd if b else 0}")
            out.append(f"alter vdb{i} dc = {0 if b else vdd}")
        out.append("op")
        out.append(f"echo code {code} >> out.txt")
        vs = [f"v(o{k})" for k in range(n)]
        for a in range(0, n, 50):
            out.append("print " + " ".join(vs[a:a + 50]) + " >> out.txt")
    out += [".endc", ".end"]
    path = HERE / f"ladder_mc_{name}_{corner}.cir"
    path.write_text("\n".join(out) + "\n")
    return path


if __name__ == "__main__":
    n = int(sys.argv[1])
    configs = [(33.61, "2u", 10.12, 5.66), (25.0, "2u", 10.12, 5.66), (20.0, "2u", 10.12, 5.66),
               (25.0, "1u", 10.12, 5.66), (20.0, "1u", 10.12, 5.66), (33.61, "2u", 5.06, 2.83)]
    for c in configs:
        for corner in CORNERS:
            print(deck(c, corner, n))
