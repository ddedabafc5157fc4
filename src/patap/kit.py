"""Where the process kit lives, and the numbers patap's hand equations take from it. Nothing else reads
$PDK_ROOT or $PDK.

The kit is named by $PDK (default sky130A, as the kits' own flows name it) under $PDK_ROOT. patap's rules,
models, primitives and decks are sky130A's: any other name, or a kit folder that is not there, is a one-line
error that names the kit asked for.
"""
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from .errors import PatapError

SUPPORTED_KIT = "sky130A"
PDK_ROOT_DEFAULT = "/opt/pdk"


def name() -> str:
    """The kit asked for: $PDK, default sky130A."""
    return os.environ.get("PDK", "").strip() or SUPPORTED_KIT


# Mismatch numbers (pair A_VT, the cs unit's current mismatch, res_high_po's sigma) are not constants here: patap
# measures them on the kit's own models (patap.characterise, measured.json) and the hand equations read them there.

# ---- nfet_01v8 ---------------------------------------------------------------------------------------------
# Square law fitted to tt, 27 C, W/L 4/4, Vds 0.9 V, sqrt(Id) between Vgs 0.9 and 1.1 V (patap measurement).
NFET_KP_A_PER_V2 = 200e-6
NFET_VTH_V = 0.51
NFET_L_MIN_UM = 0.15
NFET_W_MIN_UM = 0.42

# ---- pfet_01v8 ---------------------------------------------------------------------------------------------
PFET_L_MIN_UM = 0.15
PFET_W_MIN_UM = 0.42

# ---- res_high_po_0p35 --------------------------------------------------------------------------------------
# FLOW-NOTES (ngspice 45, tt): R = 963 ohm + 995 ohm/um * L; about +474 ppm/K; ss -3.2 %, ff +3.4 %.
RES_HIGH_PO_W_UM = 0.35
RES_HIGH_PO_HEAD_OHM = 963.0
RES_HIGH_PO_OHM_PER_UM = 995.0
RES_HIGH_PO_TC1_PER_K = 474e-6


def require(files: bool = False) -> str:
    """The one check a command that reads the kit or its numbers makes before it reads or writes anything: the kit
    asked for ($PDK) must be sky130A, whose numbers (the constants above, characterise/measured.json), rules and
    decks patap holds; with `files`, the command also runs the kit's own files (models, DRC and LVS decks), so its
    folder must be under $PDK_ROOT. Any other kit is a one-line error that names it (tests use the made-up name
    `nokit`). Returns the kit's name."""
    kit = name()
    if kit != SUPPORTED_KIT:
        raise PatapError(f"{kit}: patap has no rules, models or decks for kit {kit!r} (PDK={kit}); it draws "
                         f"for {SUPPORTED_KIT} only: unset PDK or set PDK={SUPPORTED_KIT}")
    if files:
        pdk_root()
    return kit


def pdk_root() -> Path:
    """The kit folder. A kit other than sky130A, or one not installed under $PDK_ROOT, is named in the error,
    so that a missing or wrong kit is obvious in any log."""
    kit = require()
    root = os.environ.get("PDK_ROOT", "")
    folder = Path(root) / kit if root else None
    if folder is None or not (folder / "libs.tech").is_dir():
        raise PatapError(f"no {kit} kit under PDK_ROOT={root!r}; set PDK_ROOT to the folder holding {kit}/")
    return folder


def model_lib() -> Path:
    """The combined model library: loads several times faster than libs.tech/ngspice (FLOW-NOTES)."""
    return pdk_root() / "libs.tech" / "combined" / "sky130.lib.spice"


def klayout_drc_deck() -> Path:
    return pdk_root() / "libs.tech" / "klayout" / "drc" / f"{SUPPORTED_KIT}_mr.drc"


def magicrc() -> Path:
    return pdk_root() / "libs.tech" / "magic" / f"{SUPPORTED_KIT}.magicrc"


def netgen_setup() -> Path:
    return pdk_root() / "libs.tech" / "netgen" / f"{SUPPORTED_KIT}_setup.tcl"


# ---- netgen's device rules ---------------------------------------------------------------------------------
# The kit's netgen setup says, per device model, how far a property may differ before LVS calls it an error
# (`tolerance {w 0.01} {l 0.01}`: relative) and which devices netgen merges before it compares them (parallel:
# the same terminals, `w add`; series: a node nothing else touches, `l add`). A test that damages a device just
# past the tolerance reads both here, never a typed 0.01. The setup is Tcl: its device blocks are
#     set devices {}    lappend devices <names...>    foreach dev $devices { property "-circuit1 $dev" ... }
# and nothing else of it is read.

_PROPERTY = re.compile(r'^property\s+"-circuit[12]\s+\$dev"\s+(.*)$')
_PERMUTE = re.compile(r'^permute\s+"-circuit[12]\s+\$dev"\s+(.*)$')
_BRACED = re.compile(r"\{([^{}]*)\}")


