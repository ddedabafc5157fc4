"""Scratch: writes current_mode_<corner>.cir from current_mode.cir (the circuit) with an unrolled control block:
every code at each temperature and each sum-to-dump offset DV. Output rows: temp dv code v(r1) i(vsum1) v(r2)
i(vsum2) i(vdump2)."""
from pathlib import Path
HERE = Path(__file__).resolve().parent
CORNERS = {"tt": ("tt", 1.8), "ss": ("ss", 1.62), "ff": ("ff", 1.98)}
TEMPS = (-40, 27, 125)
DVS = (0.0, 0.001, 0.005)
base = (HERE / "current_mode.cir").read_text()
base = base[:base.rindex(".end")]
for name, (section, vdd) in CORNERS.items():
    out = [base.replace("CORNER", section).replace("VDD", str(vdd)), ".control", "set width=300"]
    for t in TEMPS:
        out.append(f"set temp = {t}")
        for dv in DVS:
            out += [f"alter vdump1 dc = {0.3 + dv}", f"alter vdump2 dc = {0.3 + dv}"]
            for c in range(32):
                for i in range(5):
                    b = (c >> i) & 1
                    out += [f"alter vd{i} dc = {vdd if b else 0}", f"alter vdb{i} dc = {0 if b else vdd}"]
                out += ["op", f"echo row {t} {dv} {c} $&v(r1) $&i(vsum1) $&v(r2) $&i(vsum2) $&i(vdump2) >> cm.txt",
                        "destroy all"]
    out += [".endc", ".end"]
    (HERE / f"current_mode_{name}.cir").write_text("\n".join(out) + "\n")
