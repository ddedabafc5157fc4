"""A multi-finger nfet_01v8 or pfet_01v8 in one diffusion, channel along y (as nfet.py).

The diffusion is W wide in x. From the bottom up: stripe 0, finger 0, stripe 1, ... finger n-1, stripe n; every
stripe is a contacted S/D stripe (SD_STRIPE, a licon row under an li strap) and every finger a horizontal gate of
length L. Finger i is a device (by name) whose drain and source are stripes i and i+1, in either order.

Gates: the fingers of the first gate net (in finger order) join one vertical poly bar on the left, those of a
second gate net one on the right; a finger stops at its end-cap on the other side. Each bar has its poly contact
(licon, npc, li pad, mcon) level with the outermost stripe on the `toward` side.

Stripes: each stripe net has one vertical met1 column over the diffusion with an mcon on each stripe of its own net
only. Every column (stripe and gate) runs on to one edge line on the `toward` side, WELL_RING_CLEARANCE beyond the
drawn extent, so a ring whose inner edge is on that line lets the columns cross it (an li-only ring).

No well and no body tie here: the caller draws the tap ring (and for pfets the nwell, see pfet.py). Magic writes one
device line a finger; netgen's sky130A setup adds the W of parallel fingers, and the schematic writes
`m=N mult=N` (see `spice_line`).
"""
from dataclasses import dataclass

from .. import layers as L
from .. import rules as R
from ..geom import Port, Primitive, bbox, centred, fmt_um, rect
from .contact import diff_contact_li_span, diff_contact_row, poly_contact

KINDS = {
    # kind: (model, implant layer, implant over diff, W minimum, L minimum)
    "nfet": ("sky130_fd_pr__nfet_01v8", L.NSDM, R.NSDM_ENC_DIFF, R.NFET_W_MIN, R.NFET_L_MIN),
    "pfet": ("sky130_fd_pr__pfet_01v8", L.PSDM, R.PSDM_ENC_DIFF, R.PFET_W_MIN, R.PFET_L_MIN),
}
TOWARD = ("up", "down")


@dataclass(frozen=True)
class Device:
    """One schematic device: its instance name without the X and its four nets."""
    name: str
    d: str
    g: str
    s: str
    b: str


def model(kind: str) -> str:
    if kind not in KINDS:
        raise ValueError(f"mos kind {kind!r}: use one of {sorted(KINDS)}")
    return KINDS[kind][0]


def spice_line(kind: str, device: Device, w_um: float, l_um: float, fingers: int = 1) -> str:
    """The schematic's device line (macro `fet` of the vtoi template): m=N mult=N for N parallel fingers."""
    line = (f"X{device.name} {device.d} {device.g} {device.s} {device.b} {model(kind)} "
            f"w={fmt_um(w_um)} l={fmt_um(l_um)}")
    return line + (f" m={fingers} mult={fingers}" if fingers > 1 else "")


def _first_seen(items) -> list:
    out = []
    for item in items:
        if item not in out:
            out.append(item)
    return out


def _check(kind: str, w_um: float, l_um: float, stripes: list[str], fingers: list[str],
           devices: dict[str, Device], toward: str) -> None:
    model(kind)
    w_min, l_min = KINDS[kind][3], KINDS[kind][4]
    if toward not in TOWARD:
        raise ValueError(f"mos_stack: toward must be one of {TOWARD}, not {toward!r}")
    if w_um < w_min - 1e-9:
        raise ValueError(f"mos_stack {kind}: w={w_um} um is below the {model(kind)} minimum width {w_min} um")
    if l_um < l_min - 1e-9:
        raise ValueError(f"mos_stack {kind}: l={l_um} um is below the {model(kind)} minimum length {l_min} um")
    for what, value in (("w", w_um), ("l", l_um)):
        if abs(R.snap(value) - value) > 1e-9:
            raise ValueError(f"mos_stack {kind}: {what}={value} um is off the {R.GRID} um grid")
    if not fingers:
        raise ValueError("mos_stack: no fingers")
    if len(stripes) != len(fingers) + 1:
        raise ValueError(f"mos_stack: {len(fingers)} fingers need {len(fingers) + 1} stripes, got {len(stripes)}")
    for i, name in enumerate(fingers):
        if name not in devices:
            raise ValueError(f"mos_stack: finger {i} ({name!r}) is not one of the devices {sorted(devices)}")
        dev = devices[name]
        if {stripes[i], stripes[i + 1]} != {dev.d, dev.s}:
            raise ValueError(f"mos_stack: finger {i} ({name}) lies between stripes {stripes[i]!r} and "
                             f"{stripes[i + 1]!r}, but {name} has d={dev.d!r}, s={dev.s!r}")
    for key, dev in devices.items():
        if key != dev.name:
            raise ValueError(f"mos_stack: device key {key!r} differs from its name {dev.name!r}")
        if key not in fingers:
            raise ValueError(f"mos_stack: device {key!r} has no finger")


