{% import "_dac_bench.j2" as m %}
{{ m.header(b, b.count ~ " Monte Carlo mismatch samples, all " ~ (2 ** b.bits) ~ " codes each, at " ~ b.temp ~ " C") }}
{{ m.supplies(b) }}
{{ m.outputs(b) }}
{{ m.data_sources(b, 0) }}
{{ m.instance(b) }}

.control
* The seed is set by the ng_script (setseed before this deck is sourced): .option seed would re-seed at every
* redraw and give identical samples. mc_source redraws every instance's mismatch (AGAUSS) between samples and
* puts the temperature back to 27 C, so the temperature is set again after every redraw.
* {{ b.results }}: temp_c sample code iout ioutn i_supply i_vdd v_iref; {{ b.probe_results }}: probes
set wr_singlescale
set wr_vecnames
set appendwrite
let sample_index = 0
while const.sample_index < {{ b.count }}
set temp = {{ b.temp }}
{% for code in range(2 ** b.bits) %}
{{ m.measure_code(b, code, b.results, b.temp, "const.sample_index") }}
{% endfor %}
{{ m.measure_probes(b, b.probe_results, b.temp, "const.sample_index") }}
let const.sample_index = const.sample_index + 1
if const.sample_index < {{ b.count }}
mc_source
end
end
.endc
.end
