{% import "_dac_bench.j2" as m %}
{{ m.header(b, "code sweep on both loads, all " ~ (2 ** b.bits) ~ " codes at each temperature") }}
{{ m.supplies(b) }}
{{ m.outputs(b) }}
{{ m.code_sources(b) }}
{{ m.instance(b) }}

.control
* {{ b.results }}: one line per code and bench: temp_c temp_circuit bench code iout ioutn i_supply i_vdd v_iref
* v_out (A, V; bench {{ b.bench_ids["vdd2"] }} = vdd2, {{ b.bench_ids["tap"] }} = tap); with probes, {{ b.probe_results }}: temp_c sample
* <probe>... at full scale (the numpy model's inputs); {{ b.compliance_results }}: the output compliance at full scale.
set wr_singlescale
set wr_vecnames
set appendwrite
foreach t {{ b.temps | join(" ") }}
set temp = $t
{{ m.sweep_codes(b, "vdd2", b.results, "$t") }}
{{ m.sweep_codes(b, "tap", b.results, "$t") }}
{{ m.measure_probes(b, b.probe_results, "$t", "0") }}
{{ m.measure_compliance(b, b.compliance_results, "$t") }}
end
.endc
.end