def _columns(nets: list[str], x0: float, w_um: float, column_x: dict[str, float] | None,
             li_span: tuple[float, float]) -> dict[str, float]:
    """Centre x of each stripe net's column: given (relative to the diffusion's left edge) or spread evenly."""
    if column_x is None:
        xs = {net: R.snap(x0 + w_um * (i + 0.5) / len(nets)) for i, net in enumerate(nets)}
    else:
        unknown = sorted(set(column_x) - set(nets))
        missing = [n for n in nets if n not in column_x]
        if unknown or missing:
            raise ValueError(f"mos_stack: column_x must give exactly the stripe nets {nets}; "
                             f"unknown {unknown}, missing {missing}")
        xs = {net: R.snap(x0 + column_x[net]) for net in nets}
    lo, hi = li_span[0] + R.MCON / 2, li_span[1] - R.MCON / 2
    order = sorted(xs, key=xs.get)
    need = (len(nets) - 1) * R.TRACK_PITCH + R.MCON
    for net in order:
        if not lo - 1e-9 <= xs[net] <= hi + 1e-9:
            raise ValueError(f"mos_stack: W={w_um} um is too narrow for {len(nets)} met1 columns (the mcons need "
                             f"{need:.3f} um of li strap, the stripes have {li_span[1] - li_span[0]:.3f}); "
                             f"column {net!r} at x={xs[net] - x0:.3f} lies off the li strap")
    for a, b in zip(order, order[1:]):
        if xs[b] - xs[a] < R.TRACK_PITCH - 1e-9:
            raise ValueError(f"mos_stack: W={w_um} um is too narrow for {len(nets)} met1 columns: {a!r} and "
                             f"{b!r} are {xs[b] - xs[a]:.3f} um apart, met1 needs a {R.TRACK_PITCH} um pitch")
    return xs


