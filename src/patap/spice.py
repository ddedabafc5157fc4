"""Reading SPICE netlists, one parser for every step: the benches read the pins of a DAC netlist with it, the
sign-off reads the devices, resistors and capacitors of an extracted one."""
from dataclasses import dataclass, field


@dataclass
class Subckt:
    pins: list[str]
    body: list[str] = field(default_factory=list)  # element lines, continuations joined


def logical_lines(text: str) -> list[str]:
    """Lines as SPICE reads them: '+' continuations joined, comments and blank lines dropped (a comment may stand
    between a line and its continuation)."""
    lines: list[str] = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckts(text: str) -> dict[str, Subckt]:
    """Every `.subckt name pins... [params]` of a netlist, with its element lines up to `.ends`."""
    found: dict[str, Subckt] = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1:
            pins = []
            for word in words[2:]:
                if "=" in word or word.lower() == "params:":
                    break  # parameters follow the pins
                pins.append(word)
            current = found.setdefault(words[1], Subckt(pins=pins))
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            current.body.append(line)
    return found


def device_counts(text: str, top: str) -> dict[str, int]:
    """The devices of `top`, every own subcircuit expanded: {kit device (an X line's subcircuit that the netlist
    does not define, or an M/R/C line's model or letter): how many}, each instance counted `m`/`mult` times."""
    cells = subckts(text)
    if top not in cells:
        raise ValueError(f"no .subckt {top} in the netlist")
    counts: dict[str, int] = {}

    def expand(name: str, times: int, path: tuple) -> None:
        if name in path:
            raise ValueError(f"subcircuit {name} instances itself (through {' -> '.join(path)})")
        for line in cells[name].body:
            words = line.split()
            if words[0].startswith("."):
                continue
            plain = [w for w in words[1:] if "=" not in w]
            params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
            many = times * int(float(params.get("m", 1)) * float(params.get("mult", 1)))
            letter = words[0][0].upper()
            if letter == "X":
                cell = plain[-1]
                if cell in cells:
                    expand(cell, many, path + (name,))
                else:
                    counts[cell] = counts.get(cell, 0) + many
            elif letter == "M":
                counts[plain[4]] = counts.get(plain[4], 0) + many
            elif letter in "RC":
                counts[letter] = counts.get(letter, 0) + many
    expand(top, 1, ())
    return counts
