"""Edits of netlist text, for tests that need a device other than the one patap writes (a resistor at another
length, say) or a reference netlist that LVS alone must reject. Each edit works on a COPY's text, returns new
text and fails when what it names is not there exactly once.

    with_lengths(text, {name: l})               instance X<name>'s l= set
    swap_ports(text, cell, a, b)                two ports of `.subckt <cell>` swapped in place
    scale_device(text, instance, prop, factor)  one X line's w= or l= times factor
    compared_groups(text, cell)                 the devices as netgen compares them: merged groups, and ones alone
    lone_devices(text, cell)                    the devices netgen compares alone

netgen merges devices before it compares them, by the kit's netgen setup (kit.netgen_device_rules): devices of
one model in parallel add their W, resistors in series add their L (the kit adds no MOS in series: a self-cascode's
two devices are compared one by one, measured). A 1.1 % change to one member of a merged group can be diluted
below the 1 % tolerance and pass, so a test that means LVS to fail damages a device netgen compares alone, or
every member of a group alike.
"""
from __future__ import annotations

import re
from collections import defaultdict
from dataclasses import dataclass

from patap import kit, spice

_PARAM = re.compile(r"\s*=\s*")


def with_lengths(text: str, lengths: dict[str, float]) -> str:
    """The netlist with the `l=` of instance X<name> set to lengths[name] (written as Python writes the number)."""
    lines = text.splitlines(keepends=True)
    for name, value in lengths.items():
        hits = [i for i, line in enumerate(lines) if line.split(maxsplit=1)[:1] == [f"X{name}"]]
        if len(hits) != 1:
            raise ValueError(f"with_lengths: instance X{name} found {len(hits)} times, not once")
        line = lines[hits[0]]
        new, count = re.subn(r"(?<=\sl=)\S+", str(value), line)
        if count != 1:
            raise ValueError(f"with_lengths: X{name} has {count} l= parameters, not one: {line.strip()}")
        lines[hits[0]] = new
    return "".join(lines)


# ---- where a statement lies in the text --------------------------------------------------------------------
def _statements(lines: list[str]) -> list[list[int]]:
    """The physical line numbers of each SPICE statement: its first line and its `+` continuations (comment and
    blank lines between them belong to neither)."""
    out: list[list[int]] = []
    for i, raw in enumerate(lines):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and out:
            out[-1].append(i)
        else:
            out.append([i])
    return out


def _words(lines: list[str], statement: list[int]) -> list[tuple[int, int, int, str]]:
    """(physical line, start, end, word) of each word of a statement, the `+` of a continuation left out."""
    out = []
    for i in statement:
        line = lines[i]
        indent = len(line) - len(line.lstrip())
        for m in re.finditer(r"\S+", line):
            start, word = m.start(), m.group()
            if i != statement[0] and start == indent:        # "+ word" or "+word": the + is no word
                start, word = start + 1, word[1:]
            if word:
                out.append((i, start, start + len(word), word))
    return out


def _replace(lines: list[str], edits: list[tuple[int, int, int, str]]) -> None:
    """Put new words at (line, start, end), right to left within a line so that earlier positions hold."""
    for i, start, end, word in sorted(edits, key=lambda e: (e[0], -e[1])):
        lines[i] = lines[i][:start] + word + lines[i][end:]


def _subckt_spans(lines: list[str]) -> dict[str, tuple[list[int], list[list[int]]]]:
    """Each subcircuit by lower-case name: (its `.subckt` statement, the statements of its body)."""
    spans: dict[str, tuple[list[int], list[list[int]]]] = {}
    current = None
    for statement in _statements(lines):
        words = lines[statement[0]].split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1:
            current = words[1].lower()
            if current in spans:
                raise ValueError(f"`.subckt {words[1]}` is defined twice")
            spans[current] = (statement, [])
        elif head == ".ends":
            current = None
        elif current is not None:
            spans[current][1].append(statement)
    return spans


