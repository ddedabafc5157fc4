"""Render the decks: one jinja2 environment, strict about missing values.

Templates are found in two places: the shared benches here (netlist/templates/) and each block's own folder
(blocks/<name>/, e.g. "cs/schematic.spice.j2"), so a block's schematic lives beside its other hooks.
"""
from pathlib import Path

import jinja2

from .. import spice
from ..errors import PatapError

TEMPLATES = Path(__file__).parent / "templates"
BLOCKS = Path(__file__).resolve().parents[1] / "blocks"
_ENV = jinja2.Environment(loader=jinja2.ChoiceLoader([jinja2.FileSystemLoader(TEMPLATES),
                                                      jinja2.FileSystemLoader(BLOCKS)]),
                          undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True,
                          keep_trailing_newline=True)
_ENV.globals["bit"] = lambda code, i: (int(code) >> int(i)) & 1   # Jinja has no shift or bitwise and
# KLU's relative pivot threshold (ngspice .option pivrel) in the DAC and V-to-I benches that run KLU. At ngspice's
# 1e-3, KLU returned a wrong point inside a DC code sweep of an r2r R-C netlist, at one code of 32 (0.6 uA off, DNL
# 0.47 LSB; another code in another corner's deck), with no warning. The default solver, and KLU at 0.1, give the
# right one in both decks, KLU at 0.1 as fast as at 1e-3 (67 s; the default solver 81 s).
KLU_PIVREL = 0.1
_ENV.globals["klu_pivrel"] = KLU_PIVREL


def render(template: str, **values) -> str:
    return _ENV.get_template(template).render(**values)


# ---- benches -------------------------------------------------------------------------------------------------
# Pins an extracted netlist may carry besides the DAC's own: the substrate/body net under the names Magic and
# other extractors give it. The bench ties them to vss (the p+ guard ring is the vss net). Any other extra pin
# is an error: it would float or be connected by guess.
SUBSTRATE_ALIASES = ("vsubs", "vsub", "sub", "substrate", "vnb", "body", "bulk")
# The DAC's own vdd pin reaches the bench's vdd through a 0 V meter, so that the current a DAC takes from vdd
# is measured on its own (it is part of the supply current either way).
BENCH_NODE = {"vdd": "vdd_dac"}

# The two output loads of every DAC bench (see _dac_bench.j2): their ids in the results files, and the bench
# resistors that connect (R_ON) or open (R_OFF) a load. 1 ohm drops 40 uV at full scale; 1 Tohm leaks < 2 pA.
BENCH_IDS = {"vdd2": 0, "tap": 1}
R_ON_OHM = 1.0
R_OFF_OHM = 1e12

RESULTS = "results.txt"
PROBES = "probes.txt"
COMPLIANCE = "compliance.txt"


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


def bench_nodes(pins: list[str], wanted: list[str]) -> list[str]:
    """Bench node for each pin of the included subcircuit, by name (case-insensitive), in the pin order given.

    `wanted` is the block's own pin list; the netlist must have each of them once, and nothing else but a
    substrate pin (tied to vss)."""
    lower = [p.lower() for p in pins]
    duplicated = sorted({p for p in lower if lower.count(p) > 1})
    if duplicated:
        raise PatapError(f"DAC subcircuit repeats pin(s) {', '.join(duplicated)}")
    missing = [p for p in wanted if p not in lower]
    if missing:
        raise PatapError(f"DAC subcircuit lacks pin(s) {', '.join(missing)}; it needs {' '.join(wanted)} "
                         f"(got {' '.join(pins)})")
    unknown = [p for p in pins if p.lower() not in wanted and p.lower() not in SUBSTRATE_ALIASES]
    if unknown:
        raise PatapError(f"DAC subcircuit has pin(s) the bench does not know: {', '.join(unknown)}; known are "
                         f"{' '.join(wanted)} and the substrate names {' '.join(SUBSTRATE_ALIASES)} (tied to vss)")
    return [BENCH_NODE.get(p, p) if p in wanted else "vss" for p in lower]


def bench_context(sizing: dict, wanted_pins: list[str], dac_path: Path, cell: str, section: str, vdd: float,
                  vout_fraction: float, rc_tag: str, corner: str, temps: list[float] | None = None,
                  probes: list | None = None, count: int = 0, temp: float = 27.0,
                  compliance: dict | None = None, model_lib: Path | None = None, tap: dict | None = None,
                  solver: str | None = None, benches: tuple = tuple(BENCH_IDS)) -> dict:
    """Everything a bench template needs; the DAC is connected by the pin names read from its file."""
    from .. import kit   # here, so that rendering a schematic alone never needs a kit
    dac_path = Path(dac_path).resolve()
    pins = subckt_pins(dac_path, cell)
    return {
        "title": f"patap {sizing['block']} bench, {corner}",
        "cell": cell, "dac_path": str(dac_path), "rc_tag": rc_tag, "bits": sizing["bits"],
        "corner": corner, "section": section, "vdd": vdd, "vout_fraction": vout_fraction,
        "vout": round(vdd * vout_fraction, 6), "iref": f"{sizing['reference_current']:.9e}",
        "model_lib": str(model_lib or kit.model_lib()),
        "pins": pins, "nodes": bench_nodes(pins, wanted_pins), "steers": "ioutn" in wanted_pins,
        "temps": [f"{t:g}" for t in (temps or [])], "temp": f"{temp:g}", "count": count,
        "probes": [{"name": p.name, "vector": p.vector.format(dac="xdac").lower()} for p in (probes or [])],
        "compliance": compliance,
        "tap": tap,
        "bench_ids": BENCH_IDS, "r_on": f"{R_ON_OHM:g}", "r_off": f"{R_OFF_OHM:g}", "solver": solver,
        "benches": list(benches),
        "results": RESULTS, "probe_results": PROBES, "compliance_results": COMPLIANCE,
    }


def sweep_bench(b: dict) -> str:
    """All 2^N codes at each temperature: op per point, numbers to results.txt; probes to probes.txt; the output
    compliance at full scale to compliance.txt."""
    return render("dac_sweep.cir.j2", b=b)


def op_bench(b: dict) -> str:
    """Full-scale code only, other ammeters: cross-checks the sweep bench's full-scale and supply current."""
    return render("dac_op.cir.j2", b=b)


def mc_bench(b: dict) -> str:
    """`count` mismatch samples at one temperature, all codes each, mismatch redrawn between samples."""
    if not b["count"] >= 1:
        raise PatapError(f"Monte Carlo needs at least one sample, got {b['count']}")
    unknown = [x for x in b["benches"] if x not in BENCH_IDS]
    if not b["benches"] or unknown:
        raise PatapError(f"Monte Carlo loads {b['benches']}: choose from {', '.join(BENCH_IDS)}")
    return render("dac_mc.cir.j2", b=b)


def mismatch_bench(b: dict) -> str:
    """Each mismatch element's nominal and +1 sigma value, then every code with each element alone at +/-1 sigma
    (patap.simulate.mismatch); b["elements"]: [{"vector"}], b["values_results"]: where the values go."""
    if not b["elements"]:
        raise PatapError("a mismatch prediction needs at least one element")
    return render("dac_mismatch.cir.j2", b=b)


def ng_script(deck: str, seed: int) -> str:
    return render("ng_script.sp.j2", deck=deck, seed=int(seed))


def spiceinit() -> str:
    return render("spiceinit.j2")
