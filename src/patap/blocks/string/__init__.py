"""string: the resistor-string rival, 2^N res_high_po_0p35 segments fed by a pfet copy of the V-to-I's bias, a
binary tree of transmission gates, into the shared V-to-I. Its hooks: hand sizing (sizing.py), the numpy string
model (model.py), the schematic (schematic.spice.j2: the string-and-tree subcircuit, the V-to-I's subcircuits
and the top; also the LVS reference) and the values its numpy model is fed from a sweep: on the schematic by
device name, on an extracted R-C netlist found by what the devices connect (extracted.py). Drawn (cells/); its
sign-off adds its own benches to the DAC benches (signoff.py: the tree's leakage at 125 C, leakage.py, and its
settling after a code change, settling.py).
"""
from __future__ import annotations

from pathlib import Path

import numpy as np

from patap import rc_netlist
from patap.blocks import Block, Probe, dac_pins, get
from patap.blocks.vtoi import in_host
from patap.netlist.render import render

from . import extracted as _extracted
from . import model as _model
from . import sizing as _sizing

RES_SUBCKT_BODY = "x0.rbody"           # inside the kit's res_high_po_0p35: x0 (res_high_po) holds rhead + rbody


def core_cell(sizing: dict) -> str:
    return f"string_core_b{sizing['bits']}"


def pins(sizing: dict) -> list[str]:
    return dac_pins(sizing["bits"], steers=False)


def core_pins(sizing: dict) -> list[str]:
    """The core's pins in order: supplies (tree bodies), the string's top, the output node vin, bits and
    complements."""
    bits = sizing["bits"]
    return ["vdd", "vss", "top", "vin"] + [f"d{i}" for i in range(bits)] + [f"db{i}" for i in range(bits)]


def subcell_pins(sizing: dict) -> dict[str, list[str]]:
    """The core, and the V-to-I's cells (the top instances the V-to-I), by position."""
    return {core_cell(sizing): core_pins(sizing), **get("vtoi").interfaces(sizing["vtoi"])}


def core_netlist(sizing: dict) -> str:
    """The string-and-tree subcircuit alone (vdd vss top vin d<i> db<i>), for the string bench."""
    return render("string/schematic.spice.j2", s=sizing, with_top=False, core_cell=core_cell(sizing),
                  core_pins=core_pins(sizing), pins=pins(sizing), vtoi_netlist="")


def schematic(sizing: dict) -> str:
    """The whole DAC: the V-to-I's subcircuits, the string and tree, and the top cell sizing["cell"]."""
    vtoi_netlist = get("vtoi").schematic(sizing["vtoi"])
    return render("string/schematic.spice.j2", s=sizing, with_top=True, core_cell=core_cell(sizing),
                  core_pins=core_pins(sizing), pins=pins(sizing), vtoi_netlist=vtoi_netlist.rstrip())


def string_bench(sizing: dict, corner: str, section: str, vdd: float, temps: list[float], model_lib: str) -> str:
    """ngspice deck of the string and tree alone, an ideal current into the top: string.txt and devices.txt."""
    d = sizing["devices"]
    v_fs = float(sizing["vtoi"]["v_fs"])
    return render("string/string_bench.cir.j2", corner=corner, section=section, vdd=vdd,
                  temps=[f"{t:g}" for t in temps], model_lib=model_lib, bits=sizing["bits"],
                  i_string=f"{sizing['i_string']:.9e}", core_netlist=core_netlist(sizing),
                  core_cell=core_cell(sizing), res=d["segment"]["model"], seg_l=d["segment"]["l"],
                  tg_n=d["tg_n"], tg_p=d["tg_p"], v_signal=f"{v_fs:.6f}")


def segments(sizing: dict) -> list[tuple[str, str, str]]:
    """(instance, node r0, node r1) of every segment, as the schematic draws them."""
    taps = sizing["n_segments"]
    node = ["vss"] + [f"t{k}" for k in range(1, taps)] + ["top"]
    return [(f"seg{k}", node[k + 1], node[k]) for k in range(taps)]


def probes(sizing: dict, view: str) -> list[Probe]:
    """At full scale: each segment's value (voltage across over the current in its body), the string current and
    vin (schematic device names only)."""
    if view != "schematic":
        return []
    core = "{dac}.xcore"
    ports = {"vss": "0", "top": "v({dac}.top)"}   # the core's pins: the top's nets

    def v(node: str) -> str:
        return ports.get(node, f"v({core}.{node})")

    out = []
    for name, a, b in segments(sizing):
        out.append(Probe(f"r_{name}", f"({v(a)} - {v(b)}) / @r.{core}.x{name}.{RES_SUBCKT_BODY}[i]"))
    out.append(Probe("i_string", f"@r.{core}.xseg{sizing['n_segments'] - 1}.{RES_SUBCKT_BODY}[i]"))
    out.append(Probe("v_in", "v({dac}.vin)"))
    return out


def find(sizing: dict, netlist: str) -> _extracted.String:
    """The string and tree in an extracted R-C netlist (its text), found by what they connect (extracted.py)."""
    d = sizing["devices"]
    return _extracted.find(rc_netlist.read(netlist, sizing["cell"]), sizing["bits"], d["segment"]["model"],
                           d["bias_copy"]["model"], (d["tg_n"]["model"], d["tg_p"]["model"]))


