"""The V-to-I's ngspice benches (templates in netlist/templates/vtoi/) and the figures read from them, on the
schematic and on an extracted R-C netlist alike (the cell is connected by pin name).

    corner deck  one process per corner, its three temperatures in turn: every code's transfer (one DC sweep of
                 v(vin)), the operating point's internals (schematic), the full-scale output compliance (the
                 spec's window definition, the DAC benches' text) and a small step of v(vin) at code 1 and at full
                 scale
    loop deck    beside it, the cell's loop copy alone: the loop gain (Middlebrook's method) at code 1 and at full
                 scale, at each temperature
    mc deck      mismatch samples of one corner (its *_mm section), each at every temperature: v(x) and iout at
                 two input voltages, whose line gives the input-referred offset and the gain of the sample

The loop copy is the cell with the OTA's output split from the net it drives (two more pins: the OTA's side and
the gate net with the output nfet's gates and the MOS capacitor): the schematic's comes from the template
(vtoi.schematic(loop_break=True)); an extracted netlist's is made here by moving the OTA's output drains onto a
new pin (split_drive_copy), so that the gate net's whole extracted interconnect stays inside the loop. Both are
bench copies; the signed-off cell itself has no ideal element.

Python only parses what the decks write (wrdata); the figures are computed from those numbers here.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np

from patap import io, kit, spec, spice
from patap.errors import CannotRun, PatapError
from patap.figures import linearity
# the loop gain's range, negative feedback, and the step's reading of the margin (every loop bench's)
from patap.figures.loop import (LOOP_DC_PHASE_MAX_DEG, LOOP_F_HZ, LOOP_POINTS_PER_DECADE, PM_AGREEMENT_DEG,  # noqa: F401
                                PM_NO_OVERSHOOT_DEG, step_agrees, step_figures)
from patap.netlist.render import SUBSTRATE_ALIASES, render, subckt_pins
from patap.simulate import ngspice
from patap.simulate.dac import (check_log_temperatures, compliance_settings, rows_by_temp, section, solver,
                                temp_key)
from patap.simulate.plan import mc_parts
from patap.sizing import resistor

from . import PINS, schematic
from . import sizing as _sizing

FILES = {"transfer": "transfer.txt", "internal": "internal.txt", "compliance": "compliance.txt",
         "loop": "loop.txt", "bode": "bode.txt", "step": "step.txt", "mc": "mc.txt"}
# The loop gain's Bode curve the sign-off keeps (the datasheet plots it): |T| and its phase at 5 frequencies a decade
# over the AC sweep's range, every 4th point of its 20 a decade, so each is a point the sweep computed. Kept as
# |T|, not in dB: a figure of an R-C netlist is held to its next extraction's within a relative 1e-4
# (report.signoff_summary), and a dB value near 0 dB (the crossover) would move more than that relative to itself.
BODE_POINTS_PER_DECADE = 5


def bode_points() -> list[int]:
    """The indices of the AC sweep's points (LOOP_POINTS_PER_DECADE a decade over LOOP_F_HZ) that the Bode curve
    keeps: every LOOP_POINTS_PER_DECADE / BODE_POINTS_PER_DECADE-th, from the first to the last."""
    stride, rest = divmod(LOOP_POINTS_PER_DECADE, BODE_POINTS_PER_DECADE)
    if rest:
        raise ValueError(f"{BODE_POINTS_PER_DECADE} Bode points a decade do not fall on the sweep's "
                         f"{LOOP_POINTS_PER_DECADE}")
    last = int(round(np.log10(LOOP_F_HZ[1] / LOOP_F_HZ[0]) * LOOP_POINTS_PER_DECADE))
    return list(range(0, last + 1, stride))


def bode_frequencies() -> list[float]:
    """The Bode curve's frequencies (Hz): those of bode_points()."""
    return [float(LOOP_F_HZ[0] * 10 ** (i / LOOP_POINTS_PER_DECADE)) for i in bode_points()]
