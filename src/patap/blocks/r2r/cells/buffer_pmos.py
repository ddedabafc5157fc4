"""The rail buffer's pmos cell: row P in one n-well with its n+ ring to vdd (buffer_part.py draws it)."""
from .buffer_part import main

if __name__ == "__main__":
    raise SystemExit(main("pmos"))
