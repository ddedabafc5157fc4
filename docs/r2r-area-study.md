# R-2R rival: area study before it is drawn

Purpose: tell the engineer who draws the R-2R rival which circuit to draw. By hand (patap's r2r sizing and the
shared area model, `src/patap/sizing/area.py`) the voltage-mode ladder needs **4,282 um2** against the 3,000 um2
row. This study tries four attacks on that figure (a current-mode ladder, a shorter unit, a compacted V-to-I,
and a smaller rail-buffer amplifier), plus the switches and a one-unit 2R leg. Each attack gets hand equations
and a quick ngspice check on schematic netlists. Everything here is schematic level: nothing is drawn, extracted
or signed off, so every area below is a **hand** figure.

Where the DAC sits: it sets the reference of one tap's switched cascode current source, the per-tap current
source in *A distributed waveform generator ... for sub-nanosecond pulse generation in UWB impulse radios*, Fig. 2
and its text on the tap's current source. That is why its output must sink 40 uA down to 0.6 V.

## 0. The baseline, split and measured

Area model (`sizing/area.py`, `sizing/resistor.py`, r2r `area_estimate`):

* a resistor row: `A = n_units * 1.0 um * (L + 2*2.16 + 2*0.2)`;
* switches: `1.6 um2 per um of W`;
* devices: `(W+1)(L+1)`;
* V-to-I: its own model (1,463 hand, **1,643 drawn**);
* wiring: `0.25 * (this block's devices)`;
* ring: `(sqrt(placed) + 2*1.34)^2 - placed`.

| part | um2 | what sets it |
|---|---|---|
| resistors, 24 units at L 33.61 um (16 ladder, 2 dummies, 6 R_ref) | 920 | matching (L >= 29.85 um), then full-scale tuning stretched it to 33.61 |
| switches, 5 x (10.12 + 5.66)/0.15 | 126 | Ron <= 0.3 % of 2R at ss/125 C |
| rail buffer and copy: a second copy of the V-to-I's OTA 712, follower, bleed and MOS capacitor 130, pfet copy 93 | 934 | the ladder's input current moves with the code (0 to 8 uA) |
| V-to-I (hand; 1,643 drawn) | 1,463 | its own rows |
| wiring / ring | 495 / 344 | model |
| **total** | **4,282** | |

Measured baseline: schematic netlist `r2r-area-study/dac_base.spice`, run through patap's DAC benches at the
nine PVT points with the output at VDD/2, plus 40 Monte Carlo samples per point.

| | tt | ss 1.62 V | ff 1.98 V | limit |
|---|---|---|---|---|
| full scale (uA), -40/27/125 C | 39.52 / 39.69 / 39.87 | 39.03 / 39.30 / 39.54 | 39.90 / 40.02 / 40.15 | 36-44 |
| DNL 15->16, systematic (LSB) | -0.008 / -0.009 / -0.007 | -0.012 / -0.014 / -0.011 | -0.004 / -0.007 / -0.007 | |
| supply at full scale (uA) | 54.5-54.6 | 53.3-53.9 | 55.1-55.5 | <= 60 |
| output compliance (V) | 0.38-0.44 | 0.37-0.42 | 0.40-0.45 | <= 0.6 |
| MC: sigma DNL 15->16 (LSB) | 0.083-0.084 | **0.116-0.117** | 0.083-0.084 | <= 0.125 |
| MC: worst DNL / INL (LSB) | 0.216 / 0.186 | 0.261 / 0.197 | 0.230 / 0.157 | 0.5 / 1 |
| MC: full-scale sigma | 1.14-1.52 % | 1.35-1.70 % | 1.56-2.04 % | <= 2.5 % |
| MC: worst supply of a sample (uA) | 56.1 | 55.3 | 57.6 | <= 60 |

* Pooled over the 360 samples, the major-carry sigma is **0.096 LSB**. The hand value is 0.088.
* The ss corner's 40 dies gave 0.117 LSB, only 6 % under the rule.
* **So the baseline has no matching margin to give away.** This decides attack (b).

## (a) Current-mode (inverted) ladder, iref into the reference node

The idea: steer the legs between a sum node and a dump node held at the same potential. Then the ladder's input
resistance is R at every code, so a pfet copy of iref can feed the reference node with no buffer.

