"""Step 1 of the chain: hand equations turn the spec into device sizes (build/<block>/sizing.json).

Shared equations live here (equations.py: DAC statistics and the square law; mos.py and resistor.py: device
equations); each block's own sizing is in its folder, src/patap/blocks/<name>/sizing.py."""
