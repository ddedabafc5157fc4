# DNL and INL sigma without Monte Carlo (issue 10, item 3)

The idea is that of *Analysis and Design of DLL-Based Frequency Synthesizers for Ultra-Wideband Communication*
(A. Ojani, Linköping 2014), Chapter 6 "Monte Carlo-Free Prediction of Spurious Performance": moments of a figure from
a Taylor expansion of the circuit's response to its mismatch, instead of sampling the circuit. For a DAC the
expansion is first order and the moment is the variance: each mismatch element's sigma times the sensitivity of each
code's output to it, summed in quadrature over the elements, per DNL step, INL code and full scale.

## How patap does it (`src/patap/simulate/mismatch.py`, deck `netlist/templates/dac_mismatch.cir.j2`)

- **The elements.** The kit's mismatch is one AGAUSS per element: on every MOS the instance parameter `delvto` of the
  M line inside the kit's subcircuit; on a res_high_po_0p35 its two R elements, `x0.rhead` and `x0.rbody`, each with
  its own draw on its model's sheet resistance. `mismatch.elements` flattens the DAC's schematic (patap.spice) down to
  the kit's devices and names each element with its ngspice path (`@m.xdac.xvi.xota.xinp.msky130_fd_pr__pfet_01v8
  [delvto]`, `@r.xdac.xlad.xleg4.x0.rbody[resistance]`). An instance whose every terminal sits on one net (a dummy)
  is inert; a kit device patap has no entry for, or a subcircuit the netlist lacks, is an error, never left out.
  cs: 126 elements (10 inert), r2r: 66 (4 inert), string: 204 (4 inert).
- **Their sigmas.** One ngspice process per corner loads the corner's `_mm` section (the Monte Carlo's) with
  `.func agauss(nom,var,sig) {nom+mm_sigmas*var/sig}`: at `mm_sigmas=0` it reads every element's nominal value, then
  `alterparam mm_sigmas=1` and `reset` read every element at +1 sigma. Measured: this holds under `ngbehavior=hsa`
  (the ng_script's); nfet W2/L1 `delvto` +2.80 mV; res_high_po_0p35 L = 5 um body +1.56 %, head +10.6 %.
- **Their sensitivities.** On the nominal die, at each temperature: one DC sweep of all 32 codes as it is, and one per
  element with the element alone altered to its +1 sigma value (`alter @...[param] = const.upN`), then restored.
  `[resistance]` reads the value at tnom and `alter` keeps the kit's temperature law: the `_mm` divider with every
  element at +1 sigma and the plain divider with the same values altered in gave the same node voltages to 12 digits
  at -40, 27 and 125 C. Each element's change of every figure is the difference of the two sweeps
  (`figures.sensitivity.propagate_curves`). First order holds: the central difference (the element at +1 and at -1
  sigma) gave the carries' sigmas within 0.6 % of the one-sided one on all three rivals at every point, its even part
  (the curvature) 0.2 to 1.1 % of the sum.
- **Quiet devices.** A block may name devices that carry no DC current reaching the output (`Block.quiet_mismatch`):
  the string names its tree, whose transmission gates pass the selected tap to the V-to-I's gate (124 of its 204
  elements). They are swept as one group, all at +1 sigma and at +1/-1 sigma in turn; the larger change stands for
  the group, and the prediction fails where the group holds more than 1 % of any figure's variance
  (`QUIET_SHARE_MAX`). Swept one by one they held 0.35 % at most (mostly the solver's tolerance, about 1e-4 LSB a
  sweep); as a group the string's sigmas came out the same within 0.9 % at every DNL step (0.01 % at the carries) in
  half the time.
- **In the sign-off.** The DAC sign-off (`simulate/dac_signoff.schematic`) runs it on the schematic at the plan's
  points beside the Monte Carlo. signoff.json keeps, per point under the schematic figures' `mismatch`: the sigma of
  DNL per step and INL per code (LSB), of full scale (relative), at each carry, the largest INL sigma, the five
  largest shares at 7->8 and 15->16, each element's sigma (V or ohm), the quiet group, and the process's wall time;
  under the schematic Monte Carlo's point, its comparison at 7->8, 15->16 and full scale (predicted, Monte Carlo,
  ratio, |ratio - 1|); over the points the worst, the rms and the pooled ratio. `ngspice_seconds` carries
  `schematic_mismatch_prediction` beside `schematic_monte_carlo`.

## Checked against independent figures

| check | predicted | independent | |
|---|---|---|---|
| tiny 3-bit current DAC of tests/cases (nfet mirrors, res_high_po degeneration), -40 and 125 C | every carry and full scale | 200 samples of the kit's own Monte Carlo through the same bench | within 1 to 3 % (`tests/test_mismatch_prediction.py`, marker tools, 20 % tolerance) |
| cs unit current, tt/27 | 1.2561 % | 1.2560 %: 31 units x 400 Monte Carlo samples (seed 12, unit to unit) | |
| cs tt/27, 400 samples (seed 12) | 7->8 0.0488, 15->16 0.0702 LSB, full scale 1.29 % | 0.0541, 0.0710, 1.285 % | 0.90, 0.99, 1.00 (+/-3.5 %) |
| r2r ff/27, 400 samples (seed 12) | 7->8 0.0446, 15->16 0.0911 LSB, full scale 1.63 % | 0.0470, 0.0910, 1.628 % | 0.95, 1.00, 1.00 |
| string tt/27, 400 samples (seed 12) | 7->8 0.0174, 15->16 0.0174 LSB, full scale 1.57 % | 0.0168, 0.0181, 1.527 % | 1.03, 0.96, 1.03 |

The 400-sample runs were made at the points where the 40-sample sign-off Monte Carlo disagreed most (below). The cs
7->8 at 0.90 is 2.9 sample-sigmas; the per-code current sigmas of the same run agree within 4 % at every code, and
the unit sigma within 0.01 %. A second 400 samples at cs tt/27 (seed 13) gave 7->8 0.0508 (0.96), 15->16 0.0693
(1.01), 3->4 0.0329 (1.01), 1->2 0.0206 (1.05), full scale 1.246 % (1.03). Over all the cs dies at 27 C (800 at
tt/27 and 40 a corner of the sign-off's) the prediction is 0.94 of the Monte Carlo at 7->8 (+/-2.3 %) and 1.00 at
15->16: a shortfall of about 6 % at 7->8 that sampling explains only at 2.8 sample-sigmas and first order does not
(its curvature is 0.4 % there, the unit sigma exact). It is left open; it is well inside 15 %.

## Against the sign-off's 40-sample Monte Carlo, all nine points (vdd2 load, seed 11, the committed full sign-offs)

cs (126 elements):

| point | 7->8 predicted | 7->8 MC | ratio | 15->16 predicted | 15->16 MC | ratio | full scale predicted | MC |
|---|---|---|---|---|---|---|---|---|
| tt/-40 | 0.0578 | 0.0548 | 1.055 | 0.0831 | 0.0702 | 1.184 | 1.52 % | 1.49 % |
| tt/27 | 0.0488 | 0.0463 | 1.054 | 0.0702 | 0.0591 | 1.188 | 1.29 % | 1.26 % |
| tt/125 | 0.0406 | 0.0385 | 1.053 | 0.0583 | 0.0490 | 1.191 | 1.07 % | 1.04 % |
| ss/-40 | 0.0571 | 0.0538 | 1.062 | 0.0822 | 0.0883 | 0.931 | 1.50 % | 1.38 % |
| ss/27 | 0.0481 | 0.0452 | 1.064 | 0.0692 | 0.0741 | 0.933 | 1.26 % | 1.17 % |
| ss/125 | 0.0400 | 0.0375 | 1.067 | 0.0575 | 0.0614 | 0.937 | 1.05 % | 0.98 % |
| ff/-40 | 0.0585 | 0.0669 | 0.873 | 0.0841 | 0.0763 | 1.102 | 1.55 % | 1.56 % |
| ff/27 | 0.0494 | 0.0567 | 0.872 | 0.0711 | 0.0648 | 1.098 | 1.30 % | 1.32 % |
| ff/125 | 0.0411 | 0.0472 | 0.870 | 0.0591 | 0.0541 | 1.093 | 1.08 % | 1.09 % |

r2r (66 elements):

| point | 7->8 predicted | 7->8 MC | ratio | 15->16 predicted | 15->16 MC | ratio | full scale predicted | MC |
|---|---|---|---|---|---|---|---|---|
| tt/-40 | 0.0447 | 0.0457 | 0.979 | 0.0914 | 0.1018 | 0.897 | 1.85 % | 1.65 % |
| tt/27 | 0.0446 | 0.0456 | 0.977 | 0.0912 | 0.1016 | 0.897 | 1.63 % | 1.44 % |
| tt/125 | 0.0444 | 0.0456 | 0.976 | 0.0908 | 0.1013 | 0.897 | 1.43 % | 1.24 % |
| ss/-40 | 0.0447 | 0.0444 | 1.009 | 0.0914 | 0.0899 | 1.017 | 1.85 % | 1.50 % |
| ss/27 | 0.0446 | 0.0443 | 1.008 | 0.0912 | 0.0895 | 1.019 | 1.63 % | 1.33 % |
| ss/125 | 0.0445 | 0.0442 | 1.006 | 0.0909 | 0.0888 | 1.024 | 1.43 % | 1.16 % |
| ff/-40 | 0.0447 | 0.0521 | 0.858 | 0.0913 | 0.0785 | 1.163 | 1.85 % | 1.70 % |
| ff/27 | 0.0446 | 0.0520 | 0.857 | 0.0911 | 0.0783 | 1.163 | 1.63 % | 1.51 % |
| ff/125 | 0.0444 | 0.0520 | 0.854 | 0.0908 | 0.0780 | 1.164 | 1.43 % | 1.32 % |

string (204 elements, 124 of them the tree's quiet group):

| point | 7->8 predicted | 7->8 MC | ratio | 15->16 predicted | 15->16 MC | ratio | full scale predicted | MC |
|---|---|---|---|---|---|---|---|---|
| tt/-40 | 0.0176 | 0.0138 | 1.277 | 0.0176 | 0.0189 | 0.933 | 1.80 % | 1.87 % |
| tt/27 | 0.0174 | 0.0137 | 1.275 | 0.0174 | 0.0187 | 0.933 | 1.57 % | 1.64 % |
| tt/125 | 0.0171 | 0.0134 | 1.275 | 0.0171 | 0.0184 | 0.932 | 1.37 % | 1.43 % |
| ss/-40 | 0.0177 | 0.0186 | 0.949 | 0.0177 | 0.0174 | 1.016 | 1.79 % | 1.63 % |
| ss/27 | 0.0175 | 0.0184 | 0.951 | 0.0175 | 0.0172 | 1.015 | 1.57 % | 1.44 % |
| ss/125 | 0.0172 | 0.0180 | 0.956 | 0.0172 | 0.0169 | 1.017 | 1.36 % | 1.25 % |
| ff/-40 | 0.0175 | 0.0163 | 1.076 | 0.0175 | 0.0183 | 0.961 | 1.80 % | 1.59 % |
| ff/27 | 0.0174 | 0.0160 | 1.084 | 0.0174 | 0.0181 | 0.960 | 1.57 % | 1.41 % |
| ff/125 | 0.0171 | 0.0156 | 1.093 | 0.0171 | 0.0178 | 0.961 | 1.37 % | 1.25 % |

| rival | carry | worst \|pred/mc - 1\| | rms over the 9 points | points beyond 15 % | pooled (rms of predicted / rms of MC) |
|---|---|---|---|---|---|
| cs | 7->8 | 0.130 (ff) | 0.088 | 0 | 0.982 |
| cs | 15->16 | 0.191 (tt/125) | 0.128 | 3 (tt) | 1.058 |
| r2r | 7->8 | 0.146 (ff) | 0.084 | 0 | 0.940 |
| r2r | 15->16 | 0.164 (ff/125) | 0.112 | 3 (ff) | 1.010 |
| string | 7->8 | 0.277 (tt/-40) | 0.169 | 3 (tt) | 1.080 |
| string | 15->16 | 0.068 | 0.046 | 0 | 0.968 |

## Why per-point 15 % is not a gate yet: the Monte Carlo's own scatter

A sigma from 40 samples scatters +/-11.3 % (1 sigma; 39 degrees of freedom), and the three temperatures of a corner
share its 40 dies, so each rival holds 6 independent (corner, carry) readings, not 18. With the prediction exactly
right, a reading falls outside 15 % (ratio above 1.15: the sample sigma below 0.870 of the truth, chi-square
probability 0.135; ratio below 0.85: above 1.176 of it, 0.056) with probability 0.19; a rival passes all six with
probability 0.28. Expected: 1.15 (corner, carry) misses a rival, 3.4 over the three. Measured: 3 (cs tt 15->16,
r2r ff 15->16, string tt 7->8), each a whole corner's three temperatures together, as shared dies do, and each
confirmed as sampling where it was checked with 400 samples (above). The rms of pred/mc - 1 over the points
(0.05..0.17) is what 11 % scatter gives; the pooled ratios (3 x 40 independent dies, +/-6.5 %) are 0.94..1.08.

What a 15 % gate would need: at 200 samples a point the chance that a right prediction fails one of a rival's six
readings is 2.7 %, at 300 samples 0.4 % (the Monte Carlo then costs 7.5 times today's). Pooled over the points at
40 samples (rms of the predicted against rms of the Monte Carlo's sigmas, 117 degrees of freedom) the chance is
2.7 % a carry, 5.3 % a rival. So `dac_signoff.prediction_disagreements` records and prints each point outside 15 %
(`not gated:` in the summary), and `misses()` does not include it. The 15 % itself is not eased: the figure stands on
the unmet list (`spec/unmet.toml`, item `measure_mismatch_prediction`, decided from the committed sign-offs by
`tests/test_unmet_list.py`), printed by CI, until every point of every rival holds it.

## Cost

`.venv/bin/python benchmarks/mc_speed.py --cores 4 --record benchmarks/mc_speed.json` at commit 7e725df (tree clean),
4 cores: the same 9 PVT points of each rival's schematic, on the VDD/2 load; patap's Monte Carlo (40 samples a point,
processes of 20 samples), the same Monte Carlo as one ngspice process per (point, sample) (CACE's way), and the
prediction (one process per corner, one sweep of all codes per element and temperature).

| rival | Monte Carlo, patap's way: wall, CPU | one process per (point, sample): wall, CPU | prediction: elements, sweeps, wall, CPU | prediction CPU / patap's Monte Carlo CPU |
|---|---|---|---|---|
| cs | 33.1 s, 101.7 s | 429.2 s, 1707.4 s | 126, 1143, 57.8 s, 163.2 s | 1.61 |
| r2r | 56.5 s, 161.5 s | 474.4 s, 1888.8 s | 66, 603, 141.1 s, 324.9 s | 2.01 |
| string | 172.5 s, 559.0 s | 609.7 s, 2429.6 s | 204, 1845, 294.5 s, 828.0 s | 1.48 |

The prediction costs 1.5 to 2 times patap's 40-sample Monte Carlo here: a sweep per element (66 to 204, the string's
tree as one group) against a sweep per sample (40), and r2r's sweeps are the slowest (its buffer's loop). What it buys
is the sigma without the sample's scatter: a 40-sample sigma is +/-11 %, and the Monte Carlo that matches the
prediction's agreement (within 3 % against 400 samples) costs ten times the sign-off's. In the full sign-offs at
e9b6a80 (8 cores, both loads and the offsets in the Monte Carlo), ngspice CPU: cs prediction 369.5 s against the
schematic Monte Carlo's 1251.9 s (build/cs/signoff.json `ngspice_seconds`).
