"""r2r's loops and offsets, as its sign-off measures them on the whole DAC (patap.simulate.dac_loops runs the loops;
the DAC benches' Monte Carlo reads the offset probes on its own samples, patap.simulate.dac.mc_with_offsets): the
V-to-I's part is the V-to-I's own (vtoi.in_host, which any DAC ending in the V-to-I fills its hooks with); the rail
buffer's is r2r's.

The rail buffer's loop (its own OTA into the nfet follower, the rail fed back to the OTA's inverting input) is
broken where the hand phase margin puts its dominant pole: the OTA's output, split from the follower's gate and
the MOS capacitor (sizing.buffer_loop_gain). It is measured at code 0 (the follower on the bleed alone, the
weakest follower: the hand margin's worst case) and at full scale (every leg on the rail).

The rail buffer's offset (v(rail) - v(vr) per sample) moves full scale only: it is recorded beside the V-to-I's,
in mV and as the full-scale shift it makes, and gates nothing of its own (full_scale_sigma_rel holds its effect).
"""
from __future__ import annotations

from pathlib import Path

import numpy as np

from patap import spice
from patap.blocks import Loop, Offsets, Probe
from patap.blocks.vtoi import bench as vtoi_bench, in_host

NAME = "rail_buffer"
BUFFER_INSTANCE = "xbuf"
DRIVE = "buf_drive"
OUTPUT_PIN = "out"          # the buffer OTA's output pin (r2r.BUFFER_OTA_PINS)


def _ota_pins() -> tuple:
    from . import BUFFER_OTA_PINS
    return BUFFER_OTA_PINS


def rail_buffer_nets(netlist_text: str, cell: str) -> dict:
    """The rail buffer's nets in the flat extracted netlist: the follower is the one nfet with a channel end on vdd
    and its gate off vdd (the bleed's gates are on vdd): its gate is the OTA's output, its other end the rail; the
    OTA gives vr, its non-inverting input."""
    mos = in_host.flat_mos(netlist_text, cell)
    follower = [m for m in mos if "nfet" in m.model and "vdd" in m.channel() and in_host.net(m.g) != "vdd"]
    gate = in_host._one({in_host.net(m.g) for m in follower}, "the follower's gate (an nfet from vdd)", cell)
    rail = in_host._one({in_host.other_end(m, "vdd") for m in follower}, "the rail (the follower's source)", cell)
    ota = in_host.ota_in_flat_netlist(mos, gate, rail, cell)
    rail_node = next(n for m in follower for n in (m.d, m.s) if in_host.net(n) == rail)
    return {"gate": gate, "rail": rail, "rail_node": rail_node, **ota}


def buffer_loop(sizing: dict, view: str, netlist_path: Path) -> Loop:
    text = Path(netlist_path).read_text(errors="replace")
    cell, name = sizing["cell"], f"{sizing['cell']}_loop_{NAME}"
    codes = (0, 2 ** sizing["bits"] - 1)
    step = float(sizing["design"]["ota_gm"]) * vtoi_bench.STEP["dv"]
    what = "the rail buffer's loop (its OTA into the nfet follower), broken at the OTA's output (the follower's gate)"
    if view == "schematic":
        k, words = in_host.instance_line(text, cell, BUFFER_INSTANCE, sizing["buffer_ota_cell"])
        nodes = words[1:-1]
        at = _ota_pins().index(OUTPUT_PIN)
        load = nodes[at]
        nodes[at] = DRIVE
        body = list(spice.subckts(text)[cell].body)
        body[k] = " ".join([words[0]] + nodes + [words[-1]])
        return Loop(NAME, what, name, in_host.copy_subckt(text, cell, name, [DRIVE, load], body), DRIVE, load,
                    codes, step)
    nets = rail_buffer_nets(text, cell)
    d = sizing["devices"]
    copy = vtoi_bench.split_drive_copy(text, cell, d["buf_ota_in"]["m"] + d["buf_ota_load"]["m"], net=nets["gate"],
                                       copy_name=name)
    pins = spice.subckts(copy)[name].pins
    return Loop(NAME, what, name, copy, pins[-2], pins[-1], codes, step)


def loops(sizing: dict, view: str, netlist_path: Path) -> list[Loop]:
    """Both loops of the DAC: the V-to-I's (vtoi.in_host) and the rail buffer's."""
    return [in_host.loop(sizing, view, netlist_path), buffer_loop(sizing, view, netlist_path)]


def buffer_probes(sizing: dict, view: str, netlist_path: Path) -> list[Probe]:
    """v_rail (the buffer's output, its OTA's inverting input) and v_ref_in (R_ref's top, its non-inverting one)."""
    if view == "schematic":
        return [Probe("v_rail", "v({dac}.rail)"), Probe("v_ref_in", "v({dac}.vr)")]
    nets = rail_buffer_nets(Path(netlist_path).read_text(errors="replace"), sizing["cell"])
    return [Probe("v_rail", f"v({{dac}}.{nets['rail_node']})"), Probe("v_ref_in", f"v({{dac}}.{nets['inp_node']})")]


def buffer_offset_figures(sizing: dict, samples: dict) -> dict:
    """The rail buffer's offset at one PVT point, at the larger offset code (the rail loaded most): v(rail) -
    v(vr) per sample (systematic and random), its sigma in V, and the full-scale shift that sigma makes (relative,
    and in LSB of full scale: full scale follows the rail)."""
    code = max(in_host.OFFSET_CODES)
    vos = np.asarray(samples[code]["v_rail"]) - np.asarray(samples[code]["v_ref_in"])
    sigma = float(np.std(vos, ddof=1))
    full = 2 ** sizing["bits"] - 1
    return {"code": code, "offset_sigma_v": sigma, "offset_mean_v": float(np.mean(vos)),
            "full_scale_sigma_rel": sigma / sizing["v_ref"],
            "full_scale_sigma_lsb": sigma / sizing["v_ref"] * full,
            "hand_offset_sigma_v": float(sizing["design"]["buffer_ota"]["offset_sigma_v"]),
            "offsets_v": vos.tolist()}


def offsets(sizing: dict, view: str, netlist_path: Path) -> Offsets:
    """The V-to-I's offset (the row offset_sigma_lsb) and the rail buffer's beside it, at the V-to-I's two codes."""
    vi = in_host.offsets(sizing, view, netlist_path)

    def figures(samples: dict) -> dict:
        v = vi.figures(samples)
        return {"offset_sigma_lsb": v["offset_sigma_lsb"], NAME: buffer_offset_figures(sizing, samples),
                "vtoi": v}
    return Offsets(vi.codes, vi.probes + buffer_probes(sizing, view, netlist_path), figures)
