"""r2r: the R-2R rival, a voltage-mode ladder of res_high_po_0p35 switched by nfets between a buffered reference
rail and vss, into the shared V-to-I. Its hooks: hand sizing (sizing.py), the numpy ladder model (model.py), the
schematic (schematic.spice.j2: the ladder subcircuit, the rail buffer's own OTA, the V-to-I's subcircuits and the
top; also the LVS reference) and the values its numpy model is fed from a sweep. Drawn (cells/, one Makefile): the
top cell (cells/dac.py) places the resistor core (the ladder subcircuit and R_ref in one matched row), the rail
buffer and the V-to-I's own cell as references (docs/r2r-layout-status.md).

    .subckt <ladder_cell> rail vss vin d<i>.. db<i>..
    .subckt <buffer_ota_cell> vdd vss vbp inp inn out
"""
from __future__ import annotations

from pathlib import Path

import numpy as np

from patap import rc_netlist
from patap.blocks import Block, Probe, dac_pins, get
from patap.netlist.render import render

from . import extracted as _extracted
from . import loops as _loops
from . import model as _model
from . import sizing as _sizing

RES_SUBCKT_BODY = "x0.rbody"           # inside the kit's res_high_po_0p35: x0 (res_high_po) holds rhead + rbody
NFET_INSIDE = "msky130_fd_pr__nfet_01v8"
PFET_INSIDE = "msky130_fd_pr__pfet_01v8"


def ladder_cell(sizing: dict) -> str:
    return f"r2r_ladder_b{sizing['bits']}"


def pins(sizing: dict) -> list[str]:
    return dac_pins(sizing["bits"], steers=False)


def ladder_pins(sizing: dict) -> list[str]:
    """The ladder's pins in order: the reference rail, vss, the output node vin, bits and complements."""
    bits = sizing["bits"]
    return ["rail", "vss", "vin"] + [f"d{i}" for i in range(bits)] + [f"db{i}" for i in range(bits)]


BUFFER_OTA_PINS = ("vdd", "vss", "vbp", "inp", "inn", "out")


def buffer_ota_cell(sizing: dict) -> str:
    return sizing["buffer_ota_cell"]


def subcell_pins(sizing: dict) -> dict[str, list[str]]:
    """The ladder, the rail buffer's own OTA (the top instances both), and the V-to-I's cells (the top instances
    the V-to-I, the V-to-I its OTA), by position."""
    return {ladder_cell(sizing): ladder_pins(sizing), buffer_ota_cell(sizing): list(BUFFER_OTA_PINS),
            **get("vtoi").interfaces(sizing["vtoi"])}


def _render(sizing: dict, with_top: bool, vtoi_netlist: str) -> str:
    own = subcell_pins(sizing)
    return render("r2r/schematic.spice.j2", s=sizing, with_top=with_top, ladder_cell=ladder_cell(sizing),
                  ladder_pins=own[ladder_cell(sizing)], pins=pins(sizing), vtoi_netlist=vtoi_netlist,
                  ota_cell=buffer_ota_cell(sizing), ota_pins=own[buffer_ota_cell(sizing)])


def ladder_netlist(sizing: dict) -> str:
    """The ladder subcircuit alone (rail vss vin d<i> db<i>), for the ladder bench."""
    return _render(sizing, False, "")


def schematic(sizing: dict) -> str:
    """The whole DAC: the ladder, the rail buffer's OTA, the V-to-I's subcircuits and the top cell sizing["cell"]."""
    return _render(sizing, True, get("vtoi").schematic(sizing["vtoi"]).rstrip())


