"""A small extracted R-C netlist of a string DAC, written here in Magic's way, and the DC solution of its string.

Magic's R-C extraction names devices X<k> and internal nets a_<x>_<y>, and splits each net into pieces: R lines
between <net>.t<k> (device terminals) and <net>.n<k> (inner nodes). This case holds a `bits`-bit string (2^bits
segments) and its tree, drawn so that every net's pieces are a tree: one centre node n0 per net with a branch to
each device terminal; a tap's two segment heads and its branch to the tree meet there. The segments are drawn with
r0 up and r0 down in turn, and the last one (under the top) with r0 below; the devices are written in no order of
the chain. The netlist also holds what is not the string's: two dummy segments with every terminal on vss, a pair
of res_high_po in parallel from a net to vss (the V-to-I's R_vi), the V-to-I's input gate on vin and a pfet from
vdd onto a net with no resistor (its output mirror).

solve(): the node voltages and resistor currents of the string, i_string into the copy's drain terminal and vss at
0, the tree's gates open (no leakage): the case's ngspice, on which r2r_extracted_ladder.measure evaluates a probe.
Variants for the finder's errors: text(drop=..., extra=..., merge=...).
"""
from __future__ import annotations

import re

import numpy as np

RES = "sky130_fd_pr__res_high_po_0p35"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
CELL = "string_case"
TOP = "a_900_0"
VIN = "a_800_0"
I_STRING = 2.0e-6


def tap_net(k: int) -> str:
    """Tap k's net (k >= 1); tap 0 is vss."""
    return "vss" if k == 0 else f"a_{100 + k}_0"


def level_net(level: int, j: int) -> str:
    return f"a_7{level}{j}_1"


