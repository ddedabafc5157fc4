"""Engineering notation, as SPICE writes it: 40u, 40e-6, 1.5meg, 2k."""
import re
from decimal import Decimal

from .errors import PatapError

# each suffix as a power of ten: the value is read as one decimal number (40u is 40e-6, the float a 40e-6 gives),
# never as a float times a float (40 * 1e-6 is 3.9999999999999996e-05, another sizing of the same design)
_EXPONENT = {"f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "": 0, "k": 3, "meg": 6, "g": 9}
_NUMBER = re.compile(r"^\s*([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[fpnumkg]?)([a-zA-Z]*)\s*$")


def parse_eng(text: str, unit: str = "") -> float:
    """Parse '40u', '40uA', '40e-6' or '0.04m'; reject '40q' and anything else with one clear line."""
    match = _NUMBER.match(str(text).lower())
    if not match or (match.group(3) and match.group(3) != unit.lower()):
        raise PatapError(f"cannot read {text!r} as a value in {unit or 'SI units'}: "
                         f"write a number with an optional suffix f p n u m k meg g (e.g. 40u or 40e-6)")
    return float(Decimal(match.group(1)).scaleb(_EXPONENT[match.group(2)]))


def parse_current(text: str) -> float:
    """A positive current in amperes from engineering notation."""
    value = parse_eng(text, "a")
    if not value > 0:
        raise PatapError(f"current {text!r} must be positive (e.g. 40u)")
    return value


def fmt_eng(value: float, unit: str = "") -> str:
    """Print a value the way a datasheet does: 40.0u, 1.29u."""
    for suffix, scale in (("g", 1e9), ("meg", 1e6), ("k", 1e3), ("", 1.0), ("m", 1e-3), ("u", 1e-6),
                          ("n", 1e-9), ("p", 1e-12), ("f", 1e-15)):
        if abs(value) >= scale:
            return f"{value / scale:.4g}{suffix}{unit}"
    return f"{value:.4g}{unit}"
