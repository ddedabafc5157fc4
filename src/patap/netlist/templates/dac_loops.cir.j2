{% import "_dac_bench.j2" as m %}
{{ m.header(b, "loop gain (Middlebrook) and a current step at the break of each loop, at its smallest and largest code, at " ~ b.temps | join(", ") ~ " C") }}
* Each loop's bench copy of the DAC (the block's loops hook): the same netlist with the loop's amplifier output
* split from the net it drives (two more pins, drive and load). Vprobe_<n> joins them (0 V at DC: the operating
* point is the DAC's own), Iprobe_<n> injects a current into the drive side. The copies share nothing but ideal
* sources, so one analysis excites every loop's probe at once and each loop reads its own.
* T = (Tv Ti - 1) / (Tv + Ti + 2), Tv = -v(drive)/v(load), Ti = i(into the drive side)/i(into the load side)
* (Middlebrook's general loop-gain method: exact whatever the two sides' impedances).
{% for lp in b.loops %}
* ---- {{ lp.name }}: {{ lp.what }}
{{ lp.text }}
{% endfor %}
Btemp tmon 0 V = temper
Vdd vdd 0 {{ b.vdd }}
Vss vss 0 0
{% for lp in b.loops %}
* {{ lp.name }}: iref into its iref pin, its outputs held at {{ b.vout }} V (the DAC benches' vdd2 load), its
* data bits rail to rail (code {{ lp.codes[0] }} to start)
Iref_{{ lp.name }} vdd iref_{{ lp.name }} {{ b.iref }}
Vout_{{ lp.name }} iout_{{ lp.name }} 0 {{ b.vout }}
{% if b.steers %}
Voutn_{{ lp.name }} ioutn_{{ lp.name }} 0 {{ b.vout }}
{% endif %}
{% for i in range(b.bits) %}
Vd{{ i }}_{{ lp.name }} d{{ i }}_{{ lp.name }} 0 {{ b.vdd if bit(lp.codes[0], i) else 0 }}
Vdb{{ i }}_{{ lp.name }} db{{ i }}_{{ lp.name }} 0 {{ 0 if bit(lp.codes[0], i) else b.vdd }}
{% endfor %}
X_{{ lp.name }} {{ lp.nodes | join(" ") }} {{ lp.cell }}
Vprobe_{{ lp.name }} {{ lp.name }}_load {{ lp.name }}_drive dc 0 ac 0
* the second reading's step: {{ lp.step_a }} A into the drive side at t0
Iprobe_{{ lp.name }} 0 {{ lp.name }}_drive dc 0 ac 0 pwl(0 0 {{ b.step.t0 }} 0 {{ b.step.t1 }} {{ lp.step_a }})
{% endfor %}

.control
* {{ b.files.loop }}: temp_c loop code loop_gain_dc phase_dc_deg unity_gain_hz phase_margin_deg (unity_gain_hz -1:
* no crossing; phase_dc_deg: the loop's phase at f_start, 0 for negative feedback)
* {{ b.files.step }}: temp_c temp_circuit loop code y_final y_peak y_trough t_settle: y, the share of the step
* that the drive side takes (1 + i(vprobe) / step after the step: the closed loop Ti / (1 + Ti), 0 before it)
set wr_singlescale
set wr_vecnames
set appendwrite
{% for t in b.temps %}
set temp = {{ t }}
{% for k in range(2) %}
{% for lp in b.loops %}
{% for i in range(b.bits) %}
alter vd{{ i }}_{{ lp.name }} dc = {{ b.vdd if bit(lp.codes[k], i) else 0 }}
alter vdb{{ i }}_{{ lp.name }} dc = {{ 0 if bit(lp.codes[k], i) else b.vdd }}
{% endfor %}
alter vprobe_{{ lp.name }} acmag = 1
alter iprobe_{{ lp.name }} acmag = 0
{% endfor %}
ac dec {{ b.points_per_decade }} {{ b.f_start }} {{ b.f_stop }}
set plot_v = $curplot
{% for lp in b.loops %}
alter vprobe_{{ lp.name }} acmag = 0
alter iprobe_{{ lp.name }} acmag = 1
{% endfor %}
ac dec {{ b.points_per_decade }} {{ b.f_start }} {{ b.f_stop }}
{% for lp in b.loops %}
let tv_{{ lp.id }} = -{$plot_v}.{{ lp.name }}_drive / {$plot_v}.{{ lp.name }}_load
let ig_{{ lp.id }} = -vprobe_{{ lp.name }}#branch
let ti_{{ lp.id }} = (1 - ig_{{ lp.id }}) / ig_{{ lp.id }}
let t_{{ lp.id }} = (tv_{{ lp.id }} * ti_{{ lp.id }} - 1) / (tv_{{ lp.id }} + ti_{{ lp.id }} + 2)
let tmag_{{ lp.id }} = mag(t_{{ lp.id }})
let tdeg_{{ lp.id }} = 180 / pi * cph(t_{{ lp.id }})
let fu_{{ lp.id }} = -1
meas ac fu_{{ lp.id }} when tmag_{{ lp.id }}=1 fall=1
let du_{{ lp.id }} = 0
meas ac du_{{ lp.id }} find tdeg_{{ lp.id }} at=fu_{{ lp.id }}
{% endfor %}
set plot_i = $curplot
setplot new
{% for lp in b.loops %}
let temp_c = {{ t }}
let loop = {{ lp.id }}
let code = {{ lp.codes[k] }}
let loop_gain_dc = {$plot_i}.tmag_{{ lp.id }}[0]
let phase_dc_deg = {$plot_i}.tdeg_{{ lp.id }}[0]
let unity_gain_hz = {$plot_i}.fu_{{ lp.id }}
let phase_margin_deg = 180 + {$plot_i}.du_{{ lp.id }}
wrdata {{ b.files.loop }} temp_c loop code loop_gain_dc phase_dc_deg unity_gain_hz phase_margin_deg
{% endfor %}
destroy all
{% for lp in b.loops %}
alter iprobe_{{ lp.name }} acmag = 0
{% endfor %}
* the second reading: each loop's current step, every loop at once
tran {{ b.step.tstep }} {{ b.step.tstop }}
{% for lp in b.loops %}
let y_{{ lp.id }} = 1 + i(vprobe_{{ lp.name }}) / {{ lp.step_a }}
meas tran yf_{{ lp.id }} find y_{{ lp.id }} at={{ b.step.tstop }}
meas tran yp_{{ lp.id }} max y_{{ lp.id }} from={{ b.step.t1 }} to={{ b.step.tstop }}
meas tran yt_{{ lp.id }} min y_{{ lp.id }} from={{ b.step.t1 }} to={{ b.step.tstop }}
let err_{{ lp.id }} = abs(y_{{ lp.id }} - yf_{{ lp.id }}) / abs(yf_{{ lp.id }})
let tc_{{ lp.id }} = {{ b.step.tstop }}
meas tran tc_{{ lp.id }} when err_{{ lp.id }}={{ b.step.band }} cross=last
{% endfor %}
let temp_tran = v(tmon)
set step_plot = $curplot
setplot new
{% for lp in b.loops %}
let temp_c = {{ t }}
let temp_circuit = {$step_plot}.temp_tran[0]
let loop = {{ lp.id }}
let code = {{ lp.codes[k] }}
let y_final = {$step_plot}.yf_{{ lp.id }}
let y_peak = {$step_plot}.yp_{{ lp.id }}
let y_trough = {$step_plot}.yt_{{ lp.id }}
let t_settle = {$step_plot}.tc_{{ lp.id }} - {{ b.step.t0 }}
wrdata {{ b.files.step }} temp_c temp_circuit loop code y_final y_peak y_trough t_settle
{% endfor %}
destroy all
{% endfor %}
{% endfor %}
.endc
.end
