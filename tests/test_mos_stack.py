"""Finger stacks (mos_stack), the pfet in its nwell and n+ ring (pfet), and the tap ring's options: geometry and
SPICE, then sign-off of small lone cells through the real tools (KLayout DRC, Magic DRC, Magic extraction and
netgen LVS against the primitives' own spice lines), and two faults the tests make on copies of drawn cells (the n+
ring taken away, the diffusion cut back to half W)."""
from concurrent.futures import ThreadPoolExecutor

import gdstk
import pytest

from patap.layout import layers as L, rules as R
from patap.layout.geom import Port, Primitive, rect
from patap.layout.primitives import pin as pin_mod, tap_ring as ring_mod, via_stack
from patap.layout.primitives.mos_stack import Device, edge_line, mos_stack, spice_line
from patap.layout.primitives.pfet import pfet
from patap.layout.primitives.tap_ring import nwell_ring
from patap.signoff import extract_lvs, klayout_drc, lvs, magic_drc, new_run_dir

from faults import shapes

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


def _box(poly):
    (x0, y0), (x1, y1) = poly.bounding_box()
    return round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4)


def _inside(inner, outer, tol=1e-6):
    return (inner[0] >= outer[0] - tol and inner[1] >= outer[1] - tol and inner[2] <= outer[2] + tol
            and inner[3] <= outer[3] + tol)


def _gap(a, b):
    """Separation of two boxes (0 when they touch or overlap)."""
    return max(a[0] - b[2], b[0] - a[2], a[1] - b[3], b[1] - a[3], 0.0)


def _pair_devices():
    return {"inp": Device("inp", "d1", "inp", "tail", "vdd"), "inn": Device("inn", "out", "inn", "tail", "vdd")}


PAIR = dict(stripes=["tail", "d1", "tail", "out", "tail"], fingers=["inp", "inp", "inn", "inn"])


# --- geometry and SPICE ----------------------------------------------------------------------------------------

def test_finger_stripe_consistency_errors():
    devs = {"m": Device("m", "d", "g", "s", "b")}
    with pytest.raises(ValueError, match=r"finger 1 \(m\)"):
        mos_stack("nfet", 2.0, 0.5, ["d", "s", "s"], ["m", "m"], devs)
    with pytest.raises(ValueError, match="need 3 stripes"):
        mos_stack("nfet", 2.0, 0.5, ["d", "s"], ["m", "m"], devs)
    with pytest.raises(ValueError, match="finger 0"):
        mos_stack("nfet", 2.0, 0.5, ["d", "s"], ["x"], devs)
    three = {k: Device(k, "d", k, "s", "b") for k in ("a", "b", "c")}
    with pytest.raises(ValueError, match="3 gate nets"):
        mos_stack("nfet", 2.0, 0.5, ["d", "s", "d", "s"], ["a", "b", "c"], three)
    with pytest.raises(ValueError, match="mos kind"):
        mos_stack("xx", 2.0, 0.5, ["d", "s"], ["m"], devs)


def test_width_length_and_column_limits():
    devs = {"m": Device("m", "d", "g", "s", "b")}
    with pytest.raises(ValueError, match="minimum width 0.42"):
        mos_stack("pfet", 0.40, 0.5, ["d", "s"], ["m"], devs)
    with pytest.raises(ValueError, match="minimum length 0.15"):
        mos_stack("nfet", 1.0, 0.10, ["d", "s"], ["m"], devs)
    with pytest.raises(ValueError, match="too narrow for 2 met1 columns"):
        mos_stack("nfet", 0.42, 0.5, ["d", "s"], ["m"], devs)
    mos_stack("nfet", 0.42, 0.5, ["d", "d"], ["m"], {"m": Device("m", "d", "g", "d", "b")})   # one column fits
    with pytest.raises(ValueError, match="too narrow"):
        mos_stack("nfet", 2.0, 0.5, ["d", "s"], ["m"], devs, column_x={"d": 0.5, "s": 0.7})


