"""Step 1 of the chain: hand equations turn the spec into device sizes (build/<dac>/sizing.json)."""
