# patap

patap picks the weight DAC of a four-tap CMOS UWB pulse former on SKY130 at 1.8 V from **drawn, signed-off
area**. It sizes each rival with hand equations, writes ngspice decks per corner, draws the DAC with its own
gdstk device primitives, signs it off (KLayout and Magic DRC, Magic R-C extraction, netgen LVS, benches rerun
on the extracted netlist), and holds every figure against one spec table taken from the user's brief.

Where it stands (issue 6, cs 5-bit): the three 5-bit rivals are sized on paper to one specification and share
one interface and one set of benches (`docs/milestone-1.md` fixed the table). The default design, the **5-bit cs
DAC**, is signed off at all nine PVT points, on the schematic and on each corner's R-C netlist, on two loads,
and over mismatch at every point. r2r and string have no layout yet: their rows stand on the unmet list.

## On a fresh machine

Both commands install what they use into `.venv/` inside the checkout (pinned versions, `requirements.txt`),
and need the machine's ngspice, Magic, netgen, KLayout and the sky130A kit in `$PDK_ROOT` (`$PDK`, default
sky130A, names it; any other name is refused in one line).

Run the main job on the default design (5-bit cs DAC: size, netlist, layout, sign-off, figures, Monte Carlo):

    make main

Run the tests (this is what CI runs, `.ci/run`, with an empty HOME):

    make test

Both end by printing every figure against the spec table and the one list of rows not yet met. `make test`
takes about 8 minutes on 2 cores (the venv install included), 5 on 8.

## The commands

    patap size cs|r2r|string|vtoi        hand sizing (5 bits unless --bits) -> build/<block>/sizing.json
    patap netlist r2r --corner ss        schematic and bench decks for one corner -> build/r2r/netlist_ss/
    patap layout cs                      gdstk cells, merged by make -> build/cs/layout/cs_dac_b5.gds
    patap signoff cs                     DRC, LVS, R-C extraction, benches, short Monte Carlo -> build/cs/signoff.json
    patap signoff cs --gds FILE          the same on a layout you supply (top cell: the sizing's; only read)
    patap signoff cs --plant NAME        the same on a layout with a planted fault: must exit non-zero
    patap dnl cs --mc 40 --seed 11       Monte Carlo INL/DNL, all codes, all 9 PVT points -> build/cs/mc.json
    patap check                          figures against the spec table; the unmet list
    patap milestone                      docs/milestone-1.md from the sizings and the table
    python -m patap.characterise         re-measure the kit's mismatch -> src/patap/characterise/measured.json

`signoff` builds whatever is missing or stale and exits non-zero when any step misses. Only cs is drawn so far:
`layout`/`signoff` of r2r or string say so, and `signoff <dac> --gds FILE` signs off a layout of your own. A bad
input (an unknown block, corner or fault, bits out of range, a current such as `40q`, a `--gds` that is no GDS
or lacks the top cell) gets one line on stderr and exit status 2, and leaves earlier results as they were (every
result is written to a temporary file and renamed). A kit or corner patap does not have is named in the error
(tests use the made-up name `nokit`).

## Where each step lives (the signal chain)

| step | folder | what |
|---|---|---|
| spec | `spec/spec.toml`, `spec/unmet.toml` | every row of the brief and the derived rows, corners, temperatures, Monte Carlo count and seed, process-corner to RC-style pairs; the unmet list |
| kit | `src/patap/kit.py`, `src/patap/characterise/` | where the kit lives; patap's own Monte Carlo of the kit (cs unit, res_high_po, pair A_VT, the tap's input) in `measured.json` |
| blocks | `src/patap/blocks/` | the registry (`__init__.py`: DACS, CELLS, FAULTS, the hooks) and one folder per block: `cs/`, `r2r/`, `string/`, `vtoi/` |
| sizing | `src/patap/blocks/<block>/sizing.py`, `src/patap/sizing/` | each block's hand sizing; shared equations (`equations.py`: DAC statistics, `mos.py`, `resistor.py`) |
| netlist | `src/patap/blocks/<block>/schematic.spice.j2`, `src/patap/netlist/templates/` | each block's schematic (also the LVS reference); the one set of DAC benches (`dac_sweep`, `dac_op`, `dac_mc`) |
| simulation | `src/patap/simulate/` | ngspice runner (one run folder per run, one thread per ngspice, runs spread over the cores) and the DAC benches |
| layout | `src/patap/layout/`, `src/patap/blocks/<block>/cells/` | `rules.py`, `layers.py`, `primitives/` (one device per file), the make merge; each block's cells, one per file |
| sign-off | `src/patap/signoff/` | Tcl for Magic and netgen in `scripts/`, the kit's KLayout deck; Python only runs them and parses |
| figures | `src/patap/figures/`, `src/patap/blocks/<block>/model.py` | INL/DNL, Monte Carlo statistics, sensitivities; each block's numpy model |
| check | `src/patap/check.py` | each figure against its row, with its margin; the unmet list held both ways |
| reports | `src/patap/report/`, `src/patap/pulse/`, `docs/` | the milestone report; the pulse former's hand model (stretch rows) |
| orchestration | `src/patap/flow.py`, `src/patap/cli.py` | the commands; nothing here names a rival |

