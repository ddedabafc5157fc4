{% import "vtoi/_common.j2" as c %}
{% import "_compliance.j2" as compliance %}
{{ c.header(b, "transfer over every code, output compliance and step response at each temperature") }}
Vdd vdd 0 {{ b.vdd }}
Vss vss 0 0
* v(vin) = the DC value of Vin plus the step source (0 but in the transient)
Vin vin vstep 0
Vstep vstep 0 dc 0 pwl(0 0 {{ b.step.t0 }} 0 {{ b.step.t1 }} {{ b.step.dv }})
{{ c.cell(b, "", "Xvi", b.nodes, b.cell) }}

.control
* {{ b.files.transfer }}: temp_c temp_circuit v_in iout v_x v_gate i_vdd v_vbp v_iref, every code (one DC sweep)
* {{ b.files.internal }}: temp_c temp_circuit and the OTA's tail voltage, bias currents, gm and cgg at full scale
*     (schematic device names only)
* {{ b.files.compliance }}: temp_c v_compliance v_drop_high v_drop_low i_at_bench i_at_zero (full scale)
* {{ b.files.step }}: temp_c temp_circuit code i_initial i_final i_peak i_trough t_settle (a {{ b.step.dv }} V step of v(vin))
set wr_singlescale
set wr_vecnames
set appendwrite
{% for t in b.temps %}
set temp = {{ t }}
alter vin dc = 0
alter vout dc = {{ b.vout }}
dc vin 0 {{ b.sweep_stop }} {{ b.lsb }}
let temp_c = 0 * v(vin) + {{ t }}
let temp_circuit = v(tmon)
let v_in = v(vin)
let iout = -i(vout)
let v_x = v({{ b.node.x }})
let v_gate = v({{ b.node.gate }})
let i_vdd = i(vmdd)
let v_vbp = v(vbp)
let v_iref = v(iref)
wrdata {{ b.files.transfer }} temp_c temp_circuit v_in iout v_x v_gate i_vdd v_vbp v_iref
destroy all
{% if b.internal %}
alter vin dc = {{ b.v_fs }}
op
let temp_c = {{ t }}
let temp_circuit = v(tmon)
let v_tail = v({{ b.node.tail }})
let i_pdio = @m.xvi.xpdio.m{{ b.pfet }}[id]
let i_tail = @m.xvi.xota.xtail.m{{ b.pfet }}[id]
{% for name, path, model in b.devices %}
let gm_{{ name }} = @m.xvi.{{ path }}.m{{ model }}[gm]
let cgg_{{ name }} = @m.xvi.{{ path }}.m{{ model }}[cgg]
{% endfor %}
wrdata {{ b.files.internal }} temp_c temp_circuit v_tail i_pdio i_tail {% for name, _, _ in b.devices %}gm_{{ name }} cgg_{{ name }} {% endfor %}

destroy all
{% endif %}
* output compliance at full scale: the spec's definition, the one text of every bench
alter vin dc = {{ b.v_fs }}
{{ compliance.sweeps("vout", "-i(vout)", b.vout, b.compliance, b.files.compliance, t) }}
alter vout dc = {{ b.vout }}
{% for code, vin in b.loop_codes %}
* a small step of v(vin) at code {{ code }}: the closed loop's overshoot and settling (to {{ b.step.band }} of the step)
alter vin dc = {{ vin }}
tran {{ b.step.tstep }} {{ b.step.tstop }}
let iout = -i(vout)
let i_initial = iout[0]
meas tran i_final find iout at={{ b.step.tstop }}
meas tran i_peak max iout from={{ b.step.t0 }} to={{ b.step.tstop }}
meas tran i_trough min iout from={{ b.step.t0 }} to={{ b.step.tstop }}
let err = abs(iout - i_final) / abs(i_final - i_initial)
meas tran t_cross when err={{ b.step.band }} cross=last
let temp_tran = v(tmon)
set step_plot = $curplot
setplot new
let temp_c = {{ t }}
let temp_circuit = {$step_plot}.temp_tran[0]
let code = {{ code }}
let i_initial = {$step_plot}.i_initial
let i_final = {$step_plot}.i_final
let i_peak = {$step_plot}.i_peak
let i_trough = {$step_plot}.i_trough
let t_settle = {$step_plot}.t_cross - {{ b.step.t0 }}
wrdata {{ b.files.step }} temp_c temp_circuit code i_initial i_final i_peak i_trough t_settle
destroy all
{% endfor %}
{% endfor %}
.endc
.end
