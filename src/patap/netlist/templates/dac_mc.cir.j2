{% import "_dac_bench.j2" as m %}
{{ m.header(b, b.count ~ " Monte Carlo mismatch samples, each at " ~ b.temps | join(", ") ~ " C on the " ~ b.benches | join(" and ") ~ " load, all " ~ (2 ** b.bits) ~ " codes" ~ (", the offset probes at codes " ~ b.offset_codes | join(", ") if b.get("offset_codes") else "")) }}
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
{% set offset_codes = b.get("offset_codes") or [] %}
{% if offset_codes %}
* {{ b.offset_results }}: temp_c temp_circuit sample code iout{% for p in b.offset_probes %} {{ p.name }}{% endfor %}: the block's offset
* probes (Block.offsets) at codes {{ offset_codes | join(", ") }} on the vdd2 load, read on the same draws as the sweeps, so
* that an offset Monte Carlo needs no model load or redraw of its own
{% endif %}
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
{% if offset_codes %}
{{ m.use_bench(b, "vdd2") }}
{% for code in offset_codes %}
alter vcode dc = {{ code }}
op
let temp_c = $t
let temp_circuit = v(tmon)
let sample = const.sample_index
let code = {{ code }}
let iout = i(vmo)
{% for p in b.offset_probes %}
let {{ p.name }} = {{ p.vector }}
{% endfor %}
wrdata {{ b.offset_results }} temp_c temp_circuit sample code iout{% for p in b.offset_probes %} {{ p.name }}{% endfor %}

destroy all
{% endfor %}
{% endif %}
end
let const.sample_index = const.sample_index + 1
if const.sample_index < {{ b.count }}
mc_source
end
end
.endc
.end
