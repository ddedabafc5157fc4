"""Where the ladder's devices are in an extracted R-C netlist, for the probes its numpy model is fed there.

Magic names the devices and internal nets in no useful order (patap.rc_netlist reads the netlist), so the ladder
is found by what it connects, as the schematic draws it (schematic.spice.j2):

  rail switch i   nfet_01v8 fingers whose gate net is the pin d<i>; between the rail and the leg's switch node s<i>
  vss switch i    nfet_01v8 fingers whose gate net is db<i>; between s<i> and vss
  leg i           the res_high_po between s<i> and the ladder node n<i> (the MSB's n<N-1> is the output vin)
  series i        the res_high_po between n<i> and n<i+1>
  termination     the res_high_po between n0 and vss

Each net is read at its hub (patap.rc_netlist.hub, the reader two blocks share): so a leg's value read from the
hub at its switch node to the hub at its ladder node is its res_high_po plus the pieces in series with it, and the
next resistor's pieces are its own.
"""
from __future__ import annotations

from dataclasses import dataclass

from ...errors import PatapError
from ...rc_netlist import Device, Netlist, hub, net_of, terminals_on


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

    # the rail at the middle of the switches (one group a bit, its fingers together): the model's one rail node
    hubs = {rail: hub(netlist, rail, [{n for d in sw for n in d.nodes.values() if net_of(n) == rail}
                                      for sw in on_rail])}
    for i, s in enumerate(switch_nets):
        hubs[s] = hub(netlist, s, [{n for d in on_rail[i] for n in d.nodes.values() if net_of(n) == s},
                                   {n for d in to_vss[i] for n in d.nodes.values() if net_of(n) == s},
                                   *terminals_on(s, [legs[i]])])
    for i, n in enumerate(ladder_nets):
        touching = [legs[i]] + [r for r in series + [term] if n in (r.net("r0"), r.net("r1"))]
        groups = terminals_on(n, touching)
        if i == bits - 1:      # vin: the V-to-I's input gates, one group (they carry no current)
            gates = {d.nodes["g"] for d in netlist.devices if "g" in d.nodes and d.net("g") == n}
            if gates:
                groups.append(gates)
        hubs[n] = hub(netlist, n, groups)
    return Ladder(on_rail, legs, series, term, rail, switch_nets, ladder_nets, hubs)
