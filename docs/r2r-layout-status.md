# R-2R DAC layout: status

## The DAC's top cell (r2r_dac_b5) is drawn, and r2r's Block.cells is set

`src/patap/blocks/r2r/cells/dac.py` draws the schematic's top cell (`sizing["cell"]`, r2r_dac_b5). It places
three drawn cells as references:

* the resistor core `r2r_rcore_b5` (Xlad and Xref0..5), on the left;
* the V-to-I's own cell `vtoi_b5` (Xvi), drawn by the V-to-I's generators from the r2r sizing's "vtoi" part,
  top right, level with the core's top;
* the rail buffer `r2r_buffer_b5` (Xcopy, Xbuf, Xfol, Xbleed, Xcc), bottom right, level with the core's bottom.

The three cells are drawn **without their own p+ rings** (the "one ring" area attempt, below): the DAC's ring is
the only p+ ring, and each cell's devices sit RING_TO_DIFF (rpm: RES_HPO_RING_SPACE) from it or from their cell's
box. Every n-well keeps its n+ ring; the V-to-I and the buffer keep their p+ guard strips.

A channel between the core and the right column holds one met1 track a crossing net (vin, vr, rail, vbp, vdd);
every cell pin of these nets reaches its track on a met2 stub at its bus's height. The core's rail pin (met1 on
its rail trunk, where the core has no met2) takes a via and a met2 stub. gf does not cross (the buffer holds its
OTA, follower and capacitor). Pins, created in the DAC interface's order (vdd vss iref iout d0..d4 db0..db4): vss
on the ring's met1; vdd, iref, iout over the V-to-I's own met2 pins; d/db over the core's own met1 pins (the
switches' gate landings, inside the core).

**One Makefile** (`cells/Makefile`) builds every cell and merges: `all` (the default, what `patap.layout.build`
runs) gives the DAC's top, its three cells drawn without their rings from `$(OUT)/dac/sizing.json`
(`dac.cell_sizing`) into `$(OUT)/dac/`; `core`, `buffer` and `vtoi` give each cell alone, in its own ring (the
ladder and buffer tests use them). The V-to-I's cells are drawn from the sizing's "vtoi" part
(`$(OUT)/vtoi/sizing.json` alone, `$(OUT)/dac/vtoi/sizing.json` in the DAC).

**What passes** (`tests/test_r2r_top_layout.py`, 13 tests, about 2 min on two cores, the real tools):

* KLayout, the kit's full deck (feol, beol, offgrid, floating_met, pin-over-drawing, zero-area): **0**;
* Magic drc(full): **0**;
* p+ guard ring and n+ ring round every pfet: **closed**; none of the three placed cells closes a p+ ring of its
  own (the ring check run on each of them fails, on the top it passes);
* LVS, netgen, extracted hierarchy against `patap.blocks.r2r.schematic(sizing)` itself: vtoi_b5 matched as a
  cell (its OTA flattened on the schematic side), the core and buffer flattened against r2r_ladder_b5 and
  r2r_bufota_b5: **"Circuits match uniquely."**, no property errors, no black boxes, pin order passed with
  `interfaces=BLOCK.interfaces(sizing)`; the extracted top's pins are vdd vss iref iout d0..d4 db0..db4;
* a reference with Xvi's vin on vr fails;
* a copy of the drawn DAC without the ring's bar under the V-to-I fails Magic on LU.2, and on nothing else.

So `cells=HERE / "cells"` is set in r2r's Block: `patap layout r2r` and `patap signoff r2r` run, and the test
suite's drawn-block tests (tests/test_lvs_damage.py through conftest's design sign-off) now include r2r.
`tests/test_unmet_list.py` takes string as its undrawn example.

