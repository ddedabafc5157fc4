"""The one registry of patap's blocks: the three rival DACs and the cells they share.

Every block lives in its own folder, src/patap/blocks/<name>/, whose __init__.py defines BLOCK, a Block that
fills the same hooks: size (hand equations -> sizing.json), pins, schematic (also the LVS reference), layout
cells (a folder with a Makefile), probes (what its numpy model is fed) and models (the numpy model itself).
Shared steps find a block through get(name) and never import one by name.

    DACS    the rivals the user chooses between, one interface, one set of benches
    CELLS   blocks shared by rivals (the V-to-I of r2r and string), signed off on their own
"""
from __future__ import annotations

import importlib
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from ..errors import PatapError

DACS = ("cs", "r2r", "string")
CELLS = ("vtoi",)
BLOCKS = DACS + CELLS

# The pins of the common DAC interface, in this order. `vdd` only where a DAC draws current from the supply
# (r2r and string: their V-to-I); `ioutn` only where a DAC steers the unused current away (cs). A DAC that needs no
# supply carries no vdd pin: a pin that reaches nothing is a floating metal island on the kit's full deck (m2.x),
# and a parent instances each DAC by its own pins(sizing), which the pin-order check holds to this order.
DAC_PINS = ("vdd", "vss", "iref", "iout", "ioutn")


@dataclass(frozen=True)
class Probe:
    """One quantity a bench measures for the numpy model: a name and the ngspice vector that gives it, with
    `{dac}` where the bench's instance of the block goes, e.g. "@m.{dac}.xu0_cs.msky130_fd_pr__nfet_01v8[id]"
    or "v({dac}.tap3)"."""
    name: str
    vector: str


@dataclass(frozen=True)
class Loop:
    """One feedback loop of a block, broken for the loop-gain bench (patap.simulate.dac_loops): `text` defines
    `.subckt <cell> <the block's pins> <drive> <load>`, a bench copy of the block whose loop is split in two where
    the loop's amplifier drives its output net: `drive` (the amplifier's side) and `load` (the rest of the net),
    which the bench joins through its probe sources (0 V, 0 A at DC: the operating point is the block's own).
    Measured at `codes`, (the smallest, the largest); `step_a`: the current step the second reading injects
    there (small: the loop answers as the small-signal loop the AC bench measures)."""
    name: str
    what: str
    cell: str
    text: str
    drive: str
    load: str
    codes: tuple
    step_a: float


@dataclass(frozen=True)
class Offsets:
    """What a DAC's offset reads, riding on the samples of its DAC Monte Carlo (patap.simulate.dac.mc_with_offsets,
    one deck): at each of `codes` (each sample at every
    temperature), the output current and each of `probes` (`{dac}` for the instance); figures(samples) gives one
    PVT point's figures from them (samples: {code: {"iout" and each probe's name: array over the samples}}), keyed
    by the spec rows they measure (offset_sigma_lsb) beside figures no row gates."""
    codes: tuple
    probes: list
    figures: Callable[[dict], dict]


