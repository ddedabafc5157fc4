{% import "vtoi/_common.j2" as c %}
{{ c.header(b, b.count ~ " mismatch samples, each at every temperature: v(x) and iout at two input voltages") }}
Vdd vdd 0 {{ b.vdd }}
Vss vss 0 0
Vin vin 0 0
{{ c.cell(b, "", "Xvi", b.nodes, b.cell) }}

.control
* {{ b.files.mc }}: sample temp_c temp_circuit v_in v_x iout. The seed is set by the ng_script (setseed before this
* deck is sourced); mc_source redraws every instance's mismatch (one die serves its corner's temperatures) and
* puts the temperature back to 27 C, so it is set again before every analysis.
set wr_singlescale
set wr_vecnames
set appendwrite
let sample_index = 0
while const.sample_index < {{ b.count }}
{% for t in b.temps %}
set temp = {{ t }}
{% for vin in b.mc_inputs %}
alter vin dc = {{ vin }}
op
let sample = const.sample_index
let temp_c = {{ t }}
let temp_circuit = v(tmon)
let v_in = v(vin)
let v_x = v({{ b.node.x }})
let iout = -i(vout)
wrdata {{ b.files.mc }} sample temp_c temp_circuit v_in v_x iout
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