def ladder_bench(sizing: dict, corner: str, section: str, vdd: float, temps: list[float], model_lib: str) -> str:
    """ngspice deck of the ladder alone with an ideal rail at v_ref: ladder.txt and devices.txt."""
    d = sizing["devices"]
    return render("r2r/ladder_bench.cir.j2", corner=corner, section=section, vdd=vdd,
                  temps=[f"{t:g}" for t in temps], model_lib=model_lib, bits=sizing["bits"],
                  v_ref=f"{sizing['v_ref']:.6f}", ladder_netlist=ladder_netlist(sizing),
                  ladder_cell=ladder_cell(sizing), res=d["unit"]["model"], unit_l=d["unit"]["l"],
                  two_r_l=d["two_r"]["l"], sw_ref=d["sw_ref"], sw_gnd=d["sw_gnd"], bleed=d["bleed"])


# ---- the numpy model fed from ngspice ------------------------------------------------------------------------
def resistors(sizing: dict) -> list[tuple[str, str, str]]:
    """(instance, node r0, node r1) of every ladder resistor, as the schematic draws them: each 2R leg and the
    termination one resistor (devices "two_r"), the series R single units (device "unit")."""
    bits = sizing["bits"]
    node = [f"n{i}" for i in range(bits - 1)] + ["vin"]
    out = [(f"leg{i}", node[i], f"s{i}") for i in range(bits)]
    out += [(f"ser{i}", node[i], node[i + 1]) for i in range(bits - 1)]
    out += [("term", "n0", "vss")]
    return out


def resistor_device(name: str) -> str:
    """The sizing's device key of ladder resistor `name`: the 2R length for legs and termination."""
    return "unit" if name.startswith("ser") else "two_r"


def probes(sizing: dict, view: str) -> list[Probe]:
    """At full scale (every leg on the rail): each ladder resistor's value (voltage across over the current in its
    body), each rail switch's on-resistance, the rail and vin voltages, the buffer's input and its OTA's tail
    current (schematic device names only)."""
    if view != "schematic":
        return []
    lad = "{dac}.xlad"
    ports = {"vss": "0", "vin": "v({dac}.vin)", "rail": "v({dac}.rail)"}   # the ladder's pins: the top's nets

    def v(node: str) -> str:
        return ports.get(node, f"v({lad}.{node})")

    out = []
    for name, a, b in resistors(sizing):
        out.append(Probe(f"r_{name}", f"({v(a)} - {v(b)}) / @r.{lad}.x{name}.{RES_SUBCKT_BODY}[i]"))
    for i in range(sizing["bits"]):
        out.append(Probe(f"ron_ref{i}", f"(v({{dac}}.rail) - v({lad}.s{i})) / @m.{lad}.xswr{i}.{NFET_INSIDE}[id]"))
    out += [Probe("v_rail", "v({dac}.rail)"), Probe("v_in", "v({dac}.vin)")]
    # the rail buffer: its input (R_ref's top) and its OTA's tail current, for the hand offset and supply
    out += [Probe("v_ref_in", "v({dac}.vr)"), Probe("i_buf_tail", f"@m.{{dac}}.xbuf.xtail.{PFET_INSIDE}[id]")]
    return out


def extracted_probes(sizing: dict, netlist: str) -> list[Probe]:
    """The same model inputs as `probes` gives on the schematic, read on an extracted R-C netlist (its text): each
    ladder resistor from the hub of the net at one end to the hub at the other (extracted.py: so each value is the
    res_high_po and the wire pieces in series with it) over the current in its body, each rail switch's
    on-resistance from the rail's hub to its switch node's hub over the current of its fingers, the rail and vin at
    their hubs."""
    d = sizing["devices"]
    lad = _extracted.find(rc_netlist.read(netlist, sizing["cell"]), sizing["bits"], d["unit"]["model"],
                          d["sw_ref"]["model"])

    def v(net: str) -> str:
        return rc_netlist.GROUND if net == "vss" else f"v({{dac}}.{lad.hubs[net]})"

    def across(dev) -> str:
        return f"({v(dev.net('r0'))} - {v(dev.net('r1'))}) / @r.{{dac}}.{dev.name.lower()}.{RES_SUBCKT_BODY}[i]"

    out = [Probe(f"r_leg{i}", across(leg)) for i, leg in enumerate(lad.legs)]
    out += [Probe(f"r_ser{i}", across(ser)) for i, ser in enumerate(lad.series)]
    out.append(Probe("r_term", across(lad.term)))
    for i, fingers in enumerate(lad.rail_switches):
        # every finger carries its share from the rail to the switch node; ngspice's id is the current in the
        # direction the device conducts (measured: a finger drawn with its drain on the switch node reads the same
        # positive id as one drawn with its drain on the rail), so the fingers add whichever way they are drawn
        current = " + ".join(f"@m.{{dac}}.{dev.name.lower()}.{NFET_INSIDE}[id]" for dev in fingers)
        out.append(Probe(f"ron_ref{i}", f"({v(lad.rail)} - {v(lad.switch_nets[i])}) / ({current})"))
    out += [Probe("v_rail", v(lad.rail)), Probe("v_in", v(lad.ladder_nets[-1]))]
    return out


