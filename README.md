# patap

patap picks the weight DAC of a four-tap CMOS UWB pulse former on SKY130 at 1.8 V from **drawn, signed-off
area**. It sizes each DAC with hand equations, writes ngspice decks per corner, draws the DAC with its own
gdstk device primitives, signs it off (KLayout and Magic DRC, Magic R-C extraction, netgen LVS, benches rerun
on the extracted netlist), and holds every figure against one spec table taken from the user's brief.

Today (issue 2, the spine) patap builds the smallest form of the central block: a **2-bit binary
current-steering DAC** of nfet_01v8 self-cascode units, through every step the three 5-bit rivals will use.

## On a fresh machine

Both commands install what they use into `.venv/` inside the checkout (pinned versions, `requirements.txt`),
and need the machine's ngspice, Magic, netgen, KLayout and the sky130A kit in `$PDK_ROOT`.

Run the main job on the default design (2-bit cs DAC: size, netlist, layout, sign-off, figures):

    make main

Run the tests (this is what CI runs, `.ci/run`, with an empty HOME):

    make test

Both end by printing every figure against the spec table and the one list of binding rows not yet met.

## The commands

    patap size cs --bits 2 --ifs 40u     hand sizing          -> build/cs/sizing.json
    patap netlist cs --corner ss         decks for one corner -> build/cs/netlist/
    patap layout cs                      gdstk cells, merged by make -> build/cs/layout/cs_dac_b2.gds
    patap signoff cs --bits 2            DRC, LVS, R-C extraction, benches -> build/cs/signoff.json
    patap signoff cs --plant NAME        the same on a layout with a planted fault (spacing, short, open,
                                         missize, no-ring): must exit non-zero
    patap dnl cs --mc 40 --seed 11       Monte Carlo INL/DNL over all codes -> build/cs/mc.json
    patap check                          figures against the spec table; the unmet list

`signoff` builds whatever is missing or stale (sizing, decks, layout) and exits non-zero when any step misses.
A bad input (an unknown DAC, bits the generator does not draw, a current such as `40q`) gets one line on stderr
and exit status 2, and leaves earlier results as they were (every result is written to a temporary file and
renamed). An unknown corner or a missing kit names `nokit`.

## Where each step lives (the signal chain)

| step | folder | what |
|---|---|---|
| spec | `spec/spec.toml`, `spec/unmet.toml` | every row of the brief with its figure, corners, temperatures, Monte Carlo count and seed, process-corner to RC-style pairs; the unmet list |
| sizing | `src/patap/sizing/` | hand equations (`equations.py`, pure functions) and the cs sizing (`cs.py`) |
| netlist | `src/patap/netlist/templates/` | jinja2 templates: the DAC (also the LVS reference) and its benches |
| simulation | `src/patap/simulate/` | ngspice runner: one run folder per run, one thread per ngspice, runs spread over the cores |
| layout | `src/patap/layout/` | `rules.py` and `layers.py` (every rule by name), `primitives/` (one device per file), `cells/cs/` (one cell per file, merged by its Makefile) |
| sign-off | `src/patap/signoff/` | Tcl for Magic and netgen in `scripts/`, the kit's KLayout deck; Python only runs them and parses |
| figures | `src/patap/figures/` | INL/DNL, the numpy DAC model, Monte Carlo statistics |
| check | `src/patap/check.py` | each figure against its limit, with its margin; the unmet list held both ways |
| orchestration | `src/patap/flow.py`, `src/patap/cli.py` | the commands |

## The circuit (cs DAC)

Each unit is a self-cascode of nfet_01v8: a long lower device (`cs`) under a cascode (`cas`, same W, a quarter
of the length, so 3x stronger) with both gates on the reference node, then an nfet switch pair steering the unit
to `ioutp` or `ioutn`. The reference is one more unit, diode-connected, fed with one unit current at `iref`.
A classic stacked-diode cascode mirror needs about 1.7 V at ss/-40 C (Vgs of 0.83 V per diode, measured) and
does not fit 1.62 V; the self-cascode keeps the cascode action with one bias node. Units sit in a 1-D
common-centroid row (bit 0 and the reference in the centre pair, each bit spread symmetrically), with a dummy
unit at each end and a p+ guard ring around the array.

