"""Where the string's devices are in an extracted R-C netlist (patap.rc_netlist reads it), for the probes its numpy
model is fed there and the nodes its leakage bench reads. Magic names devices and internal nets in no useful
order, so the string is found by what it connects, as the schematic draws it (schematic.spice.j2):

  copy        the bias_copy pfets from vdd onto a net that one live segment ends on: that net is the string's top
  segment k   the live res_high_po_0p35 devices (a dummy has both ends on vss), walked from the top down to vss,
              one at each net: segment 2^N - 1 hangs from the top, segment 0 ends on vss
  tap k       the net below segment k (tap 0 is vss): the tree's first level (gates d0/db0) joins every one
  vin         the one net the tree's last level (gates d<N-1>/db<N-1>) shares: the V-to-I's input gates

Whatever does not fit (a segment missing from the chain, a second one in parallel, a chain that stops before vss
or branches, a tap the tree does not reach) is a one-line error naming the net where the walk stopped: the
extracted benches then give no model check and the sign-off says why, never a model fed from a wrong chain.

Each net is read at its hub (patap.rc_netlist.hub): a tap between the heads of the two segments it joins and the
tree's branch, the top between the last segment and the copy, vin between the tree and the V-to-I's gates. So a
segment read from hub to hub is its res_high_po plus the pieces in series with it, and the hubs' sum telescopes to
each tap's own voltage, the one the tree passes on.
"""
from __future__ import annotations

from dataclasses import dataclass

from ...errors import PatapError
from ...rc_netlist import Device, Netlist, hub, net_of, terminals_on

VSS = "vss"
VDD = "vdd"


@dataclass
class String:
    """The string as found: its segments in order from vss, the nets it has, and the hub node of every net."""
    segments: list             # Device per segment, 0 (on vss) .. 2^N - 1 (under the top)
    tap_nets: list             # tap k: the net below segment k; tap 0 is vss
    top: str                   # the net above the last segment: the copy's drain
    copy: list                 # the copy's pfets (Devices)
    vin: str                   # the tree's output, the V-to-I's input
    hubs: dict                 # net -> node (vss -> vss: lumped)

    def lower(self, k: int) -> str:
        return self.tap_nets[k]

    def upper(self, k: int) -> str:
        return self.tap_nets[k + 1] if k + 1 < len(self.tap_nets) else self.top


def _other_end(res: Device, net: str) -> str:
    return res.net("r1") if res.net("r0") == net else res.net("r0")


def _channel(dev: Device) -> set:
    return {dev.net("d"), dev.net("s")}


def _top(netlist: Netlist, live: list, copy_model: str) -> tuple[str, list]:
    """The net the copy feeds (one live segment ends on it) and the copy's pfets."""
    ends = {n for r in live for n in (r.net("r0"), r.net("r1"))}
    fed = {}
    for d in netlist.devices:
        if d.model == copy_model and "g" in d.nodes and VDD in _channel(d):
            other = _channel(d) - {VDD}
            if len(other) == 1 and next(iter(other)) in ends and next(iter(other)) != VSS:
                fed.setdefault(next(iter(other)), []).append(d)
    if len(fed) != 1:
        raise PatapError(f"extracted netlist: {len(fed)} nets fed from vdd by a {copy_model} and ending a segment "
                         f"({', '.join(sorted(fed)) or 'none'}), one expected (the string's top, the copy's drain)")
    top, copy = next(iter(fed.items()))
    return top, copy


