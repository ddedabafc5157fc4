# R-2R rival: the area row, attacked on drawn and signed-off layouts

The specification's binding row `area_um2`: the drawn area (bounding box of the signed-off top cell) at most
3000 um2. The area study (docs/r2r-area-study.md) chose the circuit on paper (hand 3654 um2); its first draw was
signed off at 5462.9 um2. Below, each attempt on that drawing: what changed, the drawn area and its split, the
sign-off verdict (`patap signoff r2r`: the kit's full deck on KLayout and Magic, netgen LVS with the pin order, the
benches at the 9 PVT points on both loads, schematic and extracted, the short Monte Carlo, the loops and offset)
and what it cost in other rows. Every attempt is a commit; the figures are each sign-off's own signoff.json.

## The attempts

| attempt (commit) | what changed | drawn um2 (W x H um) | V-to-I / core / buffer / wiring and white / ring | sign-off | what it cost in other rows |
|---|---|---|---|---|---|
| 0, first draw (d8f17df) | the study's circuit: each cell in a p+ ring of its own, a fourth ring round them | **5462.9** (55.63 x 98.21) | 1643.4 / 1310.5 / 1089.7 / 1096.2 / 323.1 | passed | (the reference) |
| 1, R_ref at a 2R leg's height (2c8cb5d) | R_ref's six 33.61 um units one a column instead of two (67.2 um, taller than the 60.67 um 2R legs): the legs set the row's height | **5270.4** (58.12 x 90.69) | 1643.4 / 1428.5 / 1089.7 / 796.5 / 312.4 | passed | none measurable: full scale 38.89..40.14 uA, worst \|INL\| 0.075 and \|DNL\| 0.056 LSB extracted, supply 56.71 uA, all as before; three more columns in the row (+2.5 um of width) |
| 2, one ring (32e4272) | the three cells drawn inside the DAC without their own p+ rings; the top ring the only one, a p+ bar under the V-to-I where Magic's LU.2 (n-diffusion within 15 um of a p-tap) asked for one | **5033.6** (52.39 x 96.08) | 1568.5 / 1209.4 / 1029.0 / 1089.6 / 137.2 | passed | none in the nominal figures (each under 0.2 nA or 0.0002 LSB; the R-C netlists lost 1.7 ohm and 2.6 fF); the cells inside the DAC are no longer the drawings signed off alone (the DAC's sign-off covers its own versions) |
| 1 + 2 (4f62071) | both | **4860.2** (54.88 x 88.56) | 1568.5 / 1332.0 / 1029.0 / 798.2 / 132.5 | passed | as 1 and 2: full scale 38.89..40.14 uA, worst \|INL\| 0.075, \|DNL\| 0.056 LSB, supply 56.71 uA |
| the design as kept (3bd4946) | 1 + 2, and the rail buffer's MOS capacitor grown from 5.44 to 9.79 um square for the phase-margin row (its loop 42.2 deg at worst before, 63.4 after) | **4881.0** (55.12 x 88.56) | 1568.5 / 1332.0 / 1127.7 / 720.0 / 132.8 | passed | the buffer is now the wider cell of the right column (36.46 um) |
| 3, a shorter unit (4f62071 with `RESISTOR_SHARE_OF_SIGMA = 0.80` in r2r's sizing.py; recorded, not kept) | the resistors' share of the major-carry sigma rule from 0.75 to 0.80: the unit from 29.85 to 26.56 um, each 2R from 60.67 to 54.09 um, R_ref 7 units of 28.67 um (one a column) | **4567.1** (55.71 x 81.98) | 1568.5 / 1299.2 / 1029.0 / 543.2 / 127.2 | passed | hand major-carry sigma 0.097 LSB against 0.091 (+7 %); `patap dnl r2r --mc 40`, worst point, seeds 11 / 12 / 13: 0.087 / 0.099 / 0.098 LSB (the kept design: 0.102 / 0.100 / 0.103, other dies); full-scale sigma up to 2.34 % (seed 13, ff/-40) of 2.5 %; supply +0.5 uA (57.25 uA nominal at worst, 59.2 uA the worst of 1080 samples, against 60) |

The Monte Carlo on the extracted netlist (8 samples a point) draws other dies whenever the extracted netlist's device
order changes, as it does with every redraw: its sigmas moved between attempts (major carry 0.049..0.119 LSB
pooled per corner, full scale 0.93..2.55 %) with no change of circuit; the schematic's Monte Carlo, the same dies
every time, did not move (0.083 LSB, 1.37 %).

Not tried, and why:
* the core's switches beside the row, or in the right column's white space: the switch bands are as wide as the
  row (10.8 um); beside it they add that width over the whole height (+~270 um2 net), and the right column has no
  height to spare once the core is as short as it;
* the core turned on its side under the V-to-I and the buffer: 96 um wide against their 73, worse;
* the study's current-mode ladder and a smaller V-to-I: rejected on paper there (an equaliser whose offset enters
  the major carry; the V-to-I's rows fix about 1,150 of its 1,463 um2).

## Why 3000 um2 is out of reach for this circuit

* **The three cells alone exceed the row.** Drawn without rings, their boxes are 1568.5 (V-to-I) + 1332.0 (resistor
  core) + 1127.7 (rail buffer) = 4028.2 um2, 34 % over 3000 um2 before a single wire, channel or ring.
* **The V-to-I is over half of the row by itself**, and the rows that size it are not r2r's to trade: its offset
  row fixes the input pair, the copy's matching its bias devices, the phase-margin row its output device and
  capacitor (study, (c)); about 1,150 of its 1,463 um2 by hand. string ends in the same cell.
* **By hand, with no buffer at all**, the study's bound is 3,060 um2 (resistors at their matching length, switches,
  V-to-I, wiring, ring): no amount of drawing reaches 3000 with this ladder and this V-to-I. The buffer exists
  because the voltage-mode ladder's input current moves with the code; the current-mode ladder that would not need
  it needs an equaliser whose offset lands in the major carry (study, (a)).
* **What is left to draw is white space beside the right column** (the core is 87.6 um tall, the V-to-I and the
  buffer one above the other 73.3 um): about 15 x 36 um. The core reaches the column's height only with shorter
  units, which spend the major-carry sigma's margin (attempt 3).

**Which is kept.** Attempts 1 and 2 cost no row anything measurable and are the design (4860.2 um2; 4881.0 um2
once its rail buffer's capacitor grew for the phase-margin row). Attempt 3 is the best drawn, signed-off figure
(4567.1 um2, drawn before that capacitor grew) but is not kept: its 6 % does not change the row's verdict (still
52 % over), and it spends margin of two rows that have little (supply: 0.8 uA left on the worst of 1080 samples;
the major-carry sigma: 7 % of its hand margin, which three seeds cannot confirm or refute at 40 samples a point).

So the row stands on the unmet list with the best drawn, signed-off figure, 4567.1 um2 (the design as kept:
4881.0 um2), and this reason.

## How to reproduce an attempt

Check out the commit, then `patap signoff r2r` (about 9 minutes on 2 cores) and, for the sigma rule at 40 samples
a point, `patap dnl r2r --mc 40 --seed <seed>`. The split is `patap.blocks.r2r.cells.dac.drawn_area_um2(sizing)`.