# Devices whose gm and gate capacitance the schematic's corner deck reads at full scale: (name, path, model)
PROBED = (("in", "xota.xinn", "pfet"), ("load", "xota.xlo", "nfet"), ("out", "xout", "nfet"), ("cc", "xcc", "nfet"))
# Internal nets the benches read, by view: the schematic's hierarchy, and the labels the layout puts on them
NODES = {"schematic": {"x": "xvi.x", "gate": "xvi.gate", "tail": "xvi.xota.tail"},
         "extracted": {"x": "xvi.x", "gate": "xvi.gate"}}
MC_CODES = (4, 28)              # two inputs well inside the range: the line through them gives offset and gain
# The step: small (a tenth of the 5-bit LSB), so that the loop answers as the small-signal loop that the AC bench
# measures; a 1 ns edge, fast against the loop's 1-5 MHz crossover; 5 ns steps (40 a period at 5 MHz); 2.3 us
# after the edge, three times the slowest 1 % settling measured (0.78 us, code 1 at 125 C).
STEP = {"dv": 1e-3, "t0": 0.2e-6, "t1": 0.201e-6, "tstep": 5e-9, "tstop": 2.5e-6, "band": 0.01}
# The V-to-I must deliver 1/R_vi: full scale against v_fs / R_vi(PVT) (the sizing's resistor at that point, by the
# kit's resistor equations) within this much. The loop's own error is under 1 % (gain_error_budget); 3 % leaves
# room for the hand resistor model against the kit's and for wiring, and a resistor drawn at half or double its
# length (100 % off) misses by far.
GAIN_TOLERANCE = 0.03
# The other second readings a sign-off holds: the compliance sweep's own full scale at the bench voltage against
# the transfer's (two analyses of one operating point), R_vi as the bench sees it (v(x) / iout at full scale)
# against the kit's resistor equations at the length drawn or extracted (wiring adds 0.1-0.6 %), and the loop's
# phase at its lowest frequency (a negative-feedback loop starts at 0 degrees; a sign error starts near 180).
COMPLIANCE_SWEEP_AGREEMENT = 0.005
R_VI_AGREEMENT = 0.02


def view_kind(view: str) -> str:
    return "schematic" if view == "schematic" else "extracted"


# ---- netlists ---------------------------------------------------------------------------------------------------
def _params(words: list[str]) -> dict[str, str]:
    return {k.lower(): v for k, v in (w.split("=", 1) for w in words if "=" in w)}


def split_drive_copy(netlist_text: str, cell: str, expected: int, net: str = "gate",
                     copy_name: str | None = None) -> str:
    """The loop copy of an extracted cell, broken where the OTA drives its output net: `.subckt <cell>_loop <pins>
    <net>_split <load>`, the same body, with every MOS drain or source terminal on `net` (a node `net` or
    `net.<suffix>`: the OTA's output devices' drains, exactly `expected` of them) moved onto the new pin
    `<net>_split` (the driver's side), and the net's labelled node `net` (else its first remaining node) made a pin
    as well: the load's side, which keeps the net's whole interconnect, the output nfet's gates and the MOS
    capacitor. loop_copy maps the two onto the bench's gate_drive and gate, which the probe joins. The schematic's
    copy breaks the loop at the same place (vtoi.schematic(loop_break=True)). copy_name: the copy's subcircuit
    (<cell>_loop unless given; a host DAC breaks two loops of one netlist, vtoi.in_host)."""
    found = spice.subckts(netlist_text)
    sub = found.get(cell)
    if sub is None:
        raise PatapError(f"no `.subckt {cell}` in the extracted netlist: cannot make its loop copy")
    split = f"{net}_split"
    on_net = lambda node: node.split(".")[0] == net                      # noqa: E731
    nodes = {w for line in sub.body for w in line.split()[1:5]}
    if split in nodes:
        raise PatapError(f"the extracted {cell} already has a node {split}")
    moved, body = 0, []
    for line in sub.body:
        words = line.split()
        is_mos = words[0][0].upper() == "X" and len(words) > 5 and words[5].lower().endswith("fet_01v8")
        if is_mos:
            for k in (1, 3):                                              # drain and source
                if on_net(words[k]):
                    words[k] = split
                    moved += 1
        body.append(" ".join(words))
    if moved != expected:
        raise PatapError(f"the extracted {cell} has {moved} MOS drain/source terminals on {net}, {expected} expected "
                         f"(the OTA's output devices): cannot break its loop there")
    remaining = sorted(n for n in {w for line in body for w in line.split()[1:]} if on_net(n))
    if not remaining:
        raise PatapError(f"the extracted {cell} keeps no node of {net} beside its drivers: nothing to load the loop")
    load = net if net in remaining else remaining[0]
    pins = sub.pins + [split, load]
    name = copy_name or f"{cell}_loop"
    text = [f"* loop copy of {cell}: the OTA's output terminals ({moved}) on pin {split}, the rest of {net} on pin "
            f"{load}", f".subckt {name} {' '.join(pins)}"] + body + [f".ends {name}"]
    return "\n".join(text) + "\n"