# ---- the edits ---------------------------------------------------------------------------------------------
def swap_ports(text: str, cell: str, a: str, b: str) -> str:
    """The netlist with ports `a` and `b` of `.subckt <cell>` changing places in its port list (continuation lines
    too); nothing else changes. Each port must be there once, and they must differ."""
    lines = text.splitlines(keepends=True)
    spans = _subckt_spans(lines)
    if cell.lower() not in spans:
        raise ValueError(f"swap_ports: no `.subckt {cell}` in the netlist")
    words = _words(lines, spans[cell.lower()][0])[2:]          # after `.subckt <cell>`
    ports = []
    for word in words:
        if "=" in word[3] or word[3].lower() == "params:":
            break                                             # parameters follow the ports
        ports.append(word)
    if a.lower() == b.lower():
        raise ValueError(f"swap_ports: {a} and {b} are one port")
    found = {}
    for name in (a, b):
        hits = [w for w in ports if w[3].lower() == name.lower()]
        if len(hits) != 1:
            raise ValueError(f"swap_ports: port {name} of {cell} found {len(hits)} times, not once")
        found[name] = hits[0]
    (ia, sa, ea, wa), (ib, sb, eb, wb) = found[a], found[b]
    _replace(lines, [(ia, sa, ea, wb), (ib, sb, eb, wa)])
    return "".join(lines)


def _number(word: str) -> float:
    try:
        return float(word)
    except ValueError:
        raise ValueError(f"scale_device: {word!r} is not a plain number (a SPICE suffix is not scaled)") from None


def _find_instance(lines: list[str], spans: dict, instance: str, cell: str | None) -> list[int]:
    """The statement of X line `instance`: in `.subckt <cell>` when cell is given (a path Xa/Xb goes down the
    subcircuits Xa instances), else anywhere in the text; it must be there once."""
    names = instance.split("/")
    if len(names) > 1 and cell is None:
        raise ValueError(f"scale_device: the path {instance} needs the cell it starts from")
    scope = cell
    for depth, name in enumerate(names):
        if scope is not None and scope.lower() not in spans:
            raise ValueError(f"scale_device: no `.subckt {scope}` in the netlist")
        statements = spans[scope.lower()][1] if scope is not None else _statements(lines)
        hits = [s for s in statements if lines[s[0]].split()[0].lower() == name.lower()]
        if len(hits) != 1:
            where = f" in {scope}" if scope else ""
            raise ValueError(f"scale_device: instance {name}{where} found {len(hits)} times, not once")
        if depth < len(names) - 1:
            scope = spice.logical_lines("".join(lines[i] for i in hits[0]))[0]
            scope = _instance(_PARAM.sub("=", scope))[2]
    return hits[0]


def scale_device(text: str, instance: str, prop: str, factor: float, cell: str | None = None) -> str:
    """The netlist with X line `instance`'s `prop=value` (w or l) multiplied by factor, written with nine
    significant digits (a 0.1 % step shows); every other line and every other word as it was. `instance` is
    searched in `.subckt <cell>` when cell is given, where it may be a path (Xlad/Xser0: Xser0 of the subcircuit
    that Xlad instances; every instance of that subcircuit then changes), else in the whole text."""
    lines = text.splitlines(keepends=True)
    statement = _find_instance(lines, _subckt_spans(lines), instance, cell)
    hits = [(i, start + len(prop) + 1, end, word[len(prop) + 1:]) for i, start, end, word in _words(lines, statement)
            if word.lower().startswith(f"{prop.lower()}=") and len(word) > len(prop) + 1]
    if len(hits) != 1:
        raise ValueError(f"scale_device: {instance} has {len(hits)} {prop}= parameters, not one")
    i, start, end, value = hits[0]
    _replace(lines, [(i, start, end, f"{_number(value) * factor:.9g}")])
    return "".join(lines)


# ---- what netgen compares alone ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Device:
    """A kit device of the flattened cell: path (Xa/Xb from the top), the subcircuit whose line it is and that
    line's instance name, its model, its nets (the top's names; a subcircuit's own nets prefixed with the path of
    its instance), and its numeric parameters."""
    path: str
    cell: str
    name: str
    model: str
    nets: tuple[str, ...]
    params: tuple[tuple[str, float], ...]