Hand equations:

* `v(r) = V_g + I_c R`, the same at every code.
* `I_sum(k) = I_c k / 32`, whatever R is.
* If the dump node sits ΔV above the sum node, the major carry moves each side's current by about ΔV/(4R).
  In LSB (`I_c/32`) that is `ΔDNL15 ≈ 8 ΔV / (I_c R)` = 0.12 LSB per mV at I_c = 2 uA and R = 34.4 kOhm
  (`I_c R` = 69 mV).

Deck `r2r-area-study/current_mode.cir`: units at L 33.61 um, the baseline's switches, sum and dump at 0.3 V from
ideal sources, the dump offset by ΔV. It runs two copies: one fed by an ideal 2 uA and one fed by a pfet_01v8
12.3/6 copy of a 2 uA diode.

| at the nine PVT points | ΔV = 0 | ΔV = 1 mV | ΔV = 5 mV |
|---|---|---|---|
| v(r) spread over the 32 codes (mV) | 0.03-0.09 | 1.0-1.05 | 4.9 |
| full-scale sum current (uA), ideal / pfet copy | 1.937 / 1.935-1.957 | 1.95 | 1.98-2.00 |
| DNL 15->16 (LSB) | -0.009..-0.029 | -0.150..-0.175 | -0.67..-0.78 |
| worst INL (LSB) | 0.008-0.023 | 0.25-0.29 | 1.15-1.34 |

What ngspice shows:

* **The reference is fixed without a buffer.** v(r) moves less than 0.09 mV over the codes, and the pfet copy
  does as well as the ideal source.

What the buffer turns into:

* **An equaliser.** Something must hold the sum node and the dump node equal. Current flows out of the ladder
  into both nodes, so neither can sit at vss: both need a regulated sink, i.e. an OTA and an nfet.
* **Its offset now enters the DNL, not just full scale.** The measured sensitivity is 0.15-0.18 LSB per mV.
* The V-to-I's own OTA (1.12 mV sigma) would add 0.18 LSB of major-carry sigma by itself, already over the rule.
* With the resistors at 0.085 LSB, the rule leaves the equaliser `sigma <= sqrt(0.1^2 - 0.085^2) / 0.16` =
  0.33 mV. By Pelgrom that is (1.12/0.33)^2 = 11.5 times the V-to-I's OTA, about 8,200 um2.

What the V-to-I then sees:

* **A current of 0 to 1.94 uA, not a voltage.** Reaching 40 uA needs a gain of 20.6.
* One way is a TIA into the V-to-I: R_f = 0.4 V / 1.94 uA = 206 kOhm (6 units), plus an output stage to drive
  it. That brings back the follower, with the same stability problem.
* Another way is a 1:20.6 nfet mirror, whose mismatch across weak-to-moderate inversion is the cs DAC's whole
  problem over again.
* Feeding the ladder with the full 41.3 uA (gain 1) fails supply: 40 + 41.3 + 6 = **87 uA** against 60.

Hand area of the cheapest form:

* resistors 920 (ladder 690 + R_f 230), switches 126, copy 93;
* equaliser OTA and sink 752, TIA OTA and follower 842, V-to-I 1,463;
* total **about 5,260 um2**, with an equaliser that misses the sigma rule;
* **about 14,000 um2** with the equaliser at 0.33 mV.

**Verdict: reject.** It removes the rail current, not the amplifier. It adds a second amplifier, and moves an
amplifier's offset from full scale (where it costs nothing) into the major carry (where it costs everything).

## (b) The unit resistor's length (and 2R as one unit)

Hand equations:

* `sigma_DNL15 = 13.9 sigma_unit` to first order.
* patap's numpy ladder model with 2,000 samples (`hand_ladder_sigma.py`) uses sigma_unit from patap's own
  resistor Monte Carlo at the worst PVT point.
* A 2R leg as one unit needs body `L2 = 2L + 0.968 um`: the heads' 963 Ohm are counted once, not twice. Its
  sigma follows the two-term law `sigma_R^2 = beta^2 + alpha^2 L`: one pair of heads instead of two.
* The heads do not drift, so the one-unit 2R's ratio to R moves with temperature. At L 33.6 um it moves by
  0.08 % at 125 C, about 0.007 LSB at the major carry.