def _chain(live: list, top: str, taps: int) -> list:
    """The segments from the top down to vss, one at each net (module docstring); returned from vss up."""
    touching: dict[str, list] = {}
    for r in live:
        for n in dict.fromkeys((r.net("r0"), r.net("r1"))):
            touching.setdefault(n, []).append(r)
    chain, net, came, seen = [], top, None, {top}
    while net != VSS:
        below = [r for r in touching.get(net, []) if r is not came]
        if not below:
            raise PatapError(f"extracted netlist: the string is broken at net {net}, {len(chain)} segments below the "
                             f"top ({top}): no segment continues toward vss")
        if len(below) > 1:
            names = ", ".join(r.name for r in below)
            others = {_other_end(r, net) for r in below}
            if len(others) == 1:
                raise PatapError(f"extracted netlist: segments {names} in parallel between {net} and "
                                 f"{others.pop()}, one expected (a doubled segment)")
            raise PatapError(f"extracted netlist: the string branches at net {net} into segments {names} (toward "
                             f"{', '.join(sorted(others))}), one expected")
        seg = below[0]
        nxt = _other_end(seg, net)
        if nxt in seen:
            raise PatapError(f"extracted netlist: the string turns back at segment {seg.name} onto net {nxt}")
        chain.append(seg)
        seen.add(nxt)
        came, net = seg, nxt
    if len(chain) != taps:
        raise PatapError(f"extracted netlist: the string from vss to its top ({top}) has {len(chain)} segments, "
                         f"{taps} expected (a segment missing or shorted)")
    return chain[::-1]


def _level(netlist: Netlist, level: int, tg_models: set) -> list:
    gates = {f"d{level}", f"db{level}"}
    return [d for d in netlist.devices if d.model in tg_models and "g" in d.nodes and d.net("g") in gates]


def find(netlist: Netlist, bits: int, res_model: str, copy_model: str, tg_models) -> String:
    """The string and tree of a `bits`-bit string DAC in an extracted netlist, by its connections (module
    docstring)."""
    taps = 1 << bits
    res_model, copy_model = res_model.lower(), copy_model.lower()
    tg_models = {m.lower() for m in tg_models}
    live = [d for d in netlist.devices if d.model == res_model and (d.net("r0"), d.net("r1")) != (VSS, VSS)]
    top, copy = _top(netlist, live, copy_model)
    segments = _chain(live, top, taps)
    tap_nets = []
    below = VSS
    for seg in segments:
        tap_nets.append(below)
        below = _other_end(seg, below)
    first, last = _level(netlist, 0, tg_models), _level(netlist, bits - 1, tg_models)
    if not first or not last:
        raise PatapError(f"extracted netlist: no transmission gate with its gate on d{0 if not first else bits - 1}/"
                         f"db{0 if not first else bits - 1} (the tree's {'first' if not first else 'last'} level)")
    shared = set.intersection(*(_channel(d) for d in last))
    if len(shared) != 1:
        raise PatapError(f"extracted netlist: the tree's last level shares {len(shared)} nets "
                         f"({', '.join(sorted(shared))}), one expected (vin)")
    vin = shared.pop()
    branch = {net: [d for d in first if net in _channel(d)] for net in tap_nets}
    unreached = [k for k, net in enumerate(tap_nets) if not branch[net]]
    if unreached:
        raise PatapError(f"extracted netlist: tap {unreached[0]} ({tap_nets[unreached[0]]}) reaches no gate of the "
                         f"tree's first level (d0/db0)")

    def tree_group(net: str, devices: list) -> set:
        return {n for d in devices for t, n in d.nodes.items() if t in ("d", "s") and net_of(n) == net}

    hubs = {VSS: VSS}
    for k in range(1, taps):
        net = tap_nets[k]
        hubs[net] = hub(netlist, net, terminals_on(net, segments[k - 1:k + 1]) + [tree_group(net, branch[net])])
    hubs[top] = hub(netlist, top, terminals_on(top, segments[-1:]) + [tree_group(top, copy)])
    gates = {d.nodes["g"] for d in netlist.devices if "g" in d.nodes and d.net("g") == vin}
    hubs[vin] = hub(netlist, vin, [tree_group(vin, last)] + ([gates] if gates else []))
    return String(segments, tap_nets, top, copy, vin, hubs)
