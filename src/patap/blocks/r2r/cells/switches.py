"""The resistor core's switches cell: per bit an nfet_01v8 from s<i> to the rail (gate d<i>) and one to vss (gate db<i>)
(part.py draws it)."""
from .part import main

if __name__ == "__main__":
    raise SystemExit(main("switches"))
