"""Pin order, which netgen does not check. netgen matches a top cell's pins by NAME: a reference netlist whose
`.subckt` line swaps two ports still gives "Circuits match uniquely", and benches connect by name too, yet a parent
that instances the cell by POSITION is then wired wrong. These pure functions hold the order against what every
parent assumes:

    check(netlist, interfaces)      the reference netlist: each declared cell's `.subckt` pins in their declared
                                    order, and every instance of an own subcircuit given one net a pin, none of
                                    them a net named after another of its pins
    layout_pins(netlist, top, pins) the extracted netlist: the top carries every declared pin by name (Magic orders
                                    them by label creation, so order is not asked) and nothing else but a substrate
    verdict(schematic, layout, top, interfaces)   both, as the LVS step records them

Names compare case-insensitively, as SPICE reads them.
"""
import re

from .. import spice
from ..errors import PatapError
from ..netlist.render import SUBSTRATE_ALIASES

# The kit's devices: instanced as subcircuits, defined in the model library, never in a netlist patap checks.
KIT_DEVICE = "sky130_fd_pr__"
_SPACED_EQUALS = re.compile(r"\s*=\s*")


def _lower(names) -> list[str]:
    return [name.lower() for name in names]


def pin_difference(got: list[str], declared: list[str]) -> str | None:
    """How a `.subckt` line's pins differ from the declared list (one phrase), or None when they are equal
    (case-insensitive)."""
    got_l, want_l = _lower(got), _lower(declared)
    if got_l == want_l:
        return None
    missing = [p for p in declared if p.lower() not in got_l]
    extra = [p for p in got if p.lower() not in want_l]
    if missing or extra:
        parts = [f"lacks {' '.join(missing)}"] if missing else []
        return ", ".join(parts + ([f"has extra {' '.join(extra)}"] if extra else []))
    if len(got_l) != len(want_l):
        return f"repeats a pin ({len(got_l)} pins for {len(want_l)} declared)"
    moved = [i for i, (g, w) in enumerate(zip(got_l, want_l)) if g != w]
    return "order differs: " + ", ".join(f"position {i + 1} is {got[i]} where {declared[i]} is declared"
                                         for i in moved)


def by_lower_name(netlist_text: str) -> dict[str, tuple[str, spice.Subckt]]:
    """The netlist's subcircuits by lower-case name (SPICE ignores case): (name as written, subcircuit)."""
    return {name.lower(): (name, sub) for name, sub in spice.subckts(netlist_text).items()}


def declared_problems(defined: dict[str, tuple[str, spice.Subckt]], interfaces: dict[str, list[str]]) -> list[str]:
    """One line per declared cell whose `.subckt` is missing or whose pins are not the declared list in order.
    defined: by_lower_name() of the netlist."""
    problems = []
    for cell, declared in interfaces.items():
        _, sub = defined.get(cell.lower(), (None, None))
        if sub is None:
            problems.append(f"no `.subckt {cell}` in the netlist (declared pins: {' '.join(declared)})")
            continue
        difference = pin_difference(sub.pins, list(declared))
        if difference:
            problems.append(f"`.subckt {cell} {' '.join(sub.pins)}` {difference} (declared: {' '.join(declared)})")
    return problems


def instance_parts(line: str) -> tuple[str, list[str], str]:
    """(instance name, nets, subcircuit name) of an X line: the last word before the parameters (name=value) is
    the subcircuit, the words between it and the instance name are the nets."""
    words = [w for w in _SPACED_EQUALS.sub("=", line).split() if "=" not in w and w.lower() != "params:"]
    if len(words) < 2:
        return words[0] if words else "", [], ""
    return words[0], words[1:-1], words[-1]


def instance_problem(parent: str, line: str, cell: str, pins: list[str]) -> str | None:
    """What is wrong with one instance of own subcircuit `cell` (pins in order), or None: a net count other than
    its pin count, or a net named after one of its pins at another pin's position (crossed)."""
    name, nets, _ = instance_parts(line)
    where = f"{name} in {parent}"
    if len(nets) != len(pins):
        return (f"{where} gives {len(nets)} nets to the {len(pins)} pins of {cell} "
                f"({' '.join(nets)} against {' '.join(pins)})")
    position = {pin: i for i, pin in enumerate(_lower(pins))}
    crossed = [f"net {net} on pin {pins[i]}" for i, net in enumerate(nets)
               if net.lower() in position and position[net.lower()] != i]
    if crossed:
        return f"{where} crosses {cell}'s pins: {', '.join(crossed)} ({' '.join(nets)} against {' '.join(pins)})"
    return None


