# The string DAC's layout (string_dac_b5)

`patap layout string` draws it (`src/patap/blocks/string/cells/`, one Makefile): the core's two part cells (the
resistor row and the tree, drawn in the DAC's frame and placed at the origin), the V-to-I's own cell (vtoi_b5, drawn
by the V-to-I's generators without its ring) to their right, the channel between, one p+ ring round everything and
the DAC's pins. `cells/floorplan.py` says where everything of the core sits; `cells/dac.py` places the rest.

## The core, top to bottom

- **The row**: 34 vertical res_high_po_0p35 units at the segment's length (5.52 um) in one rpm/psdm/npc: dum0,
  seg0..seg31, dum1. A serpentine: seg k runs from tap k to tap k+1; tap 0 (vss) is seg0's top head, the string's
  top (the copy's drain) seg31's top head. Even taps are straps of neighbouring top heads, odd ones of bottom heads;
  every tap leaves the row down the middle of its gap, so the taps stand on a grid g(i) (half the row's pitch,
  0.415 um), tap k at g(2k). The dummies' heads run on met1 to the ring (dum0 left, dum1 up). The row sits 0.48 um
  (poly.9: resistor poly to tap) inside the ring.
- **The tree**: 62 transmission gates as 31 pass pairs of nfets (rows N0..N4) and 31 of pfets (rows P4..P0, in one
  n-well with its n+ ring), each pair two gates sharing their output stripe (primitive `pass_pair`), channel along x.
  Level l's pair j has its inputs and output on the grid (output at g(2^(l+2) j + 2^(l+1) - 1)); every net of the
  tree has a grid column of its own, so each net is one vertical met1 track through every row it reaches, with an
  mcon only where it meets its own stripes (level 0's inputs sit 0.095 um outside their taps, li jogs carry them
  over). Each row's gates join two horizontal poly buses (gate a down, gate b up: db<l>/d<l> on the nfet rows,
  d<l>/db<l> on the pfet rows), contacted at the left (levels 1-4) or the right (level 0), a via up to met2 and a
  met2 stub to the net's column; the columns are ordered so that no stub crosses another net's column. A p+ strip
  (vss) runs under the nfet rows from the ring's left side.
- **The copy and the vin capacitor**: in the n-well under P0, the pfet copy of the V-to-I's bias (12.3/6 um,
  source on the n+ ring by li, drain reached by the top's track down grid column 63, the one column no net of the
  tree takes) and a 5.14 um square pfet MOS capacitor from vin to vdd (below).
- **Exits**: under P0, three met2 tracks (vin, vdd, vbp) to the core's right edge; P0's vss input leaves left on
  met1 to the ring.

## The channel and the V-to-I

One vertical met1 track a crossing net (vin, vdd, vbp) right of the core's box; the core's exits and the V-to-I's
pins (the left ends of its buses) reach them on met2 stubs. The V-to-I's ring box is level with the core's top and
sets the DAC's height; its vss bus and R_vi's bottom heads run on right onto the ring.

## The vin capacitor (why it is there)

Inside the DAC the V-to-I's input vin hangs on the string: up to 31 segments, about 200 kOhm at the top tap, where
the V-to-I alone is driven by an ideal source. The OTA's tail moves vin through the input pair's gate capacitance,
and the V-to-I's loop lost margin: the first draw's short sign-off measured 54.9 deg at ff/-40 C and 58.6 deg at
tt/27 C on the schematic at code 31, against the 60-degree row (62.7 and 64.9 deg on the R-C netlists, whose
parasitics at vin did what a capacitor does). An ideal capacitor from vin gave 58.3, 60.9, 64.3 and 67.8 deg at
ff/-40 C for 50, 100, 200 and 500 fF (schematic, code 31). The drawn 200 fF pfet MOS capacitor sits in the tree's
n-well left of the copy and cost no area (the core column is shorter than the V-to-I). The hand settling of the
top tap counts it (594 ns to half an LSB against the 1 us budget).

## Area (`patap layout string` at 1f6f0e3; `patap.blocks.string.cells.dac.drawn_area_um2`)

**67.63 x 44.23 um = 2991.3 um2**, against the 3000 um2 row (met on the first draw; hand 3,090 um2):

| part | um2 |
|---|---|
| V-to-I (its box, 36.2 x 43.3 um) | 1568.5 |
| core: the resistor row with its space to the ring | 299.1 |
| core: the nfet rows (and the gap under the row) | 287.0 |
| core: p+ strip and the n-well's edge | 13.6 |
| core: the pfet rows | 290.4 |
| core: exits, the copy and the vin capacitor, the n-well's edge | 301.1 |
| wiring: channel and the space under the core column | 128.4 |
| the ring (tap and psdm) | 103.2 |

The core column is 28.87 um wide: the row of 34 units (28.14 um of rpm) and the pfet rows inside their n+ ring set
it; the V-to-I (1568.5 um2, fixed by its own rows) is more than half the DAC. What the first draw needed to stay
under the row: the ring 0.48 um from the row's poly (poly.9) instead of the 1.0 um from rpm that r2r keeps; the
channel's first track on the core's box edge (no met1 of the core within m1.2 of it); level 0's bus contacts on the
right and the others' on the left, so that the n-well's ring clears the row's width on both sides.

## What passes (`patap signoff string` at 1f6f0e3: docs/signoff/string.json and .md)

KLayout with the kit's full deck 0, Magic drc(full) 0, both ring checks closed, LVS "Circuits match uniquely." with
no property errors and the pin order held on the DAC interface (vdd vss iref iout d0..d4 db0..db4), the core
flattened against the schematic's string_core_b5 and the V-to-I matched as its own cell; every row at the nine
points (README, "The string DAC").