def drive_terminals(sizing: dict) -> int:
    """How many MOS drain terminals drive the OTA's output in an extracted netlist: every finger of its output
    pfet (inn) and its mirror's output nfet (lo), one line a finger."""
    d = sizing["devices"]
    return d["ota_in"]["m"] + d["ota_load"]["m"]


def loop_copy(sizing: dict, view: str, netlist_path: Path) -> tuple[str, dict]:
    """(loop copy text, {its extra pin: bench node}) for the view's netlist."""
    if view_kind(view) == "schematic":
        return schematic(sizing, loop_break=True), {"gate_drive": "gate_drive", "gate": "gate"}
    text = Path(netlist_path).read_text(errors="replace")
    copy = split_drive_copy(text, sizing["cell"], drive_terminals(sizing))
    pins = spice.subckts(copy)[sizing["cell"] + "_loop"].pins
    return copy, {pins[-2]: "gate_drive", pins[-1]: "gate"}


def bench_nodes(pins: list[str], suffix: str, extra: dict | None = None) -> list[str]:
    """The bench node of each of the cell's pins, by name: a pin the bench does not know is an error (it would
    float or be connected by guess); an extractor's substrate pin is vss (the p+ guard ring)."""
    base = {"vdd": f"vdd_cell{suffix}", "vss": "vss", "iref": f"iref{suffix}", "vin": "vin",
            "iout": f"iout{suffix}", "vbp": f"vbp{suffix}"}
    base.update(extra or {})
    out = []
    for p in pins:
        key = p.lower()
        if key in base:
            out.append(base[key])
        elif key in SUBSTRATE_ALIASES:
            out.append("vss")
        else:
            raise PatapError(f"the V-to-I netlist has a pin {p!r} the bench does not know (known: {', '.join(base)})")
    missing = [p for p in PINS if p not in [q.lower() for q in pins]]
    if missing:
        raise PatapError(f"the V-to-I netlist lacks the pins {missing}")
    return out


def internal_nodes(view: str, netlist_path: Path, cell: str) -> dict:
    """The internal nets the benches read; an extracted netlist must carry the layout's labels x and gate."""
    nodes = NODES[view_kind(view)]
    if view_kind(view) == "extracted":
        sub = spice.subckts(Path(netlist_path).read_text(errors="replace")).get(cell)
        names = {w for line in (sub.body if sub else []) for w in line.split()[1:]}
        for net in ("x", "gate"):
            if net not in names:
                raise CannotRun(f"net {net} is missing from the layout ({netlist_path} has no node {net!r} in "
                                f"`.subckt {cell}`): the layout must label the net {net} (text on met1) for the "
                                f"benches to read it")
    return dict(nodes)


