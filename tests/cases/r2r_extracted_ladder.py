"""A small extracted R-C netlist of an r2r ladder, written here in Magic's way, and the DC solution of it.

Magic's R-C extraction names devices X<k> and internal nets a_<x>_<y>, and splits each net into pieces: R lines
between <net>.t<k> (device terminals) and <net>.n<k> (inner nodes). This case holds a `bits`-bit ladder drawn so
that every net's pieces are a tree: one centre node per net with a branch to each device, and a second piece on
each leg's own branches (the leg's pieces in series with its res_high_po). The rail switches have two fingers, one
drawn the other way round (its drain on the switch node); one series resistor has its r0 at the MSB end; the
netlist also holds devices the ladder does not own (the rail's follower and sense gate, R_ref's units, a dummy).

solve(): the node voltages and device currents of the network at one code, the rail's centre held at v_rail (the
ideal rail the numpy model has) and vss at 0, every switch finger a resistor when on and open when off. That is
the case's ngspice: `measure` evaluates a probe's expression on it.
"""
from __future__ import annotations

import re

import numpy as np

RES = "sky130_fd_pr__res_high_po_0p35"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
CELL = "r2r_case"
RAIL = "a_100_0"


def s_net(i: int) -> str:
    return f"a_200_{i}"


def n_net(i: int) -> str:
    return f"a_300_{i}"