@dataclass(frozen=True)
class Block:
    """The hooks every block fills. sizing dicts are plain JSON; every hook takes the sizing it returned.

    size(bits, full_scale) -> sizing: hand equations. Keys every block writes: block, bits, cell,
        full_scale_current, reference_current (the iref it wants), predicted {area_um2, supply_current,
        full_scale {...}, sigma_dnl_lsb {"7->8", "15->16"}, sigma_inl_lsb {...}}.
    pins(sizing) -> pin names of the top subcircuit, in order (benches still connect by name).
    schematic(sizing) -> the whole netlist text (every own subcell), top cell sizing["cell"]; the LVS reference.
    cells: folder holding the block's layout Makefile and cell files, or None while the block is not drawn.
    probes(sizing, view) -> Probes the sweep measures at full scale for the numpy model ("schematic": device
        names are known; an extracted view may give none).
    extracted_probes(sizing, netlist) -> the same Probes on an extracted R-C netlist (its text: the block finds its
        devices there by what they connect); none where a block's model is fed from the sweep alone there.
    probes_hold_on_every_load: the probed values do not depend on the DAC's output load (a ladder ahead of the
        V-to-I's gate input), so the tap load's models are fed the probes the vdd2 bench read at the same point.
    models(sizing, measured) -> {model name: code -> current array}: the numpy model(s) fed what the sweep
        measured (measured: {"iout": array over codes, "probes": {name: value}}).
    signoff_module: the module of the benches its sign-off runs on the schematic and the R-C netlists (the DACs share
        patap.simulate.dac_signoff, or a module of their own that runs it and adds their own benches, as the string's
        tree leakage; a cell brings its own); see that module for the four functions it gives.
    rc_lumped: nets its R-C extraction gives their capacitance but no resistance (supplies whose ring and rail
        mesh carries microamps: thousands of resistors that move no figure, each a node the benches solve).
    subcell_pins(sizing) -> {cell: pins in order} of the own subcells a parent instances by position (the
        schematic renders their `.subckt` lines from these lists); another block's cells come through get().
    loops(sizing, view, netlist_path) -> [Loop]: the feedback loops inside a DAC (a V-to-I's, a reference
        buffer's), broken in a bench copy of the view's netlist ("schematic", "extracted_<corner>"); none: the DAC
        sign-off measures no loop.
    offsets(sizing, view, netlist_path) -> Offsets: what the DAC's offset Monte Carlo reads (a V-to-I's input
        offset, a buffer's) on the samples of the DAC Monte Carlo; None: the DAC sign-off reads no offset.
    extracted_solver: ngspice's solver for the DAC benches on its R-C netlists ("klu", or None for the default
        sparse solver); the schematic always runs the default (patap.simulate.dac.solver).
    quiet_mismatch(sizing) -> instance paths below the DAC (prefixes, e.g. "xcore.xtn") of devices that carry no DC
        current reaching the output: the mismatch prediction (patap.simulate.mismatch) sweeps them as one group and
        fails where the group moves a figure after all; none: every element is swept alone.
    """
    name: str
    kind: str                                   # "dac" or "cell"
    what: str
    default_bits: int
    size: Callable[..., dict]
    pins: Callable[[dict], list]
    schematic: Callable[[dict], str]
    cells: Path | None = None
    probes: Callable[[dict, str], list] = lambda sizing, view: []
    extracted_probes: Callable[[dict, str], list] = lambda sizing, netlist: []
    models: Callable[[dict, dict], dict] = lambda sizing, measured: {}
    probes_hold_on_every_load: bool = False
    bits_range: range = field(default=range(2, 7))
    signoff_module: str = "patap.simulate.dac_signoff"
    rc_lumped: tuple = ()
    subcell_pins: Callable[[dict], dict] = lambda sizing: {}
    loops: Callable[[dict, str, Path], list] = lambda sizing, view, netlist: []
    offsets: Callable[[dict, str, Path], object] = lambda sizing, view, netlist: None
    extracted_solver: str | None = "klu"
    quiet_mismatch: Callable[[dict], tuple] = lambda sizing: ()

    def interfaces(self, sizing: dict) -> dict[str, list[str]]:
        """Every cell of the schematic that a parent instances by position, with its pins in that order: the top
        cell and the own subcells. The LVS step holds the reference netlist to it (patap.signoff.pins), because
        netgen matches pins by name only."""
        return {sizing["cell"]: list(self.pins(sizing)), **self.subcell_pins(sizing)}

    def signoff_benches(self):
        """The module of this block's sign-off benches (imported on use: it imports the simulators)."""
        return importlib.import_module(self.signoff_module)


def get(name: str) -> Block:
    """The block called `name`; an unknown name is a one-line error listing the known ones."""
    if name not in BLOCKS:
        raise PatapError(f"unknown block {name!r}: choose one of {', '.join(BLOCKS)}")
    return importlib.import_module(f"{__name__}.{name}").BLOCK


def dac(name: str) -> Block:
    """A rival DAC; a cell or an unknown name is refused."""
    if name not in DACS:
        raise PatapError(f"unknown DAC {name!r}: choose one of {', '.join(DACS)}")
    return get(name)


def dac_pins(bits: int, steers: bool, supplied: bool = True) -> list[str]:
    """The common DAC interface: [vdd] vss iref iout [ioutn] d0..d<N-1> db0..db<N-1> (vdd where `supplied`,
    ioutn where it `steers`)."""
    pins = [p for p in DAC_PINS if (steers or p != "ioutn") and (supplied or p != "vdd")]
    return pins + [f"d{i}" for i in range(bits)] + [f"db{i}" for i in range(bits)]
