"""The V-to-I's loop and offset as a DAC that ends in it sees them: what any host DAC fills its Block.loops and
Block.offsets with for the V-to-I's part (patap.simulate.dac_loops runs the loops; the DAC benches' Monte Carlo,
patap.simulate.dac.mc_with_offsets, reads the offset probes on its own samples), on its schematic and on its
extracted R-C netlist alike.

The loop is broken where the V-to-I's own loop bench breaks it (bench.py): the OTA's output split from the net it
drives (the output nfet's gates and the MOS capacitor). On the schematic, the host's top is copied with its
V-to-I instance on the V-to-I's loop copy (vtoi.schematic(loop_break=True)); on an extracted netlist, which is
flat and names its nets by position, the gate net is found by what it connects (ota_in_flat_netlist) and split
as the V-to-I's own extracted copy is (bench.split_drive_copy). Both are bench copies: the signed-off netlist
file is only read.

The offset is read as the V-to-I's own Monte Carlo reads it (bench.sample_offsets): per sample, the line through
(v(vin), iout) at two codes, its input-referred offset iout(a) / g - v(vin)(a); v(vin) is the host's own net at the
V-to-I's input (a host's ladder or string moves with mismatch too: the line is through what the V-to-I is given).
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from patap import spice
from patap.blocks import Loop, Offsets, Probe
from patap.errors import PatapError

from . import PINS, schematic
from . import bench

NAME = "vtoi"
OFFSET_CODES = bench.MC_CODES       # two codes well inside the range, as the V-to-I's own Monte Carlo
DRIVE, LOAD = "vi_gate_drive", "vi_gate"     # the loop copy's two extra pins on the schematic


# ---- flat netlists: nets by what they connect ------------------------------------------------------------------
@dataclass(frozen=True)
class Mos:
    name: str
    d: str          # nodes as the netlist names them (an R-C netlist splits a net into <net>.<suffix> nodes)
    g: str
    s: str
    model: str

    def channel(self) -> tuple[str, str]:
        return net(self.d), net(self.s)


def net(node: str) -> str:
    """The net of an R-C netlist's node: `a_1_2.t3` and `a_1_2.n0` are nodes of net `a_1_2`."""
    return node.split(".")[0].lower()


def flat_mos(netlist_text: str, cell: str) -> list[Mos]:
    sub = spice.subckts(netlist_text).get(cell)
    if sub is None:
        raise PatapError(f"no `.subckt {cell}` in the extracted netlist")
    out = []
    for line in sub.body:
        w = line.split()
        if w[0][0].upper() == "X" and len(w) > 5 and w[5].lower().endswith("fet_01v8"):
            out.append(Mos(w[0], w[1], w[2], w[3], w[5].lower()))
    return out


def _one(found: set, what: str, cell: str) -> str:
    if len(found) != 1:
        raise PatapError(f"the extracted {cell}: {len(found)} candidates for {what} ({sorted(found)[:6]}), one "
                         f"expected")
    return next(iter(found))


def other_end(m: Mos, known: str) -> str:
    d, s = m.channel()
    return s if d == known else d


def ota_in_flat_netlist(mos: list[Mos], out_net: str, inn_net: str, cell: str) -> dict:
    """The nets of a one-stage pfet-input OTA (the V-to-I's circuit; r2r's rail buffer copies it) in a flat
    netlist, from its output and inverting input: the pfets gated by inn_net with a channel end on out_net lead to
    the tail; the pair's other half (channel on the tail, not on vdd, gate not inn_net) gives the non-inverting
    input. Returns {"tail", "inp", "inp_node", "inn_node"} (nets, and a node of each input as a gate names it)."""
    half = [m for m in mos if "pfet" in m.model and net(m.g) == inn_net and out_net in m.channel()]
    if not half:
        raise PatapError(f"the extracted {cell}: no pfet gated by {inn_net} drives {out_net}: not the OTA expected")
    tail = _one({other_end(m, out_net) for m in half}, f"the OTA's tail (beside {out_net})", cell)
    other = [m for m in mos if "pfet" in m.model and tail in m.channel() and "vdd" not in m.channel()
             and net(m.g) != inn_net]
    inp = _one({net(m.g) for m in other}, f"the OTA's non-inverting input (tail {tail})", cell)
    return {"tail": tail, "inp": inp, "inp_node": other[0].g, "inn_node": half[0].g}


def vtoi_nets(mos: list[Mos], cell: str, iout: str = "iout") -> dict:
    """The V-to-I's nets in a host's flat netlist: the gate of the nfets whose channel ends on the host's pin
    `iout` (the output nfet), x at their other end, then its OTA (ota_in_flat_netlist)."""
    out_dev = [m for m in mos if "nfet" in m.model and iout in m.channel()]
    if not out_dev:
        raise PatapError(f"the extracted {cell}: no nfet on its pin {iout}: no V-to-I output device")
    gate = _one({net(m.g) for m in out_dev}, "the V-to-I's gate net (the output nfet's gate)", cell)
    x = _one({other_end(m, iout) for m in out_dev}, "the V-to-I's x (the output nfet's source)", cell)
    return {"gate": gate, "x": x, **ota_in_flat_netlist(mos, gate, x, cell)}


