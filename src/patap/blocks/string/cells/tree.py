"""The string's tree cell: the transmission-gate tree, its strip, n-well and ring, the copy, the routing (part.py)."""
from .part import main

if __name__ == "__main__":
    raise SystemExit(main("tree"))