def test_spice_lines_with_m_for_fingers():
    stack = mos_stack("pfet", 1.9, 0.5, **PAIR, devices=_pair_devices())
    assert stack.spice == [f"Xinp d1 inp tail vdd {PFET} w=1.9 l=0.5 m=2 mult=2",
                           f"Xinn out inn tail vdd {PFET} w=1.9 l=0.5 m=2 mult=2"]
    one = mos_stack("nfet", 9.47, 1.0, ["a", "b"], ["m"], {"m": Device("m", "a", "g", "b", "vss")})
    assert one.spice == [f"Xm a g b vss {NFET} w=9.47 l=1"]
    assert spice_line("nfet", Device("o", "iout", "gate", "x", "vss"), 9.47, 1.0, 8) == \
        f"Xo iout gate x vss {NFET} w=9.47 l=1 m=8 mult=8"


@pytest.mark.parametrize("toward", ["up", "down"])
def test_ports_on_one_edge_line_beyond_the_device(toward):
    stack = mos_stack("pfet", 1.9, 0.5, **PAIR, devices=_pair_devices(), toward=toward)
    terms = {k: p for k, p in stack.ports.items() if k.startswith(("sd:", "g:"))}
    assert set(terms) == {"sd:tail", "sd:d1", "sd:out", "g:inp", "g:inn"}
    assert {p.name for p in terms.values()} == {"tail", "d1", "out", "inp", "inn"}
    edge = edge_line(stack)
    assert all(p.y == edge and p.layer == L.MET1 for p in terms.values())
    ll, ur = stack.ports["ll"], stack.ports["ur"]
    if toward == "up":
        assert edge == pytest.approx(ur.y + R.WELL_RING_CLEARANCE)
    else:
        assert edge == pytest.approx(ll.y - R.WELL_RING_CLEARANCE)
    # every met1 column ends on the edge line, and nothing else is drawn beyond the extent
    for poly in stack.on(L.MET1):
        b = _box(poly)
        assert (b[3] if toward == "up" else b[1]) == pytest.approx(edge)
    for poly in stack.polygons:
        if (poly.layer, poly.datatype) != L.MET1:
            assert _inside(_box(poly), (ll.x, ll.y, ur.x, ur.y))
    # first gate net on the left, second on the right
    diff = _box(stack.on(L.DIFF)[0])
    assert terms["g:inp"].x < diff[0] and terms["g:inn"].x > diff[2]


def test_mcons_only_on_own_stripes():
    devs = {"dio": Device("dio", "a", "a", "vss", "vss"), "m": Device("m", "b", "a", "vss", "vss")}
    stripes = ["a", "vss", "b", "vss", "b"]
    stack = mos_stack("nfet", 2.0, 0.5, stripes, ["dio", "m", "m", "m"], devs)
    pitch = R.SD_STRIPE + 0.5
    centres = {}
    for poly in stack.on(L.MCON):
        b = _box(poly)
        centres.setdefault(round((b[0] + b[2]) / 2, 3), []).append(round((b[1] + b[3]) / 2, 3))
    gate_x = stack.ports["g:a"].x
    for net in ("a", "vss", "b"):
        x = stack.ports[f"sd:{net}"].x
        want = sorted(round(R.SD_STRIPE / 2 + i * pitch, 3) for i, s in enumerate(stripes) if s == net)
        assert sorted(centres.pop(round(x, 3))) == want, net
    assert list(centres) == [round(gate_x, 3)] and len(centres[round(gate_x, 3)]) == 1
    # a diode keeps two columns: its stripe column and its gate column
    assert stack.ports["sd:a"].x != stack.ports["g:a"].x
    # one poly bar: every finger's poly reaches the bar on the left
    assert len(stack.on(L.NPC)) == 1