## One interface, one set of benches

All three rivals are `.subckt <cell> vdd vss iref iout [ioutn] d0..d<N-1> db0..db<N-1>`:

- `vdd`, `vss`: supply and ground; `vss` is also the substrate (the p+ guard ring). The cs DAC does not use
  `vdd` (its pin is a met2 island that costs no area); r2r and string bias their V-to-I from it.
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

- `vdd2`: the outputs held at VDD/2 (the brief's DNL bench; also the output compliance: the lowest voltage at
  which full scale is within 1 % of its value 0.2 V higher, the spec row; and `compliance_1pct_v`, where full
  scale falls 1 % below its value at VDD/2);
- `tap`: the DAC sinks its current from the tap mirror's diode-connected input (pfet_01v8_lvt, 4 x 5/0.5 um to
  vdd; a twin on ioutn), so the output voltage moves with the code as in the pulse former. Its full-scale node
  voltage is the tap's input voltage; `tap_margin_v` (input minus `compliance_1pct_v`) must be positive at every
  point, or the sign-off misses.

**Monte Carlo** runs at every PVT point: one process per corner (its `_mm` section at its supply) draws a sample
(`mc_source`), then sets the temperature again and sweeps every code at each temperature (one die's mismatch
serves its three temperatures). Each corner has its own seed (seed, seed + 1000, seed + 2000: 3 independent sets
of dies). Every result line carries the circuit's own temperature (a `temper` B-source) beside the one asked
for, and the log's `Doing analysis at TEMP` lines are checked against the expected sequence: a redraw that put
the temperature back to 27 C fails the run. `patap dnl --mc 40` runs the vdd2 load and gates each point's own
sigma; the sign-off's short form (8 samples) runs the schematic on both loads and each corner's R-C netlist on
vdd2, and gates the sigma pooled over the points (8 samples of one point scatter +/-27 %).

**LSB**: the **end-point LSB**, (I(full scale) - I(0)) / (2^N - 1); INL is the distance from the end-point
line, DNL[k] = (I[k+1] - I[k]) / LSB - 1.

## The rivals (hand sizing, milestone 1; `docs/milestone-1.md` has every row)

| | cs | r2r | string |
|---|---|---|---|
| circuit | 31 nfet_01v8 self-cascode units, common-centroid row, guard ring | voltage-mode R-2R of res_high_po_0p35, reference rail from iref through a buffer, into the V-to-I | 32 res_high_po_0p35 segments from iref, 62 transmission gates, into the V-to-I |
| predicted area | 1595 um2 | 4218 um2 (misses 3000) | 3026 um2 (misses 3000 by 1 %) |
| predicted supply at full scale | 41.3 uA | 55.0 uA | 48.0 uA |
| full-scale sigma over mismatch | 1.82 % | 1.67 % | 1.66 % |
| major-carry DNL sigma | 0.100 LSB | 0.088 LSB | 0.018 LSB |

The V-to-I (`vtoi`, shared by r2r and string): a one-stage pfet-input OTA holding R_vi (10 kOhm of
res_high_po_0p35) at v(in) through an output nfet; full-scale input 0.4 V, phase margin 64 degrees or more over
PVT by hand (70 simulated at tt), offset sigma 0.087 LSB, compliance 0.41 V, 6 uA, about 1400 um2 by hand.

