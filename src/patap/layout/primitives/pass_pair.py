"""Two pass devices (nfet_01v8 or pfet_01v8) sharing their output stripe: one half of a level of a transmission-gate
tree, channel along x.

Along x, on one diffusion W tall: [stripe a][gate a][out][gate b][stripe b]. Stripe a and stripe b are contacted
S/D stripes (SD_STRIPE wide) centred on x_a and x_b; the out region between the gates runs as long as x_a and x_b
ask, contacted all along. Every stripe carries licons under an li strap that covers them by li.5 across the channel
(so none is needed along it: the straps of neighbouring stripes keep li.3). Gate a runs from its bus on one side
(`a_down`: below the diffusion) across it to an end-cap; gate b the other way. The caller draws the two buses the
gates reach (`bus_reach` beyond the diffusion edge) and the mcons on the straps (ports `a`, `out`, `b`: the straps'
centres; `out` also with its x extent).

Magic writes one device line a gate; the two lines here are the schematic's (X<name> d g s b model w= l=), d the
output and s the input.
"""
from .. import layers as L
from .. import rules as R
from ..geom import Port, Primitive, cut_row, fmt_um, rect

KINDS = {"nfet": ("sky130_fd_pr__nfet_01v8", L.NSDM, R.NSDM_ENC_DIFF),
         "pfet": ("sky130_fd_pr__pfet_01v8", L.PSDM, R.PSDM_ENC_DIFF)}


def implant_layer(kind: str) -> tuple[tuple[int, int], float]:
    """(implant layer, its enclosure of the diffusion) of a kind."""
    return KINDS[kind][1], KINDS[kind][2]


def spice_line(kind: str, name: str, d: str, g: str, s: str, b: str, w_um: float, l_um: float) -> str:
    return f"X{name} {d} {g} {s} {b} {KINDS[kind][0]} w={fmt_um(w_um)} l={fmt_um(l_um)}"


def stripe_pitch(l_um: float) -> float:
    """The least distance from an input stripe's centre to the next contact's centre across one gate."""
    return R.snap(R.SD_STRIPE + l_um)


def pass_pair(kind: str, w_um: float, l_um: float, x_a: float, x_b: float, y_um: float, *,
              names: tuple[str, str], nets: dict[str, str], a_down: bool, bus_reach: float,
              implant: bool = True) -> Primitive:
    """The pair with its diffusion from y to y + w. nets: a, b (the inputs), out, g_a, g_b (the gates), body.
    implant=False leaves nsdm/psdm to the caller (a row of pairs closer than nsd.2/psd.2 draws one over all)."""
    if kind not in KINDS:
        raise ValueError(f"pass_pair: kind {kind!r}; use one of {sorted(KINDS)}")
    if w_um < R.NFET_W_MIN - 1e-9 or l_um < R.NFET_L_MIN - 1e-9:
        raise ValueError(f"pass_pair: w={w_um} l={l_um} um is below the minimum w {R.NFET_W_MIN}, l {R.NFET_L_MIN}")
    if x_b - x_a < 2 * stripe_pitch(l_um) - 1e-9:
        raise ValueError(f"pass_pair: its inputs {x_b - x_a:.3f} um apart leave no contacted output between "
                         f"the gates (at least {2 * stripe_pitch(l_um):.3f})")
    if bus_reach < R.GATE_ENDCAP + R.POLY_SPACE - 1e-9:
        raise ValueError(f"pass_pair: a bus {bus_reach} um from the diffusion comes within poly.2 of the other "
                         f"gate's end-cap")
    model, layer, enc = KINDS[kind]
    half = R.SD_STRIPE / 2
    x0, x1 = R.snap(x_a - half), R.snap(x_b + half)
    y0, y1 = R.snap(y_um), R.snap(y_um + w_um)
    ga = (R.snap(x_a + half), R.snap(x_a + half + l_um))
    gb = (R.snap(x_b - half - l_um), R.snap(x_b - half))
    out = Primitive()
    out.polygons.append(rect(x0, y0, x1, y1, L.DIFF))
    if implant:
        out.polygons.append(rect(x0 - enc, y0 - enc, x1 + enc, y1 + enc, layer))
    below, above = R.snap(y0 - bus_reach), R.snap(y1 + bus_reach)
    cap_lo, cap_hi = R.snap(y0 - R.GATE_ENDCAP), R.snap(y1 + R.GATE_ENDCAP)
    a_span, b_span = ((below, cap_hi), (cap_lo, above)) if a_down else ((cap_lo, above), (below, cap_hi))
    out.polygons.append(rect(ga[0], a_span[0], ga[1], a_span[1], L.POLY))
    out.polygons.append(rect(gb[0], b_span[0], gb[1], b_span[1], L.POLY))
    yc = R.snap((y0 + y1) / 2)
    li_half = R.LICON / 2 + R.LI_LICON_ENC_END            # li.5 across the channel

    def strap(xs: list[float]) -> tuple[float, float]:
        for x in xs:
            out.polygons.append(rect(x - R.LICON / 2, yc - R.LICON / 2, x + R.LICON / 2, yc + R.LICON / 2, L.LICON))
        # li.6: a strap over one licon is widened by a grid step each side to pass the minimum area
        grow = R.GRID if len(xs) == 1 else 0.0
        lo, hi = R.snap(xs[0] - R.LICON / 2 - grow), R.snap(xs[-1] + R.LICON / 2 + grow)
        out.polygons.append(rect(lo, yc - li_half, hi, yc + li_half, L.LI))
        return lo, hi

    strap([R.snap(x_a)])
    strap([R.snap(x_b)])
    x_out = R.snap((ga[1] + gb[0]) / 2)
    if gb[0] - ga[1] < R.SD_STRIPE + R.LICON + R.LICON_SPACE - 1e-9:      # room for one licon: at the centre
        span = strap([x_out])
    else:
        span = strap(cut_row(ga[1], gb[0], R.LICON, R.LICON_SPACE, R.LICON_GATE_SPACE))
    out.ports["a"] = Port(nets["a"], R.snap(x_a), yc, L.LI)
    out.ports["b"] = Port(nets["b"], R.snap(x_b), yc, L.LI)
    out.ports["out"] = Port(nets["out"], x_out, yc, L.LI, span)
    out.ports["ll"] = Port("ll", x0, y0, L.DIFF)
    out.ports["ur"] = Port("ur", x1, y1, L.DIFF)
    out.spice.append(spice_line(kind, names[0], nets["out"], nets["g_a"], nets["a"], nets["body"], w_um, l_um))
    out.spice.append(spice_line(kind, names[1], nets["out"], nets["g_b"], nets["b"], nets["body"], w_um, l_um))
    return out