# ---- decks ------------------------------------------------------------------------------------------------------
def context(sizing: dict, corner: str, view: str, netlist_path: Path, section_name: str | None = None,
            loop: bool = True, temps=None) -> dict:
    """What every V-to-I bench template needs for one corner and view, at `temps` (the table's when None)."""
    c = spec.corner(corner)
    bits, v_fs = sizing["bits"], sizing["v_fs"]
    lsb = v_fs / (2 ** bits - 1)
    netlist_path = Path(netlist_path).resolve()
    pins = subckt_pins(netlist_path, sizing["cell"])
    b = {
        "cell": sizing["cell"], "view": view, "corner": c.name, "netlist_path": str(netlist_path),
        "section": section_name or section(c.process), "vdd": c.vdd, "temps": [f"{t:g}" for t in (temps or spec.temperatures())],
        "model_lib": str(kit.model_lib()), "solver": solver(view_kind(view)),
        "iref": f"{sizing['reference_current']:.9e}",
        "vout": round(c.vdd * float(spec.bench()["output_voltage_fraction_of_vdd"]), 6),
        "v_fs": f"{v_fs:.9g}", "lsb": f"{lsb:.9g}", "sweep_stop": f"{v_fs + lsb / 2:.9g}",
        "loop_codes": [(1, f"{lsb:.9g}"), (2 ** bits - 1, f"{v_fs:.9g}")],
        "nodes": bench_nodes(pins, ""), "node": internal_nodes(view, netlist_path, sizing["cell"]),
        "internal": view_kind(view) == "schematic", "pfet": _sizing.PFET,
        "devices": [(n, path, {"pfet": _sizing.PFET, "nfet": _sizing.NFET}[kind]) for n, path, kind in PROBED],
        "compliance": compliance_settings(),
        "points_per_decade": LOOP_POINTS_PER_DECADE, "f_start": LOOP_F_HZ[0], "f_stop": LOOP_F_HZ[1],
        "bode_points": bode_points(),
        "step": {k: f"{v:.9g}" for k, v in STEP.items()}, "files": FILES,
        "mc_inputs": [f"{k * lsb:.9g}" for k in MC_CODES], "count": 0, "loop_netlist": "",
        "loop_cell": sizing["cell"] + "_loop", "loop_nodes": [],
    }
    if loop:
        text, extra = loop_copy(sizing, view, netlist_path)
        b["loop_netlist"] = text.rstrip()
        b["loop_nodes"] = bench_nodes(spice.subckts(text)[b["loop_cell"]].pins, "_l", extra)
    return b


def corner_runs(sizing: dict, netlist_path: Path, corner: str, out_dir: Path, view: str = "schematic",
                temps=None) -> list:
    """The two processes of one corner at `temps` (the table's when None): the cell alone (transfer, compliance,
    step; internals on the schematic) and its loop copy alone (loop gain)."""
    b = context(sizing, corner, view, netlist_path, loop=False, temps=temps)
    files = [FILES[k] for k in ("transfer", "compliance", "step")] + ([FILES["internal"]] if b["internal"] else [])
    name = f"vtoi_{view}_{corner}"
    loop = context(sizing, corner, view, netlist_path, temps=temps)
    return [ngspice.Run(name, Path(out_dir) / name, render("vtoi/corner.cir.j2", b=b), tuple(files)),
            ngspice.Run(f"{name}_loop", Path(out_dir) / f"{name}_loop", render("vtoi/loop.cir.j2", b=loop),
                        (FILES["loop"], FILES["bode"]))]


def mc_run(sizing: dict, netlist_path: Path, corner: str, count: int, seed: int, out_dir: Path,
           view: str = "schematic", name: str | None = None, temps=None) -> ngspice.Run:
    if count < 1:
        raise PatapError(f"a Monte Carlo needs at least one sample, got {count}")
    c = spec.corner(corner)
    b = dict(context(sizing, corner, view, netlist_path, section_name=section(f"{c.process}_mm"), loop=False,
                     temps=temps), count=int(count))
    if name is None:
        name = f"vtoi_mc_{view}_{corner}_seed{seed}_n{count}"
        if temps is not None and list(temps) != spec.temperatures():
            name += "_" + "_".join(f"{temp_key(t)}C" for t in temps)
    return ngspice.Run(name, Path(out_dir) / name, render("vtoi/mc.cir.j2", b=b), (FILES["mc"],), seed=int(seed))


