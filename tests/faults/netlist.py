"""Edits of netlist text, for tests that need a device other than the one patap writes (a resistor at another
length, say). Each edit returns new text and fails when an instance it names is not there exactly once."""
from __future__ import annotations

import re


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
