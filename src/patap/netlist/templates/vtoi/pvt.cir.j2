{% import "vtoi/_common.j2" as c %}
{{ c.header(b, "every code's operating point, the full-scale output compliance and the loop gain") }}
Vdd vdd 0 {{ b.vdd }}
Vss vss 0 0
Vin vin 0 0
{{ c.supplies(b) }}
Xvi vdd_cell vss iref vin iout vbp {{ b.cell }}
* The loop copy (same devices, gate net split into gate_drive and gate): Vprobe joins them, 0 V at DC, so its
* operating point is the cell's own. Vprobe injects a series voltage, Iprobe a current into gate_drive;
* T = (Tv Ti - 1) / (Tv + Ti + 2), Tv = -v(gate_drive)/v(gate), Ti = i(into gate_drive's side)/i(into gate)
* (Middlebrook's general loop-gain method: exact whatever the two sides' impedances).
{{ c.supplies(b, "_l") }}
Vprobe gate gate_drive dc 0 ac 0
Iprobe 0 gate_drive dc 0 ac 0
Xlp vdd_cell_l vss iref_l vin iout_l vbp_l gate_drive gate {{ b.loop_cell }}

.control
* {{ b.codes_file }}: code v_in iout v_x i_vdd v_vbp v_iref v_gate v_tail i_pdio i_tail
* {{ b.devices_file }}: gm and cgg of the OTA's devices, the output nfet and the capacitor at full scale
* {{ b.compliance_file }}: v_out iout (full scale, v(iout) swept down from vout)
* {{ b.loop_file }}: code v_in loop_gain_dc unity_gain_hz phase_margin_deg
set wr_singlescale
set wr_vecnames
set appendwrite
set temp = {{ b.temp }}
{% for code, vin in b.codes %}
alter vin dc = {{ vin }}
op
let code = {{ code }}
let v_in = v(vin)
let iout = -i(vout)
let v_x = v(xvi.x)
let i_vdd = i(vmdd)
let v_vbp = v(vbp)
let v_iref = v(iref)
let v_gate = v(xvi.gate)
let v_tail = v(xvi.xota.tail)
let i_pdio = @m.xvi.xpdio.m{{ b.pfet }}[id]
let i_tail = @m.xvi.xota.xtail.m{{ b.pfet }}[id]
wrdata {{ b.codes_file }} code v_in iout v_x i_vdd v_vbp v_iref v_gate v_tail i_pdio i_tail
{% if code == b.codes[-1][0] %}
{% for name, path, model in b.devices %}
let gm_{{ name }} = @m.xvi.{{ path }}.m{{ model }}[gm]
let cgg_{{ name }} = @m.xvi.{{ path }}.m{{ model }}[cgg]
{% endfor %}
wrdata {{ b.devices_file }} {% for name, _, _ in b.devices %}gm_{{ name }} cgg_{{ name }} {% endfor %}

{% endif %}
destroy all
{% endfor %}
alter vin dc = {{ b.v_fs }}
dc vout {{ b.vout }} {{ b.compliance_low }} -{{ b.compliance_step }}
let v_out = v(iout)
let iout = -i(vout)
wrdata {{ b.compliance_file }} v_out iout
destroy all
{% for code, vin in b.loop_codes %}
alter vin dc = {{ vin }}
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec {{ b.points_per_decade }} {{ b.f_start }} {{ b.f_stop }}
set plot_v = $curplot
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec {{ b.points_per_decade }} {{ b.f_start }} {{ b.f_stop }}
let tv = -{$plot_v}.gate_drive / {$plot_v}.gate
let i_gate = -vprobe#branch
let ti = (1 - i_gate) / i_gate
let t = (tv * ti - 1) / (tv + ti + 2)
let t_mag = mag(t)
let t_deg = 180 / pi * cph(t)
meas ac f_unity when t_mag=1 fall=1
meas ac deg_unity find t_deg at=f_unity
set plot_i = $curplot
op
let code = {{ code }}
let v_in = v(vin)
let loop_gain_dc = {$plot_i}.t_mag[0]
let unity_gain_hz = {$plot_i}.f_unity
let phase_margin_deg = 180 + {$plot_i}.deg_unity
wrdata {{ b.loop_file }} code v_in loop_gain_dc unity_gain_hz phase_margin_deg
destroy all
{% endfor %}
.endc
.end