# ---- figures ------------------------------------------------------------------------------------------------------
def inl_lsb(iout: np.ndarray) -> float:
    """|INL| over every code 0 .. 2^N-1 of the DAC the V-to-I serves, against the end-point line in the end-point
    LSB (I(2^N-1) - I(0)) / (2^N-1): the DACs' own definition (patap.figures.linearity). Code 0 counts: the
    OTA's systematic error lifts it off zero (the zero-code floor), and the DAC's INL sees that as it sees any
    other code."""
    return float(np.max(np.abs(linearity.inl(iout))))


def dnl_0_to_1_lsb(iout: np.ndarray) -> float:
    """The first step against the mean step of codes 1 .. 2^N-1: where the V-to-I's offsets show."""
    i = np.asarray(iout, dtype=float)
    return float((i[1] - i[0]) / ((i[-1] - i[1]) / (len(i) - 2)) - 1.0)


def slope_s(v_in: np.ndarray, iout: np.ndarray) -> float:
    """Least-squares transconductance over codes 1 .. 2^N-1."""
    return float(np.polyfit(np.asarray(v_in[1:]), np.asarray(iout[1:]), 1)[0])


def r_vi_design_ohm(sizing: dict, corner: str, temp_c: float) -> float:
    """R_vi as the sizing draws it, at a PVT point, by the kit's resistor equations (patap.sizing.resistor)."""
    r = sizing["devices"]["r_vi"]
    return resistor.r_ohm(r["l"], temp_c, spec.corner(corner).process) / r["m"]


def extracted_resistors(netlist_path: Path, cell: str) -> list[float]:
    """Lengths (um) of every res_high_po_0p35 an extracted cell holds, dummies included."""
    sub = spice.subckts(Path(netlist_path).read_text(errors="replace")).get(cell)
    if sub is None:
        return []
    out = []
    for line in sub.body:
        words = line.split()
        if any(w.lower() == _sizing.RES_MODEL for w in words):
            p = _params(words)
            if "l" in p:
                out.append(float(p["l"].rstrip("u")))
    return out


def r_vi_extracted_ohm(netlist_path: Path, sizing: dict, corner: str, temp_c: float) -> float | None:
    """R_vi from the extracted resistors (the sizing's count of active units in parallel, at the extracted length,
    by the kit's resistor equations); None when the lengths differ (a unit drawn at another length shows here
    and in LVS)."""
    lengths = extracted_resistors(netlist_path, sizing["cell"])
    if not lengths or max(lengths) - min(lengths) > 1e-3:
        return None
    return resistor.r_ohm(lengths[0], temp_c, spec.corner(corner).process) / sizing["devices"]["r_vi"]["m"]


def bode_curves(rows: list[dict], where) -> dict[str, dict]:
    """{"code_1" | "full_scale": {"f_hz", "gain", "phase_deg": lists by rising frequency}} of one temperature's Bode
    lines (bench file FILES["bode"]): every frequency of bode_frequencies() once for each code."""
    want = bode_frequencies()
    out = {}
    for code in sorted({int(r["code"]) for r in rows}):
        lines = sorted((r for r in rows if int(r["code"]) == code), key=lambda r: r["f_hz"])
        f = [r["f_hz"] for r in lines]
        if len(f) != len(want) or not np.allclose(f, want, rtol=1e-6):
            raise PatapError(f"{where}: code {code} has the Bode curve at {len(f)} frequencies, {len(want)} expected "
                             f"({want[0]:g} to {want[-1]:g} Hz)")
        out["code_1" if code == 1 else "full_scale"] = {"f_hz": f, "gain": [r["gain"] for r in lines],
                                                        "phase_deg": [r["phase_deg"] for r in lines]}
    return out


