# Mutants the fast tests kill

Each mutant was applied to a COPY of the source (`rsync -a --exclude build --exclude .venv /work/main/ /tmp/mutA/`),
the copy's tests run as `cd /tmp/mutA && PYTHONPATH=/tmp/mutA/src taskset -c 2,3 /work/main/.venv/bin/python -m pytest
-q -x tests/test_gates_many.py tests/test_extremes_both_orders.py`, and the file restored (the copy's src equals
/work/main/src afterwards). `gates_many` is tests/test_gates_many.py, `extremes` tests/test_extremes_both_orders.py;
the test named is the first that failed. A min/max swap fails both orders of its `extremes` test (as-given and
reversed), checked one by one for the swaps below.

## The review's survivors

- **measured_values-skips-tap-views**: check.py:measured_values, in the figures loop, `if view.endswith("_tap"): continue` -> killed by `gates_many::test_cs_row_fails_on_one_point_of_one_view[full_scale_current-min-tt-schematic_tap]`
- **measured_values-tt-only**: check.py:measured_values, in the figures loop, `if corner != "tt": continue` -> killed by `gates_many::test_cs_row_fails_on_one_point_of_one_view[full_scale_current-min-ss-schematic]`
- **mc_presence-first-corner-only**: simulate/dac_signoff.py:mc_presence_misses, `for corner in result.get("figures", {})` -> `for corner in list(result.get("figures", {}))[:1]` -> killed by `gates_many::test_each_corner_needs_its_extracted_monte_carlo[ss-cs]`
- **tap-margin-tt-only**: simulate/dac_signoff.py:misses, `if fig.get("tap_margin_v") ...` -> `if corner == "tt" and fig.get("tap_margin_v") ...` -> killed by `gates_many::test_tap_margin_misses_at_one_point[schematic_tap-ss]`
- **rc-presence-first-style-only**: flow.py:tool_misses, `for style, rc in (result.get("rc") or {}).items()` -> `for style, rc in list((result.get("rc") or {}).items())[:1]` -> killed by `gates_many::test_each_corner_needs_its_rc_netlist[ss-cs]`
- **inl_abs_max-without-abs**: figures/linearity.py:linearity, `np.max(np.abs(n))` -> `np.max(n)` -> killed by `extremes::test_inl_abs_max_is_the_largest_magnitude_when_it_is_negative[2-5]`
- **mc-worst-inl-min**: figures/monte_carlo.py:mc_statistics, `"inl_abs_max": max` -> `"inl_abs_max": min` -> killed by `extremes::test_monte_carlo_worst_of_the_samples[as-given]`
- **mc-worst-dnl-min**: figures/monte_carlo.py:mc_statistics, `"dnl_abs_max": max` -> `"dnl_abs_max": min` -> killed by `extremes::test_monte_carlo_worst_of_the_samples[as-given]`
- **mc-full-scale-min-max-swapped**: simulate/dac.py:mc_point_statistics, `full_scale_min` = np.max(fs), `full_scale_max` = np.min(fs) -> killed by `extremes::test_monte_carlo_point_full_scale_spread[as-given]`
- **vtoi-phase-margin-max-over-codes**: blocks/vtoi/bench.py:point_figures, `"phase_margin_deg": min` -> `"phase_margin_deg": max` -> killed by `extremes::test_vtoi_phase_margin_is_the_worst_code[62.0-80.0-as-given]`
- **vtoi-offset-min-max-swapped**: blocks/vtoi/bench.py:mc_point_figures, `offset_min_lsb` = np.max(vos)/lsb, `offset_max_lsb` = np.min(vos)/lsb -> killed by `extremes::test_vtoi_offset_extremes_over_the_samples[as-given]`
- **compliance_drop_v-order**: simulate/dac.py:compliance_drop_v, `for key in ("v_drop_high", "v_drop_low` -> `for key in ("v_drop_low", "v_drop_high` -> killed by `extremes::test_compliance_drop_reads_the_upper_sweep_first[as-given]`
- **tap_input_v-lowest-code-node**: simulate/dac.py:tap_figures, `float(sweep["v_out"][-1])` -> `float(np.min(sweep["v_out"]))` -> killed by `extremes::test_tap_input_is_the_full_scale_codes_node[rising]`
- **tap_input_v-first-code-node**: simulate/dac.py:tap_figures, `float(sweep["v_out"][-1])` -> `float(sweep["v_out"][0])` -> killed by `extremes::test_tap_input_is_the_full_scale_codes_node[falling]`
- **characterise-tap_input_v-highest**: characterise/__init__.py:tap_input_v, `return min` -> `return max` -> killed by `extremes::test_worst_point_sigma_lookups[as-given]`
- **cs_unit_sigma-best-point**: characterise/__init__.py:cs_unit_sigma_rel, `return max` -> `return min` -> killed by `extremes::test_worst_point_sigma_lookups[as-given]`
- **res_sigma-best-point**: characterise/__init__.py:res_sigma_rel, `return max` -> `return min` -> killed by `extremes::test_worst_point_sigma_lookups[as-given]`

## Added: other gates over several items, and other worst/least/greatest values

- **tap-margin-zero-passes**: simulate/dac_signoff.py:misses, `fig["tap_margin_v"] <=` -> `fig["tap_margin_v"] <` -> killed by `gates_many::test_tap_margin_misses_at_one_point[schematic_tap-tt]`
- **dnl_abs_max-without-abs**: figures/linearity.py:linearity, `np.max(np.abs(d))` -> `np.max(d)` -> killed by `extremes::test_dnl_abs_max_is_the_largest_magnitude_when_it_is_negative[as-given]`
- **mc-monotonic-any**: figures/monte_carlo.py:mc_statistics, `"monotonic": all` -> `"monotonic": any` -> killed by `extremes::test_monte_carlo_worst_of_the_samples[as-given]`
- **pooled-sigma-leaves-ss-ff-out**: check.py:_pooled_mc_values, skip the runs `extracted_ss`, `extracted_ff` when pooling -> killed by `gates_many::test_cs_pooled_sigma_fails_when_one_corner_carries_it[tt-extracted-vdd2-dnl_sigma_major_carry-sigma_dnl_major_carry_lsb]`
- **view-group-per-corner**: check.py:_view_group, `return "extracted" if view.startswith("extracted") else view` -> `return view` -> killed by `gates_many::test_cs_pooled_sigma_fails_when_one_corner_carries_it[tt-extracted-vdd2-dnl_sigma_major_carry-sigma_dnl_major_carry_lsb]`
- **cell-pool-leaves-ss-ff-out**: check.py:_cell_mc_values, skip the short runs `extracted_ss`, `extracted_ff` when pooling a cell's sigma -> killed by `gates_many::test_vtoi_pooled_offset_sigma_fails_when_one_corner_carries_it[tt-extracted]`
- **mc-first-sample-only**: check.py:_mc_values, `"full_scale_current", [])` -> `"full_scale_current", [])[:1]` -> killed by `gates_many::test_cs_monte_carlo_sample_fails_alone[full_scale_current-min-schematic-vdd2]`
- **mc-supply-last-sample-skipped**: check.py:_mc_values, `get("supply_current", [])` -> `get("supply_current", [])[:-1]` -> killed by `gates_many::test_cs_monte_carlo_sample_fails_alone[supply_current-max-schematic-vdd2]`
- **mc-vdd2-load-only**: check.py:_mc_values, `for load in mc.get("loads", ["vdd2"])` -> `for load in ["vdd2"]` -> killed by `gates_many::test_cs_monte_carlo_worst_of_fails_on_one_point_of_one_load[inl_abs_max-max-schematic-tap]`
- **judge-best-value**: check.py:judge, `min(margins, key=...)` -> `max(margins, key=...)` -> killed by `gates_many::test_cs_row_fails_on_one_point_of_one_view[full_scale_current-min-tt-schematic]`
- **judge-nan-kept-only-first**: check.py:judge, key `(not math.isnan(t[0]), t[0])` -> `t[0]` (the code before the fix below) -> killed by `extremes::test_judge_fails_a_value_that_is_no_number_wherever_it_sits[1-phase_margin_deg]`
- **judge-two-sided-larger-margin**: check.py:judge, `margins.append((min` -> `margins.append((max` -> killed by `gates_many::test_cs_row_fails_on_one_point_of_one_view[full_scale_current-min-tt-schematic]`
- **benches-presence-first-corner-only**: flow.py:signoff_misses, `for corner, views in result.get("figures", {}).items()` -> `for corner, views in list(result.get("figures", {}).items())[:1]` -> killed by `gates_many::test_each_corner_needs_its_benches_on_each_view[schematic-ss-cs]`
- **layout-checks-first-only**: flow.py:layout_misses, `for name, check in (result.get("layout_checks") or {}).items()` -> `for name, check in list((result.get("layout_checks") or {}).items()...` -> killed by `gates_many::test_each_layout_check_alone[nwell_ring-cs]`
- **drc-klayout-deck-only**: flow.py:tool_misses, the deck loop over `(("klayout", ...),)` only -> killed by `gates_many::test_each_drc_deck_alone[magic-Magic...]`
- **klayout-main-deck-only**: signoff/drc.py:klayout_drc, `sum(errors over every deck)` -> `decks["main"]["errors"]` -> killed by `gates_many::test_klayout_counts_every_kit_deck[pin_over_drawing]`
- **magic-count-smaller**: signoff/drc.py:parse_magic_drc, `"errors": max` -> `"errors": min` -> killed by `extremes::test_magic_drc_count_is_the_larger_of_its_two_counts[as-given]`
- **netgen-black-box-term-dropped**: signoff/lvs.py:parse_netgen, `... and not empty_cells and not black_boxes` -> without `and not black_boxes` -> killed by `gates_many::test_each_netgen_term_fails_alone[black...]`
- **lvs-pin-order-term-dropped**: signoff/lvs.py:lvs, `netgen["passed"] and (pins is None or pins["passed"])` -> `netgen["passed"]` -> killed by `gates_many::test_lvs_verdict_needs_netgen_and_the_pin_order[None-False]`
- **tools-verdict-first-rc-only**: signoff/flow.py:signoff, `all(rc["netlist"] for rc in ...)` -> the first style's netlist only -> killed by `gates_many::test_the_tools_verdict_holds_every_term[clean-kwargs0]`
- **vtoi-loop-first-code-only**: blocks/vtoi/signoff.py:misses, `for code, loop in fig["loop"].items()` -> `for code, loop in list(fig["loop"].items())[:1]` -> killed by `gates_many::test_vtoi_bench_gate_at_one_point[schematic-tt-crossing-full_scale]`
- **vtoi-step-first-code-only**: blocks/vtoi/signoff.py:misses, `for code, agrees in check["step_agrees_with_loop"].items()` -> `for code, agrees in list(check["step_agrees_with_loop"].items())[:1]` -> killed by `gates_many::test_vtoi_bench_gate_at_one_point[schematic-tt-step-full_scale]`
- **vtoi-missing-code-schematic-only**: blocks/vtoi/signoff.py:misses, in the Monte Carlo loop, `if view != "schematic": continue` -> killed by `gates_many::test_vtoi_missing_code_at_one_point_of_one_run[extracted_tt]`
- **vtoi-gain-one-side**: blocks/vtoi/signoff.py:misses, `if abs(fig["gain_error"])` -> `if fig["gain_error"]` -> killed by `gates_many::test_vtoi_bench_gate_at_one_point[schematic-tt-gain-low]`
- **vtoi-inl-without-abs**: blocks/vtoi/bench.py:inl_lsb, `return float(np.max(np.abs(linearity.inl(iout)` -> `return float(np.max(linearity.inl(iout` -> killed by `extremes::test_vtoi_inl_is_the_largest_magnitude_wherever_it_sits[first]`
- **vtoi-compliance-1pct-order**: blocks/vtoi/bench.py:point_figures, `for k in ("v_drop_high", "v_drop_low` -> `for k in ("v_drop_low", "v_drop_high` -> killed by `extremes::test_vtoi_compliance_drop_reads_the_upper_sweep_first`
- **vtoi-first-step-from-highest-offset**: blocks/vtoi/bench.py:mc_point_figures, `min(float(np.min` -> `min(float(np.max` -> killed by `extremes::test_vtoi_offset_extremes_over_the_samples[as-given]`
- **vtoi-r_vi-spread-reversed**: blocks/vtoi/bench.py:r_vi_extracted_ohm, `max(lengths) - min` -> `min(lengths) - max` -> killed by `extremes::test_extracted_r_vi_needs_every_resistor_at_one_length[lengths0]`
- **op-check-smaller-reading**: simulate/dac.py:_add_checks, `max(abs(meter - fs), abs(kcl - fs))` -> `min(...)` -> killed by `extremes::test_full_scale_check_takes_the_worse_of_the_two_readings[as-given]`
- **signoff-op-check-smaller-reading**: simulate/dac_signoff.py:full_scale_rel_diff, `worst = max` -> `worst = min` -> killed by `gates_many::test_full_scale_second_reading_at_one_point[full_scale_current_op_meter-schematic-tt]`
- **summary-full-scale-swapped**: simulate/dac_signoff.py:summary, `full scale {min(fs):.3f}..{max` -> `full scale {max(fs):.3f}..{min` -> killed by `extremes::test_cs_summary_prints_the_extremes_of_a_corner[as-given]`
- **summary-inl-least**: simulate/dac_signoff.py:summary, `|INL| {max(...)}` -> `{min(...)}` -> killed by `extremes::test_cs_summary_prints_the_extremes_of_a_corner[as-given]`
- **summary-compliance-least**: simulate/dac_signoff.py:summary, `tail = f"compliance {max` -> `tail = f"compliance {min` -> killed by `extremes::test_cs_summary_prints_the_extremes_of_a_corner[as-given]`
- **summary-tap-input-highest**: simulate/dac_signoff.py:summary, `f"tap input >= {min` -> `f"tap input >= {max` -> killed by `extremes::test_cs_summary_prints_the_extremes_of_a_corner[as-given]`
- **summary-tap-margin-highest**: simulate/dac_signoff.py:summary, `margin >= {min(...)}` -> `{max(...)}` -> killed by `extremes::test_cs_summary_prints_the_extremes_of_a_corner[as-given]`
- **summary-mc-full-scale-swapped**: simulate/dac_signoff.py:summary, MC line `full scale {min(full_scale_min)}..` -> `{max(full_scale_min)}..` -> killed by `extremes::test_cs_summary_prints_the_monte_carlo_extremes[as-given]`
- **summary-mc-inl-least**: simulate/dac_signoff.py:summary, MC line `|INL| {max}`, `|DNL| {max}` -> `min` -> killed by `extremes::test_cs_summary_prints_the_monte_carlo_extremes[as-given]`
- **vtoi-summary-phase-margin-highest**: blocks/vtoi/signoff.py:summary, `phase margin >= {min(...)}` -> `{max(...)}` -> killed by `extremes::test_vtoi_summary_prints_the_extremes_of_a_corner[as-given]`
- **vtoi-summary-full-scale-swapped**: blocks/vtoi/signoff.py:summary, `full scale {min(...)}..` -> `{max(...)}..` -> killed by `extremes::test_vtoi_summary_prints_the_extremes_of_a_corner[as-given]`
- **vtoi-summary-gain-error-swapped**: blocks/vtoi/signoff.py:summary, `gain error {min}..{max}` -> `{max}..{min}` -> killed by `extremes::test_vtoi_summary_prints_the_extremes_of_a_corner[as-given]`
- **vtoi-summary-inl-least**: blocks/vtoi/signoff.py:summary, `f"|INL| {max` -> `f"|INL| {min` -> killed by `extremes::test_vtoi_summary_prints_the_extremes_of_a_corner[as-given]`
- **vtoi-summary-compliance-least**: blocks/vtoi/signoff.py:summary, `compliance {max` -> `compliance {min` -> killed by `extremes::test_vtoi_summary_prints_the_extremes_of_a_corner[as-given]`
- **vtoi-summary-own-supply-least**: blocks/vtoi/signoff.py:summary, `own supply {max` -> `own supply {min` -> killed by `extremes::test_vtoi_summary_prints_the_extremes_of_a_corner[as-given]`
- **vtoi-summary-offset-sigma-swapped**: blocks/vtoi/signoff.py:summary, `offset sigma {min}..{max}` -> `{max}..{min}` -> killed by `extremes::test_vtoi_summary_prints_the_monte_carlo_extremes[as-given]`
- **vtoi-summary-worst-offset-highest**: blocks/vtoi/signoff.py:summary, `worst offset {min(offset_min_lsb)}` -> `{max(...)}` -> killed by `extremes::test_vtoi_summary_prints_the_monte_carlo_extremes[as-given]`
- **vtoi-sizing-best-phase-margin**: blocks/vtoi/sizing.py:predict, `worst_pm = min` -> `worst_pm = max` -> killed by `extremes::test_vtoi_sizing_states_its_worst_point_and_code`
- **vtoi-sizing-best-code**: blocks/vtoi/sizing.py:predict, `worst_pm = min(min` -> `worst_pm = min(max` -> killed by `extremes::test_vtoi_sizing_states_its_worst_point_and_code`
- **vtoi-sizing-least-gain-error**: blocks/vtoi/sizing.py:predict, `worst_ge = max` -> `worst_ge = min` -> killed by `extremes::test_vtoi_sizing_states_its_worst_point_and_code`
- **vtoi-sizing-tt-best-code**: blocks/vtoi/sizing.py:predict, `"phase_margin_tt_deg": min` -> `"phase_margin_tt_deg": max` -> killed by `extremes::test_vtoi_sizing_states_its_worst_point_and_code`
- **r2r-sizing-best-loop**: blocks/r2r/sizing.py:predict, `"phase_margin_deg": min` -> `"phase_margin_deg": max` -> killed by `extremes::test_r2r_sizing_states_its_worst_loop_and_switch_point`
- **r2r-sizing-best-switch-point**: blocks/r2r/sizing.py:size, `worst = min` -> `worst = max` -> killed by `extremes::test_r2r_sizing_states_its_worst_loop_and_switch_point`
- **r2r-sizing-least-pvt-error**: blocks/r2r/sizing.py:predict, `ron_error = max` -> `ron_error = min` -> killed by `extremes::test_r2r_sizing_states_its_worst_loop_and_switch_point`
- **string-sizing-best-switch-point**: blocks/string/sizing.py:size, `worst = min` -> `worst = max` -> killed by `extremes::test_string_sizing_states_its_worst_switch_point`
- **milestone-major-carry-least**: report/milestone.py:_major, `label = max` -> `label = min` -> killed by `extremes::test_the_major_carry_is_the_carry_into_the_top_bit[as-given]`
- **inl-sigma-by-code-least**: sizing/equations.py:inl_sigma_by_code, `out["max"] = max` -> `out["max"] = min` -> killed by `extremes::test_largest_inl_sigma_over_the_codes`
- **sensitivity-inl-sigma-max-first**: figures/sensitivity.py:inl_sigmas, `out["max"] = float(np.max(result["inl"])` -> `out["max"] = float(result["inl"][0]` -> killed by `extremes::test_largest_inl_sigma_over_the_codes`
- **fit-residual-without-abs**: characterise/fits.py:_residual_summary, `_residual": float(np.max(np.abs(r)` -> `_residual": float(np.max(r` -> killed by `extremes::test_fit_residual_is_the_largest_magnitude[as-given]`
- **pin-difference-last-port-ignored**: signoff/pins.py:pin_difference, `if got_l == want_l` -> `if got_l[:-1] == want_l[:-1]` -> killed by `gates_many::test_the_reference_pin_order_at_every_port[cs_dac_b5]`
- **layout-pins-first-only**: signoff/pins.py:layout_pins, `issing = [p for p in pins` -> `issing = [p for p in pins[:1]` -> killed by `gates_many::test_the_extracted_top_carries_every_port[cs_dac_b5]`
- **instance-cross-last-net-skipped**: signoff/pins.py:instance_problem, `i, net in enumerate(nets` -> `i, net in enumerate(nets[:-1]` -> killed by `gates_many::test_an_instance_crossed_at_every_port[cs_dac_b5]`
- **milestone-tap-input-max-least**: report/milestone.py:render_text, `tap_input_max=max(` -> `tap_input_max=min(` -> killed by the existing `test_milestone.py::test_committed_doc_is_what_the_command_writes`

## Not covered here (and why)

- flow.layout_misses: `AREA_AGREEMENT * max(a, k)` -> `min(a, k)` moves the threshold by 1e-12 of the area: no float pair tells them apart (both orders of a real disagreement are in gates_many).
- simulate.dac.mc_figures: `check` = max over samples of each model's INL difference (now a gate in dac_signoff) is computed inside the ngspice run function; the gate on it is in gates_many, the max itself needs ngspice or a pure helper.
- characterise.runner: `sampling_se_rel` = max over geometries, written to measured.json only by a re-characterisation (ngspice).

## The product fix these tests led to

- check.py:judge kept a NaN margin only where it came first (NaN compares false both ways): a row whose figure
  was NaN at any later place passed. The worst is now taken with key `(not math.isnan(margin), margin)` (and
  `import math`), so a NaN anywhere is the row's worst and fails it; `extremes::test_judge_fails_a_value_that_is_no_number_wherever_it_sits`.

## The review's missing edges (each mutant applied the same way; the test named fails)

- **missing-code-at-minus-2-lsb**: blocks/vtoi/bench.py, the missing-code threshold `vos <= -lsb` -> `vos <= -2 * lsb` -> killed by `test_signoff_gate_edges.py::test_missing_code_threshold_at_minus_one_lsb` (offsets -1.001, -1 and -0.999 LSB)
- **missing-code-strict**: the same threshold `<=` -> `<` -> killed by the same test (exactly -1 LSB: code 1 gives no current)
- **area-agreement-loosened**: flow.py, `AREA_AGREEMENT = 1e-6` -> `1e-5` -> killed by `test_signoff_gate_edges.py::test_area_agreement_at_its_edges` (its cases in numbers: 2e-6 apart fails, 5e-7 passes; the cases relative to the constant cannot see it)
- **model-inl-agreement-strict / loosened**: simulate/dac_signoff.py, `MODEL_INL_AGREEMENT_LSB` 0.1 -> 0.2, and `not d <= limit` -> `d > limit` (a NaN passes) -> killed by `test_signoff_gate_edges.py::test_model_inl_agreement_at_its_edges`
- **netgen-subcell-term-ignored**: signoff/lvs.py:parse_netgen without the "Subcell(s) failed matching." term, and without the own-cell black-box term -> killed by `test_signoff_tools.py` (captured netgen outputs tests/fixtures/signoff_netgen_subcell.*) and `gates_many::test_each_netgen_term_fails_alone` (tried: the "Subcell(s) failed matching." term removed)
- **judge-nan-not-worst**: check.py:judge, `key=lambda t: (not math.isnan(t[0]), t[0])` -> `key=lambda t: t[0]` -> killed by `extremes::test_judge_fails_a_value_that_is_no_number_wherever_it_sits`
- **vtoi-gates-pass-a-nan**: blocks/vtoi/signoff.py, each `not x <= limit` -> `x > limit` -> killed by `gates_many::test_vtoi_bench_gate_misses_a_nan`; simulate/dac_signoff.py `not tap_margin_v > 0` -> `tap_margin_v <= 0` -> killed by `gates_many::test_cs_tap_margin_nan_is_a_miss`