| unit L (um) | sigma_unit (hand) | sigma DNL15 hand, 2R two units / one unit | ladder area (um2), two units / one unit |
|---|---|---|---|
| 33.61 (as sized) | 0.631 % | 0.085 / 0.085 | 690 / 667 |
| 29.85 (matching limit of the sizing) | 0.674 % | 0.091 / 0.091 | 622 / 600 |
| 25.0 | 0.743 % | 0.101 / 0.100 | 535 / 512 |
| 20.0 | 0.842 % | 0.116 / 0.112 | 445 / 428 |

The ladder column is the 18 ladder units only; the 6 R_ref units at 33.61 um add 230 um2.

What ngspice measured:

* **Ladder alone, 100 ladders.** Deck `make_ladder_mc.py`: ideal rail, the baseline's switches. At L 20 um with
  one-unit 2R, sigma DNL15 was **0.098 LSB** at tt and at ss/125 C; the hand value is 0.112. The mean DNL15 was
  -0.015 at tt and -0.039 at ss/125 C: at this length the switches' 0.3 % rule is broken by 1.6x.
* **Whole DAC, one-unit 2R at L 33.61** (`dac_base_2r.spice`). Systematic DNL15 was -0.003..-0.016 LSB against
  -0.004..-0.014 for two units; full scale was identical to 0.01 uA; MC sigma DNL15 was 0.073-0.096 LSB (pooled
  0.085); full-scale sigma was 1.12-1.66 %.

Which length:

* In voltage mode the ladder's R cancels out of full scale (`v_ref = i_copy R_ref`). So R_ref can keep its 6
  units at 33.61 um, tracking R_vi, while the ladder shortens.
* The baseline's ss sample already reached 0.117 LSB. A ladder at 25 um (hand 0.100, the whole design target
  0.8 x 0.125 with nothing left for switches or the rail) would miss the rule on a bad seed.
* **Take 29.85 um**: the sizing's own matching length, 0.75 share. The resistors drop from 920 to 830 um2 with
  2R as one unit. A shorter unit also needs wider switches (`W ∝ 1/R` for Ron <= 0.3 % of 2R: x1.15 at 29.85 um,
  +19 um2) and draws more rail current (+0.5 uA).

**Verdict: take, modestly.** Use L = 29.85 um with 2R as one unit of 60.67 um, and keep R_ref at 6 x 33.61 um.
This saves about **-115 um2** with the framing. Shorter than 29.85 um buys 60-90 um2 per 5 um and spends the
matching margin the ss Monte Carlo shows is not there.

### Monte Carlo of one leg (the specification's 40 samples, and 400 for precision)

* `leg_mc_<corner>.cir`, made by `make_leg_mc.py`: 400 independent dies per configuration; the first 40 give the
  specification's 40-sample figure.
* Each resistor is fed 1 V and read as R = 1/I.
* The hand value is patap's `resistor.sigma_rel(L)`, at the worst PVT point. For R+R it is that over √2. For the
  one-unit 2R beyond 40 um it is the two-term law.

| L 33.61 um, tt_mm 27 C | mean (kOhm) | sigma, 400 dies | sigma, first 40 | hand |
|---|---|---|---|---|
| one unit R | 34.42 | 0.629 % | 0.688 % | 0.631 % |
| 2R as two units in series | 68.82 | **0.441 %** | **0.381 %** | 0.446 % |
| 2R as one unit (L 68.19) | 68.83 | **0.424 %** | **0.376 %** | 0.432 % |

| same at L 25 / 20 um | R | R+R | one 2R unit | hand R / R+R / one unit |
|---|---|---|---|---|
| L 25, 400 dies | 0.736 % | 0.526 % | 0.508 % | 0.743 / 0.525 / 0.504 % |
| L 20, 400 dies | 0.819 % | 0.569 % | 0.593 % | 0.842 / 0.596 / 0.567 % |

* At 400 dies the measured sigmas agree with the hand values within 5 %.
* At 40 dies they scatter by up to 15 %; a 40-sample sigma is worth ±11 % at 1 sigma.
* At ss_mm/125 C and ff_mm/-40 C the relative sigmas are the same to 0.01 % (0.626 %, 0.439 %, 0.423 % at L
  33.61), so the mismatch is drawn in the resistor models at every corner.
