"""The V-to-I's pmos cell: row P: the vbp mirror and the input pair's two stacks in one n-well with its n+ ring to vdd (part.py draws it)."""
from .part import main

if __name__ == "__main__":
    raise SystemExit(main("pmos"))
