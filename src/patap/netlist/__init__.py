"""Step 2 of the chain: ngspice decks from jinja2 templates, sizes read from sizing.json, never typed twice."""
