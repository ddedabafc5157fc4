"""Step 4 of the chain: benches run in ngspice, one run folder per run, numbers parsed back into Python."""