# ---- schematics: an instance's node at a pin ----------------------------------------------------------------
def instance_line(netlist_text: str, parent: str, instance: str, cell: str) -> tuple[int, list[str]]:
    """(index in the parent's body, words) of the parent's instance `instance` of `cell`."""
    sub = spice.subckts(netlist_text).get(parent)
    if sub is None:
        raise PatapError(f"no `.subckt {parent}` in the netlist")
    for k, line in enumerate(sub.body):
        words = line.split()
        if words[0].lower() == instance.lower() and words[-1].lower() == cell.lower():
            return k, words
    raise PatapError(f"`.subckt {parent}` has no instance {instance} of {cell}")


def copy_subckt(netlist_text: str, cell: str, name: str, extra_pins: list[str], body: list[str]) -> str:
    """A bench copy of `cell` under `name`, its pins and `extra_pins`, with `body` instead of its own."""
    pins = spice.subckts(netlist_text)[cell].pins + list(extra_pins)
    return "\n".join([f".subckt {name} {' '.join(pins)}"] + body + [f".ends {name}"]) + "\n"


# ---- the hooks ------------------------------------------------------------------------------------------------
def loop(host: dict, view: str, netlist_path: Path, instance: str = "xvi") -> Loop:
    """The V-to-I's loop in the host DAC (host: its sizing, with the V-to-I's under "vtoi"), broken at the OTA's
    output, at code 1 (the smallest code whose output nfet conducts: at code 0 its loop is open) and full scale."""
    vi = host["vtoi"]
    text = Path(netlist_path).read_text(errors="replace")
    cell, name = host["cell"], f"{host['cell']}_loop_{NAME}"
    codes = (1, 2 ** host["bits"] - 1)
    step = float(vi["predicted"]["ota_gm"]) * bench.STEP["dv"]
    what = "the V-to-I's loop, broken at its OTA's output (the output nfet's gate)"
    if view == "schematic":
        k, words = instance_line(text, cell, instance, vi["cell"])
        body = list(spice.subckts(text)[cell].body)
        body[k] = " ".join(words[:-1] + [DRIVE, LOAD, vi["cell"] + "_loop"])
        copy = schematic(vi, loop_break=True).rstrip() + "\n" + copy_subckt(text, cell, name, [DRIVE, LOAD], body)
        return Loop(NAME, what, name, copy, DRIVE, LOAD, codes, step)
    nets = vtoi_nets(flat_mos(text, cell), cell)
    copy = bench.split_drive_copy(text, cell, bench.drive_terminals(vi), net=nets["gate"], copy_name=name)
    pins = spice.subckts(copy)[name].pins
    return Loop(NAME, what, name, copy, pins[-2], pins[-1], codes, step)


def offset_probes(host: dict, view: str, netlist_path: Path, instance: str = "xvi") -> list[Probe]:
    """v_in, the V-to-I's input (the host's net at its vin pin), and v_x, its OTA's inverting input (R_vi's top)."""
    text = Path(netlist_path).read_text(errors="replace")
    cell = host["cell"]
    if view == "schematic":
        _, words = instance_line(text, cell, instance, host["vtoi"]["cell"])
        vin = words[1:-1][PINS.index("vin")]
        return [Probe("v_in", f"v({{dac}}.{vin})"), Probe("v_x", f"v({{dac}}.{instance}.x)")]
    nets = vtoi_nets(flat_mos(text, cell), cell)
    return [Probe("v_in", f"v({{dac}}.{nets['inp_node']})"), Probe("v_x", f"v({{dac}}.{nets['inn_node']})")]


def offset_figures(host: dict, samples: dict) -> dict:
    """The V-to-I's offset at one PVT point, in LSB of the host's DAC: through each sample's line of (v_in, iout)
    at OFFSET_CODES (as bench.sample_offsets reads the V-to-I alone), and the same through v_x (its OTA alone)."""
    lsb = host["vtoi"]["v_fs"] / (2 ** host["bits"] - 1)
    a, b = (samples[c] for c in OFFSET_CODES)
    dv = np.asarray(b["v_in"]) - np.asarray(a["v_in"])
    g = (np.asarray(b["iout"]) - np.asarray(a["iout"])) / dv
    gx = (np.asarray(b["v_x"]) - np.asarray(a["v_x"])) / dv
    vos = np.asarray(a["iout"]) / g - np.asarray(a["v_in"])
    vos_x = np.asarray(a["v_x"]) / gx - np.asarray(a["v_in"])
    return {"offset_sigma_lsb": float(np.std(vos, ddof=1) / lsb), "offset_sigma_v": float(np.std(vos, ddof=1)),
            "offset_mean_v": float(np.mean(vos)), "offset_min_lsb": float(np.min(vos) / lsb),
            "offset_max_lsb": float(np.max(vos) / lsb), "offset_vx_sigma_v": float(np.std(vos_x, ddof=1)),
            "offsets_lsb": (vos / lsb).tolist()}


def offsets(host: dict, view: str, netlist_path: Path, instance: str = "xvi") -> Offsets:
    """The V-to-I's part of what a host's Monte Carlo reads for its offsets: a host with nothing else to read fills
    Block.offsets with it; one with more (r2r's rail buffer) adds its own probes and figures beside, at the same
    codes."""
    return Offsets(OFFSET_CODES, offset_probes(host, view, netlist_path, instance),
                   lambda samples: offset_figures(host, samples))