def instance_problems(defined: dict[str, tuple[str, spice.Subckt]]) -> tuple[list[str], int]:
    """(problems, instances checked) over every X line of every subcircuit that instances another subcircuit
    defined in the same netlist (by_lower_name()). Kit devices and cells defined elsewhere are skipped: their
    pins are not here."""
    problems, checked = [], 0
    for parent, sub in defined.values():
        for line in sub.body:
            if line[0].lower() != "x":
                continue
            cell = instance_parts(line)[2].lower()
            if cell.startswith(KIT_DEVICE) or cell not in defined:
                continue
            checked += 1
            name, cell_sub = defined[cell]
            problem = instance_problem(parent, line, name, cell_sub.pins)
            if problem:
                problems.append(problem)
    return problems, checked


def require_interfaces(interfaces) -> None:
    """interfaces must be {cell name: [pin names]}; anything else is a one-line error (a caller's bug)."""
    if not isinstance(interfaces, dict):
        raise PatapError(f"pin-order check: interfaces must be {{cell: [pins]}}, not {type(interfaces).__name__}")
    for cell, declared in interfaces.items():
        if not isinstance(cell, str) or isinstance(declared, str) \
                or not all(isinstance(pin, str) and pin for pin in declared):
            raise PatapError(f"pin-order check: cell {cell!r} must map to a list of pin names, not {declared!r}")


def check(netlist_text: str, interfaces: dict[str, list[str]]) -> dict:
    """The pin order of a reference netlist against `interfaces` (cell -> the pins every parent instances it by,
    in order). Returns {"passed", "problems": [one line each], "subckts": declared cells checked, "instances":
    instances of own subcircuits checked}."""
    require_interfaces(interfaces)
    defined = by_lower_name(netlist_text)
    problems = declared_problems(defined, interfaces)
    crossed, instances = instance_problems(defined)
    problems += crossed
    return {"passed": not problems, "problems": problems, "subckts": len(interfaces), "instances": instances}


def layout_pins(netlist_text: str, top: str, pins: list[str]) -> dict:
    """The extracted netlist's top cell against its declared pins, by name: every one present once, nothing else
    but a substrate name (SUBSTRATE_ALIASES, Magic's VSUBS). Returns {"passed", "problems", "pins": the
    extracted top's pins}."""
    _, sub = by_lower_name(netlist_text).get(top.lower(), (None, None))
    if sub is None:
        return {"passed": False, "problems": [f"no `.subckt {top}` in the extracted netlist"], "pins": []}
    got = _lower(sub.pins)
    declared = _lower(pins)
    problems = []
    missing = [p for p in pins if p.lower() not in got]
    if missing:
        problems.append(f"the extracted {top} lacks pin(s) {' '.join(missing)} (no port of that name, or "
                        f"one merged into another net)")
    extra = [p for p in sub.pins if p.lower() not in declared and p.lower() not in SUBSTRATE_ALIASES]
    if extra:
        problems.append(f"the extracted {top} has pin(s) {' '.join(extra)} that it does not declare "
                        f"({' '.join(pins)}, and a substrate)")
    repeated = sorted({p for p in got if got.count(p) > 1})
    if repeated:
        problems.append(f"the extracted {top} repeats pin(s) {' '.join(repeated)}")
    return {"passed": not problems, "problems": problems, "pins": list(sub.pins)}


def verdict(schematic_text: str, layout_text: str, top: str, interfaces: dict[str, list[str]]) -> dict:
    """What the LVS step records beside netgen's verdict: check() of the reference netlist and layout_pins() of the
    extracted one against the top's declared pins. Returns check()'s keys, its problems (named as the reference's)
    followed by the layout's, and "layout_pins" (the extracted top's pins)."""
    require_interfaces(interfaces)
    declared = {cell.lower(): pins for cell, pins in interfaces.items()}
    if top.lower() not in declared:
        raise PatapError(f"pin-order check: the interfaces declare no pins for the top cell {top} "
                         f"(they declare {', '.join(interfaces) or 'none'})")
    reference = check(schematic_text, interfaces)
    layout = layout_pins(layout_text, top, list(declared[top.lower()]))
    return {**reference, "passed": reference["passed"] and layout["passed"],
            "problems": [f"reference netlist: {p}" for p in reference["problems"]] + layout["problems"],
            "layout_pins": layout["pins"]}
