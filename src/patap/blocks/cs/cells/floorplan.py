"""Where everything of the cs DAC sits, computed once from sizing.json; every cell of the DAC reads it here.

A unit slot, local x from the left edge of its diffusion, y from the bottom of the cascode strip:

    strip B (switches)   iout | G_swp | x | G_swn | ioutn      gate pads on the left, staggered
    strip A (self-cascode) vss | G_cs | mid | G_cas | x         one gate pad on the left for both gates

Gate contacts are all on the left so that the S/D li straps can run right to the met1 track columns R0..R2.
met1 runs vertically (tracks), met2 horizontally (buses): iref below the row, the rest above it; the vss tracks
run on to the met1 of the tap ring.
"""
from dataclasses import dataclass, field

from patap.layout import rules as R
from patap.layout.primitives.contact import diff_contact_li_span, poly_contact_size
from patap.layout.primitives.nfet import gate_contact_offset


def unit_names(sizing: dict) -> list[dict]:
    """Slots left to right: a dummy at each end round the units in sizing's row order."""
    n_dummy = sizing["n_dummy"]
    if n_dummy % 2:
        raise ValueError(f"cs layout: n_dummy={n_dummy}; the row takes the same number of dummies at each end")
    half = n_dummy // 2
    slots = [{"name": f"dum{i}", "kind": "dummy", "bit": None} for i in range(half)]
    for u in sorted(sizing["units"], key=lambda u: u["slot"]):
        slots.append({"name": u["name"], "kind": "ref" if u["name"] == "ref" else "active", "bit": u["bit"]})
    slots += [{"name": f"dum{half + i}", "kind": "dummy", "bit": None} for i in range(half)]
    return slots


@dataclass
class UnitFrame:
    """y of every strip edge and the x of every track column inside one slot (local coordinates)."""
    w_a: float
    w_b: float
    l_cs: float
    l_cas: float
    l_sw: float
    y: dict = field(default_factory=dict)
    col: dict = field(default_factory=dict)


def unit_frame(devices: dict) -> UnitFrame:
    cs, cas, sw = devices["cs"], devices["cas"], devices["sw"]
    if abs(cs["w"] - cas["w"]) > 1e-9:
        raise ValueError(f"cs layout: cs w={cs['w']} and cas w={cas['w']} share one strip and must be equal")
    f = UnitFrame(w_a=R.snap(cs["w"]), w_b=R.snap(sw["w"]), l_cs=R.snap(cs["l"]), l_cas=R.snap(cas["l"]),
                  l_sw=R.snap(sw["l"]))
    y = f.y
    y["a0"] = R.SD_STRIPE / 2                                   # vss strap
    y["g_cs0"] = R.SD_STRIPE
    y["g_cs1"] = y["g_cs0"] + f.l_cs
    y["g_cas0"] = y["g_cs1"] + R.STACK_MID_DIFF                 # the shared cs/cas diffusion between the gates
    y["g_cas1"] = y["g_cas0"] + f.l_cas
    y["a1"] = y["g_cas1"] + R.SD_STRIPE / 2                     # cascode drain strap (x)
    y["a_top"] = y["g_cas1"] + R.SD_STRIPE
    y["b_bot"] = y["a_top"] + R.STRIP_SPACE
    y["b0"] = y["b_bot"] + R.SD_STRIPE / 2                      # iout strap
    y["g_swp"] = y["b_bot"] + R.SD_STRIPE + f.l_sw / 2
    y["b1"] = y["b_bot"] + 1.5 * R.SD_STRIPE + f.l_sw           # switch sources (x)
    y["g_swn"] = y["b_bot"] + 2 * R.SD_STRIPE + 1.5 * f.l_sw
    y["b2"] = y["b_bot"] + 2.5 * R.SD_STRIPE + 2 * f.l_sw       # ioutn strap
    y["b_top"] = y["b_bot"] + 3 * R.SD_STRIPE + 2 * f.l_sw
    y["g_cs"] = (y["g_cs0"] + y["g_cs1"]) / 2
    y["g_cas"] = (y["g_cas0"] + y["g_cas1"]) / 2
    for k in list(y):
        y[k] = R.snap(y[k])
    col = f.col
    col["L1"] = R.snap(-gate_contact_offset())                  # gate pads of G_cs and G_swp
    col["L2"] = R.snap(col["L1"] - poly_contact_size() - R.POLY_SPACE)   # gate pad of G_swn, staggered
    # R0: one track pitch right of the pad column, and on the li straps of both strips (each starts where its own
    # centred cut row does) so that its mcons need no li extension
    li_x0 = max(diff_contact_li_span(0.0, w)[0] for w in (f.w_a, f.w_b))
    col["R0"] = R.snap(max(col["L1"] + R.TRACK_PITCH, li_x0 + R.MCON / 2))
    col["R1"] = R.snap(col["R0"] + R.TRACK_PITCH)
    col["R2"] = R.snap(col["R1"] + R.TRACK_PITCH)
    return f