def test_implant_kind():
    devs = {"m": Device("m", "d", "g", "s", "b")}
    n = mos_stack("nfet", 1.0, 0.5, ["d", "s"], ["m"], devs)
    p = mos_stack("pfet", 1.0, 0.5, ["d", "s"], ["m"], devs)
    assert n.on(L.NSDM) and not n.on(L.PSDM) and not n.on(L.NWELL)
    assert p.on(L.PSDM) and not p.on(L.NSDM) and not p.on(L.NWELL)
    assert _box(p.on(L.PSDM)[0])[0] == pytest.approx(-R.PSDM_ENC_DIFF)


def test_tap_ring_options():
    default = ring_mod.tap_ring(0, 0, 5, 3)
    n_ring = ring_mod.tap_ring(0, 0, 5, 3, implant="n", metal=False)
    assert n_ring.on(L.NSDM) and not n_ring.on(L.PSDM) and default.on(L.PSDM) and not default.on(L.NSDM)
    assert len(n_ring.on(L.TAP)) == 4 and n_ring.on(L.LICON) and n_ring.on(L.LI)
    # li only, except the four corner landings (an mcon under a met1 landing each)
    assert len(n_ring.on(L.MCON)) == 4 and len(n_ring.on(L.MET1)) == 4
    assert {"ring_ll", "ring_lr", "ring_ul", "ring_ur"} <= set(n_ring.ports)
    assert n_ring.ports["ring"].layer == L.LI and default.ports["ring"].layer == L.MET1
    one = ring_mod.tap_ring(0, 0, 5, 3, metal=False, landings={"vdd": (2.5, 3 + R.TAP_RING_WIDTH / 2)})
    assert len(one.on(L.MCON)) == 1 and one.ports["vdd"].layer == L.MET1
    with pytest.raises(ValueError, match="not on the ring"):
        ring_mod.tap_ring(0, 0, 5, 3, metal=False, landings={"x": (2.5, 1.5)})
    with pytest.raises(ValueError, match="implant"):
        ring_mod.tap_ring(0, 0, 5, 3, implant="q")


def test_rule_values_keep_the_kit_rules():
    # the gate contact on its bar: licon.14 to any diffusion, licon.9 + psdm.5a to p+ diffusion
    contact_to_diff = R.GATE_BAR_GAP + (R.GATE_BAR_WIDTH - R.LICON) / 2
    assert contact_to_diff >= max(R.POLY_LICON_PDIFF_SPACE, R.POLY_LICON_DIFF_SPACE)
    assert R.GATE_BAR_GAP - R.GATE_ENDCAP >= R.POLY_SPACE - 1e-9          # the other net's end-caps to the bar
    # the n+ ring round a pfet extent (which includes its psdm): diff/tap.3, and the ring's nsdm clear of the psdm
    assert R.WELL_RING_CLEARANCE + R.PSDM_ENC_DIFF >= R.DIFF_SPACE
    assert R.WELL_RING_CLEARANCE >= R.NSDM_ENC_TAP
    assert 2 * (R.TAP_RING_WIDTH + R.NWELL_ENC_NTAP) >= R.NWELL_WIDTH


def test_pfet_well_ring_and_ports():
    dev = pfet(1.9, 0.5, **PAIR, devices=_pair_devices())
    (well,) = dev.on(L.NWELL)
    wb = _box(well)
    diff = _box(dev.on(L.DIFF)[0])
    taps = [_box(t) for t in dev.on(L.TAP)]
    assert diff[0] - wb[0] >= R.NWELL_ENC_PDIFF and all(t[0] - wb[0] >= R.NWELL_ENC_NTAP - 1e-6 for t in taps)
    assert all(wb[2] - t[2] >= R.NWELL_ENC_NTAP - 1e-6 for t in taps)
    assert dev.on(L.NSDM) and dev.on(L.PSDM)
    edge = dev.ports["body"].y
    assert dev.ports["body"].name == "vdd"
    assert all(p.y == edge for k, p in dev.ports.items() if k not in ("ll", "ur"))
    assert edge == pytest.approx(wb[3] + R.WELL_RING_CLEARANCE)
    with pytest.raises(ValueError, match="one body net"):
        pfet(1.9, 0.5, ["d", "s"], ["m"], {"m": Device("m", "d", "g", "s", "vdd")} | {
            "n": Device("n", "d", "g", "s", "x")})
    ring = nwell_ring(0, 0, 4, 2)
    assert ring.ports["inner_ll"].x == pytest.approx(-R.WELL_RING_CLEARANCE)
    assert ring.ports["ll"].x == pytest.approx(-R.WELL_RING_CLEARANCE - R.TAP_RING_WIDTH - R.NWELL_ENC_NTAP)
    # in the test cell the vss ring keeps diff/tap.11 to the nwell
    cell = cell_pair()[0]
    (wb,) = [_box(w) for w in cell.on(L.NWELL)]
    p_taps = [_box(t) for t in cell.on(L.TAP) if not _inside(_box(t), wb)]
    assert p_taps and min(_gap(t, wb) for t in p_taps) >= R.PTAP_NWELL_SPACE


