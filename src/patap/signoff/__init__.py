"""Sign-off drivers: DRC on the KLayout and Magic decks, Magic extraction (LVS and R-C views), netgen LVS.
Each runs one tool script from scripts/ in its own fresh run folder and returns a plain result."""
from ._run import new_run_dir
from .drc import klayout_drc, magic_drc
from .extract import RC_STYLES, extract_lvs, extract_rc, rc_summary
from .lvs import lvs, parse_netgen
from .flow import signoff

__all__ = ["signoff", "klayout_drc", "magic_drc", "extract_lvs", "extract_rc", "rc_summary", "RC_STYLES", "lvs",
           "parse_netgen", "new_run_dir"]
