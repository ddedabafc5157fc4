"""Scratch: reads out.txt of each ladder Monte Carlo run folder: per ladder the output voltage at every code, the
major-carry DNL (end-point LSB); prints mean, sigma over all ladders and over the first 40."""
import re, sys
from pathlib import Path
import numpy as np
for d in sorted(Path(sys.argv[1]).glob("ladder_mc_*")):
    f = d / "out.txt"
    if not f.exists():
        continue
    codes, cur = {}, None
    for line in f.read_text().splitlines():
        if line.startswith("code"):
            cur = int(line.split()[1]); codes[cur] = {}
        m = re.match(r"v\(o(\d+)\) = (\S+)", line)
        if m:
            codes[cur][int(m.group(1))] = float(m.group(2))
    if len(codes) < 32:
        continue
    n = len(codes[0])
    v = np.array([[codes[c][k] for c in range(32)] for k in range(n)])
    lsb = (v[:, -1] - v[:, 0]) / 31
    dnl = np.diff(v, axis=1) / lsb[:, None] - 1
    print(f"{d.name:38} n={n} DNL15 mean {dnl[:, 15].mean():+.4f} sigma {dnl[:, 15].std(ddof=1):.4f} "
          f"(first 40: {dnl[:40, 15].std(ddof=1):.4f}) worst |DNL| {np.abs(dnl).max():.3f}")