def _footprint(prim):
    return round(prim.ports["ur"].x - prim.ports["ll"].x, 3), round(prim.ports["ur"].y - prim.ports["ll"].y, 3)


def test_footprints():
    """The V-to-I's big devices, for the floorplan (extent without the columns' run-out to the edge line)."""
    out8 = mos_stack("nfet", 9.47, 1.0, ["x", "iout"] * 4 + ["x"], ["out"] * 8,
                     {"out": Device("out", "iout", "gate", "x", "vss")})
    npc = max(R.LICON + 2 * R.NPC_ENC_POLY_LICON, R.NPC_WIDTH)
    assert _footprint(out8) == pytest.approx((9.47 + R.GATE_BAR_GAP + R.GATE_BAR_WIDTH / 2 + npc / 2 + R.GATE_ENDCAP,
                                              9 * R.SD_STRIPE + 8.0 + 2 * R.NSDM_ENC_DIFF))
    pair = pfet(7.9, 1.6, ["tail", "d1", "tail", "out"] * 4 + ["tail"], ["inp", "inp", "inn", "inn"] * 4,
                _pair_devices())
    single = pfet(12.3, 6.0, ["d", "s"], ["p"], {"p": Device("p", "d", "g", "s", "vdd")})
    # a lone pfet's nwell: its stack's extent, the ring clearance, the ring and the nwell's enclosure of it
    grow = 2 * (R.WELL_RING_CLEARANCE + R.TAP_RING_WIDTH + R.NWELL_ENC_NTAP)
    left = R.GATE_BAR_GAP + R.GATE_BAR_WIDTH / 2 + npc / 2
    assert _footprint(pair) == pytest.approx((7.9 + 2 * left + grow, 17 * R.SD_STRIPE + 16 * 1.6
                                              + 2 * R.PSDM_ENC_DIFF + grow))
    assert _footprint(single) == pytest.approx((12.3 + left + R.GATE_ENDCAP + grow,
                                                2 * R.SD_STRIPE + 6.0 + 2 * R.PSDM_ENC_DIFF + grow))
    print("footprints (um):", _footprint(out8), _footprint(pair), _footprint(single))


# --- sign-off of lone cells ------------------------------------------------------------------------------------

def _pin_on_column(port, toward="up") -> Primitive:
    half = R.TRACK_WIDTH / 2
    y0, y1 = (port.y - R.PIN_LENGTH, port.y) if toward == "up" else (port.y, port.y + R.PIN_LENGTH)
    return pin_mod.pin(port.name, port.x - half, y0, port.x + half, y1)


