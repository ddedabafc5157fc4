{% import "_dac_bench.j2" as m %}
{{ m.header(b, b.count ~ " Monte Carlo mismatch samples, each at " ~ b.temps | join(", ") ~ " C on the " ~ b.benches | join(" and ") ~ " load, all " ~ (2 ** b.bits) ~ " codes") }}
{{ m.supplies(b) }}
{{ m.outputs(b) }}
{{ m.code_sources(b) }}
{{ m.instance(b) }}

.control
* The seed is set by the ng_script (setseed before this deck is sourced): .option seed would re-seed at every
* redraw and give identical samples. mc_source redraws every instance's mismatch (AGAUSS) between samples and
* puts the temperature back to 27 C: the temperature is set again after every redraw, before every sweep, and
* each result line carries the circuit's own temperature (temp_circuit) beside the one asked for.
* One draw serves every temperature (a die's mismatch does not change with its temperature).
* {{ b.results }}: temp_c temp_circuit sample bench code iout ioutn i_supply i_vdd v_iref v_out; {{ b.probe_results }}: probes
set wr_singlescale
set wr_vecnames
set appendwrite
let sample_index = 0
while const.sample_index < {{ b.count }}
foreach t {{ b.temps | join(" ") }}
set temp = $t
{% for bench in b.benches %}
{{ m.sweep_codes(b, bench, b.results, "$t", "const.sample_index") }}
{% endfor %}
{{ m.measure_probes(b, b.probe_results, "$t", "const.sample_index") }}
end
let const.sample_index = const.sample_index + 1
if const.sample_index < {{ b.count }}
mc_source
end
end
.endc
.end
