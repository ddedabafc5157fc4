"""The resistor core's row cell: the ladder's and R_ref's res_high_po_0p35 units in one matched row, a dummy at each
end (part.py draws it)."""
from .part import main

if __name__ == "__main__":
    raise SystemExit(main("row"))