* One 2R unit matches as well as two in series (0.424 % against 0.441 %) and costs one pair of heads less.

## (c) A compacted V-to-I

The V-to-I's hand split (1,463 um2; drawn 1,643) and what fixes each part:

| part | um2 | fixed by |
|---|---|---|
| input pair 2 x 8 x 7.9/1.6 | 356 | offset_sigma_lsb <= 0.125. Measured 0.069-0.098 LSB against a design target of 0.10 (0.8 of the row): **fixed** |
| load 2 x 3.6/8 | 95 | its offset share: **fixed** |
| vbp diode 12.3/6 | 119 | matching of the host's copy (the copy is 1.48 % of the 1.57-1.67 % full-scale sigma): **fixed** |
| OTA tail 12.3/6 | 119 | nothing precise; its Vdsat under the pair at v_fs. **Can shrink** to 4.1/2 (same W/L): -92 um2 of device |
| iref -> vbp nfet mirror 2 x 2.2/8 | 69 | copy matching: **fixed** |
| output nfet 8 x 9.47/1 | 130 | the gate's headroom at ss/125 C and the phase margin. Half width measured below: fails |
| R_vi 2 x 19.13 um + 2 dummies | 94 | R_vi sigma <= 1 % (0.61 %); one unit of 10 kOhm is 1.2 %: **fixed** |
| MOS capacitor 7.4 um square | 78 | phase margin >= 60 deg |
| wiring 265, ring 140 | 405 | model; drawn +11 % (ten channel buses) |

Measured with patap's V-to-I benches (`vtoi_*.spice`; loop gain, transfer, compliance, 40 Monte Carlo samples per
corner):

