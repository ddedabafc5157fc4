"""Magic's flat R-C netlist read as a circuit: its devices by the nodes their terminals sit on, its wire pieces by
net, and the one node a bench reads a net at (its hub). Every block that finds its devices in an extracted netlist
by what they connect (r2r's ladder, the string's segments and taps) reads it here, with one rule for the net of a
node.

Magic's R-C extraction names the devices X0, X1, ... in no useful order and the internal nets after a corner of
their geometry (a_166_12534); each net is split into pieces (R lines between <net>.t<k>, the device terminals, and
<net>.n<k>, the inner nodes), and a resistor's heads and wide straps make the pieces a mesh, not a tree. A net
lumped by the extraction (Block.rc_lumped: vss, vdd) has no pieces: its node is the net itself.

A block's model has one node where the schematic has one net; the extracted net is a mesh of pieces. Each net is
read at one node, its hub: the node whose summed piece resistance to the net's devices is least, each device
counted once (at its nearest terminal). On a tree of pieces joining three devices this is the node where the three
branches meet, so a resistor read from the hub of the net at one end to the hub at the other is the device plus
the pieces in series with it, and a branch that carries no current (a gate, a switch tree's input) reads the hub's
voltage. On a mesh the hub is still a node on the current paths; what a mesh adds beyond that is what each
block's model-against-ngspice agreement measures.

Here, beside patap.spice (the SPICE reader it builds on), because it is a reading of a file format that several
floors need (the blocks' probes and benches), not a step of the sign-off: patap.signoff writes these netlists and
its package imports the tool drivers, which a bench that only reads a netlist must not pull in.
"""
from __future__ import annotations

import heapq
import re
from dataclasses import dataclass

from . import spice
from .errors import PatapError

PIECE_SUFFIX = re.compile(r"\.[tn]\d+$")     # Magic's names of a net's pieces: <net>.t<k> (terminals), .n<k>
MOS_TERMINALS = ("d", "g", "s", "b")
RES_TERMINALS = ("r0", "r1", "sub")
GROUND = "0"                                 # the bench's ground: a DAC's vss pin is held at 0 V there


def net_of(node: str) -> str:
    """The net a piece belongs to: 'a_166_12534.t1' -> 'a_166_12534', 'd4.n0' -> 'd4', 'vss' -> 'vss'."""
    return PIECE_SUFFIX.sub("", node)


@dataclass(frozen=True)
class Device:
    name: str                  # as the netlist has it: X13
    model: str
    nodes: dict                # terminal -> piece node: {"r0": "a_166_12534.t1", ...}

    def net(self, terminal: str) -> str:
        return net_of(self.nodes[terminal])


@dataclass
class Netlist:
    """The devices of the extracted top cell and its wire pieces, by net: {net: {node: {neighbour: ohm}}}."""
    pins: list
    devices: list
    pieces: dict

    def nodes(self, net: str) -> set:
        found = set(self.pieces.get(net, {}))
        found.update(n for d in self.devices for n in d.nodes.values() if net_of(n) == net)
        return found or {net}


def read(text: str, top: str) -> Netlist:
    """The devices (X lines: MOS d g s b, res_high_po r0 r1 sub) and wire pieces (R lines) of `top`."""
    cells = spice.subckts(text)
    if top not in cells:
        raise PatapError(f"extracted netlist has no `.subckt {top}` (it has {', '.join(sorted(cells)) or 'none'})")
    devices, pieces = [], {}
    for line in cells[top].body:
        words = line.split()
        kind = words[0][:1].upper()
        if kind == "X":
            positional = [w for w in words[1:] if "=" not in w]
            model, nodes = positional[-1], positional[:-1]
            names = MOS_TERMINALS if len(nodes) == 4 else RES_TERMINALS if len(nodes) == 3 else None
            if names is not None:
                devices.append(Device(words[0], model.lower(), dict(zip(names, nodes))))
        elif kind == "R" and len(words) >= 4:
            a, b = words[1], words[2]
            if net_of(a) != net_of(b):
                raise PatapError(f"extracted netlist: wire piece {words[0]} joins two nets ({a}, {b})")
            ohm = float(words[3])
            net = pieces.setdefault(net_of(a), {})
            net.setdefault(a, {})[b] = min(ohm, net.get(a, {}).get(b, ohm))
            net.setdefault(b, {})[a] = net[a][b]
    return Netlist(cells[top].pins, devices, pieces)


def terminals_on(net: str, devices: list) -> list:
    """One group per device that touches `net`: the set of its terminal nodes there."""
    groups = [{n for n in d.nodes.values() if net_of(n) == net} for d in devices]
    return [g for g in groups if g]


def _distances(net: dict, sources: set) -> dict:
    """Least piece resistance from any of `sources` to every node of the net (Dijkstra)."""
    dist = {s: 0.0 for s in sources}
    heap = [(0.0, s) for s in sorted(sources)]
    while heap:
        d, node = heapq.heappop(heap)
        if d > dist.get(node, float("inf")):
            continue
        for other, ohm in net.get(node, {}).items():
            nd = d + ohm
            if nd < dist.get(other, float("inf")):
                dist[other] = nd
                heapq.heappush(heap, (nd, other))
    return dist


def hub(netlist: Netlist, net: str, groups: list) -> str:
    """The node of `net` whose summed piece resistance to the groups (each a set of terminal nodes: one device's
    fingers, one device's terminal) is least; ties go to the first name. A net without pieces is its own node."""
    nodes = netlist.nodes(net)
    if len(nodes) == 1:
        return next(iter(nodes))
    pieces = netlist.pieces.get(net, {})
    total = dict.fromkeys(nodes, 0.0)
    for group in groups:
        dist = _distances(pieces, set(group))
        for node in total:
            total[node] += dist.get(node, float("inf"))
    best = min(sorted(total), key=lambda n: total[n])
    if total[best] == float("inf"):
        raise PatapError(f"extracted netlist: the pieces of net {net} do not join its devices")
    return best