@dataclass
class NetgenDevice:
    """What the kit's netgen setup says about one device model. tolerance: {property: relative tolerance};
    permute: the two pins netgen may swap (MOS drain and source, a resistor's ends), as written ("1", "3");
    parallel, series: None when netgen does not merge such devices, else {property: "add" | "critical" | ...}."""
    tolerance: dict[str, float] = field(default_factory=dict)
    permute: tuple[str, ...] = ()
    parallel: dict[str, str] | None = None
    series: dict[str, str] | None = None


def _tcl_words(text: str) -> list[str]:
    return text.replace("{", " ").replace("}", " ").split()


def _foreach_bodies(lines: list[str], where: str):
    """(devices named when the loop starts, the loop's body lines) for every `foreach dev $devices {...}`."""
    devices: list[str] = []
    i = 0
    while i < len(lines):
        line = lines[i]
        if re.match(r"^set\s+devices\b", line):
            devices = _tcl_words(line.split(None, 2)[2] if len(line.split(None, 2)) > 2 else "")
        elif re.match(r"^lappend\s+devices\b", line):
            devices = devices + line.split()[2:]
        elif re.match(r"^foreach\s+dev\s+\$devices\s*\{\s*$", line):
            depth, body = 1, []
            i += 1
            while i < len(lines):
                depth += lines[i].count("{") - lines[i].count("}")
                if depth <= 0:
                    break
                body.append(lines[i])
                i += 1
            if depth > 0:
                raise PatapError(f"netgen setup {where}: a `foreach dev $devices` block is never closed")
            yield list(devices), body
        i += 1


def _read_block(body: list[str], circuit: str, where: str, model: str) -> NetgenDevice:
    """One circuit's lines of a device block (`property "<circuit> $dev" ...`, `permute ...`) as a rule. A merge
    is netgen's only once enabled (`parallel enable`); its `{w add}`-style lines say how it combines."""
    rule = NetgenDevice()
    enabled = {"parallel": False, "series": False}
    how: dict[str, dict[str, str]] = {"parallel": {}, "series": {}}
    for line in body:
        if f'"{circuit} $dev"' not in line:
            continue
        if m := _PERMUTE.match(line):
            rule.permute = tuple(m.group(1).split())
            continue
        m = _PROPERTY.match(line)
        if not m:
            continue
        kind, _, rest = m.group(1).strip().partition(" ")
        rest = rest.strip()
        if kind == "tolerance":
            for pair in _BRACED.findall(rest):
                name, value = (pair.split() + [""])[:2]
                try:
                    rule.tolerance[name] = float(value)
                except ValueError:
                    raise PatapError(f"netgen setup {where}: {model}'s tolerance {{{pair}}} is not a "
                                     f"number") from None
        elif kind in enabled:
            if rest in ("enable", "none", "disable"):
                enabled[kind] = rest == "enable"
            for pair in _BRACED.findall(rest):
                name, combine = (pair.split() + [""])[:2]
                how[kind][name] = combine
    rule.parallel = how["parallel"] if enabled["parallel"] else None
    rule.series = how["series"] if enabled["series"] else None
    return rule


def parse_netgen_setup(text: str, where: str = "<text>") -> dict[str, NetgenDevice]:
    """The device rules of a netgen setup's text: model -> NetgenDevice. Both circuits' lines are read (the kit
    writes them alike); a model whose two circuits disagree is refused, as is a setup with no device block. A
    model named in a later block takes that block's rules, as netgen would."""
    lines = [line.strip() for line in text.splitlines()]
    lines = [line for line in lines if line and not line.startswith("#")]
    out: dict[str, NetgenDevice] = {}
    for devices, body in _foreach_bodies(lines, where):
        for model in devices:
            first, second = (_read_block(body, circuit, where, model) for circuit in ("-circuit1", "-circuit2"))
            if first != second:
                raise PatapError(f"netgen setup {where}: {model} has different rules for circuit1 and circuit2")
            out[model] = first
    if not out:
        raise PatapError(f"netgen setup {where}: no `foreach dev $devices` device block in it")
    return out


def netgen_device_rules(setup: Path | None = None) -> dict[str, NetgenDevice]:
    """The kit's netgen setup (kit.netgen_setup(), or `setup`), read: model -> NetgenDevice."""
    path = Path(setup) if setup is not None else netgen_setup()
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as err:
        raise PatapError(f"netgen setup {path}: cannot be read ({type(err).__name__}: "
                         f"{getattr(err, 'strerror', None) or err})") from None
    return parse_netgen_setup(text, str(path))


def netgen_tolerances(setup: Path | None = None) -> dict[str, dict[str, float]]:
    """How far netgen lets each device model's properties differ: model -> {property: relative tolerance}
    (sky130A: MOS w and l, res_high_po_0p35 w and l, 0.01). Only models the setup gives a tolerance."""
    tolerances = {model: dict(rule.tolerance) for model, rule in netgen_device_rules(setup).items()
                  if rule.tolerance}
    if not tolerances:
        raise PatapError(f"netgen setup {setup or netgen_setup()}: no device tolerance in it")
    return tolerances
