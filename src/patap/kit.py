"""Where the process kit lives, and the numbers patap's hand equations take from it. Nothing else reads
$PDK_ROOT or $PDK.

The kit is named by $PDK (default sky130A, as the kits' own flows name it) under $PDK_ROOT. patap's rules,
models, primitives and decks are sky130A's: any other name, or a kit folder that is not there, is a one-line
error that names the kit asked for.
"""
import os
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


def pdk_root() -> Path:
    """The kit folder. A kit other than sky130A, or one not installed under $PDK_ROOT, is named in the error,
    so that a missing or wrong kit is obvious in any log (tests use the made-up name `nokit`)."""
    kit = name()
    root = os.environ.get("PDK_ROOT", "")
    if kit != SUPPORTED_KIT:
        raise PatapError(f"{kit}: patap has no rules, models or decks for kit {kit!r} (PDK={kit}); it draws "
                         f"for {SUPPORTED_KIT} only: unset PDK or set PDK={SUPPORTED_KIT}")
    folder = Path(root) / kit if root else None
    if folder is None or not (folder / "libs.tech").is_dir():
        raise PatapError(f"nokit: no {kit} kit under PDK_ROOT={root!r}; set PDK_ROOT to the folder holding {kit}/")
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
