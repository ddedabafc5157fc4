"""The V-to-I's rvi cell: R_vi's row of res_high_po_0p35 units under the output nfet, a dummy at each end (part.py draws it)."""
from .part import main

if __name__ == "__main__":
    raise SystemExit(main("rvi"))