def _in_vss_ring(body: Primitive, pins: list, toward: str = "up", to_ring: list = ()) -> Primitive:
    """The cell: `body` inside a closed p+ tap ring (met1 all round) ROUTE_CLEARANCE beyond everything drawn,
    pins on the given column ports, the columns `to_ring` run on into the ring, the vss pin on the ring's far
    side."""
    x0 = min(_box(p)[0] for p in body.polygons)
    y0 = min(_box(p)[1] for p in body.polygons)
    x1 = max(_box(p)[2] for p in body.polygons)
    y1 = max(_box(p)[3] for p in body.polygons)
    c, t = R.ROUTE_CLEARANCE, R.TAP_RING_WIDTH
    ring = ring_mod.tap_ring(x0 - c, y0 - c, x1 + c, y1 + c)
    cell = Primitive().add(body).add(ring)
    for port in pins:
        cell.add(_pin_on_column(port, toward))
    half = R.TRACK_WIDTH / 2
    for p in to_ring:
        a, b = (p.y, y1 + c + t / 2) if toward == "up" else (y0 - c - t / 2, p.y)
        cell.polygons.append(rect(p.x - half, a, p.x + half, b, L.MET1))
    r = ring.ports["ring_bottom" if toward == "up" else "ring_top"]
    cell.add(pin_mod.pin("vss", r.x - R.PIN_LENGTH / 2, r.y - t / 2, r.x + R.PIN_LENGTH / 2, r.y + t / 2))
    return cell


def _reference(top: str, pins: list[str], lines: list[str]) -> str:
    return "\n".join([f".subckt {top} {' '.join(pins)}", *lines, f".ends {top}", ""])


def _side_by_side(stacks: list[Primitive], toward: str) -> tuple[Primitive, float]:
    """Stacks already placed; every column run on to their common edge line (a caller's job)."""
    lines = [edge_line(s) for s in stacks]
    line = max(lines) if toward == "up" else min(lines)
    body = Primitive()
    half = R.TRACK_WIDTH / 2
    for i, stack in enumerate(stacks):
        body.add(stack, f"s{i}.")
        for key, p in stack.ports.items():
            if key.startswith(("sd:", "g:")) and p.y != line:
                body.polygons.append(rect(p.x - half, min(p.y, line), p.x + half, max(p.y, line), L.MET1))
    return body, line


def _join_on_met2(body: Primitive, ports: list, line: float, toward: str) -> None:
    """A via on each column end (its met1 landing inside the column) and a met2 strap through them."""
    off = R.VIA / 2 + R.MET1_VIA_ENC_END
    yv = line - off if toward == "up" else line + off
    xs = sorted(p.x for p in ports)
    for x in xs:
        body.add(via_stack.via(x, yv))
    body.polygons.append(rect(xs[0], yv - R.MET2_WIDTH, xs[-1], yv + R.MET2_WIDTH, L.MET2))


def _next_to(left: Primitive, build, gap: float) -> Primitive:
    """build(x_um) placed with its extent `gap` right of `left`'s."""
    probe = build(0.0)
    return build(R.snap(left.ports["ur"].x + gap - probe.ports["ll"].x))


def cell_nfets():
    """(a) an nfet diode (stripes a, vss; gate a) beside a 2-finger nfet on the same gate; the gates and the diode
    joined on met2 over the column ends, the vss columns run on into the ring."""
    w, l = 1.0, 0.5
    dio = mos_stack("nfet", w, l, ["a", "vss"], ["dio"], {"dio": Device("dio", "a", "a", "vss", "vss")})
    mir = _next_to(dio, lambda x: mos_stack("nfet", w, l, ["b", "vss", "b"], ["mir", "mir"],
                                            {"mir": Device("mir", "b", "a", "vss", "vss")}, x_um=x), R.NSDM_SPACE)
    body, line = _side_by_side([dio, mir], "up")
    _join_on_met2(body, [dio.ports["g:a"], dio.ports["sd:a"], mir.ports["g:a"]], line, "up")
    ends = {k: (p.x, line) for k, p in [("a", dio.ports["sd:a"]), ("b", mir.ports["sd:b"])]}
    pins = [Port(k, x, y, L.MET1) for k, (x, y) in ends.items()]
    vss = [Port("vss", p.x, line, L.MET1) for p in (dio.ports["sd:vss"], mir.ports["sd:vss"])]
    cell = _in_vss_ring(body, pins, "up", vss)
    return cell, ["a", "b", "vss"], dio.spice + mir.spice