Pins: `vss`, `iref` (reference current in), `ioutp`, `ioutn` (current out), `d<i>`, `db<i>` (bit i and its
complement, rail to rail). The DAC has no supply pin of its own: its **supply current** is the current out of
`vss`, that is the reference plus both outputs, all of which the tap's supply delivers.

Bench conditions (spec table `[bench]`): outputs held at VDD/2 (the tap mirror's diode input sits at or above
it); `iref` from an ideal source; bits driven rail to rail; VDD 1.8 / 1.62 / 1.98 V at tt / ss / ff; -40, 27 and
125 C in the same ngspice process.

**LSB**: patap uses the **end-point LSB**, (I(full scale) - I(0)) / (2^N - 1); INL is the distance from the
end-point line, DNL[k] = (I[k+1] - I[k]) / LSB - 1.

**A_VT**: the hand sizing takes A_VT = 6.3 mV·um (pair, nfet_01v8 at 1/1, tt_mm, measured in ngspice 45; see
`src/patap/kit.py`), the largest of the three measured sizes, so it never under-sizes.

## Packages

Python 3.11, numpy, scipy, jinja2, gdstk and pytest, pinned in `requirements.txt` (the same pins stand in
`pyproject.toml`); `wheel` is pinned as the build backend of the editable install. Every package the brief
names is served, so none is replaced.

## What the default design measures (2-bit cs DAC, `make main`, 2026-12-16)

| figure | tt 1.8 V | ss 1.62 V | ff 1.98 V | limit (brief) |
|---|---|---|---|---|
| full scale, -40..125 C, schematic (uA) | 39.85..39.99 | 39.14..39.58 | 40.32..40.38 | 36..44 (40 +/-10 %) |
| full scale, extracted R-C (uA) | 39.84..39.98 | 39.14..39.57 | 40.31..40.36 | 36..44 |
| supply current at full scale, max (uA) | 53.3 | 52.9 | 53.7 | <= 60 |
| INL, DNL without mismatch (LSB) | 0.000 | 0.000 | 0.000 | 1, 0.5 |

- Monte Carlo, tt_mm at 27 C, 8 samples (the short form), seed 11: |INL| 0.037 LSB, |DNL| 0.075 LSB, all monotonic;
  sigma of the major-carry DNL 0.043 LSB against 0.042 predicted by hand; full-scale sigma 1.57 uA (3.9 %).
- Drawn area 23.12 x 9.08 um = 209.9 um2 (KLayout reads the same box); DRC 0 (KLayout) and 0 (Magic); LVS a
  unique match with no property errors.
- R-C extraction per corner: tt with `ngspice()`, ss with `ngspice(hrhc)`, ff with `ngspice(lrlc)`; total R
  255 / 352 / 165 kOhm, total C 56.5 / 72.9 / 54.8 fF.
- Step times on 8 cores: layout 1.6 s, layout checks 2.9 s, DRC + LVS + R-C extraction 8.7 s (KLayout DRC 4.8 s,
  Magic DRC 1.5 s, extraction 0.6 s a view, netgen 0.03 s), schematic benches with Monte Carlo 12.2 s (in
  parallel with the layout), benches on the extracted netlists 6.0 s: about 20 s for the whole sign-off. Each
  corner is two ngspice processes (the code sweep, which also gives the numpy model its inputs, and the
  independent .op bench); Monte Carlo is one.
- Each planted fault makes `patap signoff` exit non-zero: `spacing` (KLayout m1.2, Magic met1.2), `short` and
  `open` (LVS mismatch), `missize` (the MSB drawn at half width: LVS property error and |DNL| 0.85 LSB on the
  extracted netlist), `no-ring` (patap's guard-ring check; Magic LU.2 and LVS too).