def point_figures(sizing: dict, corner: str, temp: str, view: str, transfer: list[dict], compliance: dict,
                  loop: list[dict], step: list[dict], internal: dict | None, r_extracted: float | None,
                  bode: dict | None = None) -> dict:
    """Every figure of the V-to-I at one PVT point, keyed by the spec rows where one applies; with `bode`
    (bode_curves), each loop's Bode curve under its code."""
    n = 2 ** sizing["bits"]
    full = n - 1
    col = {k: np.array([r[k] for r in sorted(transfer, key=lambda r: r["v_in"])]) for k in transfer[0]}
    if len(col["v_in"]) != n:
        raise PatapError(f"{view} {corner}/{temp}: {len(col['v_in'])} codes in the transfer sweep, {n} expected")
    v_fs, lsb = sizing["v_fs"], sizing["v_fs"] / full
    temp_c = float(temp)
    r_design = r_vi_design_ohm(sizing, corner, temp_c)
    c = spec.corner(corner)
    vout = c.vdd * float(spec.bench()["output_voltage_fraction_of_vdd"])
    found = compliance["v_compliance"] >= 0
    loops = {("code_1" if int(r["code"]) == 1 else "full_scale"): {
        "loop_gain": r["loop_gain_dc"], "unity_gain_hz": r["unity_gain_hz"], "phase_dc_deg": r["phase_dc_deg"],
        # no unity-gain crossing in the bench's range: no margin can be claimed
        "phase_margin_deg": r["phase_margin_deg"] if r["unity_gain_hz"] > 0 else 0.0} for r in loop}
    for code, curve in (bode or {}).items():
        loops[code]["bode"] = curve
    steps = {("code_1" if int(r["code"]) == 1 else "full_scale"): step_figures(r) for r in step}
    g = slope_s(col["v_in"], col["iout"])
    r_sim = float(col["v_x"][full] / col["iout"][full])
    r_drawn = r_extracted if r_extracted is not None else r_design
    fig = {
        "v_in": col["v_in"].tolist(), "iout": col["iout"].tolist(), "v_x": col["v_x"].tolist(),
        "full_scale_current": float(col["iout"][full]),
        "zero_code_current": float(col["iout"][0]),
        "transconductance_s": g,
        "r_vi_design_ohm": r_design,
        "gain_error": float(col["iout"][full] * r_design / v_fs - 1.0),
        "vx_error_v": {"1": float(col["v_x"][1] - col["v_in"][1]), str(full): float(col["v_x"][full] - v_fs)},
        "vtoi_inl_lsb": inl_lsb(col["iout"]),
        "dnl_0_to_1_lsb": dnl_0_to_1_lsb(col["iout"]),
        "supply_current_own": float(col["i_vdd"][full] + sizing["reference_current"]),
        "supply_current": float(col["i_vdd"][full] + sizing["reference_current"] + col["iout"][full]),
        "vbp_v": float(col["v_vbp"][full]), "v_iref_v": float(col["v_iref"][full]),
        "v_gate_full_scale": float(col["v_gate"][full]),
        # never a current source below the bench voltage: its compliance is then at least the bench voltage
        "output_compliance_v": float(compliance["v_compliance"]) if found else vout,
        # where full scale falls 1 % below its value at the bench voltage; None: it never does in the sweeps
        "compliance_1pct_v": next((float(compliance[k]) for k in ("v_drop_high", "v_drop_low") if compliance[k] >= 0),
                                  None),
        "compliance_check": {"found": bool(found), "iout_at_bench_voltage": compliance["i_at_bench"],
                             "iout_at_zero_volt": compliance["i_at_zero"]},
        "loop": loops,
        "phase_margin_deg": min(v["phase_margin_deg"] for v in loops.values()),
        "step": steps,
        "check": {
            # the transfer's full scale against the compliance sweep's own reading at the bench voltage
            "full_scale_vs_compliance_sweep_rel": float(compliance["i_at_bench"] / col["iout"][full] - 1.0),
            # the transconductance against 1/R_vi by the kit's resistor equations at the drawn length
            "gain_vs_design_r": g * r_design - 1.0,
            # R_vi as the bench sees it against those equations at the length drawn (schematic) or extracted
            "r_vi_sim_vs_equations": r_sim / r_drawn - 1.0,
            "step_agrees_with_loop": {k: step_agrees(loops[k]["phase_margin_deg"], steps[k]) for k in steps},
        },
        "r_vi_sim_ohm": r_sim,
    }
    if r_extracted is not None:
        fig["r_vi_extracted_ohm"] = r_extracted
    if internal is not None:
        fig["internal"] = internal
    return fig