def _instance(line: str) -> tuple[str, list[str], str, dict[str, float]]:
    """(name, nets, model or subcircuit, numeric parameters) of an X line (parameters joined as name=value)."""
    words = line.split()
    plain = [w for w in words if "=" not in w and w.lower() != "params:"]
    params = {}
    for word in words:
        key, eq, value = word.partition("=")
        if eq:
            try:
                params[key.lower()] = float(value)
            except ValueError:
                pass                                    # a value netgen may read but patap never writes
    return plain[0], plain[1:-1], plain[-1], params


def flat_devices(text: str, cell: str) -> list[Device]:
    """Every kit device of `.subckt <cell>`, its own subcircuits flattened, as netgen flattens the unmatched
    ones, in netlist order."""
    defined = {name.lower(): (name, sub) for name, sub in spice.subckts(text).items()}
    if cell.lower() not in defined:
        raise ValueError(f"no `.subckt {cell}` in the netlist")
    out: list[Device] = []

    def walk(sub_key: str, path: str, nets_of: dict[str, str], depth: int) -> None:
        if depth > 32:
            raise ValueError(f"{cell}: subcircuits instance one another without end")
        name, sub = defined[sub_key]
        for line in sub.body:
            if line[0].lower() != "x":
                continue
            instance, nets, model, params = _instance(_PARAM.sub("=", line))
            where = f"{path}{instance}"
            flat = [nets_of.get(n.lower(), f"{path}{n.lower()}") for n in nets]
            if model.lower() in defined:
                child_name, child = defined[model.lower()]
                if len(child.pins) != len(flat):
                    raise ValueError(f"{where} gives {len(flat)} nets to the {len(child.pins)} pins of {child_name}")
                walk(model.lower(), f"{where}/", dict(zip((p.lower() for p in child.pins), flat)), depth + 1)
            else:
                out.append(Device(where, name, instance, model, tuple(flat), tuple(sorted(params.items()))))

    top_name, top = defined[cell.lower()]
    walk(cell.lower(), "", {p.lower(): p.lower() for p in top.pins}, 0)
    return out


@dataclass
class _Unit:
    """Devices netgen sees as one after merging: their model, nets, combined properties and members."""
    model: str
    nets: list[str]
    props: dict[str, float]
    members: list[str]


def _pins(rule: kit.NetgenDevice, count: int) -> tuple[int, int] | None:
    """The two pins (0-based) netgen may swap, from the setup's `permute ... 1 3`; None if not numbers."""
    if len(rule.permute) != 2 or not all(p.isdigit() for p in rule.permute):
        return None
    a, b = (int(p) - 1 for p in rule.permute)
    return (a, b) if max(a, b) < count else None


def _same(a: float | None, b: float | None) -> bool:
    return a is None and b is None or a is not None and b is not None and abs(a - b) <= 1e-9 * max(abs(a), abs(b))


def _combine(units: list[_Unit], how: dict[str, str], nets: list[str]) -> _Unit:
    props = dict(units[0].props)
    for prop, way in how.items():
        if way == "add" and all(prop in u.props for u in units):
            props[prop] = sum(u.props[prop] for u in units)
    return _Unit(units[0].model, nets, props, [m for u in units for m in u.members])


def _merge_parallel(units: list[_Unit], rules: dict[str, kit.NetgenDevice]) -> tuple[list[_Unit], bool]:
    """Devices of one model on the same nets (the permutable pair either way round) with equal critical
    properties become one: their `add` properties sum."""
    groups: dict[tuple, list[_Unit]] = defaultdict(list)
    order = []
    for u in units:
        rule = rules.get(u.model)
        if rule is None or rule.parallel is None:
            key = ("alone", id(u))
        else:
            nets = list(u.nets)
            pair = _pins(rule, len(nets))
            if pair:
                a, b = pair
                nets[a], nets[b] = sorted((nets[a], nets[b]))
            critical = tuple((p, None if p not in u.props else round(u.props[p], 9))
                             for p, way in sorted(rule.parallel.items()) if way == "critical")
            key = (u.model, tuple(nets), critical)
        if key not in groups:
            order.append(key)
        groups[key].append(u)
    merged = [groups[k][0] if len(groups[k]) == 1 else _combine(groups[k], rules[groups[k][0].model].parallel,
                                                                 groups[k][0].nets) for k in order]
    return merged, len(merged) < len(units)


