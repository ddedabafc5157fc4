"""One slot of the cs DAC: the self-cascode strip and the switch strip with their local wiring.

Variants: `active` (a unit of some bit), `ref` (diode-connected reference; switches held off on vss) and
`dummy` (every terminal on vss), all on one geometry: they differ only in their wiring.
The slot does not know its bit: it exports ports named `<up|down>.<role>.<tag>` (role: vss, iref, iout, ioutn,
d, db) and the array runs a met1 track from each port to the bus of that role or to the ring.
"""
from patap.layout import layers as L
from patap.layout import rules as R
from patap.layout.geom import Port, Primitive, rect
from patap.layout.primitives.contact import diff_contact_row, poly_contact, poly_contact_size
from patap.layout.primitives.nfet import Nets, gate_contact_offset, nfet
from patap.layout.primitives.via_stack import mcon
from patap.layout.cell_cli import run
from .floorplan import unit_frame

VARIANTS = ("active", "ref", "dummy")


def cell_name(sizing: dict, variant: str) -> str:
    return f"{sizing['cell']}_unit_{variant}"


def unit_nets(variant: str, name: str, bit: int | None) -> dict[str, Nets]:
    """Terminal nets of the four devices of a slot, exactly as the schematic template names them."""
    vss = "vss"
    if variant == "dummy":
        return {k: Nets(vss, vss, vss, vss) for k in ("cs", "cas", "swp", "swn")}
    mid = f"{name}_mid"
    if variant == "ref":
        return {"cs": Nets(mid, "iref", vss, vss), "cas": Nets("iref", "iref", mid, vss),
                "swp": Nets(vss, vss, vss, vss), "swn": Nets(vss, vss, vss, vss)}
    x = f"{name}_x"
    return {"cs": Nets(mid, "iref", vss, vss), "cas": Nets(x, "iref", mid, vss),
            "swp": Nets("iout", f"d{bit}", x, vss), "swn": Nets("ioutn", f"db{bit}", x, vss)}


