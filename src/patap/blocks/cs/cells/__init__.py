"""The binary current-steering DAC: unit slot, row of slots with routing, top cell with ring and pins."""