@dataclass
class Floorplan:
    """The whole DAC: slot pitch, bus rows, ring box."""
    frame: UnitFrame
    slots: list
    pitch: float
    bus_y: dict
    ring: tuple          # inner box of the tap ring (x0, y0, x1, y1)
    bus_x: tuple         # x extent of the met2 buses
    top_buses: list


def bus_order(bits: int) -> list[str]:
    """Top buses from the row upwards: outputs nearest the switches, then each bit's pair."""
    names = ["iout", "ioutn"]
    for b in range(bits):
        names += [f"d{b}", f"db{b}"]
    return names


def floorplan(sizing: dict, pitch: float, unit_extent: tuple[float, float, float, float]) -> Floorplan:
    """Place the slots at `pitch` (from the unit's own geometry) and the buses and ring round them.

    unit_extent: (x0, y0, x1, y1) of everything a unit draws, local coordinates.
    """
    frame = unit_frame(sizing["devices"])
    slots = unit_names(sizing)
    ux0, uy0, ux1, uy1 = unit_extent
    via_half = R.VIA / 2 + R.MET1_VIA_ENC_END                    # met1 beyond a via's centre along a track
    bus_y = {"iref": R.snap(-(R.BUS_WIDTH / 2 + R.BUS_SPACE))}
    names = bus_order(sizing["bits"])
    first = frame.y["b_top"] + R.BUS_SPACE + R.BUS_WIDTH / 2
    for i, name in enumerate(names):
        bus_y[name] = R.snap(first + i * R.BUS_PITCH)
    row_x0 = ux0
    row_x1 = (len(slots) - 1) * pitch + ux1
    bus_x = (R.snap(frame.col["L2"] - R.TRACK_WIDTH / 2), R.snap((len(slots) - 1) * pitch + frame.col["R2"]
                                                                  + R.TRACK_WIDTH / 2))
    bottom = min(uy0 - R.ROUTE_CLEARANCE, bus_y["iref"] - via_half - R.MET1_SPACE - R.ROUTE_CLEARANCE,
                 -R.RING_TO_DIFF)
    top = max(uy1 + R.ROUTE_CLEARANCE, bus_y[names[-1]] + via_half + R.MET1_SPACE + R.ROUTE_CLEARANCE,
              frame.y["b_top"] + R.RING_TO_DIFF)
    left = min(row_x0 - R.ROUTE_CLEARANCE, bus_x[0] - R.ROUTE_CLEARANCE, -R.RING_TO_DIFF)
    right = max(row_x1 + R.ROUTE_CLEARANCE, bus_x[1] + R.ROUTE_CLEARANCE)
    ring = tuple(R.snap(v) for v in (left, bottom, right, top))
    return Floorplan(frame=frame, slots=slots, pitch=pitch, bus_y=bus_y, ring=ring, bus_x=bus_x,
                     top_buses=names)