def corner_figures(sizing: dict, done: ngspice.Done, loop_done: ngspice.Done, corner: str, view: str,
                   netlist_path: Path, temps=None) -> dict:
    """{temp: figures} of one corner's two runs, made at `temps` (the table's when None)."""
    temps = list(temps or spec.temperatures())
    check_log_temperatures(done.run_dir / ngspice.LOG, temps)
    check_log_temperatures(loop_done.run_dir / ngspice.LOG, temps)
    n = 2 ** sizing["bits"]
    transfer = rows_by_temp(done.files[FILES["transfer"]], temps, n, "transfer")
    compliance = rows_by_temp(done.files[FILES["compliance"]], temps, 1, "compliance")
    loop = rows_by_temp(loop_done.files[FILES["loop"]], temps, 2, "loop-gain")
    bode = rows_by_temp(loop_done.files[FILES["bode"]], temps, 2 * len(bode_frequencies()), "Bode")
    step = rows_by_temp(done.files[FILES["step"]], temps, 2, "step")
    internal = (rows_by_temp(done.files[FILES["internal"]], temps, 1, "internal") if FILES["internal"] in done.files
                else None)
    out = {}
    for t in temps:
        k = temp_key(t)
        r_ext = (r_vi_extracted_ohm(netlist_path, sizing, corner, float(t)) if view_kind(view) == "extracted"
                 else None)
        out[k] = point_figures(sizing, corner, k, view, transfer[k], compliance[k][0], loop[k], step[k],
                               internal[k][0] if internal else None, r_ext,
                               bode_curves(bode[k], loop_done.files[FILES["bode"]]))
    return out


def figures(sizing: dict, netlist_path: Path, out_dir: Path, view: str = "schematic", points=None,
            workers: int | None = None) -> dict:
    """{corner: {temp: figures}} of a netlist of the V-to-I at the PVT points `points` ({corner: [temperatures]},
    every point of the spec when None; one process per corner, in parallel). Writes <out_dir>/vtoi_<view>_figures.json
    with the figures and every run's wall time."""
    plan = spec.points() if points is None else dict(points)
    runs = [r for name, temps in plan.items() for r in corner_runs(sizing, netlist_path, name, out_dir, view, temps)]
    done = ngspice.run_many(runs, workers)
    result = {name: corner_figures(sizing, done[f"vtoi_{view}_{name}"], done[f"vtoi_{view}_{name}_loop"], name,
                                   view, netlist_path, temps) for name, temps in plan.items()}
    io.write_json(Path(out_dir) / f"vtoi_{view}_figures.json",
                  {"cell": sizing["cell"], "netlist": str(Path(netlist_path).resolve()), "view": view,
                   "figures": result, "runs": {n: round(d.wall_s, 3) for n, d in done.items()}})
    return result


# ---- Monte Carlo --------------------------------------------------------------------------------------------------
def sample_offsets(rows: list[dict], count: int, where) -> dict:
    """Per sample: the input-referred offset and the gain, from iout (pins only) and from v(x) (the OTA alone),
    each through the line of the sample's two input voltages."""
    by_sample: dict[int, list] = {}
    for r in rows:
        by_sample.setdefault(int(round(r["sample"])), []).append(r)
    if sorted(by_sample) != list(range(count)) or any(len(v) != len(MC_CODES) for v in by_sample.values()):
        raise PatapError(f"{where}: samples {sorted(by_sample)} with {[len(v) for v in by_sample.values()]} points, "
                         f"{count} samples of {len(MC_CODES)} expected")
    out = {"offset_iout_v": [], "offset_vx_v": [], "gain_s": [], "gain_vx": []}
    for s in range(count):
        a, b = sorted(by_sample[s], key=lambda r: r["v_in"])
        g = (b["iout"] - a["iout"]) / (b["v_in"] - a["v_in"])
        gx = (b["v_x"] - a["v_x"]) / (b["v_in"] - a["v_in"])
        out["offset_iout_v"].append(a["iout"] / g - a["v_in"])
        out["offset_vx_v"].append(a["v_x"] / gx - a["v_in"])
        out["gain_s"].append(g)
        out["gain_vx"].append(gx)
    return {k: np.array(v) for k, v in out.items()}


