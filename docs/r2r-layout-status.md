# R-2R ladder core layout: status

The ladder core of the r2r rival is drawn as a cell of its own, `r2r_ladder_b5` (pins in the schematic's order:
rail vss vin d0..d4 db0..db4). The DAC around it (R_ref, the rail buffer, follower, bleed, MOS capacitor, the pfet
copy, the V-to-I instance) is not drawn, and `Block.cells` for r2r stays `None`, so CI does not sign r2r off.

## What is drawn

Files: `src/patap/blocks/r2r/cells/` (`floorplan.py` computes everything; `ladder.py` and `switches.py` are the
two part cells through `part.py`; `top.py` draws the top cell, its expected netlist and its area; `Makefile` as
the V-to-I's). Design rules added to `rules.py` by name: `RES_HPO_END_GAP`, `GAP_TRACK_WIDTH`, `SWITCH_GAP`. No
new device primitive was needed: `res_high_po`, `nfet`, `strap`, `mcon`, `via`, `tap_ring` and `pin` are used.

Circuit, as the area study recommends (`docs/r2r-area-study.md`):

* res_high_po_0p35 units at **L = 29.85 um**. Each 2R leg and the 2R termination is **one unit of 60.67 um**:
  twice a unit's resistance, with the heads counted once.
* Dummies at both ends, at the 2R length.
* Per bit, an nfet_01v8 from s<i> to the rail (gate d<i>, two fingers of W/2) and one to vss (gate db<i>).

**Parameters, and where they differ from today's sizing.** The sizing still draws 2R as two units in series at its
full-scale-tuned 33.61 um. So the unit length and the 2R length are parameters of
`floorplan.plan(sizing, unit_l_um=None, two_r_l_um=None)`:

* `unit_l_um` defaults to the study's value. The default is read from the sizing's matching length,
  `sizing["design"]["l_for_matching_um"]`, which is 29.85 um today.
* `two_r_l_um` defaults to "one unit of twice the resistance" (`floorplan.two_r_length`, 60.67 um).
* 2R as two units in series is not drawn.
* The unit's model and the switches' W and L come from the sizing (today 10.12/0.15 and 5.66/0.15, not the study's
  1/R-scaled 11.36/6.35).

Floorplan (the `floorplan.py` docstring has the detail):

* **Top:** a channel of five met2 buses (n0..n3, vin; the vin pin at the left end of its bus).
* **Middle:** one matched row of ten vertical columns with one rpm/psdm/npc:
  `dum0 | term | A | leg0..leg4 | B | dum1`. A and B each hold two series units end to end. Their middle and
  bottom nodes rise to the channel on met1 tracks in the 0.48 um gaps between columns. No metal crosses a
  resistor body.
* **Bottom:** one band of switches per bit, under the row. s<i> drops from leg i's bottom head straight onto its
  band. The rail stripes join one met1 trunk (the rail pin). The vss stripes run on li to the ring.
* **Around it all:** a p+ tap ring (vss, with the vss pin on it).

## Drawn area

**11.15 x 88.06 um = 981.9 um2**, split in horizontal bands of the ring's inner width:

| band | um2 |
|---|---|
| channel (5 met2 buses above the row, and the clearance to the ring) | 27.6 |
| resistor row (rpm height, including RES_HPO_RING_SPACE to the ring each side) | 704.2 |
| row to switches (RES_ROW_GAP) | 10.2 |
| switches (their drawn extent) | 142.4 |
| switches to the ring (RING_TO_DIFF) | 6.1 |
| tap ring with its psdm | 91.4 |

How it compares with the hand figures:

* The study's hand figure for the same parts is 600 um2 of resistors plus 126 um2 of switches, without wiring or
  ring.
* The drawn row is 704 um2 because:
  * it has 1.0 um to the ring on each side;
  * the stacked series columns are 3.67 um taller than a 2R column (two pairs of heads against one), about
    38 um2 across the row's width.
* The switches fit under the row's width. With the study's scaled switches (11.36/6.35) the area is the same,
  981.9 um2.
* At the sizing's own unit (33.61 um, 2R 68.19 um) the cell is 1,065.7 um2.

## What passes (tests/test_r2r_ladder_layout.py, 12 tests, about 30 s on 3 cores)

The cell is drawn through make into a tmp folder, then checked with the real tools:

* **KLayout**, the kit's full deck (every group; pin-over-drawing and zero-area decks): **0 errors**.
* **Magic** drc(full): **0**.
* **Guard ring** (`patap.layout.checks.guard_ring_closed`): **closed**.
* **Extraction and LVS:**
  * Magic's LVS extraction gives 12 res_high_po_0p35 and 15 nfet_01v8. By model and size they are exactly the
    primitives' lines: 4 at l=29.85, 8 at l=60.67, 10 fingers at w=5.06 and 5 at w=5.66, all l=0.15.
  * netgen matches the cell's own expected netlist (`top.expected_netlist`) uniquely, with no property errors and
    with its pins matched.
  * patap's pin-order check passes.
* **Planted fault:** a reference with one 2R leg at R (the specification's planted fault) is caught as a
  property error.
* **The sizing's unit length** (33.61 um), drawn through the plan's parameters, passes the same KLayout, Magic,
  ring and LVS checks.
* Also checked by hand, not in the test: the study's scaled switches (11.36/6.35) give 0 / 0 errors and an LVS
  match.

`tests/test_layout.py` also holds the new cell files to "no dimension outside rules.py" (they pass).

## What is left

* **Bit counts:** only 5 bits are drawn. The column order and the pairing of series units are the 5-bit ladder's;
  any other bit count is refused with a message.
* **Not run on the cell:**
  * R-C extraction;
  * benches on the extracted ladder (the ladder bench with an ideal rail);
  * Monte Carlo on the drawn ladder.
* **The DAC's top is not drawn:**
  * R_ref (6 units at 33.61 um, which could share the row);
  * the rail buffer with its own small OTA;
  * the follower, the bleed, the MOS capacitor and the pfet copy;
  * the V-to-I instance.

  Until it is, `Block.cells` stays `None` and r2r's rows stay on the unmet list.
* **The sizing still has to move to the study's circuit:** one-unit 2R at 29.85 um, and the switches scaled as 1/R.
  The layout follows the sizing dict, and its lengths are parameters until then.
* **Area to win back:** the stacked series columns' extra 3.67 um of height, and the 1.0 um resistor-to-ring
  clearance on both sides.
