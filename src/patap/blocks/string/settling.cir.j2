{#- The string DAC's settling after a code change (patap.blocks.string.settling). `b`: the DAC benches' context
    (render.bench_context) and the settling's own: b.vin (the vin node's vector), b.transitions [(from, to)],
    b.t_edge, b.t_rise, b.tstop, b.tmax, b.band_lsb, b.full_code, b.files.settling. -#}
{% import "_dac_bench.j2" as m %}
{{ m.header(b, "settling after a code change, " ~ b.transitions | length ~ " transitions at " ~ b.temps | join(", ") ~ " C") }}
{{ m.supplies(b) }}
{{ m.outputs(b) }}
* data bits from ideal sources: bit i runs from v(s<i>) to v(e<i>) (0 or vdd) along v(edge), which rises from 0 to
* 1 in {{ b.t_rise }} s at {{ b.t_edge }} s; db<i> is its complement. At the operating point (time 0) the code is
* the start code.
Vedge edge 0 dc 0 pwl(0 0 {{ b.t_edge }} 0 {{ b.t_edge + b.t_rise }} 1)
{% for i in range(b.bits) %}
Vs{{ i }} s{{ i }} 0 0
Ve{{ i }} e{{ i }} 0 0
Bd{{ i }} d{{ i }} 0 V = v(s{{ i }}) + (v(e{{ i }}) - v(s{{ i }})) * v(edge)
Bdb{{ i }} db{{ i }} 0 V = {{ b.vdd }} - v(d{{ i }})
{% endfor %}
{{ m.instance(b) }}

{% macro code(c, start=true, end=true) %}
{% for i in range(b.bits) %}
{% if start %}
alter vs{{ i }} dc = {{ b.vdd if bit(c, i) else 0 }}
{% endif %}
{% if end %}
alter ve{{ i }} dc = {{ b.vdd if bit(c, i) else 0 }}
{% endif %}
{% endfor %}
{% endmacro %}
.control
* {{ b.files.settling }}: one line per temperature and transition: temp_c temp_circuit code_from code_to lsb_i lsb_v
* (A, V: the point's LSB from the operating points at codes 0 and {{ b.full_code }}) i_final v_final (the operating
* point at code_to) err_i_start err_v_start (the distance from the final value just before the edge, LSB)
* t_i t_v (from the edge until iout, vin stay within {{ b.band_lsb }} LSB of the final value, s; -1: never inside)
* t_half_v (when vin has first come half its step, s; -1: never)
* err_i_end err_v_end (the distance at the end of the run, LSB: at or above {{ b.band_lsb }} the run ended unsettled)
* t_stop (the run's last time point, s)
set wr_singlescale
set wr_vecnames
set appendwrite
{% for t in b.temps %}
set temp = {{ t }}
{{ code(0) }}
op
let i_zero = i(vmo)
let v_zero = {{ b.vin }}
set zero_plot = $curplot
{{ code(b.full_code) }}
op
let i_full = i(vmo)
let v_full = {{ b.vin }}
set full_plot = $curplot
{% for a, z in b.transitions %}
* ---- {{ t }} C, code {{ a }} -> {{ z }}: the final value first (the operating point at {{ z }}), then the step
{{ code(z) }}
op
let i_final = i(vmo)
let v_final = {{ b.vin }}
set final_plot = $curplot
{{ code(a, end=false) }}
tran {{ b.tstep }} {{ b.tstop }} 0 {{ b.tmax }}
let lsb_i = ({$full_plot}.i_full - {$zero_plot}.i_zero) / {{ b.full_code }}
let lsb_v = ({$full_plot}.v_full - {$zero_plot}.v_zero) / {{ b.full_code }}
let err_i = abs(i(vmo) - {$final_plot}.i_final) / abs(lsb_i)
let err_v = abs({{ b.vin }} - {$final_plot}.v_final) / abs(lsb_v)
let t_i = -1
let t_v = -1
let t_half_v = -1
meas tran err_i_start find err_i at={{ b.t_edge }}
meas tran err_v_start find err_v at={{ b.t_edge }}
meas tran t_i when err_i={{ b.band_lsb }} cross=last
meas tran t_v when err_v={{ b.band_lsb }} cross=last
meas tran t_half_v when err_v={{ (z - a) | abs / 2 }} fall=1
meas tran err_i_end find err_i at={{ b.tstop }}
meas tran err_v_end find err_v at={{ b.tstop }}
let temp_tran = v(tmon)
let t_last = time[length(time) - 1]
set tran_plot = $curplot
setplot new
let temp_c = {{ t }}
let temp_circuit = {$tran_plot}.temp_tran[0]
let code_from = {{ a }}
let code_to = {{ z }}
let lsb_i = {$tran_plot}.lsb_i
let lsb_v = {$tran_plot}.lsb_v
let i_final = {$final_plot}.i_final
let v_final = {$final_plot}.v_final
let err_i_start = {$tran_plot}.err_i_start
let err_v_start = {$tran_plot}.err_v_start
let t_i = {$tran_plot}.t_i
let t_v = {$tran_plot}.t_v
let t_half_v = {$tran_plot}.t_half_v
let err_i_end = {$tran_plot}.err_i_end
let err_v_end = {$tran_plot}.err_v_end
let t_stop = {$tran_plot}.t_last
wrdata {{ b.files.settling }} temp_c temp_circuit code_from code_to lsb_i lsb_v i_final v_final err_i_start err_v_start t_i t_v t_half_v err_i_end err_v_end t_stop
destroy {$tran_plot}
destroy {$final_plot}
{% endfor %}
destroy all
{% endfor %}
.endc
.end
