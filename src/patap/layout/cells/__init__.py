"""Cell generators, one folder per DAC, one cell per file."""