Every hand equation is a small pure function with a test against ngspice or a numpy Monte Carlo; the mismatch
numbers are patap's own Monte Carlo of the kit (`python -m patap.characterise`, 141 s on 3 workers): the cs
unit at its own geometry (vth0 and voff vary; one Pelgrom constant misses by up to 35 %, so a three-term fit with
narrow-width and short-length terms is used), res_high_po_0p35 against length, pair A_VT, and the tap's input.

## The default design's circuit (2-bit cs DAC)

Each unit is a self-cascode of nfet_01v8: a long lower device (`cs`) under a cascode (`cas`, same W, a quarter
of the length, so 3x stronger) with both gates on the reference node, then an nfet switch pair steering the unit
to `iout` or `ioutn`. The reference is one more unit, diode-connected, fed with one unit current at `iref`.
A classic stacked-diode cascode mirror needs about 1.7 V at ss/-40 C (Vgs of 0.83 V per diode, measured) and
does not fit 1.62 V; the self-cascode keeps the cascode action with one bias node. Units sit in a 1-D
common-centroid row (bit 0 and the reference in the centre pair, each bit spread symmetrically), with a dummy
unit at each end and a p+ guard ring around the array.

## Packages

Python 3.11, numpy, scipy, jinja2, gdstk and pytest (and pytest-xdist), pinned in `requirements.txt` (the same
pins stand in `pyproject.toml`); `wheel` is pinned as the build backend of the editable install. Every package
the brief names is served, so none is replaced.

## What the default design measures (2-bit cs DAC, `make main`, 2026-12-16)

The interface change of milestone 1 (a `vdd` pin, `ioutp` renamed `iout`) moved none of these figures: every
schematic and extracted figure equals the spine's to 1e-11 (relative); the extracted capacitance grows by
0.1 to 0.2 fF (the vdd pin's met2 island over the ring).

| figure | tt 1.8 V | ss 1.62 V | ff 1.98 V | limit (brief) |
|---|---|---|---|---|
| full scale, -40..125 C, schematic (uA) | 39.85..39.99 | 39.14..39.58 | 40.32..40.38 | 36..44 (40 +/-10 %) |
| full scale, extracted R-C (uA) | 39.84..39.98 | 39.14..39.57 | 40.31..40.36 | 36..44 |
| supply current at full scale, max (uA) | 53.3 | 52.9 | 53.7 | <= 60 |
| INL, DNL without mismatch (LSB) | 0.000 | 0.000 | 0.000 | 1, 0.5 |
| output compliance (V) | 0.90 (no current source) | 0.58..0.81 | 0.99 (no current source) | <= 0.6 (derived) |

- Monte Carlo, tt_mm at 27 C, 8 samples (the short form), seed 11: |INL| 0.037 LSB, |DNL| 0.075 LSB, all
  monotonic; sigma of the major-carry DNL 0.043 LSB; full-scale sigma 3.9 %.
- Three rows stay on the unmet list for this 2-bit default: `resolution_bits`, `full_scale_sigma_rel` (one
  reference unit) and `output_compliance_v` (its 0.25-um cascode is no current source); the 5-bit cs answers the
  last two by hand (1.82 %, 0.36 V).
- Drawn area 23.12 x 9.08 um = 209.9 um2 (KLayout reads the same box); DRC 0 (KLayout) and 0 (Magic); LVS a
  unique match with no property errors (the unused vdd pin included).
- R-C extraction per corner: tt with `ngspice()`, ss with `ngspice(hrhc)`, ff with `ngspice(lrlc)`; total R
  255 / 352 / 165 kOhm, total C 56.6 / 73.1 / 54.9 fF.
- Step times on 8 cores: layout 2.1 s, layout checks 2.7 s, DRC + LVS + R-C extraction 8.1 s (KLayout DRC 4.3 s,
  Magic DRC 1.3 s, extraction 0.6 s a view, netgen 0.03 s), schematic benches with Monte Carlo 11.5 s (in
  parallel with the layout), benches on the extracted netlists 11.7 s: about 25 s for the whole sign-off. Each
  corner is two ngspice processes (the code sweep with its compliance sweeps and probes, and the independent
  .op bench); Monte Carlo is one.
- Each planted fault makes `patap signoff` exit non-zero: `spacing` (KLayout m1.2, Magic met1.2), `short` and
  `open` (LVS mismatch), `missize` (the MSB drawn at half width: LVS property error and DNL), `no-ring`
  (patap's guard-ring check; Magic LU.2 and LVS too). A planted GDS signed off through `--gds` fails the same way.