def mos_stack(kind: str, w_um: float, l_um: float, stripes: list[str], fingers: list[str],
              devices: dict[str, Device], *, x_um: float = 0.0, y_um: float = 0.0, toward: str = "up",
              column_x: dict[str, float] | None = None) -> Primitive:
    """The stack with its diffusion's lower-left corner at (x, y).

    Ports: `sd:<net>` for each stripe column and `g:<net>` for each gate column (Port name = the net, x = the
    column's centre, y = the common edge line, met1; the column's met1 ends on that line), and `ll` / `ur`: the
    drawn extent without the columns' run-out to the edge line (the edge line is WELL_RING_CLEARANCE beyond it on
    the `toward` side). Also, on li: `stripe<i>` (stripe i's strap, with its x extent) and `pad:<net>` (a gate
    contact's pad). spice: one line a device, in the order of `devices`.
    """
    _check(kind, w_um, l_um, stripes, fingers, devices, toward)
    _, implant, implant_enc, _, _ = KINDS[kind]
    up = toward == "up"
    n = len(fingers)
    x0, x1 = R.snap(x_um), R.snap(x_um + w_um)
    y0 = R.snap(y_um)
    pitch = R.SD_STRIPE + l_um
    stripe_y = [R.snap(y0 + i * pitch + R.SD_STRIPE / 2) for i in range(n + 1)]     # stripe centres
    gate_y = [(R.snap(y0 + i * pitch + R.SD_STRIPE), R.snap(y0 + i * pitch + R.SD_STRIPE + l_um))
              for i in range(n)]
    y1 = R.snap(y0 + (n + 1) * R.SD_STRIPE + n * l_um)

    out = Primitive()
    out.polygons.append(rect(x0, y0, x1, y1, L.DIFF))
    out.polygons.append(rect(x0 - implant_enc, y0 - implant_enc, x1 + implant_enc, y1 + implant_enc, implant))
    for i, yc in enumerate(stripe_y):
        out.add(diff_contact_row(x0, x1, yc, name=f"stripe{i}"))
    li_span = diff_contact_li_span(x0, x1)

    # gates: one bar a gate net, the first on the left, the second on the right
    gate_nets = _first_seen(devices[f].g for f in fingers)
    if len(gate_nets) > 2:
        raise ValueError(f"mos_stack: {len(gate_nets)} gate nets {gate_nets}; a stack joins at most two "
                         f"(one bar each side)")
    bars = {gate_nets[0]: R.snap(x0 - R.GATE_BAR_GAP - R.GATE_BAR_WIDTH / 2)}
    if len(gate_nets) == 2:
        bars[gate_nets[1]] = R.snap(x1 + R.GATE_BAR_GAP + R.GATE_BAR_WIDTH / 2)
    contact_y = stripe_y[-1] if up else stripe_y[0]
    half_bar = R.GATE_BAR_WIDTH / 2
    for net, bx in bars.items():
        left = bx < x0
        own = [i for i, f in enumerate(fingers) if devices[f].g == net]
        for i in own:
            g0, g1 = gate_y[i]
            if left:
                out.polygons.append(rect(bx - half_bar, g0, x1 + R.GATE_ENDCAP, g1, L.POLY))
            else:
                out.polygons.append(rect(x0 - R.GATE_ENDCAP, g0, bx + half_bar, g1, L.POLY))
        lo = min(gate_y[own[0]][0], contact_y - half_bar)
        hi = max(gate_y[own[-1]][1], contact_y + half_bar)
        out.polygons.append(rect(bx - half_bar, lo, bx + half_bar, hi, L.POLY))
        out.add(poly_contact(bx, contact_y, name=f"pad:{net}"))
        out.polygons.append(centred(bx, contact_y, R.MCON, R.MCON, L.MCON))
    bx0, by0, bx1, by1 = (R.snap(v) for v in bbox(out.polygons))
    edge = R.snap(by1 + R.WELL_RING_CLEARANCE) if up else R.snap(by0 - R.WELL_RING_CLEARANCE)

    def column(x: float, y_from: float) -> None:
        """met1 column from an mcon at y_from (with m1.5 end enclosure beyond it) to the edge line."""
        end = R.MCON / 2 + R.MET1_MCON_ENC_END
        a, b = (y_from - end, edge) if up else (edge, y_from + end)
        out.polygons.append(rect(x - R.TRACK_WIDTH / 2, a, x + R.TRACK_WIDTH / 2, b, L.MET1))

    stripe_nets = _first_seen(stripes)
    xs = _columns(stripe_nets, x0, w_um, column_x, li_span)
    for net in stripe_nets:
        own = [stripe_y[i] for i, s in enumerate(stripes) if s == net]
        for yc in own:
            out.polygons.append(centred(xs[net], yc, R.MCON, R.MCON, L.MCON))
        column(xs[net], min(own) if up else max(own))
        out.ports[f"sd:{net}"] = Port(net, xs[net], edge, L.MET1)
    for net, bx in bars.items():
        column(bx, contact_y)
        out.ports[f"g:{net}"] = Port(net, bx, edge, L.MET1)
    out.ports["ll"] = Port("ll", bx0, by0, L.DIFF)
    out.ports["ur"] = Port("ur", bx1, by1, L.DIFF)
    for name, dev in devices.items():
        out.spice.append(spice_line(kind, dev, w_um, l_um, fingers.count(name)))
    return out


def edge_line(stack: Primitive) -> float:
    """The y on which every column of a stack (or of a pfet) ends."""
    ports = [p for key, p in stack.ports.items() if key.startswith(("sd:", "g:"))]
    if not ports:
        raise ValueError("edge_line: no sd:/g: ports")
    return ports[0].y