def params_from_probes(sizing: dict, values: dict) -> dict:
    """Model parameters from full-scale probe values. The vss switches are off at full scale: their on-resistance
    is the hand value at tt/27 C, scaled by what the rail switches measured against their own hand value."""
    bits = sizing["bits"]
    r = {name: float(values[f"r_{name}"]) for name, _, _ in resistors(sizing)}
    ron_ref = np.array([float(values[f"ron_ref{i}"]) for i in range(bits)])
    d = sizing["devices"]
    scale = float(np.mean(ron_ref)) / _sizing.switch_ron_ohm(d["sw_ref"]["w"], sizing["v_ref"])
    ron_gnd = scale * _sizing.switch_ron_ohm(d["sw_gnd"]["w"], 0.0)
    return {"r_leg": np.array([r[f"leg{i}"] for i in range(bits)]),
            "r_series": np.array([r[f"ser{i}"] for i in range(bits - 1)]),
            "r_term": np.array([r["term"]]), "ron_ref": ron_ref, "ron_gnd": ron_gnd,
            "ron_term": 0.0, "v_ref": float(values["v_rail"]), "r_rail": 0.0}


def models(sizing: dict, measured: dict) -> dict[str, np.ndarray]:
    """The ladder model fed each resistor and switch ngspice measured at full scale, through the V-to-I's transfer
    fitted to the sweep (R_vi and offset, by least squares over codes 1..2^N-1; code 0 clipped at 0 as the V-to-I
    does)."""
    values = measured.get("probes") or {}
    if not values:
        return {}
    p = params_from_probes(sizing, values)
    vin = _model.ladder_voltages(p)
    r_vi, v_os = _model.fit_vtoi(vin, measured["iout"])
    return {"ladder_from_devices": _model.vtoi_transfer(vin, {"r_vi": r_vi, "v_os": v_os, "clip_at_zero": True})}


BLOCK = Block(
    name="r2r", kind="dac", what="voltage-mode R-2R ladder of res_high_po_0p35 into the shared V-to-I",
    default_bits=5, size=_sizing.size, pins=pins, schematic=schematic, cells=Path(__file__).parent / "cells",
    probes=probes, extracted_probes=extracted_probes, models=models,
    # the ladder sits ahead of the V-to-I's input gate: the tap load moves the output, not the ladder
    probes_hold_on_every_load=True, bits_range=_sizing.SUPPORTED_BITS, subcell_pins=subcell_pins,
    # vss and vdd as the V-to-I lumps them: their rings and rails were 21,900 resistors of the R-C netlist and made
    # the extracted sweeps run for minutes a code; they keep their capacitance (the rail, vr and vin keep their R)
    rc_lumped=("vss", "vdd"),
    # its two loops (the V-to-I's, the rail buffer's) and offsets, measured on the whole DAC (loops.py)
    loops=_loops.loops, offsets=_loops.offsets)