def cell_out8():
    """(d) the V-to-I's output nfet (8 fingers, w 9.47, l 1, stripes x / iout alternating) beside its MOS
    capacitor (4 fingers, every stripe on vss), gates joined on met2, all columns down."""
    out = mos_stack("nfet", 9.47, 1.0, ["x", "iout"] * 4 + ["x"], ["out"] * 8,
                    {"out": Device("out", "iout", "gate", "x", "vss")}, toward="down")
    cap = _next_to(out, lambda x: mos_stack("nfet", 2.0, 2.0, ["vss"] * 5, ["cc"] * 4,
                                            {"cc": Device("cc", "vss", "gate", "vss", "vss")}, x_um=x,
                                            toward="down"), R.NSDM_SPACE)
    body, line = _side_by_side([out, cap], "down")
    _join_on_met2(body, [out.ports["g:gate"], cap.ports["g:gate"]], line, "down")
    pins = [Port(p.name, p.x, line, L.MET1) for p in (out.ports["sd:x"], out.ports["sd:iout"], out.ports["g:gate"])]
    cell = _in_vss_ring(body, pins, "down", [Port("vss", cap.ports["sd:vss"].x, line, L.MET1)])
    return cell, ["iout", "x", "gate", "vss"], out.spice + cap.spice


def cell_pair():
    """(b) the interdigitated pfet pair (A A B B) in its nwell and n+ ring to vdd."""
    dev = pfet(1.9, 0.5, **PAIR, devices=_pair_devices())
    pins = [p for k, p in dev.ports.items() if k not in ("ll", "ur")]
    cell = _in_vss_ring(dev, pins)
    return cell, ["d1", "tail", "out", "inp", "inn", "vdd", "vss"], dev.spice


def cell_single():
    """(c) one long pfet (l 6) in its well, its columns down."""
    dev = pfet(12.3, 6.0, ["d", "s"], ["p"], {"p": Device("p", "d", "g", "s", "vdd")}, toward="down")
    pins = [p for k, p in dev.ports.items() if k not in ("ll", "ur")]
    cell = _in_vss_ring(dev, pins, "down")
    return cell, ["d", "g", "s", "vdd", "vss"], dev.spice


def without_n_ring(cell: Primitive) -> Primitive:
    """A copy of a drawn cell with its n+ tap ring taken out (tap, nsdm, licons, li and the landing's mcon: all
    inside the ring's tap grown by its nsdm enclosure), the nwell and the body column with its vdd pin left in
    place."""
    n_taps = [p for p in cell.on(L.TAP) if any(_inside(_box(p), _box(w)) for w in cell.on(L.NWELL))]
    bands = [shapes.grown(shapes.box(p), R.NSDM_ENC_TAP) for p in n_taps]
    out = shapes.copy(cell)
    out.polygons = shapes.without(cell.polygons, [L.TAP, L.NSDM, L.LICON, L.LI, L.MCON], within=bands)
    assert n_taps and len(out.polygons) < len(cell.polygons)
    return out


def at_half_w(cell: Primitive) -> Primitive:
    """A copy of a drawn one-device cell with its device's diffusion cut back to the left half of its width, and
    the diffusion contacts that no longer sit on diffusion taken away: the gate now crosses half the W."""
    (diff,) = cell.on(L.DIFF)
    x0, y0, x1, y1 = shapes.box(diff)
    keep = (x0, y0, R.snap((x0 + x1) / 2), y1)
    out = shapes.copy(cell)
    cuts_off = [c for c in cell.on(L.LICON)
                if shapes.inside(shapes.box(c), shapes.box(diff)) and not shapes.inside(shapes.box(c), keep)]
    out.polygons = [p.copy() for p in cell.polygons if p is not diff and not any(p is c for c in cuts_off)]
    out.polygons.append(shapes.clipped(diff, keep))
    assert cuts_off
    return out


def _write(folder, top, cell: Primitive):
    lib = gdstk.Library()
    lib.add(cell.to_cell(top))
    path = folder / f"{top}.gds"
    lib.write_gds(str(path))
    return path


