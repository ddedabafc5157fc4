"""Generated input for the bench tests: the cs DAC schematic with its pins in another order, as an extracted
netlist has them. The `.subckt` line is split over '+' lines with a comment between, some names are upper case,
and a substrate pin VSUBS (Magic's name) is added. The circuit is unchanged, so every figure must be identical.

Run as a script to write the file: python tests/cases/cs_dac_shuffled.py [bits] (writes cs_dac_b<bits>_shuffled.spice)
"""
import random
import sys
from pathlib import Path

HERE = Path(__file__).parent
SEED = 5
UPPER = ("vss", "iout", "d3", "vdd")


def shuffled(netlist: str, cell: str) -> str:
    out = []
    for line in netlist.splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            pins = words[2:] + ["VSUBS"]
            random.Random(SEED).shuffle(pins)
            pins = [p.upper() if p in UPPER else p for p in pins]
            third = len(pins) // 3
            out += [f".subckt {cell} {' '.join(pins[:third])}",
                    f"+ {' '.join(pins[third:2 * third])}",
                    "* pins continue after a comment, as some extractors write them",
                    f"+ {' '.join(pins[2 * third:])}"]
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def write(bits: int = 5, folder: Path = HERE) -> Path:
    from patap import blocks
    cs = blocks.get("cs")
    sizing = cs.size(bits, 40e-6)
    path = Path(folder) / f"{sizing['cell']}_shuffled.spice"
    text = shuffled(cs.schematic(sizing), sizing["cell"])
    if not path.exists() or path.read_text() != text:
        path.write_text(text)
    return path


if __name__ == "__main__":
    print(write(int(sys.argv[1]) if len(sys.argv) > 1 else 5))
