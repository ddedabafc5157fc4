"""Render the decks: one environment, strict about missing values, templates beside this file."""
from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).parent / "templates"
_ENV = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                          trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)


def render(template: str, **values) -> str:
    return _ENV.get_template(template).render(**values)


def dac_pins(bits: int) -> list[str]:
    """Pin order of the schematic subcircuit; benches still connect by name (extracted order differs)."""
    return ["vss", "iref", "ioutp", "ioutn"] + [f"d{i}" for i in range(bits)] + [f"db{i}" for i in range(bits)]


def cs_dac(sizing: dict) -> str:
    """The schematic netlist of the cs DAC, which is also the LVS reference."""
    return render("cs_dac.spice.j2", cell=sizing["cell"], bits=sizing["bits"], unit_current=sizing["unit_current"],
                  dev=sizing["devices"], units=sizing["units"], n_dummy=sizing["n_dummy"],
                  pins=dac_pins(sizing["bits"]))
