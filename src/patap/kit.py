"""Where the SKY130 kit lives, and the few numbers patap takes from it. Nothing else reads $PDK_ROOT."""
import os
from pathlib import Path

from .errors import PatapError

KIT = "sky130A"

# nfet_01v8 hand-analysis constants, kept in this one place.
# A_VT: pair Vth mismatch measured on the kit's tt_mm models in ngspice 45 (shared/FLOW-NOTES.md):
# 6.3 mV*um at W/L 1/1, 5.2 at 2/2, 5.0 at 4/4. Sizing uses the 1/1 value, the largest, so it never under-sizes.
NFET_A_VT_PAIR_MV_UM = 6.3
# Square law fitted to tt, 27 C, W/L 4/4, Vds 0.9 V, sqrt(Id) between Vgs 0.9 and 1.1 V (patap measurement).
NFET_KP_A_PER_V2 = 200e-6
NFET_VTH_V = 0.51
NFET_L_MIN_UM = 0.15
NFET_W_MIN_UM = 0.42


def pdk_root() -> Path:
    """The kit folder; an unusable $PDK_ROOT names `nokit` so that a missing kit is obvious in any log."""
    root = os.environ.get("PDK_ROOT", "")
    kit = Path(root) / KIT if root else None
    if kit is None or not (kit / "libs.tech").is_dir():
        raise PatapError(f"nokit: no {KIT} kit under PDK_ROOT={root!r}; set PDK_ROOT to the folder holding {KIT}/")
    return kit


def model_lib() -> Path:
    """The combined model library: loads several times faster than libs.tech/ngspice (FLOW-NOTES)."""
    return pdk_root() / "libs.tech" / "combined" / "sky130.lib.spice"


def klayout_drc_deck() -> Path:
    return pdk_root() / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc"


def magicrc() -> Path:
    return pdk_root() / "libs.tech" / "magic" / "sky130A.magicrc"


def netgen_setup() -> Path:
    return pdk_root() / "libs.tech" / "netgen" / "sky130A_setup.tcl"
