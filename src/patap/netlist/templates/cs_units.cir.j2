{% import "_cs_bench.j2" as m %}
{{ m.header(b, "unit currents for the numpy DAC model: code 0, each bit alone, full scale; device currents") }}
{{ m.supplies(b) }}
Vop ioutp 0 {{ b.vout }}
Von ioutn 0 {{ b.vout }}
{{ m.data_sources(b, 0) }}
{{ m.instance(b) }}

.control
* {{ b.results }}: temp_c code iout_p iout_n i_supply v_iref at code 0, 2^i and full scale;
* {{ b.unit_results }}: temp_c sample iu_<unit> (drain current of each unit's current source, at full scale)
set wr_singlescale
set wr_vecnames
set appendwrite
foreach t {{ b.temps | join(" ") }}
set temp = $t
{% for code in b.codes %}
{{ m.measure_code(b, code, b.results, "$t") }}
{% endfor %}
{{ m.measure_units(b, b.unit_results, "$t", "0") }}
end
.endc
.end