class Case:
    """The netlist text and what the ladder is, by device: res_high_po values (ohm), finger on-resistances, wire
    pieces (ohm), so a test knows every leg's sum of pieces."""

    def __init__(self, bits: int = 3, finger_ron: float = 800.0, gnd_finger_ron: float = 700.0):
        self.bits = bits
        self.lines: list[str] = []
        self.res: dict[str, tuple[str, str, float]] = {}        # name -> (r0 node, r1 node, ohm)
        self.fingers: dict[str, tuple[str, str, str, float]] = {}   # name -> (drain, gate net, source, ohm)
        self.pieces: list[tuple[str, str, float]] = []
        self.roles: dict = {"legs": [], "series": [], "rail_fingers": [], "gnd_fingers": []}
        self.gnd_finger_ron = [gnd_finger_ron] * bits
        k = 0

        def dev(line: str) -> str:
            nonlocal k
            name = f"X{k}"
            k += 1
            self.lines.append(f"{name} {line}")
            return name

        def piece(a: str, b: str, ohm: float) -> None:
            self.pieces.append((a, b, ohm))

        t = {}

        def term(net: str) -> str:            # the next terminal node of a net
            t[net] = t.get(net, -1) + 1
            return f"{net}.t{t[net]}"

        inner = {}

        def node(net: str) -> str:            # the next inner node of a net (n0 is each net's centre)
            inner[net] = inner.get(net, -1) + 1
            return f"{net}.n{inner[net]}"

        centre = {net: node(net) for net in [RAIL] + [s_net(i) for i in range(bits)] + [n_net(i) for i in range(bits)]}
        # rail switches: two fingers a bit, the second drawn the other way round on bit 1
        for i in range(bits):
            names = []
            for f in range(2):
                rail_t, s_t = term(RAIL), term(s_net(i))
                piece(centre[RAIL], rail_t, 2.0 + i + f)
                piece(centre[s_net(i)], s_t, 5.0 + f)
                drain, source = (s_t, rail_t) if (i == 1 and f == 1) else (rail_t, s_t)
                name = dev(f"{drain} d{i} {source} vss {NFET} w=5.68 l=0.15")
                self.fingers[name] = (drain, f"d{i}", source, finger_ron)
                names.append(name)
            self.roles["rail_fingers"].append(names)
            g_t = term(s_net(i))
            piece(centre[s_net(i)], g_t, 4.0)
            name = dev(f"vss db{i} {g_t} vss {NFET} w=6.34 l=0.15")
            self.fingers[name] = ("vss", f"db{i}", g_t, gnd_finger_ron)
            self.roles["gnd_fingers"].append([name])
        # legs: n<i> (r0) to s<i> (r1), two pieces on each side: the leg's own
        self.leg_pieces = []
        for i in range(bits):
            a, mid_a = term(n_net(i)), node(n_net(i))
            piece(centre[n_net(i)], mid_a, 3.0 + i)
            piece(mid_a, a, 2.5)
            b, mid_b = term(s_net(i)), node(s_net(i))
            piece(centre[s_net(i)], mid_b, 7.0)
            piece(mid_b, b, 8.0 + i)
            name = dev(f"{a} {b} vss {RES} l=60")
            self.res[name] = (a, b, 60000.0 + 37.0 * i)
            self.roles["legs"].append(name)
            self.leg_pieces.append(3.0 + i + 2.5 + 7.0 + 8.0 + i)
        # series resistors, the last drawn with r0 at the MSB end
        for i in range(bits - 1):
            lo, hi = term(n_net(i)), term(n_net(i + 1))
            piece(centre[n_net(i)], lo, 1.5)
            piece(centre[n_net(i + 1)], hi, 1.25)
            r0, r1 = (hi, lo) if i == bits - 2 else (lo, hi)
            name = dev(f"{r0} {r1} vss {RES} l=30")
            self.res[name] = (r0, r1, 30000.0 - 11.0 * i)
            self.roles["series"].append(name)
        # termination: n0 to vss (vss is lumped: no pieces)
        a = term(n_net(0))
        piece(centre[n_net(0)], a, 2.0)
        name = dev(f"{a} vss vss {RES} l=60")
        self.res[name] = (a, "vss", 60010.0)
        self.roles["term"] = name
        # not the ladder's: the V-to-I's input gate on vin, the rail's follower and its buffer's sense gate,
        # R_ref's units, a dummy
        g = term(n_net(bits - 1))
        piece(centre[n_net(bits - 1)], g, 9.0)
        dev(f"a_500_1.t0 {g} a_500_2.t0 vdd {PFET} w=7.9 l=1.6")
        f_t, sense = term(RAIL), term(RAIL)
        piece(centre[RAIL], f_t, 3.0)
        piece(f_t, sense, 11.0)
        dev(f"vdd a_600_0.t0 {f_t} vss {NFET} w=10 l=0.5")
        dev(f"a_700_0.t0 {sense} a_700_1.t0 vdd {PFET} w=4.94 l=1")
        dev(f"a_800_0.t0 a_800_1.t0 vss {RES} l=33.61")
        dev(f"vss vss vss {RES} l=30")
        self.hubs = centre

    def text(self) -> str:
        pins = ["vdd", "vss", "iref", "iout"] + [f"d{i}" for i in range(self.bits)] + \
            [f"db{i}" for i in range(self.bits)]
        body = list(self.lines)
        body += [f"R{k} {a} {b} {ohm:g}" for k, (a, b, ohm) in enumerate(self.pieces)]
        body += [f"C{k} {a} vss 1f" for k, (a, _, _) in enumerate(self.pieces[:3])]
        return "\n".join(["* a small extracted r2r ladder (tests/cases/r2r_extracted_ladder.py)",
                          f".subckt {CELL} {' '.join(pins)}", *body, ".ends", ""])

    def sizing(self) -> dict:
        """What r2r's probe and model hooks read of a sizing."""
        return {"bits": self.bits, "cell": CELL, "v_ref": 0.4,
                "devices": {"unit": {"model": RES}, "sw_ref": {"model": NFET, "w": 5.68},
                            "sw_gnd": {"model": NFET, "w": 6.34}}}

    # ---- the case's "ngspice" -------------------------------------------------------------------------------
    def solve(self, code: int, v_rail: float) -> dict:
        """{"v": node -> V, "i_res": device -> A (r0 to r1), "i_fet": device -> A (as ngspice's id)}."""
        branches = [(a, b, ohm) for a, b, ohm in self.pieces]
        branches += [(a, b, ohm) for a, b, ohm in self.res.values()]
        bit = {f"d{i}": (code >> i) & 1 for i in range(self.bits)}
        bit.update({f"db{i}": 1 - ((code >> i) & 1) for i in range(self.bits)})
        for name, (d, gate, s, ohm) in self.fingers.items():
            if bit[gate]:
                branches.append((d, s, ohm))
        fixed = {"vss": 0.0, self.hubs[RAIL]: v_rail}
        nodes = sorted({n for a, b, _ in branches for n in (a, b)} - set(fixed))
        index = {n: k for k, n in enumerate(nodes)}
        g = np.zeros((len(nodes), len(nodes)))
        rhs = np.zeros(len(nodes))
        for a, b, ohm in branches:
            for x, y in ((a, b), (b, a)):
                if x in index:
                    g[index[x], index[x]] += 1.0 / ohm
                    if y in index:
                        g[index[x], index[y]] -= 1.0 / ohm
                    else:
                        rhs[index[x]] += fixed[y] / ohm
        v = dict(fixed)
        v.update(zip(nodes, np.linalg.solve(g, rhs)))
        i_res = {name: (v[a] - v[b]) / ohm for name, (a, b, ohm) in self.res.items()}
        # as ngspice reports a MOS's id: the current in the direction it conducts, whichever side its drain is on
        i_fet = {name: (abs(v[d] - v[s]) / ohm if bit[gate] else 0.0)
                 for name, (d, gate, s, ohm) in self.fingers.items()}
        return {"v": v, "i_res": i_res, "i_fet": i_fet}

    def vin(self, v_rail: float) -> np.ndarray:
        """The ladder's output (the V-to-I's gate) at every code."""
        gate = f"{n_net(self.bits - 1)}.t{self._last_terminal(n_net(self.bits - 1))}"
        return np.array([self.solve(c, v_rail)["v"][gate] for c in range(1 << self.bits)])

    def _last_terminal(self, net: str) -> int:
        found = [int(m.group(1)) for a, b, _ in self.pieces for x in (a, b)
                 for m in [re.fullmatch(re.escape(net) + r"\.t(\d+)", x)] if m]
        return max(found)


VECTOR = re.compile(r"v\(xdac\.([^)]+)\)|@r\.xdac\.(x\d+)\.x0\.rbody\[i\]|@m\.xdac\.(x\d+)\.m[a-z0-9_]+\[id\]")


def measure(expression: str, solution: dict) -> float:
    """A probe's ngspice expression (rendered: {dac} -> xdac, lower case) evaluated on the case's solution."""
    v = {k.lower(): x for k, x in solution["v"].items()}
    i_res = {k.lower(): x for k, x in solution["i_res"].items()}
    i_fet = {k.lower(): x for k, x in solution["i_fet"].items()}

    def value(m: re.Match) -> str:
        if m.group(1):
            return repr(float(v[m.group(1)]))
        if m.group(2):
            return repr(float(i_res[m.group(2)]))
        return repr(float(i_fet[m.group(3)]))
    arithmetic = VECTOR.sub(value, expression)
    if not re.fullmatch(r"[-+*/() 0-9.e]+", arithmetic):
        raise ValueError(f"probe expression left something the case cannot evaluate: {arithmetic}")
    return float(eval(arithmetic))      # numbers and arithmetic only, checked just above
