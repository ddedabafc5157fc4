"""The routing channel between cells placed side by side in a DAC's top (r2r's and string's): one vertical met1
track a net that crosses, and a met2 stub from every place the net leaves a cell to its track, a via there.

    stubs[net] = [(x, y), ...]   where the net leaves a cell at height y: x left of the net's track is the end of
                                 the cell's own metal (the stub runs from there to the track); x right of it is the
                                 left end of a pin on a cell's bus (the stub overlaps the pin's length of the bus)
"""
from __future__ import annotations

from . import layers as L
from . import rules as R
from .geom import Primitive, rect
from .primitives.via_stack import via

VIA_HALF_ALONG = R.VIA / 2 + R.MET2_VIA_ENC_END       # a via's met2 beyond its centre along a stub
TRACK_END = R.VIA / 2 + R.MET1_VIA_ENC_END            # a track's met1 beyond its last via


def tracks(x_first: float, nets: tuple[str, ...]) -> dict[str, float]:
    """Each net's track centre, left to right from x_first, a track pitch apart."""
    return {net: R.snap(x_first + i * R.TRACK_PITCH) for i, net in enumerate(nets)}


def channel(track_x: dict[str, float], stubs: dict[str, list[tuple[float, float]]]) -> Primitive:
    out = Primitive()
    for net, ends in stubs.items():
        if net not in track_x or not ends:
            raise ValueError(f"channel: net {net!r} has no track or no place it leaves a cell")
        x = track_x[net]
        ys = [y for _, y in ends]
        out.polygons.append(rect(x - R.TRACK_WIDTH / 2, min(ys) - TRACK_END, x + R.TRACK_WIDTH / 2,
                                 max(ys) + TRACK_END, L.MET1))
        for x_end, y in ends:
            if x_end < x:          # a cell's metal, left of its track
                out.polygons.append(rect(x_end, y - R.BUS_WIDTH / 2, x + VIA_HALF_ALONG, y + R.BUS_WIDTH / 2, L.MET2))
            else:                  # a pin at the left end of a bus, right of the track
                out.polygons.append(rect(x - VIA_HALF_ALONG, y - R.BUS_WIDTH / 2, x_end + R.PIN_LENGTH,
                                         y + R.BUS_WIDTH / 2, L.MET2))
            out.add(via(x, y))
    return out


def bus_onto_ring(x_edge: float, y: float, x_side: float) -> Primitive:
    """A cell's met2 bus that ends at its box's right edge x_edge (its last PIN_LENGTH there) run on right onto the
    met1 of a ring side centred on x_side, a via there."""
    out = Primitive()
    out.polygons.append(rect(x_edge - R.PIN_LENGTH, y - R.BUS_WIDTH / 2, x_side + VIA_HALF_ALONG,
                             y + R.BUS_WIDTH / 2, L.MET2))
    out.add(via(x_side, y))
    return out
