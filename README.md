# patap

patap picks the weight DAC of a four-tap CMOS UWB pulse former on SKY130 at 1.8 V from **drawn, signed-off
area**. It sizes each rival with hand equations, writes ngspice decks per corner, draws the DAC with its own
gdstk device primitives, signs it off (KLayout and Magic DRC, Magic R-C extraction, netgen LVS, benches rerun
on the extracted netlist), and holds every figure against one spec table: every row the user wrote, in the
user's words, and the rows the hand analysis derived from them.

Where it stands (all three rivals drawn and signed off): the three 5-bit rivals are sized on paper to one
specification and share one interface and one set of benches (`docs/milestone-1.md` fixed the table). The default
design, the **5-bit cs DAC**, is signed off at all nine PVT points, on the schematic and on each corner's R-C
netlist, on two loads, and over mismatch at every point. The **V-to-I** that r2r and string both end in is a
signed-off cell of its own (`patap signoff vtoi`: both DRC decks 0, LVS match, every row that applies to it met
at the nine points, schematic and extracted, 40 Monte Carlo samples a point). **r2r** is drawn (its resistor core,
rail buffer and the V-to-I's own cell, none in a ring of its own, under one ring) and signed off: both DRC decks 0,
LVS match with the pin order, every row met at the nine points on both loads, schematic and extracted, over its
Monte Carlo, with its two loops (the V-to-I's and the rail buffer's) and the V-to-I's offset measured on the whole
DAC, and the numpy ladder model fed the extracted values; all but area: 4881.0 um2 against the 3000 um2 row, out of
reach for this circuit after three drawn and signed-off attempts (docs/r2r-area-attempts.md: best 4567.1 um2;
first draw 5462.9 um2), on the unmet list with that reason. **string** is drawn (its resistor row, its
transmission-gate tree with the pfet copy and a MOS capacitor on the V-to-I's input, and the V-to-I's own cell,
under one ring) and signed off: both DRC decks 0, LVS match with the pin order, every row met at the nine points on
both loads, schematic and extracted, over its Monte Carlo, area included (2991.3 um2 on the first draw), with its
own benches (the tree's leakage at 125 C, settling after a code change) and the numpy string model fed the
extracted segments (docs/string-layout.md, and the section on string below). `patap compare` puts the three side by
side and names the winner on drawn, signed-off area: **cs, 1724.0 um2** (docs/compare.md); each block has a datasheet
(`patap datasheet`, docs/datasheet/). Each drawn block's full sign-off is committed as a summary
(`docs/signoff/<block>.json` and `.md`, written by `patap signoff <block>`); CI signs each off in the
specification's short form and holds it to that summary (below).

**The one unmet list** (`spec/unmet.toml`, printed by `patap check` and at the end of `make main` and `make test`)
holds everything the specification asks for that is not yet met or built: the rows not met, per block (r2r's area);
and the specification's items (`spec/spec.toml` `[[item]]`) not built or not met: the user's command `patap pulse`,
the Monte-Carlo-free prediction's 15 % agreement with the 40-sample Monte Carlo (measured, not met: the sample's own
scatter), the stretch rows measured at transistor level, the efficiency report shown to a user, and the next release (a 6-bit option, four taps sharing one DAC
through sample-and-hold, a LEF, a Verilog-A tap model, a datasheet), each with why. What does not apply to patap's
blocks is listed apart with why (the memories' write-and-read pattern test: patap draws no memory; Liberty, SDC and
derates: no block is timed). CI fails when an item is built and still listed, or not built and not listed
(`tests/test_unmet_list.py`, each item decided from its `built_when`), and when a row misses off the list or passes
on it (`patap check`). It is empty only when all of it is built and met.

## On a fresh machine

Both commands install what they use into `.venv/` inside the checkout (pinned versions, `requirements.txt`:
numpy, scipy, jinja2, gdstk, pytest and, for the datasheets' plots, matplotlib 3.11.2 with every package it pulls
in), and need the machine's ngspice, Magic, netgen, KLayout and the sky130A kit in `$PDK_ROOT` (`$PDK`, default
sky130A, names it; any other name is refused in one line).

The venv is made from `python3` (the first on PATH; `make main PYTHON3=/usr/bin/python3` picks another), Python
3.11 to 3.13 (pyproject's `requires-python`): 3.11 and 3.12 (pyenv) and Debian 13's own `/usr/bin/python3` (3.13.5)
are tested, each installing every pin from a wheel (nothing is compiled) and setuptools, patap's build backend, from
`requirements.txt` (a venv of 3.12 or later has none). Debian's python3 makes a venv only with the `python3-venv`
package: `.ci/run` first makes one in a temporary folder and, when that fails, says so in a line, runs `apt-get
update` and `apt-get install -y python3-venv`, and goes on; when the venv works it installs nothing.

Run the main job on the default design (5-bit cs DAC: size, netlist, layout, sign-off, figures, Monte Carlo):

    make main

Run the tests (this is what CI runs, `.ci/run`, with an empty HOME):

    make test

Both end by printing every figure against the spec table and the one unmet list (rows not met, items not built).
`make main` is the full sign-off of the cs DAC (`patap signoff cs --bits 5 --ifs 40u`: every PVT point, 40 samples
a point on the schematic): 7.7 min on 2 cores on a fresh clone, the venv install included (462 s, `taskset -c 2,3
make main` at f86acf5). It rewrites `docs/signoff/cs.json` and `.md`; that run reproduced the committed summary
figure for figure (only the commit it names, and so its digest, differed).

**What CI runs** (`make test`, the specification's form): each drawn block (cs, r2r, string, the V-to-I) is signed
off once in the short form (`patap signoff <block> --short`, above), the four started together as the session starts
so that they share the cores with the tests that need no tool; `patap check` and `tests/test_signoff_summary.py`
hold each against the spec table and against its committed full sign-off; the 26 planted faults run only as far
as the step that catches them (below); no design is signed off in full. The statistics over 9 points and 40
samples that the hand models are held to (`tests/test_cs_5bit.py`, the loop, offset and ladder-model tests) are read
from the committed full sign-offs, which CI holds to the sources (the key) and to the short form (every figure).

**CI's time.** `make test` on a fresh clone with an empty HOME on 2 cores: **26.0 min**, 1747 tests passed
(`python3 benchmarks/ci_time.py --cores 0,1`, which runs `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` in a fresh
clone of 05b9f52 with `../shared` beside it and records the run in `benchmarks/ci_2cores.json`). Before string was
drawn it took 18.0 min (dd9b5da, 1518 tests), and before the short form 63.0 to 65.1 min (fbe5c8d: every design
signed off in full). The specification's 60 minutes is the item `ci_within_limit` (spec `[ci]`), built by that
record. On all 8 cores of this machine, before string: 9.4 min (`benchmarks/ci_8cores.json`, 37f76bd).

The split per test file of the 2-core run (seconds, from pytest's JUnit report; the four design sign-offs run beside
the tests from the session's start, so a file's seconds include its share of the cores while they run:
test_commands and test_fault_edits, early in the order, pay most of it, and test_faults waits for the designs it
copies):

| test file | s |
|---|---|
| tests/test_faults.py | 586 |
| tests/test_commands.py | 246 |
| tests/test_fault_edits.py | 168 |
| tests/test_signoff_tools.py | 83 |
| tests/test_characterise.py | 57 |
| tests/test_vtoi_signoff.py | 52 |
| tests/test_simulate.py | 51 |
| tests/test_string.py | 44 |
| tests/test_r2r_top_layout.py | 28 |
| tests/test_signoff_summary.py | 25 |
| tests/test_r2r.py | 24 |
| tests/test_mos_stack.py | 22 |
| tests/test_vtoi.py | 18 |
| tests/test_res_high_po.py | 16 |
| the other 32 files | 109 |

**The budget left: 34 min of the 60 on 2 cores.** string, budgeted at 7 min, cost 8.0 (26.0 against 18.0 min):
its short sign-off (the DAC benches, its leakage and settling benches; about 8 min alone on 2 cores, its R-C
sweeps the most), its seven faults (one a figure copy at tt/27, about 2.5 min) and its own tests. Still to come, each
estimated from the measured blocks (estimates, not runs): the release's 6-bit DAC 8 min, the sample-and-hold that shares it 7 min
and the pulse former 8 min: 23 min, 49 of the 60 in all, 11 to spare. Each block, as it lands, is held to its line
by a new `benchmarks/ci_time.py` run recorded with its commit.

`pytest -m "not tools"` is the fast check of every gate that needs no tool: 1537 of the 1747 tests, 2 min 25 s on
8 cores (`taskset -c 0-7 .venv/bin/python -m pytest -m "not tools" -q -p no:cacheprovider` at 2af06db). The
marker `tools` (registered in pyproject.toml, `--strict-markers`) stands on every test that runs ngspice, Magic,
netgen or KLayout, itself, through `patap`, or through a fixture such as `conftest.design_signoff`. It is
enforced, not trusted (`tests/conftest.py`, tested in `tests/test_tools_marker.py`): a test not marked `tools` runs
with stubs of the four tools first on PATH, put there before any of its fixtures is set up; a stub records its
name and exits 1, and a test that called one fails with "<test> runs <tool> but is not marked tools". Under
`-m "not tools"` the stubs stand for the whole session, so that no fixture of any scope reaches a real tool.

## The commands

    patap size cs|r2r|string|vtoi        hand sizing (5 bits unless --bits) -> build/<block>/sizing.json
    patap netlist r2r --corner ss        schematic and bench decks for one corner -> build/r2r/netlist_ss/
    patap layout cs                      gdstk cells, merged by make -> build/cs/layout/cs_dac_b5.gds
    patap signoff cs                     the full sign-off: DRC, LVS, R-C extraction, benches at the 9 PVT points,
                                         Monte Carlo -> build/cs/signoff.json and docs/signoff/cs.json, .md (commit)
    patap signoff cs --short             the specification's short form (what CI runs): 3 PVT points, 8 samples
    patap signoff cs --points tt/27      the short form at these points only (one corner's R-C extraction each)
    patap signoff cs --gds FILE          the same on a layout you supply (top cell: the sizing's; only read)
    patap signoff cs --stop-at-first-miss   the same, one step after another, none after the first miss
    patap signoff vtoi                   the V-to-I cell: its own benches (below) -> build/vtoi/signoff.json
    patap dnl cs --mc 40 --seed 11       Monte Carlo INL/DNL, all codes, all 9 PVT points -> build/cs/mc.json
    patap check                          figures against the spec table; the unmet list
    patap milestone                      docs/milestone-1.md from the sizings and the table
    patap compare                        the three rivals side by side from their full sign-offs (each one missing or
                                         stale is signed off first) and the winner on drawn, signed-off area
                                         -> docs/compare.md, docs/compare-area.png, build/compare.json (below)
    patap compare --no-build             the same, signing nothing off: a rival without a current full sign-off is
                                         shown as not signed off, never left out
    patap datasheet [block ...]          docs/datasheet/<block>.md, its plots and layout picture, from the committed
                                         full sign-off docs/signoff/<block>.json and the spec table (below)
    python -m patap.characterise         re-measure the kit's mismatch -> src/patap/characterise/measured.json

`signoff` builds whatever is missing or stale. Every block is drawn (cs, r2r, string and the V-to-I cell), and
`signoff <block> --gds FILE` signs off a layout of your own (it is read, never written; its
results go to build/<block>/user_<name>/). Exit status: 0 when every step passed; **1 when anything missed**; 2 for
bad input only.

**The full sign-off and the short form.** `patap signoff <block>` is the product's sign-off: every PVT point of the
spec table (3 corners x 3 temperatures), schematic and each corner's R-C netlist, both loads, the loops and the
offsets, the Monte Carlo at 40 samples a point on the schematic (a DAC's offsets ride on its samples) and 8 on each
R-C netlist (`patap.simulate.plan`, where every count and seed is chosen). On the drawn design it also writes its
summary, `docs/signoff/<block>.json` and `.md`, which is committed: every row's worst value, point, view and
margin, the verdict and its misses, both DRC counts, LVS and the pin order, the layout checks, the area and the
drawn geometry's hash, the figures with the per-code vectors the datasheets plot (each point's INL and DNL rounded to 1e-9 LSB, the
Monte Carlo's envelope per code, the V-to-I's transfer and loop gain curve; the others stay in the run folders), the date, the command and the commit it ran on,
a digest of all of it, and a key of everything the result depends on (each part hashed: the package sources the
sign-off read, every template, tool script and cell generator, the sizing, the schematic netlist, the spec table,
the kit's model library, DRC deck, magicrc and netgen setup, and the versions of ngspice, Magic, netgen and
KLayout). `patap signoff <block> --short` is the specification's short form, what CI runs: layout checks, both DRC
decks, LVS with the pin order and every corner's R-C extraction in full; the benches, loops and offsets at the
spec's short-form points (spec `[short_form]`: tt/27 C, and the two extremes where the full sign-offs found the
least margin, ff/-40 C and ss/125 C) on the schematic and on the R-C netlist, and every Monte Carlo at 8 samples
at seed 11, the first 8 dies the full run draws there. `patap check` (and `tests/test_signoff_summary.py`) holds a
drawn design's sign-off against its summary: the digest (a hand edit fails), the key against the sources as they
are ("the design changed since its full sign-off: run `patap signoff <block>` and commit its summary"), and every
figure of the run against the full run's at the same point, view and sample (same deck, same netlist, same seed:
equal to 1e-9). Magic writes the coupling capacitors between named nets in another order from one extraction to
the next; the R-C step puts each run of capacitor lines in one order (`extract.canonical_capacitor_order`, Magic's
own file kept beside), so that the extracted figures repeat exactly.

**A sign-off reports, it never crashes.** After a miss every step that can still run runs: a DRC error does not
stop LVS, an LVS mismatch does not stop R-C extraction, one corner's failed bench does not stop the others. A step
that gives no result says why in a `MISS:` line, `failed: ...` (a tool crashed, ngspice did not converge, a parser
met what a damaged layout gives) or `not run: ...` (what it needs failed: "extracted benches at tt not run: net x
is missing from the layout"), and signoff.json is always written, with `passed: false` and every miss. With
`--stop-at-first-miss` (a designer iterating on a layout) the steps run one after another, layout checks, KLayout
DRC, Magic DRC, LVS, R-C extraction, then the benches, and none runs after the first miss; each one left out is a
`not run: stopped at the first miss (...)` line. ngspice's stdout (`ngspice.log`, whose `Doing analysis at TEMP`
lines are checked) and its stderr (`ngspice.err`) are kept apart: a stderr note can land inside a stdout line when
they share one stream.

**DRC is the kit's full deck.** KLayout runs the kit's main deck (`sky130A_mr.drc`) with every rule group on
(feol, beol, offgrid, seal, floating_met: m1.x..m5.x, a metal shape that touches no contact or via) and the kit's
two other checks (a pin shape with no drawing under it; a zero-area shape); Magic runs `drc(full)`. Density and
fill (`met_min_ca_density.lydrc`) wait for a finished tile, as the specification says; signoff.json
(`drc.left_to_tile`) and the printout say so beside the count.

**LVS holds the interface.** netgen matches a top cell's pins by name: a reference whose `.subckt` line swaps two
ports still "matches uniquely", and the benches connect by name too, yet a parent that instances the cell by
position is wired wrong. Beside netgen, a pin-order check (`patap.signoff.pins`): each block declares the pins a
parent instances by position (`Block.interfaces`: its own `.subckt` and every own subcell's, the V-to-I's inside
r2r and string through the registry); the reference netlist's `.subckt` lines must equal them in order; every
instance of an own subcell gives one net per pin and puts no net named after one of its pins on another pin; and
the extracted top carries every declared pin (in any order: Magic orders them by label) and nothing else but a
substrate pin. Any problem is an LVS miss that names it. lvs.json records netgen's property tolerance for each
kit device of the reference (1 % on MOS W and L and on res_high_po L), read from the kit's netgen setup.
`tests/test_lvs_damage.py` damages a COPY of every drawn block's reference netlist (the registry's blocks with a
layout: cs, r2r, string and vtoi) and runs the sign-off's LVS step on it against the signed-off
layout (both DRC decks 0, the layout checks passing): one MOS with its W and another with its L, and a
res_high_po_0p35 with its L, at 1 +/- 1.1 x the tolerance read from the kit's setup, each a property error, and at
1 + 0.9 x passing; two ports of the top `.subckt` line swapped, which netgen still calls a match and the pin-order
check fails. The damage goes to a device netgen compares alone: it merges parallel devices (W adds) and, for
resistors, series chains (L adds) before it compares, and a change to one member can pass diluted (measured: in a
chain of three, 1.1 % on the second or third resistor passed); the kit's setup merges no MOS in series.
An own cell that netgen does not compare is an LVS miss too: a black box, or a cell with no devices in one
netlist. For the second, netgen still ends in "Circuits match uniquely." and says "Circuit <cell> contains no
devices." only on stdout (measured, netgen 1.5; `tests/test_signoff_tools.py` runs it).

The schematic benches and their Monte Carlo do not depend on the layout: a sign-off reads back a finished
schematic part (`sim/schematic_part.json`) of its own folder or of the drawn design's (`build/<block>/sim/`) when
its key matches, a hash of patap's code and templates, the spec table, the sizing, the schematic netlist, and the
model library and ngspice (path, size, time); signoff.json names it (`schematic_reused_from`). A user's layout
signed off beside the drawn design, or a layout edited and signed off again, simulates only its own R-C netlists.

A bad input (an unknown block or corner, bits out of range, a current such as `40q`, a `--gds` that is no GDS or
lacks the top cell) gets one line on stderr and exit status 2, and leaves earlier results as they were (every
result is written to a temporary file and renamed). A kit patap does not have (tests use the made-up name
`nokit`, `PDK=nokit`) is refused by every command that reads the kit or its numbers (`size`, `netlist`, `layout`,
`signoff`, `dnl`, `milestone`, `compare`, `datasheet`, and `python -m patap.characterise`): one line naming it, before anything is read or
written (`kit.require`, one check; `cli.KIT_NEEDS` says what each command reads). `check` reads neither: it judges
build/*/signoff.json against the spec table, whatever `$PDK` says. An unknown corner is named with the corners
the spec table has (`unknown corner 'xx': the spec table has tt, ss, ff`): a corner is not a kit.

**Planted faults are tests, not features.** The product draws only the design. Each fault is a small edit that a
test makes to a COPY of the signed-off GDS (`tests/faults/`), signed off like any user's layout,
`patap signoff <block> --gds COPY`; the test asserts the step that catches it (below).

## Comparing the rivals (`patap compare`)

`patap compare` reads each rival's committed full sign-off (`docs/signoff/<rival>.json`; one that is missing, edited
or stale is signed off in full first, or with `--no-build` shown as not signed off, never left out) and prints, and
writes to `docs/compare.md` and `build/compare.json`, one table (`src/patap/report/compare.py`, the page's text in
`compare.md.j2`): the drawn area and its split as the sign-off measured it on the drawn layout (`patap.area`:
devices, the diffusion inside the ring; resistors, the resistor poly; wiring, the rest inside the ring; ring, the
guard ring and all outside it), the worst supply current, the least and greatest full scale over every PVT point,
view, load and Monte Carlo sample, the worst |INL| and |DNL| on the schematic (9 points x 40 samples, both loads)
and on the R-C netlists (9 points x 8 samples, and the nominal sweeps), the major-carry DNL sigma and the same
predicted without Monte Carlo (below) with how it held, the output compliance, the schematic's device count, DRC on
both decks and LVS, every row's worst value and margin, and where each worst value was read; then the choice: **the
least drawn area among the rivals signed off clean (DRC 0 on both decks, LVS a unique match with the pin order, the
layout checks closed) that meet every binding and derived row**, a tie going to the lower supply current; when none
does, what stops each. A stretch row gates nothing; a row on the unmet list still stops a rival. Its pictures: the
three areas as bars split into their parts, with the area row's limit (`docs/compare-area.png`, matplotlib), and each
rival's layout picture from its datasheet.

From the full sign-offs at e9b6a80 (`patap compare`, docs/compare.md): **the winner is cs, 1724.0 um2** (string
2991.3 um2 also meets every row; r2r, 4881.0 um2, is stopped by the area row). Split (devices / resistors / wiring /
ring, um2): cs 411.7 / 0 / 1206.8 / 105.6, r2r 1114.8 / 317.9 / 3280.5 / 167.7, string 860.4 / 147.4 / 1860.8 / 122.6.

## Datasheets

    patap datasheet                      every drawn block (cs, r2r, string, vtoi)
    patap datasheet cs vtoi              these blocks
    patap datasheet cs --from DIR --out DIR    summaries from DIR (default docs/signoff), pages to DIR (docs/datasheet)

One page a block, `docs/datasheet/<block>.md`, with its PNGs beside it (`<block>-<plot>.png`, `<block>-layout.png`),
generated from the block's committed full sign-off (`docs/signoff/<block>.json`) and the spec table; nothing in it
is typed by hand (`src/patap/report/datasheet.py`, the page's text in `datasheet.md.j2`):

- the sign-off's verdicts (DRC on both decks, LVS and pin order, layout checks, area);
- the parameter table: every spec row that applies to the block (binding, derived, stretch: a stretch row not yet
  measured says so), with its conditions (PVT points, views, loads, Monte Carlo count and seed), min, typ and max over
  every reading the row is judged on (typ: the nominal schematic at tt/27 C), where the min and max were read, the
  specification's limit, the status, and the user's words for the row (where the first milestone revised a limit, the
  figure the user first wrote stands beside the specification's);
- the pins in the order a parent instances the cell, each with its meaning (written once, `datasheet.pin_meaning`);
- the bench conditions (corners, supplies, temperatures, views, loads, compliance, LSB, each Monte Carlo run);
- plots drawn with **matplotlib 3.11.2** (Agg backend, pinned in `requirements.txt` and `pyproject.toml`;
  `src/patap/report/plots.py`), 720 px wide at 100 dpi and reduced to a 128-colour palette (10-30 KB each): for a
  DAC the transfer curve, INL per code and DNL per step at the 9 PVT points with the Monte Carlo envelope (least and
  greatest over every sample of every point) and each point's sigma per code, and the full-scale histogram over
  every sample; for the V-to-I its transfer, INL per code, loop gain (magnitude and phase, full scale and code 1, at
  the 9 points) and its offset histogram. Each names at its foot, and in its caption, the summary, command and commit
  its numbers come from, and the caption the summary's paths;
- a picture of the signed-off layout drawn by **KLayout** in batch (`src/patap/report/scripts/layout_picture.py`,
  `pya.LayoutView` and `save_image`, 800 px on its longer side, the kit's layer colours from its `.lyp`, patap's own where the
  kit has none) from `build/<block>/layout/<cell>.gds`, drawn when missing; a drawn layout whose geometry is not the
  summary's is refused.

A summary missing, garbled, of another block or whose digest is not its content's, and an unknown block, are a
one-line error with exit status 2; every summary asked for is read before anything is drawn, and each file is written
whole (a temporary file renamed). `tests/test_datasheet.py` holds every number of each committed page's table to the
summary's value at the path it came from (the same readings `patap check` judges the rows on, held equal to
`check.measured_values`), regenerates each page and its plots into another folder and compares them byte for byte
with `docs/datasheet/` (the layout picture too, with the tools), and holds the error cases. A page made from a
summary written before the sign-off kept the per-code vectors says which plot it cannot draw and why.

## Where each step lives (the signal chain)

| step | folder | what |
|---|---|---|
| spec | `spec/spec.toml`, `spec/unmet.toml` | every row the user wrote (in the user's words) and the derived rows, corners, temperatures, Monte Carlo count and seed, process-corner to RC-style pairs; the unmet list |
| kit | `src/patap/kit.py`, `src/patap/characterise/` | where the kit lives; patap's own Monte Carlo of the kit (cs unit, res_high_po, pair A_VT, the tap's input) in `measured.json` |
| blocks | `src/patap/blocks/` | the registry (`__init__.py`: DACS, CELLS, the hooks) and one folder per block: `cs/`, `r2r/`, `string/`, `vtoi/` |
| sizing | `src/patap/blocks/<block>/sizing.py`, `src/patap/sizing/` | each block's hand sizing; shared equations (`equations.py`: DAC statistics, `mos.py`, `resistor.py`) |
| netlist | `src/patap/blocks/<block>/schematic.spice.j2`, `src/patap/netlist/templates/` | each block's schematic (also the LVS reference); the one set of DAC benches (`dac_sweep`, `dac_op`, `dac_mc`, whose samples also read a DAC's offsets; a DAC's loops, `dac_loops`); the V-to-I's (`vtoi/corner`, `vtoi/loop`, `vtoi/mc`) |
| simulation | `src/patap/simulate/`, `src/patap/blocks/vtoi/bench.py` | ngspice runner (one run folder per run, one thread per ngspice, runs spread over the cores), the DAC benches, the mismatch prediction without Monte Carlo (`mismatch.py`), the V-to-I's benches |
| layout | `src/patap/layout/`, `src/patap/blocks/<block>/cells/` | `rules.py`, `layers.py`, `primitives/` (one device per file: `nfet`, `mos_stack` (multi-finger nfet/pfet), `pfet` (in its n-well with an n+ ring), `res_high_po`, `resistor_row`, `tap_ring`, contacts, pins), the make merge, `checks.py` (the p+ guard ring and n-well ring checks); each block's cells, one per file |
| sign-off | `src/patap/signoff/`, `src/patap/simulate/dac_signoff.py`, `src/patap/blocks/vtoi/signoff.py`, `src/patap/blocks/string/signoff.py`, `src/patap/rc_netlist.py` | Tcl for Magic and netgen in `scripts/`, the kit's KLayout deck; Python only runs them and parses; what each block's sign-off runs on its netlists and what it misses (`Block.signoff`; the string adds its own benches, the tree's leakage at 125 C); Magic's flat R-C netlist read once (`rc_netlist.py`: devices by node, a net's hub) for every block that finds its devices there (r2r's ladder, the string's chain) |
| figures | `src/patap/figures/`, `src/patap/blocks/<block>/model.py` | INL/DNL, Monte Carlo statistics, sensitivities; each block's numpy model |
| check | `src/patap/check.py` | each figure against its row, with its margin; the unmet list held both ways |
| reports | `src/patap/report/`, `src/patap/pulse/`, `docs/` | the milestone report; the pulse former's hand model (stretch rows) |
| orchestration | `src/patap/flow.py`, `src/patap/cli.py` | the commands; nothing here names a rival |

## One interface, one set of benches

All three rivals are `.subckt <cell> [vdd] vss iref iout [ioutn] d0..d<N-1> db0..db<N-1>`, in this order (a
parent instances them by position; the sign-off's pin-order check holds each block's `.subckt` line to it):

- `vdd`, `vss`: supply and ground; `vss` is also the substrate (the p+ guard ring). `vdd` only where a DAC draws
  from the supply: r2r and string bias their V-to-I from it; the cs DAC takes nothing from it and carries no vdd
  pin (it once carried one, a met2 island over its ring that reached nothing: m2.x, floating metal, on the kit's
  full deck; dropping it cost no area, 1724.0 um2 before and after).
- `iref`: a reference **current** into the DAC from the bench's ideal source. Each design chooses its value
  (cs 1.29 uA, r2r and string 2 uA at 5 bits); it counts in the supply current. No rival has an ideal voltage
  reference: r2r and string make theirs from `iref`, so full scale is a ratio of like resistors.
- `iout`: the weight current, **sunk** from the tap. `ioutn`: where the cs DAC steers the unused units.
- `d<i>`, `db<i>`: bit i and its complement, rail to rail.

**Supply current** is the current out of `vss`: vdd + iref + iout + ioutn, the same for all three.

**What a tap of the pulse former sees**: the DAC's `iout` sinks the weight current from the diode-connected
pfet input of the tap's switched cascode mirror, so the DAC must work at the voltage that input sits at. With a
pfet_01v8_lvt input (4 x 5/0.5 um at 40 uA) it sits at 0.84 V at ss/1.62 V/-40 C and up to 1.62 V at
ff/1.98 V/125 C (patap.characterise); a pfet_01v8 input would sit at 0.38 V, under every rival's compliance.
Hence the derived row `output_compliance_v` <= 0.6 V.

Bench conditions (spec table `[bench]`): bits rail to rail, all 2^N codes in one DC sweep of one code source;
VDD 1.8 / 1.62 / 1.98 V at tt / ss / ff; -40, 27 and 125 C in one ngspice process per corner. Every bench runs
on **two loads**, switched by bench resistors (1 ohm / 1 Tohm) and metered by a 0 V source at the pin:

- `vdd2`: the outputs held at VDD/2 (the specification's DNL bench; also the output compliance: the lowest voltage at
  which full scale is within 1 % of its value 0.2 V higher, the spec row; and `compliance_1pct_v`, where full
  scale falls 1 % below its value at VDD/2);
- `tap`: the DAC sinks its current from the tap mirror's diode-connected input (pfet_01v8_lvt, 4 x 5/0.5 um to
  vdd; a twin on ioutn), so the output voltage moves with the code as in the pulse former. Its full-scale node
  voltage is the tap's input voltage; `tap_margin_v` (input minus `compliance_1pct_v`) must be positive at every
  point, or the sign-off misses.

Two second readings gate a DAC's sign-off too (`simulate/dac_signoff.py`, each tested just past and just inside its
limit in `tests/test_signoff_gate_edges.py`). At every point and view, an .op bench reads full scale again with
other ammeters (a 0 V source at the pin, and KCL at vss). If either reading is more than 0.5 % off the sweep's
full scale, the sign-off misses. The specification also asks that "a numpy DAC model fed the extracted unit values
must match ngspice INL within 0.1 LSB". Each block's numpy model is fed what the bench measured: each point's own
sweep (its bit currents, and on the schematic each unit's current), and each Monte Carlo sample's unit currents.
An INL more than 0.1 LSB off ngspice's is a miss. On the signed-off cs DAC the two readings agree to 1e-6 at worst,
and the models to 0.004 LSB.

**Monte Carlo** runs at every PVT point: one process per corner (its `_mm` section at its supply) draws a sample
(`mc_source`), then sets the temperature again and sweeps every code at each temperature (one die's mismatch
serves its three temperatures). Samples run 20 to a process, each process with its own seed derived from the
user's seed, the corner and the part (3 independent sets of dies, one a corner; the same on every machine). Every result line carries the circuit's own temperature (a `temper` B-source) beside the one asked
for, and the log's `Doing analysis at TEMP` lines are checked against the expected sequence: a redraw that put
the temperature back to 27 C fails the run. `patap dnl --mc 40` runs the vdd2 load and gates each point's own
sigma. The full sign-off runs the schematic at 40 samples a point on both loads (each point's sigma gated alone;
a DAC's offsets read on the same samples) and each corner's R-C netlist at 8 on vdd2, whose sigma is gated pooled
over the extracted view's 9 points (8 samples of one point scatter +/-27 %; a view's 9 points hold 3 x 8
independent samples, +/-14 %); the short form runs 8 samples at its three points on every view, pooled the same
way, the first 8 dies of the full run's. The tap load is left out of the R-C netlists' Monte Carlo: on it
every code of a sweep needs gmin stepping (measured: 6 s a sweep of the R-C netlist against 1 s on vdd2), which
would make it 90 % of the sign-off; the R-C netlists run the tap load at every PVT point without mismatch.

**LSB**: the **end-point LSB**, (I(full scale) - I(0)) / (2^N - 1); INL is the distance from the end-point
line, DNL[k] = (I[k+1] - I[k]) / LSB - 1.

## The rivals (hand sizing, milestone 1; `docs/milestone-1.md` has every row)

| | cs | r2r | string |
|---|---|---|---|
| circuit | 31 nfet_01v8 self-cascode units, common-centroid row, guard ring | voltage-mode R-2R of res_high_po_0p35, reference rail from iref through a buffer, into the V-to-I | 32 res_high_po_0p35 segments from iref, 62 transmission gates, into the V-to-I |
| predicted area | 1723 um2 (drawn: 1724.0) | 4283 um2 (misses 3000; drawn 4881.0) | 3090 um2 (misses 3000 by 3 %; drawn 2991.3) |
| predicted supply at full scale | 41.3 uA | 55.0 uA | 48.0 uA |
| full-scale sigma over mismatch | 1.61 % | 1.67 % | 1.66 % |
| major-carry DNL sigma | 0.088 LSB | 0.088 LSB | 0.018 LSB |

(cs was resized after milestone 1, from 1595 um2 and 0.100 LSB, to its design targets: see below.)

The V-to-I (`vtoi`, shared by r2r and string): a one-stage pfet-input OTA holding R_vi (10 kOhm of
res_high_po_0p35) at v(in) through an output nfet; full-scale input 0.4 V, phase margin 64 degrees or more over
PVT by hand (70 simulated at tt), offset sigma 0.087 LSB, compliance 0.41 V, 6 uA, 1463 um2 by hand with its two
dummy resistors (1643 um2 drawn, below). r2r's and string's predicted areas add the hand figure.

The string's own sign-off bench (`src/patap/blocks/string/settling.py`, beside the DAC benches): its settling after a
code change (0->31, 31->0, 15->16, 16->15, every bit switched at once by ideal sources) on the whole DAC biased as
the DC benches bias it, at every plan point of the schematic and of each corner's R-C netlist, to half an LSB within
1 us: half the 2 us between pulses at the specification's 0.5 MHz PRF, when the pulse former writes its weights.
ngspice's `.meas` finds the times, Python judges them; vin's time constant and the settling are held against the
sizing's hand Elmore estimate. Short form (patap signoff string --short, 3 points): worst iout 651 ns (31->0,
schematic, ss/125 C) and 537 ns (0->31, R-C netlist, ss/125 C); the full points put the schematic's 31->0 at 926 ns
at tt/125 C. What binds it is the V-to-I leaving and entering cut-off at code 0, not the string's RC (the module's
docstring).

Every hand equation is a small pure function with a test against ngspice or a numpy Monte Carlo; the mismatch
numbers are patap's own Monte Carlo of the kit (`python -m patap.characterise`, 141 s on 3 workers): the cs
unit at its own geometry (vth0 and voff vary; one Pelgrom constant misses by up to 35 %, so a three-term fit with
narrow-width and short-length terms is used), res_high_po_0p35 against length, pair A_VT, and the tap's input.

## The default design's circuit (5-bit cs DAC)

31 units of 1.29 uA. Each unit is a self-cascode of nfet_01v8: a long lower device (`cs`) under a cascode (`cas`, same W, a quarter
of the length, so 3x stronger) with both gates on the reference node, then an nfet switch pair steering the unit
to `iout` or `ioutn`. The reference is one more unit, diode-connected, fed with one unit current at `iref`.
A classic stacked-diode cascode mirror needs about 1.7 V at ss/-40 C (Vgs of 0.83 V per diode, measured) and
does not fit 1.62 V; the self-cascode keeps the cascode action with one bias node. Units sit in a 1-D
common-centroid row (bit 0 and the reference in the centre pair, each bit spread symmetrically), with a dummy
unit at each end and a p+ guard ring around the array. At 5 bits: cs 1.35/4.89 um under cas 1.35/1.63 um
(Vov 0.25 V), switches 1.35/0.15 um; 34 slots in one row, 97.90 x 17.61 um.

Why this size: the unit is sized for the smaller of two major-carry DNL sigmas (`blocks/cs/sizing.py`): 0.8 of
the derived row (0.125 LSB), and the sigma at which the worst |DNL| of a Monte Carlo at one temperature (3
corners x 40 independent samples) stays within the cs DAC's design target of 0.35 LSB with 99 % confidence
(0.35 / 3.93 = 0.089 LSB). The second binds: at 0.100 LSB (the milestone-1 size, 1595 um2) 7 seeds of
`patap dnl cs --mc 40` gave a worst |DNL| of 0.19 to 0.36 LSB, one over the target. The unit's mismatch at
each geometry comes from patap's Monte Carlo of the unit (`characterise`), at the worst PVT point. The units
take 17 % of the area; the rest is the switch strip, 13 met2 buses and the ring: the area is set by the row's
wiring, not by matching.

## Packages

Python 3.11 to 3.13, numpy, scipy, jinja2, gdstk and pytest (and pytest-xdist), pinned in `requirements.txt` (the
same pins stand in `pyproject.toml`); setuptools is pinned as the build backend of the editable install. The
datasheets' plots use matplotlib 3.11.2 (Agg), pinned with every package it pulls in (contourpy 1.3.3, cycler
0.12.1, fonttools 4.69.1, kiwisolver 1.5.1, packaging 26.4, pillow 13.0.0, pyparsing 3.3.4, python-dateutil 4.0.0,
tzdata 2026.6), all from wheels on 3.11, 3.12 and 3.13. Every
package the specification names is served, so none is replaced.

## What the default design measures (5-bit cs DAC, `make main`, 2026-12-16)

| figure | tt 1.8 V | ss 1.62 V | ff 1.98 V | limit (spec table) |
|---|---|---|---|---|
| full scale, -40..125 C, schematic (uA) | 40.08..40.10 | 39.87..39.98 | 40.19..40.22 | 36..44 (40 +/-10 %) |
| full scale, extracted R-C (uA) | 40.04..40.07 | 39.83..39.95 | 40.17..40.19 | 36..44 |
| full scale on the tap load, extracted (uA) | 40.11..40.20 | 39.83..40.01 | 40.38..40.39 | 36..44 |
| supply current at full scale, max (uA) | 41.5 | 41.3 | 41.7 | <= 60 |
| INL, DNL without mismatch, worst of both loads and views (LSB) | 0.003, 0.002 | 0.003, 0.002 | 0.003, 0.001 | 1, 0.5 |
| output compliance, extracted (V) | 0.30..0.35 | 0.30..0.36 | 0.30..0.35 | <= 0.6 (derived) |
| full scale 1 % below its VDD/2 value at (V) | 0.49..0.57 | 0.44 | 0.55..0.65 | - |
| tap input at full scale, -40 / 27 / 125 C (V) | 1.11 / 1.21 / 1.36 | 0.84 / 0.95 / 1.10 | 1.38 / 1.48 / 1.62 | - |
| tap margin over the 1 % point, least (V) | 0.55 | 0.40 | 0.73 | > 0 |

- Drawn area 97.90 x 17.61 um = **1724.0 um2** (KLayout reads the same box; the hand model, 1723.0 um2, took its
  frame height off an earlier drawing of the row: the shared diffusion between the stacked cs and cas gates was
  0.35 um, chosen so that a half-width cs of the old in-product fault could share the strip; it is now the 0.36 um
  the dummy's contact there needs, a contacted S/D stripe, and every figure below moved by under 0.01 uA); DRC 0
  (KLayout) and 0 (Magic); LVS a unique match with no property errors. R-C extraction: tt with `ngspice()`, ss
  with `ngspice(hrhc)`, ff with `ngspice(lrlc)`; total R 0.98 / 1.36 / 0.63 MOhm, total C 617 / 815 / 593 fF.
- `patap dnl cs --mc 40 --seed 11` (vdd2 load, 9 points x 40 samples): worst |DNL| 0.23 LSB, |INL| 0.13 LSB,
  all 360 samples monotonic, major-carry sigma 0.049..0.088 LSB (hand 0.061..0.088), full scale 38.8..42.2 uA
  with sigma 0.98..1.56 %. Seeds 11 to 20 of the same command: worst |DNL| 0.19..0.25 LSB, |INL| at most
  0.16 LSB, worst point's major-carry sigma 0.080..0.107 LSB, full-scale sigma at most 1.82 %, full scale within
  38.1..42.2 uA; every row and the design targets (0.35, 0.7 LSB) pass at every seed.
- The full sign-off's Monte Carlo (docs/signoff/cs.json, `patap signoff cs --bits 5 --ifs 40u` at f91e29a, seed
  11): the schematic at 9 points x 40 samples on both loads, |DNL| 0.23, |INL| 0.13 LSB, all 720 samples
  monotonic, major-carry sigma 0.049..0.088 LSB a point, full scale 38.80..42.42 uA over every sample; the R-C
  netlists at their corners' 3 points x 8 samples, |DNL| 0.15, |INL| 0.11 LSB, major-carry sigma pooled over
  each corner's points 0.044..0.080 LSB.
- Another seed on the same code (`patap dnl cs --mc 40 --seed 12` and `patap dnl r2r --mc 40 --seed 12` at 31afdbd,
  9 points x 40 samples, vdd2 load): cs worst |DNL| 0.19, |INL| 0.11 LSB, worst point's major-carry sigma 0.083 LSB,
  full-scale sigma at most 1.64 %; r2r worst |DNL| 0.25, |INL| 0.19 LSB, major-carry sigma 0.100 LSB (ss/-40),
  full-scale sigma at most 1.85 %; every sample monotonic, every row met.
- Hand against Monte Carlo (40 samples a point): the unit's sigma (31 units x 40 samples) is 0.93..0.95 of the
  hand value at every point (the three-term fit of `characterise` runs 4 to 7 % high here, as its residuals at
  the neighbouring measured units 1/8 and 2/4 um do); each carry and full-scale sigma pooled over the three
  corners at a temperature is 0.89..0.97 of it (7->8 0.96..0.97, 15->16 0.89..0.90, full scale 0.92..0.93;
  120 samples each, +/-6.5 %).
- Step times on 2 cores (one sign-off, everything in `build/cs`): layout 4 s, layout checks 10 s, DRC + LVS +
  R-C extraction 29 s, then the benches: ngspice time 94 s schematic sweeps, 103 s schematic Monte Carlo, 290 s
  extracted sweeps (both loads, compliance), 132 s extracted Monte Carlo: 5.3 min wall for the whole sign-off
  (2.9 min on 8 cores).

## Planted faults (`tests/faults/`, each a test's edit of a copy of the signed-off layout)

patap itself draws only the design: no fault switch, no fault geometry, no dimension chosen for a fault. A fault
is a function in `tests/faults/<block>.py`, `edit(signed-off GDS, COPY, sizing)`, written with gdstk (shape
helpers in `tests/faults/shapes.py`, file and cell work in `tests/faults/gds.py`); it finds its place from the
product's own floorplan, checks that it lands there, and never touches the original (checked by hash). The test
then runs the real sign-off on the copy, `patap signoff <block> --gds COPY`, and asserts the step that catches it:
the first miss, for a fault DRC, LVS or a layout check catches (signed off with `--stop-at-first-miss`, as a
designer iterating would: nothing runs after its catching step); LVS and the extracted figure at one PVT point, for
a fault the specification asks to see in a figure (`--points tt/27`: one R-C extraction, the benches and Monte
Carlo at tt/27 alone, not stopping, since LVS misses first). Each exits 1 with a signoff.json.

Each fault is one record (`tests/faults/__init__.py` `Fault`: block, name, edit, the catching step in words,
whether it stops, the predicate on the copy's signoff.json, its points), listed at the end of its block's module
(`FAULTS`) and gathered in `faults.ALL` (cs, vtoi, r2r, string, each in its module's order). One test,
`tests/test_faults.py::test_planted_fault_fails_in_its_step[<block>:<fault>]`, signs off the copies of the
selected faults side by side and holds each to its record; `tests/test_unmet_list.py` counts a `fault` item built
when its record exists and that test covers it. What the copies cost in CI is test_faults.py's line of the split
above. A one-point copy simulates its schematic at its point again (about 30 CPU-s each): the design's schematic
part is of the short form's three points, another plan, and is not cut down to one.

| block | fault | the edit | caught by (the first miss, or the figure) | run |
|---|---|---|---|---|
| cs | spacing | a met1 piece 0.07 um (half of m1.2) right of the first MSB unit's iout track | KLayout m1.2 (Magic's met1.2 is not reached) | stop |
| cs | short | a met1 bar joining the first MSB unit's iout and ioutn tracks | LVS: no unique match (DRC 0 on both decks) | stop |
| cs | open | a 0.5 um gap cut into the first MSB unit's d4 gate track | LVS: no unique match (DRC 0 on both decks) | stop |
| cs | no-ring | the guard ring's tap, licons, psdm, li and mcons removed; its met1 kept | patap's guard-ring check, before any tool runs | stop |
| cs | missize | every unit of the MSB with its cs device at half width (0.675 um): a copy of the unit cell placed in the 16 MSB slots | LVS property error (DRC 0 on both decks), AND the extracted netlist's DNL 9.1 LSB at tt/27 (limit 0.5; 8.4..9.8 at the 9 points when it ran every point) | tt/27 |
| cs | floating-met2 | the vdd pin the cs DAC once carried: a met2 island with its pin over the ring, touching no via | KLayout m2.x (the full deck's floating_met group) | stop |
| vtoi | res-cut-spacing | a licon slot of R_vi's x head split 0.10 apart | KLayout licon.2 (Magic regenerates its own cuts) | stop |
| vtoi | no-npc | the npc over R_vi's row removed | LVS: the resistors vanish (DRC 0) | stop |
| vtoi | res-half-length | R_vi's row stretched to half its body length (19.13 -> 9.565 um) | LVS property error (DRC 0 on both decks), AND the extracted gain error +89.2 % at tt/27 (+88..+90 % at the 9 points when it ran every point) | tt/27 |
| vtoi | no-nring | the n-well's n+ ring: tap, licons, nsdm and mcons removed | patap's n-well ring check | stop |
| vtoi | end-cap | one gate's end-cap cut to 0.05 um beyond its diffusion | Magic poly.8, the first miss (KLayout 0) | stop |
| vtoi | poly-short | a poly sliver from the load's d1 finger to the output nfet's gate bar | KLayout poly.1a, the first miss (Magic's poly.1a and LVS, which finds gate and d1 one net, are not reached) | stop |
| r2r | leg-at-r | the MSB leg (vin to s4) at the series unit's length, 60.67 -> 29.85 um: its top head stretched down 30.82 um, its vin riser lengthened with it | LVS property error (l), DRC 0 on both decks, AND the extracted DNL at the major carry (15->16) +10.17 LSB at tt/27 (limit 0.5; +10.15..+10.20 at the 9 points when it ran every point) | tt/27 |
| r2r | res-cut-spacing | the licon slot of the MSB leg's top head split 0.10 apart | KLayout licon.2 (Magic regenerates its own cuts) | stop |
| r2r | switch-half-width | the MSB's vss switch (gate db4) at half width, 6.34 -> 3.17 um: its diffusion cut back from the gate contact's side, the 18 licons left off it removed | LVS property error (w), DRC 0 on both decks | stop |
| r2r | spacing | a met1 piece 0.07 um (half of m1.2) left of the MSB leg's drop to its switches, between the row and the switches | KLayout m1.2 (and m1.x: the piece floats) | stop |
| r2r | short | a met1 bar joining the MSB leg's riser (vin) and the next leg's (n3) at the row's top edge | LVS: no match (DRC 0 on both decks) | stop |
| r2r | open | a 0.5 um gap cut into the MSB leg's drop (s4) between the row and the switches | LVS: no match (DRC 0 on both decks) | stop |
| r2r | no-ring | every p+ ring between the outside and the ladder's switches (the DAC's top ring with any tap bar it joins and, while it draws one, the core's own) stripped to its met1 | patap's guard-ring check, before any tool runs | stop |
| string | taps-shorted | a met1 bar joining the tracks of taps 15 and 16 between the row and the tree (the specification's "two string taps shorted in layout") | LVS: no match, t15 and t16 one net (DRC 0 on both decks) | stop |
| string | res-cut-spacing | the licon slot of seg15's top head split 0.10 apart (the specification's "a cut spacing at res_high_po") | KLayout licon.2, its one error | stop |
| string | tg-pfet-missing | the gate finger of the P0 pfet that passes tap 15 to l0_7 removed: the device vanishes and its ungated p+ diffusion joins t15 and l0_7 | LVS (62 pfets against 63), DRC 0 on both decks, AND the extracted worst DNL 0.668 LSB at tt/27 (15->16 -0.665; 0.736 over the Monte Carlo, limit 0.5). The code the pfet serves, 15, reads right (INL -0.03 LSB: l0_7 is tied to t15); its neighbours fail: every even code's other gate shunts seg14 | tt/27 |
| string | spacing | a met1 piece 0.07 um (half of m1.2) beside tap 16's track | KLayout m1.2 (and m1.x: the piece floats) | stop |
| string | short | a met2 bar joining the d0 and db0 columns | LVS: no match, pin matching fails (DRC 0 on both decks) | stop |
| string | open | a 0.5 um gap cut into tap 16's track between the row and the tree | LVS: no match (DRC 0 on both decks) | stop |
| string | no-ring | the DAC's p+ ring stripped to its met1 | patap's guard-ring check, before any tool runs | stop |

The V-to-I's end-cap and poly-short copies once ended the sign-off in exit 2 with no signoff.json (a stderr note of
ngspice inside a stdout line read as TEMP = 1; a missing net raised); they now stop at their DRC miss, and the
missing net's reason is held by tests/test_vtoi.py on a netlist without it. A net with no DC path (a floating
metal piece, an opened track) makes ngspice warn of a singular matrix and fall back to a transient's end point,
which gave DNL 1.35..2.3 LSB at -40 C on the spacing copy: such a run is now refused, naming the node, and its
bench is a miss ("failed: ... singular matrix at node ...") instead of a figure.

## The V-to-I cell (`patap signoff vtoi`, 2026-12-17)

The cell r2r and string both end in, `.subckt vtoi_b5 vdd vss iref vin iout vbp`: iout = v(vin) / R_vi. A
one-stage OTA (pfet_01v8 input pair 2 x 8 x 7.9/1.6 um, nfet_01v8 mirror load 3.6/8, tail 12.3/6 at vbp) holds
the top of R_vi (2 x res_high_po_0p35, L 19.13 um, in parallel: 10.0 kOhm, with a dummy unit at each end) at
v(vin) through an 8 x 9.47/1.0 um output nfet, whose gate carries a 7.4 um square nfet MOS capacitor (the
dominant pole). iref (2 uA) is mirrored 1:1 into the pfet diode whose gate is vbp, the bias of every pfet
current source (the tail; the hosts' copies). Sizes come from milestone 1's hand equations (`blocks/vtoi/sizing.py`)
and are typed once: the schematic, the layout and the benches read sizing.json.

**Layout** (`blocks/vtoi/cells/`: `pmos`, `nmos`, `rvi` and `top`, one cell a file, merged by make): two rows of
finger stacks (`primitives/mos_stack.py`) round one routing channel. Row P holds the pfets in one n-well with an
n+ ring to vdd: the vbp mirror (pdio and the tail in one diffusion) and the input pair as two stacks, AABBBBAA
beside BBAAAABB (each device's fingers balance round one centre in both directions). Row N holds the nfets;
R_vi's row (bodies along x, a dummy above and below, each dummy's heads joined over its body) lies under the
output nfet, whose x column runs down to the units' heads through a met2 jumper past the top dummy. Every other
terminal has a met1 column to its net's met2 bus in the channel; a column-collision check picks row N's offset.
A p+ tap strip runs between row N and the channel: without it the output nfet sat more than 15 um from any p+ tap
(Magic LU.2, 8 boxes, on the first draw). The internal nets x, gate, tail and d1 carry text labels, so the
extracted netlists name them and the benches read v(x) and v(gate) on every view. Drawn
**37.16 x 44.23 um = 1643.4 um2**; the hand model (milestone 1's frame) says 1463 um2, 11 % under: the channel's
ten buses and the guard strip are more than its 25 % of wiring (a test holds the two within 15 %). The first
draw, R_vi's row upright beside the capacitor, was 1854.5 um2: the row's 24 um set the height.

**Benches** (`blocks/vtoi/bench.py`, templates `netlist/templates/vtoi/`), on the DAC bench's conditions (VDD
1.8/1.62/1.98 V at tt/ss/ff, the output held at VDD/2, iref from an ideal source), one process a corner for the
cell (transfer over the 32 codes in one DC sweep, the spec's output compliance from the one text every bench
shares (`netlist/templates/_compliance.j2`), a 1 mV step of v(vin) at code 1 and at full scale) and one for its
loop copy (Middlebrook's loop gain through a 0 V probe and a current probe where the OTA's output meets the net it
drives: the output nfet's gate, the MOS capacitor and, extracted, that net's whole interconnect stay inside the
loop; on an R-C netlist the copy is made by moving the OTA's output drains onto a new pin), the three
temperatures in each; the Monte Carlo draws 40 dies a corner (each at its three temperatures) and reads the
offset from the line of iout through codes 4 and 28 (and of v(x), the same OTA seen before R_vi).

| figure | schematic | extracted R-C | limit |
|---|---|---|---|
| phase margin, worst of code 1 and full scale (deg) | 67.6 (ff/-40 C, full scale) | 68.2 (ff/-40 C, full scale) | >= 60 (derived row) |
| phase margin at code 1 (deg) | 82.5..86.3 | 82.7..86.5 | |
| loop gain at DC, code 1 / full scale | 39..84 / 74..213 | 39..83 / 74..213 | |
| unity-gain frequency at full scale (MHz) | 2.8..4.2 | 2.5..3.9 | |
| step overshoot, full scale / code 1 (%) | 1.6..3.0 / under 0.03 | 1.9..3.3 / under 0.02 | agrees with the margin (below) |
| 1 % settling of the code-1 step (ns) | 416..806 | 414..864 | |
| gain error: full scale against v_fs / R_vi(PVT) | -0.33..-0.55 % | -0.48..-1.02 % | within +/-3 % (sign-off gate) |
| INL over every code 0..31, end-point LSB of the 5-bit DAC (worst point) | 0.077 (ff/125 C, code 5) | 0.076 (ff/125 C, code 5) | <= 0.1 (derived row) |
| output compliance (V) | 0.398..0.416 | 0.399..0.419 | <= 0.6 (derived row) |
| offset sigma, 40 samples a point (LSB) | 0.069..0.098 | 0.072..0.091 | <= 0.125 (derived row) |
| worst offset of 360 samples (LSB); missing codes | -0.19; none | -0.19; none | a sample under -1 LSB is a miss |
| supply from vdd, with iref (uA) | 5.69..6.00 (5.69 at ss/-40 C) | 5.69..6.00 | |
| full scale at v(vin) = v_fs (uA) | 36.4..42.3 | 36.3..42.1 | (R_vi's own drift: it tracks the host's resistors) |

- Second readings that gate the sign-off (a disagreement is a miss, `blocks/vtoi/signoff.py`, each with its cases
  just past the limit in `tests/test_vtoi_signoff_gates.py`): the step against the loop's margin (a two-pole loop
  with the AC margin overshoots as measured: 67.0..69.7 degrees from the overshoot at full scale against 67.6..71.3
  from the loop gain; at code 1 the margin is above the zeta = 1 point, 76 degrees, and the step barely
  overshoots); the loop's phase at 1 Hz (0 for negative feedback, within 10 degrees; a sign error reads 180) and
  a margin over 180 degrees; the compliance sweep's own full scale at the bench voltage against the transfer's
  (0.5 %); R_vi as the bench sees it, v(x) / iout, against the kit's resistor equations at the length drawn
  (schematic) or extracted (2 %: measured -0.07..+0.12 % schematic, +0.12..+0.51 % extracted, the x path's wires).
- Held by the tests against an independent model: the gain error within 2x of the hand loop's, the offset sigma
  against the hand value (1.12 mV = 0.086 LSB; each point 0.6..1.6 of it, the pooled view 0.7..1.3), the loop
  gain, crossover and margin against the hand loop model, the supply against the hand 6.0 uA, the compliance
  against the hand 0.41 V, the bias currents and the devices' gm and capacitances (tests/test_vtoi.py).
- Over seeds 11, 12 and 13 the schematic's offset sigma stays within 0.069..0.098 LSB at every point: 22 % under
  the row, where a point's 40 samples scatter +/-11 %.
- The V-to-I is benched with its output held at VDD/2, not on the tap mirror's input: its loop closes at the
  output nfet's source, and its drain (iout) reaches the loop only through that nfet's drain conductance and
  Cgd. The tap load is run where it belongs, on the whole r2r and string DACs, whose benches run both loads with
  this cell inside.
- R-C extraction gives vss and vdd their capacitance but no resistance (`Block.rc_lumped`): their ring and rail
  mesh was 5200 of the 5400 resistors of the full netlist and made each DC point of the benches 3x slower (the
  extracted benches took 466 s wall on 8 cores, now 15 s), for a drop under 1 mV (the full netlist's gain error
  was 0.07..0.2 % lower on the first draw, 0.15 % on this one at tt; every signal net's capacitance to vss and vdd
  stays, only the vdd-vss decap moves). The
  signal nets keep their R: 185 resistors, 17.8 / 22.6 / 14.0 kOhm in all at nominal / hrhc / lrlc, 274 / 325 /
  241 fF.
- Its planted faults: the table above.
- r2r's and string's predicted areas (milestone 1) add the V-to-I's hand area, 180 um2 under the drawn cell;
  their drawn areas (r2r 4881.0, string 2991.3 um2) hold the drawn cell itself, signed off whole.
- Step times on 8 cores: layout 2 s, layout checks 7 s, DRC + LVS + R-C extraction 6 s, schematic benches 6 s
  and Monte Carlo 6 s (beside the layout), extracted benches and Monte Carlo 15 s: 30 s wall for the sign-off;
  ngspice time 32 s schematic sweeps, 30 s schematic Monte Carlo, 50 s extracted sweeps, 39 s extracted Monte
  Carlo (the loop copy runs in a process of its own, so the DC sweeps solve one cell, not two).

## The loops and the offset inside r2r (`patap signoff r2r`, 2026-12-17)

The derived rows phase_margin_deg and offset_sigma_lsb are measured on the whole r2r DAC, on its schematic and on
each corner's R-C netlist, at the nine PVT points (`patap.simulate.dac_loops`, filled by the block's hooks
`Block.loops` and `Block.offsets`; the V-to-I's part, `vtoi.in_host`, serves any DAC ending in the V-to-I, r2r
adds its rail buffer's in `blocks/r2r/loops.py`).

- Loops: each loop is broken in a bench copy of the DAC's netlist (the signed-off file is only read) where its
  OTA drives its output net, as the V-to-I's own loop bench breaks it: the V-to-I at its OTA's output (the output
  nfet's gate), the rail buffer at its OTA's output (the follower's gate and the MOS capacitor). On the schematic
  the copy retargets one instance line; on the flat R-C netlist the net is found by what it connects (the nfet on
  iout, the nfet from vdd) and its OTA's output drains are moved onto a new pin. Middlebrook's loop gain at the
  smallest and largest code (V-to-I: code 1, its smallest code with a current, and 31; rail buffer: code 0, the
  follower on the bleed alone, and 31). Second reading: a small current step injected at the break, whose share
  taken by the drive side follows Ti / (1 + Ti); its overshoot's two-pole margin agrees with the AC margin at all
  72 readings (within 1.1 degrees where the step overshoots).
- Offset: the DAC as signed off, read on the samples of its own Monte Carlo (the same processes, model loads and
  dies: at each sample and temperature one operating point at each offset code beside the code sweep; the
  separate offset deck that drew the same dies again is gone, sample by sample within 4.2e-5 LSB of it), codes
  4 and 28: the V-to-I's input-referred offset
  through each sample's line of (v(vin), iout), v(vin) being the ladder's own output net (as the V-to-I's own
  Monte Carlo reads it, and v(x) beside it); the rail buffer's offset v(rail) - v(vr) at code 28, which moves full
  scale only (recorded, gated through full_scale_sigma_rel). 40 samples a point on the schematic (each point judged
  alone), 8 a point on each R-C netlist (pooled over the view's 9 points, as the DAC benches' sigmas are).

| figure | schematic | extracted (R-C) | limit |
|---|---|---|---|
| V-to-I loop, code 1 (deg) | 80.2..85.1 | 80.1..85.0 | |
| V-to-I loop, full scale (deg) | 61.1 worst (ff/-40 C) | 61.8 worst (ff/-40 C) | >= 60 |
| rail buffer loop, code 0 (deg) | 65.9 worst (ss/125 C) | 63.4 worst (ss/125 C) | >= 60 |
| rail buffer loop, full scale (deg) | 66.6 worst (ss/-40 C) | 66.2 worst (ss/-40 C) | >= 60 |
| V-to-I offset sigma (LSB) | 0.080..0.087 (40 a point) | 0.073..0.081 (8 a point) | <= 0.125 |
| rail buffer offset sigma (mV) | 1.80..2.30 | 1.43..2.02 | hand 2.0 mV |

Inside the DAC the V-to-I's loop has less margin than alone (`patap signoff vtoi`, point by point): 1.0..2.6
degrees less at code 1, 3.4..8.3 at full scale (its other input is driven by the ladder, not an ideal source);
it still meets the row. The rail buffer's first compensation (a 5.44 um square MOS capacitor, a two-pole hand model
that gave 65 degrees) measured 42.2 degrees: the rail carries about 120 fF, not 55 (the OTA's inverting-input gate,
the bleed's drain, the follower's source), R_ref's top (about 184 kOhm) is dragged by the pair's tail, the OTA's
mirror adds its pole-zero pair, and at full scale the V-to-I's input loads the rail through the ladder. The hand
loop gain (`r2r.sizing.buffer_loop_gain`) now holds all of them (43.0 degrees fed ngspice's own device values,
against 44.3 measured) and sizes the capacitor at every PVT point of both codes: 9.79 um square. Cost on two
cores: about 3 minutes of wall time added to `patap signoff r2r`.

## The string DAC (`patap signoff string`, 2026-12-18)

32 res_high_po_0p35 segments (5.52 um, 6.46 kOhm) fed 2 uA by a pfet copy of the V-to-I's bias, a 5-level tree of
62 transmission gates (nfet_01v8 and pfet_01v8 at 0.42/0.15 um), a 200 fF pfet MOS capacitor on vin, into the shared
V-to-I. Drawn on the first attempt at **2991.3 um2** (67.63 x 44.23 um) against the 3000 um2 row: the only rival
under it beside cs (cs 1724.0 um2, r2r 4881.0 um2); its split and how the layout stays under the row:
docs/string-layout.md. The V-to-I's own cell is 1568.5 um2 of it.

The full sign-off (`patap signoff string` at 1f6f0e3, docs/signoff/string.json and .md, 10.0 min on 3 cores): both
DRC decks 0, LVS match with the pin order, both rings closed, every row met at the nine points, schematic and R-C,
both loads, 40 Monte Carlo samples a point on the schematic and 8 on each R-C netlist:

| figure | worst | limit |
|---|---|---|
| worst DNL / INL over 360 schematic samples | 0.195 / 0.248 LSB (ss/-40 C) | 0.5 / 1 |
| major-carry DNL sigma | 0.019 LSB (tt/-40 C) | 0.125 |
| full scale over mismatch | 37.39..41.60 uA, sigma 1.87 % (tt/-40 C) | 36..44 uA, 2.5 % |
| supply current at full scale | 49.7 uA (ff/-40 C; cs 43.7, r2r 58.9) | 60 uA |
| V-to-I loop, inside the DAC | 64.2 deg schematic, 66.8 deg R-C (ff/-40 C, code 31) | 60 deg |
| V-to-I offset sigma | 0.091 LSB (ss/27 C, 40 samples) | 0.125 |
| output compliance | 0.452 V (ff/125 C, R-C) | 0.6 V |
| major carries on the R-C netlists, every point and load | 7->8 0.002, 15->16 0.003 LSB | 0.5 |
| numpy model against ngspice's INL | 0.072 schematic, 0.071 R-C; Monte Carlo 0.085 schematic, 0.080 / 0.072 / 0.084 R-C (tt, ss, ff) | 0.1 |
| tree leakage at 125 C | 3.3e-5 LSB schematic, 5.5e-4 LSB R-C (ss/125 C, code 0) | 0.1 LSB |
| settling to 0.5 LSB | iout 651 ns (31->0, tt/125 C, schematic), 522 ns R-C | 1 us |

- **The vin capacitor.** Inside the DAC the V-to-I's input hangs on the string (about 200 kOhm at the top tap); its
  loop measured 54.9 deg at ff/-40 C and 58.6 at tt/27 C on the schematic at code 31 without it (the row asks 60).
  An ideal capacitor from vin gave 58.3 / 60.9 / 64.3 / 67.8 deg for 50 / 100 / 200 / 500 fF at ff/-40 C; the drawn
  200 fF pfet MOS capacitor sits in the tree's n-well and cost no area.
- **The tree's leakage at 125 C** (`blocks/string/leakage.py`, a bench of the string's own, at every 125 C point on
  the schematic and each R-C netlist): v(vin) - v(selected tap) per code on the whole DAC, vin being a gate. Budget
  0.1 LSB (a tenth of the 1-LSB INL row, the V-to-I's nonlinearity's share too). The hand figure, 2.7e-4 LSB, bounds
  the schematic, not the drawn tree: the junctions of the long output stripes leak 2x more.
- **Settling after a code change** (`blocks/string/settling.py`): transients of the whole DAC through 0->31, 31->0,
  15->16 and 16->15 at every point, iout (and vin) to within 0.5 LSB of its final value. Budget **1 us**: the pulse
  former writes a tap's weight between pulses, 2 us apart at the specification's 0.5 MHz PRF (its PSD row), and half
  the period is the DAC's. What sets it is the V-to-I, not the string's RC (vin's time constant 0.66..0.76 of the
  hand Elmore constant): its output slewing out of cut-off at code 0 (0->31) and its loop gain collapsing near zero
  current (31->0). Not run over mismatch: a die whose offset holds the output near zero current could be slower.
- **The numpy string model fed the extracted segments** (`blocks/string/extracted.py` finds the string in Magic's
  flat R-C netlist by what it connects; the shared reader of that format is `patap/rc_netlist.py`, r2r's too). Nearly
  all of its distance from ngspice is the V-to-I's own nonlinearity, which the model's straight line leaves out (the
  string alone against ngspice's vin: 1.4e-4 LSB). The R-C benches of string run ngspice's default sparse solver
  (`Block.extracted_solver`): KLU returned a wrong point at one code of one Monte Carlo sample of the ff netlist
  (0.11 LSB low, its neighbours within 0.01 LSB), which read 0.151 LSB on the model check; the default solver reads
  0.037 there and ran that deck faster (98 s against 122 s). cs, r2r and the V-to-I keep KLU.
- **`patap dnl string --mc 40`** (vdd2 load, 9 points x 40 samples, 3.2 to 3.8 min on 2 cores): seed 11 worst
  |DNL| 0.195, |INL| 0.248 LSB, major-carry sigma at most 0.019 LSB, full-scale sigma at most 1.87 %, full scale
  37.39..41.60 uA (the full sign-off's schematic samples, the same dies); seed 12: 0.156 / 0.194 LSB, 0.020 LSB,
  1.88 %; seed 13: 0.163 / 0.224 LSB, 0.019 LSB, 2.28 % (tt/-40 C, against 2.5 %); every sample monotonic, every row
  met at every seed.

## DNL and INL sigma without Monte Carlo (`patap.simulate.mismatch`, issue 10)

Every DAC sign-off also predicts, at each PVT point of the schematic, the sigma of DNL per step, of INL per code and
of full scale from the kit's mismatch without sampling it: each mismatch element's sigma times the sensitivity of
each code's output to it, summed in quadrature (the idea of *Analysis and Design of DLL-Based Frequency Synthesizers
for Ultra-Wideband Communication*, Chapter 6 "Monte Carlo-Free Prediction of Spurious Performance"). The elements
are the kit's own AGAUSS draws, found by flattening the schematic: a MOS's `delvto`, a res_high_po's head and body
(cs 126, r2r 66, string 204). One process per corner reads each one's +1 sigma value from the corner's `_mm` section
with AGAUSS made deterministic, then sweeps every code once as it is and once per element at +1 sigma, at each
temperature; the string's 124 tree elements, which feed the V-to-I's gate, are swept as one group
(`Block.quiet_mismatch`, held to 1 % of any figure's variance). signoff.json keeps the prediction under each point's
schematic figures (`mismatch`: sigmas, the five largest shares at 7->8 and 15->16, every element's sigma) and its
comparison with the 40-sample Monte Carlo under the Monte Carlo's point; `ngspice_seconds` has
`schematic_mismatch_prediction` beside `schematic_monte_carlo`. docs/mismatch-prediction.md has the method, the
checks and every figure.

- **Checked against independent figures**: a 3-bit test DAC against 200 samples of the kit's Monte Carlo (every carry
  and full scale within 1 to 3 %, tests/test_mismatch_prediction.py); the cs unit's sigma at tt/27, 1.2561 %, against
  1.2560 % from 31 units x 400 Monte Carlo samples; 400-sample Monte Carlos at the worst-agreeing point of each
  rival: cs tt/27 0.90 / 0.99 (7->8 / 15->16), r2r ff/27 0.95 / 1.00, string tt/27 1.03 / 0.96, full scale
  1.00 / 1.00 / 1.03.
- **Against the sign-off's own 40-sample Monte Carlo** at the 9 points: worst |pred/mc - 1| cs 0.19 (15->16, tt),
  r2r 0.16 (15->16, ff), string 0.28 (7->8, tt); rms over the points 0.05..0.17; pooled over the points (rms against
  rms) 0.94..1.08. Nine of 54 readings are beyond 15 %: three (corner, carry) pairs, each a corner's three
  temperatures, which share its 40 dies. A 40-sample sigma scatters +/-11 %: a right prediction misses 15 % at one of
  a rival's six (corner, carry) readings with probability 0.72 (3.4 misses expected over the three rivals, 3
  measured). The sign-off records and prints each point outside 15 % (`not gated:`) and does not fail on it; the 15 %
  is not eased: it stands on the unmet list (item `measure_mismatch_prediction`, decided from the committed
  sign-offs), with that reason, until every point holds it. Gating it per point with a right prediction passing needs
  about 300 samples a point (0.4 % false failures a rival).
- **Cost** (`benchmarks/mc_speed.py`, below): 1.5 to 2 times the CPU of patap's 40-sample Monte Carlo of the same
  points (one sweep per element, 66 to 204, against one per sample), and far less than the 400-sample Monte Carlo
  that matches its agreement.

## Monte Carlo speed (`benchmarks/mc_speed.py`, run by hand)

All three rivals in one run (`.venv/bin/python benchmarks/mc_speed.py --cores 4 --record benchmarks/mc_speed.json`,
commit 7e725df, 4 cores; the record is `benchmarks/mc_speed.json`): each rival's schematic at the 9 PVT points, 40
samples a point, 32 codes, on the VDD/2 load, patap's way against one ngspice process per (point, sample), and the
Monte-Carlo-free prediction beside them:

| rival | patap (6 processes) wall, CPU | one per (point, sample) (360) wall, CPU | ratio wall, CPU | prediction wall, CPU |
|---|---|---|---|---|
| cs | 33.1 s, 101.7 s | 429.2 s, 1707.4 s | 13.0x, 16.8x | 57.8 s, 163.2 s |
| r2r | 56.5 s, 161.5 s | 474.4 s, 1888.8 s | 8.4x, 11.7x | 141.1 s, 324.9 s |
| string | 172.5 s, 559.0 s | 609.7 s, 2429.6 s | 3.5x, 4.3x | 294.5 s, 828.0 s |

The string's sweeps are the longest (its 363 devices and the V-to-I's loop settle at every code), so its fixed cost per
process weighs least. The cs-only run below is the earlier record on 8 cores.

The full characterisation of the cs DAC on its schematic, 9 PVT points x 40 samples x 32 codes, patap's way
against the way CACE runs a Monte Carlo (one ngspice process per point and sample), on the same cores:

| cores | patap (6 processes) wall, CPU | CACE (360 processes) wall, CPU | ratio wall, CPU |
|---|---|---|---|
| 8 | 15.8 s, 91 s | 250 s, 1982 s | 15.9x, 21.8x |

What bounds it: patap's per-(point, sample) work, 0.18 s on 8 busy cores (10 samples in one process on a quiet
machine: a mismatch redraw, `mc_source` of 140 devices, 0.18 s a sample; per point and sample the 32-code DC
sweep 0.11 s, the operating point for the 31 unit currents 0.04 s, the vectors written), is 71 % of its CPU; the
model loads of its 6 processes (2.4 s each, one per 20 samples) are the rest. A CACE process pays the load and
a draw for every point and sample (4.4 s at best): 76 % of its CPU is that fixed cost. Samples per process are
fixed (20), never taken from the core count, so a seed gives the same samples on any machine; measured on 6
cores, 10 a process (12 processes) took 29.7 s, 14 (9) 36.1 s, 20 (6) 24.6 s.