def _run_case(work, name, cell, pins, lines):
    """DRC on both decks and extraction + LVS, as three jobs; returns {job: callable}."""
    top = f"mos_{name}"
    gds = _write(work, top, cell)
    ref = work / f"{top}_ref.spice"
    ref.write_text(_reference(top, pins, lines))

    def do_lvs():
        netlist = extract_lvs(gds, top, new_run_dir(work, f"{name}_ext"))
        folder = new_run_dir(work, f"{name}_lvs")
        result = lvs(netlist, ref, top, folder)
        result["netlist"] = netlist.read_text()
        result["report"] = (folder / "lvs.out").read_text()
        return result

    return {f"{name}/klayout": lambda: klayout_drc(gds, top, new_run_dir(work, f"{name}_drck")),
            f"{name}/magic": lambda: magic_drc(gds, top, new_run_dir(work, f"{name}_drcm")),
            f"{name}/lvs": do_lvs}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    work = tmp_path_factory.mktemp("mos_stack")
    jobs = {}
    jobs.update(_run_case(work, "nfets", *cell_nfets()))
    jobs.update(_run_case(work, "pair", *cell_pair()))
    jobs.update(_run_case(work, "single", *cell_single()))
    jobs.update(_run_case(work, "out8", *cell_out8()))
    pair, pins, lines = cell_pair()
    jobs.update(_run_case(work, "noring", without_n_ring(pair), pins, lines))
    single, pins, lines = cell_single()
    jobs["halfw/lvs"] = _run_case(work, "halfw", at_half_w(single), pins, lines)["halfw/lvs"]
    with ThreadPoolExecutor(max_workers=8) as pool:
        futures = {name: pool.submit(job) for name, job in jobs.items()}
        return {name: f.result() for name, f in futures.items()}


@pytest.mark.tools
@pytest.mark.parametrize("case", ["nfets", "pair", "single", "out8"])
def test_clean_on_both_decks_and_lvs(runs, case):
    k, m, v = runs[f"{case}/klayout"], runs[f"{case}/magic"], runs[f"{case}/lvs"]
    assert k["errors"] == 0, k
    assert m["errors"] == 0 and m["count_total"] == 0, m
    assert v["passed"] and v["pins_ok"] and not v["property_errors"], v["summary"]


@pytest.mark.tools
def test_lvs_merges_fingers_into_the_m_line(runs):
    # Magic writes one device a finger; netgen adds them up against `w= m=N mult=N`
    netlist = runs["pair/lvs"]["netlist"]
    assert sum(1 for line in netlist.splitlines() if PFET in line) == 4
    assert "m=2 mult=2" not in netlist and "m=2 mult=2" in cell_pair()[2][0]
    out8 = [line for line in runs["out8/lvs"]["netlist"].splitlines() if NFET in line]
    assert sum("w=9.47 l=1" in line for line in out8) == 8 and sum("w=2 l=2" in line for line in out8) == 4


@pytest.mark.tools
def test_no_n_ring_fault(runs):
    m, v = runs["noring/magic"], runs["noring/lvs"]
    print("no ring:", runs["noring/klayout"], m, v["summary"])
    assert m["errors"] > 0 and {"nwell.4", "LU.3"} <= set(m["rules"])
    # the pfet bodies sit on the floating nwell, a net with no pin; the vdd pin holds nothing
    assert not v["passed"] and not v["pins_ok"]
    bodies = {line.split()[4] for line in v["netlist"].splitlines() if PFET in line}
    assert len(bodies) == 1 and bodies != {"vdd"}


@pytest.mark.tools
def test_half_w_is_a_property_error(runs):
    v = runs["halfw/lvs"]
    assert v["property_errors"] and not v["passed"]
    # the copy extracts to the half-W device against the drawn cell's own (full-W) line
    widths = {word for line in v["netlist"].splitlines() if PFET in line for word in line.split()
              if word.startswith("w=")}
    assert widths == {f"w={R.snap(12.3 / 2):g}"}
