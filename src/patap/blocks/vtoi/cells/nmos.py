"""The V-to-I's nmos cell: row N's nfets and the p+ guard strip between them and the channel (part.py draws it)."""
from .part import main

if __name__ == "__main__":
    raise SystemExit(main("nmos"))
