"""cs: the binary current-steering rival, an array of nfet_01v8 self-cascode units, common-centroid with dummies
and a guard ring. Its hooks: hand sizing (sizing.py), the schematic (schematic.spice.j2, also the LVS
reference), the layout cells (cells/) and the unit currents its numpy model is fed."""
from pathlib import Path

import numpy as np

from patap.blocks import Block, Probe, dac_pins
from patap.figures import dac_model
from patap.netlist.render import render

from . import sizing as _sizing

HERE = Path(__file__).parent
# Inside the kit's sky130_fd_pr__nfet_01v8 subcircuit the transistor is `Msky130_fd_pr__nfet_01v8`, so the drain
# current of schematic device X<name> of the DAC instance is @m.<dac>.x<name>.msky130_fd_pr__nfet_01v8[id].
UNIT_PROBE = "@m.{{dac}}.x{name}_cs.m{model}[id]"


def pins(sizing: dict) -> list[str]:
    # no vdd: the array sinks iout, ioutn and iref into vss and takes nothing from the supply
    return dac_pins(sizing["bits"], steers=True, supplied=False)


def schematic(sizing: dict) -> str:
    return render("cs/schematic.spice.j2", cell=sizing["cell"], bits=sizing["bits"],
                  unit_current=sizing["unit_current"], dev=sizing["devices"], units=sizing["units"],
                  n_dummy=sizing["n_dummy"], pins=pins(sizing))


def _active_units(sizing: dict) -> list[dict]:
    return [u for u in sizing["units"] if u["bit"] is not None]


def probes(sizing: dict, view: str) -> list[Probe]:
    """The drain current of every unit's lower current source (schematic device names only)."""
    if view != "schematic":
        return []
    model = sizing["devices"]["cs"]["model"].lower()
    return [Probe(f"iu_{u['name']}", UNIT_PROBE.format(name=u["name"], model=model))
            for u in _active_units(sizing)]


def models(sizing: dict, measured: dict) -> dict[str, np.ndarray]:
    """The binary model fed the sweep's bit currents (code 0, each bit alone) and, where the schematic gives
    them, each unit's own current."""
    i = np.asarray(measured["iout"], dtype=float)
    bits = sizing["bits"]
    out = {"model_from_bits": dac_model.currents_from_bits([i[1 << b] - i[0] for b in range(bits)], i[0])}
    values = measured.get("probes") or {}
    units = _active_units(sizing)
    if values and all(f"iu_{u['name']}" in values for u in units):
        out["model_from_units"] = dac_model.currents_from_units([values[f"iu_{u['name']}"] for u in units],
                                                                [u["bit"] for u in units], bits, i[0])
    return out


BLOCK = Block(
    name="cs", kind="dac", what="binary current-steering array of nfet_01v8 self-cascode units",
    default_bits=5, size=_sizing.size, pins=pins, schematic=schematic, cells=HERE / "cells",
    probes=probes, models=models, bits_range=_sizing.SUPPORTED_BITS)
