{% import "_dac_bench.j2" as m %}
{{ m.header(b, "code sweep, all " ~ (2 ** b.bits) ~ " codes at each temperature") }}
{{ m.supplies(b) }}
{{ m.outputs(b) }}
{{ m.data_sources(b, 0) }}
{{ m.instance(b) }}

.control
* one line per operating point in {{ b.results }}: temp_c code iout ioutn i_supply i_vdd v_iref (A, V);
* with probes, {{ b.probe_results }}: temp_c sample <probe>... at full scale (the numpy model's inputs);
* with compliance, {{ b.compliance_results }}: temp_c v_compliance i_at_bench i_at_zero at full scale.
set wr_singlescale
set wr_vecnames
set appendwrite
foreach t {{ b.temps | join(" ") }}
set temp = $t
{% for code in range(2 ** b.bits) %}
{{ m.measure_code(b, code, b.results, "$t") }}
{% endfor %}
{{ m.measure_probes(b, b.probe_results, "$t", "0") }}
{{ m.measure_compliance(b, b.compliance_results, "$t") }}
end
.endc
.end