**Drawn area: 55.12 x 88.56 um = 4,881.0 um2** (the one-ring attempt below with R_ref's units one a column and the
rail buffer's larger MOS capacitor; every attempt, its split and its cost: docs/r2r-area-attempts.md), against the
hand 3,752 um2 and the 3,000 um2 row (missed).

## Area attempt "one ring": the three cells without their own rings (signed off)

The first draw placed each cell inside its own p+ ring, 0.6 um inside the top's ring: four rings. This attempt
draws the cells inside the DAC without their rings, so that the top's ring is the only one.

**How a cell is drawn without its ring.** One sizing key, `own_ring` (`patap.layout.own_ring`, true when absent),
read by the core's, the buffer's and the V-to-I's plans; the DAC's top draws its cells from `dac.cell_sizing`,
which sets it false at the r2r sizing's top (core, buffer) and in its "vtoi" part. No second copy of any cell's
code: each plan computes the same box its ring enclosed (devices RING_TO_DIFF inside it, rpm RES_HPO_RING_SPACE)
and leaves the ring out. What changes without the ring:

* **resistor core**: the top ring runs where the core's own ring ran on its left, bottom and top, so dum0's links
  and the switches' vss stripes land on it unchanged. dum1's two heads (which ran to the ring's right side, now
  the channel) meet on a met1 strap in the rpm's RES_HPO_RING_SPACE, and a met2 strap along the row's bottom heads
  (a via on dum0's and one on dum1's) takes them to dum0's links. The vss pin is on dum0's bottom link.
* **V-to-I and buffer**: the guard strip's psdm encloses both its ends and an mcon under each vss column that
  crosses it puts it on vss (it was joined to the ring's tap). The vss bus runs right to the box's edge (the vss
  pin at its end) and the top takes it on to the ring's right side with a via. The V-to-I's R_vi bottom heads
  run right (met1) to the box's edge, and a met1 riser right of R_vi's rpm joins them to the vss bus inside the
  cell, so that vtoi_b5 still matches the schematic's V-to-I as a cell. The buffer's bleed drop still ends where
  its ring's bottom side was: the top's ring runs there (the buffer's box is level with the core's bottom).
* The cells' stand-alone versions (`core`, `buffer`, `vtoi` targets, `patap signoff vtoi`) are drawn as before,
  in their own rings.

**What the rule decks said.** KLayout's full deck: nothing. Magic drc(full): **LU.2** ("N-diff distance to P-tap
must be < 15.0um"), two boxes, the lower 0.36 um of the V-to-I's two 17 um tall nfet stacks (the iref mirror and
the OTA's load): their diffusion reaches about 18 um below the V-to-I's guard strip, and without its own ring the
V-to-I's bottom faces the white space above the buffer, not a tap. **What was done:** the top draws a p+ bar
(`dac.tap_bar`: tap, psdm, licons under li, as wide as the ring) where the V-to-I's own ring's bottom side was,
from the V-to-I's box's left edge to the ring's right side, joined to the ring's tap there. It lies in the white
space: no area. It is not a ring (it closes nothing on the channel's side); the test above removes it from a copy
and Magic finds LU.2 again. No other rule objected; no rule value or spec limit was changed.

**Area and split** (`dac.drawn_area_um2`; a cell's part is now its box, the drawing and its clearance to a ring,
where before it was its drawn extent with its own ring):

| part | first draw (four rings) um2 | one ring um2 | change |
|---|---|---|---|
| V-to-I (vtoi_b5): 37.16 x 44.23 with its ring, now its box 36.23 x 43.30 | 1,643.4 | 1,568.5 | -74.9 |
| resistor core: 13.64 x 96.08 with its ring, now 12.71 x 95.15 | 1,310.5 | 1,209.4 | -101.1 |
| rail buffer: 35.81 x 30.43 with its ring, now 34.88 x 29.50 | 1,089.7 | 1,029.0 | -60.7 |
| wiring: channel and the space between the cells | 1,096.2 | 1,089.6 | -6.6 |
| the top ring (before: with its 0.6 um space to the cells' rings) | 323.1 | 137.2 | -185.9 |
| **total** | **5,462.9** (55.63 x 98.21) | **5,033.6** (52.39 x 96.08) | **-429.3 (-7.9 %)** |

The three rings cost 236.7 um2 between them; the top ring's own 0.6 um space to them another 185.9 um2. The
white space beside the core (about 20 x 37 um) is still there: the right column is still 21 um shorter than the
core.

**Sign-off** (`patap signoff r2r`, cores 0-1, 8 min 36 s wall, 15.5 min CPU; the first draw's took 14 min 8 s on
the same two cores, but beside other runs): **PASSED**, nothing on the miss list
but the area row as before. KLayout full deck 0, Magic 0, LVS match with the pin order, both ring checks ok,
every row its benches measure met at the nine points, both loads, schematic and extracted, and over the short
Monte Carlo. Against the first draw's sign-off:

* **Nominal figures did not move.** Extracted, over the nine points and both loads: full scale 38.887..40.140 uA
  (largest change 0.2 nA), supply current at most 56.71 uA (largest change 0.2 nA), |DNL| at most 0.056 LSB and
  |INL| at most 0.075 LSB (changes under 0.0002 LSB), compliance 0.368..0.452 V (under 3 uV). The R-C netlists
  lose 1.7 ohm and 2.6 fF of the 56.2 kohm and 0.42 pF in all (nominal extraction).
* **The extracted Monte Carlo drew other dies.** The extracted netlist holds the same 92 device lines (model, W, L,
  nf, mult) as before, in another order (the hierarchy changed), and the order decides which draw each instance
  gets. With 8 samples a point the pooled sigma of the major carry went 0.067 -> 0.096 LSB (tt), 0.100 -> 0.073
  (ss), 0.093 -> 0.113 (ff), the full-scale sigma 1.37 -> 1.83 %, 1.16 -> 1.31 %, 1.47 -> 1.88 %, the worst |DNL|
  of a sample 0.275 LSB (ff): all within their limits (0.125 LSB, 2.5 %, 0.5 LSB). The schematic Monte Carlo is the
  same to the last digit.

**What it cost.** The cells inside the DAC are no longer the drawings that are signed off alone: the DAC's
sign-off covers its own versions (no ring, their vss exits, the strip's ties, the core's dum1 straps), and each
cell alone is still signed off in its ring (those drawings did not change: the stand-alone core, buffer and V-to-I
flatten to the same shapes and labels, in the same order, as before this attempt). The substrate of each cell is tied only by the top's ring, the bar and
the guard strips (the core's switches by the ring's left and bottom sides, where the core's own ring's sides
were). The V-to-I's and the buffer's vss current reaches the ring through a met2 bus and a via instead of their
own ring's met1 (R_vi's heads keep a met1 path straight to the ring). Drawing, checking and signing off take no
longer: as many cells are drawn (now into `$(OUT)/dac/`), the same devices extracted.

**Next step:** the white space. The right column is 21 um shorter than the core: turn the core on its side under
the V-to-I and the buffer, or shorten its row (R_ref's 7.52 um of extra height, below), and the core's and
buffer's own wins listed below and in docs/r2r-buffer-status.md. Not run on the drawn top: R-C benches beyond what
`patap signoff r2r` runs, and Monte Carlo on the drawn ladder beyond its 8 samples a point.

## Planted faults of the drawn DAC (tests/faults/r2r.py, signed off by tests/test_faults.py)

Each fault is a test's edit of a copy of the signed-off GDS, then the real sign-off on the copy (`patap signoff
r2r --gds COPY`). The edits work in the resistor core and its two part cells, in the core's coordinates. They find
their place from the product's floorplan: the row's ports `leg4.r0`/`leg4.r1` (the MSB leg's heads) and
`rpm_ll`/`rpm_ur`, the switches' drawn extent, the gate pin `db4`, and the rings' inner boxes (`floorplan.plan`,
`dac.plan`). Each checks that it landed where it means to; none holds a coordinate of its own.
`tests/test_fault_edits.py` holds each copy to differing from the original only where the fault says.

Wall times: each copy signed off alone on 2 cores (taskset 2,3), the design's schematic part read back. Since
then leg-at-r runs LVS and the extracted benches at tt/27 alone (`--points tt/27`; +10.17 LSB at 15->16 there),
not every step at every point.

| fault | the edit | caught by | run | wall |
|---|---|---|---|---|
| leg-at-r | the MSB leg (vin to s4) at the series unit's length, 60.67 -> 29.85 um: everything of its column above the body's middle stretched down 30.82 um, the vin riser lengthened with it | LVS property error (l); DRC 0 on both decks; the extracted DNL at 15->16 is +10.15..+10.20 LSB at all 9 points (limit 0.5; INL 5.1 LSB); every step ran, the Monte Carlo included | every step | 456 s |
| res-cut-spacing | the licon slot of the MSB leg's top head split 0.10 apart | KLayout licon.2 (1 error) | stop | 59 s |
| switch-half-width | bit 4's vss switch (gate db4) 6.34 -> 3.17 um: its diffusion cut back from the gate contact's side, 18 licons removed | LVS property error (w); DRC 0 on both decks | stop | 68 s |
| spacing | a met1 piece 0.07 um left of the MSB leg's drop, between the row and the switches | KLayout m1.2, and m1.x (the piece floats) | stop | 57 s |
| short | a met1 bar from the MSB leg's riser (vin) to leg 3's (n3) at the row's top edge | LVS: no match; DRC 0 on both decks | stop | 54 s |
| open | a 0.5 um gap in the MSB leg's drop (s4), between the row and the switches | LVS: no match; DRC 0 on both decks | stop | 60 s |
| no-ring | the top ring and the core's own ring stripped to their met1 (tap, licons, psdm, li, mcons) | patap's guard-ring check: bit 4's vss switch diffusion is reachable from outside | stop | 39 s |

**no-ring and the cells' own rings.** Four p+ rings are drawn today. Stripping the top ring alone would leave the
core's switches inside the core's own ring and pass. So the fault strips every ring between the outside and the
ladder's switches: the top's, and the core's own while the core draws one. Once the cells' own rings go, it strips
the top's alone, with any tap bar the top joins to it. On a draft of that one-ring layout every edit here lands and
differs from the original as it does today, and the stripped copy's guard ring is open at the same switch (the
edits only; its copies were not signed off).

---

# The resistor core (r2r_rcore_b5)

The r2r rival's **resistor core** is drawn as a cell of its own, `r2r_rcore_b5`. It holds the schematic's ladder
subcircuit and R_ref in one matched row.

* Pins: the ladder subcircuit's, in the schematic's order (rail vss vin d0..d4 db0..db4), then vr.
* The DAC's top (above) places it as a reference.

## R_ref in the ladder's row, and why the cell is a "resistor core"

**R_ref is in the ladder's row.** Its 6 units at 33.61 um, in series from vr to vss as the schematic's Xref lines
have them, share the row's one rpm/psdm/npc and its two end dummies with the ladder's units.

* Full scale is a ratio of like resistors: R_ref against the V-to-I's R_vi.
* The ladder's DNL and INL are ratios among its own units.
* One implant set and one etch surrounding serve both.

**The schematic is unchanged, so the drawn cell is not the ladder subcircuit.** The schematic keeps R_ref in the
DAC's top (Xref0..5), outside the ladder subcircuit `r2r_ladder_b5`. Two reasons to leave it there:

* **Measured results.** Moving R_ref into the subcircuit would change the order in which ngspice parses the
  devices. That order decides each instance's Monte Carlo draw, so the measured Monte Carlo in
  `docs/r2r-area-study.md` (seed 11) would no longer reproduce.
* **The ladder bench.** It drives the ladder subcircuit alone from an ideal rail, and would have to carry R_ref
  too.

So the drawn cell is named `r2r_rcore_b5` (`floorplan.core_cell`), not `r2r_ladder_b5`, and its pins are
`floorplan.core_pins`. It has two LVS references:

* `top.expected_netlist`: the primitives' own device lines, which is what the drawing must extract to.
* `top.schematic_netlist`: the schematic's own ladder subcircuit (`patap.blocks.r2r.ladder_netlist(sizing)`,
  verbatim) instanced as the top instances it (`Xlad rail vss vin d.. db.. r2r_ladder_b5`), plus the top's own
  Xref lines (taken from `schematic(sizing)`), under the core's name and pins.

**How the DAC's top will wire it.** The drawn top will instance `r2r_rcore_b5` where the schematic has Xlad and
Xref0..5:

* rail, vss, vin and d/db go on the same nets as Xlad's;
* vr goes on net vr: the pfet copy's drain and the buffer OTA's non-inverting input. The vr pin is at the right
  end of its met2 bus.

The layout's core has no counterpart in the schematic, and the schematic's `r2r_ladder_b5` has none in the layout.
netgen flattens both and compares devices. That is the comparison the test runs at the core's level
(`Flattening unmatched subcell r2r_ladder_b5`, then a unique match).

## What is drawn

Files: `src/patap/blocks/r2r/cells/`.

* `floorplan.py` computes everything.
* `ladder.py` (the row) and `switches.py` are the two part cells, drawn through `part.py`.
* `top.py` draws the top cell, its two reference netlists and its area.
* r2r's one `Makefile` builds it alone with its `core` target.

**Every length and size is a sizing key** (`floorplan.lengths`). Nothing is read from the study any more:
`STUDY_UNIT`, `two_r_length` and the plan's length parameters are gone.

| what | sizing key | today |
|---|---|---|
| series units and the dummies | `devices["unit"]["l"]` | 29.85 um |
| each 2R leg and the termination, one resistor | `devices["two_r"]["l"]` | 60.67 um |
| R_ref's units | `devices["ref_unit"]["l"]`, `n_ref_units` | 6 x 33.61 um |
| dummies | `n_dummy_units` (one an end, at the unit's length, as the schematic draws them) | 2 |
| rail switch (two fingers of W/2) | `devices["sw_ref"]` | 11.36/0.15 |
| vss switch | `devices["sw_gnd"]` | 6.34/0.15 |

The models are checked against the sizing. Everything else is a named value in `floorplan.py` or `rules.py`.
What the plan cannot draw is refused with a message: another bit count, another dummy count, or an R_ref that is
not an odd number of two-unit columns (2, 6, 10 .. units).

Floorplan (the `floorplan.py` docstring has the detail):

* **Top:** a channel of six met2 buses, n0..n3, vin and vr. The vin pin is at the left end of its bus, the vr pin
  at the right end of its.
* **Middle:** one matched row of thirteen vertical columns under one rpm/psdm/npc:
  `dum0 | term | A | leg0..leg4 | B | R0 R1 R2 | dum1`.
  * A and B each hold two series ladder units end to end. Their middle and bottom nodes rise to the channel on met1
    tracks in the 0.48 um gaps.
  * R0..R2 hold R_ref's units two a column, in a serpentine: vr on R0's top head, down R0, up R1, down R2. R2's
    bottom head (vss) is strapped to dum1's, which runs to the ring.
  * No metal crosses a resistor body.
* **Bottom:** one band of switches per bit, under the row, as before.
* **Around it all:** a p+ tap ring (vss).

## Drawn area

**13.64 x 96.08 um = 1,310.5 um2.** The split is in horizontal bands of the ring's inner width (12.71 um); the row's
band is split by what its columns hold (pitch 0.83 um). The test prints it (`pytest -s`).

| band | um2 |
|---|---|
| channel (6 met2 buses above the row) | 40.7 |
| row: ladder columns (term, A, legs, B; 8 columns) | 507.4 |
| row: R_ref columns (3) | 190.3 |
| row: dummy columns (2) | 126.9 |
| row: rpm edges and RES_HPO_RING_SPACE each side | 146.7 |
| row to switches (RES_ROW_GAP) | 12.7 |
| switches (their drawn extent) | 177.1 |
| switches to the ring (RING_TO_DIFF) | 7.6 |
| tap ring with its psdm | 101.2 |

**The row's height is set by R_ref.** An R_ref column (two units of 33.61 um) is 76.02 um of poly. A stacked ladder
column (two of 29.85 um) is 68.50 um, and a 2R column 64.83 um. So R_ref makes the whole row 7.52 um taller than the
ladder needs, about 96 um2 across the ring's width, on top of its own three columns.

**Against the sizing's hand figures** (`predicted.area_split`, for the whole DAC):

* The hand figures for the same parts are 830 um2 of resistors (18 units, R_ref included) and 142 um2 of switches.
* The drawn row band is 971 um2. The switch band is 177 um2: the switches are now 11.36 and 6.34 wide, and their
  band is as wide as the ring.

The previous drawing had no R_ref, switches of 10.12/5.66 and 2R-long dummies; it was 981.9 um2.

## What passes (tests/test_r2r_ladder_layout.py, 14 tests, about 17 s on cores 2-4)

The cell is drawn through make into a tmp folder, then checked with the real tools:

* **KLayout**, the kit's full deck (every group; the pin-over-drawing and zero-area decks): **0 errors**.
* **Magic** drc(full): **0**.
* **Guard ring** (`patap.layout.checks.guard_ring_closed`): **closed**.
* **Extraction:** Magic's LVS extraction gives 18 res_high_po_0p35 and 15 nfet_01v8. By model and size they are
  exactly the primitives' lines:
  * 6 at l=29.85 (4 series units and 2 dummies), 6 at l=60.67, 6 at l=33.61;
  * 10 fingers at w=5.68 and 5 at w=6.34, all l=0.15.
* **LVS against the cell's own expected netlist:** netgen matches uniquely, with no property errors and its pins
  matched. patap's pin-order check passes.
* **LVS against the schematic** (new): the schematic's own ladder subcircuit and its top's R_ref lines
  (`top.schematic_netlist`). netgen flattens `r2r_ladder_b5` and matches uniquely, with no property errors and no
  black boxes. The pin-order check passes, with the Xlad instance held to the ladder's pins.
  * netgen merges R_ref's six units in series, and the fingers and the two dummies in parallel, the same way on
    both sides.
* **Planted faults, all caught as property errors:**
  * one 2R leg at R (the specification's planted fault), against the expected netlist;
  * the same fault against the schematic reference;
  * one R_ref unit at the ladder's unit length, against the schematic reference (the series sum is then 1.9 % off,
    beyond netgen's 1 %).
* **Unit tests:**
  * the lengths are the sizing's keys;
  * another sizing (other lengths and switch widths) is drawn at its own values;
  * refusals: other bit counts, dummy counts and R_ref counts;
  * the schematic reference holds the schematic's own ladder subcircuit, Xlad line and Xref lines verbatim.

`tests/test_layout.py` still holds the cell files to "no dimension outside rules.py" (they pass).

## What is left

* **The dummies.** They are at the unit's length (34.01 um of poly) because the sizing and the schematic say so
  (`N_DUMMY_UNITS`, "one dummy unit (the ladder's series length) at each end"). Their neighbours are 64.83 um
  (term) and 76.02 um (R2) tall, so each dummy shields only the lower part of its neighbour.
  * A dummy as tall as the row needs the sizing to give the dummy its own length (a sizing key, with the schematic
    drawing it), not a change in the drawing.
  * The dummies are the ladder subcircuit's last devices (and Xlad is the top's last instance). Whether their
    length leaves every other instance's Monte Carlo draw as it is has not been checked.
* **Bit counts:** only 5 bits are drawn; the column order and the pairing of series units are the 5-bit ladder's.
* **Not run on the cell:**
  * R-C extraction;
  * benches on the extracted ladder;
  * Monte Carlo on the drawn ladder.
* **Area to win back:**
  * R_ref's 7.52 um of extra row height, for example by R_ref's unit length or by how its units are split into
    columns (both sizing questions);
  * the stacked series columns' 3.67 um over a 2R column;
  * the 1.0 um resistor-to-ring clearance on both sides.
