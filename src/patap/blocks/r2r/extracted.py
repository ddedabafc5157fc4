"""Where the ladder's devices are in an extracted R-C netlist, for the probes its numpy model is fed there.

Magic's R-C extraction names the devices X0, X1, ... in no useful order and the internal nets after a corner of
their geometry (a_166_12534); each net is split into pieces (R lines between <net>.t<k>, the device terminals, and
<net>.n<k>, the inner nodes), and a resistor's heads and wide straps make the pieces a mesh, not a tree. The ladder
is found by what it connects, as the schematic draws it (schematic.spice.j2):

  rail switch i   nfet_01v8 fingers whose gate net is the pin d<i>; between the rail and the leg's switch node s<i>
  vss switch i    nfet_01v8 fingers whose gate net is db<i>; between s<i> and vss
  leg i           the res_high_po between s<i> and the ladder node n<i> (the MSB's n<N-1> is the output vin)
  series i        the res_high_po between n<i> and n<i+1>
  termination     the res_high_po between n0 and vss

The model has one node where the schematic has one net; the extracted net is a mesh of pieces. Each net is read at
one node, its hub: the node whose summed piece resistance to the net's devices is least, each device counted once
(at its nearest terminal). On a tree of pieces joining three devices this is the node where the three branches
meet, so a leg's value read from the hub at its switch node to the hub at its ladder node is its res_high_po plus
the pieces in series with it, and the next resistor's pieces are its own. On a mesh the hub is still a node on
the current paths; what a mesh adds beyond that is what the model-against-ngspice agreement measures.
"""
from __future__ import annotations

import heapq
import re
from dataclasses import dataclass

from ...errors import PatapError
from ... import spice

PIECE_SUFFIX = re.compile(r"\.[tn]\d+$")     # Magic's names of a net's pieces: <net>.t<k> (terminals), .n<k>
MOS_TERMINALS = ("d", "g", "s", "b")
RES_TERMINALS = ("r0", "r1", "sub")
GROUND = "0"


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


@dataclass
class Ladder:
    """The ladder as found: device names per role, and the hub node of every net the model has."""
    rail_switches: list        # per bit: its fingers (Devices; a finger may have its drain on either side)
    legs: list                 # per bit: Device
    series: list               # per bit below the MSB: Device (n<i> .. n<i+1>)
    term: Device
    rail: str                  # the rail net
    switch_nets: list          # s<i>
    ladder_nets: list          # n<i>; the last is vin
    hubs: dict                 # net -> node


def _one(found: list, what: str):
    if len(found) != 1:
        raise PatapError(f"extracted netlist: {len(found)} {what} found, one expected"
                         f"{': ' + ', '.join(d.name for d in found) if found else ''}")
    return found[0]


def find(netlist: Netlist, bits: int, res_model: str, switch_model: str) -> Ladder:
    """The ladder of a `bits`-bit r2r in an extracted netlist, by its connections (module docstring)."""
    res_model, switch_model = res_model.lower(), switch_model.lower()
    resistors = [d for d in netlist.devices if d.model == res_model]
    fets = [d for d in netlist.devices if d.model == switch_model]
    channel = {d.name: {d.net("d"), d.net("s")} for d in fets}
    on_rail = [[d for d in fets if d.net("g") == f"d{i}"] for i in range(bits)]
    to_vss = [[d for d in fets if d.net("g") == f"db{i}"] for i in range(bits)]
    for i in range(bits):
        if not on_rail[i] or not to_vss[i]:
            raise PatapError(f"extracted netlist: no {switch_model} with its gate on "
                             f"{'d' if not on_rail[i] else 'db'}{i} (the ladder's switches of bit {i})")
    rails = set.intersection(*(channel[d.name] for sw in on_rail for d in sw))
    if len(rails) != 1:
        raise PatapError(f"extracted netlist: the rail switches share {len(rails)} nets ({sorted(rails)}), one "
                         f"expected (the rail)")
    rail = rails.pop()
    switch_nets = []
    for i in range(bits):
        others = {n for d in on_rail[i] for n in channel[d.name] - {rail}}
        if len(others) != 1:
            raise PatapError(f"extracted netlist: the rail switch of bit {i} reaches {sorted(others)}, one switch "
                             f"node expected")
        s = others.pop()
        if any(channel[d.name] != {s, "vss"} for d in to_vss[i]):
            raise PatapError(f"extracted netlist: the vss switch of bit {i} is not between {s} and vss")
        switch_nets.append(s)
    legs = [_one([r for r in resistors if s in (r.net("r0"), r.net("r1"))], f"resistors on switch node {s}")
            for s in switch_nets]
    ladder_nets = [(leg.net("r1") if leg.net("r0") == s else leg.net("r0")) for leg, s in zip(legs, switch_nets)]
    series = [_one([r for r in resistors if {r.net("r0"), r.net("r1")} == {ladder_nets[i], ladder_nets[i + 1]}],
                   f"series resistors between {ladder_nets[i]} and {ladder_nets[i + 1]}") for i in range(bits - 1)]
    term = _one([r for r in resistors if {r.net("r0"), r.net("r1")} == {ladder_nets[0], "vss"}],
                f"termination resistors between {ladder_nets[0]} and vss")

    def terminals(net: str, devices: list) -> list:
        """One group per device: its terminals on `net`."""
        groups = [{n for n in d.nodes.values() if net_of(n) == net} for d in devices]
        return [g for g in groups if g]

    # the rail at the middle of the switches (one group a bit, its fingers together): the model's one rail node
    hubs = {rail: hub(netlist, rail, [{n for d in sw for n in d.nodes.values() if net_of(n) == rail}
                                      for sw in on_rail])}
    for i, s in enumerate(switch_nets):
        hubs[s] = hub(netlist, s, [{n for d in on_rail[i] for n in d.nodes.values() if net_of(n) == s},
                                   {n for d in to_vss[i] for n in d.nodes.values() if net_of(n) == s},
                                   *terminals(s, [legs[i]])])
    for i, n in enumerate(ladder_nets):
        touching = [legs[i]] + [r for r in series + [term] if n in (r.net("r0"), r.net("r1"))]
        groups = terminals(n, touching)
        if i == bits - 1:      # vin: the V-to-I's input gates, one group (they carry no current)
            gates = {d.nodes["g"] for d in netlist.devices if "g" in d.nodes and d.net("g") == n}
            if gates:
                groups.append(gates)
        hubs[n] = hub(netlist, n, groups)
    return Ladder(on_rail, legs, series, term, rail, switch_nets, ladder_nets, hubs)
