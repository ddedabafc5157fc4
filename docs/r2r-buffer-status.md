# r2r rail buffer layout: status

The r2r rail buffer is drawn as a cell of its own, `r2r_buffer_b5`. It is placed by the DAC's top (docs/r2r-layout-status.md). The cell is proved by `tests/test_r2r_buffer_layout.py`, which runs the real tools. All 11 tests
pass (about 18 s on three cores).

## What is drawn

The devices are those of the r2r schematic (`patap.blocks.r2r.schematic`):

* the bias copy: pfet 12.3/6, gate vbp, drain vr;
* the buffer's own OTA `r2r_bufota_b5`:
  * pair 2 x 8 x 4.94/1.0, drawn as the V-to-I's two-stack common centroid;
  * load 2 x 1.0/4;
  * tail 4.1/2;
* the follower: nfet 20.27/1, one finger, drain vdd, gate gf, source rail;
* the bleed: 2 x 0.42/18.8 in series from the rail to vss, gates on vdd;
* the MOS capacitor: nfet 9.79/9.79 on gf (sized by the loop model sizing.buffer_loop_gain).

The layout follows the V-to-I's plan:

* **Row P:** the pfets, in one n-well with an n+ ring to vdd.
* **Channel:** one met2 bus per net.
* **Row N:** the nfets, under a p+ guard strip. The two bleed devices are turned so that their channels run along
  x, and they lie under the follower.
* **Ring:** a p+ ring (vss) round everything.

Pins, in `.subckt` order: vdd, vss, vbp, vr, rail. vss is on the ring's met1; the others are met2 pins at the left
end of their buses. tail, d1 and gf carry text labels only.

**The OTA is drawn flat, not as a subcell.** Its devices sit in the two rows with the other devices, as the
V-to-I's OTA does. The LVS reference therefore flattens the schematic's `Xbuf` instance through the
`r2r_bufota_b5` subcircuit's own lines. `buffer.reference_devices` takes every line from
`patap.blocks.r2r.schematic(sizing)`:
* `Xcopy*`, `Xfol`, `Xbleed*` and `Xcc` are copied verbatim;
* the OTA's lines have their pins replaced by the instance's nets (inp = vr, inn = rail, out = gf).

R_ref is not part of this cell: vr is a pin.

## Results (tests/test_r2r_buffer_layout.py)

| check | result |
|---|---|
| drawn devices = the schematic's lines (size, fingers, nets) | pass |
| KLayout, the kit's full deck (feol, beol, offgrid, seal, floating_met; plus pin-over-drawing, zero-area) | 0 errors |
| Magic drc(full) | 0 (listall and count total) |
| p+ guard ring closed (patap.layout.checks) | pass |
| n+ ring round every pfet closed | pass |
| Magic LVS extraction | 24 device lines: 1 copy, 1 tail, 16 pair fingers, 2 load, 1 follower, 2 bleed, 1 cap |
| netgen against the schematic's lines | "Circuits match uniquely.", no property errors, pins ok, pin order ok |
| reference with the follower 2 % wider | property error (caught) |
| reference with the capacitor's gate on vr | mismatch (caught) |

## Area

These are the figures of the first drawing, with the 5.44 um square MOS capacitor. The capacitor has since grown to
9.79 um square for the phase-margin row (docs/r2r-area-attempts.md, README "The loops and the offset inside r2r"):
inside the DAC, drawn without its own ring, the buffer is now 36.46 x 30.93 um = 1127.7 um2.

| | um2 |
|---|---|
| drawn (ring's psdm outside, channel included) | **1089.7** (35.81 x 30.43 um) |
| of which row P: n-well up to the ring's top | 508.3 |
| of which the channel: 8 buses, down to the nfets' top diffusion | 213.6 |
| of which row N, down to the ring's bottom | 367.8 |
| hand, the sizing's `rail_buffer_and_copy` | **528.4**: OTA 295.0 + copy 93.1 + follower, bleed and cap 140.2 |
| hand with patap's wiring share and a ring, as a block alone (`framed_area_um2`) | 805.4 |

The drawing is 2.06 x the hand figure and 1.35 x the framed figure. The hand figure carries no channel and no
ring. Row P is the largest part: the pair's two 8-finger stacks are 11.2 um tall. The test prints these numbers
(`pytest -s`) and holds the drawn area between the hand figure and 1200 um2.

## The V-to-I is unchanged

Two vtoi functions gained what the buffer needs. Neither changes the V-to-I's drawing:

* `floorplan.pmos_row` now calls a new `well_row(groups)`, which holds the stack placement, well and columns it
  already had.
* `top.channel` takes `pins` and `labels`, with the V-to-I's as defaults.

The V-to-I was built through `patap.layout.build` before and after the change. The raw sha256 differs between any
two builds, because GDS writes the build date into its BGNLIB and BGNSTR records. With those dates zeroed, every
file is byte-identical (sha256):

* vtoi_b5.gds 01ec9852c1fef390036561e26a9359dd5368cbfbbc0a8c1be60de2ef75d16e54
* pmos 66a2e7a89b66c8ea50a2e470ed41e5e158007c99acfbad25c77654521c023010
* nmos 4f3f0c508a961a576fb11d045587b498891d8a2a1977689eade145d3a1c72f69
* rvi 4d7d1edcce26051ca18da260dfee3986b36893cf49f7f5f223a941d8190b17c5
* top b9dc93dd251889c2db1abfc5a39feb71255c6734e217937b5e8d30121ae26d5d

`tests/test_vtoi_layout.py` still passes (12).

## Files

* `src/patap/blocks/r2r/cells/buffer_plan.py`: the floorplan. It reuses the V-to-I's `_stack`, `well_row`,
  `guard_strip`, `pair_fingers`, `stripes_for` and `collisions`, and the primitives `mos_stack`, `nfet` and `mcon`.
* `buffer_part.py`, `buffer_pmos.py`, `buffer_nmos.py`: the two part cells.
* `buffer.py`: the top cell, with `reference_netlist`, `reference_devices`, `expected_devices`, `drawn_area_um2`
  and `library`.
* r2r's one `Makefile` builds the cell alone with its `buffer` target (`Makefile.buffer` is gone; the DAC's top
  places this cell, docs/r2r-layout-status.md). It was: `make -f src/patap/blocks/r2r/cells/Makefile.buffer OUT=... SIZING=...
  PYTHON=...`.

The ladder's files in `cells/` are not edited.

## Not done / open

* The OTA is not a subcell of its own (see above). If the DAC's top wants `r2r_bufota_b5` as a cell, row P's pair
  and tail and row N's load would have to become a cell of their own.
* No R-C extraction or simulation of the drawn buffer; its phase margin is not checked on the layout.
* The ring checks run on the drawn cell only. No fault copies of this cell were made: a cut ring is covered for
  the V-to-I in `tests/test_vtoi_layout.py`.
* The bleed gates reach vdd on li through the follower's vdd stripe, and bleed1's vss end reaches the ring on a
  met1 drop. Both pass LVS; their resistance is not assessed.
* Only the 5-bit sizing has been drawn.
* The docstrings of `patap/blocks/r2r/__init__.py` and `cells/__init__.py` still say only the ladder core is
  drawn. They were left alone because those files are shared with the ladder work.