def extracted_probes(sizing: dict, netlist: str) -> list[Probe]:
    """The same model inputs as `probes` gives on the schematic, read on an extracted R-C netlist (its text): each
    segment from the hub of the net at one end to the hub at the other (extracted.py: its res_high_po and the
    pieces in series with it) over the current in its body, named after the schematic's instance (r_seg<k>, segment
    k from vss up); the string current in the last segment's body, from the top toward vss whichever way that
    segment is drawn; vin at its hub."""
    found = find(sizing, netlist)

    def v(net: str) -> str:
        return rc_netlist.GROUND if net == _extracted.VSS else f"v({{dac}}.{found.hubs[net]})"

    def body(seg) -> str:
        return f"@r.{{dac}}.{seg.name.lower()}.{RES_SUBCKT_BODY}[i]"

    out = [Probe(f"r_{name}", f"({v(seg.net('r0'))} - {v(seg.net('r1'))}) / {body(seg)}")
           for (name, _, _), seg in zip(segments(sizing), found.segments)]
    last = found.segments[-1]
    # ngspice's current in a resistor's body runs from r0 to r1: a last segment drawn with r0 below reads minus
    current = body(last) if last.net("r0") == found.top else f"(0 - {body(last)})"
    out.append(Probe("i_string", current))
    out.append(Probe("v_in", v(found.vin)))
    return out


def tree_nodes(sizing: dict, view: str, netlist: str) -> tuple[str, list[str]]:
    """(vin, [the node of tap k]) as a bench reads them, `{dac}` for its instance of the DAC; tap 0 is vss, the
    bench's own node. On the schematic by name; on an extracted netlist (view "extracted", its text) at the hubs
    the finder gives (extracted.py), where the model is fed."""
    if view == "schematic":
        return "{dac}.vin", [lower if lower == "vss" else f"{{dac}}.xcore.{lower}" for _, _, lower in segments(sizing)]
    found = find(sizing, netlist)
    taps = [f"{{dac}}.{found.hubs[net]}" for net in found.tap_nets[1:]]
    return f"{{dac}}.{found.hubs[found.vin]}", [_extracted.VSS] + taps


def models(sizing: dict, measured: dict) -> dict[str, np.ndarray]:
    """The string model fed each segment and the string current ngspice measured at full scale, through the
    V-to-I's transfer fitted to the sweep (least squares over codes above 0; code 0 clipped at 0 as the V-to-I
    does)."""
    values = measured.get("probes") or {}
    if not values:
        return {}
    r_seg = np.array([float(values[f"r_{name}"]) for name, _, _ in segments(sizing)])
    vin = _model.vin({"r_seg": r_seg, "i_string": float(values["i_string"])})
    r_vi, v_os = _model.fit_vtoi(vin, measured["iout"])
    return {"string_from_devices": _model.vtoi_transfer(vin, {"r_vi": r_vi, "v_os": v_os, "clip_at_zero": True})}


BLOCK = Block(
    name="string", kind="dac", what="32-tap res_high_po_0p35 string and transmission-gate tree into the shared V-to-I",
    default_bits=5, size=_sizing.size, pins=pins, schematic=schematic, cells=Path(__file__).parent / "cells",
    probes=probes, extracted_probes=extracted_probes, models=models,
    # the string sits ahead of the V-to-I's input gate: the tap load moves the output, not the string
    probes_hold_on_every_load=True, bits_range=_sizing.SUPPORTED_BITS, subcell_pins=subcell_pins,
    # vss and vdd as the V-to-I and r2r lump them: their rings and the tree's n-well ring carry no DC current that
    # moves a figure, and as R-C meshes they make the extracted sweeps crawl; they keep their capacitance
    rc_lumped=("vss", "vdd"),
    # the DAC benches every rival runs, and the string's own (its tree's leakage at 125 C, its settling)
    signoff_module="patap.blocks.string.signoff",
    # the default sparse solver on the R-C netlists: KLU (even at pivrel 0.1, render.KLU_PIVREL) returned a wrong
    # point at one code of a Monte Carlo sweep of the string's ff netlist (27 C, sample 5, code 6: 0.11 LSB low, its
    # neighbours within 0.01 LSB of the model), where the default solver reads it right and ran that deck faster
    # (98 s against 122 s)
    extracted_solver=None,
    # the V-to-I's loop and offset, measured on the whole DAC as any host of the V-to-I measures them
    loops=lambda sizing, view, netlist: [in_host.loop(sizing, view, netlist)], offsets=in_host.offsets,
    # the tree's transmission gates pass the selected tap to the V-to-I's input, a gate: no DC current flows through
    # them, so their threshold mismatch moves no code (swept one by one at the nine PVT points: 0.35 % of any
    # figure's variance at most, the solver's tolerance), and the mismatch prediction sweeps their 124 elements as
    # one group instead of 124 times (simulate.mismatch.QUIET_SHARE_MAX holds it to that)
    quiet_mismatch=lambda sizing: ("xcore.xtn", "xcore.xtp"))
