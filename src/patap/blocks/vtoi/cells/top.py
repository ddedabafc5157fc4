"""The V-to-I top cell (named sizing["cell"]): the two rows and R_vi's row (references), the routing channel
(met2 buses, met1 columns, vias), the p+ tap ring, the pins and the labels of the internal nets.

Pins: a met2 pin at the left end of the vdd, vin, iref, iout and vbp buses, ONE vss pin on the ring's met1 (the
vss bus joins the ring at its left side). Labels without pin shapes name x, gate, tail and d1 (the benches read
v(x) and v(gate) on the extracted netlists).

Without its own ring (plan.own_ring false) vss leaves the cell at the right edge of its ring box, where a parent
takes it on to its own ring: the vss bus (met2, the vss pin at its right end) and R_vi's bottom heads (met1)
run right to that edge, and a met1 riser right of R_vi's rpm joins the two inside the cell.
"""
import gdstk

from patap.blocks.vtoi import PINS
from patap.layout import layers as L
from patap.layout import rules as R
from patap.layout.geom import Primitive, rect
from patap.layout.primitives.pin import pin
from patap.layout.primitives.tap_ring import tap_ring
from patap.layout.primitives.via_stack import via
from patap.layout.cell_cli import run
from . import part
from .floorplan import LABELS, Plan, plan

VIA_HALF_ALONG = R.VIA / 2 + R.MET2_VIA_ENC_END        # a via's met2 beyond its centre along the bus


def channel(p: Plan, pins=PINS, labels=LABELS) -> Primitive:
    """Columns from every terminal to its bus, a via on each bus, and the buses over their columns. Columns of one
    net closer than a track pitch (a row P and a row N terminal of one net can meet so) share one via and are
    bridged with met1 where their runs overlap: two vias or two met1 edges that close would break via.2/m1.2.
    pins: the nets whose buses run on left to p.bus_x0 (where their pins go); labels: the nets named by a text
    label on their bus (the V-to-I's by default; another cell drawn on the same plan gives its own). vss runs on
    left onto the ring's met1 (one via), or, with no ring of the cell's own, right to its ring box's edge."""
    out = Primitive()
    end = R.VIA / 2 + R.MET1_VIA_ENC_END
    half = R.TRACK_WIDTH / 2
    xs: dict[str, list[float]] = {}
    by_net: dict[str, list] = {}
    for c in p.columns:
        y_bus = p.bus_y[c.net]
        lo, hi = min(c.y_port, y_bus - end), max(c.y_port, y_bus + end)
        out.polygons.append(rect(c.x - half, lo, c.x + half, hi, L.MET1))
        by_net.setdefault(c.net, []).append((c.x, lo, hi))
        xs.setdefault(c.net, []).append(c.x)
    for net, cols in by_net.items():
        cols.sort()
        last_via = None
        for i, (x, lo, hi) in enumerate(cols):
            if i and x - cols[i - 1][0] < R.TRACK_PITCH - 1e-9:
                px, plo, phi = cols[i - 1]
                y0, y1 = max(lo, plo), min(hi, phi)
                if y1 > y0 and x > px:
                    out.polygons.append(rect(px, y0, x, y1, L.MET1))
            if last_via is None or x - last_via >= R.TRACK_PITCH - 1e-9:
                out.add(via(x, p.bus_y[net]))
                last_via = x
    ring_left = p.ring[0] - R.TAP_RING_WIDTH / 2
    for net, y in p.bus_y.items():
        x0 = min(xs.get(net, [])) - VIA_HALF_ALONG
        x1 = max(xs.get(net, [])) + VIA_HALF_ALONG
        if net in pins:
            x0 = min(x0, p.bus_x0)
        if net == "vss" and p.own_ring:    # on to the ring's left side: one via onto its met1
            x0 = ring_left - VIA_HALF_ALONG
            out.add(via(ring_left, y))
        elif net == "vss":                 # right to the box's edge: the parent runs it on to its ring
            x1 = p.ring[2]
        out.polygons.append(rect(x0, y - R.BUS_WIDTH / 2, x1, y + R.BUS_WIDTH / 2, L.MET2))
        if net in labels:
            out.labels.append(gdstk.Label(net, (R.snap(x0 + VIA_HALF_ALONG), y), layer=L.MET2_LABEL[0],
                                          texttype=L.MET2_LABEL[1]))
    return out


def top(sizing: dict) -> tuple[Primitive, Plan]:
    p = plan(sizing)
    out = channel(p)
    half = R.TRACK_WIDTH / 2
    for net in PINS:
        if net == "vss":
            continue
        y = p.bus_y[net]
        out.add(pin(net, p.bus_x0, y - R.BUS_WIDTH / 2, p.bus_x0 + R.PIN_LENGTH, y + R.BUS_WIDTH / 2, "met2"))
    if not p.own_ring:
        # R_vi's bottom heads (vss) right to the box's edge, and up to the vss bus on a met1 riser in the rpm's
        # RES_HPO_RING_SPACE (the cell's vss is one net inside the cell); the vss pin at the bus's right end
        x_r = R.snap(p.rvi.ports["rpm_ur"].x + R.RES_HPO_RING_SPACE / 2)
        if max(c.x for c in p.columns) + R.TRACK_PITCH > x_r - 1e-9 or x_r + half > p.ring[2] - 1e-9:
            raise ValueError("vtoi layout: no room for the vss riser right of R_vi's row and of the channel's columns")
        y_bus = p.bus_y["vss"]
        for x, y in p.vss_links:
            out.polygons.append(rect(x - half, y - half, p.ring[2], y + half, L.MET1))
        y_low = min(y for _, y in p.vss_links)
        out.polygons.append(rect(x_r - half, y_low - half, x_r + half, y_bus + R.VIA / 2 + R.MET1_VIA_ENC_END,
                                 L.MET1))
        out.add(via(x_r, y_bus))
        out.add(vss_pin_on_bus(p))
        return out, p
    ring = tap_ring(*p.ring)
    out.polygons += ring.polygons
    # R_vi's bottom heads (vss) straight down onto the ring's met1
    for x, y in p.vss_links:
        out.polygons.append(rect(x - half, p.ring[1] - R.TAP_RING_WIDTH / 2, x + half, y, L.MET1))
    r = ring.ports["ring"]
    t = R.TAP_RING_WIDTH
    out.add(pin("vss", r.x - R.PIN_LENGTH / 2, r.y - t / 2, r.x + R.PIN_LENGTH / 2, r.y + t / 2, "met1"))
    return out, p


def vss_pin_on_bus(p) -> Primitive:
    """A cell without its own ring: its vss pin on the vss bus's right end (where the parent takes it on)."""
    y = p.bus_y["vss"]
    return pin("vss", p.ring[2] - R.PIN_LENGTH, y - R.BUS_WIDTH / 2, p.ring[2], y + R.BUS_WIDTH / 2, "met2")


def expected_devices(sizing: dict) -> list[str]:
    """The device lines the drawn cell must extract to, from the primitives' own SPICE (flat)."""
    p = plan(sizing)
    return p.pmos.spice + p.nmos.spice + p.rvi.spice


def draw(sizing: dict) -> gdstk.Cell:
    shapes, _ = top(sizing)
    cell = shapes.to_cell(sizing["cell"])
    for name in part.PARTS:
        cell.add(gdstk.Reference(part.cell_name(sizing, name), (0.0, 0.0)))
    return cell


def main(argv: list[str] | None = None) -> int:
    return run("Draw the V-to-I top cell: channel, ring, pins.", draw, None, argv)


if __name__ == "__main__":
    raise SystemExit(main())
