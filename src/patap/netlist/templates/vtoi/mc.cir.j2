{% import "vtoi/_common.j2" as c %}
{{ c.header(b, b.count ~ " mismatch samples, v(x) at two input voltages each (offset and gain per sample)") }}
Vdd vdd 0 {{ b.vdd }}
Vss vss 0 0
Vin vin 0 0
{{ c.supplies(b) }}
Xvi vdd_cell vss iref vin iout vbp {{ b.cell }}

.control
* {{ b.mc_file }}: sample v_in v_x iout. The seed is set by the ng_script (setseed before this deck is sourced);
* mc_source redraws every instance's mismatch and puts the temperature back to 27 C, so it is set again.
set wr_singlescale
set wr_vecnames
set appendwrite
let sample_index = 0
while const.sample_index < {{ b.count }}
set temp = {{ b.temp }}
{% for vin in b.mc_inputs %}
alter vin dc = {{ vin }}
op
let sample = const.sample_index
let v_in = v(vin)
let v_x = v(xvi.x)
let iout = -i(vout)
wrdata {{ b.mc_file }} sample v_in v_x iout
destroy all
{% endfor %}
let const.sample_index = const.sample_index + 1
if const.sample_index < {{ b.count }}
mc_source
end
end
.endc
.end