def _merge_series(units: list[_Unit], rules: dict[str, kit.NetgenDevice], ports: set[str]) -> tuple[list[_Unit], bool]:
    """Two devices of one model joined at a node that is no port and that no other terminal touches, each by a pin
    of its permutable pair, with their other pins on the same nets and equal critical properties, become one:
    their `add` properties sum (one pair a pass; the caller repeats)."""
    touches: dict[str, list[tuple[int, int]]] = defaultdict(list)
    for k, u in enumerate(units):
        for pin, net in enumerate(u.nets):
            touches[net].append((k, pin))
    for node, ends in touches.items():
        if node in ports or len(ends) != 2 or ends[0][0] == ends[1][0]:
            continue
        (i, pin_i), (j, pin_j) = ends
        a, b = units[i], units[j]
        rule = rules.get(a.model)
        if a.model != b.model or rule is None or rule.series is None:
            continue
        pair = _pins(rule, len(a.nets))
        if not pair or pin_i not in pair or pin_j not in pair or len(b.nets) != len(a.nets):
            continue
        others = [p for p in range(len(a.nets)) if p not in pair]
        if any(a.nets[p] != b.nets[p] for p in others):
            continue
        if not all(_same(a.props.get(p), b.props.get(p)) for p, way in rule.series.items() if way == "critical"):
            continue
        nets = list(a.nets)
        nets[pin_i] = b.nets[pair[1] if pin_j == pair[0] else pair[0]]      # a now ends where b ended
        joined = _combine([a, b], rule.series, nets)
        return [u for k, u in enumerate(units) if k not in (i, j)] + [joined], True
    return units, False


def merge_groups(devices: list[Device], ports: list[str], rules: dict[str, kit.NetgenDevice]) -> list[list[str]]:
    """The devices' paths grouped as netgen merges them before it compares (parallel and series, repeated until
    nothing changes, as netgen does); a group of one is a device netgen compares alone."""
    units = [_Unit(d.model, list(d.nets), dict(d.params), [d.path]) for d in devices]
    port_set = {p.lower() for p in ports}
    changed = True
    while changed:
        units, parallel = _merge_parallel(units, rules)
        units, series = _merge_series(units, rules, port_set)
        changed = parallel or series
    return [u.members for u in units]


def compared_groups(text: str, cell: str, rules: dict[str, kit.NetgenDevice] | None = None) -> list[list[str]]:
    """The devices of `.subckt <cell>` as netgen compares them, by the rules of the kit's netgen setup (or
    `rules`): each group is one device to netgen (one alone, or several merged in parallel or series), its
    members' paths (Xname in the cell itself, Xa/Xb below it) in netlist order. Only groups whose every member
    one line of the text makes: a line of a subcircuit instanced twice makes two devices, and scaling it damages
    both."""
    rules = kit.netgen_device_rules() if rules is None else rules
    devices = flat_devices(text, cell)
    ports = next(sub.pins for name, sub in spice.subckts(text).items() if name.lower() == cell.lower())
    copies: dict[tuple[str, str], int] = defaultdict(int)
    for d in devices:
        copies[d.cell.lower(), d.name.lower()] += 1
    once = {d.path for d in devices if copies[d.cell.lower(), d.name.lower()] == 1}
    order = {d.path: k for k, d in enumerate(devices)}
    groups = [sorted(g, key=order.get) for g in merge_groups(devices, ports, rules) if set(g) <= once]
    return sorted(groups, key=lambda g: order[g[0]])


def lone_devices(text: str, cell: str, rules: dict[str, kit.NetgenDevice] | None = None) -> list[str]:
    """The paths of the devices netgen compares ALONE (compared_groups of one), in netlist order: a change to one
    of them is not diluted by a merge."""
    return [group[0] for group in compared_groups(text, cell, rules) if len(group) == 1]
