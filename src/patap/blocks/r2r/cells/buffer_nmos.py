"""The rail buffer's nmos cell: row N's nfets, the bleed and the p+ guard strip (buffer_part.py draws it)."""
from .buffer_part import main

if __name__ == "__main__":
    raise SystemExit(main("nmos"))
