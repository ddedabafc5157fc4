{% import "_dac_bench.j2" as m %}
{{ m.header(b, b.count ~ " Monte Carlo mismatch samples, each at " ~ b.temps | join(", ") ~ " C and codes " ~ b.codes | join(", ") ~ ": the output current and the offset probes") }}
{{ m.supplies(b) }}
{{ m.outputs(b) }}
{{ m.data_sources(b, b.codes[0]) }}
{{ m.instance(b) }}

.control
* {{ b.results }}: sample temp_c temp_circuit code iout{% for p in b.probes %} {{ p.name }}{% endfor %}

* The seed is set by the ng_script (setseed before this deck is sourced); mc_source redraws every instance's
* mismatch and puts the temperature back to 27 C, so it is set again before every analysis (and each line carries
* the circuit's own temperature). One draw serves every temperature and code. The outputs sit on the vdd2 load.
set wr_singlescale
set wr_vecnames
set appendwrite
let sample_index = 0
while const.sample_index < {{ b.count }}
{% for t in b.temps %}
set temp = {{ t }}
{% for code in b.codes %}
{% for i in range(b.bits) %}
alter vd{{ i }} dc = {{ b.vdd if bit(code, i) else 0 }}
alter vdb{{ i }} dc = {{ 0 if bit(code, i) else b.vdd }}
{% endfor %}
op
let sample = const.sample_index
let temp_c = {{ t }}
let temp_circuit = v(tmon)
let code = {{ code }}
let iout = i(vmo)
{% for p in b.probes %}
let {{ p.name }} = {{ p.vector }}
{% endfor %}
wrdata {{ b.results }} sample temp_c temp_circuit code iout{% for p in b.probes %} {{ p.name }}{% endfor %}

destroy all
{% endfor %}
{% endfor %}
let const.sample_index = const.sample_index + 1
if const.sample_index < {{ b.count }}
mc_source
end
end
.endc
.end