def unit(devices: dict, variant: str, name: str = "u", bit: int | None = None) -> Primitive:
    """The slot's shapes, its ports for the array, and its four device lines (nets named after `name`)."""
    if variant not in VARIANTS:
        raise ValueError(f"unit variant {variant!r}: use one of {VARIANTS}")
    f = unit_frame(devices)
    y, col = f.y, f.col
    nets = unit_nets(variant, name, bit)
    pad = poly_contact_size()
    reach = gate_contact_offset() + pad / 2
    out = Primitive()

    # strip A, one diffusion: cs (contacted source, bare drain: the STACK_MID_DIFF between the gates) under cas
    # (its bare source abuts that diffusion; contacted drain)
    cs = nfet(f.w_a, f.l_cs, name=f"{name}_cs", nets=nets["cs"], y_um=0.0, top_contact=False,
              top_ext_um=R.STACK_MID_DIFF, gate_contact="left", implant=False)
    cas = nfet(f.w_a, f.l_cas, name=f"{name}_cas", nets=nets["cas"], y_um=y["g_cas0"], bottom_contact=False,
               gate_contact=None, gate_ext_left_um=reach, implant=False)
    out.add(cs, "cs.").add(cas, "cas.")
    # both gates on one pad: a poly bar in the pad column, clear of the diffusion
    out.polygons.append(rect(col["L1"] - pad / 2, y["g_cs"], col["L1"] + pad / 2, y["g_cas"], L.POLY))

    # strip B: swp (iout strap, gate, shared x strap) under swn (gate, ioutn strap)
    swp = nfet(f.w_b, f.l_sw, name=f"{name}_swp", nets=nets["swp"], y_um=y["b_bot"], gate_contact="left",
               implant=False)
    swn_y = y["b_bot"] + 2 * R.SD_STRIPE + f.l_sw
    swn = nfet(f.w_b, f.l_sw, name=f"{name}_swn", nets=nets["swn"], y_um=swn_y, bottom_contact=False,
               gate_contact=None, gate_ext_left_um=-(col["L2"] - pad / 2), implant=False)
    out.add(swp, "swp.").add(swn, "swn.")
    out.add(poly_contact(col["L2"], y["g_swn"]), "swn.")
    out.ports["swn.gate"] = Port("swn.gate", col["L2"], y["g_swn"], L.LI)
    # the two staggered pads are closer than npc.2: one npc over both
    npc = max(R.LICON + 2 * R.NPC_ENC_POLY_LICON, R.NPC_WIDTH) / 2
    out.polygons.append(rect(col["L2"] - npc, y["g_swp"] - npc, col["L1"] + npc, y["g_swn"] + npc, L.NPC))

    # one nsdm over both strips (two would sit closer than nsd.2)
    e = R.NSDM_ENC_DIFF
    out.polygons.append(rect(-e, -e, max(f.w_a, f.w_b) + e, y["b_top"] + e, L.NSDM))

    straps = {"a0": out.ports["cs.bottom"], "a1": out.ports["cas.top"], "b0": out.ports["swp.bottom"],
              "b1": out.ports["swp.top"], "b2": out.ports["swn.top"]}
    pads = {"g": out.ports["cs.gate"], "d": out.ports["swp.gate"], "db": out.ports["swn.gate"]}

    def land(strap: str, column: str) -> Port:
        """An mcon on a strap at a track column, the li strap lengthened to reach it if needed."""
        s = straps[strap]
        x = col[column]
        lo, hi = s.x_span
        if x + R.MCON / 2 > hi:
            out.polygons.append(rect(hi - R.LI_WIDTH, s.y - R.LICON / 2, x + R.MCON / 2, s.y + R.LICON / 2, L.LI))
        if x - R.MCON / 2 < lo - 1e-9:     # both on the grid: what is left is float rounding
            raise ValueError(f"unit: column {column} at x={x} lies left of strap {strap} (li from {lo})")
        out.add(mcon(x, s.y))
        return Port(strap, x, s.y, L.MET1)

    def land_pad(which: str) -> Port:
        p = pads[which]
        out.add(mcon(p.x, p.y))
        return Port(which, p.x, p.y, L.MET1)

    def link(a: Port, b: Port) -> None:
        """A met1 strap along one column between two landings."""
        half_w = R.TRACK_WIDTH / 2
        end = R.MCON / 2 + R.MET1_MCON_ENC_END
        out.polygons.append(rect(a.x - half_w, min(a.y, b.y) - end, a.x + half_w, max(a.y, b.y) + end, L.MET1))

    ports: dict[str, Port] = {}
    ports["down.vss.a0"] = land("a0", "R0")
    if variant == "active":
        ports["down.iref.g"] = land_pad("g")
        link(land("a1", "R1"), land("b1", "R1"))
        ports["up.iout.b0"] = land("b0", "R0")
        ports["up.ioutn.b2"] = land("b2", "R2")
        ports["up.d.g"] = land_pad("d")
        ports["up.db.g"] = land_pad("db")
    else:
        if variant == "ref":
            ports["down.iref.g"] = land_pad("g")
            ports["down.iref.a1"] = land("a1", "R2")     # diode: the cascode drain is iref
        else:
            ports["down.vss.g"] = land_pad("g")
            link(land("a1", "R1"), land("b1", "R1"))
            # the schematic ties the dummy's stack node to vss too: contact the shared diffusion (STACK_MID_DIFF
            # is a contacted S/D stripe: licon.11 to both gates) and strap it to the source
            mid_y = R.snap((y["g_cs1"] + y["g_cas0"]) / 2)
            out.add(diff_contact_row(0.0, f.w_a, mid_y, name="mid"), "cs.")
            straps["mid"] = out.ports["cs.mid"]
            link(land("mid", "R0"), ports["down.vss.a0"])
        b0, b1, b2 = land("b0", "R0"), land("b1", "R0"), land("b2", "R0")
        link(b0, b2)
        ports["up.vss.b0"] = b0
        ports["up.vss.d"] = land_pad("d")
        ports["up.vss.db"] = land_pad("db")
    # keep the device ports (for tests) but name the routing ports as the array reads them
    for key, port in ports.items():
        out.ports[key] = Port(key, port.x, port.y, port.layer)
    return out


def draw(sizing: dict, variant: str) -> "gdstk.Cell":
    """The slot cell of one variant."""
    return unit(sizing["devices"], variant).to_cell(cell_name(sizing, variant))


def main(argv: list[str] | None = None) -> int:
    return run("Draw one cs DAC slot cell.", draw, VARIANTS, argv)


if __name__ == "__main__":
    raise SystemExit(main())