def mc_point_figures(sizing: dict, data: dict) -> dict:
    """One PVT point's offset statistics: the spec row (iout's offset sigma in LSB), what the offsets do to the
    first codes (a negative offset of an LSB or more is a missing code: codes 0 and 1 both give no current) and
    the v(x) reading beside it."""
    lsb = sizing["v_fs"] / (2 ** sizing["bits"] - 1)
    vos, vos_x, g = data["offset_iout_v"], data["offset_vx_v"], data["gain_s"]
    return {
        "count": int(len(vos)),
        "offset_sigma_lsb": float(np.std(vos, ddof=1) / lsb),
        "offset_sigma_v": float(np.std(vos, ddof=1)),
        "offset_mean_v": float(np.mean(vos)),
        "offset_min_lsb": float(np.min(vos) / lsb), "offset_max_lsb": float(np.max(vos) / lsb),
        "offset_vx_sigma_v": float(np.std(vos_x, ddof=1)),
        "missing_code_samples": int(np.sum(vos <= -lsb)),
        "first_step_min_lsb": float(1.0 + min(float(np.min(vos)), 0.0) / lsb),
        "gain_sigma_rel": float(np.std(g, ddof=1) / np.mean(g)),
        "offsets_lsb": (vos / lsb).tolist(),
    }


def monte_carlo(sizing: dict, netlist_path: Path, out_dir: Path, view: str = "schematic", count: int | None = None,
                seed: int | None = None, points=None, workers: int | None = None) -> dict:
    """Mismatch at the PVT points `points` ({corner: [temperatures]}, every point of the spec when None): each
    corner's samples in processes of simulate.dac's size, each process with its own seed (simulate.dac.mc_parts),
    each sample at every temperature of its corner. Writes <out_dir>/mc_vtoi_<view>_seed<s>_n<n>.json."""
    mc = spec.monte_carlo()
    count = int(mc["count"] if count is None else count)
    seed = int(mc["seed"] if seed is None else seed)
    plan = spec.points() if points is None else dict(points)
    names = list(plan)
    parts = {name: mc_parts(seed, name, count) for name in names}
    runs = {name: [mc_run(sizing, netlist_path, name, n, s, out_dir, view, temps=plan[name]) for n, s in part]
            for name, part in parts.items()}
    done = ngspice.run_many([r for rs in runs.values() for r in rs], workers)
    points = {}
    for name in names:
        temps = plan[name]
        merged: dict[str, dict] = {temp_key(t): {} for t in temps}
        for run, (n, _) in zip(runs[name], parts[name]):
            d = done[run.name]
            check_log_temperatures(d.run_dir / ngspice.LOG, [t for _ in range(n) for t in temps])
            per_temp = rows_by_temp(d.files[FILES["mc"]], temps, n * len(MC_CODES), "Monte Carlo")
            for k, rows in per_temp.items():
                offsets = sample_offsets(rows, n, d.files[FILES["mc"]])
                for key, values in offsets.items():
                    merged[k][key] = np.concatenate([merged[k].get(key, np.array([])), values])
        for t in temps:
            k = temp_key(t)
            points[f"{name}/{k}"] = {"corner": name, "temp": k, **mc_point_figures(sizing, merged[k])}
    result = {"block": "vtoi", "count": count, "seed": seed, "view": view,
              "run_seeds": {name: [s for _, s in part] for name, part in parts.items()},
              "points": points,
              "predicted_offset_sigma_v": sizing["predicted"]["offset_sigma_v"],
              "runs": {n: round(x.wall_s, 3) for n, x in done.items()}}
    io.write_json(Path(out_dir) / f"mc_vtoi_{view}_seed{seed}_n{count}.json", result)
    return result