| variant | hand um2 | PM min (deg) | INL max (LSB) | compliance max (V) | offset sigma (LSB) | verdict |
|---|---|---|---|---|---|---|
| as sized (reproduces the signed-off cell) | 1,463 | 67.6 (ff/-40) | 0.077 | 0.416 | 0.069-0.098 | |
| c1: tail 4.1/2 and capacitor 6.2 um | 1,316 | **61.4** (ff/-40); hand 59.2 | 0.085 | 0.415 | 0.067-0.094 | too close to 60 on a schematic |
| c2: c1 plus output nfet at half W | 1,242 | **58.4** (ff/-40); hand 56.3 | 0.070 | 0.438 | 0.067-0.094 | misses PM |
| tail 4.1/2 only (hand) | 1,342 | hand 64.2, unchanged (the tail node is not in the loop's poles) | | | | take, after the loop bench confirms |

* Compliance has room (0.44 V against 0.6 V). The output nfet is bound by the phase margin, not by compliance.
* The V-to-I's rows fix about 1,150 of its 1,463 um2. Only the tail (and the channel overhead of the drawn cell)
  is loose.

**Verdict: take the tail only, -121 um2 hand.** Keep the capacitor and the output nfet. The V-to-I's own sign-off
must be rerun: it is shared with string.

## (d) The rail buffer's own, smaller OTA (found in the study)

Why it can shrink:

* The buffer is a copy of the V-to-I's OTA: 712 um2, a large pair sized for the V-to-I's offset row.
* In voltage mode the buffer's offset scales v_ref, so it moves **full scale only**. The hand budget gives it
  0.27 % of a 2.5 % row.
* Its gm is set by the pair's W/L at the same inversion coefficient, so the buffer's compensation does not change.

The candidate OTA:

* pair 2 x 8 x 4.94/1.0 (same W/L as now);
* load 2 x 1.0/4;
* tail 4.1/2;
* **295 um2** with the V-to-I's wiring share.

Measured, whole DAC at nine points with 40 MC samples per point (`dac_base_ota.spice`):

| | baseline | small buffer OTA |
|---|---|---|
| full scale over PVT (uA) | 39.03-40.15 | 39.03-40.14 |
| DNL 15->16 systematic (LSB) | -0.004..-0.014 | -0.003..-0.012 |
| MC full-scale sigma | 1.14-2.04 % | 1.14-2.11 % (row 2.5 %) |
| MC sigma DNL15, worst DNL (LSB) | 0.083-0.117, 0.261 | 0.083-0.117, 0.266 |
| supply at full scale, nominal / worst sample (uA) | 53.3-55.5 / 57.6 | 53.8-56.2 / 58.5 (the short tail runs about 0.6 uA over 2 uA) |
| compliance (V) | 0.37-0.45 | 0.37-0.45 |

**Verdict: take. -544 um2 hand (4,282 -> 3,738), the largest single saving.** Supply is the row it spends
(58.5 uA worst of 360 samples against 60). A tail at L 6 um would give back 0.6 uA for about 30 um2.

## (e) Switches against 2R at ss/125 C

* Hand: each leg's Ron acts like a 2R that is too long, so `DNL15 ≈ -8.7 Ron/2R`.
* At the sized width, Ron is 206 Ohm at ss/125 C (0.30 % of 2R): -0.026 LSB from the switches.
* Measured in the whole DAC at ss/125 C: -0.011 LSB systematic (baseline).
* Half width would save 63 um2 hand (4,200 total) for -0.052 LSB hand at the major carry.

Measured in the whole DAC (`dac_base_sw0.5.spice`, systematic DNL 15->16 at the nine points):

| switches | tt -40/27/125 | ss -40/27/125 | ff -40/27/125 |
|---|---|---|---|
| as sized 10.12/5.66 | -0.008 / -0.009 / -0.007 | -0.012 / -0.014 / -0.011 | -0.004 / -0.007 / -0.007 |
| half width 5.06/2.83 | -0.021 / -0.025 / -0.027 | -0.031 / -0.036 / **-0.038** | -0.016 / -0.018 / -0.023 |

* Halving the switches moved the major carry by -0.027 LSB at ss/125 C. The hand value is -0.026.
* Full scale did not move (39.02 against 39.03 uA at its lowest).
* The cost is systematic and gathers at the worst corner, on top of a mismatch sigma that already reaches 0.117
  LSB there.
* The 40-sample Monte Carlo of this variant had not finished when this was written.

This is the field failure named in the r2r issue (non-monotonic at the major carry from switch resistance), and
63 um2 is 1.5 % of the block. **Verdict: keep the switches as sized.** Scale them as 1/R if the unit shortens.

## Summary of areas (hand, the project's model)

| candidate | total um2 | resistors | switches | buffer + copy | V-to-I | wiring | ring | rows it risks (measured) |
|---|---|---|---|---|---|---|---|---|
| baseline | 4,282 | 920 | 126 | 934 | 1,463 | 495 | 344 | sigma DNL15 0.117 at ss (rule 0.125) |
| (a) current mode, equaliser at the V-to-I's OTA size | ~5,260 | 920 | 126 | 1,687 | 1,463 | 683 | 382 | DNL 0.16 LSB/mV of equaliser offset; supply 87 uA if gain 1 |
| (b) L 29.85, 2R one unit | 4,165 | 830 | 126 | 934 | 1,463 | 473 | 339 | sigma DNL15 hand 0.091 (+7 %) |
| (b) L 25, 2R one unit | 4,051 | 742 | 126 | 934 | 1,463 | 451 | 334 | sigma DNL15 hand 0.100: no margin |
| (c) V-to-I tail only | 4,156 | 920 | 126 | 934 | 1,342 | 495 | 338 | PM (hand unchanged) |
| (c) V-to-I c1 (tail + capacitor) | 4,129 | 920 | 126 | 934 | 1,316 | 495 | 337 | PM 61.4 measured |
| (d) small buffer OTA | 3,738 | 920 | 126 | 518 | 1,463 | 391 | 321 | supply 58.5 worst sample; FS sigma 2.11 % |
| (e) switches half W | 4,200 | 920 | 63 | 934 | 1,463 | 479 | 340 | major-carry DNL at ss/125 C |
| **recommended: (d) + (b) L 29.85 one-unit 2R + (c) tail** | **3,493** | 830 | 126 | 518 | 1,342 | 368 | 310 | as (d) and (b) |
| same, V-to-I at its drawn-to-hand ratio (x1.12) | 3,667 | | | | | | | |
| bound: no buffer, no copy at all | 3,060 | 920 | 126 | 0 | 1,463 | 262 | 289 | (not a circuit) |

(`r2r-area-study/areas.py` prints this table. Switches scaled as 1/R at L 29.85 um add 16 um2: the recommended
total is then **3,514 um2**.)

## Recommendation for the drawing

**Draw the voltage-mode ladder, not the current-mode one.**

* **Rail buffer:** give it its own small OTA: pair 2 x 8 x 4.94/1.0, load 2 x 1.0/4, tail 4.1/2. Keep the follower
  18.41/1, the bleed 2 x 0.42/18.8 and the 4.88 um MOS capacitor as sized.
* **Ladder:** units of res_high_po_0p35 at L = 29.85 um. Draw each 2R leg and the termination as one unit of
  60.67 um, and the series R as single units, with a dummy at each end.
* **R_ref:** 6 units at 33.61 um, so that full scale stays `i_copy R_ref / R_vi`.
* **Switches:** the sized widths scaled by 1/R: 11.36/0.15 (rail) and 6.35/0.15 (vss).
* **V-to-I:** as signed off, except its OTA tail at 4.1/2. Its own sign-off must then be rerun (string shares it).

Hand total: **3,514 um2** with the scaled switches (3,493 without), or about 3,690 um2 if the drawn V-to-I keeps
its 12 % overhead.

**It still misses 3,000 um2**, by 17-23 %.

* Even deleting the buffer and copy outright would leave 3,060 um2.
* What is left is the V-to-I, fixed by its own offset, copy-matching and phase-margin rows (about 1,150 of its
  1,342 um2), and the ladder's matching-bound resistors.
* By the r2r issue's rule, this rival can stand on the unmet list only after three drawn and signed-off attempts.
  The three to draw are: (1) the baseline with (d), (2) plus (b), (3) plus (c).

What was not studied and could close the rest:

* a lower v_fs for r2r (R_ref and the buffer scale down, but the offset row in LSB tightens);
* sharing one resistor row between R_ref and R_vi;
* a 3+2 segmented ladder.

## The files (docs/r2r-area-study/)

* `run_dac_variant.py`: writes `dac_<variant>.spice` (text edits of patap's r2r schematic) and runs patap's DAC
  benches and Monte Carlo on it.
* `run_vtoi_variant.py`: writes `vtoi_<variant>.spice` and runs the V-to-I's benches.
* `current_mode.cir`: the circuit for (a). `make_current_mode.py` unrolls its codes per corner and
  `read_current_mode.py` reads the results.
* `make_leg_mc.py` / `read_leg_mc.py`: the one-leg Monte Carlo.
* `make_ladder_mc.py` / `read_ladder_mc.py`: the ladder Monte Carlo.
* `hand_ladder_sigma.py`, `areas.py`, `show_dac.py`.

Generated decks over 40 kB are not committed; their generators are. Run from the worktree:
`PYTHONPATH=src taskset -c 2-7 /work/main/.venv/bin/python docs/r2r-area-study/<script>`. Run folders are in /tmp; each needs a
`.spiceinit` with `set ngbehavior=hsa` and `set num_threads=1`.

## The sized circuit

The recommendation is now patap's own r2r sizing and schematic (`src/patap/blocks/r2r/`). The V-to-I is
unchanged: it is signed off as it stands, so its OTA tail stays 12.3/6 and (c) is not taken here. The figures
below come from `patap size r2r` (hand) and from `patap dnl r2r --mc 40 --seed 11` on the schematic
(measured).

What the sizing equations give:

* **Ladder:** 4 series units at L = 29.85 um, the matching length the unit's sigma budget gives. Each of the 5
  2R legs and the termination is one unit of L = 60.67 um (2R with the heads counted once). There are 2 dummies
  at L = 29.85 um.
  * The hand sigma is 0.674 % for a unit and 0.460 % for a one-unit 2R. The 2R figure uses the two-term law
    fitted through the measured 20 and 40 um points.
  * The hand sigma of DNL 15->16 is 0.091 LSB.
* **R_ref:** 6 units at L = 33.61 um, tuned so that full scale is exact.
* **Switches:** 11.36/0.15 to the rail and 6.34/0.15 to vss. They are scaled as 1/R by the unchanged rule,
  Ron <= 0.3 % of the 2R leg at ss/125 C.
* **The rail buffer's own OTA** (`r2r_bufota_b5`, declared in r2r's `subcell_pins`):
  * pair 2 x 8 x 4.94/1.0, load 2 x 1.0/4, tail 4.1/2;
  * its offset sigma is 2.01 mV (hand), inside the 4.69 mV budget. The budget is what the full-scale sigma
    design target (0.8 x 2.5 %) leaves after every other contributor (1.65 % together);
  * the pair is at the V-to-I's W/L and the shortest L allowed (1.0 um), so the budget does not bind it;
  * hand gain 138, systematic offset -1.6..-2.0 mV over PVT, rail output resistance 63 Ohm;
  * tail current 2.28 uA by hand: it is a shorter copy of the vbp diode.
* **Follower, bleed and MOS capacitor:**
  * follower 20.27/1. It is sized at the larger rail current of the shorter ladder, 9.0 uA at most.
  * bleed 2 x 0.42/18.8;
  * MOS capacitor 5.44 um square, because the OTA's gm rises with its tail current. The hand phase margin is
    65.0 deg.

The study took the follower at 18.41 and the capacitor at 4.88. The equations give larger values.

Hand totals (`patap size r2r`):

* **area 3,654 um2**: resistors 830, switches 142, buffer and copy 528 (its OTA 295), V-to-I 1,463, wiring
  375, ring 317;
* supply 55.8 uA at tt, 57.7 uA at the worst PVT point;
* full-scale sigma 1.72 %.

Measured: `patap dnl r2r --mc 40 --seed 11`, schematic, 9 PVT points x 40 samples, load at VDD/2. Every sample
at every point was monotonic.

| point | worst DNL (LSB) | worst INL (LSB) | sigma DNL 15->16 (LSB) | full scale min / max (uA) | full-scale sigma | worst supply of a sample (uA) |
|---|---|---|---|---|---|---|
| tt/-40 | 0.249 | 0.144 | 0.102 | 38.18 / 40.48 | 1.65 % | 56.87 |
| tt/27 | 0.244 | 0.148 | 0.102 | 38.50 / 40.51 | 1.44 % | 56.60 |
| tt/125 | 0.238 | 0.167 | 0.101 | 38.80 / 40.56 | 1.24 % | 56.40 |
| ss/-40 | 0.189 | 0.190 | 0.090 | 37.76 / 40.52 | 1.50 % | 56.10 |
| ss/27 | 0.192 | 0.178 | 0.090 | 38.20 / 40.58 | 1.33 % | 56.35 |
| ss/125 | 0.192 | 0.178 | 0.089 | 38.59 / 40.60 | 1.16 % | 56.25 |
| ff/-40 | 0.187 | 0.128 | 0.079 | 38.68 / 41.64 | 1.70 % | 58.94 |
| ff/27 | 0.180 | 0.119 | 0.078 | 38.89 / 41.51 | 1.51 % | 58.28 |
| ff/125 | 0.174 | 0.142 | 0.078 | 39.14 / 41.41 | 1.32 % | 57.76 |
| limit | 0.5 | 1 | 0.125 | 36 / 44 | 2.5 % | 60 |

Against the hand values:

* **Major-carry sigma:** pooled over the 360 samples it is **0.090 LSB**; the hand value is 0.091. The worst
  point is tt/-40 at 0.102 LSB, 18 % under the rule.
* **Full-scale sigma:** pooled 1.44 %; hand 1.72 %.
* **Model against ngspice:** the numpy ladder model, fed each sample's probes, matches ngspice's INL within
  0.085 LSB (largest of 360 samples) and its DNL within 0.072 LSB.
* **Supply:** the worst sample draws 58.94 uA (ff/-40), 1.06 uA under the row. It is the row with the least
  margin.

Against the study's (d) on the baseline ladder:

* worst DNL 0.249 against 0.266 LSB;
* sigma DNL15 0.078-0.102 against 0.083-0.117 LSB;
* full-scale sigma up to 1.70 % against 2.11 %;
* worst supply 58.94 against 58.5 uA.

The rail buffer in the whole DAC at tt, full scale (the test's ngspice run, `tests/test_r2r.py`):

* tail current 2.56 / 2.56 / 2.53 uA at -40 / 27 / 125 C, against 2.33 / 2.28 / 2.23 uA by hand;
* rail minus R_ref's top -1.31 / -1.54 / -1.93 mV, against a hand systematic offset of -2.58 mV at full
  scale.
