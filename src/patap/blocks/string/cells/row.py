"""The string's row cell: 32 segments and a dummy at each end in one matched row, the taps' straps (part.py)."""
from .part import main

if __name__ == "__main__":
    raise SystemExit(main("row"))
