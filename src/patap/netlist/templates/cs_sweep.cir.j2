{% import "_cs_bench.j2" as m %}
{{ m.header(b, "code sweep, all " ~ (2 ** b.bits) ~ " codes at each temperature") }}
{{ m.supplies(b) }}
* both outputs held at vdd*{{ b.vout_fraction }}; i(vop), i(von) are the currents the DAC sinks from them (negated)
Vop ioutp 0 {{ b.vout }}
Von ioutn 0 {{ b.vout }}
{{ m.data_sources(b, 0) }}
{{ m.instance(b) }}

.control
* one line per operating point in {{ b.results }}: temp_c code iout_p iout_n i_supply v_iref (A, V);
* with unit devices, {{ b.unit_results }}: temp_c sample iu_<unit> (each unit's current source, at full scale).
* Code 0, each bit alone and full scale are the numpy model's inputs: the model needs no bench of its own.
set wr_singlescale
set wr_vecnames
set appendwrite
foreach t {{ b.temps | join(" ") }}
set temp = $t
{% for code in range(2 ** b.bits) %}
{{ m.measure_code(b, code, b.results, "$t") }}
{% endfor %}
{{ m.measure_units(b, b.unit_results, "$t", "0") }}
end
.endc
.end