class Case:
    """The netlist text and what the string is, by device: segment values (ohm), wire pieces (ohm), the centre of
    every net, so a test knows every segment's sum of pieces."""

    def __init__(self, bits: int = 3):
        self.bits = bits
        self.taps = 1 << bits
        self.lines: dict[str, str] = {}
        self.res: dict[str, tuple[str, str, float]] = {}        # name -> (r0 node, r1 node, ohm)
        self.pieces: list[tuple[str, str, float]] = []
        self.roles: dict = {"segments": [None] * self.taps, "copy": [], "level0": {}}
        self._t: dict[str, int] = {}
        order = iter([5, 2, 11, 7, 0, 13, 3, 9, 1, 12, 6, 4, 10, 8, 14, 15] + list(range(16, 400)))
        self._order = order
        nets = [tap_net(k) for k in range(1, self.taps)] + [TOP, VIN]
        nets += [level_net(lv, j) for lv in range(bits - 1) for j in range(1 << (bits - 1 - lv))]
        self.hubs = {net: f"{net}.n0" for net in nets}
        self.hubs["vss"] = "vss"

        # the segments: k from tap k+1 (the top for the last) down to tap k; r0 up on even k, down on odd k and on
        # the last; each head joins its net's centre through a piece of its own
        self.seg_pieces = []
        for k in range(self.taps):
            upper = TOP if k == self.taps - 1 else tap_net(k + 1)
            lower = tap_net(k)
            up_t, up_ohm = self.term(upper, 1.5 + 0.1 * k)
            lo_t, lo_ohm = self.term(lower, 2.5 + 0.2 * k)
            ohm = 5000.0 + 13.0 * k
            r0, r1 = (up_t, lo_t) if k % 2 == 0 and k != self.taps - 1 else (lo_t, up_t)
            name = self.dev(f"{r0} {r1} vss {RES} l=5.52")
            self.res[name] = (r0, r1, ohm)
            self.roles["segments"][k] = name
            self.seg_pieces.append(up_ohm + lo_ohm)
        for _ in range(2):
            self.dev(f"vss vss vss {RES} l=5.52")
        # the V-to-I's R_vi: two in parallel from its x net to vss, not the string's
        for _ in range(2):
            self.dev(f"a_950_0.t{self._next('a_950_0')} vss vss {RES} l=19.13")
        # the copy: a pfet from vdd onto the top; and the V-to-I's output mirror from vdd onto a net with no resistor
        drain, _ = self.term(TOP, 4.0)
        self.roles["copy"].append(self.dev(f"{drain} a_960_0.t0 vdd vdd {PFET} w=12.3 l=6"))
        self.dev(f"a_970_0.t0 a_960_0.t1 vdd vdd {PFET} w=12.3 l=6")
        # the tree: level l joins nodes 2j (nfet gate db<l>, pfet gate d<l>) and 2j+1 (nfet d<l>, pfet db<l>) into
        # node j of the level above; the last level's node is vin. Every terminal through a piece of its own.
        for lv in range(bits):
            for j in range(1 << (bits - 1 - lv)):
                above = VIN if lv == bits - 1 else level_net(lv, j)
                for half, (ngate, pgate) in enumerate(((f"db{lv}", f"d{lv}"), (f"d{lv}", f"db{lv}"))):
                    below = tap_net(2 * j + half) if lv == 0 else level_net(lv - 1, 2 * j + half)
                    for model, gate, body in ((NFET, ngate, "vss"), (PFET, pgate, "vdd")):
                        d, _ = self.term(above, 30.0)
                        s, _ = self.term(below, 900.0 + 10.0 * j) if below != "vss" else ("vss", 0.0)
                        g = f"{gate}.t{self._next(gate)}"
                        name = self.dev(f"{d} {g} {s} {body} {model} w=0.42 l=0.15")
                        if lv == 0:
                            self.roles["level0"].setdefault(2 * j + half, []).append(name)
        # the V-to-I's input gate on vin
        g, _ = self.term(VIN, 12.0)
        self.dev(f"a_980_0.t0 {g} a_981_0.t0 vdd {PFET} w=7.9 l=1.6")

    def _next(self, net: str) -> int:
        self._t[net] = self._t.get(net, -1) + 1
        return self._t[net]

    def term(self, net: str, ohm: float) -> tuple[str, float]:
        """A new terminal node of `net` joined to its centre by a piece of `ohm`; vss is lumped (no pieces)."""
        if net == "vss":
            return "vss", 0.0
        node = f"{net}.t{self._next(net)}"
        self.pieces.append((f"{net}.n0", node, ohm))
        return node, ohm

    def dev(self, line: str) -> str:
        name = f"X{next(self._order)}"
        self.lines[name] = f"{name} {line}"
        return name

    def text(self, drop=(), extra=(), merge: tuple[str, str] | None = None) -> str:
        """The netlist: without the devices `drop`, with the lines `extra`, and with net merge[0] renamed merge[1]
        everywhere (two taps shorted)."""
        pins = ["vdd", "vss", "iref", "iout"] + [f"d{i}" for i in range(self.bits)] + \
            [f"db{i}" for i in range(self.bits)]
        body = [line for name, line in sorted(self.lines.items(), key=lambda kv: int(kv[0][1:])) if name not in drop]
        body += list(extra)
        body += [f"R{k} {a} {b} {ohm:g}" for k, (a, b, ohm) in enumerate(self.pieces)]
        body += [f"C{k} {a} vss 1f" for k, (a, _, _) in enumerate(self.pieces[:3])]
        text = "\n".join(["* a small extracted string DAC (tests/cases/string_extracted_chain.py)",
                          f".subckt {CELL} {' '.join(pins)}", *body, ".ends", ""])
        if merge:
            text = re.sub(rf"\b{re.escape(merge[0])}\b", merge[1], text)
        return text

    def sizing(self) -> dict:
        """What the string's probe and model hooks read of a sizing."""
        return {"bits": self.bits, "cell": CELL, "n_segments": self.taps,
                "devices": {"segment": {"model": RES, "l": 5.52}, "bias_copy": {"model": PFET, "w": 12.3, "l": 6.0},
                            "tg_n": {"model": NFET, "w": 0.42, "l": 0.15},
                            "tg_p": {"model": PFET, "w": 0.42, "l": 0.15}}}

    # ---- the case's "ngspice" ---------------------------------------------------------------------------------
    def solve(self) -> dict:
        """{"v": node -> V, "i_res": device -> A (r0 to r1), "i_fet": {}} of the string; vin (the gates open, no
        leakage) sits at the full-scale tap, the code the probes are read at."""
        string_nets = {tap_net(k) for k in range(1, self.taps)} | {TOP}
        branches = [(a, b, ohm) for a, b, ohm in self.pieces if a.split(".")[0] in string_nets]
        branches += list(self.res.values())
        copy_drain = self.lines[self.roles["copy"][0]].split()[1]
        nodes = sorted({n for a, b, _ in branches for n in (a, b)} - {"vss"})
        index = {n: k for k, n in enumerate(nodes)}
        g = np.zeros((len(nodes), len(nodes)))
        rhs = np.zeros(len(nodes))
        for a, b, ohm in branches:
            for x, y in ((a, b), (b, a)):
                if x in index:
                    g[index[x], index[x]] += 1.0 / ohm
                    if y in index:
                        g[index[x], index[y]] -= 1.0 / ohm
        rhs[index[copy_drain]] = I_STRING
        v = {"vss": 0.0}
        v.update(zip(nodes, np.linalg.solve(g, rhs)))
        v[self.hubs[VIN]] = v[self.hubs[tap_net(self.taps - 1)]]
        i_res = {name: (v[a] - v[b]) / ohm for name, (a, b, ohm) in self.res.items()}
        return {"v": v, "i_res": i_res, "i_fet": {}}

    def tap_voltages(self) -> np.ndarray:
        """Each tap's voltage at its hub (tap 0: vss)."""
        v = self.solve()["v"]
        return np.array([v[self.hubs[tap_net(k)]] for k in range(self.taps)])
