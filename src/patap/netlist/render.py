"""Render the decks: one environment, strict about missing values, templates beside this file."""
from pathlib import Path

import jinja2

from .. import spice
from ..errors import PatapError

TEMPLATES = Path(__file__).parent / "templates"
_ENV = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                          trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
_ENV.globals["bit"] = lambda code, i: (int(code) >> int(i)) & 1   # Jinja has no shift or bitwise and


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


# ---- benches -------------------------------------------------------------------------------------------------
# Pins an extracted netlist may carry besides the DAC's own: the substrate/body net under the names Magic and
# other extractors give it. The bench ties them to vss (the p+ guard ring is the vss net). Any other extra pin
# is an error: it would float or be connected by guess.
SUBSTRATE_ALIASES = ("vsubs", "vsub", "sub", "substrate", "vnb", "body", "bulk")

RESULTS = "results.txt"
UNIT_RESULTS = "units.txt"


def subckt_pins(path: Path, cell: str) -> list[str]:
    """Pin names of `.subckt <cell>` (any case) in a netlist file, in file order."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as err:
        raise PatapError(f"cannot read the DAC netlist {path}: {err.strerror}") from err
    found = {name.lower(): sub for name, sub in spice.subckts(text).items()}
    if cell.lower() not in found:
        raise PatapError(f"no `.subckt {cell}` in {path}: give the cell name the netlist defines")
    if not found[cell.lower()].pins:
        raise PatapError(f"`.subckt {cell}` in {path} has no pins")
    return found[cell.lower()].pins


def bench_nodes(pins: list[str], bits: int) -> list[str]:
    """Bench node for each pin of the included subcircuit, by name (case-insensitive), in the pin order given."""
    wanted = dac_pins(bits)
    lower = [p.lower() for p in pins]
    duplicated = sorted({p for p in lower if lower.count(p) > 1})
    if duplicated:
        raise PatapError(f"DAC subcircuit repeats pin(s) {', '.join(duplicated)}")
    missing = [p for p in wanted if p not in lower]
    if missing:
        raise PatapError(f"DAC subcircuit lacks pin(s) {', '.join(missing)}; a {bits}-bit cs DAC needs "
                         f"{' '.join(wanted)} (got {' '.join(pins)})")
    unknown = [p for p in pins if p.lower() not in wanted and p.lower() not in SUBSTRATE_ALIASES]
    if unknown:
        raise PatapError(f"DAC subcircuit has pin(s) the bench does not know: {', '.join(unknown)}; known are "
                         f"{' '.join(wanted)} and the substrate names {' '.join(SUBSTRATE_ALIASES)} (tied to vss)")
    return [p if p in wanted else "vss" for p in lower]


def bench_context(sizing: dict, dac_path: Path, cell: str, section: str, vdd: float, vout_fraction: float,
                  rc_tag: str, corner: str, temps: list[float] | None = None, unit_devices: list[dict] | None = None,
                  count: int = 0, temp: float = 27.0, model_lib: Path | None = None) -> dict:
    """Everything a bench template needs; the DAC is connected by the pin names read from its file."""
    from .. import kit   # here, so that rendering the schematic alone never needs a kit
    dac_path = Path(dac_path).resolve()
    pins = subckt_pins(dac_path, cell)
    return {
        "title": f"patap cs bench, {corner}",
        "cell": cell, "dac_path": str(dac_path), "rc_tag": rc_tag, "bits": sizing["bits"],
        "corner": corner, "section": section, "vdd": vdd, "vout_fraction": vout_fraction,
        "vout": round(vdd * vout_fraction, 6), "iref": f"{sizing['reference_current']:.9e}",
        "model_lib": str(model_lib or kit.model_lib()),
        "pins": pins, "nodes": bench_nodes(pins, sizing["bits"]),
        "temps": [f"{t:g}" for t in (temps or [])], "temp": f"{temp:g}", "count": count,
        "unit_devices": unit_devices or [],
        "results": RESULTS, "unit_results": UNIT_RESULTS,
    }


def cs_sweep_bench(b: dict) -> str:
    """All 2^N codes at each temperature: op per point, numbers to results.txt; unit currents to units.txt."""
    return render("cs_sweep.cir.j2", b=b)


def cs_op_bench(b: dict) -> str:
    """Full-scale code only, other ammeters: cross-checks the sweep bench's full-scale current."""
    return render("cs_op.cir.j2", b=b)


def cs_mc_bench(b: dict) -> str:
    """`count` mismatch samples at one temperature, all codes each, mismatch redrawn between samples."""
    if not b["count"] >= 1:
        raise PatapError(f"Monte Carlo needs at least one sample, got {b['count']}")
    return render("cs_mc.cir.j2", b=b)


def ng_script(deck: str, seed: int) -> str:
    return render("ng_script.sp.j2", deck=deck, seed=int(seed))


def spiceinit() -> str:
    return render("spiceinit.j2")
